source [file join $root benches lib pump.tcl]

set cases [file join $root tests cases]

# Node voltages of a one-loop network broken at x, for both injection runs.
# The return side is a transconductance g times the loop input, with output
# impedance zo. The forward side is rs then zl to ground, and the loop input
# is -h times the voltage across zl. Returns {x1 y1 x2 y2 true_gain}.
proc synthetic_loop {a zo rs zl j} {
    # a = g h zl, complex; zo, rs, zl, j real
    set load [expr {$rs + $zl}]
    set b [expr {$zo / $load}]
    # run 1: series source j rs
    set vz [list [expr {$j * $rs}] 0]
    set denominator [pump::cadd [list $load 0] [pump::cmul [list $zo 0] [pump::cadd {1 0} $a]]]
    set i1 [pump::cdiv $vz $denominator]
    set x1 [pump::cmul [list [expr {-$zo}] 0] [pump::cmul $i1 [pump::cadd {1 0} $a]]]
    set y1 [pump::cmul $i1 [list $zl 0]]
    # run 2: current j into x
    set i2 [pump::cdiv [list $j 0] [pump::cadd [pump::cadd {1 0} $a] [list [expr {$load / $zo}] 0]]]
    set x2 [pump::cmul $i2 [list $load 0]]
    set y2 [pump::cmul $i2 [list $zl 0]]
    set true [pump::cmul $a [list [expr {$b / ($b + 1)}] 0]]
    list $x1 $y1 $x2 $y2 $true
}

# Two-pole loop a(f) = a0 / ((1 + j f/f1)(1 + j f/f2)).
proc two_pole {a0 f1 f2 f} {
    pump::cdiv [list $a0 0] [pump::cmul [list 1 [expr {$f / $f1}]] [list 1 [expr {$f / $f2}]]]
}

# MISMATCH
test mismatch_known {
    near [pump::mismatch_pct 41e-6 40e-6 1e-6] 2.4691 0.001
    near [pump::mismatch_pct 40e-6 41e-6 -1e-6] -2.4691 0.001
}

test mismatch_rejects_dead_side {
    fails {pump::mismatch_pct 40e-6 0 40e-6} "*positive*"
}

test worst_in_either_order {
    near [pump::worst_in {0.3 0.5 0.8} {1 -3 2} 0.3 0.8] -3 0
    near [pump::worst_in {0.3 0.5 0.8} {-3 1 2} 0.3 0.8] -3 0
    near [pump::worst_in {0.3 0.5 0.8} {3 -1 0} 0.3 0.8] 3 0
    near [pump::worst_in {0.3 0.5 0.8} {-1 3 0} 0.3 0.8] 3 0
}

test worst_in_keeps_range {
    near [pump::worst_in {0.3 0.5 0.8} {9 1 -2} 0.35 0.8] -2 0
    fails {pump::worst_in {0.4 0.5 0.8} {1 2 3} 0.35 0.8} "*not 0.35 to 0.8*"
}

test least_and_greatest_either_order {
    near [pump::least {0.2 0.05 0.3}] 0.05 0
    near [pump::least {0.05 0.2 0.3}] 0.05 0
    near [pump::greatest {2 7 5}] 7 0
    near [pump::greatest {7 2 5}] 7 0
    near [pump::worst_of {0.5 -0.7}] -0.7 0
    near [pump::worst_of {-0.7 0.5}] -0.7 0
    fails {pump::least {0.1 x}} "*not a number*"
}

test dc_mismatch_table {
    set table [pump::read_table [file join $cases core_dc_mismatch dc_mismatch.dat]]
    set vctrl [pump::column $table v-sweep]
    set mismatch [lmap iup [pump::column $table iup] idn [pump::column $table idn] inet [pump::column $table inet] {
        pump::mismatch_pct $iup $idn $inet
    }]
    near [pump::worst_in $vctrl $mismatch 0.35 0.75] -1.0 1e-6
    near [pump::worst_in $vctrl $mismatch 0.3 0.8] 2.0 1e-6
    near [pump::value_at $vctrl $mismatch 0.55] 0.5 1e-6
}

test dc_mismatch_script {
    set env(SIGNOFF_DIR) [file join $cases core_dc_mismatch]
    set output [exec tclsh [file join $root benches dc_mismatch.tcl]]
    unset env(SIGNOFF_DIR)
    if {![regexp {mismatch_pct = (\S+)} $output -> value]} {
        error "no mismatch_pct in '$output'"
    }
    near $value -1.0 1e-3
    regexp {mismatch_wide_pct = (\S+)} $output -> value
    near $value 2.0 1e-3
}

