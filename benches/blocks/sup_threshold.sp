* sup_threshold  huia_supervisor rising and falling thresholds and start-up
* ==============================================================================
* sup_threshold.sp  huia_supervisor rising and falling thresholds and start-up
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/huia_bias.spice
.include spice/huia_supervisor.spice

.param vsup=1.0 ramp=1u
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
* vdd ramps in 1 us; vout stays at 0 for 5 us, climbs to 3.3 V by 105 us and
* falls back by 205 us
Vvin  vinsrc 0    pwl(0 0 {ramp} {vsup})
Rvin  vinsrc vin  1
Vdd   vdd   0     pwl(0 0 {ramp} {vsup})
Vout  voutsrc 0   pwl(0 0 5u 0 105u 3.3 205u 0)
Rout  voutsrc vout 100

Xb    vdd   0     ibamp vco clamp conv sup huia_bias
XDA   ibamp ibamp 0 0 sg13_lv_nmos w=2u l=2u m=2
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDK   clamp clamp 0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
Xs    vdd   0     vin  vout flag sup huia_supervisor
* vhi selector and amplifier gates, estimate
CL    flag  0     20f

.control
save v(flag) v(vout) v(vin) i(Vout) i(Vdd)
set supplies = ( 1.0 1.3 )
set tags     = ( at_1v0 at_1v3 )
let point = 1
while point <= 2
  set vs = $supplies[$&point]
  set tag = $tags[$&point]
  alterparam vsup = $vs
  reset
  tran 20n 210u
  let half = $vs/2
  meas tran flag_early max v(flag) from=0 to=5u
  meas tran trise when v(flag)=half rise=1
  meas tran tfall when v(flag)=half fall=1
  meas tran vr find v(vout) at=trise
  meas tran vf find v(vout) at=tfall
  meas tran iout_max max i(Vout) from=100u to=110u
  meas tran idd_low avg i(Vdd) from=3u to=5u
  meas tran idd_high avg i(Vdd) from=100u to=110u
  let rise_v = vr - $vs
  let fall_v = vf - $vs
  let hyst_mv = (vr - vf)*1e3
  let iout_ua = -iout_max*1e6
  echo "sup_threshold vin=$vs flag_max_while_vout_0_v=$&flag_early"
  echo "sup_threshold vin=$vs rising_vout_minus_vin_v=$&rise_v falling_vout_minus_vin_v=$&fall_v hysteresis_mv=$&hyst_mv"
  let idd_lo = -idd_low*1e6
  let idd_hi = -idd_high*1e6
  echo "sup_threshold vin=$vs vout_current_at_3p3_ua=$&iout_ua"
  echo "sup_threshold vin=$vs idd_with_bias_flag_low_ua=$&idd_lo idd_with_bias_flag_high_ua=$&idd_hi"
  echo "rise_v_$tag = $&rise_v"
  echo "fall_v_$tag = $&fall_v"
  echo "flag_early_v_$tag = $&flag_early"
  let point = point + 1
end
rusage totcputime
rusage time
.endc
.end
