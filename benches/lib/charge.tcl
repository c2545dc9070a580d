source [file join [file dirname [info script]] table.tcl]

namespace eval charge {
    namespace import ::table::*
}

# Linear interpolation. Repeated time points (breakpoints) take the later value.
proc charge::at {times values time} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "[llength $values] values for $count time points"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# STORED CHARGE

# The filter's two capacitances from a known charge step, read at two instants.
# Each step is a node's voltage change since just before the charge went in.
# The near instant must come before the charge has spread from C2 to C1, and
# the far one well after, or the two equations are nearly the same.
proc charge::capacitances {charge c1_near ctrl_near c1_far ctrl_far} {
    foreach value [list $charge $c1_near $ctrl_near $c1_far $ctrl_far] {
        if {![number $value]} {
            error "capacitance input '$value' is not a number"
        }
    }
    set determinant [expr {$c1_near * $ctrl_far - $ctrl_near * $c1_far}]
    set scale [expr {max(abs($c1_near * $ctrl_far), abs($ctrl_near * $c1_far))}]
    if {$scale == 0 || abs($determinant) < 0.05 * $scale} {
        error "the two instants do not separate C1 from C2"
    }
    set c1 [expr {$charge * ($ctrl_far - $ctrl_near) / $determinant}]
    set c2 [expr {$charge * ($c1_near - $c1_far) / $determinant}]
    if {$c1 <= 0 || $c2 <= 0} {
        error "capacitances C1 $c1 and C2 $c2 are not both positive"
    }
    list $c1 $c2
}

# As capacitances, from a charge step that went in after before.
proc charge::calibrate {times c1_volts ctrl_volts charge before near far} {
    set c1_start [at $times $c1_volts $before]
    set ctrl_start [at $times $ctrl_volts $before]
    set steps {}
    foreach time [list $near $far] {
        lappend steps [expr {[at $times $c1_volts $time] - $c1_start}] [expr {[at $times $ctrl_volts $time] - $ctrl_start}]
    }
    capacitances $charge {*}$steps
}

# C1 v(c1) + C2 v(vctrl) at every time point.
proc charge::stored {c1 c2 c1_volts ctrl_volts} {
    if {[llength $c1_volts] != [llength $ctrl_volts]} {
        error "[llength $c1_volts] c1 points against [llength $ctrl_volts] vctrl points"
    }
    lmap v1 $c1_volts v2 $ctrl_volts {expr {$c1 * $v1 + $c2 * $v2}}
}

# Mean charge per cycle over count whole periods from start.
proc charge::per_cycle {times charges start period count} {
    if {$count < 1 || $period <= 0} {
        error "no whole period to measure"
    }
    set first [at $times $charges $start]
    set last [at $times $charges [expr {$start + $count * $period}]]
    expr {double($last - $first) / $count}
}

# PUMP CURRENT

# Pump current of each half of a run, in A, from the filter's stored charge.
# Reference edge k is at edge + k period, and cycle k runs from phase after
# edge k-1 to phase after edge k. A phase clear of the pulses gives each cycle
# whole pulses. The first half must charge the filter and the second discharge
# it, and a wrong sign fails rather than print as a magnitude.
proc charge::pump_current {times charges edge period phase cycles skip width} {
    if {$skip >= $cycles} {
        error "skipping $skip of $cycles cycles leaves none"
    }
    set count [expr {$cycles - $skip}]
    set result {}
    foreach half {0 1} sign {1 -1} {
        set start [expr {$edge + ($half * $cycles + $skip - 1) * $period + $phase}]
        set charge [per_cycle $times $charges $start $period $count]
        if {$sign * $charge <= 0} {
            error "half [expr {$half + 1}] moved [format %.4g $charge] C per cycle, of the wrong sign"
        }
        lappend result [expr {abs($charge) / $width}]
    }
    return $result
}

# SWEEPS

