* ==============================================================================
* huia_supervisor.spice  output-up flag, vout above vin + 1 V
* ==============================================================================
* The sense PMOS conducts once vout exceeds vin by its Vsg plus the drop across
* Rs, and its current is compared with 0.5 uA (0.25 uA once the flag is up).

.subckt huia_supervisor vdd gnd vin vout flag ibias

* ------------------------------------------------------------------------------
* Sense
* ------------------------------------------------------------------------------
* Rs 390 kOhm: the threshold is Vsg + 0.5 uA Rs, and vout at 3.3 V draws
* under 3 uA. The PMOS sits in a well on its own source.
XRS   vout   ssrc   gnd    rhigh        w=0.5u l=120u
XMS   sense  vin    ssrc   ssrc  sg13_hv_pmos w=1u   l=1u
XSD   sense  sense  gnd    gnd   sg13_lv_nmos w=2u   l=4u
XSM   cmp    sense  gnd    gnd   sg13_lv_nmos w=2u   l=4u

* ------------------------------------------------------------------------------
* Reference currents
* ------------------------------------------------------------------------------
XSB0  ibias  ibias  gnd    gnd   sg13_lv_nmos w=2u   l=4u
XSB1  sref   ibias  gnd    gnd   sg13_lv_nmos w=2u   l=4u
XSP0  sref   sref   vdd    vdd   sg13_lv_pmos w=2u   l=4u   m=4
XSP1  cmp    sref   vdd    vdd   sg13_lv_pmos w=2u   l=4u
XSP2  hyst   sref   vdd    vdd   sg13_lv_pmos w=2u   l=4u
XSP3  cmp    flag   hyst   vdd   sg13_lv_pmos w=0.3u l=0.13u
* Keep cmp high, and flag low, while vdd ramps and before the bias has
* started. Without the capacitor the inverter wins the race at ff and 85 C.
XSW   cmp    gnd    vdd    vdd   sg13_lv_pmos w=0.15u l=20u
XSC   cmp    vdd    cap_cmim w=12u l=12u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XIN0  flag   cmp    vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u
XIN1  flag   cmp    gnd    gnd   sg13_lv_nmos w=0.3u l=0.13u

* wire load on the sense line, estimate
CW1   sense  gnd    10f

.ends huia_supervisor
