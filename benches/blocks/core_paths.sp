core low-side and level-shifted path delays against vhi
* ==============================================================================
* core_paths.sp  S1 and S3 path delays from vhi = 1.0 to 3.3 V
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.include spice/huia_gate_driver.spice
.include spice/huia_level_shifter.spice

.param vh=3.0 vs=1.2

Vdd  vdd 0 {vs}
Vhi  vhi 0 {vh}
Vx1t x1t 0 {2*vs}

* phase b through kit inverters
Vp   p   0 PULSE(0 {vs} 1n 0.1n 0.1n 20n 40n)
Xi0  pn  p  vdd 0 sg13g2_inv_2
Xi1  b   pn vdd 0 sg13g2_inv_2

* S3 path, loaded by S3 at its stacked bias
Xls  b   bh  bhb vdd vhi 0 huia_level_shifter
Xd3  bh  g3  vhi 0 0 huia_gate_driver_hv wn=8u wp=24u
XS3  x1t g3  x1t x1t sg13_hv_pmos w=64u l=0.5u ng=16 m=10
CW3  g3  0 0.1p

* S1 path, loaded by S1
Xd1  b   g1  vdd 0 huia_gate_driver_lv wn=3.5u wp=10.5u
XS1  vdd g1  vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=10
CW1  g1  0 0.1p

* CW1, CW3  gate wire loads, estimate

.control
echo "vdd_v  vhi_v  s3_on_ns  s3_off_ns  s1_on_ns  s1_off_ns  on_skew_ns  off_skew_ns"
foreach s 1.2 1.0
 foreach v 1.0 1.5 2.0 2.5 3.0 3.3
  alterparam vs=$s
  alterparam vh=$v
  reset
  save v(b) v(g1) v(g3)
  tran 10p 45n
  let half = $v/2
  let mid = $s/2
  meas tran don3  trig v(b) val=$&mid rise=1 targ v(g3) val=$&half fall=1
  meas tran doff3 trig v(b) val=$&mid fall=1 targ v(g3) val=$&half rise=1
  meas tran don1  trig v(b) val=$&mid rise=1 targ v(g1) val=$&mid fall=1
  meas tran doff1 trig v(b) val=$&mid fall=1 targ v(g1) val=$&mid rise=1
  let a1 = don3*1e9
  let a2 = doff3*1e9
  let a3 = don1*1e9
  let a4 = doff1*1e9
  let a5 = a1 - a3
  let a6 = a2 - a4
  echo "paths $s $v $&a1 $&a2 $&a3 $&a4 $&a5 $&a6"
 end
end
rusage time
rusage totalcputime
.endc
.end
