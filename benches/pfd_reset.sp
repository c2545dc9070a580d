pfd reset pulse and output widths
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period={1/48e6}
.param half={period/2 - 100p}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* CLOCKS
* With a fixed skew the flops can power up paired with the wrong edges and
* stay so. The leading clock therefore starts one period early, and its
* extra edge clears any state left from power-up.
Vclock clock_in 0 pulse(0 {vdd} 2n 100p 100p {half} {period})
Vlate late_in 0 pulse(0 {vdd} {2n + period + 1n} 100p 100p {half} {period})
Xbuf_ref_aligned ref_aligned clock_in bench 0 sg13g2_buf_2
Xbuf_fb_aligned fb_aligned clock_in bench 0 sg13g2_buf_2
Xbuf_ref_lead ref_lead clock_in bench 0 sg13g2_buf_2
Xbuf_fb_late fb_late late_in bench 0 sg13g2_buf_2
Xbuf_ref_late ref_late late_in bench 0 sg13g2_buf_2
Xbuf_fb_lead fb_lead clock_in bench 0 sg13g2_buf_2

* DEVICES UNDER TEST
Xaligned ref_aligned fb_aligned en up_aligned dn_aligned vdd 0 pfd
Xref_lead ref_lead fb_late en up_ref_lead dn_ref_lead vdd 0 pfd
Xfb_lead ref_late fb_lead en up_fb_lead dn_fb_lead vdd 0 pfd

* LOADS
* Inputs carry the wire of the top level. Each output carries its wire and a
* copy of the pump core's input inverter.
Xw_ref_aligned ref_aligned 0 cparasitic c=5f
Xw_fb_aligned fb_aligned 0 cparasitic c=5f
Xw_ref_lead ref_lead 0 cparasitic c=5f
Xw_fb_late fb_late 0 cparasitic c=5f
Xw_ref_late ref_late 0 cparasitic c=5f
Xw_fb_lead fb_lead 0 cparasitic c=5f

Xw_up_aligned up_aligned 0 cparasitic c=4f
XMn_up_aligned load_up_aligned up_aligned 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_up_aligned load_up_aligned up_aligned vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_dn_aligned dn_aligned 0 cparasitic c=4f
XMn_dn_aligned load_dn_aligned dn_aligned 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_dn_aligned load_dn_aligned dn_aligned vdd vdd sg13_lv_pmos w=1u l=0.13u

Xw_up_ref_lead up_ref_lead 0 cparasitic c=4f
XMn_up_ref_lead load_up_ref_lead up_ref_lead 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_up_ref_lead load_up_ref_lead up_ref_lead vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_dn_ref_lead dn_ref_lead 0 cparasitic c=4f
XMn_dn_ref_lead load_dn_ref_lead dn_ref_lead 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_dn_ref_lead load_dn_ref_lead dn_ref_lead vdd vdd sg13_lv_pmos w=1u l=0.13u

Xw_up_fb_lead up_fb_lead 0 cparasitic c=4f
XMn_up_fb_lead load_up_fb_lead up_fb_lead 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_up_fb_lead load_up_fb_lead up_fb_lead vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_dn_fb_lead dn_fb_lead 0 cparasitic c=4f
XMn_dn_fb_lead load_dn_fb_lead dn_fb_lead 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp_dn_fb_lead load_dn_fb_lead dn_fb_lead vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save v(vdd) v(up_aligned) v(dn_aligned) v(up_ref_lead) v(dn_ref_lead) v(up_fb_lead) v(dn_fb_lead)
tran 2p 48n
let supply = v(vdd)
let up_aligned = v(up_aligned)
let dn_aligned = v(dn_aligned)
let up_ref_lead = v(up_ref_lead)
let dn_ref_lead = v(dn_ref_lead)
let up_fb_lead = v(up_fb_lead)
let dn_fb_lead = v(dn_fb_lead)
set wr_singlescale
set wr_vecnames
wrdata pfd_reset.dat supply up_aligned dn_aligned up_ref_lead dn_ref_lead up_fb_lead dn_fb_lead
.endc
.end
