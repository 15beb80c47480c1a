huia-doubler efficiency at 1 mA

.include spice/huia_core.spice
.include spice/huia_top.spice
.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"]
.include benches/lib/fixture.spice

.param vlogic={vdd}
.param ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.55
.include benches/lib/settled.spice

Vrect    vrect 0 {vdd}
Vset     iset  0 1
Vensrc   ensrc 0 {vdd}

.options method=gear reltol=1e-3
.save v(vout) v(vin) i(vrect) i(vctl) v(xdut.clk)

.control
tran 2n 3u
meas tran pin   avg par('-v(vin)*i(vrect)')                       from=1u to=3u
meas tran pout  avg par('v(vout)*1m*min(1, max(0, v(vout)/0.3))') from=1u to=3u
meas tran ictl  avg i(vctl)                                       from=1u to=3u
meas tran nclk  trig v(xdut.clk) val={vdd/2} rise=10 targ v(xdut.clk) val={vdd/2} rise=30
let efficiency_pct = 100 * pout / pin
let fclk_mhz = 20 / nclk / 1e6
let qvdd_pc = ictl * nclk / 20 * 1e12
echo "info: clock $&fclk_mhz MHz, charge per clk period from vdd $&qvdd_pc pC (controller included)"
print efficiency_pct
rusage time
.endc
.end
