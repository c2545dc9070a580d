Time constant of the loop filter from its impedance at vctrl

* FILTER
* A 1 A AC current into vctrl, so v(vctrl) reads the impedance. The inductor
* holds vctrl at 0.55 V for the operating point and is open above 1 kHz.
Vhold hold 0 0.55
Lhold hold vctrl 1meg
Iac 0 vctrl dc 0 ac 1
Xdut vctrl c1 0 loop_filter

* KNOWN NETWORK
* Ideal parts of other values than the filter's: tau = 12 kOhm x 15 pF = 180 ns
Lknown hold known 1meg
Iknown 0 known dc 0 ac 1
Rknown known known_c1 12k
Cknown_c1 known_c1 0 15p
Cknown_c2 known 0 2.5p

.control
set num_threads=1
ac dec 10 1k 10g

* The admittance is Y = jwC2 + jwC1 / (1 + jw tau). C2 comes from 1 GHz,
* where the series branch adds C1 / (w tau)^2, about 13 aF. Then at 100 kHz,
* an eighth of the zero, tau = G / (w (B - w C2)) exactly, and an error in C2
* moves tau by only that error over C1.
meas ac z_re find vr(vctrl) at=100k
meas ac z_im find vi(vctrl) at=100k
meas ac z_hf_re find vr(vctrl) at=1g
meas ac z_hf_im find vi(vctrl) at=1g
meas ac known_re find vr(known) at=100k
meas ac known_im find vi(known) at=100k
meas ac known_hf_re find vr(known) at=1g
meas ac known_hf_im find vi(known) at=1g

let w = 2 * pi * 100e3
let w_hf = 2 * pi * 1e9

* FILTER
let c2 = -z_hf_im / (z_hf_re^2 + z_hf_im^2) / w_hf
let g = z_re / (z_re^2 + z_im^2)
let b = -z_im / (z_re^2 + z_im^2) - w * c2
let tau = g / (w * b)
let c1 = b * (1 + (w * tau)^2) / w
let tau_ns = 1e9 * tau
let c1_pf = 1e12 * c1
let c2_pf = 1e12 * c2
let r_kohm = 1e-3 * tau / c1

* KNOWN NETWORK
let known_c2 = -known_hf_im / (known_hf_re^2 + known_hf_im^2) / w_hf
let known_g = known_re / (known_re^2 + known_im^2)
let known_b = -known_im / (known_re^2 + known_im^2) - w * known_c2
let known_tau_ns = 1e9 * known_g / (w * known_b)

* The figure is printed only if the known network reads 180 ns within 0.5%.
print known_tau_ns c1_pf c2_pf r_kohm
if abs(known_tau_ns / 180 - 1) < 0.005
  print tau_ns
else
  echo "known network read $&known_tau_ns ns against 180 ns"
end
.endc
.end
