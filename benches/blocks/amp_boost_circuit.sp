* ==============================================================================
* amp_boost_circuit.sp  circuit of amp_boost, one corner a load
* ==============================================================================
.options method=gear reltol=1e-4
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------
Vdd   vdd   0     {vsup}
Vddb  vddb  0     {vsup}
Xb    vddb  0     ibamp vco clamp conv sup huia_bias
XDV   vco   vco   0 0 sg13_lv_nmos w=2u l=2u
XDK   clamp clamp 0 0 sg13_lv_nmos w=2u l=2u
XDC   conv  conv  0 0 sg13_lv_nmos w=2u l=2u
XDS   sup   sup   0 0 sg13_lv_nmos w=2u l=2u

* vfb 20 mV low until 3 us, so the release hold-off sees a raise as after a
* start-up climb, 20 mV high from 5 to 15 us (a full lower step from vref),
* 20 mV low from 25 to 35 us (a full raise step from near the bottom), and
* low again from 40 us, which fires a raise step near the top after 5 us in
* band
Vfb   vfbsrc 0    pwl(0 0.58 3u 0.58 3.01u 0.6 5u 0.6 5.01u 0.62 15u 0.62 15.01u 0.6
+                     25u 0.6 25.01u 0.58 35u 0.58 35.01u 0.6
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
