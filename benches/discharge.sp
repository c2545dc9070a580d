hibpump filter discharge after en falls from lock
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}
.param sleep=100n

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 pwl(0 {vdd} {sleep} {vdd} {sleep + 100p} 0)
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
save v(vdd) v(en) v(vctrl) v(xdut.c1)
tran 1n 2.2u
let half = v(vdd)[0] / 2
meas tran en_fall when v(en)=$&half fall=1
let level_time = en_fall + 2e-6
meas tran vctrl_level find v(vctrl) at=$&level_time
meas tran c1_level find v(xdut.c1) at=$&level_time
let pd_vctrl_mv = 1e3 * vctrl_level
let pd_c1_mv = 1e3 * c1_level
print pd_vctrl_mv pd_c1_mv
.endc
.end
