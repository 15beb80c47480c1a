#!/usr/bin/env python3
# ==============================================================================
# post_step.py  figures of the step and pulse benches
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


def recovery_time(columns, t_fall, t_rise, level, band, longest):
    """Time after the fall from which the output stays within level +- band until the rise.

    The output is averaged over packets (four clk periods) that lie wholly
    inside the pulse and last at most `longest`, as for settling. Where no
    such packet covers a stretch the clock stands still, no charge is
    delivered and the output has no ripple, so the samples themselves are
    judged there.
    """
    time, vout = columns["time"], columns["vout"]
    if time[0] > t_fall or time[-1] < t_rise:
        raise MeasureError("the record does not span the 0.1 mA pulse")
    edges = measure.rising_edges(time, columns["clk"], clock_level(columns))
    edges = edges[(edges >= t_fall) & (edges < t_rise)]
    points = []
    covered = np.zeros(len(time), dtype=bool)
    for start, stop in zip(edges, edges[4:]):
        if stop - start > longest:
            continue
        points.append((0.5 * (start + stop), measure.window_mean(time, vout, start, stop)))
        covered |= (time >= start) & (time <= stop)
    bare = (time >= t_fall) & (time < t_rise) & ~covered
    points += list(zip(time[bare], vout[bare]))
    if len(points) < 10:
        raise MeasureError("too few points in the 0.1 mA pulse")
    points.sort()
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    outside = np.abs(values - level) > band
    if outside[-1]:
        raise MeasureError(f"the output is {(values[-1] - level) * 1e3:+.1f} mV from the 0.1 mA level "
                           f"when the load rises {(t_rise - t_fall) * 1e6:.3g} us after the fall")
    if not np.any(outside):
        return 0.0
    return float(times[np.nonzero(outside)[0][-1] + 1] - t_fall)


def pulse(arguments):
    """Figures of the load pulse: recovery after the fall, droop and settling after the rise."""
    directory = pathlib.Path(arguments.directory)
    fall, rise = arguments.step, arguments.rise
    if rise is None or rise <= fall:
        raise MeasureError("the pulse needs a rise after its fall")
    light, error, steady = final_value(directory / "light.txt", 6e-6, 4e-6)
    edges = measure.rising_edges(steady["time"], steady["clk"], clock_level(steady))
    edges = edges[edges >= steady["time"][-1] - 6e-6]
    if len(edges) < 5:
        raise MeasureError("light.txt: fewer than a packet of clk periods in its last 6 us")
    packet = 4 * (edges[-1] - edges[0]) / (len(edges) - 1)
    print(f"info: 0.1 mA level {light:.4f} V from its settled run, packets of {packet * 1e6:.3g} us, "
          f"output error still to come {error * 1e3:+.2f} mV")
    record = measure.read_wrdata(directory / "pulse.txt", NAMES)
    early, _ = before_step(record, fall, min(arguments.span, fall / 2))
    if abs(early) > arguments.residual:
        raise MeasureError(f"not settled at the fall: {early * 1e3:+.1f} mV of output error still to come")
    head = {name: values[record["time"] <= fall] for name, values in record.items()}
    start, stop, _ = settle.packet_window(head, 1e-6)
    heavy = measure.window_mean(head["time"], head["vout"], start, stop)
    print(f"info: 1 mA level {heavy:.4f} V before the fall, output error still to come {early * 1e3:+.2f} mV")
    late, _ = before_step(record, rise, min(arguments.span, (rise - fall) / 2))
    print(f"info: before the rise, output error still to come {late * 1e3:+.2f} mV")

    unload = None
    try:
        unload = recovery_time(record, fall, rise, light, arguments.band, 1.5 * packet)
    except MeasureError as failure:
        print(f"info: {failure}; the recovery takes longer than the pulse and unload_us is not printed")
    before = packet_before(record, rise)
    droop = measure.droop(record["time"], record["vout"], rise, before)
    centres, means = averaged(record)
    try:
        settling = measure.settle_time(centres, means, rise, heavy, arguments.band)
    except MeasureError as failure:
        print(f"info: {failure}; settle_us is the record length after the rise, a lower bound")
        settling = float(record["time"][-1] - rise)
    if unload is not None:
        print(measure.figure("unload_us", unload * 1e6))
    print(measure.figure("droop_mv", droop * 1e3))
    print(measure.figure("settle_us", settling * 1e6))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["load", "line", "pulse"])
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--step", type=float, default=1e-6)
    parser.add_argument("--rise", type=float, default=None)
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--band", type=float, default=0.030)
    parser.add_argument("--band-share", type=float, default=None)
    parser.add_argument("--span", type=float, default=1e-6)
    parser.add_argument("--residual", type=float, default=settle.RESIDUAL_V)
    arguments = parser.parse_args(argv)
    directory = pathlib.Path(arguments.directory)
    if arguments.kind == "pulse":
        try:
            pulse(arguments)
        except MeasureError as error:
            print(f"error: {error}")
            return 1
        return 0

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
