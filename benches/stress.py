#!/usr/bin/env python3
# ==============================================================================
# stress.py  peak terminal voltages of every device, fast corner
# ==============================================================================

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import initial  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("gb", 1, 3), ("ds", 0, 2))

# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------
# Start-up runs from an empty output at full load. The other two start
# settled from benches/lib/settled.spice, with en low for the first 2 ns.
# The three run side by side, one ngspice process each.

SCENARIOS = {
    "startup": dict(
        settled=False,
        sources="""
.param vlogic={vdd}
Vrect  vrect 0 pwl(0 0 1u {vdd})
Vset   iset  0 1
Vensrc ensrc 0 pwl(0 0 1n {vdd})
.ic v(xdut.vcop)=0.1 v(xdut.vcon)=0
""",
        stop="12u",
    ),
    "reenable": dict(
        settled=True,
        sources="""
.param vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl={light}
Vrect  vrect 0 {vdd}
Vset   iset  0 0.1
Vensrc ensrc 0 pwl(0 0 1n 0 2n {vdd} 0.5u {vdd} 0.501u 0 2.5u 0 2.501u {vdd})
""",
        stop="9u",
    ),
    "unload": dict(
        settled=True,
        sources="""
.param vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl={heavy}
Vrect  vrect 0 {vdd}
Vset   iset  0 pwl(0 1 1u 1 1.01u 0.1)
Vensrc ensrc 0 pwl(0 0 1n 0 2n {vdd})
""",
        stop="8u",
    ),
}


def vector(node):
    return "0" if node == "0" else f"v({node})"


def junction_lines(devices, polarity):
    """Largest forward bias of each source and drain junction to its bulk."""
    lines = []
    for device, _, drain, _, source, bulk in devices:
        for terminal, node in (("d", drain), ("s", source)):
            if node == bulk:
                continue
            a, b = vector(node), vector(bulk)
            forward = f"{a} - {b}" if polarity[device] == "p" else f"{b} - {a}"
            lines.append(f"let fw = vecmax({forward})")
            lines.append(f"echo junction {device} {terminal} $&fw")
    return lines


def body(scenario, devices, starts, polarity=None):
    nodes = sorted({node for device in devices for node in device[2:] if node != "0"})
    sources = scenario["sources"].replace("{light}", f"{starts[0]:.4f}").replace("{heavy}", f"{starts[1]:.4f}")
    lines = [sources, ".save " + " ".join(f"v({node})" for node in nodes), ".control", "set xtrtol=7"]
    lines += [f"tran 2n {scenario['stop']}", "rusage time"]
    for device, _, *terminals in devices:
        for pair, first, second in PAIRS:
            a, b = vector(terminals[first]), vector(terminals[second])
            if a == b:
                lines.append(f"echo peak {device} {pair} 0")
                continue
            lines.append(f"let pk = vecmax(abs({a} - {b}))")
            lines.append(f"echo peak {device} {pair} $&pk")
    if polarity is not None:
        lines += junction_lines(devices, polarity)
    lines += ["let vmax = vecmax(v(vout))", "echo vout_peak $&vmax", ".endc"]
    return "\n".join(lines)


def volts_of(value, name, label):
    """A printed voltage; garbled or non-finite text fails."""
    try:
        volts = float(value)
    except ValueError as error:
        raise MeasureError(f"{name}: unparsed {label} {value}") from error
    if not math.isfinite(volts):
        raise MeasureError(f"{name}: {label} is {value}")
    return volts


def parse_peaks(output, devices, name):
    peaks = {}
    pattern = re.compile(r"^peak (\S+) (gs|gd|gb|ds) (\S+)$", re.M)
    for device, pair, value in pattern.findall(output):
        volts = volts_of(value, name, f"peak {device} {pair}")
        peaks[(device, pair)] = volts
    expected = {(device[0], pair) for device in devices for pair, _, _ in PAIRS}
    missing = expected - set(peaks)
    if missing:
        raise MeasureError(f"{name}: {len(missing)} device peaks missing, such as {sorted(missing)[0]}")
    match = re.search(r"^vout_peak (\S+)$", output, re.M)
    if not match:
        raise MeasureError(f"{name}: no output peak")
    return peaks, float(match.group(1))


def parse_junctions(output, devices, name):
    """Largest forward bias of any junction in one run: (volts, device, terminal)."""
    worst = None
    found = set()
    pattern = re.compile(r"^junction (\S+) ([ds]) (\S+)$", re.M)
    for device, terminal, value in pattern.findall(output):
        volts = volts_of(value, name, f"junction {device} {terminal}")
        found.add(device)
        if worst is None or volts > worst[0]:
            worst = (volts, device, terminal)
    expected = {device[0] for device in devices if device[2] != device[5] or device[4] != device[5]}
    missing = expected - found
    if missing:
        raise MeasureError(f"{name}: {len(missing)} devices without a junction figure, such as {sorted(missing)[0]}")
    if worst is None:
        raise MeasureError(f"{name}: no junction figure")
    return worst


def main():
    try:
        header, netlist, directory = deck.environment()
        polarity = {}
        devices = deck.top_devices(netlist, polarity)
        corner, supply = deck.corner()
        starts = (initial.control_voltage(corner, supply, 0.1), initial.control_voltage(corner, supply, 1.0))
        print(f"info: settled scenarios start at vctrl {starts[0]:.4f} V (0.1 mA) and {starts[1]:.4f} V (1 mA)")
        flavour = {device[0]: device[1] for device in devices}
        worst = {}
        texts = {
            f"stress_{name}": deck.compose(f"stress, {name}", header, netlist, body(scenario, devices, starts, polarity), settled=scenario["settled"])
            for name, scenario in SCENARIOS.items()
        }
        outputs = deck.run_all(texts, directory)
        junction = None
        for name in SCENARIOS:
            peaks, vout_peak = parse_peaks(outputs[f"stress_{name}"], devices, name)
            print(f"info: {name}: output peak {vout_peak:.3f} V")
            volts, device, terminal = parse_junctions(outputs[f"stress_{name}"], devices, name)
            if junction is None or volts > junction[0]:
                junction = (volts, device, terminal, name)
            for (device, pair), volts in peaks.items():
                if device not in worst or volts > worst[device][1]:
                    worst[device] = (flavour[device], volts, f"{name} {pair}")
        summary = measure.worst_by_flavour({device: (kind, volts) for device, (kind, volts, _) in worst.items()})
        for kind in ("hv", "lv"):
            device, volts = summary[kind]
            print(f"info: worst {kind} device {device}, {worst[device][2]}, {volts:.3f} V")
        print(measure.figure("hv_peak_v", summary["hv"][1]))
        print(measure.figure("lv_peak_v", summary["lv"][1]))
        print(f"info: largest junction forward bias at {junction[1]} {junction[2]}, {junction[3]}")
        print(measure.figure("junction_forward_v", junction[0]))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
