#!/usr/bin/env python3
# ==============================================================================
# post_step.py  figures of the load-step and line-step benches
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402

NAMES = ["vout", "clk", "vcz"]


def clock_level(columns):
    return 0.5 * (np.max(columns["clk"]) + np.min(columns["clk"]))


def averaged(columns):
    edges = measure.rising_edges(columns["time"], columns["clk"], clock_level(columns))
    return measure.packet_average(columns["time"], columns["vout"], edges)


def packet_before(columns, t_step, reach=2e-6):
    """Output averaged over the last whole packet that ends before the step.

    At light load the clock may stand still in a burst pause, and then the
    last microsecond before the step stands in for the packet.
    """
    edges = measure.rising_edges(columns["time"], columns["clk"], clock_level(columns))
    edges = edges[(edges <= t_step) & (edges >= t_step - reach)]
    if len(edges) < 5:
        print(f"info: no whole packet in the {reach * 1e6:.0f} us before the step (clock paused); "
              "the level before the step is the mean of its last microsecond")
        return measure.window_mean(columns["time"], columns["vout"], t_step - 1e-6, t_step)
    return measure.window_mean(columns["time"], columns["vout"], edges[-5], edges[-1])


def final_value(path, window, span, limit=settle.RESIDUAL_V):
    """Packet-averaged output of the settled run over its last window; a run still moving fails."""
    columns = measure.read_wrdata(path, NAMES)
    try:
        error = settle.settled_residual(columns["time"], columns["vcz"], span, limit)
    except MeasureError as failure:
        raise MeasureError(f"{path.name}: {failure}") from failure
    centres, means = averaged(columns)
    stop = centres[-1]
    start = stop - window
    inside = centres >= start
    if np.count_nonzero(inside) < 6:
        raise MeasureError(f"{path}: too few packets in the last {window:.3g} s")
    return float(np.mean(means[inside])), error, columns


def before_step(columns, t_step, span):
    """Output error still to come from the Cz slope over the span before the step."""
    inside = columns["time"] <= t_step
    return settle.residual(columns["time"][inside], columns["vcz"][inside], span)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["load", "line"])
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step", type=float, default=1e-6)
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--band", type=float, default=0.030)
    parser.add_argument("--band-share", type=float, default=None)
    parser.add_argument("--span", type=float, default=1e-6)
    parser.add_argument("--residual", type=float, default=settle.RESIDUAL_V)
    arguments = parser.parse_args(argv)
    directory = pathlib.Path(arguments.directory)

    try:
        final, error, settled = final_value(directory / "settled.txt", arguments.window, arguments.span,
                                              arguments.residual)
        step = measure.read_wrdata(directory / "step.txt", NAMES)
        early, _ = before_step(step, arguments.step, min(arguments.span, arguments.step / 2))
        centres, means = averaged(step)
        band = arguments.band if arguments.band_share is None else arguments.band_share * final
        print(f"info: final value {final:.4f} V from the settled run, "
              f"output error still to come {error * 1e3:+.2f} mV")
        print(f"info: before the step, output error still to come {early * 1e3:+.2f} mV")
        try:
            settling = measure.settle_time(centres, means, arguments.step, final, band)
        except MeasureError as error:
            print(f"info: {error}; settle_us is the record length after the step, a lower bound")
            settling = float(step["time"][-1] - arguments.step)

        if arguments.kind == "load":
            before = packet_before(step, arguments.step)
            droop = measure.droop(step["time"], step["vout"], arguments.step, before)
            tail = settled["time"][-1]
            ripple = measure.ripple(settled["time"], settled["vout"], tail - arguments.window, tail)
            held = measure.window_mean(step["time"], step["vout"], step["time"][-1] - arguments.window, step["time"][-1])
            print(measure.figure("droop_mv", droop * 1e3))
            print(measure.figure("settle_us", settling * 1e6))
            print(measure.figure("ripple_mv", ripple * 1e3))
            print(measure.figure("vout_1ma_v", held, digits=5))
        else:
            print(measure.figure("settle_us", settling * 1e6))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
