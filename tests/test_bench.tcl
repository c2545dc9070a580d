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
test clocks_pwl_edges {
    set env(SIGNOFF_VDD) 1.2
    set lines [split [bench::clocks_pwl {0 -1e-9}] \n]
    # ref, the pwl line, the first point, then four points a cycle
    near [llength $lines] 11 0
    near [lindex $lines 3 1] [expr {$bench::edge}] 1e-18
    near [lindex $lines 3 2] 0 0
    near [lindex $lines 4 2] 1.2 0
    near [lindex $lines 7 1] [expr {$bench::edge + $bench::period - 1e-9}] 1e-16
}

test clocks_pwl_lagging_fb_drops_first_edge {
    set env(SIGNOFF_VDD) 1.2
    set lines [split [bench::clocks_pwl {1e-9 2e-9}] \n]
    near [llength $lines] 7 0
    near [lindex $lines 3 1] [expr {$bench::edge + $bench::period + 2e-9}] 1e-16
    regexp {pulse\(0 \{vdd\} (\S+) } [lindex $lines 0] -> delay
    near $delay $bench::edge 1e-18
}

proc delays {skew} {
    lassign [split [bench::clocks $skew] \n] ref fb
    regexp {pulse\(0 \{vdd\} (\S+) } $ref -> ref_delay
    regexp {pulse\(0 \{vdd\} (\S+) } $fb -> fb_delay
    list $ref_delay $fb_delay
}

test clocks_ref_leads {
    lassign [delays 25e-12] ref fb
    near $ref $bench::edge 1e-18
    near [expr {$fb - $ref}] [expr {$bench::period + 25e-12}] 1e-16
}

test clocks_fb_leads {
    lassign [delays -25e-12] ref fb
    near $fb [expr {$bench::edge - 25e-12}] 1e-18
    near [expr {$ref - $fb}] [expr {$bench::period + 25e-12}] 1e-16
}
