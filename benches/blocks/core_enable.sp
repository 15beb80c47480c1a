core enable low then high from the settled output
* ==============================================================================
* core_enable.sp  en low then high at 3.0 V, switch stress
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/huia_gate_driver.spice
.include spice/huia_level_shifter.spice
.include spice/huia_nonoverlap.spice
.include spice/huia_power_stage.spice
.include spice/huia_core.spice
.include spice/huia_core_wires.spice
.include spice/huia_input_cap.spice
.include spice/huia_output_cap.spice

.param tc=40n tr=100p vs=1.2

* ------------------------------------------------------------------------------
* Supplies and load
* ------------------------------------------------------------------------------

Vsin  sin  0 {vs}
Rin   sin  vin 1
Vsdd  sdd  0 {vs}
Rdd   sdd  vdd 1
Xcin  vin  0 huia_input_cap
Xcout vout 0 huia_output_cap

* 0.5 mA sink that fades out below 0.3 V
Bload vout 0 I = 0.5m * min(1, max(v(vout), 0)/0.3)
Cload vout 0 20p

* ------------------------------------------------------------------------------
* Phases, enable and flag through kit inverters
* ------------------------------------------------------------------------------

Vpa  pan 0 PULSE(0    {vs} {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpb  pbn 0 PULSE({vs} 0    {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpc  pcn 0 PULSE({vs} 0    {tc}   {tr} {tr} {tc-tr} {4*tc})
Vpd  pdn 0 PULSE({vs} 0    {3*tc} {tr} {tr} {tc-tr} {4*tc})
* en low from 0.6 to 1.4 us with 1 ns edges
Ven  enn 0 PULSE(0 {vs} 0.6u 1n 1n 0.8u 10u)
Xia  pa   pan vdd 0 sg13g2_inv_2
Xib  pb   pbn vdd 0 sg13g2_inv_2
Xic  pc   pcn vdd 0 sg13g2_inv_2
Xid  pd   pdn vdd 0 sg13g2_inv_2
Xie  en   enn vdd 0 sg13g2_inv_2

* flag held high, as the supervisor keeps it with the output up
Vfl  fln 0 0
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

.ic v(vout)=3.0 v(vhi)=3.0 v(xcore.xps.x1t)=1.2 v(xcore.xps.x1b)=0 v(xcore.xps.x2t)=2.3 v(xcore.xps.x2b)=0 v(xcore.xps.v1)=2.3

.options method=gear reltol=1e-3

.control
save v(vout) v(vin) v(vhi) v(flag) v(xcore.g1) v(xcore.xps.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.xps.g6) v(xcore.g7) v(xcore.g8)
+ v(xcore.xps.x1b) v(xcore.xps.x1t) v(xcore.xps.v1) v(xcore.xps.x2b) v(xcore.xps.x2t)
+ v(xcore.a2) v(xcore.c6n) v(xcore.xps.c6p) v(xcore.xps.n6) v(xcore.xps.fhb) v(xcore.xps.mc)
let tstop = 2.4e-6
let tlast = tstop - 0.32e-6
tran 1n $&tstop

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

meas tran vend  avg v(vout) from=$&tlast to=$&tstop
meas tran vhiend avg v(vhi) from=$&tlast to=$&tstop

* ------------------------------------------------------------------------------
* Peak terminal-pair voltages
* ------------------------------------------------------------------------------
* Largest of |vgs|, |vgd|, |vgb| and |vds| over the run, per switch.

  let pa = abs(v(xcore.g1)-v(vin))
  let pb = abs(v(xcore.g1)-v(xcore.xps.x1b))
  let pc = abs(v(xcore.g1)-v(vin))
  let pd = abs(v(xcore.xps.x1b)-v(vin))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s1pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.xps.g2)-v(vin))
  let pb = abs(v(xcore.xps.g2)-v(xcore.xps.x1t))
  let pc = abs(v(xcore.xps.g2)-v(xcore.xps.x1t))
  let pd = abs(v(xcore.xps.x1t)-v(vin))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s2pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g3)-v(xcore.xps.x1t))
  let pb = abs(v(xcore.g3)-v(xcore.xps.v1))
  let pc = abs(v(xcore.g3)-v(xcore.xps.v1))
  let pd = abs(v(xcore.xps.v1)-v(xcore.xps.x1t))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s3pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g4)-0)
  let pb = abs(v(xcore.g4)-v(xcore.xps.x1b))
  let pc = abs(v(xcore.g4)-0)
  let pd = abs(v(xcore.xps.x1b)-0)
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s4pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g5)-v(xcore.xps.v1))
  let pb = abs(v(xcore.g5)-v(xcore.xps.x2b))
  let pc = abs(v(xcore.g5)-v(xcore.xps.v1))
  let pd = abs(v(xcore.xps.x2b)-v(xcore.xps.v1))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s5pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.xps.g6)-v(xcore.xps.v1))
  let pb = abs(v(xcore.xps.g6)-v(xcore.xps.x2t))
  let pc = abs(v(xcore.xps.g6)-v(xcore.xps.x2t))
  let pd = abs(v(xcore.xps.x2t)-v(xcore.xps.v1))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s6pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g7)-0)
  let pb = abs(v(xcore.g7)-v(xcore.xps.x2b))
  let pc = abs(v(xcore.g7)-0)
  let pd = abs(v(xcore.xps.x2b)-0)
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s7pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g8)-v(xcore.xps.x2t))
  let pb = abs(v(xcore.g8)-v(vout))
  let pc = abs(v(xcore.g8)-v(vout))
  let pd = abs(v(vout)-v(xcore.xps.x2t))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let s8pk = vecmax((pab+pcd+abs(pab-pcd))/2)

