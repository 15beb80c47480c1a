# ==============================================================================
# initial.py  settled control voltage of each corner
# ==============================================================================
# The settled benches start vctrl and Cz where the loop will hold them, so
# that the integrator has little left to remove. The VCO runs at
# F_REF exp((vctrl - vref)/VK), and the clock that the pump needs for a load
# comes from its net current against clk into 3.0 V at the corner's supply.
# Both tables are block-bench figures of each corner. At another input the
# load is scaled by the headroom 4 vin - vout of the two stages.

import math

from measure import MeasureError

VREF = 0.6
VOUT = 3.0

# VCO: clk at vctrl = vref (Hz) and volts per e-fold, vco_corners.sp
VCO = {
    "typical":   dict(f_ref=24.2e6, vk=0.0775),
    "slow_cold": dict(f_ref=21.1e6, vk=0.0694),
    "fast_hot":  dict(f_ref=30.4e6, vk=0.101),
}

# VCO: vctrl of the first clk edge as vctrl rises through the floor (V),
# vco_stop.sp. At fast_hot the 0.1 mA need lies below it, where the ring
# stands still and the loop runs in bursts.
RESTART = {"typical": 0.396, "slow_cold": 0.403, "fast_hot": 0.371}

# Pump: supply (V) and net current into 3.0 V (mA) against clk (Hz), core.sp on
# the extracted core. At slow_cold the table ends at the current peak. The 5
# and 10 MHz points come from that deck's earlier sweep, which began at 5 MHz;
# the deck now starts at 20 MHz.
PUMP = {
    "typical":   (1.2, [(5e6, 0.235), (10e6, 0.473), (20e6, 0.948), (40e6, 1.808), (60e6, 2.331), (80e6, 2.478)]),
    "slow_cold": (1.0, [(5e6, 0.098), (10e6, 0.198), (20e6, 0.397), (40e6, 0.742), (60e6, 0.889)]),
    "fast_hot":  (1.3, [(5e6, 0.326), (10e6, 0.657), (20e6, 1.318), (40e6, 2.495), (60e6, 3.192), (80e6, 3.399)]),
}


def headroom(vin):
    """Open-circuit output less the regulated one."""
    room = 4 * vin - VOUT
    if room <= 0:
        raise MeasureError(f"no headroom at {vin} V input")
    return room


def needed_clock(corner, vin, load_ma):
    """clk at which the pump's net current equals the load, log-interpolated."""
    try:
        supply, points = PUMP[corner]
    except KeyError as error:
        raise MeasureError(f"no pump table for corner {corner}") from error
    scaled = load_ma * headroom(supply) / headroom(vin)
    f0, i0 = points[0]
    if 0 < scaled < i0:
        # below the table the packets no longer overlap, so current goes as clk
        return f0 * scaled / i0
    for (f0, i0), (f1, i1) in zip(points, points[1:]):
        if i0 <= scaled <= i1:
            share = math.log(scaled / i0) / math.log(i1 / i0)
            return math.exp(math.log(f0) + share * math.log(f1 / f0))
    # above the table the loop runs at its ceiling, where the start is a guess
    return points[-1][0]


def control_voltage(corner, vin, load_ma):
    """vctrl of the settled loop, from the VCO's exponential relation."""
    try:
        vco = VCO[corner]
    except KeyError as error:
        raise MeasureError(f"no VCO table for corner {corner}") from error
    return VREF + vco["vk"] * math.log(needed_clock(corner, vin, load_ma) / vco["f_ref"])


def running_control_voltage(corner, vin, load_ma):
    """vctrl of the settled loop, but not below the VCO's restart, so that a settled run starts with a clock."""
    try:
        floor = RESTART[corner]
    except KeyError as error:
        raise MeasureError(f"no VCO restart for corner {corner}") from error
    return max(control_voltage(corner, vin, load_ma), floor)
