source [file join [file dirname [info script]] lib pump.tcl]

# Loop gain of one loop at one vctrl point, from the two injection runs.
proc loop_table {loop tag} {
    global env
    set series [pump::read_table [file join $env(SIGNOFF_DIR) stability_${loop}_series_$tag]]
    set shunt [pump::read_table [file join $env(SIGNOFF_DIR) stability_${loop}_shunt_$tag]]
    set frequencies [pump::column $series frequency]
    if {$frequencies ne [pump::column $shunt frequency]} {
        error "$loop at $tag: the two runs have different frequencies"
    }
    set amplitude 1e-6
    set x1 [lmap re [pump::column $series x_re] im [pump::column $series x_im] {list $re $im}]
    set y1 [lmap re [pump::column $series y_re] im [pump::column $series y_im] {list $re $im}]
    set x2 [lmap re [pump::column $shunt x_re] im [pump::column $shunt x_im] {list $re $im}]
    set y2 [lmap re [pump::column $shunt y_re] im [pump::column $shunt y_im] {list $re $im}]
    set rs [pump::series_resistance [lindex $x1 0] [lindex $y1 0] $amplitude]
    set gains [lmap a $x1 b $y1 c $x2 d $y2 {pump::loop_gain $a $b $c $d $rs $amplitude}]
    list $frequencies $gains
}

pump::guard {
    foreach loop {replica buffer} {
        set margins {}
        set unity {}
        foreach tag {35 55 75} {
            lassign [loop_table $loop $tag] frequencies gains
            lappend margins [pump::phase_margin $frequencies $gains]
            lappend unity [pump::unity_frequency $frequencies $gains]
        }
        pump::figure ${loop}_pm_deg [pump::least $margins] %.2f
        pump::figure ${loop}_ugf_mhz [expr {1e-6 * [pump::least $unity]}]
        puts "# $loop phase margin at vctrl 0.35 0.55 0.75 V: [lmap m $margins {format %.1f $m}] deg,\
              unity gain at [lmap u $unity {format %.2f [expr {1e-6 * $u}]}] MHz"
    }
}
