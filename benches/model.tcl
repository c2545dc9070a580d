source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib sweep.tcl]
source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib pump.tcl]

set folder $env(SIGNOFF_DIR)
set period $bench::period
set high $env(SIGNOFF_VDD)

# HELD SWEEP
# 200 ps steps, and 50 ps steps within 100 ps of zero. Only zero and the
# whole ns are held two cycles, to show settling: the first cycle after a
# step was within 0.1 fC of the second at every corner (clean-clone run of
# commit 109c415, extracted core), against the 2 fC that the row allows. The qsweep bench takes the finer
# steps that its rows need.
proc held_body {clocks stop} {
    append body [bench::hibpump $clocks] [string map [list @STOP@ $stop @INTEGRATOR@ [bench::integrator]] {
Vhold vctrl 0 0.55
@INTEGRATOR@
.control
set num_threads=1
save v(q)
tran 100p @STOP@
let charge = v(q) * 1e-12
set wr_singlescale
set wr_vecnames
wrdata model_held.dat charge
.endc
}]
}

# FREE PULSES
# Each single pulse follows the last by six periods. The stored charge is
# taken from both filter nodes, so the filter need not settle between
# pulses, and the bias loops recover well within that time. The clocks stay
# low between pulses, so the PFD sees exactly one edge of each.
set free_skews {500 -500 1000 -1000 2000 -2000}
set gap 6
set free_first [expr {$bench::edge + 2 * $period}]

proc free_body {clocks stop} {
    append body [bench::hibpump $clocks] [string map [list @STOP@ $stop] {
.ic v(vctrl)=0.55 v(xdut.c1)=0.55

.control
set num_threads=1
save v(vctrl) v(xdut.c1)
* The charge is read from the filter's nodes, not integrated from a current,
* so steps of up to 500 ps serve between the pulses: at tt they moved the
* six pulses' charges by at most 0.05 fC against 100 ps (hand run of this
* deck, extracted core).
tran 100p @STOP@ 0 500p
let ctrl = v(vctrl)
let ctrl_c1 = v(xdut.c1)
set wr_singlescale
set wr_vecnames
wrdata model_free.dat ctrl ctrl_c1
.endc
}]
}

