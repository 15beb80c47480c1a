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
let ratio = v(vfb)/3.0
let iout_ua = -i(Vout)*1e6
echo "ratio = $&ratio"
echo "iout_ua = $&iout_ua"
.endc
.end
