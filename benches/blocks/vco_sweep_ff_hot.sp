* vco_sweep_ff_hot  clock frequency against vctrl, ff 85 C
* ==============================================================================
* vco_sweep_ff_hot.sp  clock frequency against vctrl at a corner
* ==============================================================================

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
* Trapezoidal integration rings on the supply currents at the clock edges and
* biases their averages, so gear is used.
.options method=gear

.include spice/huia_ring_vco.spice
.include spice/huia_diff_to_cmos.spice

* supplies, split to measure each block
Vvco  vdd_vco  0 1.2
Vconv vdd_conv 0 1.2
Vbias vdd_bias 0 1.2

* bias currents from the bias block
Ivco  vdd_bias ib_vco  1u
Iclamp vdd_bias ib_clamp 1u
Vref  vref 0 0.6
Iconv vdd_bias ib_conv 1u

* control voltage through the amplifier output resistance
Vctrl vctrl_src 0 0.5
Rctrl vctrl_src vctrl 10k
Cctrl vctrl 0 1p

Xvco  vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv vdd_conv 0 outp  outn   ib_conv clk huia_diff_to_cmos

* sequencer flops and wire, estimate
Cclk  clk 0 20f

* saved vectors
.save v(clk) i(Vvco) i(Vconv)

* unbalanced start
.ic v(xvco.p1)=1.2 v(xvco.n1)=0.9

.control
set vdds = ( 1.0 1.3 )
set vctrls = ( 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 )
echo "table  vdd  vctrl  f_mhz  duty_pct  ivco_ua  iconv_ua  vk_mv"
foreach vd $vdds
  let fprev = 0
  let vprev = 0
  alter Vvco  dc=$vd
  alter Vconv dc=$vd
  alter Vbias dc=$vd
  foreach vc $vctrls
    alter Vctrl dc=$vc
    * about sixteen periods from a rough guess of the corner's curve
    let vcn = $vc
    let fguess = 12*1e6*exp((vcn-0.3)/0.1)
    if fguess > 150e6
      let fguess = 150e6
    end
    let tstop = 16/fguess
    let tstep = tstop/4000
    tran $&tstep $&tstop
    let half = $vd/2
    let t1 = 0
    let t2 = 0
    let tf = 0
    meas tran t1 when v(clk)=$&half rise=3
    meas tran t2 when v(clk)=$&half rise=7
    meas tran tf when v(clk)=$&half fall=1 td=$&t1
    if t2 > t1 & tf > t1 & t1 > 0
      let freq = 4/(t2-t1)
      let duty = 100*(tf-t1)*freq
      meas tran ivco avg i(Vvco) from=$&t1 to=$&t2
      meas tran iconv avg i(Vconv) from=$&t1 to=$&t2
      let fmhz = freq/1e6
      let ivcoua = -ivco*1e6
      let iconvua = -iconv*1e6
      * Vk is vctrl per e-fold of frequency over the step below this row
      let vk = 0
      if fprev > 0
        let vk = 1000*(vcn-vprev)/ln(freq/fprev)
      end
      let fprev = freq
      let vprev = vcn
      echo "table  $vd  $vc  $&fmhz  $&duty  $&ivcoua  $&iconvua  $&vk"
    else
      echo "table  $vd  $vc  no clock"
    end
  end
end
rusage totcputime
.endc
.end
