# ==============================================================================
# test_measure.py  known answers for the bench measurements
# ==============================================================================

import math
import struct

import numpy as np
import pytest

import measure
from measure import MeasureError

# ------------------------------------------------------------------------------
# Clock and packet average
# ------------------------------------------------------------------------------


def square(period, stop, step=1e-11):
    time = np.arange(0.0, stop, step)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    return time, clock


def test_rising_edges_of_a_square_wave():
    time, clock = square(50e-9, 1e-6)
    edges = measure.rising_edges(time, clock, 0.6)
    assert len(edges) == 19
    assert np.allclose(np.diff(edges), 50e-9, rtol=1e-3)
    assert edges[0] == pytest.approx(50e-9, abs=2e-11)


def test_falling_edges_are_not_counted():
    time, clock = square(50e-9, 1e-6)
    edges = measure.rising_edges(time, 1.2 - clock, 0.6)
    assert edges[0] == pytest.approx(25e-9, abs=2e-11)


def test_packet_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0.0, 1e-6, 10001)
    ramp = 3.0 + 1e5 * time
    edges = np.arange(0.0, 1e-6 + 1e-12, 10e-9)
    centres, means = measure.packet_average(time, ramp, edges, per_packet=4)
    assert np.allclose(means, 3.0 + 1e5 * centres, atol=1e-9)
    assert centres[1] - centres[0] == pytest.approx(10e-9)


def test_packet_average_removes_ripple_of_the_packet_period():
    time = np.linspace(0.0, 2e-6, 200001)
    period = 40e-9
    signal = 3.0 + 0.02 * np.sin(2 * math.pi * time / period)
    edges = np.arange(0.0, 2e-6, period / 4)
    _, means = measure.packet_average(time, signal, edges)
    assert np.max(np.abs(means - 3.0)) < 1e-5


def test_packet_average_needs_a_packet():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.packet_average(time, time, np.array([0.0, 1e-7, 2e-7]))


def test_window_outside_record_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 0.5e-6, 2e-6)


# ------------------------------------------------------------------------------
# Load-step figures
# ------------------------------------------------------------------------------


def dip(depth):
    time = np.linspace(0.0, 8e-6, 8001)
    signal = np.full_like(time, 3.0)
    after = time >= 1e-6
    signal[after] -= depth * np.exp(-(time[after] - 1e-6) / 0.3e-6) * (1 - np.exp(-(time[after] - 1e-6) / 0.05e-6))
    return time, signal


def test_droop_of_a_known_dip():
    time, signal = dip(0.2)
    expected = 3.0 - np.min(signal)
    assert measure.droop(time, signal, 1e-6, 3.0) == pytest.approx(expected)
    assert 0.1 < expected < 0.2


def test_droop_of_an_overshoot_is_negative():
    time, signal = dip(-0.2)
    assert measure.droop(time, signal, 1e-6, 3.0) <= 0.0


def test_settle_time_of_an_exponential():
    tau = 1e-6
    time = np.linspace(0.0, 10e-6, 100001)
    means = 3.0 - 0.2 * np.exp(-np.clip(time - 1e-6, 0.0, None) / tau)
    settle = measure.settle_time(time, means, 1e-6, 3.0, 0.03)
    assert settle == pytest.approx(tau * math.log(0.2 / 0.03), rel=1e-3)


def test_settle_time_against_a_wrong_final_value_differs():
    tau = 1e-6
    time = np.linspace(0.0, 10e-6, 100001)
    means = 3.0 - 0.2 * np.exp(-np.clip(time - 1e-6, 0.0, None) / tau)
    assert measure.settle_time(time, means, 1e-6, 3.0, 0.03) > measure.settle_time(time, means, 1e-6, 2.98, 0.03)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0.0, 8e-6, 801)
    means = 3.0 - 0.2 * np.exp(-time / 20e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, means, 1e-6, 3.0, 0.03)


def test_ripple_of_a_sine_is_twice_its_amplitude():
    time = np.linspace(0.0, 1e-6, 100001)
    signal = 3.0 + 0.025 * np.sin(2 * math.pi * time / 40e-9)
    assert measure.ripple(time, signal, 0.0, 1e-6) == pytest.approx(0.05, rel=1e-3)


