huia-doubler controller current at 0.1 mA
* ==============================================================================
* quiescent.sp  controller current at 0.1 mA
* ==============================================================================

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"] delay=3n
.include benches/lib/fixture.spice

.param vlogic={vdd}
.param ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.37
.include benches/lib/settled.spice

Vrect    vrect 0 {vdd}
Vset     iset  0 0.1
Vensrc   ensrc 0 pwl(0 0 1n 0 2n {vdd})

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13 gmin=1e-11
.save v(vout) i(vctl)

.control
set xtrtol=7
tran 2n 3u
meas tran ictl avg i(vctl) from=1u to=3u
meas tran vout_avg avg v(vout) from=1u to=3u
let controller_ua = ictl * 1e6
print controller_ua
rusage time
.endc
.end
