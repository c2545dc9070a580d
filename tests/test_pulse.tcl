source $root/benches/lib/pulse.tcl

set cases $root/tests/cases

# In pulse_pair.dat up crosses 0.6 V at 1.02 and 1.22 ns, dn at 1.07 and
# 1.23 ns, and the current crosses -20 uA at 1.02 and 1.22 ns.
proc pair_pulse {cases name level polarity} {
    set table [pulse::read_table $cases/pulse_pair.dat]
    pulse::single [pulse::column $table time] [pulse::column $table $name] $level $polarity 0 2e-9
}

test pulse_charge_known {
    # a 40 uA pulse of 1 ns with 100 ps edges holds 40 fC
    set times {0 1e-9 1.1e-9 2e-9 2.1e-9 3e-9}
    set values {0 0 40e-6 40e-6 0 0}
    near [pulse::charge $times $values 0 3e-9] 40e-15 1e-20
    near [pulse::charge $times $values 0 1.05e-9] 0.5e-15 1e-20
    near [pulse::charge $times [lmap v $values {expr {-$v}}] 0 3e-9] -40e-15 1e-20
}

test pulse_charge_bad_window {
    fails {pulse::charge {0 1 2} {0 1 0} 0 3} "*outside the run"
    fails {pulse::charge {0 1 2} {0 1} 0 2} "2 values for 3*"
}

test pulse_mean {
    near [pulse::mean {0 1 2 3} {1 2 3 10} 0 2] 2 1e-12
    fails {pulse::mean {0 1 2} {1 2 3} 1.2 1.8} "no time point*"
}

# CROSSINGS
test crossings_both_directions {
    set times {0 1 2 3 4 5}
    set values {0 1 0 1 0 0}
    near [llength [pulse::crossings $times $values 0.5 rise 0 5]] 2 0
    near [lindex [pulse::crossings $times $values 0.25 rise 0 5] 1] 2.25 1e-12
    near [lindex [pulse::crossings $times $values 0.25 fall 0 5] 0] 1.75 1e-12
}

test crossings_bad_input {
    fails {pulse::crossings {0 1 2} {0 1 0} 0.5 up 0 2} "*neither rise nor fall"
    fails {pulse::crossings {0 1 2} {0 1} 0.5 rise 0 2} "2 values for 3*"
    fails {pulse::crossings {0 1 2} {0 1 0} 0.5 rise 0 3} "*outside the run"
}

# PULSES
test single_known_widths {
    near [pulse::width [pair_pulse $cases up 0.6 high]] 200e-12 0.5e-12
    near [pulse::width [pair_pulse $cases dn 0.6 high]] 160e-12 0.5e-12
    near [lindex [pair_pulse $cases dn 0.6 high] 0] 1.07e-9 0.5e-12
}

test single_low_current {
    set pulse [pair_pulse $cases current -20e-6 low]
    near [lindex $pulse 0] 1.02e-9 0.5e-12
    near [pulse::width $pulse] 200e-12 0.5e-12
}

test single_wrong_polarity {
    fails {pair_pulse $cases current -20e-6 high} "*ends before it begins"
    fails {pair_pulse $cases up 0.6 both} "*neither high nor low"
}

test single_two_pulses {
    fails {pulse::single {0 1 2 3 4 5} {0 1 0 1 0 0} 0.5 high 0 5} "2 leading and 2 trailing*"
}

test single_unfinished {
    fails {pulse::single {0 1 2 3} {0 0 1 1} 0.5 high 0 3} "1 leading and 0 trailing*"
    fails {pulse::single {0 1 2 3} {1 1 0 1} 0.5 high 0 3} "*ends before it begins"
}

test overlap_both_orders {
    set up [pair_pulse $cases up 0.6 high]
    set dn [pair_pulse $cases dn 0.6 high]
    near [pulse::overlap $up $dn] 150e-12 0.5e-12
    near [pulse::overlap $dn $up] 150e-12 0.5e-12
}

test overlap_none {
    fails {pulse::overlap {1.0 2.0} {2.5 3.0}} "*do not overlap"
    fails {pulse::overlap {2.5 3.0} {1.0 2.0}} "*do not overlap"
}

test reset_only_known {
    set up [pair_pulse $cases up 0.6 high]
    set dn [pair_pulse $cases dn 0.6 high]
    near [pulse::reset_only $up $dn 400e-12] 160e-12 0.5e-12
}

test reset_only_swapped {
    set up [pair_pulse $cases up 0.6 high]
    set dn [pair_pulse $cases dn 0.6 high]
    fails {pulse::reset_only $dn $up 400e-12} "*starts 50.0 ps before the leading one"
}

test reset_only_too_long {
    fails {pulse::reset_only {0 2e-9} {1e-9 1.5e-9} 400e-12} "*lasts 500.0 ps, more than a reset"
    fails {pulse::reset_only {0 1e-9} {1.2e-9 1.3e-9} 400e-12} "*after the leading one has ended"
}
