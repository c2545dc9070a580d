source [file join [file dirname [info script]] charge.tcl]

namespace eval sweep {}

# SKEW GRID

# Skews in whole ps from first to last in coarse steps, with fine steps
# within reach of zero. Every fine point near zero and every coarse point
# beyond reach is kept, so no step is longer than coarse.
proc sweep::skews {first last coarse fine reach} {
    foreach value [list $first $last $coarse $fine $reach] {
        if {![string is integer -strict $value]} {
            error "skew grid value '$value' is not a whole number of ps"
        }
    }
    if {$fine <= 0 || $coarse < $fine || $coarse % $fine != 0 || $last <= $first} {
        error "no skew grid from $first to $last in steps of $coarse and $fine"
    }
    set points {}
    for {set skew $first} {$skew <= $last} {incr skew $coarse} {
        if {abs($skew) > $reach} {
            lappend points $skew
        }
    }
    for {set skew [expr {-$reach - (-$reach) % $fine}]} {$skew <= $reach} {incr skew $fine} {
        if {$skew >= $first && $skew <= $last} {
            lappend points $skew
        }
    }
    lsort -integer -unique $points
}

# Runs of at most size skews each, in order.
proc sweep::segments {skews size} {
    if {$size < 1} {
        error "segments of $size skews"
    }
    set result {}
    for {set start 0} {$start < [llength $skews]} {incr start $size} {
        lappend result [lrange $skews $start [expr {$start + $size - 1}]]
    }
    return $result
}

# CYCLES

# The skew of every cycle of one run, and the plan of its measurement: a
# list of skew, measured cycle and first cycle. The run holds the first skew
# for lead cycles, then steps once a cycle. A skew within reach of zero, or a
# multiple of check, is held one cycle more and measured in the second, and
# its first cycle shows how far a single cycle is from settled. Any other
# skew is measured in the cycle after its step, and has no first cycle.
proc sweep::plan {skews lead check reach} {
    if {$lead < 1 || $check < 1 || $reach < 0 || [llength $skews] < 1} {
        error "no plan for [llength $skews] skews, $lead lead cycles, checks every $check ps and reach $reach ps"
    }
    set cycles [lrepeat [expr {$lead - 1}] [lindex $skews 0]]
    set plan {}
    foreach skew $skews {
        set first {}
        if {abs($skew) <= $reach || $skew % $check == 0} {
            set first [llength $cycles]
            lappend cycles $skew
        }
        lappend plan [list $skew [llength $cycles] $first]
        lappend cycles $skew
    }
    list $cycles $plan
}

# Net charge of each planned skew in fC, and the largest change from a first
# cycle to its measured one. Cycle k runs from half a period before
# reference edge k to half a period after it, so a skew of up to half a
# period keeps both pulses inside it.
proc sweep::measure {times charges edge period plan} {
    set results {}
    set settling 0.0
    set held 0
    foreach step $plan {
        lassign $step skew measured first
        set charge [cycle_charge $times $charges $edge $period $measured]
        lappend results $charge
        if {$first ne ""} {
            set early [cycle_charge $times $charges $edge $period $first]
            set settling [expr {max($settling, abs($charge - $early))}]
            incr held
        }
    }
    if {$held == 0} {
        error "no skew held for two cycles to show settling"
    }
    list $results $settling
}

proc sweep::cycle_charge {times charges edge period cycle} {
    set start [expr {$edge + ($cycle - 0.5) * $period}]
    expr {1e15 * [charge::per_cycle $times $charges $start $period 1]}
}

# NULL

# Index of the skew after which the net charge crosses zero, rising: the
# charge is at most zero there and above zero at the next skew. The skews
# must rise, and the charge must change sign exactly once, so that a
# crossing made unclear by a reversal near zero is refused.
proc sweep::crossing {skews charges} {
    if {[llength $skews] < 2 || [llength $skews] != [llength $charges]} {
        error "[llength $skews] skews and [llength $charges] charges give no null"
    }
    foreach value [concat $skews $charges] {
        if {![charge::number $value]} {
            error "'$value' is not a number"
        }
    }
    set found {}
    set changes 0
    for {set i 1} {$i < [llength $skews]} {incr i} {
        set q0 [lindex $charges [expr {$i - 1}]]
        set q1 [lindex $charges $i]
        if {[lindex $skews $i] <= [lindex $skews [expr {$i - 1}]]} {
            error "skews do not rise at [lindex $skews $i]"
        }
        if {($q0 <= 0) != ($q1 <= 0)} {
            incr changes
            set found [expr {$i - 1}]
        }
    }
    if {$changes == 0} {
        error "the charge does not cross zero within skews [lindex $skews 0] to [lindex $skews end]"
    }
    if {$changes > 1} {
        error "the charge crosses zero $changes times within skews [lindex $skews 0] to [lindex $skews end]"
    }
    if {[lindex $charges $found] > 0} {
        error "the charge falls through zero after skew [lindex $skews $found]"
    }
    return $found
}

# Skew at which the net charge crosses zero, by linear interpolation between
# the two neighbours of the crossing.
proc sweep::null {skews charges} {
    set i [crossing $skews $charges]
    lassign [lrange $skews $i [expr {$i + 1}]] x0 x1
    lassign [lrange $charges $i [expr {$i + 1}]] q0 q1
    expr {$x0 - $q0 * ($x1 - $x0) / double($q1 - $q0)}
}
