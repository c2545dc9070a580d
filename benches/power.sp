hibpump supply power at lock
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}
.param ramp=100n

* SUPPLIES
* Both supplies rise from zero together, and only Vdd feeds the cells.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench bench 0 pwl(0 0 {ramp} {vdd})

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CLOCKS
Vclock clock_in 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
Xbuf_ref ref clock_in bench 0 sg13g2_buf_2
Xbuf_fb fb clock_in bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut vdd 0 ref fb en ibias vctrl hibpump
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

* LOCK POINT
.ic v(vctrl)=0.55 v(xdut.c1)=0.55

.control
set num_threads=1
save v(vdd) i(vdd)
* After the supply ramp the replica loop takes about 0.5 us to settle, and a
* window from 0.2 us read 232 uW against 206 uW at lock (tt). Ten periods
* from 1 us are within 0.05 uW of those from 2.2 us.
let start = 1e-6
let stop = start + 10 / 48e6
tran 100p $&stop
let power = -1e6 * v(vdd) * i(vdd)
meas tran power_uw avg power from=$&start to=$&stop
.endc
.end
