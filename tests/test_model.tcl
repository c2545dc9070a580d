source [file join $root benches lib model.tcl]

set cases [file join $root tests cases]

# Trapezoid of height from begin to end at half height, with 10 ps edges,
# sampled every 5 ps over 0 to 10 ns.
proc trapezoid {begin end height} {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 5e-12}]
        set rise [expr {min(1.0, max(0.0, ($time - $begin) / 10e-12 + 0.5))}]
        set fall [expr {min(1.0, max(0.0, ($end - $time) / 10e-12 + 0.5))}]
        lappend times $time
        lappend values [expr {$height * min($rise, $fall)}]
    }
    list $times $values
}

# CURRENT TABLES
test model_table_points {
    set volts {}
    set currents {}
    for {set step 0} {$step <= 50} {incr step} {
        set volt [expr {0.3 + $step * 0.01}]
        lappend volts $volt
        lappend currents [expr {40e-6 + ($volt - 0.3) * 1e-5}]
    }
    set points [model::table_points $volts $currents]
    near [llength $points] 11 0
    near [lindex $points 0] 40e-6 1e-12
    near [lindex $points 5] 42.5e-6 1e-12
    near [lindex $points end] 45e-6 1e-12
    fails {model::table_points [lrange $volts 0 45] [lrange $currents 0 45]} "*no point at 0.8*"
    fails {model::table_points $volts [lreplace $currents 3 3 nan]} "*not a number*"
    fails {model::table_points $volts [lreplace $currents 25 25 -1e-6]} "*not positive*"
    fails {model::table_points $volts [lrange $currents 1 end]} "*currents for*"
}

test model_table_names {
    if {[model::table_name up 0.55] ne "iup_ua_550" || [model::table_name dn 0.3] ne "idn_ua_300"} {
        error "[model::table_name up 0.55] [model::table_name dn 0.3]"
    }
}

test model_table_at {
    set table {40 41 42 43 44 45 46 47 48 49 50}
    near [model::table_at $table 0.525] 44.5 1e-9
    near [model::table_at $table 0.1] 40 0
    near [model::table_at $table 0.9] 50 0
    fails {model::table_at {40 41} 0.5} "*table values*"
}

# EDGES
test model_edges_known {
    # current from 1.15 to 3.35 ns against a state pulse of 1 to 3.25 ns
    lassign [trapezoid 1.15e-9 3.35e-9 40e-6] times values
    lassign [model::edges $times $values 1e-9 3.25e-9 40e-6 0.8e-9 1.5e-9] on off
    near [expr {$on * 1e12}] 150 0.5
    near [expr {$off * 1e12}] 100 0.5
    # a DC current twice the pulse's halves both delays' share of the width
    lassign [model::edges $times $values 1e-9 3.25e-9 80e-6 0.8e-9 1.5e-9] on off
    near [expr {$on * 1e12}] 637.5 0.5
    fails {model::edges $times $values 3.25e-9 1e-9 40e-6 0.8e-9 1.5e-9} "*ends before it begins*"
    fails {model::edges $times $values 1e-9 3.25e-9 -40e-6 0.8e-9 1.5e-9} "*not positive*"
    fails {model::edges $times $values 1e-9 3.25e-9 40e-6 0.8e-9 7e-9} "*outside*"
}

test model_edges_spike {
    # 0.4 fC more at turn-on moves that edge 10 ps earlier, and no other
    lassign [trapezoid 1.15e-9 3.35e-9 40e-6] times values
    set values [lmap time $times value $values {
        expr {abs($time - 1.2e-9) < 2.5e-12 ? $value + 80e-6 : $value}
    }]
    lassign [model::edges $times $values 1e-9 3.25e-9 40e-6 0.8e-9 1.5e-9] on off
    near [expr {$on * 1e12}] 140 0.5
    near [expr {$off * 1e12}] 100 0.5
}

