source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib sweep.tcl]

# GRID
# The row sweep takes 10 ps steps within 100 ps of zero, 50 ps steps within
# 500 ps and 100 ps steps beyond. Beyond 500 ps the charge is a straight
# line: in the clean-clone run of commit ddb9b17 (extracted core) every
# 50 ps step there rose by 1.8 to 2.2 fC at every corner, and no two
# neighbouring steps differed by more than 0.35 fC. The fine sweep takes
# 10 ps steps throughout, in runs of about 100 steps, each of which stays
# under five minutes at the slow corners.
set reach 100  ;# 10 ps steps within it
switch -- [lindex $argv 0] {
    "" {
        set skews [lsort -integer -unique [concat [sweep::skews -2000 2000 100 50 500] [sweep::skews -500 500 50 10 $reach]]]
        set size 1000
    }
    fine {
        set skews [sweep::skews -2000 2000 10 10 $reach]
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
# (clean-clone run of commit 42b6144, extracted core). That was the scatter
# of the charge integrated after the run: with the charge integrated in the
# circuit, the skews held two cycles read at most 0.1 fC apart at every
# corner (clean-clone run of commit 109c415; design notes).
set lead 3  ;# cycles at the first skew of a run
set check 1000  ;# skews held two cycles, to show settling

if {[catch {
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
