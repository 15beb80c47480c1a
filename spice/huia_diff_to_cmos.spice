* ==============================================================================
* huia_diff_to_cmos.spice  VCO outputs to a vdd-rail clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Latch gate
* ------------------------------------------------------------------------------

.subckt huia_diff_to_cmos_nor vdd gnd a b y
XP1 mid a   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XP2 y   b   mid vdd sg13_lv_pmos w=1u   l=0.13u
XN1 y   a   gnd gnd sg13_lv_nmos w=0.3u l=0.13u
XN2 y   b   gnd gnd sg13_lv_nmos w=0.3u l=0.13u
.ends huia_diff_to_cmos_nor

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
* The VCO swings one PMOS diode drop below vdd, so the pair folds its current
* through PMOS mirrors into two push-pull outputs (high and highb) that reach
* both rails. The NOR latch flips where high and highb cross, and both
* crossings come from identical paths, so the duty cycle rests on matching
* rather than on the ratio of rise to fall delay.

.subckt huia_diff_to_cmos vdd gnd inp inn ibias clk

* bias, 2 uA tail and 1.5 uA output sinks
XMB  ibias ibias gnd gnd sg13_lv_nmos w=1u   l=1u
XMT  tail  ibias gnd gnd sg13_lv_nmos w=2u   l=1u

* The output sinks kick the bias line at every edge through their drain
* overlap, so the line is bypassed to ground (54 fF, bottom plate on gnd).
XCB  ibias gnd cap_cmim w=6u l=6u

* input pair into PMOS diodes
XM1  gatep inp   tail gnd sg13_lv_nmos w=1u  l=0.5u
XM2  gaten inn   tail gnd sg13_lv_nmos w=1u  l=0.5u
XP1  gatep gatep vdd  vdd sg13_lv_pmos w=2u  l=0.3u
XP2  gaten gaten vdd  vdd sg13_lv_pmos w=2u  l=0.3u

* Push-pull outputs. The mirror gives 2.7 uA against a 1.5 uA sink, so the
* rise nets 1.2 uA and the fall 1.5 uA.
XP3  high  gatep vdd  vdd sg13_lv_pmos w=2.7u l=0.3u
XN3  high  ibias gnd  gnd sg13_lv_nmos w=1.5u l=1u
XP4  highb gaten vdd  vdd sg13_lv_pmos w=2.7u l=0.3u
XN4  highb ibias gnd  gnd sg13_lv_nmos w=1.5u l=1u

* set-reset latch
XL1  vdd gnd high  state  stateb huia_diff_to_cmos_nor
XL2  vdd gnd highb stateb state  huia_diff_to_cmos_nor

* clock driver, with a matching dummy on the other latch node
XP5  clk   stateb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN5  clk   stateb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
XP6  dummy state  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN6  dummy state  gnd gnd sg13_lv_nmos w=0.6u l=0.13u

* wire load, estimate
CW1  high  gnd 0.5f
CW2  highb gnd 0.5f

.ends huia_diff_to_cmos
