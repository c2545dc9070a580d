Operating point of charge_pump with vctrl at 0.55 V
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
option numdgt=9
op
let high = v(bench)
set high = "$&high"

* headroom of each bias device, Vds less Vdsat
let margin_up1 = @n.xdut.xcore.xpsrc1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpsrc1.nsg13_lv_pmos[vdss]
let margin_up2 = @n.xdut.xcore.xpsrc2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpsrc2.nsg13_lv_pmos[vdss]
let margin_up3 = @n.xdut.xcore.xpsrc3.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpsrc3.nsg13_lv_pmos[vdss]
let margin_up4 = @n.xdut.xcore.xpsrc4.nsg13_lv_pmos[vds] - @n.xdut.xcore.xpsrc4.nsg13_lv_pmos[vdss]
let margin_dn1 = @n.xdut.xcore.xnsrc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnsrc1.nsg13_lv_nmos[vdss]
let margin_dn2 = @n.xdut.xcore.xnsrc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnsrc2.nsg13_lv_nmos[vdss]
let margin_dn3 = @n.xdut.xcore.xnsrc3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnsrc3.nsg13_lv_nmos[vdss]
let margin_dn4 = @n.xdut.xcore.xnsrc4.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnsrc4.nsg13_lv_nmos[vdss]
let margin_rep_p = @n.xdut.xcore.xprep.nsg13_lv_pmos[vds] - @n.xdut.xcore.xprep.nsg13_lv_pmos[vdss]
let margin_rep_n = @n.xdut.xcore.xnrep.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnrep.nsg13_lv_nmos[vdss]
let margin_diode = @n.xdut.xcore.xnbias.nsg13_lv_nmos[vds] - @n.xdut.xcore.xnbias.nsg13_lv_nmos[vdss]
let replica_error = v(xdut.r) - v(vctrl)
let up_drain_error = v(xdut.xcore.up_drain) - v(xdut.xcore.rep_p)
let dn_drain_error = v(xdut.xcore.dn_drain) - v(xdut.xcore.rep_n)
let inet = i(Vctrl)
print margin_up1 margin_up2 margin_up3 margin_up4 margin_dn1 margin_dn2 margin_dn3 margin_dn4 margin_rep_p margin_rep_n margin_diode > core_op_both.txt
print replica_error up_drain_error dn_drain_error inet v(xdut.vbp) v(xdut.vbn) v(xdut.xbias.start) >> core_op_both.txt

alter Vdn_in dc=0
op
let iup = i(Vctrl)
print iup > core_op_up.txt

alter Vup_in dc=0
alter Vdn_in dc=$high
op
let idn = -i(Vctrl)
print idn > core_op_dn.txt
.endc
.end
