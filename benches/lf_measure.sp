loop_filter pump current measurement against a known current
.param period={1/48e6}

* KNOWN PUMP
* 40 fC per period, 20 periods up from the edge at 5 ns, then 20 down
Iup_plain 0 plain pulse(0 40u 5n 10p 10p 990p {period} 20)
Idn_plain plain 0 pulse(0 40u {5n + 20*period} 10p 10p 990p {period} 20)
Xplain plain plain_c1 0 loop_filter
XMvco_plain 0 plain 0 0 sg13_lv_nmos w=4u l=1u
Xw_plain plain 0 cparasitic c=20f

* KNOWN PUMP AFTER A POWER-UP PULSE
Ikick 0 kicked pulse(0 40u 0 10p 10p 19.99n 1 1)
Iup_kicked 0 kicked pulse(0 40u 5n 10p 10p 990p {period} 20)
Idn_kicked kicked 0 pulse(0 40u {5n + 20*period} 10p 10p 990p {period} 20)
Xkicked kicked kicked_c1 0 loop_filter
XMvco_kicked 0 kicked 0 0 sg13_lv_nmos w=4u l=1u
Xw_kicked kicked 0 cparasitic c=20f

* CALIBRATION COPY
Ical 0 cal pulse(0 100u 1n 10p 10p 990p 1 1)
Xcal cal cal_c1 0 loop_filter

.ic v(plain)=0.55 v(plain_c1)=0.55 v(kicked)=0.55 v(kicked_c1)=0.55 v(cal)=0.55 v(cal_c1)=0.55

.control
set num_threads=1
save v(plain) v(plain_c1) v(kicked) v(kicked_c1) v(cal) v(cal_c1)
tran 100p 840n
let plain = v(plain)
let plain_c1 = v(plain_c1)
let kicked = v(kicked)
let kicked_c1 = v(kicked_c1)
let cal = v(cal)
let cal_c1 = v(cal_c1)
set wr_singlescale
set wr_vecnames
wrdata lf_measure.dat plain plain_c1 kicked kicked_c1 cal cal_c1
.endc
.end
