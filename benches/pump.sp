hibpump pump current in its loop filter at 1 ns phase error
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}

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
* Three aligned cycles clear any power-up state of the flops, then fb trails
* ref by 1 ns for 12 periods and leads it by 1 ns for 12.
Vref ref_in 0 pulse(0 {vdd} 5n 100p 100p {period/2 - 100p} {period})
Vfb_aligned fb_aligned 0 pulse(0 {vdd} 5n 100p 100p {period/2 - 100p} {period} 3)
Vfb_late fb_late fb_aligned pulse(0 {vdd} {6n + 3*period} 100p 100p {period/2 - 100p} {period} 12)
Vfb_early fb_in fb_late pulse(0 {vdd} {4n + 15*period} 100p 100p {period/2 - 100p} {period} 12)
Xbuf_ref ref ref_in bench 0 sg13g2_buf_2
Xbuf_fb fb fb_in bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut vdd 0 ref fb en ibias vctrl hibpump
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

* CALIBRATION COPY
* 100 fC from 1 ns gives C1 and C2 at this corner.
Ical 0 cal pulse(0 100u 1n 10p 10p 990p 1 1)
Xcal cal cal_c1 0 loop_filter

.ic v(vctrl)=0.55 v(xdut.c1)=0.55 v(cal)=0.55 v(cal_c1)=0.55

.control
set num_threads=1
save v(vctrl) v(xdut.c1) v(cal) v(cal_c1)
* The charge is read from the filter's nodes, so steps of up to 500 ps serve
* between the pulses: against 100 ps the pump current at tt moved by under
* 0.01 uA (signoff sim, extracted core).
tran 100p 572n 0 500p
let ctrl = v(vctrl)
let ctrl_c1 = v(xdut.c1)
let cal = v(cal)
let cal_c1 = v(cal_c1)
set wr_singlescale
set wr_vecnames
wrdata pump.dat ctrl ctrl_c1 cal cal_c1
.endc
.end
