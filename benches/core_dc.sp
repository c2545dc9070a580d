UP/DN current mismatch of the drawn pump core with an exact replica loop

* SUPPLIES
Vdd vdd 0 {vdd}
Vup up 0 {vdd}
Vdn dn 0 {vdd}

* BIAS
* vbn is ibias at DC, as pump_bias filters it through a resistor.
Ibias vdd ibias 10u

* REPLICA LOOP
* R is held at vctrl through an ammeter. A bench loop moves vbp until no
* current flows into R, so the replica PMOS carries the replica NMOS's 10 uA.
* vbp is clamped to the rails, because unbounded it found a false solution
* at thousands of volts, where gate current feeds R.
Vctrl hold 0 0.55
Vout hold vctrl 0
Vr hold r 0
Edump dump 0 hold 0 1
Bvbp vbp 0 v = max(0, min(v(vdd), v(vdd) - 0.45 - 1e7 * i(Vr)))

Xdut up dn ibias ibias vbp r dump vctrl vdd 0 pump_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* currents out of the core into vctrl and into R, both switches on
dc Vctrl 0.35 0.75 0.01
let inet = -i(Vout)
let ir = -i(Vr)

* DN alone: the UP current goes to the held dump node
alter Vup dc=0
dc Vctrl 0.35 0.75 0.01
let idn = i(Vout)
let inet = dc1.inet
let ir = dc1.ir
wrdata core_dc.dat inet ir idn
.endc
.end
