huia-doubler load step, 0.1 to 1 mA with a 10 ns edge

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"]
.include benches/lib/fixture.spice

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* The first run is settled at 1 mA and gives the final value. The second
* starts settled at 0.1 mA and steps at 1 us.
.param vlogic={vdd}
.param ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.55
.param iload_start=1 tstep=1u
.include benches/lib/settled.spice

Vrect    vrect 0 {vdd}
Vset     iset  0 pwl(0 {iload_start} {tstep} {iload_start} {tstep+10n} 1)
Vensrc   ensrc 0 {vdd}

.options method=gear reltol=1e-3
.save v(vout) v(xdut.clk)

.control
set wr_singlescale
tran 2n 3u
wrdata settled.txt v(vout) v(xdut.clk)
rusage time

alterparam iload_start=0.1
alterparam ic_vctrl=0.40
reset
tran 2n 8u
wrdata step.txt v(vout) v(xdut.clk)
rusage time
.endc
.end
