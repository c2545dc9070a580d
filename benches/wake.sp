hibpump wake from power-down into a discharged filter
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}
.param wake=50n

* In power-down at -40 C many nodes carry only femtoamps, and the operating
* point failed in 3 of 10 mismatch samples at ss_cold. 1 TOhm from every node
* to ground settles it and adds at most about 1 pA a node.
.option rshunt=1e12

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
* en rises while ref is high, so the first edge that counts is the next one.
Ven en_in 0 pwl(0 0 {wake} 0 {wake + 100p} {vdd})
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CLOCKS
* With ref running and fb absent the PFD holds UP high once it wakes.
Vref ref_in 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
Xbuf_ref ref ref_in bench 0 sg13g2_buf_2
Xbuf_fb fb 0 bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
* The operating point is taken in power-down, so the filter starts discharged.
Xdut vdd 0 ref fb en ibias vctrl hibpump
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

.control
set num_threads=1
save v(vdd) v(en) v(vctrl)
* The run stops once vctrl passes 0.37 V, since nothing after the crossing
* bears on the row, and goes on to 650 ns at most.
stop when v(vctrl) > 0.37
tran 100p 650n
let half = v(vdd)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran vctrl_reached when v(vctrl)=0.35 rise=1
let wake_ns = 1e9 * (vctrl_reached - en_rise)
print wake_ns
.endc
.end
