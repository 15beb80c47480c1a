* ==============================================================================
* vco_corner_circuit.sp  circuit of vco_corners, one corner a load
* ==============================================================================
* vco_corners writes the corner's libraries, temperature and vsup ahead of
* this file and loads both with source.

.options method=gear

.include spice/huia_bias.spice
.include spice/huia_ring_vco.spice
.include spice/huia_diff_to_cmos.spice

* supplies, split to measure each block
Vvco   vdd_vco  0 {vsup}
Vconv  vdd_conv 0 {vsup}
Vbias  vdd_bias 0 {vsup}

* reference and control voltage, each through 10 kOhm
Vref   vref_src  0 0.6
Rref   vref_src  vref 10k
Vctrl  vctrl_src 0 0.6
Rctrl  vctrl_src vctrl 10k
Cctrl  vctrl 0 1p

* bias block, the outputs of other blocks into diodes like theirs
Xbias  vdd_bias 0 ib_amp ib_vco ib_clamp ib_conv ib_sup huia_bias
XDA    ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=2u m=2
XDS    ib_sup ib_sup 0 0 sg13_lv_nmos w=2u l=2u

Xvco   vdd_vco  0 vctrl vref ib_vco ib_clamp outp outn huia_ring_vco
Xconv  vdd_conv 0 outp outn ib_conv clk huia_diff_to_cmos

* sequencer flops and wire, estimate
Cclk   clk 0 20f

.save v(clk) i(Vvco) i(Vconv) i(Vbias)

* unbalanced start
.ic v(xvco.p1)={vsup} v(xvco.n1)={vsup-0.3}
