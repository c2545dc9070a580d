source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib sweep.tcl]

# GRID
# The row sweep takes 50 ps steps, and 10 ps steps within 100 ps of zero.
# The fine sweep takes 10 ps steps throughout, in runs of about 100 steps,
# each of which stays under five minutes at the slow corners.
switch -- [lindex $argv 0] {
    "" {
        set coarse 50
        set size 1000
    }
    fine {
        set coarse 10
        set size 101
    }
    default {
        puts "Error: unknown sweep '[lindex $argv 0]'"
        exit 1
    }
}

# Each skew is measured in the cycle after its step. Zero and every whole ns
# are held one cycle more and measured in the second, and the first shows how
# far one cycle is from settled. Skews within 100 ps were once all held two
# cycles, because their first and second cycles differed by up to 0.18 fC
# (clean-clone run of commit 42b6144). That was the scatter of the charge
# integrated after the run: with the charge integrated in the circuit, the
# skews held two cycles read at most 0.044 fC apart at tt (design notes).
set lead 3  ;# cycles at the first skew of a run
set reach 100  ;# 10 ps steps within it
set check 1000  ;# skews held two cycles, to show settling

if {[catch {
    set skews [sweep::skews -2000 2000 $coarse 10 $reach]
    set charges {}
    set settling 0.0
    set run 0
    foreach segment [sweep::segments $skews $size] {
        incr run
        lassign [sweep::plan $segment $lead $check 0] cycles plan
        set pattern [lmap skew $cycles {expr {$skew * 1e-12}}]
        # Stopping on a clock edge can end the run with a timestep too small.
        set stop [expr {$bench::edge + ([llength $cycles] - 0.5) * $bench::period + 1e-9}]
        set table [bench::held_run qsweep$run [bench::clocks_pwl $pattern] $stop]
        lassign [sweep::measure [charge::column $table time] [charge::column $table charge] $bench::edge $bench::period $plan] part worst
        lappend charges {*}$part
        set settling [expr {max($settling, $worst)}]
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
