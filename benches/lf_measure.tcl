source [file join [file dirname [info script]] lib charge.tcl]

set period [expr {1.0 / 48e6}]
set edge 5e-9
set width 1e-9
set expected 40e-6
set tolerance 0.4e-6

proc filter_charges {table node} {
    set times [charge::column $table time]
    # 100 fC went into the calibration copy from 1 ns
    lassign [charge::calibrate $times [charge::column $table cal_c1] [charge::column $table cal] 100e-15 0.9e-9 2.5e-9 300e-9] c1 c2
    charge::stored $c1 $c2 [charge::column $table ${node}_c1] [charge::column $table $node]
}

if {[catch {
    set table [charge::read_table [file join $env(SIGNOFF_DIR) lf_measure.dat]]
    set times [charge::column $table time]
    set failures {}
    foreach node {plain kicked} {
        set charges [filter_charges $table $node]
        foreach phase {7.3e-9 15.6e-9} {
            foreach current [charge::pump_current $times $charges $edge $period $phase 20 6 $width] half {up down} {
                puts [format "icp_ua = %.4f" [expr {$current * 1e6}]]
                if {abs($current - $expected) > $tolerance} {
                    lappend failures [format "%s %s at %.1f ns: %.3f uA" $node $half [expr {$phase * 1e9}] [expr {$current * 1e6}]]
                }
            }
        }
    }
    if {[llength $failures]} {
        error "measured pump current off 40 uA by more than 0.4 uA: [join $failures {, }]"
    }
} message]} {
    puts "Error: $message"
    exit 1
}
