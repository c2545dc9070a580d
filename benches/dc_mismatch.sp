UP/DN current mismatch of charge_pump at DC
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* INPUT DRIVES
Vup_in up_in 0 {vdd}
Vdn_in dn_in 0 {vdd}
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* VCTRL AND VCO LOAD
Vctrl vctrl 0 0.55
Xvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vctrl vctrl 0 cparasitic c=20f

Xdut up dn en ibias vctrl vctrl vdd 0 charge_pump

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let high = v(bench)
set high = "$&high"

* current into vctrl, so UP is positive and DN negative
alter Vdn_in dc=0
dc Vctrl 0.3 0.8 0.01
let iup = i(Vctrl)
alter Vup_in dc=0
alter Vdn_in dc=$high
dc Vctrl 0.3 0.8 0.01
let idn = -i(Vctrl)
alter Vup_in dc=$high
dc Vctrl 0.3 0.8 0.01
let inet = i(Vctrl)
let iup = dc1.iup
let idn = dc2.idn
wrdata dc_mismatch.dat iup idn inet
.endc
.end
