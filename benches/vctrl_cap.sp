Shunt capacitance that hibpump presents at vctrl
.include spice/hibpump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* CLOCKS
* Both clocks rest low, so the PFD holds UP and DN low.
Xbuf_ref ref 0 bench 0 sg13g2_buf_2
Xbuf_fb fb 0 bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
* No VCO load: vctrl is driven by the test source alone.
Xdut vdd 0 ref fb en ibias vctrl hibpump
Vtest vctrl 0 dc 0.55 ac 1

* SERIES BRANCH
* A filter copy driven at c1 with its vctrl end held reads 1/R of this corner.
Xcopy copy copy_c1 0 loop_filter
Vcopy copy 0 dc 0.55 ac 0
Vcopy_c1 copy_c1 0 dc 0.55 ac 1

.nodeset v(xdut.up)=0 v(xdut.dn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
print v(xdut.up) v(xdut.dn) v(vdd) > vctrl_cap_op.txt
ac lin 16 5meg 20meg
let total_re = real(-i(Vtest))
let total_im = imag(-i(Vtest))
let c1_re = real(v(xdut.c1))
let c1_im = imag(v(xdut.c1))
let conductance_re = real(i(Vcopy))
let conductance_im = imag(i(Vcopy))
wrdata vctrl_cap.dat total_re total_im c1_re c1_im conductance_re conductance_im
.endc
.end
