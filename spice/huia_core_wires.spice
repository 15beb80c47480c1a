* ==============================================================================
* huia_core_wires.spice  wire-load estimates of the schematic core
* ==============================================================================
* Ideal capacitors fail LVS, so the drawn cells carry none. Instances reach the
* core's inner nodes by their hierarchical names, for example
*   Xwires xcore.bh ... huia_core_wires
* and are left out once the core is simulated from its extracted netlist.

.subckt huia_core_wires bh ch dh bhb ah a2 h8 a2h
+ a an b c cn d s3on
+ x1b x1t v1 x2b x2t g1 g2 g3 g4 g5 g6 g7 g8 c6p e8 s3s vhi gnd

* ------------------------------------------------------------------------------
* Core level
* ------------------------------------------------------------------------------

CWBH  bh   gnd 10f
CWCH  ch   gnd 10f
CWDH  dh   gnd 10f
CWBB  bhb  gnd 10f
CWAH  ah   gnd 10f
CWA2  a2   gnd 30f
CWH8  h8   gnd 30f
CWA3  a2h  gnd 30f

* ------------------------------------------------------------------------------
* Non-overlap generator
* ------------------------------------------------------------------------------

CWA   a    gnd 20f
CWAN  an   gnd 20f
CWB   b    gnd 20f
CWC   c    gnd 20f
CWCN  cn   gnd 20f
CWD   d    gnd 20f
CWS   s3on gnd 5f

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------
* CB1 and CB2 are the Metal5 bottom plates of C1 and C2 over Metal1, 10 aF/um2
* of area plus 27.5 aF/um of edge (about 0.7 % of each array).

CB1   x1b  gnd 2.92p
CB2   x2t  gnd 2.00p

CWX1B x1b  gnd 0.5p
CWX1T x1t  gnd 0.5p
CWV1  v1   gnd 0.5p
CWX2B x2b  gnd 0.5p
CWX2T x2t  gnd 0.5p
CWG1  g1   gnd 0.1p
CWG2  g2   gnd 0.1p
CWG3  g3   gnd 0.1p
CWG4  g4   gnd 0.1p
CWG5  g5   gnd 0.1p
CWG6  g6   gnd 0.1p
CWG7  g7   gnd 0.1p
CWG8  g8   gnd 0.1p
CWC6  c6p  gnd 20f
CWE8  e8   gnd 20f
CWS3  s3s  gnd 5f
CWHI  vhi  gnd 0.2p

.ends huia_core_wires
