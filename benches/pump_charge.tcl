source [file join [file dirname [info script]] lib charge.tcl]

set period [expr {1.0 / 48e6}]
# the first reference edge at 1 ns of phase error
set edge [expr {5e-9 + 3 * $period}]
set width 1e-9

if {[catch {
    set table [charge::read_table [file join $env(SIGNOFF_DIR) pump.dat]]
    set times [charge::column $table time]
    # 100 fC went into the calibration copy from 1 ns
    lassign [charge::calibrate $times [charge::column $table cal_c1] [charge::column $table cal] 100e-15 0.9e-9 2.5e-9 300e-9] c1 c2
    puts [format "c1_pf = %.4f" [expr {$c1 * 1e12}]]
    puts [format "c2_pf = %.4f" [expr {$c2 * 1e12}]]

    set charges [charge::stored $c1 $c2 [charge::column $table ctrl_c1] [charge::column $table ctrl]]
    foreach current [charge::pump_current $times $charges $edge $period [expr {$period / 2}] 12 4 $width] {
        puts [format "icp_ua = %.3f" [expr {$current * 1e6}]]
    }
} message]} {
    puts "Error: $message"
    exit 1
}
