source [file join [file dirname [info script]] lib step.tcl]

# Pulses run from 20 ns to 193 ns, and dump has recovered by 205 ns.
set start 19e-9
set stop 205e-9

if {[catch {
    set table [step::read_table [file join $env(SIGNOFF_DIR) dump_hold.dat]]
    set times [step::column $table time]
    set errors {}
    foreach point {35 55 75} {
        lappend errors [step::largest $times [step::column $table dump_$point] $start $stop]
    }
    puts [format "dump_error_mv = %.2f" [expr {1e3 * [tcl::mathfunc::max {*}$errors]}]]
    puts "# dump against vctrl at 0.35, 0.55 and 0.75 V: [lmap e $errors {format %.1f [expr {1e3 * $e}]}] mV"
} message]} {
    puts "Error: $message"
    exit 1
}
