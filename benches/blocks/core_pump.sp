core pump capability and gate charge against fclk
* ==============================================================================
* core_pump.sp  pump current and gate charge at vout = 3.0 V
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

.param tc=50n tr=100p vs=1.2
.temp 27

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vsin  sin  0 {vs}
Rin   sin  vin 1
Vsdd  sdd  0 {vs}
Rdd   sdd  vdd 1
Vout  vout 0 3.0
Xcin  vin  0 huia_input_cap

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
* T1 to T4 are one tc each: pa in T1 and T3, pb in T2 and T4, pc in T2, pd in T4.

Vpa  pan 0 PULSE(0   {vs} {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpb  pbn 0 PULSE({vs} 0   {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpc  pcn 0 PULSE({vs} 0   {tc}   {tr} {tr} {tc-tr} {4*tc})
Vpd  pdn 0 PULSE({vs} 0   {3*tc} {tr} {tr} {tc-tr} {4*tc})
Ven  enn 0 0
Vfl  fln 0 0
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

.ic v(vhi)=3.0 v(xcore.xps.x1t)=1.2 v(xcore.xps.x1b)=0 v(xcore.xps.x2t)=2.3 v(xcore.xps.x2b)=0 v(xcore.xps.v1)=2.3

.options method=gear reltol=1e-3

.control
foreach f 10 20 40 60 80 100 125
  let tcv = 1e-6/$f
  let tstart = 24*tcv
  let tstop = 40*tcv
  alterparam tc=$&tcv
  reset
  save v(sdd) i(Vout) i(Vsdd) i(Vsin) @n.xcore.xps.xmb.nsg13_hv_pmos[ids] v(xcore.a) v(xcore.b) v(xcore.g1) v(xcore.g4) v(xcore.g3) v(vhi)
  save v(vout) v(xcore.xps.x1t) v(xcore.xps.v1) v(xcore.xps.x2t) v(xcore.xps.w3) v(xcore.xps.w6) v(xcore.xps.w8)
  let tab0 = 28.5*tcv
  let tba0 = 29.5*tcv
  tran 1n $&tstop $&tstart
  let imb = @n.xcore.xps.xmb.nsg13_hv_pmos[ids]
  meas tran iout  avg i(Vout)  from=$&tstart to=$&tstop
  meas tran idd   avg i(Vsdd)  from=$&tstart to=$&tstop
  meas tran iin   avg i(Vsin)  from=$&tstart to=$&tstop
  meas tran ihi   avg imb from=$&tstart to=$&tstop
  meas tran tab   trig v(xcore.a) val=0.6 td=$&tab0 fall=1 targ v(xcore.b) val=0.6 td=$&tab0 rise=1
  meas tran tba   trig v(xcore.b) val=0.6 td=$&tba0 fall=1 targ v(xcore.a) val=0.6 td=$&tba0 rise=1
  meas tran t41   trig v(xcore.g4) val=0.6 td=$&tab0 fall=1 targ v(xcore.g1) val=0.6 td=$&tab0 fall=1
  meas tran t14   trig v(xcore.g1) val=0.6 td=$&tba0 rise=1 targ v(xcore.g4) val=0.6 td=$&tba0 rise=1
  meas tran t34   trig v(xcore.g3) val=1.5 td=$&tba0 rise=1 targ v(xcore.g4) val=0.6 td=$&tba0 rise=1
  meas tran vhimin min v(vhi) from=$&tstart to=$&tstop
  meas tran iback  min i(Vout) from=$&tstart to=$&tstop
  let fwd3 = v(xcore.xps.x1t)/2 + v(xcore.xps.v1)/2 + abs(v(xcore.xps.x1t) - v(xcore.xps.v1))/2 - v(xcore.xps.w3)
  let fwd6 = v(xcore.xps.x2t)/2 + v(xcore.xps.v1)/2 + abs(v(xcore.xps.x2t) - v(xcore.xps.v1))/2 - v(xcore.xps.w6)
  let fwd8 = v(xcore.xps.x2t)/2 + v(vout)/2 + abs(v(xcore.xps.x2t) - v(vout))/2 - v(xcore.xps.w8)
  meas tran fb3 max fwd3 from=$&tstart to=$&tstop
  meas tran fb6 max fwd6 from=$&tstart to=$&tstop
  meas tran fb8 max fwd8 from=$&tstart to=$&tstop
  let ibk = -iback*1e3
  let qout = ihi*tcv*1e12
  let qdd  = -idd*tcv*1e12
  let ipump = iout*1e3
  let igross = (iout+ihi)*1e3
  let iinm = -iin*1e3
  let eff = 100*iout*3.0/(-(iin+idd)*v(sdd)[0])
  let dab = tab*1e9
  let dba = tba*1e9
  let d41 = t41*1e9
  let d14 = t14*1e9
  let d34 = t34*1e9
  echo "fclk_mhz $f pump_net_ma $&ipump pump_gross_ma $&igross qgate_vout_pc $&qout qgate_vdd_pc $&qdd iin_ma $&iinm stage_eff_pct $&eff"
  echo "fclk_mhz $f back_peak_ma $&ibk junction_fwd_v s3 $&fb3 s6 $&fb6 s8 $&fb8"
  echo "fclk_mhz $f deadtime_ab_ns $&dab deadtime_ba_ns $&dba s4off_s1on_ns $&d41 s1off_s4on_ns $&d14 s3off_s4on_ns $&d34 vhi_min $&vhimin"
  rusage time
  rusage totalcputime
  echo "fclk_mhz $f done"
end
.endc
.end
