.subckt charge_pump up dn en ibias vctrl c1 vdd vss
Xcore up dn ibias vbn vbp r dump vctrl vdd vss pump_core
Xbias en ibias vbn vbp r dump vctrl c1 vdd vss pump_bias

* WIRE LOADS BETWEEN CORE AND BIAS
Xw_vctrl vctrl vss cparasitic c=5f
Xw_dump dump vss cparasitic c=5f
Xw_vbp vbp vss cparasitic c=5f
Xw_vbn vbn vss cparasitic c=5f
Xw_ibias ibias vss cparasitic c=2f
Xw_r r vss cparasitic c=2f
Xw_c1 c1 vss cparasitic c=5f
.ends
