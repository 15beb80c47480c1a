* bias_startup  huia_bias start-up from a 1 us vdd ramp at 0 C and 85 C
* ==============================================================================
* bias_startup.sp  huia_bias start-up from a vdd ramp
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include spice/huia_bias.spice

.param vsup=1.0
.options method=gear reltol=1e-4

Vdd   vdd   0     pwl(0 0 1u {vsup})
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
save i(Vv) i(Vdd)
foreach tc 0 85
  foreach vs 1.0 1.3
    alterparam vsup = $vs
    reset
    option temp = $tc
    tran 10n 20u
    * settled: within 5 % of the final value of ib_vco
    let iv = i(Vv)
    meas tran ifinal avg iv from=18u to=20u
    let lo = 0.95*ifinal
    meas tran tstart when iv=lo rise=1
    let ifin = ifinal*1e6
    let tst = tstart*1e6
    echo "bias_startup temp=$tc vdd=$vs ib_vco_final_ua=$&ifin start_us=$&tst"
  end
end
rusage totcputime
rusage time
.endc
.end
