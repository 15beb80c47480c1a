# ==============================================================================
# test_core_probe.py  the device list of the converter and the vhi probe
# ==============================================================================
# Each test writes its netlist into its folder under tests/cases: a core with
# one device from vout to vhi gated by fhb, one with two, one with none or only
# an NMOS, a netlist without huia_core, and a netlist that is missing.

import pytest

import deck
from measure import MeasureError

CORE = """.subckt huia_core vin vdd vout vhi gnd pa pb pc pd en flag
X1 vin g1 x1b vin sg13_lv_pmos w=10u l=0.13u
{selector}.ends
"""
MB = "X20 vout xps_fhb vhi vhi sg13_hv_pmos w=100u l=0.5u\n"
MB_NMOS = "X21 vout xps_fhb vhi gnd sg13_hv_nmos w=10u l=0.6u\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_the_probe_names_the_one_selector_device(cases):
    path = write(cases, "core.spice", CORE.format(selector=MB + MB_NMOS))
    assert deck.vhi_selector(path) == "@n.xdut.xcore.x20.nsg13_hv_pmos[ids]"


def test_the_core_devices_are_listed_under_xcore(cases):
    path = write(cases, "core.spice", CORE.format(selector=MB))
    names = [device[0] for device in deck.top_devices(path)]
    assert "xdut.xcore.x1" in names and "xdut.xcore.x20" in names


@pytest.mark.parametrize("selector", ["", MB_NMOS, MB + MB.replace("X20", "X22")])
def test_no_or_two_selector_devices_fail(cases, selector):
    path = write(cases, "core.spice", CORE.format(selector=selector))
    with pytest.raises(MeasureError):
        deck.vhi_selector(path)


def test_a_netlist_without_the_core_fails(cases):
    path = write(cases, "other.spice", ".subckt huia_other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError):
        deck.top_devices(path)


def test_a_missing_netlist_fails(cases):
    with pytest.raises(OSError):
        deck.top_devices(cases / "absent.spice")
