* vco_cpu  CPU time of a 2 us transient at 100 MHz, tt 27 C
* ==============================================================================
* vco_cpu.sp  simulation cost of the clock source at 100 MHz
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
* integration settings of the converter decks
.options method=gear reltol=1e-3

.include spice/huia_ring_vco.spice
.include spice/huia_diff_to_cmos.spice

Vvco  vdd_vco  0 1.2
Vconv vdd_conv 0 1.2
Vbias vdd_bias 0 1.2
Ivco  vdd_bias ib_vco  1u
Iclamp vdd_bias ib_clamp 1u
Vref  vref 0 0.6
Iconv vdd_bias ib_conv 1u

Vctrl vctrl_src 0 0.765
Rctrl vctrl_src vctrl 10k
Cctrl vctrl 0 1p

Xvco  vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv vdd_conv 0 outp  outn   ib_conv clk huia_diff_to_cmos
Cclk  clk 0 20f

.save v(clk)
.ic v(xvco.p1)=1.2 v(xvco.n1)=0.9

.control
tran 0.2n 2u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=0.6 rise=10
meas tran t2 when v(clk)=0.6 rise=110
if t2 > t1 & t1 > 0
  let fmhz = 100e-6/(t2-t1)
  echo "cpu  f_mhz $&fmhz"
else
  echo "cpu  no clock"
end
rusage trantime
rusage tranpoints
.endc
.end
