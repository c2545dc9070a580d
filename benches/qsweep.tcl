source [file join [file dirname [info script]] lib bench.tcl]

# Skews in ps: 10 ps steps within 100 ps of zero, 250 ps steps out to 2 ns.
set skews {}
for {set skew -2000} {$skew < -100} {incr skew 250} {
    lappend skews $skew
}
for {set skew -100} {$skew <= 100} {incr skew 10} {
    lappend skews $skew
}
for {set skew 250} {$skew <= 2000} {incr skew 250} {
    lappend skews $skew
}

# Each skew holds for two cycles and the second is measured, after four at
# the first skew to settle.
set lead 4
set hold 2
set pattern [lrepeat $lead [expr {[lindex $skews 0] * 1e-12}]]
foreach skew $skews {
    lappend pattern {*}[lrepeat $hold [expr {$skew * 1e-12}]]
}

if {[catch {
    set stop [expr {$bench::edge + ([llength $pattern] - 0.5) * $bench::period + 1e-9}]
    set table [bench::held_run qsweep [bench::clocks_pwl $pattern] $stop]
    set times [charge::column $table time]
    set total [charge::column $table charge]

    set charges {}
    set settling 0
    set cycle $lead
    foreach skew $skews {
        set start [expr {$bench::edge + ($cycle - 0.5) * $bench::period}]
        set first [charge::per_cycle $times $total $start $bench::period 1]
        set last [charge::per_cycle $times $total [expr {$start + $bench::period}] $bench::period 1]
        lappend charges [expr {$last * 1e15}]
        set settling [expr {max($settling, abs($last - $first) * 1e15)}]
        incr cycle $hold
    }

    puts [format "reversals = %d" [charge::reversals $skews $charges]]
    puts [format "min_gain_pct = %.1f" [charge::least_gain $skews $charges 10 100 1000]]
    puts [format "settling_fc = %.3f" $settling]
    foreach skew $skews charge $charges {
        puts [format "charge_fc_at_%s = %.3f" [string map {- m} $skew] $charge]
    }
} message]} {
    puts "Error: $message"
    exit 1
}
