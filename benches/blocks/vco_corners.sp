* vco_corners  clock at the clamps and at vref, three corners
* ==============================================================================
* vco_corners.sp  clamps, tuning slope, duty and currents at three corners
* ==============================================================================
* Each corner is loaded as a circuit of its own (vco_corner_circuit.sp) with
* its libraries written to corner.inc in the run folder.

V0 unused 0 0
R0 unused 0 1k

.control
set names = ( typical slow_cold fast_hot )
set mos   = ( mos_tt mos_ss mos_ff )
set res   = ( res_typ res_wcs res_bcs )
set cap   = ( cap_typ cap_bcs cap_wcs )
set temps = ( 27 0 85 )
set vdds  = ( 1.2 1.0 1.3 )

* control offsets from vref, a rough frequency guess for each, and vdd; the
* last three are the amplifier's bottom clamps (0.215, 0.272 and 0.297 V)
set offsets = ( -0.35 -0.1 0 0.25 0 0 -0.385 -0.328 -0.303 )
set guesses = ( 0.4e6 8e6 25e6 90e6 25e6 25e6 0.4e6 0.4e6 0.4e6 )
set supply  = ( 0 0 0 0 1.0 1.3 0 0 0 )

echo "vco  corner  vdd  vctrl  f_mhz  duty_pct  ivco_ua  iconv_ua  ibias_ua"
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

  let point = 1
  let flow = 0
  let fref = 0
  while point <= 9
    let vctrl = 0.6 + $offsets[$&point]
    let vd = $vdds[$&corner]
    if $supply[$&point] > 0
      let vd = $supply[$&point]
    end
    alter Vctrl dc=$&vctrl
    alter Vvco  dc=$&vd
    alter Vconv dc=$&vd
    alter Vbias dc=$&vd
    * a second, four times longer run if the guess was too high
    let fguess = $guesses[$&point]
    let attempt = 1
    let t2 = 0
    while attempt <= 2 & t2 = 0
      let tstop = 4/fguess
      let tmax = tstop/1200
      tran $&tmax $&tstop 0 $&tmax
      let half = vd/2
      let t1 = 0
      let t2 = 0
      let tf = 0
      meas tran t1 when v(clk)=$&half rise=2
      meas tran t2 when v(clk)=$&half rise=3
      meas tran tf when v(clk)=$&half fall=1 td=$&t1
      let fguess = fguess/4
      let attempt = attempt + 1
    end
    if t2 > t1 & tf > t1 & t1 > 0
      let freq = 1/(t2-t1)
      let duty = 100*(tf-t1)*freq
      meas tran ivco avg i(Vvco) from=$&t1 to=$&t2
      meas tran iconv avg i(Vconv) from=$&t1 to=$&t2
      meas tran ibias avg i(Vbias) from=$&t1 to=$&t2
      let fmhz = freq/1e6
      let ivcoua = -ivco*1e6
      let iconvua = -iconv*1e6
      let ibiasua = -ibias*1e6
      echo "vco  $names[$&corner]  $&vd  $&vctrl  $&fmhz  $&duty  $&ivcoua  $&iconvua  $&ibiasua"
      if point = 2
        let flow = freq
      end
      if point = 3
        let fref = freq
      end
    else
      echo "vco  $names[$&corner]  $&vd  $&vctrl  no clock"
    end
    let point = point + 1
  end

  * slope between vref - 0.1 V and vref
  if flow > 0 & fref > 0
    let vk = 100/ln(fref/flow)
    echo "vk  $names[$&corner]  $&vk mV"
  end
  let corner = corner + 1
end
rusage totcputime
.endc
.end
