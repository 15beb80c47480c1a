huia-doubler line step, 1.3 to 1.0 V in 1 us at 0.1 mA

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"]
.include benches/lib/fixture.spice

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* The input is set here, not by the corner. The first run is settled at
* 1.0 V and gives the final value. The second starts settled at 1.3 V and
* falls to 1.0 V from 1 us to 2 us.
.param vlogic=1.15
.param vin_start=1.0
.param ic_vin={vin_start} ic_vout=3.0 ic_vctrl=0.40
.include benches/lib/settled.spice

Vrect    vrect 0 pwl(0 {vin_start} 1u {vin_start} 2u 1.0)
Vset     iset  0 0.1
Vensrc   ensrc 0 pwl(0 {vin_start} 1u {vin_start} 2u 1.0)

.options method=gear reltol=1e-3
.save v(vout) v(xdut.clk)

.control
set wr_singlescale
tran 2n 3u
wrdata settled.txt v(vout) v(xdut.clk)
rusage time

alterparam vin_start=1.3
reset
tran 2n 7u
wrdata step.txt v(vout) v(xdut.clk)
rusage time
.endc
.end
