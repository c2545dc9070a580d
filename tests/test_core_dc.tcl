source $root/benches/lib/pump.tcl
set cases [file join $root tests cases]

# CORE MISMATCH
test core_mismatch_known {
    near [pump::core_mismatch_pct 1.4e-6 1.5e-7 40e-6] 2.0 1e-9
    near [pump::core_mismatch_pct -6.8e-7 -1.2e-7 20e-6] -1.0 1e-9
    near [pump::core_mismatch_pct 2e-7 -5e-8 40e-6] 1.0 1e-9
    fails {pump::core_mismatch_pct 1e-7 0 0} "DN current must be positive*"
    fails {pump::core_mismatch_pct 1e-7 0 -40e-6} "DN current must be positive*"
}

test core_mismatch_worst_either_order {
    set rows {0.35 0.55 0.75}
    near [pump::worst_in $rows [lmap x {0.5 -1.5 1.0} {set x}] 0.35 0.75] -1.5 0
    near [pump::worst_in $rows [lmap x {1.0 -1.5 0.5} {set x}] 0.35 0.75] -1.5 0
    near [pump::worst_in $rows [lmap x {-0.5 1.5 -1.0} {set x}] 0.35 0.75] 1.5 0
}

# SCRIPT
test core_dc_script {
    set env(SIGNOFF_DIR) [file join $cases core_dc]
    set output [exec tclsh [file join $root benches core_dc.tcl]]
    unset env(SIGNOFF_DIR)
    foreach {name expected tolerance} {mismatch_pct 2.0 1e-6 idn_ua 40.0 1e-6 replica_na 150.0 1e-6} {
        if {![regexp "$name = (\\S+)" $output -> value]} {
            error "no $name in '$output'"
        }
        near $value $expected $tolerance
    }
}

test core_dc_script_fails_on_nan {
    set env(SIGNOFF_DIR) [file join $cases core_dc_garbled]
    fails {exec tclsh [file join $root benches core_dc.tcl]} "Error:*nan*"
    unset env(SIGNOFF_DIR)
}

test core_dc_script_fails_without_table {
    set env(SIGNOFF_DIR) [file join $cases no_such_folder]
    fails {exec tclsh [file join $root benches core_dc.tcl]} "Error: no table*"
    unset env(SIGNOFF_DIR)
}
