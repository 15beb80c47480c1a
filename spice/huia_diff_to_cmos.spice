* ==============================================================================
* huia_diff_to_cmos.spice  VCO outputs to a vdd-rail clock
* ==============================================================================
* The VCO swings one PMOS diode drop below vdd, so an NMOS pair into PMOS
* diodes takes it first. The output stage is a symmetric OTA output: one
* diode is mirrored straight onto swing, the other through an NMOS mirror, so
* swing rises and falls on the same current and reaches both rails. There is
* no positive feedback anywhere, because a regenerating node flipped by these
* currents outruns the simulator's time step.

.subckt huia_diff_to_cmos vdd gnd inp inn ibias clk

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 2 units in the tail
XMB  ibias ibias gnd gnd sg13_lv_nmos w=1u   l=1u
XMT  tail  ibias gnd gnd sg13_lv_nmos w=2u   l=1u

* The tail drain kicks the bias line at every edge through its overlap, so the
* line is bypassed to ground (54 fF, bottom plate on gnd).
XCB  ibias gnd cap_cmim w=6u l=6u

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* input pair into PMOS diodes
XM1  gatep inn   tail gnd sg13_lv_nmos w=1u   l=0.5u
XM2  gaten inp   tail gnd sg13_lv_nmos w=1u   l=0.5u
XP1  gatep gatep vdd  vdd sg13_lv_pmos w=2u   l=0.3u
XP2  gaten gaten vdd  vdd sg13_lv_pmos w=2u   l=0.3u

* Output, 1.5 times the tail each way. The NMOS mirror is short and narrow,
* so its extra delay on the falling edge stays near 0.1 ns.
XP3  swing gaten vdd  vdd sg13_lv_pmos w=3u   l=0.3u
XP4  fold  gatep vdd  vdd sg13_lv_pmos w=3u   l=0.3u
XN3  fold  fold  gnd  gnd sg13_lv_nmos w=0.5u l=0.3u
XN4  swing fold  gnd  gnd sg13_lv_nmos w=0.5u l=0.3u

* wire load, estimate
CW1  swing gnd 0.5f

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------
* The first inverter is long, so it draws little crossing current from the
* slow edges on swing.
XP5  swingb swing vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XN5  swingb swing gnd gnd sg13_lv_nmos w=0.3u l=0.3u
XP6  clk   swingb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN6  clk   swingb gnd gnd sg13_lv_nmos w=0.6u l=0.13u

.ends huia_diff_to_cmos
