* conv_points  clock duty and block currents from floor to ceiling, tt 27 C
* ==============================================================================
* conv_points.sp  duty cycle and supply current at four control points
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

Vctrl vctrl_src 0 0.5
Rctrl vctrl_src vctrl 10k
Cctrl vctrl 0 1p

Xvco  vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv vdd_conv 0 outp  outn   ib_conv clk huia_diff_to_cmos

* sequencer flops and wire, estimate
Cclk  clk 0 20f

.save v(clk) v(vctrl) i(Vvco) i(Vconv)
.ic v(xvco.p1)=1.2 v(xvco.n1)=0.9

.control
* floor, vref - 0.1 V, vref and ceiling, with rough rates from vco_corners
set vctrls = ( 0.25 0.5 0.6 0.85 )
set fnoms  = ( 0.8e6 8e6 26e6 93e6 )
echo "point  vdd  vctrl  f_mhz  duty_pct  ivco_ua  iconv_ua  vctrl_ripple_mv"
foreach vd 1.0 1.2 1.3
  alter Vvco  dc=$vd
  alter Vconv dc=$vd
  alter Vbias dc=$vd
  let index = 1
  foreach vc $vctrls
    alter Vctrl dc=$vc
    let fnom = $fnoms[$&index]
    let index = index + 1
    let tstop = 14/fnom
    let tstep = tstop/5000
    tran $&tstep $&tstop
    let half = $vd/2
    let t1 = 0
    let t2 = 0
    let tf = 0
    meas tran t1 when v(clk)=$&half rise=4
    meas tran t2 when v(clk)=$&half rise=12
    meas tran tf when v(clk)=$&half fall=1 td=$&t1
    if t2 > t1 & tf > t1 & t1 > 0
      let freq = 8/(t2-t1)
      let fmhz = freq/1e6
      let duty = 100*(tf-t1)*freq
      meas tran ivco avg i(Vvco) from=$&t1 to=$&t2
      meas tran iconv avg i(Vconv) from=$&t1 to=$&t2
      meas tran ripple pp v(vctrl) from=$&t1 to=$&t2
      let ivcoua = -ivco*1e6
      let iconvua = -iconv*1e6
      let ripplemv = ripple*1e3
      echo "point  $vd  $vc  $&fmhz  $&duty  $&ivcoua  $&iconvua  $&ripplemv"
    else
      echo "point  $vd  $vc  no clock"
    end
    rusage trantime
  end
end
.endc
.end
