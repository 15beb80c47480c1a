* amp_dc  huia_error_amp DC transfer, gain, gm and output resistance
* ==============================================================================
* amp_dc.sp  huia_error_amp DC transfer, gain, gm and output resistance
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

.param vsup=1.2 vctrlset=0.5

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vsup}
Vddb  vddb  0     {vsup}
Xb    vddb  0     ibamp vco conv sup huia_bias
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
XDS   sup   sup   0 0 sg13_lv_nmos w=2u l=2u

* vfb through the divider's own 240 kOhm, vref through 10 kOhm
Vfb   vfbsrc 0    dc 0.6 ac 1
Rfb   vfbsrc vfb  240k
Vref  vrefsrc 0   0.6
Rref  vrefsrc vref 10k
Ven   en    0     {vsup}
Vflag flag  0     {vsup}

Xa    vdd   0     vfb  vref  vctrl en flag ibamp huia_error_amp
* VCO gate, estimate
CL    vctrl 0     100f
* output held for gm and Rout, switched in by alter
Vhold vctrl hold  0
Rhold hold  vhset 1e15
Vhs   vhset 0     {vctrlset}

.control
save vctrl i(Vdd) i(Vhold)
foreach vs 1.0 1.2
  alterparam vsup = $vs
  reset

  * transfer and clamp levels
  dc Vfb 0.50 0.70 0.5m
  meas dc vtop find v(vctrl) at=0.501
  meas dc vbottom find v(vctrl) at=0.699
  let idd = -i(Vdd)
  meas dc idd_ua find idd at=0.6
  let iddu = idd_ua*1e6
  echo "amp_dc vdd=$vs clamp_top_v=$&vtop clamp_bottom_v=$&vbottom idd_ua=$&iddu"
  dc Vfb 0.595 0.605 2u
  meas dc vfb_mid when v(vctrl)=0.5
  let g = abs(deriv(v(vctrl)))
  meas dc gain_mid max g
  let gdb = 20*log10(gain_mid)
  let offset_mv = (vfb_mid - 0.6)*1e3
  echo "amp_dc vdd=$vs gain_db=$&gdb offset_mv=$&offset_mv"
end

* gm with the output held, and Rout = gain / gm
alterparam vsup = 1.2
foreach vc 0.25 0.5 0.75
  alterparam vctrlset = $vc
  reset
  alter Rhold = 1m
  ac dec 5 10 1e6
  let gm = abs(i(Vhold)/v(vfb))
  meas ac gm_us find gm at=100
  let gmu = gm_us*1e6
  echo "amp_dc vdd=1.2 vctrl=$vc gm_us=$&gmu"
end
rusage time
.endc
.end
