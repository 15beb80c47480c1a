* ==============================================================================
* huia_core.spice  drawn core, phases to power stage
* ==============================================================================

.subckt huia_core vin vdd vout vhi gnd pa pb pc pd en flag

Xnov pa pb pc pd en s3s a an b bn c cn d vdd gnd huia_nonoverlap

* ------------------------------------------------------------------------------
* Low-side paths
* ------------------------------------------------------------------------------

Xd1  b   g1  vdd gnd huia_gate_driver_lv wn=10u  wp=30u
Xd4  an  g4  vdd gnd huia_gate_driver_lv wn=6.6u wp=20u
* a2 holds XPC's 200 um gate against x1t's edges: three times the first cut,
* which left 1.83 V across its last PMOS at fast_hot (Design failures 6.12)
Xd2  an  a2  vdd gnd huia_gate_driver_lv wn=9u   wp=27u

* ------------------------------------------------------------------------------
* High-side paths
* ------------------------------------------------------------------------------

Xla  a   ah  ahb vdd vhi gnd huia_level_shifter
Xlb  b   bn  bh  bhb vhi gnd huia_level_shifter_dual
Xlc  c   ch  chb vdd vhi gnd huia_level_shifter
Xld  d   dh  dhb vdd vhi gnd huia_level_shifter

* S3 opens from the fast fall of bh, through a first stage on vhi. S5 closes
* only once the S3 replica reads S3 on, because S5 closing first dumped v1
* into the empty x2b. The S8 hard pull is taken from the S5 driver.
* The S3 driver's closing edge is driven from vmid, about 1.75 V at ss, 0 C,
* so its second-stage PMOS and last-stage NMOS are both 48 um.

Xd2h ah  a2h vhi  gnd gnd huia_gate_driver_hv2 wn=2u  wp=4u
Xd3  bh  g3  vhi  vmid gnd huia_gate_driver_split wn1=12u wp1=8u wn2=16u wp2=48u wn3=48u wp3=192u
Xd7  ch  g7  vhi  gnd gnd huia_gate_driver_hv2 wn=5u  wp=15u
Xd5  e8  s3s g5  h8  vhi vmid gnd huia_gate_driver_and wn1=12u wp1=1u wn2=8u wp2=48u wn3=16u wp3=48u
Xd8  dh  e8  vhi  gnd gnd huia_gate_driver_hv2 wn=6u  wp=16u

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------

Xps  vin vdd vout vhi vmid gnd g1 a2 a2h g3 g4 g5 ch g7 e8 h8 flag s3s huia_power_stage

.ends huia_core
