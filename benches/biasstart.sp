huia-doubler bias start-up, unit current after a slow and a fast supply ramp
* ==============================================================================
* biasstart.sp  bias unit after a 1 ms and a 1 us supply ramp
* ==============================================================================

.param tramp=1m
.options method=gear reltol=1e-4

Vdd      vdd 0 pwl(0 0 {tramp} {vdd})
Xbias    vdd 0 ib_amp ib_vco ib_clamp ib_conv ib_sup huia_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each output lands in a diode like the input device of the block that takes
* it. ib_vco closes the VCO's replica loop at about one NMOS gate drop, so a
* diode of that mirror's size stands in for it.
XLA      ib_amp   ib_amp   0 0 sg13_lv_nmos w=2u l=4u m=2
XLV      ib_vco   ib_vco   0 0 sg13_lv_nmos w=2u l=1u
Vunit    ib_clamp unit     0
XLK      unit     unit     0 0 sg13_lv_nmos w=2u l=2u
XLC      ib_conv  ib_conv  0 0 sg13_lv_nmos w=1u l=1u
XLS      ib_sup   ib_sup   0 0 sg13_lv_nmos w=2u l=4u

.save i(Vunit)

.control
* slow ramp, 1 ms, read 50 us after its end
tran 1u 1.05m 0 1u
let islow = -1
meas tran islow find i(Vunit) at=1.05m
set islow = "$&islow"

* fast ramp, 1 us, read 50 us after its end
alterparam tramp=1u
reset
tran 10n 51u 0 100n
let ifast = -1
meas tran ifast find i(Vunit) at=51u
set ifast = "$&ifast"

* A failed measure keeps its old value, so each is checked for a positive
* current before the ratio is printed.
let slow = $islow
let fast = $ifast
if slow > 0 & fast > 0
  let slow_ratio = slow/fast
  echo "slow_ratio = $&slow_ratio"
else
  echo "biasstart: no unit current measured (slow $islow, fast $ifast)"
end
rusage time
.endc
.end
