core start-up from an empty core into a held output
* ==============================================================================
* core_startup.sp  empty-core start-up into 1.0 V and 2.0 V
* ==============================================================================
* The corner header (.lib sections, vdd and .temp) is put in front by the run
* wrapper, as for benches/core.sp.

.include spice/huia_core.spice
.include spice/huia_core_wires.spice

.param tc=25n tr=100p

* ------------------------------------------------------------------------------
* Supplies and held output
* ------------------------------------------------------------------------------
* vin and vdd ramp from 0 in 1 us. vout follows the ramp to 1.0 V, holds it to
* 3 us, then steps to 2.0 V and holds it to 5 us.

Vsin  sin  0 PWL(0 0 1u {vdd})
Rin   sin  vin 1
Xcin  vin  0 huia_input_cap
Vsdd  sdd  0 PWL(0 0 1u {vdd})
Rdd   sdd  vdd 1
Vout  vout 0 PWL(0 0 1u 1.0 3u 1.0 3.2u 2.0)

* ------------------------------------------------------------------------------
* Phases, enable and flag through kit inverters
* ------------------------------------------------------------------------------
* 20 MHz clock. The flag stays low, as it does below vin + 1 V.

Vpa  pan 0 PULSE(0     {vdd} {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpb  pbn 0 PULSE({vdd} 0     {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpc  pcn 0 PULSE({vdd} 0     {tc}   {tr} {tr} {tc-tr} {4*tc})
Vpd  pdn 0 PULSE({vdd} 0     {3*tc} {tr} {tr} {tc-tr} {4*tc})
Ven  enn 0 0
Vfl  fln 0 {vdd}
Xia  pa   pan vdd 0 sg13g2_inv_2
Xib  pb   pbn vdd 0 sg13g2_inv_2
Xic  pc   pcn vdd 0 sg13g2_inv_2
Xid  pd   pdn vdd 0 sg13g2_inv_2
Xie  en   enn vdd 0 sg13g2_inv_2
Xif  flag fln vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xcore vin vdd vout vhi 0 pa pb pc pd en flag huia_core

* wire loads of the schematic core, on its inner nodes
Xwires   xcore.bh xcore.ch xcore.dh xcore.bhb xcore.ah xcore.a2 xcore.h8 xcore.a2h
+ xcore.a xcore.an xcore.b xcore.c xcore.cn xcore.d
+ xcore.xnov.s3on xcore.xps.x1b xcore.xps.x1t xcore.xps.v1 xcore.xps.x2b
+ xcore.xps.x2t xcore.g1 xcore.xps.g2 xcore.g3 xcore.g4 xcore.g5
+ xcore.xps.g6 xcore.g7 xcore.xps.g8 xcore.xps.c6p xcore.e8
+ xcore.s3s vhi 0 huia_core_wires

.options method=gear reltol=1e-3

.control
save i(Vout) v(vhi) v(xcore.vmid)
tran 1n 5u uic

* A failed measure keeps its old value, so each starts from an impossible one.
let i1 = 1e3
let i2 = 1e3
meas tran i1 avg i(Vout) from=2u to=3u
meas tran i2 avg i(Vout) from=4u to=5u
meas tran vmid1 avg v(xcore.vmid) from=2u to=3u
meas tran vmid2 avg v(xcore.vmid) from=4u to=5u
meas tran vhi2 avg v(vhi) from=4u to=5u
if i1 < 1 & i2 < 1
  let d1 = i1*1e3
  let d2 = i2*1e3
  echo "startup: delivered_ma at 1.0 V $&d1 at 2.0 V $&d2"
  echo "startup: vmid at 1.0 V $&vmid1 at 2.0 V $&vmid2, vhi at 2.0 V $&vhi2"
else
  echo "startup: measure failed"
end
rusage time
.endc
.end