test model_short_extra {
    # 200 ps of state, delays of 150 on and 100 off, 5.2 fC at 40 uA
    near [model::short_extra 5.2e-15 40e-6 1e-9 1.2e-9 150e-12 100e-12] -20 1e-6
    near [model::short_extra 5.2e-15 40e-6 1e-9 1.2e-9 100e-12 150e-12] -120 1e-6
    near [model::short_extra 5.2e-15 80e-6 1e-9 1.2e-9 150e-12 100e-12] -85 1e-6
    fails {model::short_extra 5.2e-15 40e-6 1.2e-9 1e-9 150e-12 100e-12} "*ends before it begins*"
    fails {model::short_extra 5.2e-15 0 1e-9 1.2e-9 150e-12 100e-12} "*not positive*"
}

test model_predicted {
    near [model::predicted 40 40 200 100 50 100 60 250 250 100 0] -0.4 1e-9
    near [model::predicted 40 40 200 100 60 100 50 250 250 100 0] 0.4 1e-9
    near [model::predicted 44 40 200 100 50 100 50 250 250 100 0] 0.6 1e-9
    # 5 ps of lead adds 0.2 fC on its own side
    near [model::predicted 40 40 200 100 50 100 50 250 250 100 5] 0.2 1e-9
    near [model::predicted 40 40 200 100 50 100 50 250 250 100 -5] -0.2 1e-9
    # a trailing flop 20 ps slower adds 1 ps of lead at 5 ps, on the leading side
    near [model::predicted 40 40 200 100 50 100 50 250 270 100 5] 0.24 1e-9
    near [model::predicted 40 40 200 100 50 100 50 250 270 100 -5] -0.24 1e-9
    fails {model::predicted 40 40 200 100 50 100 50 250 250 100 250} "*not within*"
}

test model_trail_extra {
    near [model::trail_extra 250 270 100 50] 10 1e-9
    near [model::trail_extra 250 270 100 -50] 10 1e-9
    near [model::trail_extra 250 270 100 400] 20 1e-9
    near [model::trail_extra 270 250 100 400] -20 1e-9
    fails {model::trail_extra 250 270 0 50} "*not positive*"
}

test model_rise_time {
    # 0 to 1.2 V over 1 to 1.2 ns: 10 to 90% takes 160 ps
    set times {0 1e-9 1.2e-9 3e-9}
    set values {0 0 1.2 1.2}
    near [model::rise_time $times $values 0 1.2 0 3e-9] 160e-12 1e-15
    near [model::rise_time {0 1e-9 1.4e-9 3e-9} $values 0 1.2 0 3e-9] 320e-12 1e-15
    fails {model::rise_time $times $values 0 2.4 0 3e-9} "*0 crossings of 90%*"
    fails {model::rise_time $times {1.2 1.2 0 0} 0 1.2 0 3e-9} "*0 crossings of 10%*"
    fails {model::rise_time $times $values 1.2 0 0 3e-9} "*do not rise*"
}

# DUMP NODE
test model_shared {
    # 3 fC less into vctrl with dump 50 mV low is 60 fF
    near [model::shared 79e-15 82e-15 0.05] 60 1e-9
    # DN: its drain takes charge from vctrl in the same way
    near [model::shared -85e-15 -82e-15 0.05] 60 1e-9
    near [model::shared 82e-15 79e-15 0.05] -60 1e-9
    fails {model::shared 79e-15 82e-15 0} "*not offset*"
    fails {model::shared nan 82e-15 0.05} "*not a number*"
}

