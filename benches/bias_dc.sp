DC error of the pump_bias replica loop, R less C1 over the control range
.include spice/pump_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CORE LOAD
* The replica units, their always-on switch copies and the input diode are
* copied from spice/pump_core.sp with their sizes. The four UP and four DN
* units load vbp and vbn with their gates too, with their drains held at
* vctrl, so the transient below sees the core's gate capacitance.
.subckt core_load ibias vbn vbp r vctrl vdd vss
XNbias ibias ibias vss vss sg13_lv_nmos w=10u l=5u ng=2
XPrep rep_p vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPrepsw_p rep_p vss r vdd sg13_lv_pmos w=2u l=0.13u
XNrepsw_n rep_n vdd r vss sg13_lv_nmos w=1u l=0.13u
XNrep rep_n vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XPsrc1 vctrl vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPsrc2 vctrl vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPsrc3 vctrl vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPsrc4 vctrl vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XNsrc1 vctrl vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc2 vctrl vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc3 vctrl vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc4 vctrl vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
.ends

* SUPPLIES
* The transients start with every node at 0 V (uic) and the supply ramping,
* so the loop there settles from power-up and not from the sweep's point.
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CONTROL NODES
* vctrl and C1 are one held node, and dump is held at it through an ammeter.
Vhold vctrl 0 0.55
Vc1 vctrl c1 0
Vdump vctrl dump 0

Xdut en ibias vbn vbp r dump vctrl c1 vdd 0 pump_bias
Xload ibias vbn vbp r vctrl vdd 0 core_load

.control
set num_threads=1
save v(r) v(c1)

* R less C1 over the control range
dc Vhold 0.35 0.75 0.01
let error = 1000 * (v(r) - v(c1))
let worst = error[0]
let point = 0
while point < length(error)
  if abs(error[point]) > abs(worst)
    let worst = error[point]
  end
  let point = point + 1
end
let sweep_low_mv = error[0]
let sweep_high_mv = error[length(error) - 1]

* Settling at both ends from a supply ramp. A DC sweep can land on a false
* operating point, so the ends of these runs count in the worst error too.
alter Vhold dc=0.35
tran 10n 6u uic
let error = 1000 * (v(r) - v(c1))
meas tran low_end_mv avg error from=5.5u to=6u
meas tran low_drift_mv avg error from=4.5u to=5u
alter Vhold dc=0.75
tran 10n 6u uic
let error = 1000 * (v(r) - v(c1))
meas tran high_end_mv avg error from=5.5u to=6u
meas tran high_drift_mv avg error from=4.5u to=5u

let worst = dc1.worst
if abs(tran1.low_end_mv) > abs(worst)
  let worst = tran1.low_end_mv
end
if abs(high_end_mv) > abs(worst)
  let worst = high_end_mv
end
let sweep_low_mv = dc1.sweep_low_mv
let sweep_high_mv = dc1.sweep_high_mv
print sweep_low_mv sweep_high_mv
let offset_mv = worst
print offset_mv
.endc
.end
