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
