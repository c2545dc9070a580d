source $root/benches/lib/charge.tcl

set cases $root/tests/cases
set period [expr {1.0 / 48e6}]

# The pump case is the exact response of 20 pF + 10 kOhm with 2 pF shunt to a
# 0.8 pC packet at 1 ns, then 20 packets of +40 fC and 20 of -40 fC, each
# 0.5 ns after a reference edge at 5 ns + k period.
proc pump_case {cases} {
    set table [charge::read_table $cases/pump_waves.dat]
    charge::stored 20e-12 2e-12 [charge::column $table vc1] [charge::column $table vctrl]
}

test interpolation {
    near [charge::at {0 1 2} {0 10 30} 1.5] 20 1e-12
    near [charge::at {0 1 1 2} {0 10 20 20} 1.0] 20 1e-12
    fails {charge::at {0 1 2} {0 10 30} 2.5} "*outside the run"
}

# STORED CHARGE
test capacitances_known {
    # 100 fC into 20 pF and 2 pF, read early and late
    lassign [charge::capacitances 100e-15 0.5e-3 45e-3 4.5e-3 5e-3] c1 c2
    near $c1 20e-12 1e-18
    near $c2 2e-12 1e-18
}

test capacitances_negative {
    fails {charge::capacitances -100e-15 0.5e-3 45e-3 4.5e-3 5e-3} "*not both positive"
}

test capacitances_same_instant {
    fails {charge::capacitances 100e-15 1e-3 2e-3 2e-3 4e-3} "*do not separate*"
}

test capacitances_garbled {
    fails {charge::capacitances 100e-15 0.5e-3 nan 4.5e-3 5e-3} "*not a number"
}

# 100 fC into 22 pF + 10 kOhm with 2.2 pF shunt at 1.5 ns
test calibrate_known {
    set table [charge::read_table $cases/calibration_step.dat]
    set times [charge::column $table time]
    lassign [charge::calibrate $times [charge::column $table cal_c1] [charge::column $table cal] 100e-15 0.9e-9 2.5e-9 400e-9] c1 c2
    near $c1 22e-12 1e-15
    near $c2 2.2e-12 1e-15
}

test calibrate_before_step {
    set table [charge::read_table $cases/calibration_step.dat]
    set times [charge::column $table time]
    fails {charge::calibrate $times [charge::column $table cal_c1] [charge::column $table cal] 100e-15 0.9e-9 1.2e-9 400e-9} "*do not separate*"
}

test calibrate_late_start {
    set table [charge::read_table $cases/calibration_step.dat]
    set times [charge::column $table time]
    fails {charge::calibrate $times [charge::column $table cal_c1] [charge::column $table cal] 100e-15 0.9e-9 2.5e-9 600e-9} "*outside the run"
}

test per_cycle_known {
    # 3 C per unit of time, read over 4 periods of 2
    near [charge::per_cycle {0 10} {0 30} 1 2 4] 6 1e-12
}

# PUMP CURRENT
test pump_current_known {
    set table [charge::read_table $cases/pump_waves.dat]
    set charges [pump_case $cases]
    foreach phase {7.3e-9 15.6e-9} {
        lassign [charge::pump_current [charge::column $table time] $charges 5e-9 $period $phase 20 6 1e-9] plus minus
        near $plus 40e-6 1e-9
        near $minus 40e-6 1e-9
    }
}

test per_cycle_kick {
    # The first period holds the 0.8 pC packet, so cycles are skipped.
    set table [charge::read_table $cases/pump_waves.dat]
    near [charge::per_cycle [charge::column $table time] [pump_case $cases] 0 $period 1] 0.84e-12 1e-18
}

test pump_current_wrong_sign {
    set table [charge::read_table $cases/pump_waves.dat]
    set charges [lmap charge [pump_case $cases] {expr {-$charge}}]
    fails {charge::pump_current [charge::column $table time] $charges 5e-9 $period 7.3e-9 20 6 1e-9} "half 1 *wrong sign"
}

