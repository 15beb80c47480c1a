* ==============================================================================
* huia_bias.spice  self-biased current reference, 1 uA units
* ==============================================================================
* The core runs in weak inversion, so its current is n Vt ln(8) / Rs and
* tracks the rppd sheet. ib_amp is two units, the other outputs one each.

.subckt huia_bias vdd gnd ib_amp ib_vco ib_clamp ib_conv ib_sup

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* long PMOS to hold the current against vdd, since there is no room for cascodes
XP1   pb    pb    vdd   vdd   sg13_lv_pmos w=2u   l=10u
XP2   nb    pb    vdd   vdd   sg13_lv_pmos w=2u   l=10u
XN1   nb    nb    gnd   gnd   sg13_lv_nmos w=5u   l=10u
XN2   pb    nb    ns    gnd   sg13_lv_nmos w=5u   l=10u  m=8
* Rs sets the unit, about 70 kOhm
XRS   ns    gnd   gnd   rppd  w=0.5u l=186u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XS1 keeps su high until XN1 carries current, and XS3 then pulls pb low.
* XS2 must hold su well under a threshold at ss, 0 C and 1.3 V, where XS1 is
* strongest and nb lowest; a weaker XS2 left XS3 feeding 0.15 uA into the
* core there. Idle draw is the XS1 leak of a few tens of nA.
XS1   su    gnd   vdd   vdd   sg13_lv_pmos w=0.15u l=40u
XS2   su    nb    gnd   gnd   sg13_lv_nmos w=8u   l=0.5u
XS3   pb    su    gnd   gnd   sg13_lv_nmos w=0.5u l=0.5u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
XOA   ib_amp  pb  vdd   vdd   sg13_lv_pmos w=2u   l=10u   m=2
XOV   ib_vco  pb  vdd   vdd   sg13_lv_pmos w=2u   l=10u
XOK   ib_clamp pb vdd   vdd   sg13_lv_pmos w=2u   l=10u
XOC   ib_conv pb  vdd   vdd   sg13_lv_pmos w=2u   l=10u
XOS   ib_sup  pb  vdd   vdd   sg13_lv_pmos w=2u   l=10u

* wire load on the gate line, estimate
CW1   pb    vdd   20f

.ends huia_bias
