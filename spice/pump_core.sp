.include ota.sp
.subckt pump_core up dn ibias vctrl vdd vss

* UP DRIVER
* Each input is squared by two inverters, then split into an inverter and an
* always-on TG, and a last pair of equal inverters makes up_true and up_bar.
* The TG is kept small, so up_bar lags up_true by about 24 ps at tt and the
* vctrl and dump paths overlap at both edges. Aligned edges left 3.4 fC per
* cycle at zero phase error at ff_hot against -0.2 fC at ss_hot.
XNup1 up_inv up vss vss sg13_lv_nmos w=3u l=0.13u   ; about 12 fF on the PFD output
XPup1 up_inv up vdd vdd sg13_lv_pmos w=6u l=0.13u
XNup2 up_buf up_inv vss vss sg13_lv_nmos w=6u l=0.13u   ; drives the split stage and the TG
XPup2 up_buf up_inv vdd vdd sg13_lv_pmos w=12u l=0.13u
XNup3 up_split_n up_buf vss vss sg13_lv_nmos w=3u l=0.13u
XPup3 up_split_n up_buf vdd vdd sg13_lv_pmos w=6u l=0.13u
XNup4 up_buf vdd up_split_p vss sg13_lv_nmos w=1.4u l=0.13u   ; sets the up_bar lag
XPup4 up_buf vss up_split_p vdd sg13_lv_pmos w=2.8u l=0.13u
XNup5 up_true up_split_n vss vss sg13_lv_nmos w=8u l=0.13u   ; about 30 fF of switch gates per line
XPup5 up_true up_split_n vdd vdd sg13_lv_pmos w=16u l=0.13u
XNup6 up_bar up_split_p vss vss sg13_lv_nmos w=8u l=0.13u
XPup6 up_bar up_split_p vdd vdd sg13_lv_pmos w=16u l=0.13u

* DN DRIVER
XNdn1 dn_inv dn vss vss sg13_lv_nmos w=3u l=0.13u   ; as the UP driver
XPdn1 dn_inv dn vdd vdd sg13_lv_pmos w=6u l=0.13u
XNdn2 dn_buf dn_inv vss vss sg13_lv_nmos w=6u l=0.13u
XPdn2 dn_buf dn_inv vdd vdd sg13_lv_pmos w=12u l=0.13u
XNdn3 dn_split_n dn_buf vss vss sg13_lv_nmos w=3u l=0.13u
XPdn3 dn_split_n dn_buf vdd vdd sg13_lv_pmos w=6u l=0.13u
XNdn4 dn_buf vdd dn_split_p vss sg13_lv_nmos w=1.4u l=0.13u
XPdn4 dn_buf vss dn_split_p vdd sg13_lv_pmos w=2.8u l=0.13u
XNdn5 dn_true dn_split_n vss vss sg13_lv_nmos w=8u l=0.13u
XPdn5 dn_true dn_split_n vdd vdd sg13_lv_pmos w=16u l=0.13u
XNdn6 dn_bar dn_split_p vss vss sg13_lv_nmos w=8u l=0.13u
XPdn6 dn_bar dn_split_p vdd vdd sg13_lv_pmos w=16u l=0.13u

* UP SOURCE
XPsrc1 up_drain vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2   ; unit of 10 uA, Vdsat 215 mV at ss_hot, sigma 0.45% against the replica
XPsrc2 up_drain vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPsrc3 up_drain vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XPsrc4 up_drain vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* UP STEERING
XNupv1 up_drain up_true vctrl vss sg13_lv_nmos w=1u l=0.13u   ; unit switch, small for low channel charge, under 45 mV at 0.75 V
XPupv1 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNupv2 up_drain up_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPupv2 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNupv3 up_drain up_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPupv3 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNupv4 up_drain up_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPupv4 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNupd1 up_drain up_bar dump vss sg13_lv_nmos w=1u l=0.13u   ; same unit as the vctrl switch, so the drain sees one load in both states
XPupd1 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNupd2 up_drain up_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPupd2 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNupd3 up_drain up_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPupd3 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNupd4 up_drain up_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPupd4 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u

