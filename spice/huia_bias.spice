* ==============================================================================
* huia_bias.spice  self-biased current reference, 1 uA units
* ==============================================================================
* The core runs in weak inversion, so its current is n Vt ln(8) / Rs and
* tracks the rppd sheet. ib_amp is two units, ib_conv and ib_sup one each.
* ib_vco and ib_clamp come partly or wholly from a Vgs over R branch, whose
* fall with temperature and threshold corner offsets the rise of the unit.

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
* Vgs over R
* ------------------------------------------------------------------------------
* XG2 follows nd and holds the gate of XG1 on its own Vgs at half a unit, so
* XRG carries Vgs/RG, about 0.52 uA at typical. nd is the slow node of the
* loop; XCG keeps the second pole (ng) out of the way. It is a PMOS gate in
* inversion rather than a MIM, so the benches that take this block need no
* capacitor corner.
XGF   nd    pb    vdd   vdd   sg13_lv_pmos w=1u   l=10u
XG1   nd    ng    gnd   gnd   sg13_lv_nmos w=2u   l=4u
XG2   pg    nd    ng    gnd   sg13_lv_nmos w=4u   l=1u
XRG   ng    gnd   gnd   rppd  w=0.5u l=1000u
XGP   pg    pg    vdd   vdd   sg13_lv_pmos w=2u   l=10u
XCG   vdd   nd    vdd   vdd   sg13_lv_pmos w=4u   l=4u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
XOA   ib_amp   pb  vdd  vdd   sg13_lv_pmos w=2u    l=10u   m=2
XOC   ib_conv  pb  vdd  vdd   sg13_lv_pmos w=2u    l=10u
XOS   ib_sup   pb  vdd  vdd   sg13_lv_pmos w=2u    l=10u

* replica reference, 1.25 of the Vgs/R branch
XOV   ib_vco   pg  vdd  vdd   sg13_lv_pmos w=2.5u  l=10u

* clamp reference, 0.16 unit plus 1.13 of the Vgs/R branch
XOKU  ib_clamp pb  vdd  vdd   sg13_lv_pmos w=0.8u  l=25u
XOKG  ib_clamp pg  vdd  vdd   sg13_lv_pmos w=2.26u l=10u

* wire load on the gate line, estimate
CW1   pb    vdd   20f
CW2   pg    vdd   20f

.ends huia_bias
