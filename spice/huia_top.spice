* ==============================================================================
* huia_top.spice  regulated voltage doubler, top level
* ==============================================================================
* The sequencer runs in Icarus through d_cosim. Decks define its model:
*   .model huia_seq_cosim d_cosim simulation="ivlng"
*   + sim_args=["$ROOT/build/rtl/huia_sequencer.vvp"] delay=3n
* The 3 ns delay must stay above the decks' 2 ns step, because d_cosim
* otherwise cuts ngspice's step back and can't abandon it.
* vlogic is the logic level of the bridges, normally the corner's vdd.

.subckt huia_top vin vdd vout vref en gnd vlogic=1.2

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
Xbias    vdd gnd ib_amp ib_vco ib_clamp ib_conv ib_sup huia_bias
Xdivider vout vfb gnd                                 huia_divider
Xamp     vdd gnd vfb vref vctrl en flag ib_amp        huia_error_amp
Xvco     vdd gnd vctrl vref ib_vco ib_clamp vcop vcon huia_ring_vco
Xconv    vdd gnd vcop vcon ib_conv clk                huia_diff_to_cmos
Xsup     vdd gnd vin vout flag ib_sup                 huia_supervisor

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The bridges stand for the flops' clock-to-output delay and output edge,
* which the phase buffers sharpen again. Their delays are set, because XSPICE
* defaults to 1 ns. With shorter ones (20 ps and 80 ps, then 100 ps and
* 200 ps) the transient stopped now and then just after a clock edge with a
* timestep too small, cause unrecorded.
Aseqin   [clk en] [clk_d en_d]                        huia_seq_in
Aseq     [clk_d en_d] [qa_d qb_d qc_d qd_d]           huia_seq_cosim
Aseqout  [qa_d qb_d qc_d qd_d] [qa qb qc qd]          huia_seq_out
.model huia_seq_in  adc_bridge (in_low={vlogic/2} in_high={vlogic/2} rise_delay=300p fall_delay=300p)
.model huia_seq_out dac_bridge (out_low=0 out_high={vlogic} out_undef=0 t_rise=500p t_fall=500p)

* clock load of four flops and wire, estimate
CWclk    clk gnd 20f

* phase buffers
XIa1     qan qa  vdd gnd                              sg13g2_inv_2
XIa2     pa  qan vdd gnd                              sg13g2_inv_2
XIb1     qbn qb  vdd gnd                              sg13g2_inv_2
XIb2     pb  qbn vdd gnd                              sg13g2_inv_2
XIc1     qcn qc  vdd gnd                              sg13g2_inv_2
XIc2     pc  qcn vdd gnd                              sg13g2_inv_2
XId1     qdn qd  vdd gnd                              sg13g2_inv_2
XId2     pd  qdn vdd gnd                              sg13g2_inv_2

* phase wires to the core, estimate
CWpa     pa  gnd 10f
CWpb     pb  gnd 10f
CWpc     pc  gnd 10f
CWpd     pd  gnd 10f

* ------------------------------------------------------------------------------
* Power core and capacitors
* ------------------------------------------------------------------------------
Xcore    vin vdd vout vhi gnd pa pb pc pd en flag     huia_core
Xcout    vout gnd                                     huia_output_cap
Xcin     vin gnd                                      huia_input_cap

.ends huia_top
