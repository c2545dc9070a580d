source [file join [file dirname [info script]] lib step.tcl]

set period [expr {1.0 / 48e6}]
set first 20e-9
set long 2  ;# period of the 15 ns pulse
set last 12

# Single pulses of UP and DN in turn, 35 ns apart.
set singles {20e-9 55e-9 90e-9 125e-9 160e-9 195e-9 230e-9 265e-9}

proc dc_table {name column} {
    global env
    set table [step::read_table [file join $env(SIGNOFF_DIR) $name]]
    list [step::column $table v-sweep] [step::column $table $column]
}

if {[catch {
    set table [step::read_table [file join $env(SIGNOFF_DIR) core_step.dat]]
    set times [step::column $table time]
    set drive [step::column $table step]
    set level [expr {[tcl::mathfunc::max {*}$drive] / 2}]
    lassign [dc_table core_step_up.dat iup] up_volts up_current
    lassign [dc_table core_step_dn.dat idn] dn_volts dn_current
    set capacitance [step::capacitance [step::read_table [file join $env(SIGNOFF_DIR) core_step_cap.dat]]]
    puts [format "# pump capacitance at vctrl %.1f fF" [expr {1e15 * $capacitance}]]

    # STEP RECOVERY
    # Each window holds one period's pulse and opens 2 ns before it. The
    # twin had the long pulse alone, so its current and vctrl are taken out.
    foreach side {up dn} {
        set current_diff($side) [step::difference [step::column $table current_$side] [step::column $table current_twin_$side]]
        set ctrl_diff($side) [step::difference [step::column $table ctrl_$side] [step::column $table ctrl_twin_$side]]
    }
    set errors {}
    foreach side {up dn} sign {1 -1} volts [list $up_volts $dn_volts] current [list $up_current $dn_current] {
        set line {}
        for {set cycle 0} {$cycle <= $last} {incr cycle} {
            if {$cycle == $long} continue
            set start [expr {$first + $cycle * $period - 2e-9}]
            set error [step::pulse_error $times $drive $current_diff($side) [step::column $table ctrl_$side] \
                $ctrl_diff($side) $capacitance $volts $current $level $sign $start [expr {$start + $period}]]
            lappend line [format %.2f $error]
            if {$cycle >= $long + 2} {
                lappend errors $error
            }
        }
        puts "# $side 1 ns pulses, periods 0 to $last without $long, error in %: $line"
    }
    puts [format "step_error_pct = %.3f" [step::worst $errors]]

    # START-UP DEVICE
    set peaks {}
    foreach copy {step_up step_dn free held} {
        lappend peaks [step::largest $times [step::column $table start_$copy] [lindex $times 0] [lindex $times end]]
    }
    puts [format "startup_peak_na = %.4g" [expr {1e9 * [tcl::mathfunc::max {*}$peaks]}]]

    # FREE AGAINST HELD
    set gains {}
    foreach start $singles {
        lappend gains [step::gain_error $times [step::column $table current_free] [step::column $table ctrl_free] $capacitance \
            [step::column $table current_held] \
            [expr {$start - 2e-9}] [expr {$start + 30e-9}]]
    }
    puts "# free against held, UP and DN at 0.5, 1, 2 and 4 ns, in %: [lmap g $gains {format %.2f $g}]"
    puts [format "free_gain_pct = %.3f" [step::worst $gains]]
} message]} {
    puts "Error: $message"
    exit 1
}
