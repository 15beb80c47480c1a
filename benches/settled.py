#!/usr/bin/env python3
# ==============================================================================
# settled.py  regulation, efficiency and controller-current benches
# ==============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import initial  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402

# output capacitor and load capacitance, for the stored-energy correction
OUTPUT_CAPACITANCE = 7.5e-9 + 20e-12

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Times in seconds. The first record, the extensions and the window of the
# figures are whole microseconds; at 0.1 mA a packet lasts up to 2 us, so the
# controller-current run is longer.

# The output error still to come may reach 30 mV where the figure hardly
# depends on the output level: 10 mV moves the efficiency by a third of a
# percent of itself.
BENCHES = {
    "regulation": dict(load=0.5, first=3e-6, extend=1e-6, rounds=4, span=1e-6, window=1e-6, limit=0.010),
    "efficiency": dict(load=1.0, first=3e-6, extend=1e-6, rounds=3, span=1e-6, window=1e-6, limit=0.030),
    "quiescent":  dict(load=0.1, first=4e-6, extend=1e-6, rounds=3, span=2e-6, window=2e-6, limit=0.030),
}

# the vhi selector carries every gate charge drawn from vout
VECTORS = ["v(vout)", "v(xdut.clk)", "v(xdut.xamp.vcz)", "v(xdut.vctrl)", "pin_w", "i(vctl)", "ihi_a"]
NAMES = ["vout", "clk", "vcz", "vctrl", "pin", "ictl", "ihi"]


def body(name, bench, corner, supply, selector):
    vctrl = initial.control_voltage(corner, supply, bench["load"])
    print(f"info: {name}: start at vctrl {vctrl:.4f} V ({corner}, {supply} V, {bench['load']} mA)")
    sources = f"""
.param vlogic={supply} ic_vin={supply} ic_vout=3.0 ic_vctrl={vctrl:.4f}
Vrect  vrect 0 {supply}
Vset   iset  0 {bench['load']}
Vensrc ensrc 0 pwl(0 0 1n 0 2n {supply})
.save v(vout) v(vin) i(vrect) i(vctl) v(xdut.clk) v(xdut.xamp.vcz) v(xdut.vctrl) {selector}
"""
    # input power at the vin port, behind the rectifier's 1 Ohm
    lets = ["pin_w = -v(vin) * i(vrect)", f"ihi_a = abs({selector})"]
    return sources + settle.control(name, bench["first"], bench["extend"], bench["rounds"], bench["span"],
                                    VECTORS, bench["limit"], lets)


def figures(name, bench, directory):
    columns = measure.read_wrdata(directory / f"{name}.txt", NAMES)
    start, stop, packets, error = settle.settled_window(columns, bench["window"], bench["span"], limit=bench["limit"])
    print(f"info: window {start * 1e6:.3f} to {stop * 1e6:.3f} us, {packets} packets; "
          f"output error still to come {error * 1e3:+.2f} mV")
    time = columns["time"]
    vout = measure.window_mean(time, columns["vout"], start, stop)
    vctrl = measure.window_mean(time, columns["vctrl"], start, stop)
    print(f"info: output {vout:.4f} V, vctrl {vctrl:.4f} V")
    if name == "regulation":
        print(measure.figure("vout_v", vout, digits=5))
    elif name == "quiescent":
        print(measure.figure("controller_ua", measure.window_mean(time, columns["ictl"], start, stop) * 1e6))
    else:
        value, stored = settle.efficiency(columns, bench["load"] * 1e-3, start, stop, OUTPUT_CAPACITANCE)
        print(f"info: stored-energy correction {stored:+.3f} points of efficiency")
        period = (stop - start) / (4 * packets)
        from_vout = measure.window_mean(time, columns["ihi"], start, stop) * period
        from_vdd = measure.window_mean(time, columns["ictl"], start, stop) * period
        print(f"info: charge per clk period {from_vout * 1e12:.2f} pC from vout (vhi rail, supervisor "
              f"included), {from_vdd * 1e12:.2f} pC from vdd with the controller")
        print(measure.figure("efficiency_pct", value))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    name = arguments.bench
    bench = BENCHES[name]
    try:
        header, netlist, directory = deck.environment()
        corner, supply = deck.corner()
        text = deck.compose(name, header, netlist, body(name, bench, corner, supply, deck.vhi_selector(netlist)), settled=True)
        deck.run(name, text, directory)
        figures(name, bench, directory)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
