* ==============================================================================
* huia_power_stage.spice  MPVD switches, flying capacitors and vhi selector
* ==============================================================================

.subckt huia_power_stage vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 c6h g7 e8 h8 flag s3s

* ------------------------------------------------------------------------------
* Stage 1 switches
* ------------------------------------------------------------------------------
* S3 and S5 are driven from vmid, so their gate charge comes from stage 1 and
* they could be widened to cut the stack resistance at 1.0 V.

* S1  vin to x1b, 1.7 Ohm
XS1  x1b g1 vin  vin  sg13_lv_pmos w=120u l=0.13u ng=24 m=10
* S4  x1b to gnd, 1.0 Ohm
XS4  x1b g4 gnd  gnd  sg13_lv_nmos w=70u  l=0.13u ng=14 m=10
* S2  vin to x1t in its own well, 1.7 Ohm
XS2  x1t g2 vin  x1t  sg13_lv_pmos w=120u l=0.13u ng=24 m=10
* S3  x1t to v1, 8.2 Ohm
XS3  v1  g3 x1t  w3   sg13_hv_pmos w=64u  l=0.5u  ng=16 m=14

* S3 conduction replica for the A interlock and the S5 enable. It outdrives
* the sink while S3's gate is less than about 0.5 V above threshold (S3 near
* 50 Ohm). At the end of B, when this is read, x1t still equals v1. The sink
* is gated by g3 itself, so it turns on as the replica turns off and draws
* nothing while S3 is on.
XMR  s3s g3  x1t  w3   sg13_hv_pmos w=40u  l=0.5u  ng=8
XMK  s3s g3  gnd  gnd  sg13_hv_nmos w=2u   l=0.6u

* ------------------------------------------------------------------------------
* Stage 2 switches
* ------------------------------------------------------------------------------
* S6 sees 2 vin across it at start-up while C2 is still empty, so it is thick
* oxide. Its gate is driven from C2 itself, so it stays open in T4 however low
* vhi is.

* S5  v1 to x2b, 8.6 Ohm
XS5  x2b g5 v1   v1   sg13_hv_pmos w=60u  l=0.5u  ng=12 m=14
* S6  v1 to x2t, 8.6 Ohm
XS6  x2t g6 v1   w6   sg13_hv_pmos w=60u  l=0.5u  ng=12 m=14
* S7  x2b to gnd, 7 Ohm
XS7  x2b g7 gnd  gnd  sg13_hv_nmos w=28u  l=0.6u  ng=4  m=10
* S8  x2t to vout, 11 Ohm with its gate at vin
XS8  vout g8 x2t w8   sg13_hv_pmos w=90u  l=0.5u  ng=18 m=10

* ------------------------------------------------------------------------------
* Well selectors
* ------------------------------------------------------------------------------
* Each upper PMOS switch has its well on the higher of its two terminals, so
* no source or drain junction opens into the vertical PNP. While the terminals
* are within a threshold both selector devices are off. A third device on the
* switch's own gate then ties the well to one terminal, because the gate-well
* capacitance pulled the well 0.5 V below both terminals as the switch closed.
* The leaker holds the well at the operating point.
*
* In T4, x2t jumps about 2 V in under a nanosecond when S5 closes, and a 2 um
* selector left the x2t junctions of S6 and S8 forward-biased by up to 0.45 V.
* XW6D therefore ties S6's well to x2t while S8 is driven on, and the S8
* selectors are 10 um.

XW3A w3  v1  x1t  w3   sg13_hv_pmos w=2u   l=0.5u
XW3B w3  x1t v1   w3   sg13_hv_pmos w=2u   l=0.5u
XW3C w3  g3  x1t  w3   sg13_hv_pmos w=10u  l=0.5u  ng=2
XRW3 w3  v1  gnd  rhigh w=0.5u l=3680u

XW6A w6  x2t v1   w6   sg13_hv_pmos w=2u   l=0.5u
XW6B w6  v1  x2t  w6   sg13_hv_pmos w=2u   l=0.5u
XW6C w6  g6  v1   w6   sg13_hv_pmos w=10u  l=0.5u  ng=2
XW6D w6  g8  x2t  w6   sg13_hv_pmos w=20u  l=0.5u  ng=4
XRW6 w6  x2t gnd  rhigh w=0.5u l=3680u

XW8A w8  vout x2t w8   sg13_hv_pmos w=10u  l=0.5u  ng=2
XW8B w8  x2t vout w8   sg13_hv_pmos w=10u  l=0.5u  ng=2
XW8C w8  g8  vout w8   sg13_hv_pmos w=10u  l=0.5u  ng=2
XRW8 w8  vout gnd rhigh w=0.5u l=3680u

* ------------------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------------------
* C2 has its bottom plate on x2t, which swings far less than x2b.

* C1  420 pF, units below the 5625 um2 limit of one MIM
XC1  x1t x1b cap_cmim w=74.84u l=74.84u m=50

* C2  290 pF
XC2  x2b x2t cap_cmim w=74.32u l=74.32u m=35

* ------------------------------------------------------------------------------
* S2 driver in the C1 domain
* ------------------------------------------------------------------------------
* Runs from C1 itself, so the gate swings x1b to x1t. Both devices are thick
* oxide because their gates sit at 0 while the domain is at vin to 2 vin. The
* pull-down is driven from vhi (a2h), because 1.0 V on a thick gate took about
* 10 ns to close S2 at ss, 0 C.

XNC  g2  a2h x1b  gnd  sg13_hv_nmos w=16u l=0.6u ng=4
XPC  g2  a2  x1t  x1t  sg13_hv_pmos w=200u l=0.5u ng=40

