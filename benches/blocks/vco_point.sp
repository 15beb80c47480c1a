* vco_point  clock at the control points of one corner
* ==============================================================================
* vco_point.sp  VCO and converter clock at vref, its slope and clamps
* ==============================================================================

.param vsup={vdd}
.include benches/blocks/vco_corner_circuit.sp

.control
save v(clk) v(vdd_conv) i(Vvco) i(Vconv) i(Vbias)

* control offsets from vref and a rough frequency guess for each; the last
* lies under the amplifier's lowest bottom clamp, where the ring must stop
set offsets = ( -0.1 0 0.25 -0.385 )
set guesses = ( 8e6 25e6 90e6 0.4e6 )
set labels  = ( low ref top bottom )

let point = 1
let flow = 0
let fref = 0
while point <= 4
  let vctrl = 0.6 + $offsets[$&point]
  alter Vctrl dc=$&vctrl

  * a second, four times longer run if the guess was too high
  let fguess = $guesses[$&point]
  let attempt = 1
  let t2 = 0
  while attempt <= 2 & t2 = 0
    let tstop = 4/fguess
    let tmax = tstop/1200
    tran $&tmax $&tstop 0 $&tmax
    let half = mean(v(vdd_conv))/2
    let t1 = 0
    let t2 = 0
    meas tran t1 when v(clk)=$&half rise=2
    meas tran t2 when v(clk)=$&half rise=3
    let fguess = fguess/4
    let attempt = attempt + 1
  end

  if t2 > t1 & t1 > 0
    let freq = 1/(t2-t1)
    meas tran ivco avg i(Vvco) from=$&t1 to=$&t2
    let fmhz = freq/1e6
    let ivcoua = -ivco*1e6
    echo "f_$labels[$&point]_mhz = $&fmhz"
    echo "ivco_$labels[$&point]_ua = $&ivcoua"
    if point = 1
      let flow = freq
    end
    if point = 2
      let fref = freq
    end
  else
    echo "f_$labels[$&point]_mhz = 0"
  end
  let point = point + 1
end

* slope between vref - 0.1 V and vref
if flow > 0 & fref > 0
  let vk_mv = 100/ln(fref/flow)
  echo "vk_mv = $&vk_mv"
end
rusage time
.endc
.end
