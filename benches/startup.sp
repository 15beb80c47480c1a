huia-doubler start-up from an empty output at 0.5 mA
* ==============================================================================
* startup.sp  start-up from an empty output at 0.5 mA
* ==============================================================================

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"] delay=3n
.include benches/lib/fixture.spice

.param vlogic={vdd}

* en and the rectifier rise together
Vrect    vrect 0 pwl(0 0 1u {vdd})
Vset     iset  0 0.5
Vensrc   ensrc 0 pwl(0 0 1n {vdd})

* VCO unbalanced, everything else empty
.ic v(xdut.vcop)=0.1 v(xdut.vcon)=0

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13 gmin=1e-11
.save v(vout) v(xdut.clk) v(xdut.flag) v(xdut.vctrl)

.control
set wr_singlescale
set xtrtol=7
tran 2n 12u
meas tran vout_v avg v(vout) from=11u to=12u
wrdata startup.txt v(vout) v(xdut.flag) v(xdut.vctrl)
rusage time
.endc
.end
