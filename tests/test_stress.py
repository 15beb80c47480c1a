# ==============================================================================
# test_stress.py  peak parsing of the stress bench
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

DEVICES = [("xdut.m1", "hv", "a", "b", "c", "0"), ("xdut.m2", "lv", "a", "c", "0", "0")]


def output(values):
    lines = []
    for (device, pair), value in values.items():
        lines.append(f"peak {device} {pair} {value}")
    lines.append("vout_peak 3.12")
    return "\n".join(lines) + "\n"


def complete(value_one=3.1, value_two=1.2):
    values = {}
    for device, volts in (("xdut.m1", value_one), ("xdut.m2", value_two)):
        for pair in ("gs", "gd", "gb", "ds"):
            values[(device, pair)] = volts if pair == "ds" else 0.1
    return values


def test_peaks_are_read_for_every_device_and_pair():
    peaks, vout_peak = stress.parse_peaks(output(complete()), DEVICES, "test")
    assert peaks[("xdut.m1", "ds")] == 3.1
    assert peaks[("xdut.m2", "gs")] == 0.1
    assert vout_peak == 3.12


def test_a_missing_peak_fails():
    values = complete()
    del values[("xdut.m2", "gb")]
    with pytest.raises(MeasureError):
        stress.parse_peaks(output(values), DEVICES, "test")


def test_a_garbled_peak_fails():
    values = complete()
    values[("xdut.m1", "gs")] = "nan?"
    with pytest.raises(MeasureError):
        stress.parse_peaks(output(values), DEVICES, "test")


def test_a_nan_peak_fails():
    values = complete()
    values[("xdut.m1", "gs")] = "nan"
    with pytest.raises(MeasureError):
        stress.parse_peaks(output(values), DEVICES, "test")


def test_no_output_peak_fails():
    text = output(complete()).replace("vout_peak 3.12\n", "")
    with pytest.raises(MeasureError):
        stress.parse_peaks(text, DEVICES, "test")


def test_the_deck_measures_every_pair_of_every_device():
    text = stress.body(stress.SCENARIOS["unload"], DEVICES, (0.41, 0.59))
    assert "ic_vctrl=0.5900" in text
    assert text.count("echo peak") == 8
    assert "vecmax(abs(v(b) - v(c)))" in text
    assert "echo peak xdut.m2 gb 0" not in text
    assert "echo peak xdut.m2 ds" in text


# ------------------------------------------------------------------------------
# Junction forward bias
# ------------------------------------------------------------------------------

POLARITY = {"xdut.m1": "p", "xdut.m2": "n"}


def junctions(first=0.12, second=0.31):
    return (f"junction xdut.m1 d {first}\njunction xdut.m1 s -0.5\n"
            f"junction xdut.m2 d {second}\nvout_peak 3.1\n")


def test_forward_bias_signs_follow_the_polarity():
    text = "\n".join(stress.junction_lines(DEVICES, POLARITY))
    # PMOS: terminal above the well; NMOS: bulk above the terminal
    assert "vecmax(v(a) - 0)" in text
    assert "vecmax(0 - v(a))" in text
    assert "echo junction xdut.m2 s" not in text


def test_the_largest_junction_is_picked_in_either_order():
    assert stress.parse_junctions(junctions(0.12, 0.31), DEVICES, "test") == (0.31, "xdut.m2", "d")
    assert stress.parse_junctions(junctions(0.31, 0.12), DEVICES, "test") == (0.31, "xdut.m1", "d")


def test_a_missing_junction_fails():
    text = junctions().replace("junction xdut.m2 d 0.31\n", "")
    with pytest.raises(MeasureError):
        stress.parse_junctions(text, DEVICES, "test")


def test_a_garbled_junction_fails():
    with pytest.raises(MeasureError):
        stress.parse_junctions(junctions(second="0.3?"), DEVICES, "test")
    with pytest.raises(MeasureError):
        stress.parse_junctions(junctions(second="nan"), DEVICES, "test")


def test_polarity_comes_with_the_flattened_devices():
    import measure
    cells = measure.read_subcircuits([".subckt top a b\nXp a b a a sg13_hv_pmos w=1u l=1u\n"
                                      "Xn b a 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n"])
    polarity = {}
    devices = measure.flatten_devices(cells, "top", ["x", "y"], "xdut.", polarity)
    assert polarity == {"xdut.xp": "p", "xdut.xn": "n"}
    assert [device[1] for device in devices] == ["hv", "lv"]
