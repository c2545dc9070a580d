.include ota.sp
.subckt pump_bias en ibias vbn vbp r dump vctrl c1 vdd vss

* VBN FILTER
XRbias ibias vbn vss rppd w=0.5u l=10u b=0   ; 5 kOhm, filters vbn with XCbn
XCbn vbn vss cap_cmim w=30u l=30u   ; 1.35 pF decoupling

* REPLICA LOOP
* The ota drives vbp until R equals the filter's C1 node. C1 equals vctrl at
* lock and moves at most 2 mV/ns, so the loop never has to follow a pump
* pulse. R is tied to C1 through XRfollow and XCfollow, so when C1 moves the
* charge for R comes from C1, and XCbp keeps vbp and the UP current quiet
* meanwhile. A Miller capacitor at R left the UP current 6% high some
* periods after a 15 ns pulse. XCfollow blocks the ota offset, which would
* otherwise flow into C1 as a static current. A series resistor at the ota
* output lets a bench inject a loop-gain test signal without a probe source.
Xrep_ota r c1 rep_out rep_ntail rep_ptail rep_vcn vdd vss ota
XNrep_tail rep_ntail rep_vbn vss vss sg13_lv_nmos w=1u l=5u   ; 1 uA per pair
XPrep_tail rep_ptail rep_vbp vdd vdd sg13_lv_pmos w=2u l=2u
XRrep rep_out vbp vss rppd w=0.5u l=4u b=0   ; 2 kOhm, carries the loop-gain injection
XCbp vbp vdd cap_cmim w=37u l=37u   ; 2 pF, dominant pole, small enough for the ota to slew it at pump-up
XRfollow r follow vss rppd w=0.5u l=50u b=0   ; 25 kOhm, low so the pole at R sits far above unity gain
XCfollow follow c1 cap_cmim w=58u l=58u   ; 5 pF, its zero at 1.3 MHz sits below unity gain at every corner

* REPLICA OTA BIAS
* Legs of 2 uA. With legs of 1 uA the bias took about 40 ns longer to start
* after power-down, and the wake at ss_cold rose from 395 to 432 ns.
XNrep_bp rep_bp_leg vbn vss vss sg13_lv_nmos w=2u l=5u   ; 2 uA
XPrep_bp rep_vbp rep_vbp vdd vdd sg13_lv_pmos w=4u l=2u
XPrep_bn rep_vbn rep_vbp vdd vdd sg13_lv_pmos w=4u l=2u   ; 2 uA into the tail diode
XNrep_bn rep_vbn rep_vbn vss vss sg13_lv_nmos w=2u l=5u
XPrep_cn rep_vcn rep_vbp vdd vdd sg13_lv_pmos w=4u l=2u
XNrep_cn rep_vcn rep_vcn vss vss sg13_lv_nmos w=1u l=4u   ; cascode gate, about 150 mV above the mirror Vgs

* DUMP BUFFER
* The ota drives the gate of the NMOS sink, and a 20th of the sink current,
* mirrored into dump_src, is taken out of I_B. The PMOS source carries about
* 107 times what is left in XPdump_diode, so it turns up steeply as the sink
* turns down (up to k I_B, about 300 uA) and turns off as the sink passes
* n I_B. Both halves rest at about 50 uA (tt). A long sinking pulse used to
* leave dump_src at vdd, and the source then took 20 ns to come back while
* vctrl relaxed after a 15 ns pulse (core_step 8% at tt), so a clamp holds
* dump_src at the level of a few uA in the source. The loop-gain injection
* sits at the ota input, because a break at the ota output would leave the
* Miller capacitor closing a positive loop around the ota.
XRdump dump dump_sense vss rppd w=0.5u l=4u b=0   ; 2 kOhm, carries the loop-gain injection
Xdump_ota dump_sense vctrl dump_out dump_ntail dump_ptail dump_vcn vdd vss ota
XNdump_tail dump_ntail dump_vbn vss vss sg13_lv_nmos w=2u l=5u   ; 2 uA per pair
XPdump_tail dump_ptail dump_vbp vdd vdd sg13_lv_pmos w=4u l=2u   ; 2 uA per pair, with XNdump_tail
XNdump_sink dump dump_out vss vss sg13_lv_nmos w=20u l=0.5u ng=10   ; wide, so it stays in weak inversion up to about 100 uA
XNdump_copy dump_copy dump_out vss vss sg13_lv_nmos w=1u l=0.5u   ; n = 20 by width, about 20 with its higher drain voltage
XPcopy_diode dump_copy dump_copy vdd vdd sg13_lv_pmos w=1u l=0.5u   ; same size as the mirror, so the copy is taken one to one
XPcopy_mirror dump_src dump_copy vdd vdd sg13_lv_pmos w=1u l=0.5u
XPdump_diode dump_src dump_src vdd vdd sg13_lv_pmos w=0.15u l=0.25u   ; 0.5 uA at rest
XPdump_source dump dump_src vdd vdd sg13_lv_pmos w=16u l=0.25u ng=8   ; k = 107, short for a small gate
XCdump_comp dump_comp dump cap_cmim w=26u l=26u   ; 1 pF Miller capacitor, bottom plate on dump, the low-impedance side
XRdump_comp dump_comp dump_out vss rppd w=0.5u l=10u b=0   ; 5 kOhm
XCdump dump vss cap_cmim w=61u l=61u   ; 5.5 pF holds dump at the switching edges and through the first ns of a long pulse