def test_drift_has_the_sign_of_the_slope():
    centres = np.linspace(0.0, 3e-6, 31)
    assert measure.drift(centres, 3.0 + 1e4 * centres, 0.0, 3e-6) > 0
    assert measure.drift(centres, 3.0 - 1e4 * centres, 0.0, 3e-6) < 0


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

NETLIST = """
.subckt inner a b c gnd
XM1 a b c gnd sg13_hv_nmos w=1u l=0.6u
XM2 a
+ c b gnd sg13_lv_pmos w=1u l=0.13u
.ends inner
.subckt outer p q gnd
X1 p q mid gnd inner
X2 mid p q gnd inner
R1 p q 1k
.ends outer
"""


def test_flatten_finds_every_kit_device_with_global_nodes():
    cells = measure.read_subcircuits([NETLIST])
    devices = measure.flatten_devices(cells, "outer", ["vout", "vin", "0"], "xdut.")
    assert len(devices) == 4
    by_name = {d[0]: d for d in devices}
    assert by_name["xdut.x1.xm1"] == ("xdut.x1.xm1", "hv", "vout", "vin", "xdut.mid", "0")
    assert by_name["xdut.x2.xm2"] == ("xdut.x2.xm2", "lv", "xdut.mid", "vin", "vout", "0")


def test_flatten_fails_on_an_unknown_cell():
    cells = measure.read_subcircuits([NETLIST])
    with pytest.raises(MeasureError):
        measure.flatten_devices(cells, "missing", [], "")


def test_device_peak_takes_the_largest_pair():
    waves = {"d": np.array([0.0, 3.1]), "g": np.array([0.0, 0.0]), "s": np.array([0.0, 0.5]), "b": np.array([0.0, 0.0])}
    peaks = measure.device_peaks([("m1", "hv", "d", "g", "s", "b")], waves)
    assert peaks["m1"] == ("hv", pytest.approx(3.1))
    waves["g"] = np.array([-3.2, 0.0])
    peaks = measure.device_peaks([("m1", "hv", "d", "g", "s", "b")], waves)
    assert peaks["m1"][1] == pytest.approx(3.2)


def test_device_peak_fails_on_a_missing_node():
    with pytest.raises(MeasureError):
        measure.device_peaks([("m1", "lv", "d", "g", "s", "0")], {"d": np.zeros(2)})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_in_either_order(order):
    values = {"a": ("hv", 2.9), "b": ("hv", 3.2), "c": ("lv", 1.1), "e": ("lv", 1.4)}
    peaks = {name: values[name] for name in order}
    peaks.update({"c": values["c"], "e": values["e"]})
    worst = measure.worst_by_flavour(peaks)
    assert worst["hv"] == ("b", 3.2)
    assert worst["lv"] == ("e", 1.4)


def test_worst_needs_both_flavours():
    with pytest.raises(MeasureError):
        measure.worst_by_flavour({"a": ("hv", 1.0)})


# ------------------------------------------------------------------------------
# ngspice files
# ------------------------------------------------------------------------------


def raw_header(names, points, kind):
    lines = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append(f"{kind}:")
    return ("\n".join(lines) + "\n").encode()


def test_read_binary_raw(tmp_path):
    path = tmp_path / "a.raw"
    values = [0.0, 1.0, 2.0, 1e-9, 1.5, 2.5]
    path.write_bytes(raw_header(["time", "v(a)", "v(b)"], 2, "Binary") + struct.pack("<6d", *values))
    waves = measure.read_raw(path)
    assert waves["v(b)"][1] == 2.5
    assert waves["time"][1] == 1e-9


def test_read_ascii_raw(tmp_path):
    path = tmp_path / "a.raw"
    body = "0\t0.0\n\t1.0\n1\t1e-9\n\t3.0\n"
    path.write_bytes(raw_header(["time", "v(a)"], 2, "Values") + body.encode())
    assert list(measure.read_raw(path)["v(a)"]) == [1.0, 3.0]


def test_read_raw_cut_short_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_header(["time", "v(a)"], 4, "Binary") + struct.pack("<3d", 0.0, 1.0, 2.0))
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_read_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1 2\n1e-9 nan 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("0 1 2\n1e-9 2 3\n")
    columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2.0, 3.0]
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])


def test_figure_refuses_nan():
    with pytest.raises(MeasureError):
        measure.figure("droop_mv", float("nan"))
    assert measure.figure("droop_mv", 123.456) == "droop_mv = 123.5"
