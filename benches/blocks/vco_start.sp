* vco_start  start-up from the balanced state, tt 27 C
* ==============================================================================
* vco_start.sp  start-up of the ring from its balanced state
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
* Trapezoidal integration rings on the supply currents at the clock edges and
* biases their averages, so gear is used.
.options method=gear

.include spice/huia_ring_vco.spice
.include spice/huia_diff_to_cmos.spice

Vvco  vdd_vco  0 1.2
Vconv vdd_conv 0 1.2
Vbias vdd_bias 0 1.2
Ivco  vdd_bias ib_vco  1u
Iclamp vdd_bias ib_clamp 1u
Vref  vref 0 0.6
Iconv vdd_bias ib_conv 1u

Vctrl vctrl_src 0 0.6
Rctrl vctrl_src vctrl 10k
Cctrl vctrl 0 1p

Xvco  vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv vdd_conv 0 outp  outn   ib_conv clk huia_diff_to_cmos
Cclk  clk 0 20f

.save v(clk) v(outp) v(outn) v(vdd_vco)

.control
* The ring is left at its balanced operating point with no kick. Rounding in
* the first steps is enough to start it, so this shows the growth rate.
tran 0.1n 600n
let half = 0.6
let tfirst = 0
let t5 = 0
let t9 = 0
meas tran tfirst when v(clk)=$&half rise=1
meas tran t5 when v(clk)=$&half rise=5
meas tran t9 when v(clk)=$&half rise=9
* time for the differential output to reach 0.2 V, two thirds of its swing
let diff = abs(v(outp)-v(outn))
let tgrow = 0
meas tran tgrow when diff=0.2 rise=1
if t9 > t5 & tgrow > 0
  let period = (t9-t5)/4
  let periods = tgrow/period
  let fmhz = 1e-6/period
  let tgrowns = tgrow*1e9
  echo "balanced  swing_0p2v_ns $&tgrowns  f_mhz $&fmhz  periods $&periods"
else
  echo "balanced  no clock"
end

* supply ramp from zero, no kick and no initial condition
alter Vvco  dc=0
alter Vconv dc=0
alter Vbias dc=0
alter Vvco  pwl = [ 0 0 1u 1.2 ]
alter Vconv pwl = [ 0 0 1u 1.2 ]
alter Vbias pwl = [ 0 0 1u 1.2 ]
tran 0.1n 2u

* first clk edge during the ramp, and the frequency once vdd is settled
let tfirst = 0
let t5 = 0
let t9 = 0
meas tran tfirst when v(clk)=0.3 rise=1
meas tran t5 when v(clk)=0.6 rise=1 td=1.5u
meas tran t9 when v(clk)=0.6 rise=5 td=1.5u
if t9 > t5 & tfirst > 0
  meas tran vfirst find v(vdd_vco) at=$&tfirst
  let fmhz = 4e-6/(t9-t5)
  let tns = tfirst*1e9
  echo "ramp  first_clk_ns $&tns  vdd_at_first_clk $&vfirst  f_mhz $&fmhz"
else
  echo "ramp  no clock"
end
rusage trantime
.endc
.end
