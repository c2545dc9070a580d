pump core UP and DN current pulse widths from equal drive pulses
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* DRIVES
* One 1 ns pulse on each input, UP first, each from the same source shape.
Vup up_in 0 pulse(0 {vdd} 50n 100p 100p 900p 1)
Vdn dn_in 0 pulse(0 {vdd} 70n 100p 100p 900p 1)
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* DEVICE UNDER TEST
Xdut up dn ibias vctrl vdd 0 pump_core
Vhold vctrl 0 0.55
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

.control
set num_threads=1
save i(vhold)
tran 2p 80n
let current = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata core_drive.dat current
.endc
.end
