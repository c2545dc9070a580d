source [file join [file dirname [info script]] pulse.tcl]

namespace eval model {
    namespace import ::table::*
    variable table_volts {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
}

# CURRENT TABLES

# Values of a DC sweep at each table point, to within 1 mV of a sweep point.
proc model::table_points {volts currents} {
    variable table_volts
    if {[llength $volts] != [llength $currents] || [llength $volts] < 2} {
        error "[llength $currents] currents for [llength $volts] sweep points"
    }
    set result {}
    foreach point $table_volts {
        set found {}
        foreach volt $volts current $currents {
            if {![number $volt] || ![number $current]} {
                error "sweep value '$volt $current' is not a number"
            }
            if {abs($volt - $point) < 1e-3} {
                set found $current
                break
            }
        }
        if {$found eq ""} {
            error "the sweep has no point at $point V"
        }
        if {$found <= 0} {
            error "the current at $point V is [format %.4g $found] A, not positive"
        }
        lappend result $found
    }
    return $result
}

# Table name of a point, iup_ua_550 for UP at 0.55 V.
proc model::table_name {side volt} {
    format "i%s_ua_%03d" $side [expr {round($volt * 1000)}]
}

# The table's value at volt, by the model's own rule: linear between points
# and held at the end values.
proc model::table_at {currents volt} {
    variable table_volts
    if {[llength $currents] != [llength $table_volts]} {
        error "[llength $currents] table values, not [llength $table_volts]"
    }
    if {$volt <= [lindex $table_volts 0]} {
        return [lindex $currents 0]
    }
    if {$volt >= [lindex $table_volts end]} {
        return [lindex $currents end]
    }
    pulse_interpolate $table_volts $currents $volt
}

proc model::pulse_interpolate {xs ys x} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    lindex $ys end
}

# EDGES

# Effective turn-on and turn-off times of one side's current pulse, which
# must be flat at the middle of its state pulse. Each half of the pulse's
# charge, divided by the DC current, places one edge, so the charge of a
# switching spike counts in the time of its own edge. Returns the on and
# off delays from the state's edges.
proc model::edges {times current state_begin state_end dc_current before after} {
    if {$dc_current <= 0} {
        error "the DC current [format %.4g $dc_current] A is not positive"
    }
    if {$state_end <= $state_begin} {
        error "the state pulse ends before it begins"
    }
    set middle [expr {($state_begin + $state_end) / 2}]
    set first [pulse::charge $times $current [expr {$state_begin - $before}] $middle]
    set second [pulse::charge $times $current $middle [expr {$state_end + $after}]]
    set on [expr {$middle - $first / $dc_current}]
    set off [expr {$middle + $second / $dc_current}]
    if {$on < $state_begin - $before || $off > $state_end + $after || $off <= $on} {
        error [format "current pulse from %.4g to %.4g s does not fit its window" $on $off]
    }
    list [expr {$on - $state_begin}] [expr {$off - $state_end}]
}

# Width in ps that a short pulse of one side gains over what the long-pulse
# delays give it: its charge over the DC current, less its state width and
# the off delay, plus the on delay. Charge in C, current in A, times in s.
proc model::short_extra {charge dc_current state_begin state_end on off} {
    if {$dc_current <= 0} {
        error "the DC current [format %.4g $dc_current] A is not positive"
    }
    if {$state_end <= $state_begin} {
        error "the state pulse ends before it begins"
    }
    expr {1e12 * ($charge / $dc_current - ($state_end - $state_begin + $off - $on))}
}

# Extra clock-to-state time in ps of the flop clocked second, by the model's
# own rule: it grows linearly with the skew up to ramp, then stays at the
# trailing flop's delay less the leading flop's.
proc model::trail_extra {clk_q clk_q_trail ramp skew} {
    if {$ramp <= 0} {
        error "the clock ramp of $ramp ps is not positive"
    }
    expr {($clk_q_trail - $clk_q) * min(1.0, abs($skew) / double($ramp))}
}

