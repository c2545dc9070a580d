source [file join [file dirname [info script]] lib pump.tcl]

pump::guard {
    set both [pump::read_values [file join $env(SIGNOFF_DIR) core_op_both.txt]]
    set up [pump::read_values [file join $env(SIGNOFF_DIR) core_op_up.txt]]
    set dn [pump::read_values [file join $env(SIGNOFF_DIR) core_op_dn.txt]]

    set margins {}
    foreach device {up1 up2 up3 up4 dn1 dn2 dn3 dn4 rep_p rep_n diode} {
        lappend margins [pump::value $both margin_$device]
    }
    pump::figure bias_margin_mv [expr {1e3 * [pump::least $margins]}]
    pump::figure replica_error_mv [expr {1e3 * [pump::value $both replica_error]}]
    pump::figure up_drain_error_mv [expr {1e3 * [pump::value $both up_drain_error]}]
    pump::figure dn_drain_error_mv [expr {1e3 * [pump::value $both dn_drain_error]}]
    pump::figure iup_ua [expr {1e6 * [pump::value $up iup]}]
    pump::figure idn_ua [expr {1e6 * [pump::value $dn idn]}]
}
