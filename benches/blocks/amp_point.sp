* amp_point  error amplifier clamps and gain at one corner
* ==============================================================================
* amp_point.sp  huia_error_amp clamps, gain and gm at one corner
* ==============================================================================

.param vsup={vdd}
.include benches/blocks/amp_dc_circuit.sp

.control
save vctrl vfb i(Vdd) i(Vhold)

* clamp levels from the transfer
dc Vfb 0.50 0.70 0.5m
meas dc vtop find v(vctrl) at=0.501
meas dc vbottom find v(vctrl) at=0.699
let idd = -i(Vdd)
meas dc idd_a find idd at=0.6
let clamp_top_v = vtop
let clamp_bottom_v = vbottom
let idd_ua = idd_a*1e6
echo "clamp_top_v = $&clamp_top_v"
echo "clamp_bottom_v = $&clamp_bottom_v"
echo "idd_ua = $&idd_ua"

* gain over vctrl 0.45 to 0.55 V
dc Vfb 0.59 0.61 20u
meas dc vfb_lo when v(vctrl)=0.55
meas dc vfb_hi when v(vctrl)=0.45
meas dc vfb_mid when v(vctrl)=0.5
let gain_db = 20*log10(0.1/(vfb_hi - vfb_lo))
let offset_mv = (vfb_mid - 0.6)*1e3
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"

* gm with the output held
let vmid = vfb_mid
alter Vfb dc = $&vmid
alter Rhold = 1m
ac dec 5 10 1e6
let gm = abs(i(Vhold)/v(vfb))
meas ac gm_a find gm at=100
let gm_us = gm_a*1e6
echo "gm_us = $&gm_us"
rusage time
.endc
.end
