* vco_stop  clock stop and restart through the bottom of the tuning range
* ==============================================================================
* vco_stop.sp  clock stop and restart with vctrl ramped through the floor
* ==============================================================================
* vctrl runs from 0.45 V down to 0.215 V and back. The waveforms go to
* stop_CORNER.txt (time, clk, time, vctrl) for the edge and runt count.

V0 unused 0 0
R0 unused 0 1k

.control
set names = ( typical slow_cold fast_hot )
set mos   = ( mos_tt mos_ss mos_ff )
set res   = ( res_typ res_wcs res_bcs )
set cap   = ( cap_typ cap_bcs cap_wcs )
set temps = ( 27 0 85 )
set vdds  = ( 1.2 1.0 1.3 )

echo "stop  corner  vdd  park_min_v  park_max_v  first_edge_us  vctrl_first_v"
let corner = 1
while corner <= 3
  echo "huia vco corner" > corner.inc
  echo ".lib cornerMOSlv.lib $mos[$&corner]" >> corner.inc
  echo ".lib cornerRES.lib $res[$&corner]" >> corner.inc
  echo ".lib cornerCAP.lib $cap[$&corner]" >> corner.inc
  echo ".temp $temps[$&corner]" >> corner.inc
  echo ".param vsup=$vdds[$&corner]" >> corner.inc
  echo ".include benches/blocks/vco_corner_circuit.sp" >> corner.inc
  source corner.inc
  save v(clk) v(vctrl)

  * hold 1 us, down over 4 us, hold 2 us, up over 4 us, hold 2 us
  alter @Vctrl[pwl] = [ 0 0.45 1u 0.45 5u 0.215 7u 0.215 11u 0.45 13u 0.45 ]
  tran 2n 13u 0 2n

  wrdata stop_$names[$&corner].txt v(clk) v(vctrl)

  * parked level in the bottom hold, first edge after the turn
  let vd = $vdds[$&corner]
  let half = vd/2
  let parkmin = -1
  let parkmax = -1
  let tfirst = 0
  let vfirst = 0
  meas tran parkmin min v(clk) from=6u to=7u
  meas tran parkmax max v(clk) from=6u to=7u
  meas tran tfirst when v(clk)=$&half rise=1 td=7u
  meas tran vfirst find v(vctrl) when v(clk)=$&half rise=1 td=7u
  if tfirst > 7u
    let tus = tfirst*1e6
    echo "stop  $names[$&corner]  $&vd  $&parkmin  $&parkmax  $&tus  $&vfirst"
  else
    echo "stop  $names[$&corner]  $&vd  $&parkmin  $&parkmax  no restart"
  end
  let corner = corner + 1
end
rusage totcputime
.endc
.end
