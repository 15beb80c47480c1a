* ==============================================================================
* huia_level_shifter.spice  vdd to vhi latch level shifter
* ==============================================================================
* out follows in, outb is its complement, both swing gnd to vp.

.subckt huia_level_shifter in out outb vdd vp gnd

* input complement
XNI inb in  gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XPI inb in  vdd vdd sg13_lv_pmos w=1u   l=0.13u

* Pull-downs are sized to win against the latch with vdd = 1.0 V on a thick
* gate and vp = 3.3 V, so falling edges are fast and rising ones are slow.
* Users take the edge that opens their switch from a falling output.
XN1 outb in  gnd gnd sg13_hv_nmos w=20u l=0.6u ng=5
XN2 out  inb gnd gnd sg13_hv_nmos w=20u l=0.6u ng=5

* cross-coupled latch
XP1 outb out  vp vp sg13_hv_pmos w=0.5u l=0.5u
XP2 out  outb vp vp sg13_hv_pmos w=0.5u l=0.5u

.ends huia_level_shifter

* ------------------------------------------------------------------------------
* Shifter with both input polarities
* ------------------------------------------------------------------------------
* inb comes straight from the non-overlap buffer, which saves the input
* inverter on the falling edge of out.

.subckt huia_level_shifter_dual in inb out outb vp gnd

XN1 outb in  gnd gnd sg13_hv_nmos w=32u l=0.6u ng=8
XN2 out  inb gnd gnd sg13_hv_nmos w=32u l=0.6u ng=8

XP1 outb out  vp vp sg13_hv_pmos w=1u   l=0.5u
XP2 out  outb vp vp sg13_hv_pmos w=1u   l=0.5u

.ends huia_level_shifter_dual
