* ==============================================================================
* huia_error_amp.spice  folded-cascode error amplifier with clamps and boost
* ==============================================================================
* vfb above vref lowers vctrl. The input pair runs in weak inversion, so gm
* follows the bias unit and gm Rz stays near 7 over temperature.

.subckt huia_error_amp vdd gnd vfb vref vctrl en flag ibias

* ------------------------------------------------------------------------------
* Bias distribution
* ------------------------------------------------------------------------------
* ibias is 2 uA, so one finger of nbias carries 1 uA
XNB0  ibias  ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u   m=2
XNB1  pref   ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u
* pref: four fingers at 1 uA, 0.25 uA a finger
XPB0  pref   pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4

* PMOS cascode gate, weak diode below vdd
XNB2  pcas   ibias  gnd    gnd    sg13_lv_nmos w=0.5u l=4u
XPB2  pcas   pcas   vdd    vdd    sg13_lv_pmos w=0.5u l=16u

* NMOS cascode gate
XPB3  ncas   pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XNB3  ncas   ncas   gnd    gnd    sg13_lv_nmos w=0.5u l=8u

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XMA1  folda  vfb    tail   gnd    sg13_lv_nmos w=8u   l=2u
XMA2  foldb  vref   tail   gnd    sg13_lv_nmos w=8u   l=2u
XMT0  tail   run    tailsw gnd    sg13_lv_nmos w=1u   l=0.13u
XMT1  tailsw ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
* 1.25 uA a side, so either branch keeps 0.25 uA at full imbalance
XPSA  folda  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=5
XPSB  foldb  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=5
XPCA  vctrl  pcas   folda  vdd    sg13_lv_pmos w=4u   l=2u
XPCB  mirror pcas   foldb  vdd    sg13_lv_pmos w=4u   l=2u
XNCA  vctrl  ncas   lowa   gnd    sg13_lv_nmos w=12u  l=6u
XNCB  mirror ncas   lowb   gnd    sg13_lv_nmos w=12u  l=6u
XNMA  lowa   mirror gnd    gnd    sg13_lv_nmos w=8u   l=8u
XNMB  lowb   mirror gnd    gnd    sg13_lv_nmos w=8u   l=8u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz 500 kOhm and Cz 45 pF: gm Rz about 7, zero near 7 kHz
XRZ   vctrl  vcz    gnd    rhigh  w=0.5u l=154u
XCZ1  vcz    gnd    cap_cmim w=100u l=100u
XCZ2  vcz    gnd    cap_cmim w=100u l=100u
XCZ3  vcz    gnd    cap_cmim w=100u l=100u
* bottom plates are on gnd, so the 7 % bottom-plate estimate shorts out
* wire load on vctrl, estimate
CW1   vctrl  gnd    20f

* ------------------------------------------------------------------------------
* Clamp references
* ------------------------------------------------------------------------------
* A 0.5 uA ladder over a weak NMOS diode. Its Vgs falls with temperature while
* the drop across the ladder rises, so the taps drift little. Move a clamp by
* moving its tap (3.24 kOhm/um of rhigh length, about 1.6 mV/um).
XPL0  top    pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=2
XRL2  top    low    gnd    rhigh  w=0.5u l=167u
XRL1  low    ladder gnd    rhigh  w=0.5u l=38u
XNL0  ladder ladder gnd    gnd    sg13_lv_nmos w=4u   l=1u

