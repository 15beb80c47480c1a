huia-doubler regulation, settled at 0.5 mA
* ==============================================================================
* regulation.sp  regulation, settled at 0.5 mA
* ==============================================================================

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"] delay=3n
.include benches/lib/fixture.spice

.param vlogic={vdd}
.param ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.50
.include benches/lib/settled.spice

Vrect    vrect 0 {vdd}
Vset     iset  0 0.5
Vensrc   ensrc 0 pwl(0 0 1n 0 2n {vdd})

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13 gmin=1e-11
.save v(vout) v(xdut.clk) v(xdut.vctrl) i(vctl) v(xdut.flag)

.control
set xtrtol=7
tran 2n 3u
meas tran vout_v avg v(vout) from=1.5u to=3u
meas tran vctrl_end find v(xdut.vctrl) at=3u
rusage time
wrdata regulation.txt v(vout) v(xdut.clk) v(xdut.vctrl)
.endc
.end
