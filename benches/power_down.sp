hibpump supply current in power-down with both clocks running
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}

* In power-down at -40 C many nodes carry only femtoamps, and the operating
* point failed at ss and 1.32 V. 10 TOhm from every node to ground settles it
* and adds at most 0.13 pA a node.
.option rshunt=1e13

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 0
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CLOCKS
* fb trails ref by a quarter period, so every clock edge meets the gates alone.
Vref ref_in 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
Vfb fb_in 0 pulse(0 {vdd} {2n + period/4} 100p 100p {period/2 - 100p} {period})
Xbuf_ref ref ref_in bench 0 sg13g2_buf_2
Xbuf_fb fb fb_in bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xdut vdd 0 ref fb en ibias vctrl hibpump
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

.control
set num_threads=1
save i(vdd)
* 10 periods after 5 periods of clock edges
let start = 2e-9 + 5 / 48e6
let stop = start + 10 / 48e6
tran 100p $&stop
let supply_ua = -1e6 * i(vdd)
meas tran pd_current_ua avg supply_ua from=$&start to=$&stop
.endc
.end
