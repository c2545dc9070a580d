source [file join $root benches lib step.tcl]

set cases [file join $root tests cases]

proc script_output {folder script} {
    global env root cases
    set env(SIGNOFF_DIR) [file join $cases $folder]
    set failed [catch {exec tclsh [file join $root benches $script]} output]
    unset env(SIGNOFF_DIR)
    if {$failed} {
        error $output
    }
    return $output
}

proc figures {output name} {
    set values [regexp -all -inline -line "^$name = (\\S+)$" $output]
    if {[llength $values] == 0} {
        error "no $name in '$output'"
    }
    lmap {line value} $values {set value}
}

# Times and values of a pulse of height from begin, width at half height,
# with 0.1 ns edges.
proc trapezoid {begin width height} {
    set rise 0.1e-9
    list [list 0 [expr {$begin - $rise / 2}] [expr {$begin + $rise / 2}] [expr {$begin + $width - $rise / 2}] [expr {$begin + $width + $rise / 2}] 20e-9] \
        [list 0 0 $height $height 0 0]
}

# HELPERS
test interpolate_known {
    near [step::interpolate {0.3 0.5 0.8} {10 30 60} 0.4] 20 1e-9
    near [step::interpolate {0.3 0.5 0.8} {10 30 60} 0.8] 60 1e-9
    fails {step::interpolate {0.3 0.5 0.8} {10 30 60} 0.9} "*outside*"
}

test worst_either_order {
    near [step::worst {1 -3 2}] -3 0
    near [step::worst {-3 1 2}] -3 0
    near [step::worst {3 -1 2}] 3 0
    near [step::worst {-1 3 2}] 3 0
    fails {step::worst {1 nan}} "*not a number*"
    fails {step::worst {}} "no values"
}

test largest_keeps_window {
    set times {0 1 2 3 4}
    near [step::largest $times {9 -2 1 -3 9} 1 3] 3 0
    near [step::largest $times {9 -3 1 2 9} 1 3] 3 0
    fails {step::largest $times {0 0 0 0 0} 1 5} "*outside the run"
    fails {step::largest $times {0 0 0} 1 3} "3 values for 5*"
}

test capacitance_known {
    set table [dict create frequency {5e6 20e6} shunt_re {0 0} \
        shunt_im [list [expr {2 * acos(-1) * 5e6 * 2e-12}] [expr {2 * acos(-1) * 20e6 * 2e-12}]]]
    near [step::capacitance $table] 2e-12 1e-18
    dict set table shunt_im {-1e-6 -1e-6}
    fails {step::capacitance $table} "*not positive"
}

# PULSE CHARGE
test pulse_error_up_and_dn {
    lassign [trapezoid 5e-9 1e-9 1.2] times drive
    lassign [trapezoid 5e-9 1e-9 42e-6] - up
    lassign [trapezoid 5e-9 1e-9 -38e-6] - dn
    set ctrl [lrepeat 6 0.6]
    # 40 uA at 0.6 V between 38 uA at 0.5 V and 42 uA at 0.7 V
    set volts {0.5 0.7}
    set current {38e-6 42e-6}
    near [step::pulse_error $times $drive $up $ctrl $ctrl 0 $volts $current 0.6 1 1e-9 19e-9] 5.0 1e-6
    near [step::pulse_error $times $drive $dn $ctrl $ctrl 0 $volts $current 0.6 -1 1e-9 19e-9] -5.0 1e-6
    near [step::pulse_error $times $drive $up $ctrl $ctrl 0 $volts $current 0.6 -1 1e-9 19e-9] -205.0 1e-6
}

test pulse_error_counts_pump_capacitance {
    lassign [trapezoid 5e-9 1e-9 1.2] times drive
    lassign [trapezoid 5e-9 1e-9 40e-6] - up
    # vctrl rises 10 mV over the window, so 0.4 pF holds 4 fC more
    set ctrl {0.55 0.55 0.55 0.56 0.56 0.56}
    near [step::pulse_error $times $drive $up $ctrl $ctrl 0.4e-12 {0.3 0.8} {40e-6 40e-6} 0.6 1 1e-9 19e-9] 10.0 1e-6
}

test pulse_error_needs_one_pulse {
    set times {0 1e-9 2e-9}
    fails {step::pulse_error $times {0 0 0} {0 0 0} {0.5 0.5 0.5} {0.5 0.5 0.5} 0 {0.3 0.8} {1 1} 0.6 1 0 2e-9} "*not one pulse"
}

test difference_known {
    if {[step::difference {3 5 1} {1 1 2}] ne {2 4 -1}} {
        error "got [step::difference {3 5 1} {1 1 2}]"
    }
    fails {step::difference {1 2} {1}} "2 points against 1"
}

test gain_error_either_order {
    lassign [trapezoid 5e-9 2e-9 42e-6] times larger
    lassign [trapezoid 5e-9 2e-9 40e-6] - smaller
    set ctrl [lrepeat 6 0.55]
    near [step::gain_error $times $larger $ctrl 0 $smaller 0 20e-9] 5.0 1e-6
    near [step::gain_error $times $smaller $ctrl 0 $larger 0 20e-9] [expr {100.0 * (40.0 / 42 - 1)}] 1e-6
    fails {step::gain_error $times $larger $ctrl 0 [lrepeat 6 0] 0 20e-9} "*holds no pulse"
}

# SCRIPTS
test dump_hold_script {
    near [figures [script_output dump_hold dump_hold.tcl] dump_error_mv] 41.0 0.01
}

test dump_hold_script_fails {
    fails {script_output dump_hold_garbled dump_hold.tcl} "Error:*nan*"
    fails {script_output no_such_folder dump_hold.tcl} "Error: no table*"
}

test vctrl_cap_script {
    lassign [figures [script_output vctrl_cap vctrl_cap.tcl] shunt_pf] low high
    near $low 2.0 0.001
    near $high 2.1 0.001
}

test vctrl_cap_script_fails {
    fails {script_output vctrl_cap_switch_on vctrl_cap.tcl} "Error: v(xdut.dn) is high*"
    fails {script_output no_such_folder vctrl_cap.tcl} "Error: no values file*"
}

test core_step_script {
    # UP period 5 delivers 44 uA and period 3, the first after the long
    # pulse, 60 uA, which is not judged. DN period 7 delivers 37 uA. A 2 uA
    # settling current in both the step copies and their twins drops out. The free
    # copy's fourth pulse carries 3% more and 3 fC on the pump's 0.3 pF.
    set output [script_output core_step core_step.tcl]
    near [figures $output step_error_pct] 10.0 0.01
    near [figures $output startup_peak_na] 5.0 0.01
    near [figures $output free_gain_pct] 10.5 0.01
}

test core_step_script_fails {
    fails {script_output no_such_folder core_step.tcl} "Error: no table*"
}
