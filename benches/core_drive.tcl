source [file join [file dirname [info script]] lib pulse.tcl]

# UP current flows into vctrl and out through the holding source, DN the
# other way. Each is timed where it crosses half of the 40 uA.
set level 20e-6

if {[catch {
    set table [pulse::read_table [file join $env(SIGNOFF_DIR) core_drive.dat]]
    set times [pulse::column $table time]
    set current [pulse::column $table current]
    set up [pulse::width [pulse::single $times $current $level high 49e-9 60e-9]]
    set dn [pulse::width [pulse::single $times $current -$level low 69e-9 79e-9]]

    puts [format "up_width_ps = %.2f" [expr {$up * 1e12}]]
    puts [format "dn_width_ps = %.2f" [expr {$dn * 1e12}]]
    puts [format "width_diff_ps = %.2f" [expr {($up - $dn) * 1e12}]]
} message]} {
    puts "Error: $message"
    exit 1
}
