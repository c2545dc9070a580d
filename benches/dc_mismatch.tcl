source [file join [file dirname [info script]] lib pump.tcl]

pump::guard {
    set table [pump::read_table [file join $env(SIGNOFF_DIR) dc_mismatch.dat]]
    set vctrl [pump::column $table v-sweep]
    set mismatch {}
    foreach iup [pump::column $table iup] idn [pump::column $table idn] inet [pump::column $table inet] {
        lappend mismatch [pump::mismatch_pct $iup $idn $inet]
    }

    pump::figure mismatch_pct [pump::worst_in $vctrl $mismatch 0.35 0.75]
    pump::figure mismatch_wide_pct [pump::worst_in $vctrl $mismatch 0.3 0.8]
    pump::figure mismatch_mid_pct [pump::value_at $vctrl $mismatch 0.55]
    pump::figure iup_ua [expr {1e6 * [pump::value_at $vctrl [pump::column $table iup] 0.55]}]
    pump::figure idn_ua [expr {1e6 * [pump::value_at $vctrl [pump::column $table idn] 0.55]}]
}
