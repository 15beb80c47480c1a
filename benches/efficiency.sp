huia-doubler efficiency at 1 mA
* ==============================================================================
* efficiency.sp  efficiency at 1 mA
* ==============================================================================

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"] delay=3n
.include benches/lib/fixture.spice

.param vlogic={vdd}
.param ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.57
.include benches/lib/settled.spice

Vrect    vrect 0 {vdd}
Vset     iset  0 1
Vensrc   ensrc 0 pwl(0 0 1n 0 2n {vdd})

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13 gmin=1e-11
.save v(vout) v(vin) i(vrect) i(vctl) v(xdut.clk) @n.xdut.xcore.xps.xmb.nsg13_hv_pmos[ids]

.control
set xtrtol=7
tran 2n 3u

* The load sink carries exactly 1 mA while vout is above 0.3 V
let pin_w  = -v(vin) * i(vrect)
let pout_w = v(vout) * 1m
let ihi_a  = abs(@n.xdut.xcore.xps.xmb.nsg13_hv_pmos[ids])
meas tran pin   avg pin_w  from=1u to=3u
meas tran pout  avg pout_w from=1u to=3u
meas tran ictl  avg i(vctl) from=1u to=3u
meas tran ihi   avg ihi_a  from=1u to=3u
meas tran tclk  trig v(xdut.clk) val=0.55 rise=10 targ v(xdut.clk) val=0.55 rise=30
let period = tclk / 20
let efficiency_pct = 100 * pout / pin
echo "info: clock $&period s a period"
echo "info: charge per clk period from vout $&ihi A times the period (vhi rail, supervisor excluded)"
let qvout_pc = ihi * period * 1e12
let qvdd_pc  = ictl * period * 1e12
echo "info: charge per clk period: $&qvout_pc pC from vout, $&qvdd_pc pC from vdd with the controller"
print efficiency_pct
rusage time
.endc
.end
