charge_pump pulses after a long pulse and with vctrl free in its loop filter
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* STEP DRIVES
* Two 1 ns pulses, one of 15 ns in the third period, then ten of 1 ns, one a
* period from 20 ns. UP drives one copy and DN the other.
Vstep step_in 0 pwl(0 0
+ {20n} 0 {20n + 0.1n} {vdd} {21n} {vdd} {21n + 0.1n} 0
+ {20n + period} 0 {20n + period + 0.1n} {vdd} {21n + period} {vdd} {21n + period + 0.1n} 0
+ {20n + 2*period} 0 {20n + 2*period + 0.1n} {vdd} {35n + 2*period} {vdd} {35n + 2*period + 0.1n} 0
+ {20n + 3*period} 0 {20n + 3*period + 0.1n} {vdd} {21n + 3*period} {vdd} {21n + 3*period + 0.1n} 0
+ {20n + 4*period} 0 {20n + 4*period + 0.1n} {vdd} {21n + 4*period} {vdd} {21n + 4*period + 0.1n} 0
+ {20n + 5*period} 0 {20n + 5*period + 0.1n} {vdd} {21n + 5*period} {vdd} {21n + 5*period + 0.1n} 0
+ {20n + 6*period} 0 {20n + 6*period + 0.1n} {vdd} {21n + 6*period} {vdd} {21n + 6*period + 0.1n} 0
+ {20n + 7*period} 0 {20n + 7*period + 0.1n} {vdd} {21n + 7*period} {vdd} {21n + 7*period + 0.1n} 0
+ {20n + 8*period} 0 {20n + 8*period + 0.1n} {vdd} {21n + 8*period} {vdd} {21n + 8*period + 0.1n} 0
+ {20n + 9*period} 0 {20n + 9*period + 0.1n} {vdd} {21n + 9*period} {vdd} {21n + 9*period + 0.1n} 0
+ {20n + 10*period} 0 {20n + 10*period + 0.1n} {vdd} {21n + 10*period} {vdd} {21n + 10*period + 0.1n} 0
+ {20n + 11*period} 0 {20n + 11*period + 0.1n} {vdd} {21n + 11*period} {vdd} {21n + 11*period + 0.1n} 0
+ {20n + 12*period} 0 {20n + 12*period + 0.1n} {vdd} {21n + 12*period} {vdd} {21n + 12*period + 0.1n} 0)
Xbuf_step step step_in bench 0 sg13g2_buf_2
Xw_step step 0 cparasitic c=4f

* LONG DRIVE
* The long pulse alone drives a twin of each step copy. The twin's sense
* current is taken from the step copy's, so the current of vctrl settling
* back towards C1 after the long pulse drops out of each short pulse.
Vlong long_in 0 pwl(0 0
+ {20n + 2*period} 0 {20n + 2*period + 0.1n} {vdd} {35n + 2*period} {vdd} {35n + 2*period + 0.1n} 0)
Xbuf_long long long_in bench 0 sg13g2_buf_2
Xw_long long 0 cparasitic c=4f

* SINGLE DRIVES
* UP and DN pulses of 0.5, 1, 2 and 4 ns in turn, 35 ns apart from 20 ns.
Vsingle_up single_up_pwl 0 pwl(0 0
+ 20n 0 20.1n {vdd} 20.5n {vdd} 20.6n 0
+ 90n 0 90.1n {vdd} 91n {vdd} 91.1n 0
+ 160n 0 160.1n {vdd} 162n {vdd} 162.1n 0
+ 230n 0 230.1n {vdd} 234n {vdd} 234.1n 0)
Vsingle_dn single_dn_pwl 0 pwl(0 0
+ 55n 0 55.1n {vdd} 55.5n {vdd} 55.6n 0
+ 125n 0 125.1n {vdd} 126n {vdd} 126.1n 0
+ 195n 0 195.1n {vdd} 197n {vdd} 197.1n 0
+ 265n 0 265.1n {vdd} 269n {vdd} 269.1n 0)
* Each force source turns its side on for the DC sweeps.
Vforce_up single_up_in single_up_pwl 0
Vforce_dn single_dn_in single_dn_pwl 0
Xbuf_single_up single_up single_up_in bench 0 sg13g2_buf_2
Xbuf_single_dn single_dn single_dn_in bench 0 sg13g2_buf_2
Xw_single_up single_up 0 cparasitic c=4f
Xw_single_dn single_dn 0 cparasitic c=4f

