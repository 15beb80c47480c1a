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
* Reference buffer and boost reference
* ------------------------------------------------------------------------------
* vbuf follows vref, which only sees gates. The current through XRB is
* vref / Rb on rppd, which moves about 20 % over the corners against about
* 3 times for the bias unit, so the boost and the timer charge run from vgate.
XRT0  rtail  ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u
XRA1  rdiode vbuf   rtail  gnd    sg13_lv_nmos w=4u   l=2u
XRA2  vgate  vref   rtail  gnd    sg13_lv_nmos w=4u   l=2u
XRL1  rdiode rdiode vdd    vdd    sg13_lv_pmos w=2u   l=4u
XRL2  vgate  rdiode vdd    vdd    sg13_lv_pmos w=2u   l=4u
XRF   vbuf   vgate  vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=8
* Rb 300 kOhm, 2 uA
XRB   vbuf   gnd    gnd    rppd   w=0.5u l=583u
XRC   vgate  vbuf   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Clamp taps
* ------------------------------------------------------------------------------
* The ladder current is half a bias unit and half a copy of vref / Rb. The
* unit alone grows faster than n Vt over the corners, because it also follows
* vdd, and the blend keeps the offsets close to n Vt. Move a tap by its
* length (about 0.5 mV/um at 1 uA).
* The bottom tap (0.33 V at typical, 0.29 V at fast_hot) ends a lowering
* boost near the ring's restart at fast_hot, where 0.1 mA needs less clock
* than the ring gives. A step that went further left the output falling with
* the ring stopped until the raise boost fired, and the two then took turns.
XPL0  top    pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=2
XPL1  top    vgate  vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=2
XRL2  top    vbuf   gnd    rppd   w=0.5u l=230u
XRL1  vbuf   low    gnd    rppd   w=0.5u l=564u
XNL0  low    ibias  gnd    gnd    sg13_lv_nmos w=1u   l=4u
XNL1  low    lref   gnd    gnd    sg13_lv_nmos w=2u   l=4u
XPL2  lref   vgate  vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=2
XNL2  lref   lref   gnd    gnd    sg13_lv_nmos w=2u   l=4u
XCLT  top    gnd    cap_cmim w=8u l=8u
XCLB  low    gnd    cap_cmim w=8u l=8u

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
* bottom plates are on gnd, so their estimate shorts out
* wire load on vctrl, estimate
CW1   vctrl  gnd    20f

* ------------------------------------------------------------------------------
* Top clamp
* ------------------------------------------------------------------------------
* The pair's vctrl side is mirrored against half the tail, and only the excess
* reaches the diode and its 4x copy on vctrl. tgate stays low-impedance while
* the clamp holds and is pulled to gnd below it, so the clamp neither slews
* nor leaks.
XTT0  ttail  ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u
XTP1  tsense vctrl  ttail  gnd    sg13_lv_nmos w=8u   l=1u
XTP2  vdd    top    ttail  gnd    sg13_lv_nmos w=8u   l=1u
XTL1  tsense tsense vdd    vdd    sg13_lv_pmos w=4u   l=1u
XTL2  tgate  tsense vdd    vdd    sg13_lv_pmos w=4u   l=1u
XTL3  tgate  ibias  gnd    gnd    sg13_lv_nmos w=1u   l=4u
XTD1  tgate  tgate  tdmid  gnd    sg13_lv_nmos w=1u   l=1u
XTD2  tdmid  tgate  gnd    gnd    sg13_lv_nmos w=1u   l=1u
* stacked to cut the off-state leak onto vctrl
XTM1  vctrl  tgate  tmid   gnd    sg13_lv_nmos w=1u   l=1u   m=4
XTM2  tmid   tgate  gnd    gnd    sg13_lv_nmos w=1u   l=1u   m=4

