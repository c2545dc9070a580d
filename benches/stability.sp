Loop gain of the replica and dump-buffer loops of charge_pump
.include spice/charge_pump.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* ENABLE
Ven en_in 0 {vdd}
Xbuf_en en en_in bench 0 sg13g2_buf_2

* INPUT DRIVES
Vup_in up_in 0 0
Vdn_in dn_in 0 0
Xbuf_up up up_in bench 0 sg13g2_buf_2
Xbuf_dn dn dn_in bench 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f

* BIAS
Ibias bench ibias 10u
Rbias bench ibias 10meg
Cbias bench ibias 100f

* VCTRL AND VCO LOAD
Vctrl vctrl 0 0.55
Xvco 0 vctrl 0 0 sg13_lv_nmos w=4u l=1u
Xw_vctrl vctrl 0 cparasitic c=20f

Xdut up dn en ibias vctrl vctrl vdd 0 charge_pump

* INJECTION
* Each loop is broken at a series resistor, the replica loop where its ota
* output drives vbp and the dump loop where dump reaches its ota input. A
* current source across that resistor is a series voltage source (Norton
* equivalent), and one into the driving node is the shunt current, so no
* probe element sits inside pump_core.
Irep_series xdut.xbias.rep_out xdut.vbp dc 0 ac 0
Irep_shunt 0 xdut.xbias.rep_out dc 0 ac 0
Idump_series xdut.dump xdut.xbias.dump_sense dc 0 ac 0
Idump_shunt 0 xdut.dump dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* file tags are vctrl in centivolts
foreach tag 35 55 75
  let point = $tag / 100
  alter Vctrl dc=$&point

  alter @Irep_series[acmag]=1u
  ac dec 20 0.1 1g
  let x_re = real(v(xdut.xbias.rep_out))
  let x_im = imag(v(xdut.xbias.rep_out))
  let y_re = real(v(xdut.vbp))
  let y_im = imag(v(xdut.vbp))
  wrdata stability_replica_series_$tag x_re x_im y_re y_im
  alter @Irep_series[acmag]=0

  alter @Irep_shunt[acmag]=1u
  ac dec 20 0.1 1g
  let x_re = real(v(xdut.xbias.rep_out))
  let x_im = imag(v(xdut.xbias.rep_out))
  let y_re = real(v(xdut.vbp))
  let y_im = imag(v(xdut.vbp))
  wrdata stability_replica_shunt_$tag x_re x_im y_re y_im
  alter @Irep_shunt[acmag]=0

  alter @Idump_series[acmag]=1u
  ac dec 20 0.1 1g
  let x_re = real(v(xdut.dump))
  let x_im = imag(v(xdut.dump))
  let y_re = real(v(xdut.xbias.dump_sense))
  let y_im = imag(v(xdut.xbias.dump_sense))
  wrdata stability_buffer_series_$tag x_re x_im y_re y_im
  alter @Idump_series[acmag]=0

  alter @Idump_shunt[acmag]=1u
  ac dec 20 0.1 1g
  let x_re = real(v(xdut.dump))
  let x_im = imag(v(xdut.dump))
  let y_re = real(v(xdut.xbias.dump_sense))
  let y_im = imag(v(xdut.xbias.dump_sense))
  wrdata stability_buffer_shunt_$tag x_re x_im y_re y_im
  alter @Idump_shunt[acmag]=0
end
.endc
.end
