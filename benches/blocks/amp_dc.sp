* amp_dc  huia_error_amp DC transfer, clamps, gain and gm at three corners
* ==============================================================================
* amp_dc.sp  huia_error_amp DC transfer, clamps, gain and gm at three corners
* ==============================================================================
* Each corner is loaded as a circuit of its own (amp_dc_circuit.sp) with its
* libraries written to corner.inc in the run folder.

V0 unused 0 0
R0 unused 0 1k

.control
set names = ( typical slow_cold fast_hot )
set mos   = ( mos_tt mos_ss mos_ff )
set res   = ( res_typ res_wcs res_bcs )
set cap   = ( cap_typ cap_bcs cap_wcs )
set temps = ( 27 0 85 )
set vdds  = ( 1.2 1.0 1.3 )

let corner = 1
while corner <= 3
  set name = $names[$&corner]
  set vs = $vdds[$&corner]
  echo "* amp_dc corner" > corner.inc
  echo ".lib cornerMOSlv.lib $mos[$&corner]" >> corner.inc
  echo ".lib cornerMOShv.lib $mos[$&corner]" >> corner.inc
  echo ".lib cornerRES.lib $res[$&corner]" >> corner.inc
  echo ".lib cornerCAP.lib $cap[$&corner]" >> corner.inc
  echo ".temp $temps[$&corner]" >> corner.inc
  echo ".param vsup=$vs" >> corner.inc
  echo ".include benches/blocks/amp_dc_circuit.sp" >> corner.inc
  source corner.inc
  save vctrl vfb i(Vdd) i(Vhold) xa.vbuf xa.top xa.low xa.vgate

  * transfer, taps and clamp levels
  dc Vfb 0.50 0.70 0.5m
  meas dc vtop find v(vctrl) at=0.501
  meas dc vbottom find v(vctrl) at=0.699
  meas dc vbuf find v(xa.vbuf) at=0.6
  meas dc ttop find v(xa.top) at=0.6
  meas dc tlow find v(xa.low) at=0.6
  let idd = -i(Vdd)
  meas dc idd_a find idd at=0.6
  let iddu = idd_a*1e6
  let top_mv = (vtop - 0.6)*1e3
  let bot_mv = (vbottom - 0.6)*1e3
  let buf_mv = (vbuf - 0.6)*1e3
  let ttop_mv = (ttop - 0.6)*1e3
  let tlow_mv = (tlow - 0.6)*1e3
  echo "amp_dc $name vdd=$vs clamp_top_v=$&vtop clamp_bottom_v=$&vbottom top_above_vref_mv=$&top_mv bottom_below_mv=$&bot_mv"
  echo "amp_dc $name vdd=$vs vbuf_offset_mv=$&buf_mv tap_top_mv=$&ttop_mv tap_low_mv=$&tlow_mv idd_ua=$&iddu"

  * gain over vctrl 0.45 to 0.55 V from the transfer
  dc Vfb 0.59 0.61 20u
  meas dc vfb_lo when v(vctrl)=0.55
  meas dc vfb_hi when v(vctrl)=0.45
  meas dc vfb_mid when v(vctrl)=0.5
  let gain_dc = 0.1/(vfb_hi - vfb_lo)
  let gdb = 20*log10(gain_dc)
  let offset_mv = (vfb_mid - 0.6)*1e3
  echo "amp_dc $name vdd=$vs gain_db=$&gdb offset_mv=$&offset_mv"

  * small-signal gain and unity-gain frequency around vctrl = 0.5 V
  let vmid = vfb_mid
  alter Vfb dc = $&vmid
  ac dec 10 0.01 100e6
  let av = abs(v(vctrl)/v(vfb))
  meas ac av_low find av at=0.1
  meas ac f_unity when av=1 fall=last
  let avdb = 20*log10(av_low)
  let fu_mhz = f_unity*1e-6
  echo "amp_dc $name vdd=$vs ac_gain_db=$&avdb unity_mhz=$&fu_mhz"

  * gm with the output held
  alter Rhold = 1m
  ac dec 5 10 1e6
  let gm = abs(i(Vhold)/v(vfb))
  meas ac gm_a find gm at=100
  let gmu = gm_a*1e6
  echo "amp_dc $name vdd=$vs gm_us=$&gmu"
  let corner = corner + 1
end
rusage time
.endc
.end
