source [file join [file dirname [info script]] lib pulse.tcl]

# UP current flows into vctrl and out through the holding source, DN the
# other way. The current has switching spikes that cross half of 40 uA more
# than once, so each pulse is timed by its charge over the current of the
# flat top of the 5 ns pulse.
proc effective {times current start stop top_start top_stop} {
    set level [pulse::mean $times $current $top_start $top_stop]
    if {abs($level) < 10e-6} {
        error "the current of the long pulse is [format %.3g $level] A"
    }
    expr {[pulse::charge $times $current $start $stop] / $level}
}

if {[catch {
    set table [pulse::read_table [file join $env(SIGNOFF_DIR) core_drive.dat]]
    set times [pulse::column $table time]
    set current [pulse::column $table current]
    set up [effective $times $current 49e-9 60e-9 93e-9 94e-9]
    set dn [effective $times $current 69e-9 80e-9 113e-9 114e-9]

    puts [format "up_width_ps = %.2f" [expr {$up * 1e12}]]
    puts [format "dn_width_ps = %.2f" [expr {$dn * 1e12}]]
    puts [format "width_diff_ps = %.2f" [expr {($up - $dn) * 1e12}]]
} message]} {
    puts "Error: $message"
    exit 1
}
