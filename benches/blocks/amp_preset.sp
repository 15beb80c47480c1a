* amp_preset  huia_error_amp preset of vctrl and Cz with en low or flag low
* ==============================================================================
* amp_preset.sp  huia_error_amp preset of vctrl and Cz with en low
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

.param vsup=1.2 enlow=1 flaglow=0
.options method=gear reltol=1e-4

Vdd   vdd   0     {vsup}
Vddb  vddb  0     {vsup}
Xb    vddb  0     ibamp vco clamp conv sup huia_bias
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDK   clamp clamp 0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
XDS   sup   sup   0 0 sg13_lv_nmos w=2u l=2u

* vfb 20 mV high throughout, so a released loop pulls vctrl down
Vfb   vfbsrc 0    0.62
Rfb   vfbsrc vfb  240k
Vref  vrefsrc 0   0.6
Rref  vrefsrc vref 10k

* the selected control is low until 10 us and again from 20 us
Vctl  ctl   0     pwl(0 0 10u 0 10.001u {vsup} 20u {vsup} 20.001u 0)
Ven   ensrc 0     {vsup}
Vflag flagsrc 0   {vsup}
Ben   en    0     v = {enlow}*v(ctl) + (1-{enlow})*v(ensrc)
Bflag flag  0     v = {flaglow}*v(ctl) + (1-{flaglow})*v(flagsrc)

Xa    vdd   0     vfb  vref  vctrl en flag ibamp huia_error_amp
* VCO gate, estimate
CL    vctrl 0     100f

.ic v(xa.vcz)=0.3 v(vctrl)=0.3

.control
save v(vctrl) v(xa.vcz)
foreach which en flag
  if $which eq en
    alterparam enlow = 1
    alterparam flaglow = 0
  else
    alterparam enlow = 0
    alterparam flaglow = 1
  end
  reset
  tran 10n 30u uic
  meas tran c1 find v(vctrl) at=9.9u
  meas tran z1 find v(xa.vcz) at=9.9u
  meas tran c2 find v(vctrl) at=19.9u
  meas tran c3 find v(vctrl) at=29.9u
  meas tran z3 find v(xa.vcz) at=29.9u
  meas tran tset when v(xa.vcz)=0.59 rise=1
  let tset_us = tset*1e6
  echo "amp_preset $which=low first: vctrl_v=$&c1 vcz_v=$&z1 settle_to_0p59_us=$&tset_us"
  echo "amp_preset $which=high: vctrl_at_20us_v=$&c2"
  echo "amp_preset $which=low again: vctrl_v=$&c3 vcz_v=$&z3"
end
rusage totcputime
rusage time
.endc
.end
