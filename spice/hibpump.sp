.include charge_pump.sp
.subckt hibpump vdd vss ref fb en ibias vctrl
Xpfd ref fb en up dn vdd vss pfd
Xpump up dn en ibias vctrl c1 vdd vss charge_pump
Xfilter vctrl c1 vss loop_filter

* WIRE LOADS BETWEEN BLOCKS
Xwire_ref ref vss cparasitic c=5f
Xwire_fb fb vss cparasitic c=5f
Xwire_en en vss cparasitic c=10f
Xwire_up up vss cparasitic c=4f
Xwire_dn dn vss cparasitic c=4f
Xwire_ibias ibias vss cparasitic c=10f
Xwire_vctrl vctrl vss cparasitic c=10f
.ends
