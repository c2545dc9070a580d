.subckt ota inp inn out ntail ptail vcn vdd vss

* NMOS INPUT PAIR
XNin_p na inp ntail vss sg13_lv_nmos w=3u l=2u   ; narrow, so its Vgs keeps it saturated at 0.75 V and 1.08 V; sigma about 2.3 mV
XNin_n nb inn ntail vss sg13_lv_nmos w=3u l=2u

* PMOS INPUT PAIR
XPin_p pc inp ptail vdd sg13_lv_pmos w=16u l=2u ng=2   ; low Vsg so that the pairs overlap at ss_cold
XPin_n pd inn ptail vdd sg13_lv_pmos w=16u l=2u ng=2

* CURRENT SUMMING
* Each pair's inp current and the mirrored inn current of the other pair meet
* in one diode (XPa, XNc), so the output holds no input device drain and the
* input range does not depend on the output level. The NMOS mirrors are
* cascoded on both sides because a plain lv NMOS has too little output
* resistance and its copy error would set the offset.
XPa na na vdd vdd sg13_lv_pmos w=2u l=1u   ; short, for mirror poles above 50 MHz
XPb nb nb vdd vdd sg13_lv_pmos w=1u l=1u   ; half of XPa, which carries two currents
XPbc pc nb vdd vdd sg13_lv_pmos w=1u l=1u   ; copy of XPb into the NMOS summing diode
XNc pc_low pc vss vss sg13_lv_nmos w=1u l=1u   ; summing diode of two currents
XNc_cas pc vcn pc_low vss sg13_lv_nmos w=2u l=0.5u   ; cascode, short for headroom
XNd pd_low pd vss vss sg13_lv_nmos w=0.5u l=1u   ; half of XNc, which carries two currents
XNd_cas pd vcn pd_low vss sg13_lv_nmos w=1u l=0.5u
XNda da_low pd vss vss sg13_lv_nmos w=0.5u l=1u   ; copy of XNd into the PMOS summing diode
XNda_cas na vcn da_low vss sg13_lv_nmos w=1u l=0.5u

* OUTPUT
XPout out na vdd vdd sg13_lv_pmos w=4u l=1u ng=2   ; twice XPa
XNout sink pc vss vss sg13_lv_nmos w=2u l=1u ng=2   ; twice XNc
XNout_cas out vcn sink vss sg13_lv_nmos w=4u l=0.5u   ; raises the output resistance for gain
.ends