test model_ramp_extra {
    # a table rising 1 uA in 50 mV and a ramp of 50 mV over 1 ns, then flat
    set table {40 40 40 40 40 40 41 42 43 44 45}
    set times {0 1e-9 2e-9 4e-9}
    set volts {0.55 0.55 0.60 0.60}
    near [model::ramp_extra $table $times $volts 0.5e-9 2e-9] 0.5e-15 1e-19
    near [model::ramp_extra $table $times $volts 0.5e-9 3e-9] 1.5e-15 1e-19
    near [model::ramp_extra $table $times {0.60 0.60 0.55 0.55} 0.5e-9 2e-9] -0.5e-15 1e-19
    fails {model::ramp_extra $table $times $volts 2e-9 0.5e-9} "*opens before it closes*"
    fails {model::ramp_extra $table $times $volts 0.5e-9 5e-9} "*outside the run*"
}

test model_follow {
    # 80 fC in the pulse, 11 fC into the ramp alone, 0.4 fC of extra current
    near [model::follow 68.2e-15 -11e-15 82.6e-15 0.4e-15 0.05] 76 1e-6
    # DN: the pulse takes 82.5 fC and the extra current is negative too
    near [model::follow -96.0e-15 -11e-15 -82.5e-15 -0.4e-15 0.05] 42 1e-6
    fails {model::follow 1 2 3 4 0} "*does not move*"
    fails {model::follow 1 2 {} 4 0.05} "*not a number*"
}

# A first-order dump node: c dump' = (vctrl - dump) c/tau + current from 1 ns,
# sampled every 10 ps over 0 to 5 ns.
proc sag {c tau current} {
    set times {}
    set volts {}
    for {set step 0} {$step <= 500} {incr step} {
        set time [expr {$step * 10e-12}]
        set t [expr {max(0.0, $time - 1e-9)}]
        lappend times $time
        lappend volts [expr {0.55 + $current * $tau / $c * (1 - exp(-$t / $tau))}]
    }
    list $times $volts
}

test model_dump_node_either_sign {
    lassign [sag 6e-12 8e-9 -40e-6] times volts
    lassign [model::dump_node $times $volts 1e-9 40e-6 0.15e-9 1.15e-9 0.5e-9] c tau
    near $c 6 0.001
    near $tau 8000 5
    lassign [sag 6e-12 8e-9 40e-6] times volts
    lassign [model::dump_node $times $volts 1e-9 40e-6 0.15e-9 1.15e-9 0.5e-9] c tau
    near $c 6 0.001
    near $tau 8000 5
    # twice the current in the same sag is twice the capacitance
    lassign [model::dump_node $times $volts 1e-9 80e-6 0.15e-9 1.15e-9 0.5e-9] c tau
    near $c 12 0.002
    lassign [sag 3e-12 2e-9 40e-6] times volts
    lassign [model::dump_node $times $volts 1e-9 40e-6 0.15e-9 1.15e-9 0.5e-9] c tau
    near $c 3 0.001
    near $tau 2000 2
}

test model_dump_node_garbled {
    set times {0 1e-9 5e-9}
    fails {model::dump_node $times {0.55 0.55 0.50} 1e-9 40e-6 0.15e-9 1.15e-9 0.5e-9} "*do not decay*"
    fails {model::dump_node $times {0.55 0.55 0.55} 1e-9 40e-6 0.15e-9 1.15e-9 0.5e-9} "*do not decay*"
    fails {model::dump_node $times {0.55 0.55 0.50} 1e-9 0 0.15e-9 1.15e-9 0.5e-9} "*not positive*"
    fails {model::dump_node $times {0.55 0.55 0.50} 1e-9 40e-6 1.15e-9 0.15e-9 0.5e-9} "*do not follow*"
    fails {model::dump_node $times {0.55 0.55 0.50} 4e-9 40e-6 0.15e-9 1.15e-9 0.5e-9} "*outside the run*"
}

# PARAMETERS
test model_write_params {
    set path [file join [file dirname $cases] model_params_written.txt]
    model::write_params $path [dict create r_ohm 9999.86 c1_pf 20.0462 residue_fc -0.125]
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    if {$text ne "r_ohm 9999.86\nc1_pf 20.0462\nresidue_fc -0.125\n"} {
        error "wrote '$text'"
    }
    fails {model::write_params $path [dict create r_ohm nan]} "*r_ohm is 'nan'*"
    file delete $path
}