test dc_mismatch_script_fails_on_nan {
    set env(SIGNOFF_DIR) [file join $cases core_dc_garbled]
    fails {exec tclsh [file join $root benches dc_mismatch.tcl]} "Error:*"
    unset env(SIGNOFF_DIR)
}

test dc_mismatch_script_fails_without_table {
    set env(SIGNOFF_DIR) [file join $cases no_such_folder]
    fails {exec tclsh [file join $root benches dc_mismatch.tcl]} "Error: no table*"
    unset env(SIGNOFF_DIR)
}

# READING
test read_values_known {
    set values [pump::read_values [file join $cases core_op_values.txt]]
    near [pump::value $values replica_error] 1.459026981e-03 1e-12
    fails {pump::value $values margin_rep_p} "no value*"
}

test read_values_garbled {
    fails {pump::read_values [file join $cases core_op_garbled.txt]} "*cannot read*"
    fails {pump::read_values [file join $cases no_such_file.txt]} "no values file*"
}

# LOOP GAIN
test middlebrook_recovers_true_gain {
    foreach a {{1000 0} {3 -4} {0.5 -0.9}} {
        lassign [synthetic_loop $a 2e6 2e3 5e4 1e-6] x1 y1 x2 y2 true
        set gain [pump::loop_gain $x1 $y1 $x2 $y2 2e3 1e-6]
        near [pump::cabs [pump::csub $gain $true]] 0 [expr {1e-9 * [pump::cabs $true]}]
    }
}

test middlebrook_needs_both_runs_right {
    # a source pointing the other way, or a halved resistance, must not pass
    lassign [synthetic_loop {3 -4} 2e5 2e3 5e4 1e-6] x1 y1 x2 y2 true
    set swapped [pump::loop_gain $x1 $y1 $x2 $y2 2e3 -1e-6]
    set halved [pump::loop_gain $x1 $y1 $x2 $y2 1e3 1e-6]
    foreach gain [list $swapped $halved] {
        if {[pump::cabs [pump::csub $gain $true]] < 0.1 * [pump::cabs $true]} {
            error "wrong injection gave $gain against $true"
        }
    }
}

test series_resistance_known {
    near [pump::series_resistance {-2.0e-3 1e-12} {1e-7 0} 1e-6] 2000.1 1e-6
    fails {pump::series_resistance {2.0e-3 0} {1e-7 0} 1e-6} "*not positive*"
}

test phase_margin_two_pole {
    # a0 puts the unity crossing at f2, so the margin is 135 deg less atan(f2/f1)
    set f1 1e3
    set f2 1e6
    set a0 [expr {sqrt(1 + ($f2 / $f1) ** 2) * sqrt(2)}]
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        lappend frequencies $f
        lappend gains [two_pole $a0 $f1 $f2 $f]
    }
    set expected [expr {135.0 - atan($f2 / $f1) * 180 / acos(-1)}]
    near [pump::phase_margin $frequencies $gains] $expected 0.2
    near [pump::unity_frequency $frequencies $gains] $f2 [expr {0.01 * $f2}]

    # twice the gain crosses higher, with less margin
    set doubled [lmap gain $gains {pump::cmul $gain {2 0}}]
    if {[pump::phase_margin $frequencies $doubled] > $expected - 5} {
        error "doubled gain kept its margin"
    }
}

test phase_margin_rejects_bad_loops {
    set frequencies {1 10 100}
    fails {pump::phase_margin $frequencies {{0.5 0} {0.2 0} {0.1 0}}} "*not above 1*"
    fails {pump::phase_margin $frequencies {{-100 0} {-10 0} {-0.5 0}}} "*not negative feedback*"
    fails {pump::phase_margin $frequencies {{100 0} {50 -10} {20 -10}}} "*does not fall through 1*"
    fails {pump::phase_margin {1} {{100 0}}} "*two or more*"
}

# FIT AND CROSSING
test line_fit_known {
    lassign [pump::line_fit {0.15e-9 0.55e-9 1.15e-9 2.35e-9} {5.5e-15 21.5e-15 45.5e-15 93.5e-15}] slope intercept
    near $slope 40e-6 1e-9
    near [expr {$intercept * 1e15}] -0.5 1e-6
    fails {pump::line_fit {1e-9 1e-9} {1 2}} "*equal*"
    fails {pump::line_fit {1e-9 2e-9} {1 bad}} "*not a number*"
}

test first_rise_known {
    near [pump::first_rise {0 1 2 3} {0 0.2 0.4 0.6} 0.35] 1.75 1e-9
    if {[pump::first_rise {0 1 2} {0 0.1 0.2} 0.35] ne {}} {
        error "a level never reached gave a time"
    }
}
