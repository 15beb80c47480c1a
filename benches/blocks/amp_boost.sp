* amp_boost  huia_error_amp boost current, step per event and re-arm
* ==============================================================================
* amp_boost.sp  huia_error_amp boost current, step per event and re-arm
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

.param vsup=1.2
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vsup}
Vddb  vddb  0     {vsup}
Xb    vddb  0     ibamp vco conv sup huia_bias
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
XDS   sup   sup   0 0 sg13_lv_nmos w=2u l=2u

* vfb 20 mV low from 5 to 15 us, 20 mV high from 25 to 35 us, and a second
* low step at 40 us to show the slow re-arm
Vfb   vfbsrc 0    pwl(0 0.6 5u 0.6 5.01u 0.58 15u 0.58 15.01u 0.6
+                     25u 0.6 25.01u 0.62 35u 0.62 35.01u 0.6
+                     40u 0.6 40.01u 0.58 50u 0.58)
Rfb   vfbsrc vfb  240k
Vref  vrefsrc 0   0.6
Rref  vrefsrc vref 10k
Ven   ensrc 0     {vsup}
Ren   ensrc en    1k
Vflag flagsrc 0   pwl(0 0 2u 0 2.001u {vsup})
Rflag flagsrc flag 1k

Xa    vdd   0     vfb  vref  vctrl en flag ibamp huia_error_amp
* VCO gate, estimate
CL    vctrl 0     100f

.control
* Cz is 3 x 15.0 pF (cap_cmim 100u x 100u, cap_typ). The boost current is taken
* from the step on Cz over the on-time, since OSDI device currents are not saved
* in a transient.
let cz = 45.0e-12
save v(vctrl) v(xa.vcz) v(xa.timer) v(xa.fireub) v(xa.fired) i(Vdd)
foreach vs 1.0 1.2
  alterparam vsup = $vs
  reset
  tran 5n 50u
  let half = $vs/2
  meas tran tu0 when v(xa.fireub)=half fall=1
  meas tran tu1 when v(xa.fireub)=half rise=1
  meas tran td0 when v(xa.fired)=half rise=1
  meas tran td1 when v(xa.fired)=half fall=1
  meas tran vu0 find v(xa.vcz) at=tu0
  meas tran vu1 find v(xa.vcz) at=tu1
  meas tran vd0 find v(xa.vcz) at=td0
  meas tran vd1 find v(xa.vcz) at=td1
  meas tran vre0 find v(xa.vcz) at=40u
  meas tran vre1 find v(xa.vcz) at=50u
  meas tran vtop max v(vctrl) from=5u to=15u
  meas tran idle avg i(Vdd) from=20u to=24u
  let up_step = vu1 - vu0
  let down_step = vd0 - vd1
  let up_ua = 1e6*cz*up_step/(tu1 - tu0)
  let down_ua = 1e6*cz*down_step/(td1 - td0)
  let up_us = (tu1 - tu0)*1e6
  let down_us = (td1 - td0)*1e6
  let rearm = vre1 - vre0
  let idle_ua = -idle*1e6
  echo "amp_boost vdd=$vs boost_up_ua=$&up_ua up_step_v=$&up_step up_on_us=$&up_us"
  echo "amp_boost vdd=$vs boost_down_ua=$&down_ua down_step_v=$&down_step down_on_us=$&down_us"
  echo "amp_boost vdd=$vs vctrl_peak_v=$&vtop second_step_5us_later_v=$&rearm amp_idle_ua=$&idle_ua"
end
rusage totcputime
rusage time
.endc
.end
