namespace eval plots {
    variable folder [file dirname [file normalize [info script]]]
}
source [file join $plots::folder .. benches lib pump.tcl]
source [file join $plots::folder .. benches lib bench.tcl]

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable colours {tt #000000 ss_cold #0060c0 ss_hot #c03000 ff_cold #00a0a0 ff_hot #e08000}
    variable size "640,400"
}

# READING

proc plots::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The "name = value" lines of a bench log. Lines starting with # are notes,
# and any other line fails, as does a name given twice.
proc plots::read_figures {path} {
    set figures [dict create]
    set row 0
    foreach line [split [read_file $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path line $row: cannot read '$line'"
        }
        if {![pump::number $value]} {
            error "$path line $row: $name is '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$path line $row: $name is given twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

proc plots::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

# Charge per cycle from the charge_fc_at_SKEW figures of the qsweep bench,
# where SKEW is in ps and a leading m stands for a minus sign. Returns
# {skew_ps charge_fc} pairs in rising skew, which must cover first to last.
proc plots::charge_sweep {figures first last} {
    set points {}
    dict for {name value} $figures {
        if {![string match charge_fc_at_* $name]} continue
        if {![regexp {^charge_fc_at_(m?)([0-9]+)$} $name -> sign digits]} {
            error "cannot read the skew of $name"
        }
        set skew [scan $digits %d]
        if {$sign eq "m"} {
            set skew [expr {-$skew}]
        }
        lappend points [list $skew $value]
    }
    if {[llength $points] < 2} {
        error "no charge sweep among the figures"
    }
    set points [lsort -integer -index 0 $points]
    if {[lindex $points 0 0] > $first || [lindex $points end 0] < $last} {
        error "the sweep covers [lindex $points 0 0] to [lindex $points end 0] ps, not $first to $last ps"
    }
    return $points
}

# Rows of vctrl (V), UP and DN current (uA) and mismatch (%) from the
# dc_mismatch table. The mismatch is the net current with both sides on
# over the mean of the two, as the bench measures it.
proc plots::currents {path} {
    set table [pump::read_table $path]
    set rows {}
    foreach vctrl [pump::column $table v-sweep] iup [pump::column $table iup] idn [pump::column $table idn] inet [pump::column $table inet] {
        lappend rows [list $vctrl [expr {1e6 * $iup}] [expr {1e6 * $idn}] [pump::mismatch_pct $iup $idn $inet]]
    }
    return $rows
}

# One figure from every mismatch sample of a run folder. The samples must
# be numbered 1 to N with none missing.
proc plots::samples {folder bench name} {
    set logs [glob -nocomplain -directory [file join $folder spec $bench] -- *_sample_*/post.log]
    if {[llength $logs] == 0} {
        error "no samples of $bench in $folder"
    }
    set values [dict create]
    foreach log $logs {
        set sample [file tail [file dirname $log]]
        if {![regexp {_sample_([0-9]+)$} $sample -> number]} {
            error "cannot number the sample $sample"
        }
        set number [scan $number %d]
        if {[dict exists $values $number]} {
            error "sample $number appears twice"
        }
        dict set values $number [figure [read_figures $log] $name]
    }
    set count [dict size $values]
    set result {}
    for {set number 1} {$number <= $count} {incr number} {
        if {![dict exists $values $number]} {
            error "sample $number of $count is missing"
        }
        lappend result [dict get $values $number]
    }
    return $result
}

# Mean and sample standard deviation (n - 1).
proc plots::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values are too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        if {![pump::number $value]} {
            error "value '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# {centre count} of every bin of the given width from low to high. A value
# outside the bins fails rather than drop out of the picture.
proc plots::histogram {values low high width} {
    if {$width <= 0 || $high <= $low} {
        error "no bins from $low to $high by $width"
    }
    set bins [expr {int(round(($high - $low) / $width))}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        if {![pump::number $value]} {
            error "value '$value' is not a number"
        }
        if {$value < $low || $value >= $high} {
            error "value $value is outside the bins from $low to $high"
        }
        set bin [expr {min($bins - 1, int(floor(($value - $low) / $width)))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set result {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend result [list [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]]
    }
    return $result
}

# Charge of the model bench: rows "held|free skew_ps transistor_fc model_fc",
# with # comments and the bench's header line "set skew_ps transistor_fc model_fc". Returns a dict of held and free rows, each {skew tr model}
# in rising skew. Both sets are required.
proc plots::model_charge {path} {
    set rows [dict create held {} free {}]
    set row 0
    foreach line [split [read_file $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$row == 1 && $line eq "set skew_ps transistor_fc model_fc"} continue
        if {[llength $line] != 4} {
            error "$path line $row has [llength $line] fields, not 4"
        }
        lassign $line mark skew transistor model
        if {$mark ni {held free}} {
            error "$path line $row is marked '$mark', not held or free"
        }
        foreach value [list $skew $transistor $model] {
            if {![pump::number $value]} {
                error "$path line $row holds '$value'"
            }
        }
        dict lappend rows $mark [list $skew $transistor $model]
    }
    if {[llength [dict get $rows held]] < 2} {
        error "$path holds no held sweep"
    }
    if {[llength [dict get $rows free]] == 0} {
        error "$path holds no free-filter pulses"
    }
    foreach mark {held free} {
        dict set rows $mark [lsort -real -index 0 [dict get $rows $mark]]
    }
    return $rows
}

# WRITING

proc plots::write_rows {path rows} {
    if {[llength $rows] == 0} {
        error "no rows for $path"
    }
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# gnuplot is run on its script, and a warning fails like an error, because
# gnuplot only warns when a data file gives it nothing to draw.
proc plots::draw {work name script} {
    variable size
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel "set terminal pngcairo size $size font 'sans,10' noenhanced"
    puts $channel "set output '[file join $plots::out $name.png]'"
    puts $channel "set grid lc rgb '#d0d0d0'"
    puts $channel "set key top left"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message] || [regexp -nocase {warning|error} $message]} {
        error "gnuplot $name: $message"
    }
}

proc plots::colour {corner} {
    variable colours
    dict get $colours $corner
}

# PLOTS

# Every input is read before anything is written, so a missing model file
# leaves no half-drawn plot.
proc plots::charge {run work model} {
    variable corners
    set sweeps [dict create]
    set models [dict create]
    foreach corner $corners {
        dict set sweeps $corner [charge_sweep [read_figures [file join $run spec qsweep $corner command.log]] -2000 2000]
        if {$model} {
            dict set models $corner [model_charge [file join $run spec model $corner model_charge.dat]]
        }
    }

    set full {}
    set zoom {}
    foreach corner $corners {
        write_rows [file join $work qsweep_$corner.dat] [dict get $sweeps $corner]
        lappend full "'$work/qsweep_$corner.dat' using (\$1/1000):2 with linespoints pt 7 ps 0.4 lc rgb '[colour $corner]' title '$corner'"
        lappend zoom "'$work/qsweep_$corner.dat' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '[colour $corner]' title '$corner'"
        if {$model} {
            set rows [dict get $models $corner]
            write_rows [file join $work model_held_$corner.dat] [dict get $rows held]
            lappend full "'$work/model_held_$corner.dat' using (\$1/1000):3 with lines dt 2 lc rgb '[colour $corner]' title '$corner model'"
            lappend zoom "'$work/model_held_$corner.dat' using 1:3 with lines dt 2 lc rgb '[colour $corner]' title '$corner model'"
            write_rows [file join $work model_free_$corner.dat] [dict get $rows free]
            set titles [expr {$corner eq "tt" ? {{title 'single pulse, free filter'} {title 'single pulse, model'}} : {notitle notitle}}]
            lappend full "'$work/model_free_$corner.dat' using (\$1/1000):2 with points pt 6 ps 1.2 lc rgb '[colour $corner]' [lindex $titles 0]"
            lappend full "'$work/model_free_$corner.dat' using (\$1/1000):3 with points pt 2 ps 1.2 lc rgb '[colour $corner]' [lindex $titles 1]"
        }
    }
    draw $work charge_sweep "
set xlabel 'phase error (ns), ref leading positive'
set ylabel 'net charge per cycle (fC)'
set xrange \[-2:2\]
plot [join $full ", \\\n     "]"
    draw $work charge_zoom "
set xlabel 'phase error (ps), ref leading positive'
set ylabel 'net charge per cycle (fC)'
set xrange \[-100:100\]
set autoscale yfix
set offsets 0, 0, 0.5, 0.5
plot [join $zoom ", \\\n     "]"
}

proc plots::pump {run work} {
    variable corners
    set currents {}
    set mismatch {}
    foreach corner $corners {
        write_rows [file join $work currents_$corner.dat] [currents [file join $run spec dc_mismatch $corner dc_mismatch.dat]]
        lappend currents "'$work/currents_$corner.dat' using 1:2 with lines lw 2 lc rgb '[colour $corner]' title '$corner UP'"
        lappend currents "'$work/currents_$corner.dat' using 1:3 with points pt 6 pi 5 ps 0.8 lc rgb '[colour $corner]' title '$corner DN'"
        lappend mismatch "'$work/currents_$corner.dat' using 1:4 with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
    }
    draw $work pump_currents "
set xlabel 'vctrl (V)'
set ylabel 'pump current (uA)'
set xrange \[0.3:0.8\]
set key bottom right maxrows 5
set arrow from 0.35, graph 0 to 0.35, graph 1 nohead dt 3 lc rgb '#808080'
set arrow from 0.75, graph 0 to 0.75, graph 1 nohead dt 3 lc rgb '#808080'
plot [join $currents ", \\\n     "]"
    draw $work pump_mismatch "
set xlabel 'vctrl (V)'
set ylabel 'UP/DN mismatch (%)'
set xrange \[0.3:0.8\]
set arrow from 0.35, graph 0 to 0.35, graph 1 nohead dt 3 lc rgb '#808080'
set arrow from 0.75, graph 0 to 0.75, graph 1 nohead dt 3 lc rgb '#808080'
plot [join $mismatch ", \\\n     "]"
}

proc plots::monte_carlo {mc work} {
    set values [samples $mc dc_mismatch mismatch_mid_pct]
    lassign [statistics $values] mean sigma
    write_rows [file join $work mc300.dat] [histogram $values -4.0 4.0 0.2]
    set count [llength $values]
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    draw $work mismatch_mc300 [format {
set xlabel 'UP/DN mismatch at vctrl 0.55 V (%%)'
set ylabel 'samples per 0.2 %% bin'
set xrange [-4:4]
set yrange [0:*]
set style fill solid 0.5 border lc rgb '#0060c0'
set arrow from %.4f, graph 0 to %.4f, graph 1 nohead dt 2 lw 2 lc rgb '#c03000'
set arrow from %.4f, graph 0 to %.4f, graph 1 nohead dt 2 lw 2 lc rgb '#c03000'
set label 'mean %.3f %%, 3 sigma %.2f %%, %d samples' at graph 0.03, graph 0.93
plot '%s/mc300.dat' using 1:2 with boxes lc rgb '#0060c0' notitle} $low $low $high $high $mean [expr {3 * $sigma}] $count $work]
}

# vctrl against time from the first reference edge in the saved window.
proc plots::ripple {run work} {
    variable corners
    set lines {}
    foreach corner $corners {
        set table [pump::read_table [file join $run spec ripple $corner filter.dat]]
        set times [pump::column $table time]
        set ctrl [pump::column $table ctrl]
        set edge [expr {$bench::first + ceil(([lindex $times 0] - $bench::first) / $bench::period) * $bench::period}]
        set rows {}
        foreach time $times value $ctrl {
            lappend rows [list [expr {1e9 * ($time - $edge)}] [expr {1e3 * $value}]]
        }
        write_rows [file join $work ripple_$corner.dat] $rows
        lappend lines "'$work/ripple_$corner.dat' using 1:2 with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
    }
    draw $work ripple "
set xlabel 'time after a reference edge (ns)'
set ylabel 'vctrl (mV)'
set key top right
set ytics format '%.1f'
set xtics 0, [format %.4f [expr {1e9 * $bench::period}]] format '%.1f'
plot [join $lines ", \\\n     "]"
    draw $work ripple_edge "
set xlabel 'time after a reference edge (ns)'
set ylabel 'vctrl (mV)'
set key top right
set ytics format '%.1f'
set xrange \[-0.5:1.5\]
plot [join $lines ", \\\n     "]"
}

proc plots::startup {run work} {
    variable corners
    set lines {}
    foreach corner $corners {
        set table [pump::read_table [file join $run spec core_startup $corner core_startup.dat]]
        set rows {}
        foreach time [pump::column $table time] vctrl [pump::column $table v(vctrl)] {
            lappend rows [list [expr {1e9 * $time}] $vctrl]
        }
        write_rows [file join $work startup_$corner.dat] $rows
        lappend lines "'$work/startup_$corner.dat' using 1:2 with lines lw 2 lc rgb '[colour $corner]' title '$corner'"
    }
    draw $work startup "
set xlabel 'time (ns)'
set ylabel 'vctrl (V)'
set xrange \[0:400\]
set yrange \[0:*\]
set arrow from graph 0, first 0.35 to graph 1, first 0.35 nohead dt 3 lc rgb '#808080'
plot [join $lines ", \\\n     "]"
}

# MAIN

proc plots::main {arguments} {
    variable out
    set options [dict create -run build/signoff/hibpump -mc build/mc300 -out doc -work build/plots -model no]
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set model [dict get $options -model]
    if {![string is boolean -strict $model]} {
        error "-model is '$model', not yes or no"
    }
    foreach name {-run -mc} {
        if {![file isdirectory [dict get $options $name]]} {
            error "no folder [dict get $options $name] for $name"
        }
    }
    set run [file normalize [dict get $options -run]]
    set mc [file normalize [dict get $options -mc]]
    set out [file normalize [dict get $options -out]]
    set work [file normalize [dict get $options -work]]
    file mkdir $work

    charge $run $work $model
    pump $run $work
    monte_carlo $mc $work
    ripple $run $work
    startup $run $work
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
