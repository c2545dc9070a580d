source [file join [file dirname [file normalize [info script]]] .. benches lib charge.tcl]

namespace eval linearity {}

# Whole ps from first to last in steps of step.
proc linearity::grid {first last step} {
    foreach value [list $first $last $step] {
        if {![string is integer -strict $value]} {
            error "grid value '$value' is not a whole number of ps"
        }
    }
    if {$step <= 0 || $last <= $first} {
        error "no grid from $first to $last in steps of $step"
    }
    set skews {}
    for {set skew $first} {$skew <= $last} {incr skew $step} {
        lappend skews $skew
    }
    return $skews
}

# Skews and charges of a charge_tb output, one 'skew_ps charge_fc' a line.
proc linearity::read_charges {path} {
    if {![file readable $path]} {
        error "no charge table $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set skews {}
    set charges {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path line $number: '$line' is not 'skew charge'"
        }
        lassign $line skew charge
        if {![string is double -strict $skew] || ![string is double -strict $charge]
            || [string match -nocase *n* $charge] || [string match -nocase *n* $skew]} {
            error "$path line $number: '$line' is not a pair of numbers"
        }
        lappend skews $skew
        lappend charges $charge
    }
    if {[llength $skews] < 2} {
        error "$path holds [llength $skews] charges"
    }
    list $skews $charges
}

# Points of the grid at multiples of step only.
proc linearity::every {skews charges step} {
    set coarse_skews {}
    set coarse_charges {}
    foreach skew $skews charge $charges {
        if {abs($skew / double($step) - round($skew / double($step))) < 1e-9} {
            lappend coarse_skews [expr {round($skew)}]
            lappend coarse_charges $charge
        }
    }
    list $coarse_skews $coarse_charges
}

# Reversals at the grid's own step, and the least gain of a 10 ps step
# within 100 ps of zero and over the whole range, as shares of Q(1 ns)/1 ns.
proc linearity::figures {skews charges} {
    set reversals [charge::reversals $skews $charges]
    lassign [every $skews $charges 10] coarse_skews coarse_charges
    set reach [expr {max(abs([lindex $coarse_skews 0]), abs([lindex $coarse_skews end]))}]
    dict create \
        reversals $reversals \
        min_gain_pct [charge::least_gain $coarse_skews $coarse_charges 10 100 1000] \
        min_gain_all_pct [charge::least_gain $coarse_skews $coarse_charges 10 $reach 1000] \
        charge_1ns_fc [lindex $coarse_charges [lsearch -exact -integer $coarse_skews 1000]]
}

# COMMAND LINE
# grid FILE: writes the -2 to +2 ns grid at 1 ps. report NAME FILE: prints
# the figures of one charge table.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            grid {
                set channel [open [lindex $argv 1] w]
                puts $channel [join [linearity::grid -2000 2000 1] \n]
                close $channel
            }
            report {
                lassign $argv - name path
                lassign [linearity::read_charges $path] skews charges
                set figures [linearity::figures $skews $charges]
                puts [format "%-24s reversals %d, least 10 ps gain %.1f%% within 100 ps, %.1f%% anywhere, Q(1 ns) %.3f fC" \
                    $name [dict get $figures reversals] [dict get $figures min_gain_pct] \
                    [dict get $figures min_gain_all_pct] [dict get $figures charge_1ns_fc]]
            }
            default {
                error "usage: linearity.tcl grid FILE | report NAME FILE"
            }
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
