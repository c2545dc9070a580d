Charge of single charge_pump pulses with vctrl held at 0.55 V
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* INPUT DRIVES
* Slots of 40 ns from 5 ns: UP alone at 0.15, 0.55, 1.15, 1.75 and 2.35 ns,
* DN alone at the same widths, both at 0.25 ns twice, then UP and DN alone
* for 10 ns to read the pump currents. The slots are long so that the dump
* node recovers before the next pulse.
Vup_in up_in 0 pwl(
+ 0 0 6.95n 0 7.05n {vdd} 7.1n {vdd}
+ 7.2n 0 46.95n 0 47.05n {vdd} 47.5n {vdd}
+ 47.6n 0 86.95n 0 87.05n {vdd} 88.1n {vdd}
+ 88.2n 0 126.95n 0 127.05n {vdd} 128.7n {vdd}
+ 128.8n 0 166.95n 0 167.05n {vdd} 169.3n {vdd}
+ 169.4n 0 406.95n 0 407.05n {vdd} 407.2n {vdd}
+ 407.3n 0 446.95n 0 447.05n {vdd} 447.2n {vdd}
+ 447.3n 0 486.95n 0 487.05n {vdd} 496.95n {vdd}
+ 497.05n 0)
Vdn_in dn_in 0 pwl(
+ 0 0 206.95n 0 207.05n {vdd} 207.1n {vdd}
+ 207.2n 0 246.95n 0 247.05n {vdd} 247.5n {vdd}
+ 247.6n 0 286.95n 0 287.05n {vdd} 288.1n {vdd}
+ 288.2n 0 326.95n 0 327.05n {vdd} 328.7n {vdd}
+ 328.8n 0 366.95n 0 367.05n {vdd} 369.3n {vdd}
+ 369.4n 0 406.95n 0 407.05n {vdd} 407.2n {vdd}
+ 407.3n 0 446.95n 0 447.05n {vdd} 447.2n {vdd}
+ 447.3n 0 526.95n 0 527.05n {vdd} 536.95n {vdd}
+ 537.05n 0)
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
option numdgt=9
save i(Vctrl) v(up) v(dn) v(bench) v(xdut.vbp) v(xdut.vbn)
tran 5p 565n 0 50p
let half = v(bench)[0] / 2
set half = "$&half"

* charge into vctrl per slot, and the input widths at the core pins
meas tran charge_0 integ i(Vctrl) from=5n to=45n
meas tran width_up_0 trig v(up) val=$half rise=1 td=5n targ v(up) val=$half fall=1 td=5n
meas tran charge_1 integ i(Vctrl) from=45n to=85n
meas tran width_up_1 trig v(up) val=$half rise=1 td=45n targ v(up) val=$half fall=1 td=45n
meas tran charge_2 integ i(Vctrl) from=85n to=125n
meas tran width_up_2 trig v(up) val=$half rise=1 td=85n targ v(up) val=$half fall=1 td=85n
meas tran charge_3 integ i(Vctrl) from=125n to=165n
meas tran width_up_3 trig v(up) val=$half rise=1 td=125n targ v(up) val=$half fall=1 td=125n
meas tran charge_4 integ i(Vctrl) from=165n to=205n
meas tran width_up_4 trig v(up) val=$half rise=1 td=165n targ v(up) val=$half fall=1 td=165n
meas tran charge_5 integ i(Vctrl) from=205n to=245n
meas tran width_dn_5 trig v(dn) val=$half rise=1 td=205n targ v(dn) val=$half fall=1 td=205n
meas tran charge_6 integ i(Vctrl) from=245n to=285n
meas tran width_dn_6 trig v(dn) val=$half rise=1 td=245n targ v(dn) val=$half fall=1 td=245n
meas tran charge_7 integ i(Vctrl) from=285n to=325n
meas tran width_dn_7 trig v(dn) val=$half rise=1 td=285n targ v(dn) val=$half fall=1 td=285n
meas tran charge_8 integ i(Vctrl) from=325n to=365n
meas tran width_dn_8 trig v(dn) val=$half rise=1 td=325n targ v(dn) val=$half fall=1 td=325n
meas tran charge_9 integ i(Vctrl) from=365n to=405n
meas tran width_dn_9 trig v(dn) val=$half rise=1 td=365n targ v(dn) val=$half fall=1 td=365n
meas tran charge_10 integ i(Vctrl) from=405n to=445n
meas tran width_up_10 trig v(up) val=$half rise=1 td=405n targ v(up) val=$half fall=1 td=405n
meas tran width_dn_10 trig v(dn) val=$half rise=1 td=405n targ v(dn) val=$half fall=1 td=405n
meas tran charge_11 integ i(Vctrl) from=445n to=485n
meas tran width_up_11 trig v(up) val=$half rise=1 td=445n targ v(up) val=$half fall=1 td=445n
meas tran width_dn_11 trig v(dn) val=$half rise=1 td=445n targ v(dn) val=$half fall=1 td=445n
meas tran charge_12 integ i(Vctrl) from=485n to=525n
meas tran charge_13 integ i(Vctrl) from=525n to=565n

* pump currents at the end of the long pulses
meas tran iup find i(Vctrl) at=496.5n
meas tran idn find i(Vctrl) at=536.5n

* bias disturbance over the short pulses
meas tran vbp_max max v(xdut.vbp) from=5n to=485n
meas tran vbp_min min v(xdut.vbp) from=5n to=485n
meas tran vbn_max max v(xdut.vbn) from=5n to=485n
meas tran vbn_min min v(xdut.vbn) from=5n to=485n

print charge_0 width_up_0 charge_1 width_up_1 charge_2 width_up_2 charge_3 width_up_3 charge_4 width_up_4 charge_5 width_dn_5 charge_6 width_dn_6 > core_pulse.txt
print charge_7 width_dn_7 charge_8 width_dn_8 charge_9 width_dn_9 charge_10 width_up_10 width_dn_10 charge_11 width_up_11 width_dn_11 charge_12 charge_13 >> core_pulse.txt
print iup idn vbp_max vbp_min vbn_max vbn_min >> core_pulse.txt
.endc
.end