* HELD LOW
Xbuf_low low 0 bench 0 sg13g2_buf_2

* STEP COPIES IN THE FILTER
* Each pump output reaches its filter through a 0 V source that reads its
* current.
Ibias_up bench ibias_up 10u
Rbias_up bench ibias_up 10meg
Cbias_up bench ibias_up 100f
Xstep_up step low en ibias_up pin_up c1_up vdd 0 charge_pump
Vsense_up pin_up ctrl_up 0
Xfilter_up ctrl_up c1_up 0 loop_filter
XMvco_up 0 ctrl_up 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco_up ctrl_up 0 cparasitic c=20f

Ibias_dn bench ibias_dn 10u
Rbias_dn bench ibias_dn 10meg
Cbias_dn bench ibias_dn 100f
Xstep_dn low step en ibias_dn pin_dn c1_dn vdd 0 charge_pump
Vsense_dn pin_dn ctrl_dn 0
Xfilter_dn ctrl_dn c1_dn 0 loop_filter
XMvco_dn 0 ctrl_dn 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco_dn ctrl_dn 0 cparasitic c=20f

Ibias_twin_up bench ibias_twin_up 10u
Rbias_twin_up bench ibias_twin_up 10meg
Cbias_twin_up bench ibias_twin_up 100f
Xtwin_up long low en ibias_twin_up pin_twin_up c1_twin_up vdd 0 charge_pump
Vsense_twin_up pin_twin_up ctrl_twin_up 0
Xfilter_twin_up ctrl_twin_up c1_twin_up 0 loop_filter
XMvco_twin_up 0 ctrl_twin_up 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco_twin_up ctrl_twin_up 0 cparasitic c=20f

Ibias_twin_dn bench ibias_twin_dn 10u
Rbias_twin_dn bench ibias_twin_dn 10meg
Cbias_twin_dn bench ibias_twin_dn 100f
Xtwin_dn low long en ibias_twin_dn pin_twin_dn c1_twin_dn vdd 0 charge_pump
Vsense_twin_dn pin_twin_dn ctrl_twin_dn 0
Xfilter_twin_dn ctrl_twin_dn c1_twin_dn 0 loop_filter
XMvco_twin_dn 0 ctrl_twin_dn 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco_twin_dn ctrl_twin_dn 0 cparasitic c=20f

* SINGLE PULSES, FREE AND HELD
Ibias_free bench ibias_free 10u
Rbias_free bench ibias_free 10meg
Cbias_free bench ibias_free 100f
Xfree single_up single_dn en ibias_free pin_free c1_free vdd 0 charge_pump
Vsense_free pin_free ctrl_free 0
Xfilter_free ctrl_free c1_free 0 loop_filter
XMvco_free 0 ctrl_free 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco_free ctrl_free 0 cparasitic c=20f

Ibias_held bench ibias_held 10u
Rbias_held bench ibias_held 10meg
Cbias_held bench ibias_held 100f
* The held copy has no VCO load, and its C1 input follows vctrl through a
* source of its own, so the holding source alone reads the pump's own
* capacitance at vctrl. That capacitance sits on the pump side of each sense
* source and hides part of the charge while vctrl moves.
Xheld single_up single_dn en ibias_held ctrl_held c1_held vdd 0 charge_pump
Vhold ctrl_held 0 dc 0.55 ac 1
Ehold_c1 c1_held 0 ctrl_held 0 1

