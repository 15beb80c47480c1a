# ==============================================================================
# settle.py  settled runs: drift test and whole-packet windows
# ==============================================================================

import numpy as np

import measure
from measure import MeasureError

# ------------------------------------------------------------------------------
# Drift test
# ------------------------------------------------------------------------------
# Inside the boost band only the integrator moves, at gm e_fb / Cz, and it
# decays with Rz Cz (22.5 us), far slower than any record. A Cz slope s
# therefore leaves an output error of (Cz s / gm) / DIVIDER still to be
# removed, and a run counts as settled only where that is below RESIDUAL_V.

GM_AMP = 13.8e-6      # input pair, 1 uA tail in weak inversion
CZ = 45e-12
DIVIDER = 0.2         # vfb over vout
RESIDUAL_V = 0.010


def residual(time, vcz, span):
    """Output error still to come, from the Cz slope over the last span of the record."""
    inside = time >= time[-1] - span
    if np.count_nonzero(inside) < 10 or time[-1] - time[0] < span:
        raise MeasureError(f"record shorter than the {span * 1e6:.2g} us drift span")
    slope = np.polyfit(time[inside] - time[-1], vcz[inside], 1)[0]
    return slope * CZ / GM_AMP / DIVIDER, slope


def settled_residual(time, vcz, span, limit=RESIDUAL_V):
    """Output error still to come; raises where it exceeds the limit."""
    error, slope = residual(time, vcz, span)
    if abs(error) > limit:
        raise MeasureError(f"not settled: Cz moves {slope:.3g} V/s at the end, "
                           f"{error * 1e3:.1f} mV of output error still to come")
    return error


def slope_limit(limit=RESIDUAL_V):
    """Cz slope (V/s) that leaves `limit` of output error still to come."""
    return limit * DIVIDER * GM_AMP / CZ


def restart_point(time, vcz, span, tail=0.2e-6, limit=RESIDUAL_V):
    """Cz to start a second pass from, or None where the first pass has settled.

    The start is Cz at the end of the record, the mean of its last `tail`,
    since a mean over a whole packet at 0.1 mA (about 2 us) would reach back
    across a boost step. It is only a start: the second pass has to pass the
    same drift test.
    """
    error, _ = residual(time, vcz, span)
    if abs(error) <= limit:
        return None
    return measure.window_mean(time, vcz, time[-1] - tail, time[-1])


def control(record, first, extend, rounds, span, vectors, limit=RESIDUAL_V, lets=()):
    """ngspice lines: run `first`, then extend by `extend` until Cz holds still, at most `rounds` times.

    lets are vector definitions written out with the record.
    """
    last = first + rounds * extend
    largest = slope_limit(limit)
    defined = "".join(f"let {line}\n" for line in lets)
    return f"""
.control
set xtrtol=7
set wr_singlescale
stop when time > {first:.4g}
tran 2n {last:.4g}
let round = 0
while round < {rounds}
  let tend = time[length(time) - 1]
  let ta = tend - {span:.4g}
  let tb = tend - {span / 2:.4g}
  meas tran cz_a avg v(xdut.xamp.vcz) from=$&ta to=$&tb
  meas tran cz_b avg v(xdut.xamp.vcz) from=$&tb to=$&tend
  let cz_slope = abs(cz_b - cz_a) / {span / 2:.4g}
  echo "settle: $&tend s, Cz moves $&cz_slope V/s"
  if cz_slope < {largest:.4g}
    break
  end
  let round = round + 1
  delete all
  if round < {rounds}
    let tnext = tend + {extend:.4g}
    stop when time > $&tnext
  end
  resume
end
{defined}wrdata {record}.txt {' '.join(vectors)}
rusage time
.endc
"""


# ------------------------------------------------------------------------------
# Whole packets
# ------------------------------------------------------------------------------

def packet_window(columns, least, packets=1):
    """Start and stop of the last whole packets (four clk periods each) spanning at least `least` seconds."""
    time, clock = columns["time"], columns["clk"]
    level = 0.5 * (np.max(clock) + np.min(clock))
    edges = measure.rising_edges(time, clock, level)
    count = len(edges) - 1
    if count < 4 * packets:
        raise MeasureError(f"only {count} clk periods in the record, fewer than {packets} packets")
    stop = edges[-1]
    whole = 4 * packets
    while whole + 4 <= count and stop - edges[-1 - whole] < least:
        whole += 4
    return edges[-1 - whole], stop, whole // 4


def settled_window(columns, least, span, packets=1, limit=RESIDUAL_V):
    """Window of the figures and the output error still to come; raises where the run has not settled."""
    error = settled_residual(columns["time"], columns["vcz"], span, limit)
    start, stop, count = packet_window(columns, least, packets)
    return start, stop, count, error


def efficiency(columns, load, start, stop, capacitance):
    """Output over input energy across [start, stop], with the change of stored output energy."""
    time = columns["time"]
    span = stop - start
    energy_in = measure.window_mean(time, columns["pin"], start, stop) * span
    if energy_in <= 0:
        raise MeasureError("no input energy in the window")
    vout = np.interp([start, stop], time, columns["vout"])
    energy_load = measure.window_mean(time, columns["vout"], start, stop) * load * span
    stored = 0.5 * capacitance * (vout[1] ** 2 - vout[0] ** 2)
    return 100 * (energy_load + stored) / energy_in, 100 * stored / energy_in