* ------------------------------------------------------------------------------
* Bottom clamp
* ------------------------------------------------------------------------------
XBT0  btail  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XBP1  bsense vctrl  btail  vdd    sg13_lv_pmos w=8u   l=1u
XBP2  gnd    low    btail  vdd    sg13_lv_pmos w=8u   l=1u
XBL1  bsense bsense gnd    gnd    sg13_lv_nmos w=1u   l=2u
XBL2  bgate  bsense gnd    gnd    sg13_lv_nmos w=1u   l=2u
XBL3  bgate  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=2
XBE1  bdmid  bgate  vdd    vdd    sg13_lv_pmos w=1u   l=1u
XBE2  bgate  bgate  bdmid  vdd    sg13_lv_pmos w=1u   l=1u
XBM1  bmid   bgate  vdd    vdd    sg13_lv_pmos w=1u   l=1u   m=4
XBM2  vctrl  bgate  bmid   vdd    sg13_lv_pmos w=1u   l=1u   m=4

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------
* While en or flag is low, vctrl and Cz sit on vref and the tail is off.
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
* Release hold-off
* ------------------------------------------------------------------------------
* After flag rises the boost stays off and its timer stays reset until the
* output has first come up to the band, and 0.1 to 0.3 us longer. The hold
* capacitor charges only while no raise is asked for, so the climb to the
* band runs on the linear path and the top clamp, and the boost comes live
* with a full timer in time to stop the overshoot. An en-low preset does not
* restart the hold-off, so a settled start is armed at once.
XHB0  flagb  flag   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XHB1  flagb  flag   gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XHI0  hsrc   pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XHI1  hmid   flagb  hsrc   vdd    sg13_lv_pmos w=0.3u l=0.13u
XHI4  hseen  seenb  hmid   vdd    sg13_lv_pmos w=0.3u l=0.13u
XHI3  settle raise  hseen  vdd    sg13_lv_pmos w=0.3u l=0.13u
XHI2  settle flagb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XCH   settle gnd    cap_cmim w=10u l=10u

* The hold capacitor waits for a first raise after the flag. The window reads
* the drop across Rz, which the preset leaves at zero, so the window sees the
* band for the first 0.1 us or so after the flag and the hold-off could end
* before the climb began. An en-low preset with the flag high counts as seen.
XHS0  seen   flagb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.5u
XHS1  sset   flagb  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XHS2  seen   riseb  sset   vdd    sg13_lv_pmos w=0.3u l=0.13u
XHS3  seen   en     sset   vdd    sg13_lv_pmos w=0.3u l=0.13u
XCS   seen   gnd    cap_cmim w=6u l=6u
XHS4  seenb  seen   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XHS5  seenb  seen   gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* done: the first step after the flag has ended (timer tripped)
XDN0  done   flagb  gnd    gnd    sg13_lv_nmos w=0.3u l=0.5u
XDN1  done   armedu sset   vdd    sg13_lv_pmos w=0.3u l=0.13u
XDN3  done   armedd sset   vdd    sg13_lv_pmos w=0.3u l=0.13u
XDN2  done   en     sset   vdd    sg13_lv_pmos w=0.3u l=0.13u
XCD   done   gnd    cap_cmim w=6u l=6u

* threshold detector, 50 nA load
XHD0  hold   settle gnd    gnd    sg13_lv_nmos w=0.3u l=2u
XHD1  hold   pref   vdd    vdd    sg13_lv_pmos w=0.4u l=4u
XHR0  ready  hold   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XHR1  ready  hold   gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
* arm = run and ready
XAR0  armb   run    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAR1  armb   ready  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAR2  armb   run    armst  gnd    sg13_lv_nmos w=0.3u l=0.13u
XAR3  armst  ready  gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u
XAR4  arm    armb   vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XAR5  arm    armb   gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Boost error filters
* ------------------------------------------------------------------------------
* The boost reads the drop across Rz, which is the amplifier's own output
* current, so the band is centred on the loop's operating point whatever the
* input offsets. Both ends are filtered alike, because a boost moves vcz at
* about 0.7 V/us and a lag on one end alone would read as an error.
* 2 MOhm and 0.04 pF, about 0.15 us, pass the start of a load step and
* take out the first edge of a settled start.
XRF1  vctrl  vcf    gnd    rhigh  w=0.5u l=616u
XCF1  vcf    gnd    cap_cmim w=5u  l=5u
XRF2  vcz    vzf    gnd    rhigh  w=0.5u l=616u
XCF2  vzf    gnd    cap_cmim w=5u  l=5u
* After the flag both filters are bypassed until the first boost step has
* ended. At the end of the start-up climb vctrl falls off the top clamp
* faster than 0.2 V/us, and a filtered vcf held the lower step back by about
* 1.5 us. Filters opened at the arm edge split that step in two, because the
* lagging vcf read the band again after the first 0.1 us.
XFS1  vcf    done   vctrl  vdd    sg13_lv_pmos w=1u   l=0.5u
XFS2  vzf    done   vcz    vdd    sg13_lv_pmos w=1u   l=0.5u