proc charge::ascending {skews charges} {
    if {[llength $skews] < 2 || [llength $skews] != [llength $charges]} {
        error "[llength $charges] charges for [llength $skews] skews"
    }
    foreach value [concat $skews $charges] {
        if {![number $value]} {
            error "sweep value '$value' is not a number"
        }
    }
    for {set i 1} {$i < [llength $skews]} {incr i} {
        if {[lindex $skews $i] <= [lindex $skews [expr {$i - 1}]]} {
            error "skews do not rise at [lindex $skews $i]"
        }
    }
}

# Steps of skew where the net charge does not rise.
proc charge::reversals {skews charges} {
    ascending $skews $charges
    set count 0
    for {set i 1} {$i < [llength $charges]} {incr i} {
        if {[lindex $charges $i] <= [lindex $charges [expr {$i - 1}]]} {
            incr count
        }
    }
    return $count
}

# Least charge gain of a fine step within reach of zero skew, as a percentage
# of the mean gain from zero to the reference skew, Q(reference) / reference.
proc charge::least_gain {skews charges step reach reference} {
    ascending $skews $charges
    set at_reference [lsearch -exact -real $skews $reference]
    if {$at_reference < 0} {
        error "no point at the reference skew $reference"
    }
    set gain [expr {double([lindex $charges $at_reference]) / $reference}]
    if {$gain <= 0} {
        error "charge at the reference skew is not positive"
    }
    set least {}
    for {set i 1} {$i < [llength $skews]} {incr i} {
        set x0 [lindex $skews [expr {$i - 1}]]
        set x1 [lindex $skews $i]
        if {abs($x1 - $x0 - $step) > 0.01 * $step || abs($x0) > $reach || abs($x1) > $reach} {
            continue
        }
        set share [expr {100.0 * ([lindex $charges $i] - [lindex $charges [expr {$i - 1}]]) / ($x1 - $x0) / $gain}]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    if {$least eq ""} {
        error "no step of $step within $reach of zero"
    }
    return $least
}

# WAVEFORMS

# Largest deviation of values from their level at the start of its period,
# over count periods from start. Each period should start where the node is
# quiet.
proc charge::ripple {times values start period count} {
    if {$count < 1} {
        error "no whole period to measure"
    }
    set stop [expr {$start + $count * $period}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the ripple window $start to $stop is outside the run"
    }
    set levels {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend levels [at $times $values [expr {$start + $cycle * $period}]]
    }
    set worst 0.0
    set seen 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        set cycle [expr {min($count - 1, int(($time - $start) / $period))}]
        set worst [expr {max($worst, abs($value - [lindex $levels $cycle]))}]
        incr seen
    }
    if {$seen < 2 * $count} {
        error "the ripple window holds only $seen time points"
    }
    return $worst
}

# Time within start to stop when both waveforms are above level.
proc charge::overlap {times first second level start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the overlap window $start to $stop is outside the run"
    }
    set total 0.0
    set previous {}
    foreach time $times a $first b $second {
        set margin [expr {min($a, $b) - $level}]
        if {$previous ne ""} {
            lassign $previous t0 m0
            set t1 $time
            set m1 $margin
            set low [expr {max($t0, $start)}]
            set high [expr {min($t1, $stop)}]
            if {$high > $low && $t1 > $t0} {
                # The minimum of two linear pieces is taken as linear over a step.
                set ma [expr {$m0 + ($m1 - $m0) * ($low - $t0) / ($t1 - $t0)}]
                set mb [expr {$m0 + ($m1 - $m0) * ($high - $t0) / ($t1 - $t0)}]
                if {$ma >= 0 && $mb >= 0} {
                    set total [expr {$total + $high - $low}]
                } elseif {$ma >= 0 || $mb >= 0} {
                    set positive [expr {max($ma, $mb)}]
                    set total [expr {$total + ($high - $low) * $positive / ($positive - min($ma, $mb))}]
                }
            }
        }
        set previous [list $time $margin]
    }
    return $total
}
