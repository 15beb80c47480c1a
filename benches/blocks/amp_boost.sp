* amp_boost  huia_error_amp boost current, step, clamp overshoot and re-arm
* ==============================================================================
* amp_boost.sp  huia_error_amp boost current, step, clamp overshoot and re-arm
* ==============================================================================
* Each corner is loaded as a circuit of its own (amp_boost_circuit.sp) with its
* libraries written to corner.inc in the run folder. The boost current is
* taken from the step on Cz over the on-time, since OSDI device currents are
* not saved in a transient.

V0 unused 0 0
R0 unused 0 1k

.control
set names = ( typical slow_cold fast_hot )
set mos   = ( mos_tt mos_ss mos_ff )
set res   = ( res_typ res_wcs res_bcs )
set cap   = ( cap_typ cap_bcs cap_wcs )
set temps = ( 27 0 85 )
set vdds  = ( 1.2 1.0 1.3 )
* Cz of 3 cap_cmim 100u x 100u at cap_typ, cap_bcs and cap_wcs
set czs   = ( 45.0e-12 40.5e-12 49.5e-12 )

let corner = 1
while corner <= 3
  set name = $names[$&corner]
  set vs = $vdds[$&corner]
  echo "* amp_boost corner" > corner.inc
  echo ".lib cornerMOSlv.lib $mos[$&corner]" >> corner.inc
  echo ".lib cornerMOShv.lib $mos[$&corner]" >> corner.inc
  echo ".lib cornerRES.lib $res[$&corner]" >> corner.inc
  echo ".lib cornerCAP.lib $cap[$&corner]" >> corner.inc
  echo ".temp $temps[$&corner]" >> corner.inc
  echo ".param vsup=$vs" >> corner.inc
  echo ".include benches/blocks/amp_boost_circuit.sp" >> corner.inc
  source corner.inc
  let cz = $czs[$&corner]
  save vctrl v(xa.vcz) v(xa.top) v(xa.low) v(xa.fireub) v(xa.fired) i(Vdd)
  tran 5n 50u
  let half = $vs/2
  meas tran td0 when v(xa.fired)=half rise=1
  meas tran td1 when v(xa.fired)=half fall=1
  meas tran tu0 when v(xa.fireub)=half fall=1
  meas tran tu1 when v(xa.fireub)=half rise=1
  meas tran tu2 when v(xa.fireub)=half fall=2
  meas tran tu3 when v(xa.fireub)=half rise=2
  meas tran vd0 find v(xa.vcz) at=td0
  meas tran vd1 find v(xa.vcz) at=td1
  meas tran vu0 find v(xa.vcz) at=tu0
  meas tran vu1 find v(xa.vcz) at=tu1
  meas tran vu2 find v(xa.vcz) at=tu2
  meas tran vu3 find v(xa.vcz) at=tu3
  meas tran vtop max v(vctrl) from=40u to=50u
  meas tran vtopend find v(vctrl) at=49.9u
  meas tran zmax max v(xa.vcz) from=40u to=50u
  meas tran tap find v(xa.top) at=4u
  meas tran vbot min v(vctrl) from=5u to=15u
  meas tran vbotend find v(vctrl) at=14.9u
  meas tran zmin min v(xa.vcz) from=5u to=15u
  meas tran low find v(xa.low) at=4u
  meas tran idle avg i(Vdd) from=20u to=24u
  let up_step = vu1 - vu0
  let down_step = vd0 - vd1
  let up_ua = 1e6*cz*up_step/(tu1 - tu0)
  let down_ua = 1e6*cz*down_step/(td1 - td0)
  let up_us = (tu1 - tu0)*1e6
  let down_us = (td1 - td0)*1e6
  let second = vu3 - vu2
  let second_at = (tu2 - 40u)*1e6
  let idle_ua = -idle*1e6
  let over_top_mv = (vtop - vtopend)*1e3
  let over_bot_mv = (vbotend - vbot)*1e3
  echo "amp_boost $name vdd=$vs boost_up_ua=$&up_ua up_step_v=$&up_step up_on_us=$&up_us from_vcz_v=$&vu0"
  echo "amp_boost $name vdd=$vs boost_down_ua=$&down_ua down_step_v=$&down_step down_on_us=$&down_us from_vcz_v=$&vd0"
  echo "amp_boost $name vdd=$vs near top: step_v=$&second from_vcz_v=$&vu2 fired_after_us=$&second_at vctrl_peak_v=$&vtop vctrl_held_v=$&vtopend overshoot_mv=$&over_top_mv vcz_max_v=$&zmax top_tap_v=$&tap"
  echo "amp_boost $name vdd=$vs bottom: vctrl_min_v=$&vbot vctrl_held_v=$&vbotend overshoot_mv=$&over_bot_mv vcz_min_v=$&zmin low_tap_v=$&low"
  echo "amp_boost $name vdd=$vs amp_idle_ua=$&idle_ua"
  let corner = corner + 1
end
rusage totcputime
.endc
.end
