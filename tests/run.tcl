#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl. A test listed in tests/known_misses is run and
# reported, but its failure does not fail the suite.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set known {}
if {[file exists $here/known_misses]} {
    set channel [open $here/known_misses]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend known [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed {}

proc test {name body} {
    global passed failed missed known
    set code [catch {uplevel 1 $body} message]
    if {$code == 0} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known} {
        lappend missed $name
        puts "miss  $name (listed): $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

# ASSERTIONS
proc near {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc fails {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error, got '$message'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

set files [lsort [glob -nocomplain $here/test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files found"
    exit 1
}
foreach file $files {
    puts "# [file tail $file]"
    source $file
}

if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