* Start-up pull-down driven from a2 (vdd). While vhi is still below a
* threshold a2h stays low, and XRS alone is too slow to close S2 within one
* A state, so C1 never charged and x1t never reached 2 vin.
XNCS g2  a2  x1b  gnd  sg13_hv_nmos w=8u  l=0.6u ng=2

* Start-up: holds S2 on while C1 is empty, about 6 uA from C1 while S2 is off
XRS  g2  x1b gnd  rhigh w=0.5u l=61u

* ------------------------------------------------------------------------------
* S6 driver in the C2 domain
* ------------------------------------------------------------------------------
* The gate swings x2b to x2t. Both halves are driven by c6p, which swings x2b
* to vhi, so the pull-down sees the full vhi drive in T2 and is off whenever
* c6p sits at x2b. The cascode's gate on vhi keeps its gate-drain below the
* rating while x2t rides above vout in T4.

Xd6P c6h c6p vhi  gnd  x2b huia_gate_driver_hv2 wn=3u wp=8u

XN6A g6  vhi n6   gnd  sg13_hv_nmos w=16u l=0.6u ng=4
XN6B n6  c6p x2b  gnd  sg13_hv_nmos w=16u l=0.6u ng=4
XP6  g6  c6p x2t  x2t  sg13_hv_pmos w=16u l=0.5u ng=4

* Start-up: holds S6's gate at x2b while C2 is empty, about 3 uA from C2
XRS6 g6  x2b gnd  rhigh w=0.5u l=92u

* ------------------------------------------------------------------------------
* S8 driver
* ------------------------------------------------------------------------------
* e8 swings gnd to vhi and is high in D. Its rise pulls g8 down to about a
* threshold below vout through MC8, so S8 conducts as a diode once x2t passes
* vout. h8 is the last-stage input of the S5 driver, so the hard pull to vin
* starts with S5 closing, which holds x2t near vout. A plain delay of 2 ns let
* x2t reach 4.0 V at fast_hot. The pull-up stack opens S8 only after h8 has
* released XN8, because the two otherwise fought for about 3 pC per packet.

XP8V p8  h8  vhi  vhi  sg13_hv_pmos w=80u l=0.5u ng=16
XP8U g8  e8  p8   vhi  sg13_hv_pmos w=80u l=0.5u ng=16

XMC8 k8  vr8 g8   g8   sg13_hv_pmos w=120u l=0.5u ng=24
XMQ8 k8  e8  vin  gnd  sg13_hv_nmos w=60u  l=0.6u ng=12

* diode bias, about 2 |Vtp| below vout, 0.3 uA
XPR1 r8  r8  vout vout sg13_hv_pmos w=8u  l=0.5u ng=2
XPR2 vr8 vr8 r8   r8   sg13_hv_pmos w=8u  l=0.5u ng=2
XRR8 vr8 gnd gnd  rhigh w=0.5u l=1840u
XCR8 vr8 gnd cap_cmim w=36u l=36u

* hard pull, 120 um to move the 2 pF gate within the x2t rise
XN8  g8   h8  vin  gnd  sg13_hv_nmos w=120u l=0.6u ng=24

* ------------------------------------------------------------------------------
* vhi selector
* ------------------------------------------------------------------------------
* Until the flag rises, vhi is topped up from x1t in every B state through
* MC1 and MC2, so it stays well above vin and the upper switches can open
* while vout is still low. MA only lifts vhi to vin minus a threshold before
* the first B state, which is too little for the drivers at ss, 0 C, and MC1
* needs g3 low. The diode MD therefore lifts vhi to 2 vin minus a threshold
* from the first B state on, and the drivers start from that. Once the flag
* is high, MB ties vhi to vout and MC2 opens, so vout can't leak back into
* x1t. MB's well is on vhi to block vhi from discharging into the empty
* output.

XLF  flag fh fhb vdd vhi gnd huia_level_shifter

XMA  vhi  vhi vin  vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMD  vhi  vhi x1t  vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMC1 mc   g3  x1t  vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMC2 vhi  fh  mc   vhi  sg13_hv_pmos w=20u  l=0.5u ng=4
XMB  vhi  fhb vout vhi  sg13_hv_pmos w=100u l=0.5u ng=20

* reservoir, bottom plate on gnd
XCH  vhi  gnd cap_cmim w=74.55u l=74.55u m=6

* ------------------------------------------------------------------------------
* Middle rail for the S3 and S5 drivers
* ------------------------------------------------------------------------------
* vmid is refilled from x1t in every B state and sits near 2 vin. S3 and S5
* open with their gates at their own sources, so they are driven from vmid
* and their gate charge costs stage 1 instead of the output. XMMA holds vmid
* a threshold below vin before the first B state and the diode XMMD a
* threshold below 2 vin after it, until XMM takes over. The reservoir keeps
* the droop per B state near 0.1 V, because a lower vmid leaves S5 leaking v1
* into S7 in T2.

XMM  vmid g3  x1t  vmid sg13_hv_pmos w=60u  l=0.5u ng=12
XMMA vin  vin  vmid gnd  sg13_hv_nmos w=4u   l=0.6u
XMMD vmid vmid x1t  vmid sg13_hv_pmos w=10u  l=0.5u ng=2
XRL8 vmid x1t  gnd  rhigh w=0.5u l=3680u

* reservoir, 40 pF
XCM  vmid gnd cap_cmim w=66.67u l=66.67u m=6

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

.ends huia_power_stage
