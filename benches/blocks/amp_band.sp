* amp_band  huia_error_amp boost window thresholds against vfb
* ==============================================================================
* amp_band.sp  huia_error_amp boost window thresholds against vfb
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

.param vsup=1.2

Vdd   vdd   0     {vsup}
Xb    vdd   0     ibamp vco clamp conv sup huia_bias
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDK   clamp clamp 0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
XDS   sup   sup   0 0 sg13_lv_nmos w=2u l=2u
Vfb   vfbsrc 0    0.6
Rfb   vfbsrc vfb  240k
Vref  vrefsrc 0   0.6
Rref  vrefsrc vref 10k
Ven   en    0     {vsup}
Vflag flag  0     {vsup}
Xa    vdd   0     vfb  vref  vctrl en flag ibamp huia_error_amp
* VCO gate, estimate
CL    vctrl 0     100f
* The window reads the drop across Rz, which a DC sweep leaves at zero with
* Cz open. Cz's node is therefore held mid-range, and the amplifier's current
* then flows through Rz into this source.
Vcz   xa.vcz 0    0.5

.control
save v(xa.raise) v(xa.lower)
foreach vs 1.0 1.2
  alterparam vsup = $vs
  reset
  let half = $vs/2
  dc Vfb 0.590 0.610 50u
  meas dc vraise when v(xa.raise)=half fall=1
  meas dc vlower when v(xa.lower)=half rise=1
  let raise_mv = (vraise - 0.6)*1e3
  let lower_mv = (vlower - 0.6)*1e3
  echo "amp_band vdd=$vs raise_below_mv=$&raise_mv lower_above_mv=$&lower_mv"
end
.endc
.end
