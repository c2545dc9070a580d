.subckt loop_filter vctrl c1 vss

* SERIES BRANCH
XR1 vctrl c1 vss rppd w=1u l=38.65u b=0 $ 10 kOhm at 260 Ohm/sq, 1 um wide against width error
* A MIM device is limited to 5625 um2 (8.4 pF), so C1 is four 5 pF plates in a 2 x 2 array.
XC1a c1 vss cap_cmim w=57.68u l=57.68u $ 5 pF
XC1b c1 vss cap_cmim w=57.68u l=57.68u $ 5 pF
XC1c c1 vss cap_cmim w=57.68u l=57.68u $ 5 pF
XC1d c1 vss cap_cmim w=57.68u l=57.68u $ 5 pF

* SHUNT
XC2 vctrl vss cap_cmim w=34.85u l=34.85u $ 1.82 pF, the pump adds about 0.18 pF at vctrl
.ends
