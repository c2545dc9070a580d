source [file join [file dirname [info script]] lib bench.tcl]

proc value {text name} {
    if {![regexp -line -nocase "^\\s*[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S+)" $text -> number] || ![charge::number $number]} {
        error "no value for $name in the mismatch run"
    }
    return $number
}

# Mismatch at the held level of a charge_pump of its own with both switches
# held on, against the mean of the UP and DN currents of two more with one
# switch on.
proc mismatch {} {
    set body [string map [list @PDK@ $::env(PDK_ROOT) @ROOT@ $bench::root] {
.include @ROOT@/spice/charge_pump.sp
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* DRIVES
Vhigh high_in 0 {vdd}
Xhigh high high_in bench 0 sg13g2_buf_2
Xlow low 0 bench 0 sg13g2_buf_2
}]
    foreach {case up dn} {both high high up high low dn low high} {
        append body [string map [list @CASE@ $case @UP@ $up @DN@ $dn @HELD@ $bench::held] {
Ibias_@CASE@ bench ibias_@CASE@ 10u
Rbias_@CASE@ bench ibias_@CASE@ 10meg
Cbias_@CASE@ bench ibias_@CASE@ 100f
Xcore_@CASE@ @UP@ @DN@ en ibias_@CASE@ held_@CASE@ held_@CASE@ vdd 0 charge_pump
Vhold_@CASE@ held_@CASE@ 0 @HELD@
}]
    }
    append body {
.control
op
print i(vhold_both) i(vhold_up) i(vhold_dn)
.endc
}
    set text [bench::run mismatch $body]
    set both [value $text i(vhold_both)]
    set up [value $text i(vhold_up)]
    set dn [expr {-[value $text i(vhold_dn)]}]
    if {$up <= 0 || $dn <= 0} {
        error "UP current $up A or DN current $dn A is not positive"
    }
    expr {100.0 * $both / (($up + $dn) / 2)}
}

if {[catch {
    set skew [bench::offset table details]
    puts [format "offset_ps = %.2f" [expr {$skew * 1e12}]]
    puts [format "settling_fc = %.3f" [dict get $details settling]]
    foreach point [dict get $details skews] charge [dict get $details charges] {
        puts [format "charge_fc_at_%s = %.3f" [string map {- m} $point] $charge]
    }

    # RESET PULSE
    # The overlap of UP and DN in each measured cycle of the fine run.
    set times [charge::column $table time]
    set up [charge::column $table up]
    set dn [charge::column $table dn]
    set level [expr {$env(SIGNOFF_VDD) / 2}]
    set widths {}
    foreach cycle [dict get $details cycles] {
        set start [expr {$bench::edge + ($cycle - 0.5) * $bench::period}]
        set width [charge::overlap $times $up $dn $level $start [expr {$start + $bench::period}]]
        if {$width <= 0} {
            error "UP and DN are never both asserted in cycle $cycle"
        }
        lappend widths $width
    }
    puts [format "reset_ps = %.1f" [expr {1e12 * [tcl::mathop::+ {*}$widths] / [llength $widths]}]]

    puts [format "mismatch_mid_pct = %.3f" [mismatch]]
} message]} {
    puts "Error: $message"
    exit 1
}
