source [file join [file dirname [info script]] table.tcl]

namespace eval pump {
    namespace import ::table::*
}

# TABLES

# Reads the "name = value" lines that ngspice print writes. Returns a dict.
proc pump::read_values {path} {
    if {![file exists $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: cannot read '$line'"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$path: $name is '$value'"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$path holds no values"
    }
    return $values
}

proc pump::value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    return [dict get $values $name]
}

# Linear interpolation of ys at x, with xs rising.
proc pump::value_at {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "need two or more points of equal count"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x1 <= $x0} {
            error "abscissa does not rise at $x1"
        }
        if {$x >= $x0 - 1e-12 && $x <= $x1 + 1e-12} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x is outside $x0 to $x1"
}

# First time at which ys rises through level, interpolated. Empty if never.
proc pump::first_rise {xs ys level} {
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {$y0 < $level && $y >= $level} {
                return [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    return {}
}

# MISMATCH

proc pump::mismatch_pct {iup idn inet} {
    set mean [expr {($iup + $idn) / 2.0}]
    if {$iup <= 0 || $idn <= 0} {
        error "pump currents must be positive (UP $iup, DN $idn)"
    }
    return [expr {100.0 * $inet / $mean}]
}

# Mismatch of the core with an exact replica loop: the net current into
# vctrl less four replica units' imbalance at R, over the DN current.
proc pump::core_mismatch_pct {inet ir idn} {
    if {$idn <= 0} {
        error "DN current must be positive ($idn)"
    }
    return [expr {100.0 * ($inet - 4.0 * $ir) / $idn}]
}

# Signed value of greatest magnitude among the rows with lo <= x <= hi.
proc pump::worst_in {xs values lo hi} {
    set worst {}
    foreach x $xs value $values {
        if {$x < $lo - 1e-9 || $x > $hi + 1e-9} continue
        if {$worst eq {} || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "no rows within $lo to $hi"
    }
    if {[lindex $xs 0] > $lo + 1e-9 || [lindex $xs end] < $hi - 1e-9} {
        error "rows cover [lindex $xs 0] to [lindex $xs end], not $lo to $hi"
    }
    return $worst
}

# The value with the highest score, by a command prefix that scores one value.
proc pump::pick {values score} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set best {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "value '$value' is not a number"
        }
        if {$best eq {} || [{*}$score $value] > [{*}$score $best]} {
            set best $value
        }
    }
    return $best
}

# Signed value of greatest magnitude.
proc pump::worst_of {values} {
    pick $values ::tcl::mathfunc::abs
}

proc pump::least {values} {
    pick $values ::tcl::mathop::-
}

proc pump::greatest {values} {
    pick $values ::tcl::mathop::+
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}.

proc pump::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc pump::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc pump::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc pump::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc pump::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# LOOP GAIN
# The loop is broken at a node x that drives a resistor rs into the rest of
# the loop at node y. Run 1 places a current source of amplitude j from x to
# y across rs, which is a series voltage j rs (Norton equivalent). Run 2
# injects j into x. Each run gives the complex voltages of x and y.

# Middlebrook's combination of the voltage and current ratios.
proc pump::middlebrook {tv ti} {
    set numerator [csub [cmul $tv $ti] {1 0}]
    set denominator [cadd [cadd $tv $ti] {2 0}]
    cdiv $numerator $denominator
}

proc pump::loop_gain {x1 y1 x2 y2 rs j} {
    if {$rs <= 0} {
        error "series resistance $rs is not positive"
    }
    set drop [list [expr {$j * $rs}] 0]
    set tv [cdiv [csub {0 0} $x1] [cadd $x1 $drop]]
    set ti [csub [cdiv $drop [csub $x2 $y2]] {1 0}]
    middlebrook $tv $ti
}

# Series resistance from run 1 at a frequency low enough that no current
# flows into y.
proc pump::series_resistance {x1 y1 j} {
    set rs [expr {([lindex $y1 0] - [lindex $x1 0]) / $j}]
    if {$rs <= 0} {
        error "series resistance $rs from run 1 is not positive"
    }
    return $rs
}

# Phase margin in degrees at the first fall of |T| through 1, with the
# phase unwrapped from the lowest frequency. T is near +1 times its
# magnitude at low frequency for negative feedback.
proc pump::phase_margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "need two or more loop-gain points"
    }
    set previous_phase {}
    set previous_magnitude {}
    set previous_frequency {}
    set offset 0.0
    set pi [expr {acos(-1)}]
    foreach frequency $frequencies gain $gains {
        set magnitude [cabs $gain]
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0])}]
        if {$previous_phase ne {}} {
            while {$phase + $offset - $previous_phase > $pi} {
                set offset [expr {$offset - 2 * $pi}]
            }
            while {$phase + $offset - $previous_phase < -$pi} {
                set offset [expr {$offset + 2 * $pi}]
            }
        }
        set phase [expr {$phase + $offset}]
        if {$previous_magnitude eq {}} {
            if {$magnitude <= 1} {
                error "loop gain $magnitude at the lowest frequency is not above 1"
            }
            if {abs($phase) > $pi / 2} {
                error "loop gain at the lowest frequency has phase [expr {$phase * 180 / $pi}] deg, not negative feedback"
            }
        } elseif {$previous_magnitude > 1 && $magnitude <= 1} {
            set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossing [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            return [expr {180.0 + $crossing * 180 / $pi}]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $frequency
    }
    error "loop gain does not fall through 1 (last [format %.3g $previous_magnitude])"
}

# Unity-gain frequency, by the same crossing.
proc pump::unity_frequency {frequencies gains} {
    set previous {}
    foreach frequency $frequencies gain $gains {
        set magnitude [cabs $gain]
        if {$previous ne {}} {
            lassign $previous f0 m0
            if {$m0 > 1 && $magnitude <= 1} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                return [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            }
        }
        set previous [list $frequency $magnitude]
    }
    error "loop gain does not fall through 1"
}

# FIT

# Least-squares line through the points. Returns {slope intercept}.
proc pump::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "need two or more points of equal count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "point '$x' '$y' is not a number"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "all abscissas are equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    list $slope $intercept
}

# OUTPUT

proc pump::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is '$value'"
    }
    puts "$name = [format $format $value]"
}

# Runs body; any error is printed as a line that voids the run.
proc pump::guard {body} {
    if {[catch {uplevel 1 $body} message] == 1} {
        puts "Error: $message"
        exit 1
    }
}
