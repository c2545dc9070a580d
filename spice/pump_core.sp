.subckt pump_core up dn ibias vbn vbp r dump vctrl vdd vss

* UP DRIVER
* Each input is squared by two inverters, then split into an inverter and an
* always-on TG, and a last pair of equal inverters makes up_true and up_bar.
* The TG is kept small, so up_bar lags up_true by about 24 ps at tt. The lag
* sets the offset of PMOS-only and NMOS-only steering against each other, by
* about 10 ps at the ss corners when the split_n inverter goes from 3/6 to
* 4/8 um, so that inverter trims it.
XNup1 up_inv up vss vss sg13_lv_nmos w=3u l=0.13u   ; about 12 fF on the PFD output
XPup1 up_inv up vdd vdd sg13_lv_pmos w=6u l=0.13u
XNup2 up_buf up_inv vss vss sg13_lv_nmos w=6u l=0.13u   ; drives the split stage and the TG
XPup2 up_buf up_inv vdd vdd sg13_lv_pmos w=12u l=0.13u
XNup3 up_split_n up_buf vss vss sg13_lv_nmos w=3.5u l=0.13u   ; trims the lag
XPup3 up_split_n up_buf vdd vdd sg13_lv_pmos w=7u l=0.13u
XNup4 up_buf vdd up_split_p vss sg13_lv_nmos w=1.4u l=0.13u   ; sets the up_bar lag
XPup4 up_buf vss up_split_p vdd sg13_lv_pmos w=2.8u l=0.13u
XNup5 up_true up_split_n vss vss sg13_lv_nmos w=8u l=0.13u   ; 8 um of switch gates per line
XPup5 up_true up_split_n vdd vdd sg13_lv_pmos w=16u l=0.13u
XNup6 up_bar up_split_p vss vss sg13_lv_nmos w=8u l=0.13u
XPup6 up_bar up_split_p vdd vdd sg13_lv_pmos w=16u l=0.13u

* DN DRIVER
XNdn1 dn_inv dn vss vss sg13_lv_nmos w=3u l=0.13u   ; as the UP driver
XPdn1 dn_inv dn vdd vdd sg13_lv_pmos w=6u l=0.13u
XNdn2 dn_buf dn_inv vss vss sg13_lv_nmos w=6u l=0.13u
XPdn2 dn_buf dn_inv vdd vdd sg13_lv_pmos w=12u l=0.13u
XNdn3 dn_split_n dn_buf vss vss sg13_lv_nmos w=3.5u l=0.13u
XPdn3 dn_split_n dn_buf vdd vdd sg13_lv_pmos w=7u l=0.13u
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
* UP steers with PMOS alone and DN with NMOS alone. The UP drain sits above
* vctrl by the switch drop, so a larger drop raises the switch's own Vsg, and
* the same holds for the DN drain below vctrl and its NMOS. A TG has a dead
* band at 1.08 V in the ss corners, and its halves hand over from one to the
* other at a different vctrl on the two sides, which moved the static offset
* by up to 20 ps between neighbouring held levels.
XPupv1 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u   ; unit switch, small for low channel charge
XPupv2 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XPupv3 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XPupv4 up_drain up_bar vctrl vdd sg13_lv_pmos w=2u l=0.13u
XPupd1 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u   ; same unit as the vctrl switch, so the drain sees one load in both states
XPupd2 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u
XPupd3 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u
XPupd4 up_drain up_true dump vdd sg13_lv_pmos w=2u l=0.13u

* UP COMPENSATION
* Each device is driven from the input of the inverter that drives its own
* switch, so it cancels that switch's feed-through on the same edge despite
* the up_bar lag.
XPupc1 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u   ; half width, drain and source on vctrl
XPupc2 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XPupc3 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u
XPupc4 vctrl up_split_p vctrl vdd sg13_lv_pmos w=1u l=0.13u

* DN SOURCE
XNsrc1 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2   ; unit of 10 uA, Vdsat 235 mV at ss_hot, sigma 0.63% against the replica
XNsrc2 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc3 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2
XNsrc4 dn_drain vbn vss vss sg13_lv_nmos w=10u l=5u ng=2

* DN STEERING
XNdnv1 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u   ; as the UP vctrl switch
XNdnv2 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XNdnv3 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XNdnv4 dn_drain dn_true vctrl vss sg13_lv_nmos w=1u l=0.13u
XNdnd1 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u   ; as the UP dump switch
XNdnd2 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u
XNdnd3 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u
XNdnd4 dn_drain dn_bar dump vss sg13_lv_nmos w=1u l=0.13u

* DN COMPENSATION
XNdnc1 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u   ; half width, as the UP compensation
XNdnc2 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XNdnc3 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u
XNdnc4 vctrl dn_split_n vctrl vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT DIODE
XNbias ibias ibias vss vss sg13_lv_nmos w=10u l=5u ng=2   ; input diode, one NMOS unit

* REPLICA
XPrep rep_p vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2   ; one PMOS unit
XPrepsw_p rep_p vss r vdd sg13_lv_pmos w=2u l=0.13u   ; always-on copy of one unit switch
XNrepsw_n rep_n vdd r vss sg13_lv_nmos w=1u l=0.13u
XNrep rep_n vbn vss vss sg13_lv_nmos w=10u l=5u ng=2   ; one NMOS unit
.ends
