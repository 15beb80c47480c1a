* ==============================================================================
* huia_power_stage.spice  MPVD switches, flying capacitors and vhi selector
* ==============================================================================

.subckt huia_power_stage vin vdd vout vhi gnd g1 a2 g3 g4 g5 c6n c6h g7 g8 flag

* ------------------------------------------------------------------------------
* Stage 1 switches
* ------------------------------------------------------------------------------
* Widths balance the weighted switch resistance against gate charge from vout.
* S3 costs four times its gate charge at the input and carries every stack
* packet, so it stays near 11.5 Ohm while the vdd-driven switches go lower.

* S1  vin to x1b, 1.7 Ohm
XS1  x1b g1 vin  vin  sg13_lv_pmos w=120u l=0.13u ng=24 m=10
* S4  x1b to gnd, 1.0 Ohm
XS4  x1b g4 gnd  gnd  sg13_lv_nmos w=70u  l=0.13u ng=14 m=10
* S2  vin to x1t in its own well, 1.7 Ohm
XS2  x1t g2 vin  x1t  sg13_lv_pmos w=120u l=0.13u ng=24 m=10
* S3  x1t to v1, 11.5 Ohm
XS3  v1  g3 x1t  v1   sg13_hv_pmos w=64u  l=0.5u  ng=16 m=10

* ------------------------------------------------------------------------------
* Stage 2 switches
* ------------------------------------------------------------------------------
* S6 sees 2 vin across it at start-up while C2 is still empty, so it is thick
* oxide. Its well sits on x2t, so its body diode only charges C2, and its gate
* is driven from C2 itself, so it stays open in T4 however low vhi is.

* S5  v1 to x2b, 12 Ohm
XS5  x2b g5 v1   v1   sg13_hv_pmos w=60u  l=0.5u  ng=12 m=10
* S6  v1 to x2t, 12 Ohm
XS6  x2t g6 v1   x2t  sg13_hv_pmos w=60u  l=0.5u  ng=12 m=10
* S7  x2b to gnd, 7 Ohm
XS7  x2b g7 gnd  gnd  sg13_hv_nmos w=28u  l=0.6u  ng=4  m=10
* S8  x2t to vout, 11 Ohm with its gate at vin
XS8  vout g8 x2t vout sg13_hv_pmos w=90u  l=0.5u  ng=18 m=10

* ------------------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------------------
* C2 has its bottom plate on x2t, which swings far less than x2b.

* C1  420 pF
XC1A x1t x1b cap_cmim w=264.6u l=264.6u
XC1B x1t x1b cap_cmim w=264.6u l=264.6u
XC1C x1t x1b cap_cmim w=264.6u l=264.6u
XC1D x1t x1b cap_cmim w=264.6u l=264.6u
CB1  x1b gnd 29.4p

* C2  290 pF
XC2A x2b x2t cap_cmim w=310.9u l=310.9u
XC2B x2b x2t cap_cmim w=310.9u l=310.9u
CB2  x2t gnd 20.3p

* CB1, CB2  bottom-plate parasitics, estimate (7 %)

* ------------------------------------------------------------------------------
* S2 driver in the C1 domain
* ------------------------------------------------------------------------------
* Runs from C1 itself, so the gate swings x1b to x1t. Both devices are thick
* oxide because a2 sits at 0 while the domain is at vin to 2 vin.

XNC  g2  a2  x1b  gnd  sg13_hv_nmos w=30u l=0.6u ng=6
XPC  g2  a2  x1t  x1t  sg13_hv_pmos w=80u l=0.5u ng=16

* Start-up: holds S2 on while C1 is empty, about 6 uA from C1 while S2 is off
XRS  g2  x1b gnd  rhigh w=0.5u l=61u

* ------------------------------------------------------------------------------
* S6 driver in the C2 domain
* ------------------------------------------------------------------------------
* The gate swings x2b to x2t. The pull-down is cascoded from vin and driven
* from vdd (c6n), so it is off whenever x2b is low outside T2. The pull-up's
* gate drive bottoms out at x2b rather than gnd, so it sees at most the C2
* voltage while x2t rides above vout in T4.

Xd6P c6h c6p vhi  gnd  x2b huia_gate_driver_hv2 wn=2u wp=4u

XN6A g6  vin n6   gnd  sg13_hv_nmos w=24u l=0.6u ng=4
XN6B n6  c6n x2b  gnd  sg13_hv_nmos w=24u l=0.6u ng=4
XP6  g6  c6p x2t  x2t  sg13_hv_pmos w=16u l=0.5u ng=4

* Start-up: holds S6's gate at x2b while C2 is empty, about 3 uA from C2
XRS6 g6  x2b gnd  rhigh w=0.5u l=92u

* ------------------------------------------------------------------------------
* vhi selector
* ------------------------------------------------------------------------------
* Until the flag rises, vhi is topped up from x1t in every B state through
* MC1 and MC2, so it stays well above vin and the upper switches can open
* while vout is still low. MA only lifts vhi to vin minus a threshold before the
* first B state. Once the flag is high, MB ties vhi to vout and MC2 opens, so
* vout can't leak back into x1t. MB's well is on vhi to block vhi from
* discharging into the empty output.

XLF  flag fh fhb vdd vhi gnd huia_level_shifter

XMA  vhi  vhi vin  vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMC1 mc   g3  x1t  vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMC2 vhi  fh  mc   vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMB  vhi  fhb vout vhi  sg13_hv_pmos w=100u l=0.5u ng=20

* reservoir, bottom plate on gnd
XCH  vhi  gnd cap_cmim w=182.6u l=182.6u

* ------------------------------------------------------------------------------
* DC leakers
* ------------------------------------------------------------------------------
* 10 MOhm each. With every switch open these nodes are held only by junction
* and subthreshold leakage, so the operating point would not converge. Together
* they draw under 1 uA in operation.

XRL1 vhi  vin  gnd  rhigh w=0.5u l=3680u
XRL2 x1b  gnd  gnd  rhigh w=0.5u l=3680u
XRL3 x1t  x1b  gnd  rhigh w=0.5u l=3680u
XRL4 v1   x1t  gnd  rhigh w=0.5u l=3680u
XRL5 x2b  gnd  gnd  rhigh w=0.5u l=3680u
XRL6 x2t  x2b  gnd  rhigh w=0.5u l=3680u
XRL7 mc   vhi  gnd  rhigh w=0.5u l=3680u

* ------------------------------------------------------------------------------
* Wire loads, estimate
* ------------------------------------------------------------------------------

CWX1B x1b gnd 0.5p
CWX1T x1t gnd 0.5p
CWV1  v1  gnd 0.5p
CWX2B x2b gnd 0.5p
CWX2T x2t gnd 0.5p
CWG1  g1  gnd 0.1p
CWG2  g2  gnd 0.1p
CWG3  g3  gnd 0.1p
CWG4  g4  gnd 0.1p
CWG5  g5  gnd 0.1p
CWG6  g6  gnd 0.1p
CWG7  g7  gnd 0.1p
CWG8  g8  gnd 0.1p
CWC6  c6p gnd 20f
CWHI  vhi gnd 0.2p

.ends huia_power_stage
