namespace eval table {
    namespace export number read_table column
}

proc table::number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# Reads a table written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set. The first column is the scale, which must not go back
# where it is time.
proc table::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [lindex $lines 0]
    if {[llength $names] < 2 || [number [lindex $names 0]]} {
        error "$path does not begin with a header of a scale and vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![number $value]} {
                error "$path line $row holds '$value' for $name"
            }
            dict lappend columns $name $value
        }
    }
    if {$row < 2} {
        error "$path holds no rows"
    }

    if {[lindex $names 0] eq "time"} {
        set last -Inf
        foreach time [dict get $columns time] {
            if {$time < $last} {
                error "$path goes back in time at $time"
            }
            set last $time
        }
    }
    return $columns
}

proc table::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no column $name"
    }
    dict get $table $name
}
