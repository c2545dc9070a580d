Pump-up of charge_pump from a discharged loop filter
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* INPUT DRIVES
* With the reference present and no feedback clock the PFD holds UP high.
Vup_in up_in 0 pwl(0 0 1n 0 1.1n {vdd})
Vdn_in dn_in 0 0
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* FILTER AND VCO LOAD
Xfilter vctrl c1 0 loop_filter
Xvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vctrl vctrl 0 cparasitic c=20f

Xdut up dn en ibias vctrl c1 vdd 0 charge_pump

* START-UP DEVICE COPY
* The drawn bias cell's devices are renumbered in its extraction, so the
* start-up device's channel current is read from a copy of XPstart held at
* the voltages of its gate, drain and bulk. A current taken at a terminal
* would add the displacement current of the moving nodes.
.subckt startup_copy vbp start vdd
Egate gate 0 start 0 1
Edrain drain 0 vbp 0 1
Ebulk bulk 0 vdd 0 1
XMcopy drain gate 0 bulk sg13_lv_pmos w=10u l=0.5u
.ends
Xstart_copy xdut.vbp xdut.xbias.start vdd startup_copy

* discharged filter
.ic v(vctrl)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vctrl) v(xdut.r) v(xdut.vbp) @n.xstart_copy.xmcopy.nsg13_lv_pmos[ids]
tran 0.1n 400n
let r_offset = v(xdut.r) - v(vctrl)
let startup_current = abs(@n.xstart_copy.xmcopy.nsg13_lv_pmos[ids])
wrdata core_startup.dat v(vctrl) r_offset startup_current v(xdut.vbp)
.endc
.end
