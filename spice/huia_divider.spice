* ==============================================================================
* huia_divider.spice  output sense divider, 1.2 MOhm over 0.3 MOhm
* ==============================================================================
* Five equal rhigh units, four on top, so the ratio rests on unit matching

.subckt huia_divider vout vfb gnd

* top leg, 4 x 0.3 MOhm
XRT1 vout t1  gnd rhigh w=0.5u l=101u
XRT2 t1   t2  gnd rhigh w=0.5u l=101u
XRT3 t2   t3  gnd rhigh w=0.5u l=101u
XRT4 t3   vfb gnd rhigh w=0.5u l=101u

* bottom leg
XRB1 vfb  gnd gnd rhigh w=0.5u l=101u

* wire load on the sense node
CW1  vfb  gnd 5f

.ends huia_divider
