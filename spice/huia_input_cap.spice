* ==============================================================================
* huia_input_cap.spice  1 nF thin-oxide MOS input capacitor
* ==============================================================================
* Unit 50 x 10 um, 6.2 pF in inversion at 1.2 V; two banks of 80 units.

.subckt huia_input_cap vin gnd

XCA gnd vin gnd gnd sg13_lv_nmos w=50u l=10u ng=5 m=80
XCB gnd vin gnd gnd sg13_lv_nmos w=50u l=10u ng=5 m=80

.ends huia_input_cap