* ------------------------------------------------------------------------------
* Boost window comparator
* ------------------------------------------------------------------------------
* Each side compares one branch current with 19/8 of the other. In weak
* inversion that ratio is n Vt ln(19/8), about 28 mV across Rz or 4 mV at
* vfb with gm Rz near 7, which is the band. A side turns on only at a wider
* ratio and off again at 19/8: the raise side at 39/8 (about 50 mV across Rz
* or 35 mV at vout) and the lowering side at 31/8 (about 31 mV at vout).
* After a 1 to 0.1 mA step the lowering step leaves the output up to 31 mV
* low while Cz creeps back, and a raise from there overshot and set off the
* lowering boost again. Without the lowering side's margin, the window's own
* offset in one of ten mismatch samples let the two boosts take turns at
* 0.5 mA. The sinks are sg13_hv for their output resistance,
* since an sg13_lv sink moves too far across the swing.
* They are 1/2 um because the gate load of 2/4 um sinks on qonen and qtwon
* held the window about 0.3 us behind the error.
XQT0  qtail  ibias  gnd    gnd    sg13_lv_nmos w=1u   l=4u
XQP1  qone   vzf    qtail  gnd    sg13_lv_nmos w=8u   l=2u
XQP2  qtwo   vcf    qtail  gnd    sg13_lv_nmos w=8u   l=2u
XQL1  qone   qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQL2  qtwo   qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQC1  qonen  qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQC2  qtwon  qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQD1  qonen  qonen  gnd    gnd    sg13_hv_nmos w=1u   l=2u   m=8
XQD2  qtwon  qtwon  gnd    gnd    sg13_hv_nmos w=1u   l=2u   m=8
* raise: vctrl above vcz
XQU1  rise   qtwo   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQU2  rise   qonen  gnd    gnd    sg13_hv_nmos w=1u   l=2u   m=19
XQU3  rise   qonen  hysu   gnd    sg13_hv_nmos w=1u   l=2u   m=20
XQU4  hysu   riseb  gnd    gnd    sg13_lv_nmos w=1u   l=0.13u
* lower: vctrl below vcz
XQW1  fall   qone   vdd    vdd    sg13_lv_pmos w=2u   l=4u
XQW2  fall   qtwon  gnd    gnd    sg13_hv_nmos w=1u   l=2u   m=19
XQW3  fall   qtwon  hysd   gnd    sg13_hv_nmos w=1u   l=2u   m=12
XQW4  hysd   fallb  gnd    gnd    sg13_lv_nmos w=1u   l=0.13u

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

* ------------------------------------------------------------------------------
* Boost step limit
* ------------------------------------------------------------------------------
* A constant boost hunts at 0.1 mA: the output can fall only at Iload/Cout
* (13 mV/us), so the boost winds vctrl far past its target before the averaged
* error turns, and the opposite boost then fires. Each boost event is therefore
* a single step of about a decade of clock. Each direction has a timer, which
* charges Ct while its side of the window is on and cuts the boost when it
* reaches vthr. Step = (Iboost/Icharge) (Ct/Cz) vthr. Iboost and Icharge both
* come from vgate, and vthr is mostly a bias unit current on rppd, so the step
* grows with n Vt as the VCO's volts per e-fold (Vk) do over the corners.
* Move it by Ct.
* A timer bleeds back (about 3 us for a full step) whenever its own side is
* off, so the boost is armed again outside the band too. A single timer that
* bled only inside the band left the boost spent for up to 15 us after a
* step, while Cz crept to the band, and the next load step got the linear
* path alone.
* Each step also charges the opposite timer at the same rate (XTX, XTY), so
* a step that comes within about 3 us of an opposite one is cut to what its
* timer has bled back since. Two steps that overshoot each other therefore
* shrink instead of taking turns.
* While the boost is not armed (en or flag low, or the hold-off), the lowering
* timer rests at 0.6 of its threshold (XTV4 to thalfd), so a lowering step
* within about 1.9 us of the release is at most 0.4 of a step. The start-up
* climb ends with Cz on the top tap, 0.1 to 0.15 V above the 0.5 mA
* operating point, which 0.35 to 0.45 of a step takes up. A larger first
* step left the output 55 to 70 mV low, and the full raise that followed
* overshot past 3.09 V at 1.3 V input.
* The lowering step is 20 % longer than the raising one. After a 1 to 0.1 mA
* step the proportional path alone lets the ring run, and the output then
* falls at only 6 to 9 mV/us near the band.
* The timer charges only on a side whose tap is still free. While Cz rests on
* the top tap after start-up the output climbs with the error outside the
* band for microseconds, and a timer run out by then left no boost to stop
* the overshoot.
XTI0  chsrc  vgate  vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XTU9   chonu   armedbu chsrc   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTU6   chup    topheld chonu   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTU1   timeru  riseb   chup    vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTV9   chond   armedbd chsrc   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTV8   chdn    botheld chond   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTV7   timerd  fallb   chdn    vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTU2   timeru  riseb   bleedu  gnd     sg13_lv_nmos w=0.3u  l=0.13u
XTU3   bleedu  ibias   gnd     gnd     sg13_lv_nmos w=0.3u  l=7.5u
XTV2   timerd  fallb   bleedd  gnd     sg13_lv_nmos w=0.3u  l=0.13u
XTV3   bleedd  ibias   gnd     gnd     sg13_lv_nmos w=0.3u  l=7.5u
XTU4   timeru  armb    gnd     gnd     sg13_lv_nmos w=0.3u  l=0.13u
XTV4   timerd  armb    thalfd  gnd     sg13_lv_nmos w=0.3u  l=0.13u
* the charge source's copy, one for each cross path
XTX0   xsrcd   vgate   vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=4
XTX1   timerd  fireub  xsrcd   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTY0   xsrcu   vgate   vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=4
XTY1   timeru  firedb  xsrcu   vdd     sg13_lv_pmos w=0.3u  l=0.13u
XCTU   timeru  gnd     cap_cmim w=25.5u l=25.5u
XCTD   timerd  gnd     cap_cmim w=28u   l=28u