# CLOCKS
test model_clocks {
    set lines [model::clocks {10e-9} {10.5e-9} 20e-9 1.2]
    if {![regexp {Vref ref_in 0 pwl\(\s*\+ 0 0\s*\+ 1.000000000e-08 0\s*\+ 1.010000000e-08 1.2\s*\+ 2.000000000e-08 1.2\s*\+ 2.010000000e-08 0\)} $lines]} {
        error "ref source '$lines'"
    }
    if {![regexp {Vfb fb_in 0 pwl\(\s*\+ 0 0\s*\+ 1.050000000e-08 0} $lines]} {
        error "fb source '$lines'"
    }
    fails {model::clocks {10e-9 15e-9} {10e-9} 20e-9 1.2} "*before the last pulse has ended*"
    fails {model::clocks {-1e-9} {10e-9} 20e-9 1.2} "*before time 0*"
}

# STORED CHARGE
test model_stored {
    set times {0 1e-9 2e-9 3e-9}
    set c1 {0.55 0.55 0.551 0.551}
    set ctrl {0.55 0.55 0.552 0.552}
    near [model::stored $times $c1 $ctrl 20e-12 2e-12 0.5e-9 2.5e-9] 24 1e-6
    near [model::stored $times $ctrl $c1 20e-12 2e-12 0.5e-9 2.5e-9] 42 1e-6
    near [model::stored $times $c1 $ctrl 20e-12 2e-12 2.5e-9 0.5e-9] -24 1e-6
    fails {model::stored $times $c1 $ctrl 20e-12 2e-12 0.5e-9 4e-9} "*outside the run"
}

# MODEL OUTPUT
test model_read_charges {
    set charges [model::read_charges [file join $cases model_charges.txt] {-1000 0 1000}]
    near [lindex $charges 0] -40.1 0
    near [lindex $charges 2] 40.4 0
    fails {model::read_charges [file join $cases model_charges_garbled.txt] {-1000 0 1000}} "*cannot read*"
    fails {model::read_charges [file join $cases model_charges_shifted.txt] {-1000 0 1000}} "*gives skew 10 where 0*"
    fails {model::read_charges [file join $cases model_charges.txt] {-1000 0}} "*3 lines for 2 skews"
    fails {model::read_charges [file join $cases model_missing.txt] {0}} "no model output*"
}

# AGREEMENT
test model_worst_gap_either_order {
    lassign [model::worst_gap {-1000 0 1000} {-40 0 40} {-41 0.5 40.2} 40] gap skew
    near $gap -2.5 1e-9
    near $skew -1000 0
    lassign [model::worst_gap {-1000 0 1000} {-40 0 40} {-40.2 0.5 41} 40] gap skew
    near $gap 2.5 1e-9
    near $skew 1000 0
    fails {model::worst_gap {0} {1} {1} 0} "*not positive*"
    fails {model::worst_gap {0 1} {1 nan} {1 1} 40} "*not a number*"
    fails {model::worst_gap {0 1} {1} {1 1} 40} "*charges for 2 skews"
}

test model_charge_at {
    near [model::charge_at {-1000 0 1000} {-40 0 40.5} 1000] 40.5 0
    fails {model::charge_at {-1000 0} {-40 0} 1000} "no charge at 1000*"
}

# WAKE
# 331.5 ns of transistors against 86.1 ns of the model leaves 245.4 ns.
test model_wake_wait {
    near [model::wake_wait 331500 86100] 245400 1e-6
    near [model::wake_wait 86100 331500] 0 0
}

test model_wake_wait_garbled {
    fails {model::wake_wait {} 86100} "*not a positive time*"
    fails {model::wake_wait 331500 nan} "*not a positive time*"
    fails {model::wake_wait -5 86100} "*not a positive time*"
    fails {model::wake_wait 331500 0} "*not a positive time*"
}
