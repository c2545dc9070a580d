.subckt pfd ref fb en up dn vdd vss

* REF ARMING LATCH
XMref_arm_nr  arm_ref   rst      vss       vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, armed half a period early
XMref_arm_nc  arm_ref   ref_gated arm_ref_n vss sg13_lv_nmos w=0.3u l=0.13u
XMref_arm_nh  arm_ref_n armb_ref vss       vss sg13_lv_nmos w=0.3u l=0.13u
XMref_arm_pr  arm_ref_p rst      vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMref_arm_pc  arm_ref   ref_gated arm_ref_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMref_arm_ph  arm_ref   armb_ref arm_ref_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMref_armb_n  armb_ref  arm_ref  vss       vss sg13_lv_nmos w=0.3u l=0.13u $ feedback only
XMref_armb_p  armb_ref  arm_ref  vdd       vdd sg13_lv_pmos w=0.5u l=0.13u

* REF EDGE GATE
XMref_set_nc  set_ref   ref_gated set_ref_n vss sg13_lv_nmos w=1.0u l=0.13u $ clock to output path
XMref_set_na  set_ref_n arm_ref  vss       vss sg13_lv_nmos w=1.0u l=0.13u
XMref_set_pc  set_ref   ref_gated vdd       vdd sg13_lv_pmos w=0.6u l=0.13u $ rises only after reset
XMref_set_pa  set_ref   arm_ref  vdd       vdd sg13_lv_pmos w=0.6u l=0.13u

* REF OUTPUT LATCH
XMref_q_nr    q_ref     rst      vss       vss sg13_lv_nmos w=2.0u l=0.13u $ reset edge, inside the reset loop
XMref_q_ns    q_ref     set_ref  q_ref_n   vss sg13_lv_nmos w=0.4u l=0.13u $ hold, minimum
XMref_q_nh    q_ref_n   qb_ref   vss       vss sg13_lv_nmos w=0.4u l=0.13u
XMref_q_pr    q_ref_p   rst      vdd       vdd sg13_lv_pmos w=1.6u l=0.13u $ set edge, kept small because rst drives it
XMref_q_ps    q_ref     set_ref  q_ref_p   vdd sg13_lv_pmos w=1.6u l=0.13u
XMref_q_ph    q_ref     qb_ref   q_ref_p   vdd sg13_lv_pmos w=0.6u l=0.13u $ hold
XMref_qb_n    qb_ref    q_ref    vss       vss sg13_lv_nmos w=0.6u l=0.13u $ taper to the output stage
XMref_qb_p    qb_ref    q_ref    vdd       vdd sg13_lv_pmos w=1.2u l=0.13u

* UP OUTPUT
XMup_n        up        qb_ref   vss       vss sg13_lv_nmos w=1.0u l=0.13u $ pump input and 4 fF of wire
XMup_p        up        qb_ref   vdd       vdd sg13_lv_pmos w=2.0u l=0.13u

* FB ARMING LATCH
XMfb_arm_nr   arm_fb    rst      vss       vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, armed half a period early
XMfb_arm_nc   arm_fb    fb_gated arm_fb_n  vss sg13_lv_nmos w=0.3u l=0.13u
XMfb_arm_nh   arm_fb_n  armb_fb  vss       vss sg13_lv_nmos w=0.3u l=0.13u
XMfb_arm_pr   arm_fb_p  rst      vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb_arm_pc   arm_fb    fb_gated arm_fb_p  vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb_arm_ph   arm_fb    armb_fb  arm_fb_p  vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb_armb_n   armb_fb   arm_fb   vss       vss sg13_lv_nmos w=0.3u l=0.13u $ feedback only
XMfb_armb_p   armb_fb   arm_fb   vdd       vdd sg13_lv_pmos w=0.5u l=0.13u

* FB EDGE GATE
XMfb_set_nc   set_fb    fb_gated set_fb_n  vss sg13_lv_nmos w=1.0u l=0.13u $ clock to output path
XMfb_set_na   set_fb_n  arm_fb   vss       vss sg13_lv_nmos w=1.0u l=0.13u
XMfb_set_pc   set_fb    fb_gated vdd       vdd sg13_lv_pmos w=0.6u l=0.13u $ rises only after reset
XMfb_set_pa   set_fb    arm_fb   vdd       vdd sg13_lv_pmos w=0.6u l=0.13u

* FB OUTPUT LATCH
XMfb_q_nr     q_fb      rst      vss       vss sg13_lv_nmos w=2.0u l=0.13u $ reset edge, inside the reset loop
XMfb_q_ns     q_fb      set_fb   q_fb_n    vss sg13_lv_nmos w=0.4u l=0.13u $ hold, minimum
XMfb_q_nh     q_fb_n    qb_fb    vss       vss sg13_lv_nmos w=0.4u l=0.13u
XMfb_q_pr     q_fb_p    rst      vdd       vdd sg13_lv_pmos w=1.6u l=0.13u $ set edge, kept small because rst drives it
XMfb_q_ps     q_fb      set_fb   q_fb_p    vdd sg13_lv_pmos w=1.6u l=0.13u
XMfb_q_ph     q_fb      qb_fb    q_fb_p    vdd sg13_lv_pmos w=0.6u l=0.13u $ hold
XMfb_qb_n     qb_fb     q_fb     vss       vss sg13_lv_nmos w=0.6u l=0.13u $ taper to the output stage
XMfb_qb_p     qb_fb     q_fb     vdd       vdd sg13_lv_pmos w=1.2u l=0.13u

