source $root/benches/lib/sweep.tcl

set cases $root/tests/cases

# GRID
proc steps {skews} {
    set result {}
    for {set i 1} {$i < [llength $skews]} {incr i} {
        lappend result [expr {[lindex $skews $i] - [lindex $skews [expr {$i - 1}]]}]
    }
    return $result
}

test sweep_grid_row {
    set skews [sweep::skews -2000 2000 50 10 100]
    near [llength $skews] 97 0
    near [lindex $skews 0] -2000 0
    near [lindex $skews end] 2000 0
    near [tcl::mathfunc::max {*}[steps $skews]] 50 0
    foreach skew {-150 -100 -90 -10 0 10 90 100 150 1000} {
        if {$skew ni $skews} {
            error "no point at $skew"
        }
    }
    # 10 ps steps exactly where both ends are within 100 ps
    foreach skew [lrange $skews 0 end-1] step [steps $skews] {
        set expected [expr {$skew >= -100 && $skew + $step <= 100 ? 10 : 50}]
        if {$step != $expected} {
            error "step of $step ps after $skew"
        }
    }
}

test sweep_grid_fine {
    set skews [sweep::skews -2000 2000 10 10 100]
    near [llength $skews] 401 0
    near [tcl::mathfunc::max {*}[steps $skews]] 10 0
    near [tcl::mathfunc::min {*}[steps $skews]] 10 0
}

test sweep_grid_bad {
    fails {sweep::skews -2000 2000 25 10 100} "no skew grid*"
    fails {sweep::skews 2000 -2000 50 10 100} "no skew grid*"
    fails {sweep::skews -2000 2000 50 0 100} "no skew grid*"
    fails {sweep::skews -2000 2e3 50 10 100} "*not a whole number*"
}

test sweep_segments {
    set skews [sweep::skews -2000 2000 10 10 100]
    set segments [sweep::segments $skews 101]
    near [llength $segments] 4 0
    near [llength [lindex $segments end]] 98 0
    if {[concat {*}$segments] ne $skews} {
        error "the segments do not join into the grid"
    }
    fails {sweep::segments $skews 0} "segments of 0*"
}

# CYCLES
test sweep_plan {
    lassign [sweep::plan {-20 -10 0 10} 2 20 0] cycles plan
    if {$cycles ne {-20 -20 -20 -10 0 0 10}} {
        error "cycles $cycles"
    }
    if {$plan ne {{-20 2 1} {-10 3 {}} {0 5 4} {10 6 {}}}} {
        error "plan $plan"
    }
}

test sweep_plan_reach {
    lassign [sweep::plan {-20 -10 0 10} 1 1000 10] cycles plan
    if {$cycles ne {-20 -10 -10 0 0 10 10}} {
        error "cycles $cycles"
    }
    if {$plan ne {{-20 0 {}} {-10 2 1} {0 4 3} {10 6 5}}} {
        error "plan $plan"
    }
}

test sweep_plan_bad {
    fails {sweep::plan {-20 -10} 0 20 0} "no plan*"
    fails {sweep::plan {-20 -10} 2 20 -1} "no plan*"
    fails {sweep::plan {} 2 20 0} "no plan*"
}

# In qsweep_steps.dat cycle k runs from k + 0.5 to k + 1.5, and its charge
# goes in at k + 1.1 to k + 1.3: -9, -5, -5.3, -2, 0.5, 0.4 and 3 fC.
set steps_plan {{-20 2 1} {-10 3 {}} {0 5 4} {10 6 {}}}

test sweep_measure_known {
    set table [charge::read_table $cases/qsweep_steps.dat]
    lassign [sweep::measure [charge::column $table time] [charge::column $table charge] 1.0 1.0 $steps_plan] charges settling
    foreach charge $charges expected {-5.3 -2 0.4 3} {
        near $charge $expected 1e-9
    }
    near $settling 0.3 1e-9
}

# Cycle charges in fC laid out as in qsweep_steps.dat.
proc cycle_table {charges} {
    set times {0.0}
    set totals {0.0}
    set total 0.0
    set k 0
    foreach charge $charges {
        lappend times [expr {$k + 1.1}] [expr {$k + 1.3}]
        lappend totals $total [set total [expr {$total + $charge * 1e-15}]]
        incr k
    }
    lappend times [expr {$k + 1.0}]
    lappend totals $total
    list $times $totals
}

