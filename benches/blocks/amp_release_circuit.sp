* ==============================================================================
* amp_release_circuit.sp  circuit of amp_release, one corner and case a load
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

* vfb steps from vfb0 to vfb1 at tstep; en rises at ten; flag starts at
* flag0 times vdd and is high from tflag
Vfb   vfbsrc 0    pwl(0 {vfb0} {tstep} {vfb0} {tstep+10n} {vfb1})
Rfb   vfbsrc vfb  240k
Vref  vrefsrc 0   0.6
Rref  vrefsrc vref 10k
Ven   ensrc 0     pwl(0 0 {ten} 0 {ten+1n} {vsup})
Ren   ensrc en    1k
Vflag flagsrc 0   pwl(0 {flag0*vsup} {tflag} {flag0*vsup} {tflag+1n} {vsup})
Rflag flagsrc flag 1k

Xa    vdd   0     vfb  vref  vctrl en flag ibamp huia_error_amp
* VCO gate, estimate
CL    vctrl 0     100f
