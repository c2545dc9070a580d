source [file join [file dirname [info script]] lib pump.tcl]

pump::guard {
    set table [pump::read_table [file join $env(SIGNOFF_DIR) core_startup.dat]]
    set times [pump::column $table time]
    set vctrl [pump::column $table v(vctrl)]
    set offset [pump::column $table r_offset]
    set startup [pump::column $table startup_current]
    set period 20.833e-9

    pump::figure replica_offset_start_mv [expr {1e3 * [lindex $offset 0]}]
    pump::figure startup_on_ua [expr {1e6 * [lindex $startup 0]}]

    set reached [pump::first_rise $times $vctrl 0.35]
    if {$reached eq {}} {
        puts "# vctrl did not reach 0.35 V, ending at [format %.3f [lindex $vctrl end]] V"
        pump::figure startup_pass 0
        return
    }
    pump::figure startup_ns [expr {1e9 * $reached}]
    pump::figure startup_cycles [expr {$reached / $period}]

    # the start-up device must be off over the control range
    set leak {}
    foreach v $vctrl current $startup {
        if {$v >= 0.3 && $v <= 0.8} {
            lappend leak $current
        }
    }
    pump::figure startup_leak_pa [expr {1e12 * [pump::greatest $leak]}]
    pump::figure startup_pass 1
}