* SOURCE CLAMP
* XPclamp_top sets clamp_a where the source would carry a few uA, and
* XPclamp conducts once dump_src rises past it. At rest it carries about
* 10 nA.
XPclamp_top clamp_a clamp_a vdd vdd sg13_lv_pmos w=1u l=0.25u   ; sets clamp_a near the gate level of a few uA in the source
XPclamp_low clamp_g clamp_g clamp_a vdd sg13_lv_pmos w=0.5u l=0.25u
XNclamp_ref clamp_leg vbn vss vss sg13_lv_nmos w=0.25u l=5u   ; 0.25 uA
XPclamp dump_src clamp_g vss vdd sg13_lv_pmos w=2u l=0.25u   ; conducts only once dump_src rises past clamp_g

* DUMP BUFFER BIAS
XNdump_ref dump_ref_leg vbn vss vss sg13_lv_nmos w=3u l=5u   ; I_B, 3 uA, sets the rest current with n
XNdump_bp dump_bp_leg vbn vss vss sg13_lv_nmos w=0.5u l=5u   ; 0.5 uA
XPdump_bp dump_vbp dump_vbp vdd vdd sg13_lv_pmos w=1u l=2u   ; 0.5 uA legs, one line for the dump ota
XPdump_bn dump_vbn dump_vbp vdd vdd sg13_lv_pmos w=1u l=2u
XNdump_bn dump_vbn dump_vbn vss vss sg13_lv_nmos w=0.5u l=5u
XPdump_cn dump_vcn dump_vbp vdd vdd sg13_lv_pmos w=1u l=2u
XNdump_cn dump_vcn dump_vcn vss vss sg13_lv_nmos w=0.25u l=4u   ; cascode gate, as XNrep_cn at a quarter of its current

* START-UP
* With C1 near 0 V the replica loop asks for almost no UP current, and an ota
* offset of the wrong sign then holds vbp at vdd. This lasts through most of
* the pump-up from a discharged filter, because C1 trails vctrl by the drop
* across the filter resistor. XPsense copies a quarter of an UP unit against
* 0.74 uA. Once the UP current falls below about 30% of its nominal value,
* start goes low and XPstart pulls vbp down. In normal operation the loop
* keeps the UP current at 100%, so XPstart is off over the whole control
* range. A trip at a third left 3.9 nA in XPstart as vctrl passed 0.3 V at
* ff_hot with wcs passives.
XPsense start vbp vdd vdd sg13_lv_pmos w=4u l=2u   ; quarter unit, 2.5 uA in normal operation
XNsense start rep_vbn vss vss sg13_lv_nmos w=1u l=6.5u   ; 0.74 uA, trips below about 30% of the UP current
XPstart vbp start vss vdd sg13_lv_pmos w=10u l=0.5u   ; pulls vbp down only while XPsense is starved, wide enough to beat the ota

* POWER-DOWN
* Every device of this section acts only while en is low. vbn is never cut,
* so the bench current keeps it at its level and the bias restarts at once.
XPsleep sleep en vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; sleep is en inverted
XNsleep sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum inverter, it drives only clamp gates

* Mirror legs on vbn, cut in their drains
XNcut_rep_bp rep_vbp en rep_bp_leg vss sg13_lv_nmos w=2u l=0.13u   ; short series switch, a few mV at 2 uA
XNcut_dump_bp dump_vbp en dump_bp_leg vss sg13_lv_nmos w=1u l=0.13u
XNcut_dump_ref dump_src en dump_ref_leg vss sg13_lv_nmos w=1u l=0.13u   ; 3 uA
XNcut_clamp_ref clamp_g en clamp_leg vss sg13_lv_nmos w=0.5u l=0.13u

* PMOS gates pulled to vdd
XPoff_vbp vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; every UP source and the replica
XPoff_rep_vbp rep_vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPoff_dump_vbp dump_vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPoff_dump_src dump_src en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; dump output stage source
XPoff_clamp_g clamp_g en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; keeps XPclamp off while dump_src is pulled to vdd
XPoff_start start en vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds XPstart off against XPoff_vbp

* NMOS gates pulled to vss
XNoff_dump_out dump_out sleep vss vss sg13_lv_nmos w=0.3u l=0.13u   ; dump output stage sink and its copy
XNoff_rep_vbn rep_vbn sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
XNoff_rep_vcn rep_vcn sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
XNoff_dump_vbn dump_vbn sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
XNoff_dump_vcn dump_vcn sleep vss vss sg13_lv_nmos w=0.3u l=0.13u

* Filter discharge
* Each path is two short devices in series, because their leakage enters
* vctrl in every cycle of normal operation and a single long device leaks
* about 9 nA at ff_hot (1 nA is 0.5 ps of static offset).
XNdischarge_vctrl_top vctrl sleep discharge_vctrl vss sg13_lv_nmos w=0.3u l=0.13u
XNdischarge_vctrl_bottom discharge_vctrl sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
XNdischarge_c1_top c1 sleep discharge_c1 vss sg13_lv_nmos w=0.3u l=0.13u
XNdischarge_c1_bottom discharge_c1 sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
