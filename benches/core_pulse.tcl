source [file join [file dirname [info script]] lib pump.tcl]

pump::guard {
    set values [pump::read_values [file join $env(SIGNOFF_DIR) core_pulse.txt]]
    set iup [pump::value $values iup]
    set idn [expr {-[pump::value $values idn]}]

    # DN charge is negative, so its magnitude is fitted
    foreach side {up dn} slots {{0 1 2 3 4} {5 6 7 8 9}} current [list $iup $idn] sign {1 -1} {
        set widths {}
        set charges {}
        foreach slot $slots {
            lappend widths [pump::value $values width_${side}_$slot]
            lappend charges [expr {$sign * [pump::value $values charge_$slot]}]
        }
        lassign [pump::line_fit $widths $charges] slope intercept
        pump::figure ${side}_icp_ua [expr {1e6 * $current}]
        pump::figure ${side}_slope_error_pct [expr {100.0 * ($slope / $current - 1)}]
        pump::figure ${side}_intercept_fc [expr {1e15 * $intercept}]
    }

    set both {}
    foreach slot {10 11} {
        lappend both [expr {1e15 * [pump::value $values charge_$slot]}]
    }
    pump::figure both_charge_fc [pump::worst_of $both]

    pump::figure vbp_move_mv [expr {1e3 * ([pump::value $values vbp_max] - [pump::value $values vbp_min])}]
    pump::figure vbn_move_mv [expr {1e3 * ([pump::value $values vbn_max] - [pump::value $values vbn_min])}]
}
