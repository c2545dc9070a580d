source [file join [file dirname [info script]] lib pump.tcl]

pump::guard {
    set table [pump::read_table [file join $env(SIGNOFF_DIR) core_dc.dat]]
    set vctrl [pump::column $table v-sweep]
    set mismatch {}
    set replica {}
    foreach inet [pump::column $table inet] ir [pump::column $table ir] idn [pump::column $table idn] {
        lappend mismatch [pump::core_mismatch_pct $inet $ir $idn]
        lappend replica $ir
    }

    pump::figure mismatch_pct [pump::worst_in $vctrl $mismatch 0.35 0.75]
    pump::figure idn_ua [expr {1e6 * [pump::value_at $vctrl [pump::column $table idn] 0.55]}]
    pump::figure replica_na [expr {1e9 * [pump::worst_in $vctrl $replica 0.35 0.75]}]
}
