source [file join [file dirname [info script]] table.tcl]

namespace eval pulse {
    namespace import ::table::*
}

# Mean of a column over start to stop, by time points.
proc pulse::mean {times values start stop} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no time point between $start and $stop"
    }
    expr {$sum / $count}
}

# CROSSINGS

# Times within start to stop where values cross level, rising or falling,
# interpolated linearly between time points.
# Trapezoidal integral of values from start to stop, which must lie inside
# the run.
proc pulse::charge {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "[llength $values] values for [llength $times] time points"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the window $start to $stop is outside the run"
    }
    set sum 0.0
    set t0 {}
    foreach t1 $times v1 $values {
        if {$t0 ne "" && $t1 > $start && $t0 < $stop} {
            set a [expr {max($t0, $start)}]
            set b [expr {min($t1, $stop)}]
            set slope [expr {($v1 - $v0) / double($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

proc pulse::crossings {times values level direction start stop} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $values] values for [llength $times] time points"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the window $start to $stop is outside the run"
    }
    set found {}
    set t0 {}
    foreach t1 $times v1 $values {
        if {$t0 ne "" && $t1 > $t0} {
            set rising [expr {$v0 < $level && $v1 >= $level}]
            set falling [expr {$v0 >= $level && $v1 < $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / double($v1 - $v0)}]
                if {$time >= $start && $time <= $stop} {
                    lappend found $time
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# PULSES

# The one pulse within start to stop, as its start and end time at level.
# A high pulse rises through level and falls back, a low pulse the reverse.
# The waveform must rest on the idle side at both ends of the window.
proc pulse::single {times values level polarity start stop} {
    switch -- $polarity {
        high {set edges {rise fall}}
        low {set edges {fall rise}}
        default {error "polarity '$polarity' is neither high nor low"}
    }
    set leading [crossings $times $values $level [lindex $edges 0] $start $stop]
    set trailing [crossings $times $values $level [lindex $edges 1] $start $stop]
    if {[llength $leading] != 1 || [llength $trailing] != 1} {
        error "[llength $leading] leading and [llength $trailing] trailing edges at $level between $start and $stop, not one pulse"
    }
    set begin [lindex $leading 0]
    set end [lindex $trailing 0]
    if {$end <= $begin} {
        error "the pulse between $start and $stop ends before it begins"
    }
    list $begin $end
}

proc pulse::width {pulse} {
    lassign $pulse begin end
    expr {$end - $begin}
}

# Time during which two pulses are both active. Pulses that miss each other fail.
proc pulse::overlap {first second} {
    lassign $first begin1 end1
    lassign $second begin2 end2
    set both [expr {min($end1, $end2) - max($begin1, $begin2)}]
    if {$both <= 0} {
        error "the pulses do not overlap"
    }
    return $both
}

# Checks that the trailing pulse is only the reset of the leading one: it
# starts after the leading pulse, while that is still active, and lasts at
# most longest. Returns its width.
proc pulse::reset_only {leading trailing longest} {
    lassign $leading begin1 end1
    lassign $trailing begin2 end2
    if {$begin2 <= $begin1} {
        error "the trailing pulse starts [format %.1f [expr {($begin1 - $begin2) * 1e12}]] ps before the leading one"
    }
    if {$begin2 >= $end1} {
        error "the trailing pulse starts after the leading one has ended"
    }
    set width [width $trailing]
    if {$width > $longest} {
        error "the trailing pulse lasts [format %.1f [expr {$width * 1e12}]] ps, more than a reset"
    }
    return $width
}
