Dump node against vctrl during one-sided charge_pump pulses
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* INPUT DRIVES
* Four UP pulses of half a period from 20 ns, then four DN pulses from 120 ns.
Vup_in up_in 0 pulse(0 {vdd} 20n 100p 100p {period/2 - 100p} {period} 4)
Vdn_in dn_in 0 pulse(0 {vdd} 120n 100p 100p {period/2 - 100p} {period} 4)
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* DEVICES UNDER TEST
* One copy at each end of the control range and one at mid-rail, each with
* its own bias and holding source.
Ibias_35 bench ibias_35 10u
Rbias_35 bench ibias_35 10meg
Cbias_35 bench ibias_35 100f
Xdut_35 up dn en ibias_35 ctrl_35 ctrl_35 vdd 0 charge_pump
Vhold_35 ctrl_35 0 0.35
XMvco_35 0 ctrl_35 0 0 sg13_lv_nmos w=4u l=1u

Ibias_55 bench ibias_55 10u
Rbias_55 bench ibias_55 10meg
Cbias_55 bench ibias_55 100f
Xdut_55 up dn en ibias_55 ctrl_55 ctrl_55 vdd 0 charge_pump
Vhold_55 ctrl_55 0 0.55
XMvco_55 0 ctrl_55 0 0 sg13_lv_nmos w=4u l=1u

Ibias_75 bench ibias_75 10u
Rbias_75 bench ibias_75 10meg
Cbias_75 bench ibias_75 100f
Xdut_75 up dn en ibias_75 ctrl_75 ctrl_75 vdd 0 charge_pump
Vhold_75 ctrl_75 0 0.75
XMvco_75 0 ctrl_75 0 0 sg13_lv_nmos w=4u l=1u

.control
set num_threads=1
save v(up) v(dn) v(xdut_35.dump) v(xdut_55.dump) v(xdut_75.dump)
tran 100p 210n
let up = v(up)
let dn = v(dn)
let dump_35 = v(xdut_35.dump) - 0.35
let dump_55 = v(xdut_55.dump) - 0.55
let dump_75 = v(xdut_75.dump) - 0.75
set wr_singlescale
set wr_vecnames
wrdata dump_hold.dat up dn dump_35 dump_55 dump_75
.endc
.end