test pump_current_past_end {
    set table [charge::read_table $cases/pump_waves.dat]
    fails {charge::pump_current [charge::column $table time] [pump_case $cases] 5e-9 $period 7.3e-9 22 6 1e-9} "*outside the run"
}

# SWEEPS
test reversals_none {
    near [charge::reversals {-2 -1 0 1 2} {-8 -4 0.5 4 8}] 0 0
}

test reversals_flat_and_drop {
    near [charge::reversals {-2 -1 0 1 2} {-8 -4 -4 4 3}] 2 0
}

test reversals_unsorted {
    fails {charge::reversals {-2 0 -1 1} {1 2 3 4}} "*do not rise*"
}

test reversals_garbled {
    fails {charge::reversals {-2 -1 0} {1 x 3}} "*not a number"
}

test reversals_lengths {
    fails {charge::reversals {-2 -1 0} {1 2}} "2 charges for 3 skews"
}

# gain at 1 ns is 40 fC/ns; the fine steps gain 40, 20 and 40
test least_gain_known {
    set skews {-1000 -10 0 10 20 1000}
    set charges {-40 -0.4 0 0.2 0.6 40}
    near [charge::least_gain $skews $charges 10 100 1000] 50.0 1e-9
}

test least_gain_other_order {
    set skews {-1000 -10 0 10 20 1000}
    set charges {-40 -0.4 -0.2 0.2 0.6 40}
    near [charge::least_gain $skews $charges 10 100 1000] 50.0 1e-9
}

test least_gain_coarse_ignored {
    # the 250 step is outside the fine region and must not count
    set skews {-250 0 10 20 1000}
    set charges {-10 0 0.4 0.8 40}
    near [charge::least_gain $skews $charges 10 100 1000] 100.0 1e-9
}

test least_gain_no_reference {
    fails {charge::least_gain {-10 0 10} {-1 0 1} 10 100 1000} "no point at the reference*"
}

test least_gain_wrong_sign {
    fails {charge::least_gain {0 10 1000} {0 1 -40} 10 100 1000} "*not positive"
}

# WAVEFORMS
test ripple_worst_last {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 1 -0.5 0 0 0 0 -3 0}
    near [charge::ripple $times $values 0 4 2] 3 1e-12
}

test ripple_worst_first {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 3 0 0 0 0 0 -1 0}
    near [charge::ripple $times $values 0 4 2] 3 1e-12
}

test ripple_from_cycle_level {
    # a step between periods is no ripple, the rise within the second is
    set times {0 1 2 3 4 5 6 7 8}
    set values {1 1 1 1 5 5 5 5.5 5}
    near [charge::ripple $times $values 0 4 2] 0.5 1e-12
}

test ripple_sparse {
    fails {charge::ripple {0 4 8} {0 1 0} 0 4 2} "*only 3 time points"
}

test ripple_outside {
    fails {charge::ripple {0 1 2} {0 1 0} 0 2 2} "*outside the run"
}

test overlap_known {
    # a from 1 to 4, b from 3 to 6, both crossing 0.5 halfway along 0.2 edges
    set times {0 0.9 1.1 2.9 3.1 3.9 4.1 5.9 6.1 7}
    set a {0 0 1 1 1 1 0 0 0 0}
    set b {0 0 0 0 1 1 1 1 0 0}
    near [charge::overlap $times $a $b 0.5 0 7] 1.0 1e-12
    near [charge::overlap $times $b $a 0.5 0 7] 1.0 1e-12
}

test overlap_window {
    set times {0 0.9 1.1 2.9 3.1 3.9 4.1 5.9 6.1 7}
    set a {0 0 1 1 1 1 0 0 0 0}
    set b {0 0 0 0 1 1 1 1 0 0}
    near [charge::overlap $times $a $b 0.5 3.5 7] 0.5 1e-12
    fails {charge::overlap $times $a $b 0.5 0 8} "*outside the run"
}