* ------------------------------------------------------------------------------
* Top clamp
* ------------------------------------------------------------------------------
* The pair and its 0.1 uA pull-down give gain ahead of the clamp device, so the
* clamp leaks nothing a few mV below its level.
* The top sits near 0.64 V (about 42 MHz at typical), below the pump's current
* peak. At 0.75 V the loop ran into the fold-back after the load step and held
* the output 80 mV low.
XTT0  ttail  ibias  gnd    gnd    sg13_lv_nmos w=0.4u l=4u
XTP1  tsense vctrl  ttail  gnd    sg13_lv_nmos w=2u   l=1u
XTP2  vdd    top    ttail  gnd    sg13_lv_nmos w=2u   l=1u
XTL1  tsense tsense vdd    vdd    sg13_lv_pmos w=2u   l=4u
XTL2  tgate  tsense vdd    vdd    sg13_lv_pmos w=2u   l=4u
XTL3  tgate  ibias  gnd    gnd    sg13_lv_nmos w=0.4u l=8u
XTC   tgate  gnd    cap_cmim w=10u l=10u
* stacked for the same reason
XTM   vctrl  tgate  tmid   gnd    sg13_lv_nmos w=2u   l=1u
XTM2  tmid   tgate  gnd    gnd    sg13_lv_nmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Bottom clamp
* ------------------------------------------------------------------------------
XBT0  btail  pref   vdd    vdd    sg13_lv_pmos w=0.8u l=4u
XBP1  bsense vctrl  btail  vdd    sg13_lv_pmos w=2u   l=1u
XBP2  gnd    low    btail  vdd    sg13_lv_pmos w=2u   l=1u
XBL1  bsense bsense gnd    gnd    sg13_lv_nmos w=2u   l=4u
XBL2  bgate  bsense gnd    gnd    sg13_lv_nmos w=2u   l=4u
XBL3  bgate  pref   vdd    vdd    sg13_lv_pmos w=0.4u l=4u
XBC   bgate  vdd    cap_cmim w=10u l=10u
XBM   vctrl  bgate  vdd    vdd    sg13_lv_pmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* While en or flag is low, vctrl and Cz sit on vref and the tail is off. The
* preset level is therefore vref (0.60 V, about 25 MHz); another level needs a
* tap of its own, driven hard enough to charge Cz within the preset.
* Every switch on vctrl or Cz is 0.5 um long, because the off-state leakage of
* a minimum-length switch at ff and 85 C costs about 8 dB of gain.
XGP0  preset en     vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XGP1  preset flag   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XGN0  preset en     gstack gnd    sg13_lv_nmos w=0.3u l=0.13u
XGN1  gstack flag   gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XGP2  run    preset vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XGN2  run    preset gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XSN0  vcz    preset vref   gnd    sg13_lv_nmos w=4u   l=0.5u
XSP0  vcz    run    vref   vdd    sg13_lv_pmos w=4u   l=0.5u
XSN1  vctrl  preset vref   gnd    sg13_lv_nmos w=1u   l=0.5u
XSP1  vctrl  run    vref   vdd    sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------------------
* Boost error filter
* ------------------------------------------------------------------------------
* 2 MOhm and 0.5 pF average the output over about one packet at 0.1 mA
XRF   vfb    vfilt  gnd    rhigh  w=0.5u l=616u
XCF   vfilt  gnd    cap_cmim w=18u l=18u

* ------------------------------------------------------------------------------
* Boost window comparator
* ------------------------------------------------------------------------------
* Each side compares one branch current with 9/8 of the other. In weak
* inversion that ratio is n Vt ln(9/8), about 4 mV at vfb, which is the band.
* The sinks are sg13_hv for their output resistance: an sg13_lv sink moves
* by more than the 12 % margin across the comparator's swing.
XQT0  qtail  ibias  gnd    gnd    sg13_lv_nmos w=1u   l=4u
XQP1  qone   vfilt  qtail  gnd    sg13_lv_nmos w=8u   l=2u
XQP2  qtwo   vref   qtail  gnd    sg13_lv_nmos w=8u   l=2u
XQL1  qone   qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQL2  qtwo   qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQC1  qonen  qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQC2  qtwon  qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQD1  qonen  qonen  gnd    gnd    sg13_hv_nmos w=2u   l=4u   m=8
XQD2  qtwon  qtwon  gnd    gnd    sg13_hv_nmos w=2u   l=4u   m=8
* raise: vfb low
XQU1  rise   qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQU2  rise   qonen  gnd    gnd    sg13_hv_nmos w=2u   l=4u   m=9
* lower: vfb high
XQW1  fall   qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQW2  fall   qtwon  gnd    gnd    sg13_hv_nmos w=2u   l=4u   m=9

