# ==============================================================================
# test_merge.py  known netlists for the finger and string merge
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MERGE = ROOT / "layout" / "merge.py"

sys.path.insert(0, str(ROOT / "layout"))

import merge  # noqa: E402

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

HEAD = "* cell, extracted by Magic\n.subckt cell a b c gnd\n"
TAIL = ".ends cell\n"


def run(tmp_path, body):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(HEAD + body + TAIL)
    done = subprocess.run([sys.executable, str(MERGE), str(source), str(target)], capture_output=True, text=True)
    return done, target


def parsed(tmp_path, body):
    done, target = run(tmp_path, body)
    assert done.returncode == 0, done.stderr
    return merge.read(str(target))


def total_farads(netlist):
    return sum(farads for *_, farads in netlist.capacitors)


# ------------------------------------------------------------------------------
# Transistor fingers
# ------------------------------------------------------------------------------

def test_parallel_fingers_are_summed(tmp_path):
    finger = "sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0\n"
    body = f"X0 a b gnd gnd {finger}X1 gnd b a gnd {finger}X2 a b gnd gnd {finger}"
    netlist = parsed(tmp_path, body)
    assert len(netlist.devices) == 1
    device = netlist.devices[0]
    assert device.nodes == ["a", "b", "gnd", "gnd"]
    assert device.value("w", 0) == pytest.approx(6e-6)
    assert device.value("ng", 1) == 3
    assert device.value("ad", 0) == pytest.approx(1.3e-12)
    assert device.value("as", 0) == pytest.approx(1.1e-12)
    assert device.value("pd", 0) == pytest.approx(8e-6)
    assert device.value("ps", 0) == pytest.approx(7e-6)
    assert device.value("l", 0) == pytest.approx(0.13e-6)


@pytest.mark.parametrize("first, second", [("a b gnd gnd", "a c gnd gnd"), ("a c gnd gnd", "a b gnd gnd"),
                                           ("a b gnd gnd", "a b gnd c"), ("a b gnd c", "a b gnd gnd")])
def test_a_different_node_keeps_two_devices(tmp_path, first, second):
    finger = "sg13_lv_nmos w=2u l=0.13u\n"
    netlist = parsed(tmp_path, f"X0 {first} {finger}X1 {second} {finger}")
    assert len(netlist.devices) == 2
    assert sorted(" ".join(device.nodes) for device in netlist.devices) == sorted([first, second])


def test_a_different_length_or_finger_width_keeps_two_devices(tmp_path):
    body = ("X0 a b gnd gnd sg13_lv_nmos w=2u l=0.13u\nX1 a b gnd gnd sg13_lv_nmos w=2u l=0.26u\n"
            "X2 a b gnd gnd sg13_lv_nmos w=1u l=0.13u\n")
    assert len(parsed(tmp_path, body).devices) == 3


def test_mim_units_become_a_multiplier(tmp_path):
    unit = "cap_cmim l=10u w=10u\n"
    netlist = parsed(tmp_path, f"X0 a b {unit}X1 a b {unit}X2 b a {unit}")
    assert [(device.nodes, device.params.get("m")) for device in netlist.devices] == [(["a", "b"], "2"), (["b", "a"], None)]


# ------------------------------------------------------------------------------
# Resistor strings and capacitance
# ------------------------------------------------------------------------------

def test_resistor_string_is_one_resistor(tmp_path):
    body = ("X0 a n1 gnd rhigh l=10u w=0.5u\nX1 n2 n1 gnd rhigh l=10u w=0.5u\nX2 n2 b gnd rhigh l=20u w=0.5u\n"
            "C0 n1 gnd 4f\nC1 n2 c 2f\nC2 a gnd 1f\nC3 n1 n2 1f\n")
    netlist = parsed(tmp_path, body)
    assert len(netlist.devices) == 1
    device = netlist.devices[0]
    assert device.nodes == ["a", "b", "gnd"]
    assert device.value("l", 0) == pytest.approx(40e-6)

    # n1 sits a quarter of the way along, n2 half way.
    farads = {tuple(sorted((a, b))): value for _, a, b, value in netlist.capacitors}
    assert farads[("a", "gnd")] == pytest.approx(1e-15 + 3e-15)
    assert farads[("b", "gnd")] == pytest.approx(1e-15)
    assert farads[("a", "c")] == pytest.approx(1e-15)
    assert farads[("b", "c")] == pytest.approx(1e-15)
    assert farads[("a", "b")] == pytest.approx(0.75 * 0.5e-15 + 0.25 * 0.5e-15)
    assert total_farads(netlist) < 8e-15


def test_tapped_string_keeps_its_tap(tmp_path):
    body = ("X0 a n1 gnd rhigh l=10u w=0.5u\nX1 n1 b gnd rhigh l=10u w=0.5u\n"
            "X2 c n1 gnd gnd sg13_lv_nmos w=1u l=0.13u\n")
    assert sorted(device.model for device in parsed(tmp_path, body).devices) == ["rhigh", "rhigh", "sg13_lv_nmos"]


def test_floating_metal_becomes_series_capacitance(tmp_path):
    body = "X0 a b gnd gnd sg13_lv_nmos w=1u l=0.13u\nC0 a f 2f\nC1 f gnd 2f\nRfloat0 f 0 1e15\n"
    netlist = parsed(tmp_path, body)
    assert [(a, b) for _, a, b, _ in netlist.capacitors] == [("a", "gnd")]
    assert total_farads(netlist) == pytest.approx(1e-15)
    assert not netlist.ties


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(MERGE), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("body", ["X0 a b gnd gnd sg13_lv_nmos w=2x l=0.13u\n", "X0 a b\n", "C0 a gnd\n",
                                  "L0 a b 1n\n", "X0 a b gnd gnd sg13_lv_nmos w=\n", ""])
def test_garbled_input_fails(tmp_path, body):
    done, target = run(tmp_path, body)
    assert done.returncode == 2
    assert "merge.py:" in done.stderr
    assert not target.exists()


def test_input_without_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("X0 a b gnd gnd sg13_lv_nmos w=2u l=0.13u\n")
    done = subprocess.run([sys.executable, str(MERGE), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 2