* flying-domain drivers and vhi selector
  let pa = abs(v(xcore.a2)-v(xcore.xps.x1b))
  let pb = abs(v(xcore.a2)-v(xcore.xps.g2))
  let pc = abs(v(xcore.a2)-0)
  let pd = abs(v(xcore.xps.g2)-v(xcore.xps.x1b))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let ncpk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.a2)-v(xcore.xps.x1t))
  let pb = abs(v(xcore.a2)-v(xcore.xps.g2))
  let pc = abs(v(xcore.a2)-v(xcore.xps.x1t))
  let pd = abs(v(xcore.xps.g2)-v(xcore.xps.x1t))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let pcpk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(vin)-v(xcore.xps.n6))
  let pb = abs(v(vin)-v(xcore.xps.g6))
  let pc = abs(v(vin)-0)
  let pd = abs(v(xcore.xps.g6)-v(xcore.xps.n6))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let n6pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.c6n)-v(xcore.xps.x2b))
  let pb = abs(v(xcore.c6n)-v(xcore.xps.n6))
  let pc = abs(v(xcore.c6n)-0)
  let pd = abs(v(xcore.xps.n6)-v(xcore.xps.x2b))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let n6bpk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.xps.c6p)-v(xcore.xps.x2t))
  let pb = abs(v(xcore.xps.c6p)-v(xcore.xps.g6))
  let pc = abs(v(xcore.xps.c6p)-v(xcore.xps.x2t))
  let pd = abs(v(xcore.xps.g6)-v(xcore.xps.x2t))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let p6pk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.xps.fhb)-v(vout))
  let pb = abs(v(xcore.xps.fhb)-v(vhi))
  let pc = abs(v(xcore.xps.fhb)-v(vhi))
  let pd = abs(v(vhi)-v(vout))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let mbpk = vecmax((pab+pcd+abs(pab-pcd))/2)
  let pa = abs(v(xcore.g3)-v(xcore.xps.x1t))
  let pb = abs(v(xcore.g3)-v(xcore.xps.mc))
  let pc = abs(v(xcore.g3)-v(vhi))
  let pd = abs(v(xcore.xps.mc)-v(xcore.xps.x1t))
  let pab = (pa+pb+abs(pa-pb))/2
  let pcd = (pc+pd+abs(pc-pd))/2
  let mcpk = vecmax((pab+pcd+abs(pab-pcd))/2)
echo "enable_peaks nc $&ncpk pc $&pcpk n6a $&n6pk n6b $&n6bpk p6 $&p6pk mb $&mbpk mc1 $&mcpk"
echo "enable_peaks s1 $&s1pk s2 $&s2pk s3 $&s3pk s4 $&s4pk"
echo "enable_peaks s5 $&s5pk s6 $&s6pk s7 $&s7pk s8 $&s8pk"
let vpk = vecmax(v(vout))
let hpk = vecmax(v(vhi))
echo "enable_vout_peak $&vpk vhi_peak $&hpk vout_end $&vend vhi_end $&vhiend"
rusage time
rusage totalcputime
.endc
.end
