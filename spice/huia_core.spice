* ==============================================================================
* huia_core.spice  drawn core, phases to power stage
* ==============================================================================

.subckt huia_core vin vdd vout vhi gnd pa pb pc pd en flag

Xnov pa pb pc pd en g3 a an b c cn d vdd gnd huia_nonoverlap

* ------------------------------------------------------------------------------
* Low-side paths
* ------------------------------------------------------------------------------

Xd1  b   g1  vdd gnd huia_gate_driver_lv wn=3.5u wp=10.5u
Xd4  an  g4  vdd gnd huia_gate_driver_lv wn=2.2u wp=6.6u
Xd2  an  a2  vdd gnd huia_gate_driver_lv wn=1u   wp=3u
Xd6n cn  c6n vdd gnd huia_gate_driver_lv wn=0.5u wp=1.5u

* ------------------------------------------------------------------------------
* High-side paths
* ------------------------------------------------------------------------------

Xlb  b   bh  bhb vdd vhi gnd huia_level_shifter
Xlc  c   ch  chb vdd vhi gnd huia_level_shifter
Xld  d   dh  dhb vdd vhi gnd huia_level_shifter

Xd3  bh  g3  vhi gnd gnd huia_gate_driver_hv  wn=8u  wp=24u
Xd7  ch  g7  vhi gnd gnd huia_gate_driver_hv2 wn=5u  wp=15u
Xd5  dh  g5  vhi gnd gnd huia_gate_driver_hv  wn=8u  wp=24u
* S8 gate swings vin to vhi
Xd8  dh  g8  vhi gnd vin huia_gate_driver_hv  wn=19u wp=35u

* ------------------------------------------------------------------------------
* Wire loads, estimate
* ------------------------------------------------------------------------------

CWBH bh  gnd 10f
CWCH ch  gnd 10f
CWDH dh  gnd 10f
CWA2 a2  gnd 30f
CWC6 c6n gnd 20f

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------

Xps  vin vdd vout vhi gnd g1 a2 g3 g4 g5 c6n ch g7 g8 flag huia_power_stage

.ends huia_core