# DC TABLES AND CAPACITANCES
proc tables_body {} {
    global env
    string map [list @ROOT@ $bench::root @PDK@ $env(PDK_ROOT)] {
.include @ROOT@/spice/hibpump.sp
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* DRIVES
Vhigh high_in 0 {vdd}
Xhigh high high_in bench 0 sg13g2_buf_2
Xlow low 0 bench 0 sg13g2_buf_2

* ONE SIDE ON
* Each pump reads its own current through a 0 V source from the swept node.
Vsweep sweep 0 0.55
Ibias_up bench ibias_up 10u
Rbias_up bench ibias_up 10meg
Cbias_up bench ibias_up 100f
Xup high low en ibias_up ctrl_up ctrl_up vdd 0 charge_pump
Vsense_up ctrl_up sweep 0
Ibias_dn bench ibias_dn 10u
Rbias_dn bench ibias_dn 10meg
Cbias_dn bench ibias_dn 100f
Xdn low high en ibias_dn ctrl_dn ctrl_dn vdd 0 charge_pump
Vsense_dn ctrl_dn sweep 0

* WHOLE BLOCK AT VCTRL
* Both clocks rest low, so the PFD holds UP and DN low.
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f
Xbuf_ref ref 0 bench 0 sg13g2_buf_2
Xbuf_fb fb 0 bench 0 sg13g2_buf_2
Xdut vdd 0 ref fb en ibias vctrl hibpump
Vtest vctrl 0 dc 0.55 ac 1

* FILTER RESISTOR
Xcopy copy copy_c1 0 loop_filter
Vcopy copy 0 dc 0.55 ac 0
Vcopy_c1 copy_c1 0 dc 0.55 ac 1

* VCO LOAD
Vload load 0 dc 0.55 ac 1
XMvco 0 load 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco load 0 cparasitic c=20f

.nodeset v(xdut.up)=0 v(xdut.dn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(xdut.up) v(xdut.dn) v(vdd) > model_op.txt
* The sweep takes the eleven points of the model's tables alone.
dc Vsweep 0.3 0.8 0.05
let iup = i(Vsense_up)
let idn = -i(Vsense_dn)
wrdata model_dc.dat iup idn

* The series branch is taken out of the block's admittance at 5 to 20 MHz
* as vctrl_cap does. At 10 kHz the whole filter is one capacitance.
ac lin 4 5meg 20meg
let total_re = real(-i(Vtest))
let total_im = imag(-i(Vtest))
let c1_re = real(v(xdut.c1))
let c1_im = imag(v(xdut.c1))
let conductance_re = real(i(Vcopy))
let conductance_im = imag(i(Vcopy))
let load_im = imag(-i(Vload))
wrdata model_ac.dat total_re total_im c1_re c1_im conductance_re conductance_im load_im
ac lin 2 10k 20k
let total_im = imag(-i(Vtest))
wrdata model_low.dat total_im
.endc
}
}

# EDGES
# A PFD drives two pumps, one with only UP and one with only DN connected,
# so each side's current is seen alone, and the PFD outputs give the reset
# pulse and the clock-to-state delays. Each output carries one pump input,
# as in the block. The net charge near zero skew comes from the held sweep.
set edge_skews [list 2000 2000 -2000 -2000 5 5]
set up_cycle 1
set dn_cycle 3
set zero_cycle 5

proc edges_body {clocks stop} {
    global env
    string map [list @ROOT@ $bench::root @PDK@ $env(PDK_ROOT) @CLOCKS@ $clocks @STOP@ $stop] {
.include @ROOT@/spice/hibpump.sp
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* CLOCKS
@CLOCKS@
Xbuf_ref ref ref_in bench 0 sg13g2_buf_2
Xbuf_fb fb fb_in bench 0 sg13g2_buf_2
Xw_ref ref 0 cparasitic c=5f
Xw_fb fb 0 cparasitic c=5f

* PFD AND ONE-SIDED PUMPS
Xpfd ref fb en up dn vdd 0 pfd
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f
Xlow low 0 bench 0 sg13g2_buf_2
Ibias_up bench ibias_up 10u
Rbias_up bench ibias_up 10meg
Cbias_up bench ibias_up 100f
Xup up low en ibias_up ctrl_up ctrl_up vdd 0 charge_pump
Vside_up ctrl_up 0 0.55
Ibias_dn bench ibias_dn 10u
Rbias_dn bench ibias_dn 10meg
Cbias_dn bench ibias_dn 100f
Xdn low dn en ibias_dn ctrl_dn ctrl_dn vdd 0 charge_pump
Vside_dn ctrl_dn 0 0.55

.control
set num_threads=1
save i(vside_up) i(vside_dn) v(ref) v(fb) v(up) v(dn)
tran 100p @STOP@
let up_current = i(vside_up)
let dn_current = -i(vside_dn)
let ref = v(ref)
let fb = v(fb)
let up_state = v(up)
let dn_state = v(dn)
set wr_singlescale
set wr_vecnames
wrdata model_edges.dat up_current dn_current ref fb up_state dn_state
.endc
}
}

# DUMP AND DRAINS
# Five pump cores, each with its own pump_bias and vctrl held by a source
# that takes its charge, all driven by one UP pulse and one DN pulse of 2 ns
# from buffers. A: dump from its own buffer, whose sag gives the dump node.
# B and C: dump forced 50 mV below vctrl and at vctrl, so their difference is
# the drain charge shared at each edge. D and E: dump forced at vctrl and
# vctrl ramped by 50 mV while a side conducts, with the pulses and without,
# which gives the drain capacitance that follows vctrl. The buffers of B to
# E drive nodes of their own.
# The pulses start at 5 and 35 ns: moved there from 20 and 50 ns, every
# parameter of the deck read the same (signoff sim at tt, extracted core).
set dump_up 5e-9
set dump_dn 35e-9
set dump_width 2e-9
set dump_offset 0.05
set dump_stop 41e-9
set ramp_times {0 5.6e-9 7.0e-9 8.5e-9 30e-9 35.6e-9 37.0e-9 41e-9}
set ramp_volts {0.55 0.55 0.60 0.60 0.55 0.55 0.60 0.60}

proc dump_body {} {
    global env dump_up dump_dn dump_width dump_offset dump_stop ramp_times ramp_volts
    set drive {}
    foreach name {up dn} start [list $dump_up $dump_dn] {
        set end [expr {$start + $dump_width}]
        lappend drive [format "V%s_in %s_in 0 pwl(0 0 %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0)" \
            $name $name $start [expr {$start + 100e-12}] $end [expr {$end + 100e-12}]]
    }
    set ramp [join [lmap time $ramp_times volt $ramp_volts {format "%.6e %.4f" $time $volt}] " "]
    string map [list @ROOT@ $bench::root @PDK@ $env(PDK_ROOT) @DRIVE@ [join $drive \n] @RAMP@ $ramp \
            @LOW@ [expr {0.55 - $dump_offset}] @STOP@ $dump_stop] {
.include @ROOT@/spice/hibpump.sp
.include @PDK@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND DRIVES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2
@DRIVE@
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xlow low 0 bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f
Vhalf half 0 0.55
Vramp ramp 0 pwl(@RAMP@)

* A: DUMP FROM ITS BUFFER
Ia bench ibias_a 10u
Xcore_a up dn ibias_a vbn_a vbp_a r_a dump_a ctrl_a vdd 0 pump_core
Xbias_a en ibias_a vbn_a vbp_a r_a dump_a ctrl_a half vdd 0 pump_bias
Vctrl_a ctrl_a 0 0.55

* B: DUMP BELOW VCTRL
Ib bench ibias_b 10u
Xcore_b up dn ibias_b vbn_b vbp_b r_b dump_b ctrl_b vdd 0 pump_core
Xbias_b en ibias_b vbn_b vbp_b r_b own_b ctrl_b half vdd 0 pump_bias
Vctrl_b ctrl_b 0 0.55
Vdump_b dump_b 0 @LOW@

* C: DUMP AT VCTRL
Ic bench ibias_c 10u
Xcore_c up dn ibias_c vbn_c vbp_c r_c dump_c ctrl_c vdd 0 pump_core
Xbias_c en ibias_c vbn_c vbp_c r_c own_c ctrl_c half vdd 0 pump_bias
Vctrl_c ctrl_c 0 0.55
Vdump_c dump_c 0 0.55

* D: VCTRL RAMPED
Id bench ibias_d 10u
Xcore_d up dn ibias_d vbn_d vbp_d r_d dump_d ctrl_d vdd 0 pump_core
Xbias_d en ibias_d vbn_d vbp_d r_d own_d ctrl_d half vdd 0 pump_bias
Vctrl_d ctrl_d ramp 0
Vdump_d dump_d 0 0.55

* E: VCTRL RAMPED, NO PULSES
Ie bench ibias_e 10u
Xcore_e low low ibias_e vbn_e vbp_e r_e dump_e ctrl_e vdd 0 pump_core
Xbias_e en ibias_e vbn_e vbp_e r_e own_e ctrl_e half vdd 0 pump_bias
Vctrl_e ctrl_e ramp 0
Vdump_e dump_e 0 0.55

.control
set num_threads=1
save v(up) v(dn) v(dump_a) i(vctrl_b) i(vctrl_c) i(vctrl_d) i(vctrl_e)
* Steps of 50 ps: against 20 ps they moved the drain charges by at most
* 1.7% (c_on_dn) and model_agreement by 0.02 points, for a third less run
* time (signoff sim at tt, extracted core).
tran 50p @STOP@
let up = v(up)
let dn = v(dn)
let dump = v(dump_a)
let forced = integ(i(vctrl_b))
let level = integ(i(vctrl_c))
let ramped = integ(i(vctrl_d))
let idle = integ(i(vctrl_e))
set wr_singlescale
set wr_vecnames
wrdata model_dump.dat up dn dump forced level ramped idle
.endc
}
}

# POWER-DOWN AND WAKE
# From lock at 0.55 V with both clocks idle, en falls and the filter
# discharges for 1 us, ten time constants of C1 at tt. en then rises with
# ref running and fb absent, and the pump charges the filter again. Steps of
# up to 1 ns suit the slow discharge.
set sleep_fall 20e-9
set sleep_rise [expr {$sleep_fall + 1e-6}]
set wake_ref 5e-9  ;# first ref rise after en rises

proc sleep_body {} {
    global sleep_fall sleep_rise wake_ref period
    set clocks [format "Vref ref_in 0 pulse(0 {vdd} %.9e 100p 100p %.6e %.9e)\nVfb fb_in 0 0" \
        [expr {$sleep_rise + $wake_ref}] [expr {$period / 2 - 100e-12}] $period]
    set enable [format "Ven en_in 0 pwl(0 {vdd} %.9e {vdd} %.9e 0 %.9e 0 %.9e {vdd})" \
        $sleep_fall [expr {$sleep_fall + 100e-12}] $sleep_rise [expr {$sleep_rise + 100e-12}]]
    set body [bench::hibpump $clocks]
    if {[string first "Ven en_in 0 {vdd}" $body] < 0} {
        error "the block's bench has no en source to drive"
    }
    set body [string map [list "Ven en_in 0 {vdd}" $enable] $body]
    append body [string map [list @STOP@ [expr {$sleep_rise + 600e-9}] @RISE@ $sleep_rise] {
.ic v(vctrl)=0.55 v(xdut.c1)=0.55

.control
set num_threads=1
save v(vdd) v(en) v(vctrl) v(xdut.c1)
* The run stops once vctrl passes 0.37 V after en rises, since nothing
* after that bears on the parameters.
stop when time > @RISE@ when v(vctrl) > 0.37
tran 1n @STOP@
let half = v(vdd)[0] / 2
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise when v(en)=$&half rise=1
meas tran vctrl_start find v(vctrl) at=$&en_fall
meas tran c1_start find v(xdut.c1) at=$&en_fall
let vctrl_level = vctrl_start / exp(1)
let c1_level = c1_start / exp(1)
meas tran vctrl_tau when v(vctrl)=$&vctrl_level fall=1
meas tran c1_tau when v(xdut.c1)=$&c1_level fall=1
meas tran vctrl_asleep find v(vctrl) at=$&en_rise
meas tran vctrl_woke when v(vctrl)=0.35 rise=1 from=$&en_rise
let pd_tau_vctrl_ps = 1e12 * (vctrl_tau - en_fall)
let pd_tau_c1_ps = 1e12 * (c1_tau - en_fall)
let wake_total_ps = 1e12 * (vctrl_woke - en_rise)
print pd_tau_vctrl_ps pd_tau_c1_ps wake_total_ps vctrl_asleep > model_sleep.txt
.endc
}]
}

proc cycle_start {cycle} {
    expr {$bench::edge + ($cycle - 0.5) * $bench::period}
}

# Time from the cycle's start to a state pulse, and from the pulse's end to
# the cycle's end.
proc in_cycle {state cycle} {
    set start [cycle_start $cycle]
    list [expr {[lindex $state 0] - $start}] [expr {$start + $bench::period - [lindex $state 1]}]
}

proc read_dat {name} {
    charge::read_table [file join $::env(SIGNOFF_DIR) $name]
}

# One state pulse of a PFD output within a cycle.
proc state {times values cycle} {
    set start [cycle_start $cycle]
    pulse::single $times $values [expr {$::high / 2}] high $start [expr {$start + $bench::period}]
}

proc first_rise {times values cycle} {
    set start [cycle_start $cycle]
    set found [pulse::crossings $times $values [expr {$::high / 2}] rise $start [expr {$start + $bench::period}]]
    if {[llength $found] != 1} {
        error "[llength $found] clock edges in cycle $cycle"
    }
    lindex $found 0
}

proc run_model {params mode skews out {volts 0.55}} {
    global folder
    set file [file join $folder $out.skews]
    set channel [open $file w]
    puts $channel [join $skews \n]
    close $channel
    set result [file join $folder $out.txt]
    file delete $result
    if {[catch {exec vvp [file join $folder model.vvp] +params=$params +mode=$mode +skews=$file +out=$result +vctrl=$volts >& [file join $folder $out.log]}]} {
        error "the model's $mode run failed, see $out.log"
    }
    model::read_charges $result $skews
}

# Time in ps from en rising to vctrl at 0.35 V in the model, from volts.
proc run_wake {params volts} {
    global folder wake_ref
    set result [file join $folder model_wake.txt]
    file delete $result
    set delay [format %.1f [expr {$wake_ref * 1e12}]]
    if {[catch {exec vvp [file join $folder model.vvp] +params=$params +mode=wake +vctrl=$volts +ref_delay=$delay +out=$result >& [file join $folder model_wake.log]}]} {
        error "the model's wake run failed, see model_wake.log"
    }
    pump::value [pump::read_values $result] wake_ps
}

if {[catch {
    # TRANSISTOR RUNS
    # One deck at a time, since signoff counts the bench as one worker.
    # Every held skew lies 1 ps off the grid. With all four cells extracted,
    # the run stopped at ff_hot with a timestep too small where an fb edge met
    # a ref edge exactly (skew 0).
    set held_skews [lmap skew [sweep::skews -2000 2000 200 50 100] {expr {$skew + 1}}]
    lassign [sweep::plan $held_skews 3 1000 1] held_cycles held_plan
    set stop [expr {$bench::edge + ([llength $held_cycles] - 0.5) * $period + 1e-9}]
    bench::run model_held [held_body [bench::clocks_pwl [lmap skew $held_cycles {expr {$skew * 1e-12}}]] $stop]
    bench::run model_dump [dump_body]
    bench::run model_tables [tables_body]
    set stop [expr {$bench::edge + ([llength $edge_skews] - 0.5) * $period + 1e-9}]
    bench::run model_edges [edges_body [bench::clocks_pwl [lmap skew $edge_skews {expr {$skew * 1e-12}}]] $stop]

    set ref_rises {}
    set fb_rises {}
    for {set cycle 0} {$cycle < $bench::aligned} {incr cycle} {
        lappend ref_rises [expr {$bench::first + $cycle * $period}]
        lappend fb_rises [expr {$bench::first + $cycle * $period + $bench::lag}]
    }
    set pulse 0
    foreach skew $free_skews {
        set rise [expr {$free_first + $pulse * $gap * $period}]
        lappend ref_rises $rise
        lappend fb_rises [expr {$rise + $skew * 1e-12}]
        incr pulse
    }
    set free_stop [expr {$free_first + $pulse * $gap * $period - 4e-9}]
    bench::run model_free [free_body [model::clocks $ref_rises $fb_rises $period $high] [expr {$free_stop + 1e-9}]]
    bench::run model_sleep [sleep_body]

    # CURRENT TABLES
    set levels [pump::read_values [file join $folder model_op.txt]]
    foreach name {v(xdut.up) v(xdut.dn)} {
        if {[pump::value $levels $name] > [pump::value $levels v(vdd)] / 2} {
            error "$name is high at the operating point, so a switch is on"
        }
    }
    set table [read_dat model_dc.dat]
    set volts [charge::column $table v-sweep]
    set params [dict create]
    foreach side {up dn} {
        set currents($side) [lmap current [model::table_points $volts [charge::column $table i$side]] {expr {$current * 1e6}}]
        foreach volt $model::table_volts current $currents($side) {
            dict set params [model::table_name $side $volt] $current
        }
    }
    set iup [model::table_at $currents(up) 0.55]
    set idn [model::table_at $currents(dn) 0.55]

    # HELD CHARGES
    set table [read_dat model_held.dat]
    lassign [sweep::measure [charge::column $table time] [charge::column $table charge] $bench::edge $period $held_plan] held settling
    set reference [model::charge_at $held_skews $held 1001]

    # EDGES AND RESET
    set table [read_dat model_edges.dat]
    set times [charge::column $table time]
    set up_state [state $times [charge::column $table up_state] $up_cycle]
    set dn_state [state $times [charge::column $table dn_state] $dn_cycle]
    # Each edge takes the charge of half the cycle, not of a window near the
    # pulse: the dump sag lends charge to the buffer's input at vctrl during
    # the pulse, and it comes back over the next 20 ns. A window closing
    # 1.5 ns after the pulse left out 1.1 fC (ss_hot) to 1.4 fC (tt) of each
    # pulse, which a held cycle or a settled free pulse does carry.
    lassign [model::edges $times [charge::column $table up_current] {*}$up_state [expr {$iup * 1e-6}] {*}[in_cycle $up_state $up_cycle]] up_on up_off
    lassign [model::edges $times [charge::column $table dn_current] {*}$dn_state [expr {$idn * 1e-6}] {*}[in_cycle $dn_state $dn_cycle]] dn_on dn_off

    # The lagging side's pulse lasts only the reset. The model gives it the
    # long-pulse delays, so what it delivers beyond them is printed.
    set up_short [state $times [charge::column $table up_state] $dn_cycle]
    set dn_short [state $times [charge::column $table dn_state] $up_cycle]
    set start [cycle_start $dn_cycle]
    set up_short_charge [pulse::charge $times [charge::column $table up_current] $start [expr {$start + $period}]]
    set start [cycle_start $up_cycle]
    set dn_short_charge [pulse::charge $times [charge::column $table dn_current] $start [expr {$start + $period}]]
    set up_short_extra [model::short_extra $up_short_charge [expr {$iup * 1e-6}] {*}$up_short $up_on $up_off]
    set dn_short_extra [model::short_extra $dn_short_charge [expr {$idn * 1e-6}] {*}$dn_short $dn_on $dn_off]

    # The flop clocked first gives clk_q, the one clocked 2 ns later clk_q_trail.
    set delays {}
    set trails {}
    set resets {}
    foreach cycle [list $up_cycle $dn_cycle $zero_cycle] {
        set up [state $times [charge::column $table up_state] $cycle]
        set dn [state $times [charge::column $table dn_state] $cycle]
        set cleared [expr {([lindex $up 1] + [lindex $dn 1]) / 2}]
        lappend resets [expr {$cleared - max([lindex $up 0], [lindex $dn 0])}]
        set up_delay [expr {[lindex $up 0] - [first_rise $times [charge::column $table ref] $cycle]}]
        set dn_delay [expr {[lindex $dn 0] - [first_rise $times [charge::column $table fb] $cycle]}]
        if {$cycle == $up_cycle} {
            lappend delays $up_delay
            lappend trails $dn_delay
        } elseif {$cycle == $dn_cycle} {
            lappend delays $dn_delay
            lappend trails $up_delay
        }
    }
    set clk_q [expr {1e12 * ([lindex $delays 0] + [lindex $delays 1]) / 2}]
    set clk_q_trail [expr {1e12 * ([lindex $trails 0] + [lindex $trails 1]) / 2}]
    set start [cycle_start $up_cycle]
    set clk_q_ramp [expr {1e12 * [model::rise_time $times [charge::column $table up_state] 0 $high $start [expr {$start + $period}]]}]
    set reset [expr {1e12 * [tcl::mathop::+ {*}$resets] / [llength $resets]}]
    foreach name {up_on up_off dn_on dn_off} {
        set $name [expr {[set $name] * 1e12}]
    }
    set residue [expr {[model::charge_at $held_skews $held 1] - [model::predicted $iup $idn $reset $up_on $up_off $dn_on $dn_off $clk_q $clk_q_trail $clk_q_ramp 1]}]
    foreach name {clk_q reset up_on up_off dn_on dn_off} {
        dict set params ${name}_ps [set $name]
    }
    dict set params residue_fc $residue
    dict set params clk_q_trail_ps $clk_q_trail
    dict set params clk_q_ramp_ps $clk_q_ramp

    # DUMP NODE AND DRAINS
    # Windows open 0.2 ns before a state edge and close 0.7 ns after it, so
    # each holds one switching edge and its settling.
    set table [read_dat model_dump.dat]
    set times [charge::column $table time]
    set dump_fits {}
    foreach side {up dn} current [list $iup $idn] on [list $up_on $dn_on] off [list $up_off $dn_off] {
        set edges [pulse::single $times [charge::column $table $side] [expr {$high / 2}] high [set dump_$side] [expr {[set dump_$side] + 5e-9}]]
        set closed [expr {[lindex $edges 0] + $on * 1e-12}]
        set opened [expr {[lindex $edges 1] + $off * 1e-12}]
        lappend dump_fits [model::dump_node $times [charge::column $table dump] $closed [expr {$current * 1e-6}] 0.15e-9 1.15e-9 0.5e-9]
        foreach edge {on off} at $edges {
            set a [expr {$at - 0.2e-9}]
            set b [expr {$at + 0.7e-9}]
            set window {}
            foreach name {forced level} {
                lappend window [expr {[charge::at $times [charge::column $table $name] $b] - [charge::at $times [charge::column $table $name] $a]}]
            }
            dict set params c_${edge}_${side}_ff [model::shared {*}$window $dump_offset]
        }
        set a [expr {[lindex $edges 0] - 0.5e-9}]
        set b [expr {[lindex $edges 1] + 1.4e-9}]
        set window {}
        foreach name {ramped idle level} {
            lappend window [expr {[charge::at $times [charge::column $table $name] $b] - [charge::at $times [charge::column $table $name] $a]}]
        }
        set extra [model::ramp_extra $currents($side) $ramp_times $ramp_volts $closed $opened]
        if {$side eq "dn"} {
            set extra [expr {-$extra}]
        }
        dict set params c_drain_${side}_ff [model::follow {*}$window $extra [expr {[lindex $ramp_volts 2] - [lindex $ramp_volts 1]}]]
    }
    dict set params c_dump_pf [expr {([lindex $dump_fits 0 0] + [lindex $dump_fits 1 0]) / 2}]
    dict set params tau_dump_ps [expr {([lindex $dump_fits 0 1] + [lindex $dump_fits 1 1]) / 2}]

    # FILTER AND LOADS
    set table [read_dat model_ac.dat]
    set shunt {}
    set load {}
    set resistance {}
    foreach frequency [charge::column $table frequency] \
            total_re [charge::column $table total_re] total_im [charge::column $table total_im] \
            c1_re [charge::column $table c1_re] c1_im [charge::column $table c1_im] \
            g_re [charge::column $table conductance_re] g_im [charge::column $table conductance_im] \
            load_im [charge::column $table load_im] {
        set omega [expr {2 * acos(-1) * $frequency}]
        set series [pump::cmul [pump::csub {1 0} [list $c1_re $c1_im]] [list $g_re $g_im]]
        lappend shunt [expr {[lindex [pump::csub [list $total_re $total_im] $series] 1] / $omega}]
        lappend load [expr {$load_im / $omega}]
        lappend resistance [expr {1.0 / $g_re}]
    }
    set c2 [expr {[tcl::mathop::+ {*}$shunt] / [llength $shunt]}]
    set cvco [expr {[tcl::mathop::+ {*}$load] / [llength $load]}]
    set r [expr {[tcl::mathop::+ {*}$resistance] / [llength $resistance]}]
    set table [read_dat model_low.dat]
    set whole [lmap frequency [charge::column $table frequency] im [charge::column $table total_im] {
        expr {$im / (2 * acos(-1) * $frequency)}
    }]
    set c1 [expr {[tcl::mathop::+ {*}$whole] / [llength $whole] - $c2}]
    foreach value [list $c1 $c2 $cvco $r] {
        if {!($value > 0)} {
            error "a filter part came out as [format %.4g $value]"
        }
    }
    dict set params r_ohm $r
    dict set params c1_pf [expr {$c1 * 1e12}]
    dict set params c2_pf [expr {$c2 * 1e12}]
    dict set params cvco_pf [expr {$cvco * 1e12}]
    # POWER-DOWN AND WAKE
    set model_dir [file join $bench::root model]
    if {[catch {exec iverilog -g2012 -o [file join $folder model.vvp] [file join $model_dir hibpump.sv] [file join $model_dir charge_tb.sv] >& [file join $folder model_build.log]}]} {
        error "the model does not compile, see model_build.log"
    }

    # The model's pump stays silent for wake_ps after en rises. It is the
    # transistors' time to 0.35 V less the model's own with no wait, from
    # the level that the discharge left.
    set sleep [pump::read_values [file join $folder model_sleep.txt]]
    foreach name {pd_tau_vctrl_ps pd_tau_c1_ps} {
        dict set params $name [pump::value $sleep $name]
    }
    dict set params wake_ps 0
    set params_file [file join $folder model_params_awake.txt]
    model::write_params $params_file $params
    set asleep [format %.6f [expr {max(0.0, [pump::value $sleep vctrl_asleep])}]]
    set model_wake [run_wake $params_file $asleep]
    set wake_total [pump::value $sleep wake_total_ps]
    dict set params wake_ps [model::wake_wait $wake_total $model_wake]
    set params_file [file join $folder model_params.txt]
    model::write_params $params_file $params

    # FREE CHARGES
    set table [read_dat model_free.dat]
    set times [charge::column $table time]
    set ctrl [charge::column $table ctrl]
    set ctrl_c1 [charge::column $table ctrl_c1]
    set free {}
    set starts {}
    set pulse 0
    foreach skew $free_skews {
        set start [expr {$free_first + $pulse * $gap * $period - 4e-9}]
        set stop [expr {$start + $gap * $period}]
        lappend free [model::stored $times $ctrl_c1 $ctrl $c1 [expr {$c2 + $cvco}] $start $stop]
        lappend starts [charge::at $times $ctrl $start]
        incr pulse
    }

    # MODEL RUNS
    set held_model [run_model $params_file held $held_skews model_held_charge]
    set free_model {}
    foreach skew $free_skews volts $starts {
        lappend free_model {*}[run_model $params_file free [list $skew] model_free_charge [format %.6f $volts]]
    }

    # AGREEMENT
    set channel [open [file join $folder model_charge.dat] w]
    puts $channel "set skew_ps transistor_fc model_fc"
    foreach set {held free} skews [list $held_skews $free_skews] transistor [list $held $free] modelled [list $held_model $free_model] {
        foreach skew $skews measured $transistor value $modelled {
            puts $channel [format "%s %d %.4f %.4f" $set $skew $measured $value]
        }
    }
    close $channel
    lassign [model::worst_gap $held_skews $held $held_model $reference] held_gap held_at
    lassign [model::worst_gap $free_skews $free $free_model $reference] free_gap free_at

    puts [format "agreement_pct = %.3f" [expr {max(abs($held_gap), abs($free_gap))}]]
    puts [format "held_gap_pct = %.3f" $held_gap]
    puts [format "held_gap_at_ps = %d" $held_at]
    puts [format "free_gap_pct = %.3f" $free_gap]
    puts [format "free_gap_at_ps = %d" $free_at]
    puts [format "charge_1ns_fc = %.3f" $reference]
    puts [format "settling_fc = %.3f" $settling]
    puts [format "skew_ps = %.2f" [expr {$up_on - $dn_on}]]
    puts [format "up_short_extra_ps = %.2f" $up_short_extra]
    puts [format "dn_short_extra_ps = %.2f" $dn_short_extra]
    dict for {name value} $params {
        puts [format "%s = %.6g" $name $value]
    }
} message]} {
    puts "Error: $message"
    exit 1
}
