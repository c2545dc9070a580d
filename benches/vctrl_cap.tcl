source [file join [file dirname [info script]] lib pump.tcl]

# Capacitance in F from the admittance at vctrl, with the series branch
# taken out. The test source puts 1 V at vctrl, so the current through R is
# (1 - v(c1)) / R, and 1/R comes from the filter copy.
proc shunt_capacitance {frequency total c1 conductance} {
    set series [pump::cmul [pump::csub {1 0} $c1] $conductance]
    set shunt [pump::csub $total $series]
    expr {[lindex $shunt 1] / (2 * acos(-1) * $frequency)}
}

pump::guard {
    set state [pump::read_values [file join $env(SIGNOFF_DIR) vctrl_cap_op.txt]]
    set supply [pump::value $state v(vdd)]
    foreach name {v(xdut.up) v(xdut.dn)} {
        if {[pump::value $state $name] > $supply / 2} {
            error "$name is high at the operating point, so a switch is on"
        }
    }

    set table [pump::read_table [file join $env(SIGNOFF_DIR) vctrl_cap.dat]]
    set values {}
    foreach frequency [pump::column $table frequency] \
            total_re [pump::column $table total_re] total_im [pump::column $table total_im] \
            c1_re [pump::column $table c1_re] c1_im [pump::column $table c1_im] \
            g_re [pump::column $table conductance_re] g_im [pump::column $table conductance_im] {
        if {$frequency < 5e6 - 1 || $frequency > 20e6 + 1} continue
        lappend values [shunt_capacitance $frequency [list $total_re $total_im] [list $c1_re $c1_im] [list $g_re $g_im]]
    }
    if {[llength $values] < 2} {
        error "[llength $values] frequencies between 5 and 20 MHz"
    }
    # the lowest and the highest value over the band are both judged
    pump::figure shunt_pf [expr {1e12 * [pump::least $values]}]
    pump::figure shunt_pf [expr {1e12 * [pump::greatest $values]}]
}
