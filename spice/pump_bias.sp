.include ota.sp
.subckt pump_bias ibias vbn vbp r dump vctrl vdd vss

* VBN FILTER
XRbias ibias vbn vss rppd w=0.5u l=10u b=0   ; 5 kOhm, filters vbn with XCbn
XCbn vbn vss cap_cmim w=30u l=30u   ; 1.35 pF decoupling

* REPLICA LOOP
* The ota drives vbp until R equals vctrl, so each source sees the same Vds
* as its replica. A series resistor at each ota output lets a bench inject
* a loop-gain test signal without a probe source.
Xrep_ota r vctrl rep_out rep_ntail rep_ptail vcn vdd vss ota
XNrep_tail rep_ntail ota_vbn vss vss sg13_lv_nmos w=2u l=5u   ; 2 uA per pair sets the loop bandwidth
XPrep_tail rep_ptail vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XRrep rep_out vbp vss rppd w=0.5u l=4u b=0   ; 2 kOhm, carries the loop-gain injection
XCbp vbp vdd cap_cmim w=20u l=20u   ; 0.6 pF decoupling
XCcomp vbp comp cap_cmim w=40u l=40u   ; 2.4 pF Miller capacitor around the replica PMOS
XRcomp comp r vss rppd w=0.5u l=45u b=0   ; 23 kOhm, its zero cancels the vbp pole

* DUMP BUFFER
Xdump_ota vctrl dump dump_out dump_ntail dump_ptail vcn vdd vss ota
XNdump_tail1 dump_ntail ota_vbn vss vss sg13_lv_nmos w=2u l=5u   ; 6 uA per pair for slewing after long pulses
XNdump_tail2 dump_ntail ota_vbn vss vss sg13_lv_nmos w=2u l=5u
XNdump_tail3 dump_ntail ota_vbn vss vss sg13_lv_nmos w=2u l=5u
XPdump_tail1 dump_ptail vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XPdump_tail2 dump_ptail vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XPdump_tail3 dump_ptail vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XRdump dump_out dump vss rppd w=0.5u l=4u b=0   ; 2 kOhm, carries the loop-gain injection
XCdump dump vss cap_cmim w=50u l=50u   ; 3.75 pF holds dump during pulses

* OTA BIAS
* The ota tails hang on their own NMOS diode, so their drain swings do not
* reach vbn.
XNbpt vbpt vbn vss vss sg13_lv_nmos w=2u l=5u   ; 2 uA for the ota bias
XPbpt vbpt vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XPbno ota_vbn vbpt vdd vdd sg13_lv_pmos w=4u l=2u   ; 2 uA into the ota tail diode, a copy of XPbpt
XNbno ota_vbn ota_vbn vss vss sg13_lv_nmos w=2u l=5u
XPcn vcn vbpt vdd vdd sg13_lv_pmos w=4u l=2u
XNcn vcn vcn vss vss sg13_lv_nmos w=1u l=4u   ; cascode gate, about 150 mV above the mirror Vgs

* START-UP
* With vctrl near 0 V the replica loop may ask for no UP current at all, and
* an ota offset of the wrong sign then holds vbp at vdd. XPsense copies a
* quarter of an UP unit against 1 uA. Once the UP current falls below about
* 40% of its nominal value, start goes low and XPstart pulls vbp down. In
* normal operation the loop keeps the UP current at 100%, so XPstart is off
* over the whole control range.
XPsense start vbp vdd vdd sg13_lv_pmos w=4u l=2u   ; quarter unit, 2.5 uA in normal operation
XNsense start ota_vbn vss vss sg13_lv_nmos w=1u l=5u   ; 1 uA, trips below 40% of the UP current
XPstart vbp start vss vdd sg13_lv_pmos w=1u l=0.5u   ; pulls vbp down only while XPsense is starved

* WIRE LOADS
Xw_rep_out rep_out vss cparasitic c=2f
Xw_dump_out dump_out vss cparasitic c=2f
Xw_comp comp vss cparasitic c=2f
Xw_vbpt vbpt vss cparasitic c=2f
Xw_vcn vcn vss cparasitic c=2f
Xw_ota_vbn ota_vbn vss cparasitic c=2f
Xw_rep_ntail rep_ntail vss cparasitic c=2f
Xw_rep_ptail rep_ptail vss cparasitic c=2f
Xw_dump_ntail dump_ntail vss cparasitic c=2f
Xw_dump_ptail dump_ptail vss cparasitic c=2f
Xw_start start vss cparasitic c=2f
.ends
