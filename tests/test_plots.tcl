source [file join $root doc plots.tcl]

set cases [file join $root tests cases]

# FIGURES
test plots_figures_known {
    set figures [plots::read_figures $cases/plots_qsweep.log]
    near [plots::figure $figures min_gain_pct] 90.0 1e-9
    near [plots::figure $figures charge_fc_at_m2000] -84.008 1e-9
    fails {plots::figure $figures offset_ps} "no figure offset_ps"
}

test plots_figures_bad {
    fails {plots::read_figures $cases/no_such.log} "no file*"
    fails {plots::read_figures $cases/plots_twice.log} "*offset_ps is given twice"
    fails {plots::read_figures $cases/plots_error.log} "*cannot read 'Error:*"
    fails {plots::read_figures $cases/plots_qsweep_nan.log} "*charge_fc_at_0 is 'nan'"
}

# CHARGE SWEEP
test plots_sweep_known {
    set points [plots::charge_sweep [plots::read_figures $cases/plots_qsweep.log] -2000 2000]
    near [llength $points] 5 0
    near [lindex $points 0 0] -2000 0
    near [lindex $points 0 1] -84.008 1e-9
    near [lindex $points 1 0] -10 0
    near [lindex $points 1 1] -0.5 1e-9
    near [lindex $points 3 0] 10 0
    near [lindex $points 3 1] 0.4 1e-9
    near [lindex $points end 1] 83.960 1e-9
}

test plots_sweep_bad {
    fails {plots::charge_sweep [plots::read_figures $cases/plots_qsweep_garbled.log] -2000 2000} "*charge_fc_at_1x0"
    fails {plots::charge_sweep [plots::read_figures $cases/plots_qsweep.log] -3000 2000} "*not -3000 to 2000 ps"
    fails {plots::charge_sweep [dict create reversals 0] -2000 2000} "no charge sweep*"
}

# CURRENTS
test plots_currents_known {
    set rows [plots::currents $cases/plots_dc_mismatch.dat]
    near [llength $rows] 2 0
    lassign [lindex $rows 0] vctrl iup idn mismatch
    near $vctrl 0.3 1e-12
    near $iup 41.0 1e-9
    near $idn 40.0 1e-9
    near $mismatch 2.4691 0.001
    near [lindex $rows 1 3] -2.4691 0.001
}

test plots_currents_bad {
    fails {plots::currents $cases/no_such.dat} "no table*"
    fails {plots::currents $cases/plots_dc_mismatch_short.dat} "*3 fields, not 4"
    fails {plots::currents $cases/plots_dc_mismatch_dead.dat} "*positive*"
}

# SAMPLES
test plots_samples_known {
    set values [plots::samples $cases/plots_mc dc_mismatch mismatch_mid_pct]
    near [llength $values] 3 0
    near [lindex $values 0] 1.0 1e-12
    near [lindex $values 1] -0.5 1e-12
    near [lindex $values 2] 2.0 1e-12
}

test plots_samples_bad {
    fails {plots::samples $cases/plots_mc_gap dc_mismatch mismatch_mid_pct} "sample 2 of 2 is missing"
    fails {plots::samples $cases/plots_mc dc_mismatch offset_ps} "no figure offset_ps"
    fails {plots::samples $cases/no_such_run dc_mismatch mismatch_mid_pct} "no samples*"
}

test plots_statistics_known {
    lassign [plots::statistics {1 2 3 4}] mean sigma
    near $mean 2.5 1e-12
    near $sigma 1.290994 1e-6
    lassign [plots::statistics {4 1 3 2}] mean sigma
    near $mean 2.5 1e-12
    near $sigma 1.290994 1e-6
    fails {plots::statistics {1.0}} "*too few*"
    fails {plots::statistics {1.0 nan}} "*not a number"
}

test plots_histogram_known {
    set bins [plots::histogram {0.1 0.15 0.35 -0.25 0.05} -0.4 0.4 0.2]
    near [llength $bins] 4 0
    near [lindex $bins 0 0] -0.3 1e-12
    near [lindex $bins 3 0] 0.3 1e-12
    foreach bin $bins count {1 0 3 1} {
        near [lindex $bin 1] $count 0
    }
    fails {plots::histogram {0.1 0.5} -0.4 0.4 0.2} "*outside the bins*"
    fails {plots::histogram {0.1 nan} -0.4 0.4 0.2} "*not a number"
    fails {plots::histogram {0.1} 0.4 -0.4 0.2} "no bins*"
}

# MODEL CHARGE
test plots_model_known {
    set rows [plots::model_charge $cases/plots_model_charge.dat]
    set held [dict get $rows held]
    set free [dict get $rows free]
    near [llength $held] 3 0
    near [llength $free] 2 0
    lassign [lindex $held 0] skew transistor model
    near $skew -1000 0
    near $transistor -40.5 1e-12
    near $model -40.6 1e-12
    near [lindex $held end 2] 41.2 1e-12
    near [lindex $free 0 0] -500 0
    near [lindex $free 0 1] -20.1 1e-12
    near [lindex $free 1 2] 20.2 1e-12
}

test plots_model_header {
    set rows [plots::model_charge $cases/plots_model_header.dat]
    near [llength [dict get $rows held]] 2 0
    near [lindex [dict get $rows held] 0 1] -40.5 1e-12
    fails {plots::model_charge $cases/plots_model_header_late.dat} "*line 2 is marked 'set'*"
}

test plots_model_bad {
    fails {plots::model_charge $cases/no_such.dat} "no file*"
    fails {plots::model_charge $cases/plots_model_mark.dat} "*marked 'hold'*"
    fails {plots::model_charge $cases/plots_model_short.dat} "*3 fields, not 4"
    fails {plots::model_charge $cases/plots_model_unheld.dat} "*no held sweep"
    fails {plots::model_charge $cases/plots_model_held_only.dat} "*no free-filter pulses"
}

# A model curve that is asked for must exist at every corner.
test plots_model_missing {
    fails {plots::charge $cases/plots_run /nonexistent 1} "no file*ss_cold*model_charge.dat"
}

test plots_options_bad {
    fails {plots::main [list -run $cases/no_such_run -mc $cases/plots_mc]} "no folder*-run"
    fails {plots::main [list -run $cases/plots_run -mc $cases/no_such_mc]} "no folder*-mc"
    fails {plots::main [list -run $cases/plots_run -model maybe]} "*not yes or no"
    fails {plots::main [list -runs $cases/plots_run]} "unknown option -runs"
    fails {plots::main [list -run]} "options come in pairs*"
}
