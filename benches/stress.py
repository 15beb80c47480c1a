#!/usr/bin/env python3
# ==============================================================================
# stress.py  peak terminal voltages of every device, fast corner
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path.cwd()
TOP_NODES = ["vin", "vdd", "vout", "vref", "en", "0"]
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("gb", 1, 3), ("ds", 0, 2))

# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------
# Each is a source block and a transient. The settled ones start from the
# initial conditions of benches/lib/settled.spice.

SCENARIOS = {
    "startup": dict(
        settled=False,
        sources="""
Vrect  vrect 0 pwl(0 0 1u {vdd})
Vset   iset  0 1
Vensrc ensrc 0 pwl(0 0 1n {vdd})
.ic v(xdut.vcop)=0.1 v(xdut.vcon)=0
""",
        tran="tran 2n 12u uic",
    ),
    "reenable": dict(
        settled=True,
        vctrl=0.40,
        sources="""
Vrect  vrect 0 {vdd}
Vset   iset  0 0.1
Vensrc ensrc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2.5u 0 2.501u {vdd})
""",
        tran="tran 2n 9u",
    ),
    "unload": dict(
        settled=True,
        vctrl=0.55,
        sources="""
Vrect  vrect 0 {vdd}
Vset   iset  0 pwl(0 1 1u 1 1.01u 0.1)
Vensrc ensrc 0 {vdd}
""",
        tran="tran 2n 8u",
    ),
}


def device_list(netlist):
    texts = [pathlib.Path(netlist).read_text()]
    for name in ("spice/huia_core.spice", "spice/huia_top.spice"):
        texts.append((ROOT / name).read_text())
    texts.append(STDCELL.read_text())
    cells = measure.read_subcircuits(texts)
    devices = measure.flatten_devices(cells, "huia_top", TOP_NODES, "xdut.")
    if not devices:
        raise MeasureError("no device found under huia_top")
    return devices


def vector(node):
    return "0" if node == "0" else f"v({node})"


def deck(name, scenario, devices, header, netlist):
    nodes = sorted({node for device in devices for node in device[2:] if node != "0"})
    lines = [
        f"huia-doubler stress, {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f".include {ROOT}/spice/huia_core.spice",
        f".include {ROOT}/spice/huia_top.spice",
        f'.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/huia_sequencer.vvp"]',
        f".include {ROOT}/benches/lib/fixture.spice",
        ".param vlogic={vdd}",
    ]
    if scenario["settled"]:
        lines.append(f".param ic_vin={{vdd}} ic_vout=3.0 ic_vctrl={scenario['vctrl']}")
        lines.append(f".include {ROOT}/benches/lib/settled.spice")
    lines.append(scenario["sources"])
    lines.append(".options method=gear reltol=1e-3")
    lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines += [".control", scenario["tran"], "rusage time"]
    for index, (device, _, *terminals) in enumerate(devices):
        for pair, first, second in PAIRS:
            a, b = vector(terminals[first]), vector(terminals[second])
            if a == b:
                lines.append(f"echo peak {device} {pair} 0")
                continue
            lines.append(f"let pk = vecmax(abs({a} - {b}))")
            lines.append(f"echo peak {device} {pair} $&pk")
    lines += ["let vmax = vecmax(v(vout))", "echo vout_peak $&vmax", ".endc", ".end", ""]
    return "\n".join(lines)


def run(name, text, directory):
    path = directory / f"stress_{name}.sp"
    path.write_text(text)
    log = directory / f"stress_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Transient solution failed", output, re.M):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return output


def parse_peaks(output, devices, name):
    peaks = {}
    pattern = re.compile(r"^peak (\S+) (gs|gd|gb|ds) (\S+)$", re.M)
    for device, pair, value in pattern.findall(output):
        try:
            volts = float(value)
        except ValueError as error:
            raise MeasureError(f"{name}: unparsed peak {device} {pair} {value}") from error
        peaks[(device, pair)] = volts
    expected = {(device[0], pair) for device in devices for pair, _, _ in PAIRS}
    missing = expected - set(peaks)
    if missing:
        raise MeasureError(f"{name}: {len(missing)} device peaks missing, such as {sorted(missing)[0]}")
    match = re.search(r"^vout_peak (\S+)$", output, re.M)
    if not match:
        raise MeasureError(f"{name}: no output peak")
    return peaks, float(match.group(1))


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        devices = device_list(netlist)
        flavour = {device[0]: device[1] for device in devices}
        worst = {}
        for name, scenario in SCENARIOS.items():
            output = run(name, deck(name, scenario, devices, header, netlist), directory)
            peaks, vout_peak = parse_peaks(output, devices, name)
            print(f"info: {name}: output peak {vout_peak:.3f} V")
            for (device, pair), volts in peaks.items():
                if device not in worst or volts > worst[device][1]:
                    worst[device] = (flavour[device], volts, f"{name} {pair}")
        summary = measure.worst_by_flavour({device: (kind, volts) for device, (kind, volts, _) in worst.items()})
        for kind in ("hv", "lv"):
            device, volts = summary[kind]
            print(f"info: worst {kind} device {device}, {worst[device][2]}, {volts:.3f} V")
        print(measure.figure("hv_peak_v", summary["hv"][1]))
        print(measure.figure("lv_peak_v", summary["lv"][1]))
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
