* ==============================================================================
* huia_gate_driver.spice  tapered switch gate drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Low-side driver, vdd domain
* ------------------------------------------------------------------------------
* Two long-channel stages pad the delay to that of the level shifter and
* high-side driver at vhi = 2.5 to 3.3 V, then three inverters tapered by four.
* The pad stages are 1.8/3.6 um, six times the first cut: in the drawn core
* each of their nodes carries 30 to 45 fF of wiring, and at ss, 0 C the
* extracted low side lagged the high side by 2 ns (Design failures 6.11).
* wn and wp size the last stage. The first two taper widths are rounded up to
* 10 nm, because the kit's generators draw no finger off that grid.

.subckt huia_gate_driver_lv in out vdd gnd wn=2u wp=6u

* delay pad
XND1 d1  in  gnd gnd sg13_lv_nmos w=1.8u l=1u
XPD1 d1  in  vdd vdd sg13_lv_pmos w=3.6u l=1u
XND2 d2  d1  gnd gnd sg13_lv_nmos w=1.8u l=1u
XPD2 d2  d1  vdd vdd sg13_lv_pmos w=3.6u l=1u

* taper
XN1 n1  d2  gnd gnd sg13_lv_nmos w={max(ceil(wn/160n-0.001)*10n,0.15u)} l=0.13u
XP1 n1  d2  vdd vdd sg13_lv_pmos w={max(ceil(wp/160n-0.001)*10n,0.15u)} l=0.13u

XN2 n2  n1  gnd gnd sg13_lv_nmos w={max(ceil(wn/40n-0.001)*10n,0.15u)}  l=0.13u
XP2 n2  n1  vdd vdd sg13_lv_pmos w={max(ceil(wp/40n-0.001)*10n,0.15u)}  l=0.13u

XN3 out n2  gnd gnd sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/2u))}
XP3 out n2  vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/2u))}

.ends huia_gate_driver_lv

* ------------------------------------------------------------------------------
* High-side drivers, vhi domain
* ------------------------------------------------------------------------------
* Fed from a level-shifter output whose falling edge opens the switch. The last
* stage pulls down to its own rail low, which is gnd for most switches and vin
* for S8. Lengths are the 3.3 V rated ones because every node swings to vhi.

* inverting, three stages tapered by four
.subckt huia_gate_driver_hv in out vhi gnd low wn=4u wp=12u

XN1 n1  in  gnd gnd sg13_hv_nmos w={max(wn/16,0.3u)} l=0.6u
XP1 n1  in  vhi vhi sg13_hv_pmos w={max(wp/16,0.3u)} l=0.5u

XN2 n2  n1  gnd gnd sg13_hv_nmos w={max(wn/4,0.3u)}  l=0.6u
XP2 n2  n1  vhi vhi sg13_hv_pmos w={max(wp/4,0.3u)}  l=0.5u

XN3 out n2  low gnd sg13_hv_nmos w={wn} l=0.6u ng={max(1,floor(wn/4u))}
XP3 out n2  vhi vhi sg13_hv_pmos w={wp} l=0.5u ng={max(1,floor(wp/4u))}

.ends huia_gate_driver_hv

* non-inverting, two stages tapered by five
.subckt huia_gate_driver_hv2 in out vhi gnd low wn=4u wp=12u

XN1 n1  in  gnd gnd sg13_hv_nmos w={max(wn/5,0.3u)} l=0.6u
XP1 n1  in  vhi vhi sg13_hv_pmos w={max(wp/5,0.3u)} l=0.5u

XN2 out n1  low gnd sg13_hv_nmos w={wn} l=0.6u ng={max(1,floor(wn/4u))}
XP2 out n1  vhi vhi sg13_hv_pmos w={wp} l=0.5u ng={max(1,floor(wp/4u))}

.ends huia_gate_driver_hv2

* inverting, three stages, the last two on their own rail (vlast). The first
* runs from vhi, so the second stage's pull-down, which opens the switch,
* sees the full vhi drive. Each stage is sized apart because only one edge of
* each is critical.
.subckt huia_gate_driver_split in out vhi vlast gnd wn1=1u wp1=4u wn2=4u wp2=4u wn3=4u wp3=12u

XN1 n1  in  gnd   gnd   sg13_hv_nmos w={wn1} l=0.6u ng={max(1,floor(wn1/4u))}
XP1 n1  in  vhi   vhi   sg13_hv_pmos w={wp1} l=0.5u ng={max(1,floor(wp1/4u))}

XN2 n2  n1  gnd   gnd   sg13_hv_nmos w={wn2} l=0.6u ng={max(1,floor(wn2/4u))}
XP2 n2  n1  vlast vlast sg13_hv_pmos w={wp2} l=0.5u ng={max(1,floor(wp2/4u))}

XN3 out n2  gnd   gnd   sg13_hv_nmos w={wn3} l=0.6u ng={max(1,floor(wn3/4u))}
XP3 out n2  vlast vlast sg13_hv_pmos w={wp3} l=0.5u ng={max(1,floor(wp3/4u))}

.ends huia_gate_driver_split

* inverting, out low only while both in and en are high. The first stage is
* dynamic because a PMOS on en would not turn off with en at 2 vin and vhi
* at 3 V. Its node is held high by in low, and low by in high after en rose.
.subckt huia_gate_driver_and in en out mid vhi vlast gnd wn1=2u wp1=2u wn2=4u wp2=4u wn3=4u wp3=12u

XN1A n1  in  m1    gnd   sg13_hv_nmos w={wn1} l=0.6u ng={max(1,floor(wn1/4u))}
XN1B m1  en  gnd   gnd   sg13_hv_nmos w={wn1} l=0.6u ng={max(1,floor(wn1/4u))}
XP1  n1  in  vhi   vhi   sg13_hv_pmos w={wp1} l=0.5u ng={max(1,floor(wp1/4u))}

XN2 mid n1  gnd   gnd   sg13_hv_nmos w={wn2} l=0.6u ng={max(1,floor(wn2/4u))}
XP2 mid n1  vhi   vhi   sg13_hv_pmos w={wp2} l=0.5u ng={max(1,floor(wp2/4u))}

XN3 out mid gnd   gnd   sg13_hv_nmos w={wn3} l=0.6u ng={max(1,floor(wn3/4u))}
XP3 out mid vlast vlast sg13_hv_pmos w={wp3} l=0.5u ng={max(1,floor(wp3/4u))}

.ends huia_gate_driver_and
