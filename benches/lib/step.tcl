source [file join [file dirname [info script]] pulse.tcl]

namespace eval step {
    namespace import ::table::*
}

# Linear interpolation of ys at x, with xs rising and x inside them.
proc step::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "need two or more points of equal count"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        set x0 [lindex $xs [expr {$i - 1}]]
        if {$x1 < $x0} {
            error "abscissa goes back at $x1"
        }
        if {$x <= $x1 && $x1 > $x0} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    lindex $ys end
}

# Signed value of greatest magnitude.
proc step::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst {}
    foreach value $values {
        if {![number $value]} {
            error "value '$value' is not a number"
        }
        if {$worst eq {} || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Largest magnitude of values at the time points within start to stop,
# a window that must lie inside the run.
proc step::largest {times values start stop} {
    if {[llength $times] != [llength $values]} {
        error "[llength $values] values for [llength $times] time points"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "the window $start to $stop is outside the run"
    }
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend inside $value
        }
    }
    expr {abs([worst $inside])}
}

# Mean capacitance in F over the rows of an admittance table of 1 V
# (columns frequency, shunt_re, shunt_im).
proc step::capacitance {table} {
    set values {}
    foreach frequency [column $table frequency] im [column $table shunt_im] {
        if {$frequency <= 0} {
            error "frequency $frequency is not positive"
        }
        lappend values [expr {$im / (2 * acos(-1) * $frequency)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        error "capacitance [format %.3g $mean] F is not positive"
    }
    return $mean
}

# Charge delivered to vctrl within start to stop: the current through a
# sense source plus the charge on the pump's own capacitance at vctrl, which
# sits on the pump side of that source.
proc step::delivered {times current ctrl capacitance start stop} {
    set moved [expr {[interpolate $times $ctrl $stop] - [interpolate $times $ctrl $start]}]
    expr {[pulse::charge $times $current $start $stop] + $capacitance * $moved}
}

# Charge error in percent of the one drive pulse within start to stop,
# against its width at level times the DC current at the vctrl where it
# begins. The charge is the sense current plus the capacitance times the
# change of moved over the window. The DC current is a positive magnitude
# and sign turns the charge into one (1 for UP, -1 for DN).
proc step::pulse_error {times drive current ctrl moved capacitance dc_volts dc_current level sign start stop} {
    lassign [pulse::single $times $drive $level high $start $stop] begin end
    set width [expr {$end - $begin}]
    set volts [interpolate $times $ctrl $begin]
    set expected [expr {$width * [interpolate $dc_volts $dc_current $volts]}]
    if {$expected <= 0} {
        error "the DC current at [format %.3f $volts] V is not positive"
    }
    set charge [expr {$sign * [delivered $times $current $moved $capacitance $start $stop]}]
    expr {100.0 * ($charge / $expected - 1)}
}

# Difference of two columns of one run.
proc step::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] points against [llength $second]"
    }
    lmap a $first b $second {expr {$a - $b}}
}

# Charge with vctrl free against the charge with vctrl held, over one
# window, in percent of the held charge.
proc step::gain_error {times free ctrl capacitance held start stop} {
    set held_charge [pulse::charge $times $held $start $stop]
    if {abs($held_charge) < 1e-16} {
        error "the held charge [format %.3g $held_charge] C holds no pulse"
    }
    set free_charge [delivered $times $free $ctrl $capacitance $start $stop]
    expr {100.0 * ($free_charge / $held_charge - 1)}
}
