source [file join [file dirname [info script]] charge.tcl]
source [file join [file dirname [info script]] sweep.tcl]

namespace eval bench {}

# Level at which vctrl is held, from SIGNOFF_VHOLD when a row sets it. A value
# outside the control range is refused rather than clipped.
proc bench::held_level {} {
    global env
    if {![info exists env(SIGNOFF_VHOLD)] || [string trim $env(SIGNOFF_VHOLD)] eq ""} {
        return 0.55
    }
    set level [string trim $env(SIGNOFF_VHOLD)]
    if {![string is double -strict $level] || $level < 0.2 || $level > 0.9} {
        error "held level '$level' is not a vctrl level in volts"
    }
    return $level
}

namespace eval bench {
    variable period [expr {1.0 / 48e6}]
    variable first 5e-9  ;# first reference edge
    variable aligned 3  ;# cycles at nearly zero skew before the first skewed one
    variable lag 5e-12  ;# skew of those cycles
    variable edge [expr {$first + $aligned * $period}]  ;# first skewed reference edge
    variable held [held_level]
    variable root [pwd]
}

# RUNS

# Lines of an ngspice log that make its results worthless.
proc bench::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M|warning ?: ic on non-existent node)|simulation\(s\) aborted|timestep too small|\mfailed!|undefined parameter|unable to open|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Runs a deck body at this corner in the run folder and returns its log.
proc bench::run {name body} {
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel $body
    puts $channel ".end"
    close $channel

    # ngspice writes its tables into the folder that it runs in. Its output
    # is line-buffered so that notes on stderr keep their place in the log.
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr stdbuf -oL ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    set errors [errors $text]
    if {$failed && ![llength $errors]} {
        lappend errors $message
    }
    if {[llength $errors]} {
        error "ngspice $name: [join [lrange $errors 0 2] {; }]"
    }
    return $text
}

# CIRCUIT

# hibpump with its bench supply, bias, clocks and VCO load. The clocks are
# the source lines of ref_in and fb_in.
proc bench::hibpump {clocks} {
    global env
    variable root
    return [string map [list @ROOT@ $root @PDK@ $env(PDK_ROOT) @CLOCKS@ $clocks] {
.include @ROOT@/spice/hibpump.sp
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CLOCKS
@CLOCKS@
Xbuf_ref ref ref_in bench 0 sg13g2_buf_2
Xbuf_fb fb fb_in bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut vdd 0 ref fb en ibias vctrl hibpump
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f
}]
}

# The flops power up in any state. A lagging flop that starts set would pair
# each edge with the next period's and keep doing so at a fixed skew. Nearly
# aligned edges clear that state in the first reset, so every run starts with
# a few such cycles, which put almost no charge into vctrl and disturb no
# bias. Their fb edges come 5 ps late, because edges at the same instant as
# ref's ended some runs with a timestep too small.

# ref, and fb with its own skew (positive when ref leads) in every cycle
# from edge on, after the aligned cycles.
proc bench::clocks_pwl {skews} {
    global env
    variable period
    variable first
    variable aligned
    variable lag
    variable edge
    set rises {}
    for {set cycle 0} {$cycle < $aligned} {incr cycle} {
        lappend rises [expr {$first + $cycle * $period + $lag}]
    }
    set cycle 0
    foreach skew $skews {
        lappend rises [expr {$edge + $cycle * $period + $skew}]
        incr cycle
    }
    set points [list "0 0"]
    foreach rise $rises {
        set fall [expr {$rise + $period / 2}]
        foreach time [list $rise [expr {$rise + 100e-12}] $fall [expr {$fall + 100e-12}]] level [list 0 $env(SIGNOFF_VDD) $env(SIGNOFF_VDD) 0] {
            lappend points [format "%.9e %s" $time $level]
        }
    }
    set ref [format "Vref ref_in 0 pulse(0 {vdd} %.9e 100p 100p %.6e %.9e)" $first [expr {$period / 2 - 100e-12}] $period]
    return "$ref\nVfb fb_in 0 pwl(\n+ [join $points "\n+ "])"
}

# ref and fb at one skew for the given number of cycles.
proc bench::clocks {skew cycles} {
    clocks_pwl [lrepeat $cycles $skew]
}

# HELD CONTROL NODE

