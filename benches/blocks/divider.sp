divider check
* ==============================================================================
* divider.sp  divider check
* ==============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include spice/huia_divider.spice
Vout vout 0 3.0
Xd vout vfb 0 huia_divider
.control
op
print v(vfb) i(Vout)
.endc
.end
