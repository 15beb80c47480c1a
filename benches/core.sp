huia-doubler core capability into 3.0 V over the clock range
* ==============================================================================
* core.sp  net core current into 3.0 V against clk
* ==============================================================================

.include spice/huia_core.spice

.param tc=50n tr=100p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vsin  sin  0 {vdd}
Rin   sin  vin 1
* the rectifier's reservoir: the devices of huia_input_cap, written out so
* that the core is the only cell of this deck
XCA   0 vin 0 0 sg13_lv_nmos w=50u l=10u ng=5 m=80
XCB   0 vin 0 0 sg13_lv_nmos w=50u l=10u ng=5 m=80
Vsdd  vdd  0 {vdd}
Vout  vout 0 3.0

* ------------------------------------------------------------------------------
* Phases through kit inverters
* ------------------------------------------------------------------------------
* One state is tc: pa in T1 and T3, pb in T2 and T4, pc in T2, pd in T4.

Vpa  pan 0 PULSE(0     {vdd} {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpb  pbn 0 PULSE({vdd} 0     {tc}   {tr} {tr} {tc-tr} {2*tc})
Vpc  pcn 0 PULSE({vdd} 0     {tc}   {tr} {tr} {tc-tr} {4*tc})
Vpd  pdn 0 PULSE({vdd} 0     {3*tc} {tr} {tr} {tc-tr} {4*tc})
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

* Starts near the settled state, so three packets after a five-packet settle
* are enough at every clock.
.ic v(vhi)=3.0 v(xcore.xps.x1b)=0 v(xcore.xps.x1t)={vdd}
+ v(xcore.xps.v1)={2*vdd-0.2} v(xcore.xps.x2b)=0 v(xcore.xps.x2t)={2*vdd-0.1} v(xcore.vmid)={2*vdd-0.1}

.options method=gear reltol=1e-3

* The sweep starts at 20 MHz: below it every packet completes and the current
* goes as clk (0.098 and 0.198 mA at 5 and 10 MHz at slow_cold on the
* extracted core), so the peak lies above, and those two points took two
* thirds of the deck's CPU time.
.control
let peak = -1e3
let failed = 0
foreach f 20 40 60 65 70 80 100 125
  let tcv = 1e-6/$f
  let tstart = 20*tcv
  let tstop = 32*tcv
  alterparam tc=$&tcv
  reset
  save i(Vout)
  tran 1n $&tstop $&tstart

  * a failed measure keeps its old value, so start from an impossible one
  let iout = 1e3
  meas tran iout avg i(Vout) from=$&tstart to=$&tstop

  * A point whose run stopped is run once more with a 0.5 ns maximum step,
  * and both attempts are logged.
  if iout > 1
    echo "core: run stopped at $f MHz, rerun with a 0.5 ns maximum step"
    reset
    save i(Vout)
    tran 1n $&tstop $&tstart 0.5n
    let iout = 1e3
    meas tran iout avg i(Vout) from=$&tstart to=$&tstop
  end
  if iout > 1
    let failed = failed + 1
    echo "core: measure failed at $f MHz"
  else
    let inet = iout*1e3
    echo "core: fclk_mhz $f net_ma $&inet"
    if inet > peak
      let peak = inet
    end
  end
end

if failed = 0
  echo "peak_ma = $&peak"
end
rusage time
rusage totalcputime
.endc
.end
