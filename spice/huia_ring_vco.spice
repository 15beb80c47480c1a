* ==============================================================================
* huia_ring_vco.spice  three-stage differential ring VCO, exponential tuning
* ==============================================================================

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------
* The tail and cross-pair sinks are self-cascoded from the ring reference (s).
* A plain sg13_lv sink moves by about 8 % per 100 mV of drain voltage in weak
* inversion and would make the frequency follow vdd. Each PMOS load is a diode
* beside a source that mirrors the reference, so the swing is one diode drop
* below vdd and tracks the supply.

.subckt huia_ring_vco_stage vdd gnd s vbp inp inn outp outn

* input pair and tail, 0.75 of the reference
XM1  outn inp  tail  gnd sg13_lv_nmos w=1.2u l=0.3u
XM2  outp inn  tail  gnd sg13_lv_nmos w=1.2u l=0.3u
XMT1 tailx s   gnd   gnd sg13_lv_nmos w=1.5u l=1u
XMT2 tail  s   tailx gnd sg13_lv_nmos w=6u   l=0.5u

* cross-coupled pair and tail, 0.375 of the reference
XM3  outn outp cross  gnd sg13_lv_nmos w=0.6u  l=0.3u
XM4  outp outn cross  gnd sg13_lv_nmos w=0.6u  l=0.3u
XMC1 crossx s  gnd    gnd sg13_lv_nmos w=0.75u l=1u
XMC2 cross  s  crossx gnd sg13_lv_nmos w=3u    l=0.5u

* Each source gives 0.5 of the reference, just under half of the sinks, so the
* diodes carry the rest and hold the common mode. The loads are narrow so
* that the diode drop, and with it the swing, stays near 0.1 V at the bottom
* of the range at ff, 85 C; at 2.4 um it fell to 50 mV and the clock duty to
* 40 %.
XM5  outn vbp  vdd vdd sg13_lv_pmos w=0.8u l=0.3u
XM6  outp vbp  vdd vdd sg13_lv_pmos w=0.8u l=0.3u
XM7  outn outn vdd vdd sg13_lv_pmos w=0.8u l=0.3u
XM8  outp outp vdd vdd sg13_lv_pmos w=0.8u l=0.3u

* wire load, estimate
CW1  outp gnd 1f
CW2  outn gnd 1f

.ends huia_ring_vco_stage

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* The input device (gate vctrl) and the replica (gate vref) share the source
* node com, each through a diode of its own size. The loop device XML sets com
* so that a copy of the replica current matches the unit on ib_vco, and the
* input device then carries Iunit exp((vctrl - vref)/Vk), with Vk about
* n (n + 1) Vt. vctrl and vref see gates only.
*
* XML draws its current through XMK2, a copy of ib_clamp scaled to the ceiling.
* Once the input device asks for more, ib_vco runs up to vdd, com rises, and the
* replica hands its share to the input device, so the sum stays at the ceiling.
* At the bottom of the range the ring stops on a small sink from ib_clamp.

.subckt huia_ring_vco vdd gnd vctrl vref ib_vco ib_clamp outp outn

* clamp reference
XMK1  ib_clamp ib_clamp gnd  gnd sg13_lv_nmos w=2u    l=2u

* replica loop
XMR2  rp    vref  rx    gnd sg13_lv_nmos w=20u  l=0.5u
XMR1  rx    vref  rsrc  gnd sg13_lv_nmos w=10u  l=1u
XMRD  rsrc  rsrc  com   gnd sg13_lv_nmos w=10u  l=1u
* The replica drains into a diode like the input's, so both see the same
* drain voltage at vref. Its copy is set against the unit on ib_vco.
XRP1  rp    rp    vdd  vdd sg13_lv_pmos w=6u   l=0.3u
XRP2  rn    rp    vdd  vdd sg13_lv_pmos w=6u   l=0.3u
XRN1  rn    rn    gnd  gnd sg13_lv_nmos w=2u   l=1u
XRN2  ib_vco rn   gnd  gnd sg13_lv_nmos w=2u   l=1u
XML   com   ib_vco cx   gnd sg13_lv_nmos w=10u  l=0.5u
* ceiling, the input and the replica together: 2.4 times ib_clamp puts the
* top at 77, 62 and 98 MHz (typical, slow_cold, fast_hot), at or just past the
* extracted core's current peak (Design failures 3.15)
XMK2  cx    ib_clamp gnd gnd sg13_lv_nmos w=4.8u  l=2u
* ib_vco is the dominant node of the loop
XCL   ib_vco gnd  cap_cmim w=3u l=3u

* input branch
XMI2  vbp   vctrl ix    gnd sg13_lv_nmos w=20u  l=0.5u
XMI1  ix    vctrl isrc  gnd sg13_lv_nmos w=10u  l=1u
XMID  isrc  isrc  com   gnd sg13_lv_nmos w=10u  l=1u

* Stop sink on p1. The ring gets no running floor because at ff, 85 C its
* diode loads drop under 0.1 V at a few nA, the load sources leave saturation
* and the clock stays near 2 MHz until the swing collapses. Instead XMF pulls
* a small part of ib_clamp from p1 through the diode XMP, less the copy of the
* ring current in XMG. Above the stop XMG wins, stop rises to vdd and XMP is
* off, so the running ring sees no imbalance. Below it p1 is held low, the ring
* halts in a full-swing state with clk low, and its first edge on restart is
* a full one. XMG is four times XMRP so that the sink fades out just above
* the stop. At twice XMRP the duty fell to 18 % there at typical.
XMF   stop  ib_clamp gnd   gnd sg13_lv_nmos w=0.15u l=8u
XMG   stop  vbp   vdd   vdd sg13_lv_pmos w=8u   l=0.3u
XMP   p1    p1    stop  gnd sg13_lv_nmos w=0.3u l=0.3u

* ring reference
XMRP  vbp   vbp   vdd  vdd sg13_lv_pmos w=2u   l=0.3u
XMSP  s     vbp   vdd  vdd sg13_lv_pmos w=1.6u l=0.3u
XMD2  s     s     sx   gnd sg13_lv_nmos w=8u   l=0.5u
XMD1  sx    s     gnd  gnd sg13_lv_nmos w=2u   l=1u

* Ring, with one inversion in the wiring of stage 1. It starts from its
* balanced point within a period; p1 and n1 are the nodes to set for an
* unbalanced start from initial conditions.
XS1 vdd gnd s vbp outn outp p1   n1   huia_ring_vco_stage
XS2 vdd gnd s vbp p1   n1   p2   n2   huia_ring_vco_stage
XS3 vdd gnd s vbp p2   n2   outp outn huia_ring_vco_stage

.ends huia_ring_vco
