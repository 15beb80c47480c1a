* ==============================================================================
* huia_output_cap.spice  7.5 nF thick-oxide MOS output capacitor
* ==============================================================================
* Unit 50 x 10 um, 2.2 pF in inversion at 3 V; four banks of 854 units.
* The 10 um length keeps the channel time constant near 1 ns.

.subckt huia_output_cap vout gnd

XCA gnd vout gnd gnd sg13_hv_nmos w=50u l=10u ng=5 m=854
XCB gnd vout gnd gnd sg13_hv_nmos w=50u l=10u ng=5 m=854
XCC gnd vout gnd gnd sg13_hv_nmos w=50u l=10u ng=5 m=854
XCD gnd vout gnd gnd sg13_hv_nmos w=50u l=10u ng=5 m=854

.ends huia_output_cap
