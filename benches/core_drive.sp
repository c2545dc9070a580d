pump core UP and DN effective pulse widths from equal drive pulses
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* DRIVES
* A 1 ns pulse on each input, then a 5 ns one whose flat top gives the
* current, each from the same source shape.
Vup up_in 0 pwl(0 0 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0)
Vdn dn_in 0 pwl(0 0 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* DEVICE UNDER TEST
Xdut up dn en ibias vctrl vctrl vdd 0 charge_pump
Vhold vctrl 0 0.55
XMvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vco vctrl 0 cparasitic c=20f

.control
set num_threads=1
save i(vhold)
tran 2p 130n
let current = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata core_drive.dat current
.endc
.end