* START-UP DEVICE COPIES
* The drawn bias cell's devices are renumbered in its extraction, so each
* start-up device's channel current is read from a copy of XPstart held at
* the voltages of its gate, drain and bulk.
.subckt startup_copy vbp start vdd
Egate gate 0 start 0 1
Edrain drain 0 vbp 0 1
Ebulk bulk 0 vdd 0 1
XMcopy drain gate 0 bulk sg13_lv_pmos w=10u l=0.5u
.ends
Xstart_step_up xstep_up.vbp xstep_up.xbias.start vdd startup_copy
Xstart_step_dn xstep_dn.vbp xstep_dn.xbias.start vdd startup_copy
Xstart_free xfree.vbp xfree.xbias.start vdd startup_copy
Xstart_held xheld.vbp xheld.xbias.start vdd startup_copy

* DC TIES
* The filter nodes float at DC, where the sweeps failed to converge. They
* are tied to 0.55 V for the sweeps and cut loose for the transient.
Vtie tie 0 0.55
Rtie_up ctrl_up tie 1k
Rtie_dn ctrl_dn tie 1k
Rtie_free ctrl_free tie 1k
Rtie_twin_up ctrl_twin_up tie 1k
Rtie_twin_dn ctrl_twin_dn tie 1k

.ic v(ctrl_up)=0.55 v(c1_up)=0.55 v(ctrl_dn)=0.55 v(c1_dn)=0.55 v(ctrl_free)=0.55 v(c1_free)=0.55
+ v(ctrl_twin_up)=0.55 v(c1_twin_up)=0.55 v(ctrl_twin_dn)=0.55 v(c1_twin_dn)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* DC current of the held copy, UP positive
op
let high = v(vdd)
set high = "$&high"
alter Vforce_up dc=$high
dc Vhold 0.3 0.8 0.01
let iup = i(Vhold)
wrdata core_step_up.dat iup
alter Vforce_up dc=0
alter Vforce_dn dc=$high
dc Vhold 0.3 0.8 0.01
let idn = -i(Vhold)
wrdata core_step_dn.dat idn
alter Vforce_dn dc=0

* capacitance of the pump itself at vctrl
ac lin 4 5meg 20meg
let shunt_re = real(-i(Vhold))
let shunt_im = imag(-i(Vhold))
wrdata core_step_cap.dat shunt_re shunt_im

alter Rtie_up 1e15
alter Rtie_dn 1e15
alter Rtie_free 1e15
alter Rtie_twin_up 1e15
alter Rtie_twin_dn 1e15
save v(step) v(single_up) v(single_dn) v(ctrl_up) v(ctrl_dn) v(ctrl_free) v(ctrl_twin_up) v(ctrl_twin_dn)
save i(Vsense_up) i(Vsense_dn) i(Vsense_free) i(Vhold) i(Vsense_twin_up) i(Vsense_twin_dn)
save @n.xstart_step_up.xmcopy.nsg13_lv_pmos[ids] @n.xstart_step_dn.xmcopy.nsg13_lv_pmos[ids]
save @n.xstart_free.xmcopy.nsg13_lv_pmos[ids] @n.xstart_held.xmcopy.nsg13_lv_pmos[ids]
tran 100p 295n
let step = v(step)
let single_up = v(single_up)
let single_dn = v(single_dn)
let ctrl_up = v(ctrl_up)
let ctrl_dn = v(ctrl_dn)
let ctrl_free = v(ctrl_free)
let ctrl_twin_up = v(ctrl_twin_up)
let ctrl_twin_dn = v(ctrl_twin_dn)
let current_up = i(Vsense_up)
let current_dn = i(Vsense_dn)
let current_free = i(Vsense_free)
let current_held = i(Vhold)
let current_twin_up = i(Vsense_twin_up)
let current_twin_dn = i(Vsense_twin_dn)
let start_step_up = abs(@n.xstart_step_up.xmcopy.nsg13_lv_pmos[ids])
let start_step_dn = abs(@n.xstart_step_dn.xmcopy.nsg13_lv_pmos[ids])
let start_free = abs(@n.xstart_free.xmcopy.nsg13_lv_pmos[ids])
let start_held = abs(@n.xstart_held.xmcopy.nsg13_lv_pmos[ids])
wrdata core_step.dat step single_up single_dn ctrl_up ctrl_dn ctrl_free ctrl_twin_up ctrl_twin_dn current_up current_dn current_free current_held current_twin_up current_twin_dn start_step_up start_step_dn start_free start_held
.endc
.end
