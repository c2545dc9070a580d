source $root/benches/lib/bench.tcl

set cases $root/tests/cases

proc read_case {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LOG CHECK
test log_clean {
    near [llength [bench::errors [read_case $cases/ngspice_clean.log]]] 0 0
}

test log_timestep {
    set found [bench::errors [read_case $cases/ngspice_timestep.log]]
    near [llength $found] 3 0
    if {![string match "*Timestep too small*" [lindex $found 0]]} {
        error "first error is '[lindex $found 0]'"
    }
}

test log_failed_measure {
    near [llength [bench::errors "meas tran width when v(up)=0.6 failed!\nwidth = failed"]] 1 0
}

test log_missing_ic_node {
    near [llength [bench::errors "Warning : IC on non-existent node xdut.c2"]] 1 0
}

test log_value_named_error {
    # a figure whose name begins with error is not an error line
    near [llength [bench::errors "error_ps = 1.5"]] 0 0
}

# STIMULUS
proc rises {lines} {
    # times of the pwl points where fb starts to rise
    set points [lmap line [lrange $lines 2 end] {lrange $line 1 2}]
    set found {}
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        if {[lindex $this 1] == 0 && [lindex $next 1] > 0} {
            lappend found [lindex $this 0]
        }
    }
    return $found
}

test clocks_pwl_edges {
    set env(SIGNOFF_VDD) 1.2
    set lines [split [bench::clocks_pwl {0 -1e-9}] \n]
    # ref, the pwl line, the first point, then four points for each of three
    # aligned and two skewed cycles
    near [llength $lines] 23 0
    regexp {pulse\(0 \{vdd\} (\S+) } [lindex $lines 0] -> delay
    near $delay $bench::first 1e-18
    set times [rises $lines]
    near [llength $times] 5 0
    near [lindex $times 0] [expr {$bench::first + $bench::lag}] 1e-18
    near [lindex $times 2] [expr {$bench::first + 2 * $bench::period + $bench::lag}] 1e-16
    near [lindex $times 3] $bench::edge 1e-16
    near [lindex $times 4] [expr {$bench::edge + $bench::period - 1e-9}] 1e-16
}

test clocks_sign {
    set env(SIGNOFF_VDD) 1.2
    # ref leads, so fb comes late
    set late [rises [split [bench::clocks 25e-12 2] \n]]
    near [lindex $late 3] [expr {$bench::edge + 25e-12}] 1e-16
    set early [rises [split [bench::clocks -25e-12 2] \n]]
    near [lindex $early 3] [expr {$bench::edge - 25e-12}] 1e-16
    near [llength $early] 5 0
}

# HELD LEVEL
proc held_with {value} {
    global env
    set saved [array get env SIGNOFF_VHOLD]
    if {$value eq "unset"} {
        unset -nocomplain env(SIGNOFF_VHOLD)
    } else {
        set env(SIGNOFF_VHOLD) $value
    }
    set failed [catch {bench::held_level} result]
    unset -nocomplain env(SIGNOFF_VHOLD)
    array set env $saved
    if {$failed} {
        error $result
    }
    return $result
}

test held_default {
    near [held_with unset] 0.55 0
    near [held_with ""] 0.55 0
}

test held_from_row {
    near [held_with 0.35] 0.35 0
    near [held_with " 0.75 "] 0.75 0
}

test held_garbled {
    fails {held_with 0.6V} "*not a vctrl level*"
    fails {held_with 650} "*not a vctrl level*"
    fails {held_with -0.55} "*not a vctrl level*"
}