# The charge into a holding source Vhold, integrated in the circuit: 1 mV on
# node q is 1 fC. The simulator integrates q by the method that it uses for
# every capacitor of the circuit, so the charge is conserved cycle by cycle.
# The trapezoid of the source's current taken after the run (integ) is not:
# at tt, with vctrl held at 0.35 V and zero skew, its single cycles scattered
# from -0.34 to -0.47 fC and moved by 0.1 fC when a node was added, where q
# read -0.34 to -0.36 fC.
proc bench::integrator {} {
    return {
* CHARGE INTO VCTRL
Fq 0 q Vhold 1
Cq q 0 1p
.ic v(q)=0
}
}

# Runs hibpump with vctrl held at the held level and returns a table of the charge
# into vctrl, and of UP and DN.
proc bench::held_run {name clocks stop} {
    variable held
    set body [hibpump $clocks]
    append body [string map [list @HELD@ $held @STOP@ $stop @NAME@ $name @INTEGRATOR@ [integrator]] {
Vhold vctrl 0 @HELD@
@INTEGRATOR@
.control
save v(q) v(xdut.up) v(xdut.dn)
tran 100p @STOP@
let charge = v(q) * 1e-12
let up = v(xdut.up)
let dn = v(xdut.dn)
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat charge up dn
.endc
}]
    run $name $body
    charge::read_table [file join $::env(SIGNOFF_DIR) $name.dat]
}

# SKEW THAT NULLS THE CHARGE
# Two runs hold vctrl and step the skew up through a grid, one cycle at each
# skew, measured in the cycle after its step. The first run takes 10 ps steps
# from -25 to +25 ps and finds the pair of skews whose charges
# change sign. The second takes 2 ps steps between them, and the null is
# interpolated between the fine pair. Near zero the charge bends within a
# few ps as the two flops set close together, so a null interpolated over
# 10 ps was 1.5 ps off at tt with vctrl at 0.35 V (hand runs, extracted core;
# design notes). A few skews of each run are held one cycle more to show how
# far one cycle is from settled: at most 0.04 fC at tt and 0.036 fC at
# ss_cold in the clean-clone run of commit 109c415. Every skew is an odd
# number of ps, because a run that began with ref and fb rising at the same
# instant stopped with a timestep too small.
namespace eval bench {
    variable coarse {-25 -15 -5 5 15 25}  ;# ps, beyond the specification's limits
    variable fine 2  ;# ps
}

# Net charge of each skew of a grid in fC, from one run, and the largest
# change from a first cycle to the measured one. The first skew runs lead
# cycles before it is measured, and skews that are multiples of check or
# within reach of zero are held two cycles and measured in the second. The
# run's table and measured cycles are left in keep and cycles.
proc bench::stairs {name grid lead check reach keep cycles_var} {
    variable period
    variable edge
    upvar 1 $keep table $cycles_var cycles
    lassign [sweep::plan $grid $lead $check $reach] skews plan
    # Stopping on a clock edge can end the run with a timestep too small.
    set stop [expr {$edge + ([llength $skews] - 0.5) * $period + 1e-9}]
    set table [held_run $name [clocks_pwl [lmap skew $skews {expr {$skew * 1e-12}}]] $stop]
    set cycles [lmap step $plan {lindex $step 1}]
    sweep::measure [charge::column $table time] [charge::column $table charge] $edge $period $plan
}

# Skew in seconds that nulls the net charge per cycle. The fine run's table is
# left in keep, and a dict in details when named: the fine run's skews in ps,
# measured cycles and charges in fC, and the largest settling of both runs
# in fC.
proc bench::offset {keep {details {}}} {
    variable coarse
    variable fine
    upvar 1 $keep table
    lassign [stairs offset_coarse $coarse 2 1000 5 table cycles] charges settling
    set low [lindex $coarse [sweep::crossing $coarse $charges]]
    set grid {}
    for {set skew $low} {$skew <= $low + 10} {incr skew $fine} {
        lappend grid $skew
    }
    lassign [stairs offset_fine $grid 1 5 0 table cycles] charges worst
    if {$details ne ""} {
        upvar 1 $details kept
        set kept [dict create skews $grid cycles $cycles charges $charges settling [expr {max($settling, $worst)}]]
    }
    expr {1e-12 * [sweep::null $grid $charges]}
}
