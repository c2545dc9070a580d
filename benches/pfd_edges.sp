pfd skew between up and dn for coincident clock edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* CLOCKS
Vclock clock_in 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
Xbuf_ref ref clock_in bench 0 sg13g2_buf_2
Xbuf_fb fb clock_in bench 0 sg13g2_buf_2
Xw_ref ref 0 cparasitic c=5f
Xw_fb fb 0 cparasitic c=5f

* DEVICE UNDER TEST
Xdut ref fb en up dn vdd 0 pfd

* LOADS
* Each output drives a copy of the pump core's input inverter and 4 fF of
* wire. The inverter drives a copy of the core's second stage, so that its
* gate sees the same Miller charge as in the core.
Xw_up up 0 cparasitic c=4f
XMn_up1 up_inv up 0 0 sg13_lv_nmos w=3u l=0.13u
XMp_up1 up_inv up vdd vdd sg13_lv_pmos w=6u l=0.13u
XMn_up2 up_buf up_inv 0 0 sg13_lv_nmos w=6u l=0.13u
XMp_up2 up_buf up_inv vdd vdd sg13_lv_pmos w=12u l=0.13u
Xw_dn dn 0 cparasitic c=4f
XMn_dn1 dn_inv dn 0 0 sg13_lv_nmos w=3u l=0.13u
XMp_dn1 dn_inv dn vdd vdd sg13_lv_pmos w=6u l=0.13u
XMn_dn2 dn_buf dn_inv 0 0 sg13_lv_nmos w=6u l=0.13u
XMp_dn2 dn_buf dn_inv vdd vdd sg13_lv_pmos w=12u l=0.13u

.control
set num_threads=1
save v(vdd) v(up) v(dn)
let cycles = 6
let stop = 2n + cycles / 48e6
tran 2p $&stop 0 20p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* The first two edges clear the power-up state of the flops. The worst of
* the next four is printed, because the row bounds every cycle. The skew is
* one measure from dn to up, since meas keeps 7 digits of a crossing time.
let skew_ps = 0
let edge = 2
repeat 4
  let start = 2n + edge / 48e6 - 1n
  meas tran delay trig v(dn) val=$&half rise=1 td=$&start targ v(up) val=$&half rise=1 td=$&start
  let skew = 1e12 * delay
  echo edge $&edge skew $&skew ps
  if abs(skew) > abs(skew_ps)
    let skew_ps = skew
  end
  let edge = edge + 1
end
print skew_ps
.endc
.end
