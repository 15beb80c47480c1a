* amp_release  huia_error_amp preset release, hold-off and arming
* ==============================================================================
* amp_release.sp  huia_error_amp preset release, hold-off and arming
* ==============================================================================
* Case flag: the flag rises at 2 us with vfb at 0.41 V (vout 2.05 V), the
* supervisor's threshold at start-up. vcz and vctrl must stay under the top
* clamp. Case en: en is low for the first 2 ns with the flag high throughout
* and vfb on vref, and vfb then steps 30 mV low at 3 us, as the 0.1 to 1 mA
* load step does. The boost must be armed from the start and make one step.
* Each corner and case is loaded as a circuit of its own
* (amp_release_circuit.sp) with its settings written to corner.inc.

V0 unused 0 0
R0 unused 0 1k

.control
set names = ( typical slow_cold fast_hot )
set mos   = ( mos_tt mos_ss mos_ff )
set res   = ( res_typ res_wcs res_bcs )
set cap   = ( cap_typ cap_bcs cap_wcs )
set temps = ( 27 0 85 )
set vdds  = ( 1.2 1.0 1.3 )
set czs   = ( 45.0e-12 40.5e-12 49.5e-12 )

let kase = 1
while kase <= 2
  let corner = 1
  while corner <= 3
    set name = $names[$&corner]
    set vs = $vdds[$&corner]
    echo "* amp_release corner" > corner.inc
    echo ".lib cornerMOSlv.lib $mos[$&corner]" >> corner.inc
    echo ".lib cornerMOShv.lib $mos[$&corner]" >> corner.inc
    echo ".lib cornerRES.lib $res[$&corner]" >> corner.inc
    echo ".lib cornerCAP.lib $cap[$&corner]" >> corner.inc
    echo ".temp $temps[$&corner]" >> corner.inc
    echo ".param vsup=$vs" >> corner.inc
    if kase = 1
      echo ".param vfb0=0.41 vfb1=0.41 tstep=1u ten=1n flag0=0 tflag=2u" >> corner.inc
    else
      echo ".param vfb0=0.6 vfb1=0.57 tstep=3u ten=2n flag0=1 tflag=1u" >> corner.inc
    end
    echo ".include benches/blocks/amp_release_circuit.sp" >> corner.inc
    source corner.inc
    save vctrl v(xa.vcz) v(xa.top) v(xa.arm) v(xa.live) v(xa.fireub) v(xa.fired) v(flag) v(en)
    let half = $vs/2
    if kase = 1
      tran 2n 8u
      meas tran tflag when v(flag)=half rise=1
      meas tran tarm when v(xa.arm)=half rise=1
      meas tran livearm find v(xa.live) at=tarm
      meas tran zmax max v(xa.vcz) from=2u to=8u
      meas tran cmax max vctrl from=2u to=8u
      meas tran cend find vctrl at=7.9u
      meas tran tap find v(xa.top) at=1.9u
      meas tran fuk min v(xa.fireub) from=2u to=8u
      let arm_us = (tarm - tflag)*1e6
      let fired = fuk lt half
      echo "amp_release $name vdd=$vs flag: armed_after_flag_us=$&arm_us live_at_arm=$&livearm up_boost_fired=$&fired"
      echo "amp_release $name vdd=$vs flag: vcz_max_v=$&zmax vctrl_max_v=$&cmax vctrl_held_v=$&cend top_tap_v=$&tap"
    else
      tran 2n 10u
      meas tran tarm when v(xa.arm)=half rise=1
      meas tran livearm find v(xa.live) at=tarm
      meas tran tu0 when v(xa.fireub)=half fall=1
      meas tran tu1 when v(xa.fireub)=half rise=1
      meas tran vu0 find v(xa.vcz) at=tu0
      meas tran vu1 find v(xa.vcz) at=tu1
      meas tran fuk min v(xa.fireub) from=tu1 to=10u
      meas tran fdk max v(xa.fired) from=0 to=10u
      let arm_ns = tarm*1e9
      let step_v = vu1 - vu0
      let fire_us = tu0*1e6
      let again = fuk lt half
      let down = fdk gt half
      echo "amp_release $name vdd=$vs en: armed_at_ns=$&arm_ns live_at_arm=$&livearm"
      echo "amp_release $name vdd=$vs en: up_step_at_us=$&fire_us up_step_v=$&step_v second_up_step=$&again down_step=$&down"
    end
    let corner = corner + 1
  end
  let kase = kase + 1
end
rusage totcputime
.endc
.end
