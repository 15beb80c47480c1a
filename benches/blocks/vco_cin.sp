* vco_cin  small-signal input capacitance of vctrl, tt 27 C
* ==============================================================================
* vco_cin.sp  capacitance seen by the error amplifier at vctrl
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include spice/huia_ring_vco.spice
.include spice/huia_diff_to_cmos.spice

Vvco  vdd_vco  0 1.2
Vconv vdd_conv 0 1.2
Vbias vdd_bias 0 1.2
Ivco  vdd_bias ib_vco  1u
Iclamp vdd_bias ib_clamp 1u
Vref  vref 0 0.6
Iconv vdd_bias ib_conv 1u

* driven directly so that its current is the input current
Vctrl vctrl 0 dc 0.5 ac 1

Xvco  vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv vdd_conv 0 outp  outn   ib_conv clk huia_diff_to_cmos
Cclk  clk 0 20f

.control
* Taken at the balanced operating point of the ring; the V-to-I branch that
* vctrl drives carries the same DC current when the ring runs.
echo "cin  vctrl  c_ff_at_1mhz  c_ff_at_10mhz  idc_pa"
foreach vc 0.3 0.55 0.75
  alter Vctrl dc=$vc
  op
  let idc = -i(Vctrl)*1e12
  set idcs = "$&idc"
  ac dec 1 1e6 1e7
  let cinput = -imag(vctrl#branch)/(2*3.14159265*real(frequency))*1e15
  meas ac c1 find cinput at=1e6
  meas ac c2 find cinput at=1e7
  echo "cin  $vc  $&c1  $&c2  $idcs"
end
.endc
.end