* UP COMPENSATION
* Each device is driven from the input of the inverter that drives its own
* switch, so it cancels that switch's feed-through on the same edge despite
* the up_bar lag.
XNupc1 vctrl up_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u   ; half width, drain and source on vctrl
XPupc1 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNupc2 vctrl up_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPupc2 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNupc3 vctrl up_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPupc3 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNupc4 vctrl up_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPupc4 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u

* DN SOURCE
XNsrc1 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2   ; unit of 10 uA, Vdsat 235 mV at ss_hot, sigma 0.63% against the replica
XNsrc2 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc3 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc4 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2

* DN STEERING
XNdnv1 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u   ; under 45 mV at 0.35 V
XPdnv1 dn_drain dn_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNdnv2 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPdnv2 dn_drain dn_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNdnv3 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPdnv3 dn_drain dn_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNdnv4 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XPdnv4 dn_drain dn_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XNdnd1 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u   ; as the UP dump switch
XPdnd1 dn_drain dn_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNdnd2 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPdnd2 dn_drain dn_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNdnd3 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPdnd3 dn_drain dn_true dump vdd sg13_lv_pmos w=2u l=0.13u
XNdnd4 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u
XPdnd4 dn_drain dn_true dump vdd sg13_lv_pmos w=2u l=0.13u

* DN COMPENSATION
XNdnc1 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u   ; half width, as the UP compensation
XPdnc1 vctrl dn_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNdnc2 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPdnc2 vctrl dn_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNdnc3 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPdnc3 vctrl dn_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XNdnc4 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XPdnc4 vctrl dn_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u

* INPUT DIODE
XNbias ibias ibias vss vss sg13_lv_nmos w=10u l=5u ng=2   ; input diode, one NMOS unit
XRbias ibias vbn vss rppd w=0.5u l=10u b=0   ; 5 kOhm, filters vbn with XCbn
XCbn vbn vss cap_cmim w=30u l=30u   ; 1.35 pF decoupling

* REPLICA
XPrep rep_p vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2   ; one PMOS unit
XNrepsw_p rep_p vdd r vss sg13_lv_nmos w=1u l=0.13u   ; always-on copy of one unit switch
XPrepsw_p rep_p vss r vdd sg13_lv_pmos w=2u l=0.13u
XNrepsw_n rep_n vdd r vss sg13_lv_nmos w=1u l=0.13u
XPrepsw_n rep_n vss r vdd sg13_lv_pmos w=2u l=0.13u
XNrep rep_n vbn vss vss sg13_lv_nmos w=10u l=5u ng=2   ; one NMOS unit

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
Xw_up_inv up_inv vss cparasitic c=2f
Xw_up_buf up_buf vss cparasitic c=2f
Xw_up_split_n up_split_n vss cparasitic c=2f
Xw_up_split_p up_split_p vss cparasitic c=2f
Xw_up_bar up_bar vss cparasitic c=5f
Xw_up_true up_true vss cparasitic c=5f
Xw_dn_inv dn_inv vss cparasitic c=2f
Xw_dn_buf dn_buf vss cparasitic c=2f
Xw_dn_split_n dn_split_n vss cparasitic c=2f
Xw_dn_split_p dn_split_p vss cparasitic c=2f
Xw_dn_bar dn_bar vss cparasitic c=5f
Xw_dn_true dn_true vss cparasitic c=5f
Xw_up_drain up_drain vss cparasitic c=5f
Xw_dn_drain dn_drain vss cparasitic c=5f
Xw_vctrl vctrl vss cparasitic c=5f
Xw_dump dump vss cparasitic c=5f
Xw_vbp vbp vss cparasitic c=5f
Xw_vbn vbn vss cparasitic c=5f
Xw_ibias ibias vss cparasitic c=2f
Xw_rep_p rep_p vss cparasitic c=2f
Xw_rep_n rep_n vss cparasitic c=2f
Xw_r r vss cparasitic c=2f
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