* ------------------------------------------------------------------------------
* Boost logic
* ------------------------------------------------------------------------------
* long inverters, since rise and fall move slowly through mid-rail
XIU0  riseb  rise   vdd    vdd    sg13_lv_pmos w=0.3u l=1u
XIU1  riseb  rise   gnd    gnd    sg13_lv_nmos w=0.3u l=1u
XIW0  fallb  fall   vdd    vdd    sg13_lv_pmos w=0.3u l=1u
XIW1  fallb  fall   gnd    gnd    sg13_lv_nmos w=0.3u l=1u
XIR0  raise  riseb  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XIR1  raise  riseb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XIL0  lower  fallb  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XIL1  lower  fallb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
* outside the band: any = raise or lower, inband = not any
XAO0  any    riseb  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAO1  any    fallb  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAO2  any    riseb  anyst  gnd    sg13_lv_nmos w=0.3u l=0.13u
XAO3  anyst  fallb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XAI0  inband any    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAI1  inband any    gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Boost step limit
* ------------------------------------------------------------------------------
* A constant boost hunts at 0.1 mA: the output can fall only at Iload/Cout
* (13 mV/us), so the boost winds vctrl far past its target before the averaged
* error turns, and the opposite boost then fires. Each boost event is therefore
* a single step of about Vk ln(10) = 0.2 V on Cz, one decade of clock. The
* timer charges Ct while the error is outside the band and cuts the boost at
* the threshold of XTD0, and it only bleeds back (about 6 us for a full step)
* while the error is inside the band. Step = (Iboost/Icharge) (Ct/Cz) Vth, so it does
* not depend on the bias level; move it by Ct.
XTI0  chsrc  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XTI1  timer  inband chsrc  vdd    sg13_lv_pmos w=0.3u l=0.13u
XTI2  timer  inband bleed  gnd    sg13_lv_nmos w=0.3u l=0.13u
XTI3  bleed  ibias  gnd    gnd    sg13_lv_nmos w=0.3u l=20u
XTI4  timer  preset gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XTI5  timer  timer  gnd    gnd    sg13_lv_nmos w=1u   l=2u
XCT   timer  gnd    cap_cmim w=32u l=32u
* threshold detector, 50 nA load
XTD0  armed  timer  gnd    gnd    sg13_lv_nmos w=0.3u l=2u
XTD1  armed  pref   vdd    vdd    sg13_lv_pmos w=0.4u l=4u
XTD2  armedb armed  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XTD3  armedb armed  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XTD4  live   armedb vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XTD5  live   armedb gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* A clamp that is holding vctrl stops the boost toward it, so Cz does not wind
* up past the clamp. Skewed inverters read the clamp gates near their rest level.
XKT0  topfree tgate vdd    vdd    sg13_lv_pmos w=0.15u l=4u
XKT1  topfree tgate gnd    gnd    sg13_lv_nmos w=1u   l=0.13u
XKB0  botheld bgate vdd    vdd    sg13_lv_pmos w=1u   l=0.13u
XKB1  botheld bgate gnd    gnd    sg13_lv_nmos w=0.15u l=4u
XKB2  botfree botheld vdd  vdd    sg13_lv_pmos w=0.3u l=0.13u
XKB3  botfree botheld gnd  gnd    sg13_lv_nmos w=0.3u l=0.13u

* fire up: nand4(raise, live, run, topfree) drives the PMOS switch
XFU0  fireub raise  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU1  fireub live   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU2  fireub run    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU6  fireub topfree vdd   vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU3  fireub raise  fu1    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU4  fu1    live   fu2    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU5  fu2    run    fu3    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU7  fu3    topfree gnd   gnd    sg13_lv_nmos w=0.6u l=0.13u
* fire down: and4(lower, live, run, botfree) drives the NMOS switch
XFD0  firedb lower  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD1  firedb live   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD2  firedb run    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD8  firedb botfree vdd   vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD3  firedb lower  fd1    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD4  fd1    live   fd2    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD5  fd2    run    fd3    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD9  fd3    botfree gnd   gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD6  fired  firedb vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD7  fired  firedb gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Boost drivers
* ------------------------------------------------------------------------------
* About 28 uA each way. The drivers have their own 1 uA references with a reservoir
* on each gate, because the switch edges kick a shared gate far enough to
* double the boost and upset the amplifier bias.
XBR0  bnref  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XBR1  bnref  bnref  gnd    gnd    sg13_lv_nmos w=2u   l=1u
XBR2  bpref  ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u
XBR3  bpref  bpref  vdd    vdd    sg13_lv_pmos w=4u   l=1u
XBRC  bpref  vdd    cap_cmim w=26u l=26u
XBRD  bnref  gnd    cap_cmim w=26u l=26u
XBU0  upsrc  bpref  vdd    vdd    sg13_lv_pmos w=4u   l=1u   m=20
XBU1  vcz    fireub upsrc  vdd    sg13_lv_pmos w=4u   l=0.5u
XBD0  dnsrc  bnref  gnd    gnd    sg13_lv_nmos w=2u   l=1u   m=20
* two switches in series to cut the off-state leak at ff and 85 C (40 nA from
* one switch, against a 70 MOhm output)
XBD1  vcz    fired  dnmid  gnd    sg13_lv_nmos w=4u   l=0.5u
XBD2  dnmid  fired  dnsrc  gnd    sg13_lv_nmos w=4u   l=0.5u

.ends huia_error_amp
