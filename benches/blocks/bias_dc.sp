* bias_dc  huia_bias output currents and supply current against vdd
* ==============================================================================
* bias_dc.sp  huia_bias output currents and supply current against vdd
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include spice/huia_bias.spice

.param vsup=1.2

* ------------------------------------------------------------------------------
* Consumers
* ------------------------------------------------------------------------------
* each output lands in a diode NMOS like the one in its consumer
Vdd   vdd   0     {vsup}
Xb    vdd   0     amp  vco  clamp conv sup  huia_bias
Va    amp   amp_d 0
Vv    vco   vco_d 0
Vk    clamp clamp_d 0
Vc    conv  conv_d 0
Vs    sup   sup_d 0
XDA   amp_d  amp_d  0 0 sg13_lv_nmos w=2u l=2u m=2
XDV   vco_d  vco_d  0 0 sg13_lv_nmos w=2u l=2u
XDK   clamp_d clamp_d 0 0 sg13_lv_nmos w=2u l=2u
XDC   conv_d conv_d 0 0 sg13_lv_nmos w=2u l=2u
XDS   sup_d  sup_d  0 0 sg13_lv_nmos w=2u l=2u

.control
set supplies = ( 1.0 1.2 1.3 )
set tags     = ( at_1v0 at_1v2 at_1v3 )
let point = 1
while point <= 3
  alterparam vsup = $supplies[$&point]
  reset
  op
  let ia = i(Va)*1e6
  let iv = i(Vv)*1e6
  let ic = i(Vc)*1e6
  let is = i(Vs)*1e6
  let idd = -i(Vdd)*1e6
  set tag = $tags[$&point]
  echo "ib_amp_ua_$tag = $&ia"
  echo "ib_vco_ua_$tag = $&iv"
  echo "ib_conv_ua_$tag = $&ic"
  echo "ib_sup_ua_$tag = $&is"
  echo "idd_ua_$tag = $&idd"
  let point = point + 1
end
.endc
.end
