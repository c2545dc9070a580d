source [file join [file dirname [info script]] lib bench.tcl]

set settle 8
set count 3

if {[catch {
    set skew [bench::offset table]
    puts [format "offset_ps = %.2f" [expr {$skew * 1e12}]]

    # FILTER AT THE OFFSET SKEW
    # Each ripple window opens 2 ns before a reference edge.
    set start [expr {$bench::edge + $settle * $bench::period - 2e-9}]
    set stop [expr {$start + $count * $bench::period + 1e-9}]
    set body [bench::hibpump [bench::clocks $skew [expr {$settle + $count + 1}]]]
    append body [string map [list @STOP@ $stop @SAVED@ [expr {$start - 1e-9}]] {
.ic v(vctrl)=0.55 v(xdut.c1)=0.55

.control
save v(vctrl)
tran 100p @STOP@ @SAVED@
let ctrl = v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata filter.dat ctrl
.endc
}]
    bench::run filter $body
    set table [charge::read_table [file join $env(SIGNOFF_DIR) filter.dat]]
    set times [charge::column $table time]
    set ctrl [charge::column $table ctrl]

    # The search held vctrl at 0.55 V, so the filter must still be there.
    set level [charge::at $times $ctrl $start]
    if {abs($level - 0.55) > 0.05} {
        error [format "vctrl settled at %.3f V, away from the 0.55 V of the search" $level]
    }
    puts [format "ripple_mv = %.3f" [expr {1e3 * [charge::ripple $times $ctrl $start $bench::period $count]}]]
} message]} {
    puts "Error: $message"
    exit 1
}