* Thresholds, 1.25 uA on 187 kOhm while armed and 1 uA once spent. The
* charge stops when the timer trips, so the 20 % drop keeps a resting timer
* clear of the threshold against leakage. Three fifths of the current come
* from the bias unit and two fifths from vgate, because the unit alone
* spreads the step 2.3 times over the corners against 1.5 times for Vk.
XTR0u  vthru   pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTR3u  vthru   vgate   vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTR1u  thaddu  pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u
XTR2u  vthru   armedbu thaddu  vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTRRu  vthru   gnd     gnd     rppd         w=0.5u  l=364u
XTC0u  ctailu  pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTC1u  coneu   timeru  ctailu  vdd     sg13_lv_pmos w=4u    l=1u
XTC2u  ctwou   vthru   ctailu  vdd     sg13_lv_pmos w=4u    l=1u
XTC3u  coneu   coneu   gnd     gnd     sg13_lv_nmos w=1u    l=2u
XTC4u  ctwou   coneu   gnd     gnd     sg13_lv_nmos w=1u    l=2u
XTD0u  armedu  ctwou   gnd     gnd     sg13_lv_nmos w=0.3u  l=2u
XTD1u  armedu  pref    vdd     vdd     sg13_lv_pmos w=0.4u  l=4u
XTD2u  armedbu armedu  vdd     vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTD3u  armedbu armedu  gnd     gnd     sg13_lv_nmos w=0.3u  l=0.13u
XTD4u  liveu   armedbu vdd     vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTD5u  liveu   armedbu gnd     gnd     sg13_lv_nmos w=0.3u  l=0.13u

XTR0d  vthrd   pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTR3d  vthrd   vgate   vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTR1d  thaddd  pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u
XTR2d  vthrd   armedbd thaddd  vdd     sg13_lv_pmos w=0.3u  l=0.13u
* split for the lowering timer's rest level, 0.6 of the threshold
XTRRd  vthrd   thalfd  gnd     rppd         w=0.5u  l=146u
XTRHd  thalfd  gnd     gnd     rppd         w=0.5u  l=218u
XTC0d  ctaild  pref    vdd     vdd     sg13_lv_pmos w=2u    l=4u    m=2
XTC1d  coned   timerd  ctaild  vdd     sg13_lv_pmos w=4u    l=1u
XTC2d  ctwod   vthrd   ctaild  vdd     sg13_lv_pmos w=4u    l=1u
XTC3d  coned   coned   gnd     gnd     sg13_lv_nmos w=1u    l=2u
XTC4d  ctwod   coned   gnd     gnd     sg13_lv_nmos w=1u    l=2u
XTD0d  armedd  ctwod   gnd     gnd     sg13_lv_nmos w=0.3u  l=2u
XTD1d  armedd  pref    vdd     vdd     sg13_lv_pmos w=0.4u  l=4u
XTD2d  armedbd armedd  vdd     vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTD3d  armedbd armedd  gnd     gnd     sg13_lv_nmos w=0.3u  l=0.13u
XTD4d  lived   armedbd vdd     vdd     sg13_lv_pmos w=0.3u  l=0.13u
XTD5d  lived   armedbd gnd     gnd     sg13_lv_nmos w=0.3u  l=0.13u