* DN OUTPUT
XMdn_n        dn        qb_fb    vss       vss sg13_lv_nmos w=1.0u l=0.13u $ pump input and 4 fF of wire
XMdn_p        dn        qb_fb    vdd       vdd sg13_lv_pmos w=2.0u l=0.13u

* RESET AND
* The NAND is built as two mirrored halves so that ref and fb each drive one
* top and one bottom stack device and load the two flops equally.
XMand_pr      both_b    q_ref    vdd       vdd sg13_lv_pmos w=0.8u l=0.13u $ rises after reset, not timed
XMand_pf      both_b    q_fb     vdd       vdd sg13_lv_pmos w=0.8u l=0.13u
XMand_nr1     both_b    q_ref    and_s1    vss sg13_lv_nmos w=1.5u l=0.13u $ reset loop
XMand_nf1     and_s1    q_fb     vss       vss sg13_lv_nmos w=1.5u l=0.13u
XMand_nf2     both_b    q_fb     and_s2    vss sg13_lv_nmos w=1.5u l=0.13u
XMand_nr2     and_s2    q_ref    vss       vss sg13_lv_nmos w=1.5u l=0.13u

* RESET DELAY
* The resistor and the gate of the reset driver set part of the reset pulse.
* Their time constant spreads less over the corners than gate delay does.
* The pulse is about 220 ps at tt, so that both pump switches of each side
* have fully changed state before reset. Shorter pulses were partly lost in
* the pump and doubled the charge gain near zero skew.
XRdelay       both_b    both_d   vss rppd w=0.5u l=18u b=0   $ long enough that both pump switches open fully at ss
XMrst_n       rst       both_d   rst_s     vss sg13_lv_nmos w=2.0u l=0.13u $ eight reset gates and 4 fF
XMrst_p       rst       both_d   vdd       vdd sg13_lv_pmos w=4.0u l=0.13u

* POWER-DOWN
* Both clocks pass a NAND with en, so running clocks stop at the input gates.
* The enable device sits next to the output, so the clock device's drain
* rests at vss while en is low.
XMref_gate_ne ref_gate_b en       ref_gate_s vss sg13_lv_nmos w=1.0u l=0.13u   $ stacked pair as wide as the old edge gate, so the clock edge keeps its speed
XMref_gate_nc ref_gate_s ref      vss       vss sg13_lv_nmos w=1.0u l=0.13u
XMref_gate_pe ref_gate_b en       vdd       vdd sg13_lv_pmos w=0.6u l=0.13u   $ the falling clock edge is not timed, so small
XMref_gate_pc ref_gate_b ref      vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMref_gated_n ref_gated  ref_gate_b vss     vss sg13_lv_nmos w=0.6u l=0.13u $ drives the four clock gates of the flop
XMref_gated_p ref_gated  ref_gate_b vdd     vdd sg13_lv_pmos w=1.2u l=0.13u
XMfb_gate_ne  fb_gate_b  en       fb_gate_s  vss sg13_lv_nmos w=1.0u l=0.13u   $ as the ref gate, so up and dn keep equal delays
XMfb_gate_nc  fb_gate_s  fb       vss       vss sg13_lv_nmos w=1.0u l=0.13u
XMfb_gate_pe  fb_gate_b  en       vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb_gate_pc  fb_gate_b  fb       vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMfb_gated_n  fb_gated   fb_gate_b vss      vss sg13_lv_nmos w=0.6u l=0.13u   $ as the ref side
XMfb_gated_p  fb_gated   fb_gate_b vdd      vdd sg13_lv_pmos w=1.2u l=0.13u

* The reset driver is a NAND of both_d and a delayed en, so reset holds while
* en is low. Reset is released four inverters after the clock gates open, so
* a clock that is already high when en rises arms nothing and the first edge
* counted is the next rising one.
XMen_delay1_n en_delay1  en       vss       vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum size, only the order of release matters
XMen_delay1_p en_delay1  en       vdd       vdd sg13_lv_pmos w=0.6u l=0.13u
XMen_delay2_n en_delay2  en_delay1 vss      vss sg13_lv_nmos w=0.3u l=0.13u
XMen_delay2_p en_delay2  en_delay1 vdd      vdd sg13_lv_pmos w=0.6u l=0.13u
XMen_delay3_n en_delay3  en_delay2 vss      vss sg13_lv_nmos w=0.3u l=0.13u
XMen_delay3_p en_delay3  en_delay2 vdd      vdd sg13_lv_pmos w=0.6u l=0.13u
XMen_delay4_n en_hold    en_delay3 vss      vss sg13_lv_nmos w=0.3u l=0.13u
XMen_delay4_p en_hold    en_delay3 vdd      vdd sg13_lv_pmos w=0.6u l=0.13u
XMrst_hold_n  rst_s      en_hold  vss       vss sg13_lv_nmos w=6.0u l=0.13u $ wide, so the stack ends the reset pulse as the lone driver did
XMrst_hold_p  rst        en_hold  vdd       vdd sg13_lv_pmos w=0.5u l=0.13u   $ holds rst high while en is low, small so the normal reset edge is not slowed

.ends