test sweep_measure_settling_both_orders {
    foreach cycles {{-9 -5 -5.1 -2 0.5 0.8 3} {-9 -5 -5.3 -2 0.5 0.6 3}} {
        lassign [cycle_table $cycles] times totals
        lassign [sweep::measure $times $totals 1.0 1.0 $::steps_plan] charges settling
        near $settling 0.3 1e-9
    }
}

test sweep_measure_window {
    # edge one period later reads each next cycle
    lassign [cycle_table {-9 -5 -5.3 -2 0.5 0.4 3 7}] times totals
    lassign [sweep::measure $times $totals 2.0 1.0 $::steps_plan] charges settling
    foreach charge $charges expected {-2 0.5 3 7} {
        near $charge $expected 1e-9
    }
}

test sweep_measure_stopped {
    set table [charge::read_table $cases/qsweep_stopped.dat]
    fails {sweep::measure [charge::column $table time] [charge::column $table charge] 1.0 1.0 $steps_plan} "*outside the run"
}

test sweep_measure_garbled {
    fails {charge::read_table $cases/qsweep_garbled.dat} "*holds 'nan' for charge"
}

test sweep_measure_no_repeat {
    set table [charge::read_table $cases/qsweep_steps.dat]
    fails {sweep::measure [charge::column $table time] [charge::column $table charge] 1.0 1.0 {{-20 1 {}} {-10 3 {}}}} "no skew held*"
}

# NULL
test sweep_null_between {
    # -0.886 fC at -10 ps and 0.247 fC at +10 ps: zero at 5.64 ps
    near [sweep::null {-20 -10 10 20} {-1.448 -0.886 0.247 0.832}] 5.6399 1e-3
}

test sweep_null_negative {
    # the mirror image, so a swapped sign of the skew shows
    near [sweep::null {-20 -10 10 20} {-0.832 -0.247 0.886 1.448}] -5.6399 1e-3
}

test sweep_null_uneven_slopes {
    # the steeper side must not be taken for the crossing's pair
    near [sweep::null {-20 -10 0 10 20} {-2.0 -1.0 -0.2 0.2 3.0}] 5.0 1e-9
    near [sweep::null {-20 -10 0 10 20} {-3.0 -0.2 0.2 1.0 2.0}] -5.0 1e-9
}

test sweep_null_on_a_point {
    near [sweep::null {-10 0 10} {-0.5 0 0.5}] 0 0
}

test sweep_null_outside {
    fails {sweep::null {-20 -10 0 10 20} {0.1 0.5 0.9 1.3 1.7}} "*does not cross zero within skews -20 to 20"
    fails {sweep::null {-20 -10 0 10 20} {-1.7 -1.3 -0.9 -0.5 -0.1}} "*does not cross zero*"
}

test sweep_null_reversal_away_from_zero {
    # a reversal below zero leaves one clear crossing
    near [sweep::null {-20 -10 0 10 20} {-1.0 -0.3 -0.4 0.4 1.0}] 5.0 1e-9
}

test sweep_null_unclear {
    fails {sweep::null {-20 -10 0 10 20} {-1.0 0.1 -0.1 0.5 1.0}} "the charge crosses zero 3 times*"
    fails {sweep::null {-20 -10 0 10 20} {1.0 0.5 -0.5 -1.0 -1.5}} "the charge falls through zero after skew -10"
}

test sweep_crossing_index {
    near [sweep::crossing {-20 -10 0 10 20} {-1.5 -0.9 -0.3 0.2 0.8}] 2 0
    near [sweep::crossing {-20 -10 0 10 20} {-1.5 -0.9 0.3 0.5 0.8}] 1 0
}

test sweep_null_garbled {
    fails {sweep::null {-10 0 10} {-0.5 nan 0.5}} "'nan' is not a number"
    fails {sweep::null {-10 0 10} {-0.5 0.5}} "3 skews and 2 charges*"
    fails {sweep::null {10 0 -10} {-0.5 0 0.5}} "skews do not rise*"
}

# BENCH SCRIPT
test qsweep_unknown_sweep {
    fails {exec tclsh $root/benches/qsweep.tcl coarse} "*unknown sweep 'coarse'*"
}

test qsweep_without_run_folder {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set code [catch {exec tclsh $root/benches/qsweep.tcl} message]
    array set ::env $saved
    if {!$code || ![string match "*Error:*" $message] || [string match "*reversals =*" $message]} {
        error "a run with no signoff environment gave '$message'"
    }
}