* Cz is compared with each tap, and a boost toward a tap stops once Cz comes
* near it. Reading Cz rather than the clamps keeps the boost live while the
* proportional path alone has put vctrl on a clamp. Each side trips at a
* quarter of its tail, about 40 mV short of the tap, which the comparator's
* delay uses up at the boost's slew.
XZT0  ztail  ibias  gnd    gnd    sg13_lv_nmos w=2u   l=4u
XZP1  zsense vcz    ztail  gnd    sg13_lv_nmos w=4u   l=1u
XZP2  vdd    top    ztail  gnd    sg13_lv_nmos w=4u   l=1u
XZL1  zsense zsense vdd    vdd    sg13_lv_pmos w=2u   l=1u
XZL2  topheld zsense vdd   vdd    sg13_lv_pmos w=2u   l=1u
XZL3  topheld ibias gnd    gnd    sg13_lv_nmos w=1u   l=8u
XZI0  topfree topheld vdd  vdd    sg13_lv_pmos w=0.3u l=0.13u
XZI1  topfree topheld gnd  gnd    sg13_lv_nmos w=0.3u l=0.13u
XYT0  ytail  pref   vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XYP1  ysense vcz    ytail  vdd    sg13_lv_pmos w=4u   l=1u
XYP2  gnd    low    ytail  vdd    sg13_lv_pmos w=4u   l=1u
XYL1  ysense ysense gnd    gnd    sg13_lv_nmos w=1u   l=1u
XYL2  botfree ysense gnd   gnd    sg13_lv_nmos w=1u   l=1u
XYL3  botfree pref  vdd    vdd    sg13_lv_pmos w=2u   l=4u
XYI0  botheld botfree vdd  vdd    sg13_lv_pmos w=0.3u l=0.13u
XYI1  botheld botfree gnd  gnd    sg13_lv_nmos w=0.3u l=0.13u

* fire up: nand4(raise, live, arm, topfree) drives the PMOS switch
XFU0  fireub raise  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU1  fireub liveu  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU2  fireub arm    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU6  fireub topfree vdd   vdd    sg13_lv_pmos w=0.3u l=0.13u
XFU3  fireub raise  fu1    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU4  fu1    liveu  fu2    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU5  fu2    arm    fu3    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFU7  fu3    topfree gnd   gnd    sg13_lv_nmos w=0.6u l=0.13u
* fire down: and4(lower, live, arm, botfree) drives the NMOS switch
XFD0  firedb lower  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD1  firedb lived  vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD2  firedb arm    vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD8  firedb botfree vdd   vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD3  firedb lower  fd1    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD4  fd1    lived  fd2    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD5  fd2    arm    fd3    gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD9  fd3    botfree gnd   gnd    sg13_lv_nmos w=0.6u l=0.13u
XFD6  fired  firedb vdd    vdd    sg13_lv_pmos w=0.3u l=0.13u
XFD7  fired  firedb gnd    gnd    sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Boost drivers
* ------------------------------------------------------------------------------
* About 28 uA each way. Each driver has a 1 uA reference with a reservoir on
* its gate, because the switch edges kick a shared gate far enough to double
* the boost and upset the amplifier bias.
XBR0  bnref  vgate  vdd    vdd    sg13_lv_pmos w=2u   l=4u   m=4
XBR1  bnref  bnref  gnd    gnd    sg13_lv_nmos w=2u   l=1u
XBR2  bpref  bnref  gnd    gnd    sg13_lv_nmos w=2u   l=1u
XBR3  bpref  bpref  vdd    vdd    sg13_lv_pmos w=4u   l=1u
XBRC  bpref  vdd    cap_cmim w=26u l=26u
XBRD  bnref  gnd    cap_cmim w=26u l=26u
XBU0  upsrc  bpref  vdd    vdd    sg13_lv_pmos w=4u   l=1u   m=20
XBU1  vcz    fireub upsrc  vdd    sg13_lv_pmos w=4u   l=0.5u
* 25 fingers against 20 up, which the switch pair's drop needs to match
XBD0  dnsrc  bnref  gnd    gnd    sg13_lv_nmos w=2u   l=1u   m=25
* two switches in series to cut the off-state leak at ff and 85 C (40 nA from
* one switch, against a 70 MOhm output)
XBD1  vcz    fired  dnmid  gnd    sg13_lv_nmos w=4u   l=0.5u
XBD2  dnmid  fired  dnsrc  gnd    sg13_lv_nmos w=4u   l=0.5u

.ends huia_error_amp
