* ==============================================================================
* amp_dc_circuit.sp  circuit of amp_dc, one corner a load
* ==============================================================================
.options method=gear
.include spice/huia_bias.spice
.include spice/huia_error_amp.spice

.param vctrlset=0.5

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
* output held for gm, switched in by alter
Vhold vctrl hold  0
Rhold hold  vhset 1e15
Vhs   vhset 0     {vctrlset}