# Held charge at a skew shorter than the reset pulse that the table, the
# reset pulse and the delays account for, in fC, from currents in uA and
# times in ps. The leading side's state lasts the skew longer, and longer
# again by the trailing flop's extra delay.
proc model::predicted {iup idn reset up_on up_off dn_on dn_off clk_q clk_q_trail ramp skew} {
    if {abs($skew) >= $reset} {
        error "skew $skew ps is not within the $reset ps reset pulse"
    }
    set lead [expr {abs($skew) + [trail_extra $clk_q $clk_q_trail $ramp $skew]}]
    set up_width [expr {$reset + ($skew > 0 ? $lead : 0) + $up_off - $up_on}]
    set dn_width [expr {$reset + ($skew < 0 ? $lead : 0) + $dn_off - $dn_on}]
    expr {1e-3 * ($iup * $up_width - $idn * $dn_width)}
}

# Time in s that values take to rise from 10 to 90% of low to high, within
# start to stop, where each level must be crossed once.
proc model::rise_time {times values low high start stop} {
    if {![number $low] || ![number $high] || $high <= $low} {
        error "levels '$low' to '$high' do not rise"
    }
    set edges {}
    foreach share {0.1 0.9} {
        set found [pulse::crossings $times $values [expr {$low + $share * ($high - $low)}] rise $start $stop]
        if {[llength $found] != 1} {
            error "[llength $found] crossings of [expr {round($share * 100)}]% between $start and $stop"
        }
        lappend edges [lindex $found 0]
    }
    expr {[lindex $edges 1] - [lindex $edges 0]}
}

# DUMP NODE

# Capacitance in fF that a side's drain shares with vctrl over a window, from
# the charge into vctrl with dump forced offset volts below vctrl and the
# charge with dump at vctrl, in C over the same window.
proc model::shared {forced level offset} {
    foreach value [list $forced $level $offset] {
        if {![number $value]} {
            error "'$value' is not a number"
        }
    }
    if {$offset == 0} {
        error "dump is not offset from vctrl"
    }
    expr {1e15 * ($level - $forced) / $offset}
}

# Charge in C that a side delivers beyond its current at start volts while
# vctrl follows the ramp (times in s, volts) from on to off, by the model's
# table rule (currents in uA), summed over 1 ps steps.
proc model::ramp_extra {currents times volts on off} {
    if {$off <= $on} {
        error "the side opens before it closes"
    }
    set base [table_at $currents [pulse_at $times $volts $on]]
    set sum 0.0
    set steps [expr {int(ceil(($off - $on) / 1e-12))}]
    set dt [expr {($off - $on) / $steps}]
    for {set step 0} {$step < $steps} {incr step} {
        set time [expr {$on + ($step + 0.5) * $dt}]
        set sum [expr {$sum + [table_at $currents [pulse_at $times $volts $time]] - $base}]
    }
    expr {1e-6 * $sum * $dt}
}

# Drain capacitance in fF that follows vctrl while a side conducts, from a
# ramp of step volts within its on time: the charge of the pulse with vctrl
# ramped, less that of the ramp with the side idle, that of the pulse with
# vctrl held and the extra current along the ramp, all in C and signed as
# the side's current (negative for DN).
proc model::follow {ramped idle held extra step} {
    foreach value [list $ramped $idle $held $extra $step] {
        if {![number $value]} {
            error "'$value' is not a number"
        }
    }
    if {$step == 0} {
        error "vctrl does not move"
    }
    expr {-1e15 * ($ramped - $idle - $held - $extra) / $step}
}

# Capacitance in pF and time constant in ps of dump, from its sag while one
# side's current (in A) is steered away from it. With a first-order buffer
# the slope decays as exp(-t/tau) from the instant the side closes, so the
# mean slopes over two windows of span s, starting first and second s after
# it, give tau, and the first of them gives c.
proc model::dump_node {times volts closed current first second span} {
    if {![number $current] || $current <= 0} {
        error "the side's current '$current' is not positive"
    }
    if {$span <= 0 || $first < 0 || $second <= $first} {
        error "windows at $first and $second s of $span s do not follow one another"
    }
    set slopes {}
    foreach begin [list $first $second] {
        set a [pulse_at $times $volts [expr {$closed + $begin}]]
        set b [pulse_at $times $volts [expr {$closed + $begin + $span}]]
        lappend slopes [expr {abs($b - $a) / $span}]
    }
    lassign $slopes early late
    if {$late <= 0 || $early <= $late * (1 + 1e-6)} {
        error [format "dump slopes of %.4g and %.4g V/s do not decay" $early $late]
    }
    set tau [expr {($second - $first) / log($early / $late)}]
    # The mean slope over the first window is I/c tau/s e^(-first/tau) (1 - e^(-s/tau)).
    set c [expr {$current / $early * $tau / $span * exp(-$first / $tau) * (1 - exp(-$span / $tau))}]
    list [expr {$c * 1e12}] [expr {$tau * 1e12}]
}

