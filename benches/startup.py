#!/usr/bin/env python3
# ==============================================================================
# startup.py  start-up from an empty output at 0.5 mA
# ==============================================================================

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# The rectifier and en rise together in 100 ns. The start-up figure is the
# mean of the second microsecond after the output first enters the band. The
# record goes on to 15 us after that entry, and the hold figures are the
# lowest and highest output, ripple included, from 5 to 15 us after it, so
# that boost steps which take turns after the landing are seen.
# A start-up that never reaches the band ends at 30 us. One that has not
# lifted the output above 0.5 V by 12 us ends there, and so does one whose
# climb over 10 to 12 us, kept up to 30 us, would not bring the output to
# vin + 0.8 V, below the flag's vin + 1 V: until the flag rises the clock is
# held, so the climb only slows as the output rises (at slow_cold on the
# extracted core the projection was 1.22 V and the output 0.97 V at 30 us).
# The figure is then the mean of the last microsecond, and there are no hold
# figures.
BODY = """
.param vlogic={supply}

* en and the rectifier rise together in 100 ns
Vrect    vrect 0 pwl(0 0 100n {supply})
Vset     iset  0 0.5
Vensrc   ensrc 0 pwl(0 0 100n {supply})

* VCO unbalanced, everything else empty
.ic v(xdut.vcop)=0.1 v(xdut.vcon)=0

.save v(vout) v(xdut.clk) v(xdut.flag) v(xdut.vctrl)

.control
set wr_singlescale
set xtrtol=7
stop when v(vout) > 2.91
stop when time > 12u
tran 2n 50u
let last = length(time) - 1
let vnow = v(vout)[last]
if vnow < 2.91
  meas tran vten find v(vout) at=10u
  let vproj = vnow + 9*(vnow - vten)
  if vnow < 0.5
    echo "startup: output below 0.5 V at 12 us, no start-up"
  else
    if vproj < {supply} + 0.8
      echo "startup: output at $&vnow V at 12 us, climbing to at most $&vproj V by 30 us, below the flag, no start-up"
    else
      delete all
      stop when v(vout) > 2.91
      stop when time > 30u
      resume
    end
  end
end
let last = length(time) - 1
let tenter = time[last]
let vnow = v(vout)[last]
if vnow > 2.91
  echo "startup: output enters the band at $&tenter s"
  let tfinal = tenter + 15u
  delete all
  stop when time > $&tfinal
  resume
else
  if tenter > 29.9u
    echo "startup: output never enters the band in 30 us"
  end
end
let tend = time[length(time) - 1]
if vnow > 2.91
  if tend < tfinal - 10n
    echo "startup: error: the record ends at $&tend s, before 15 us after the entry"
  end
end
if vnow > 2.91
  let tmean = tenter + 1u
  let tstop = tenter + 2u
  let tlate = tenter + 5u
  meas tran late_min min v(vout) from=$&tlate to=$&tend
  meas tran late_max max v(vout) from=$&tlate to=$&tend
else
  let tmean = tend - 1u
  let tstop = tend
end
meas tran vout_v avg v(vout) from=$&tmean to=$&tstop
meas tran vout_peak max v(vout)
wrdata startup.txt v(vout) v(xdut.flag) v(xdut.vctrl)
rusage time
.endc
"""


def value(log, name):
    match = re.search(rf"^{name}\s+=\s+(\S+)", log, re.M)
    if not match:
        raise MeasureError(f"the start-up log has no {name}")
    return float(match.group(1))


def main():
    try:
        header, netlist, directory = deck.environment()
        _, supply = deck.corner()
        text = deck.compose("start-up from an empty output at 0.5 mA", header, netlist, BODY.format(supply=supply))
        log = deck.run("startup", text, directory)
        for line in log.splitlines():
            if line.startswith("startup: error:"):
                raise MeasureError(line[16:])
            if line.startswith("startup:"):
                print(f"info: {line[9:]}")
        print(f"info: output peak {value(log, 'vout_peak'):.4f} V")
        record = measure.read_wrdata(directory / "startup.txt", ["vout", "flag", "vctrl"])
        rises = measure.rising_edges(record["time"], record["flag"], 0.5 * supply)
        print(f"info: flag rises at {rises[0] * 1e6:.3f} us" if len(rises) else "info: flag never rises")
        print(measure.figure("vout_v", value(log, "vout_v"), digits=5))
        if "output enters the band" in log:
            print(measure.figure("late_min_v", value(log, "late_min"), digits=5))
            print(measure.figure("late_max_v", value(log, "late_max"), digits=5))
        else:
            print("info: no hold figures, since the output never entered the band")
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