# PARAMETERS

proc model::write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        if {![number $value]} {
            close $channel
            error "parameter $name is '$value'"
        }
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}

# CLOCKS

# Source lines of ref_in and fb_in with a rising edge at each listed time
# and low otherwise. Each pulse lasts half a period, with 100 ps edges, and
# must end before the next begins.
proc model::clocks {ref_rises fb_rises period high} {
    set lines {}
    foreach name {ref fb} rises [list $ref_rises $fb_rises] {
        set points [list "0 0"]
        set last -Inf
        foreach rise $rises {
            if {![number $rise] || $rise < $last + $period / 2 + 200e-12 || $rise <= 0} {
                error "$name edge at $rise comes before time 0 or before the last pulse has ended"
            }
            set fall [expr {$rise + $period / 2}]
            foreach time [list $rise [expr {$rise + 100e-12}] $fall [expr {$fall + 100e-12}]] level [list 0 $high $high 0] {
                lappend points [format "%.9e %s" $time $level]
            }
            set last $rise
        }
        lappend lines "V$name ${name}_in 0 pwl(\n+ [join $points "\n+ "])"
    }
    join $lines \n
}

# STORED CHARGE

# Charge in fC that went into the filter between two instants, from the
# series capacitance c1 and all that vctrl sees besides, in F.
proc model::stored {times c1_volts ctrl_volts c1 c2 start stop} {
    set c1_step [expr {[pulse_at $times $c1_volts $stop] - [pulse_at $times $c1_volts $start]}]
    set ctrl_step [expr {[pulse_at $times $ctrl_volts $stop] - [pulse_at $times $ctrl_volts $start]}]
    expr {1e15 * ($c1 * $c1_step + $c2 * $ctrl_step)}
}

proc model::pulse_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the run"
    }
    pulse_interpolate $times $values $time
}

# MODEL OUTPUT

# Reads the skew and charge lines that the model's driver writes, and checks
# that they hold exactly the skews asked for, in order.
proc model::read_charges {path skews} {
    if {![file readable $path]} {
        error "no model output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != [llength $skews]} {
        error "$path holds [llength $lines] lines for [llength $skews] skews"
    }
    set charges {}
    foreach line $lines skew $skews {
        if {[llength $line] != 2 || ![number [lindex $line 0]] || ![number [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        if {abs([lindex $line 0] - $skew) > 1e-3 * max(1.0, abs($skew))} {
            error "$path gives skew [lindex $line 0] where $skew was asked for"
        }
        lappend charges [lindex $line 1]
    }
    return $charges
}

# AGREEMENT

# Signed gap of greatest magnitude between the model's and the transistors'
# charges, in percent of reference, with the skew where it falls.
proc model::worst_gap {skews transistor model reference} {
    if {![number $reference] || $reference <= 0} {
        error "the reference charge '$reference' is not positive"
    }
    if {[llength $skews] == 0 || [llength $transistor] != [llength $skews] || [llength $model] != [llength $skews]} {
        error "[llength $transistor] transistor and [llength $model] model charges for [llength $skews] skews"
    }
    set worst {}
    foreach skew $skews measured $transistor modelled $model {
        if {![number $measured] || ![number $modelled]} {
            error "charge '$measured' or '$modelled' at $skew ps is not a number"
        }
        set gap [expr {100.0 * ($modelled - $measured) / $reference}]
        if {$worst eq "" || abs($gap) > abs([lindex $worst 0])} {
            set worst [list $gap $skew]
        }
    }
    return $worst
}

# Transistor charge at one skew of a sweep.
proc model::charge_at {skews charges skew} {
    set index [lsearch -exact -real $skews $skew]
    if {$index < 0} {
        error "no charge at $skew ps"
    }
    lindex $charges $index
}

# Wait in ps that the model's pump keeps after en rises, so that its time
# to the wake level equals the transistors'. Both times are in ps from en
# rising, the model's taken with no wait. A model that is already slower
# gets no wait.
proc model::wake_wait {transistor model} {
    foreach value [list $transistor $model] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "wake time '$value' is not a positive time"
        }
    }
    expr {max(0.0, $transistor - $model)}
}
