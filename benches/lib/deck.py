# ==============================================================================
# deck.py  whole-converter decks for the command benches
# ==============================================================================

import os
import pathlib
import re
import subprocess

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[2]
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# d_cosim cuts ngspice's step back to the sequencer's output time when that
# lies further back than its delay, and it can't abandon a step, which stopped
# runs with a timestep too small. A delay above the 2 ns step avoids the cut.
COSIM_DELAY = "3n"
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-13 gmin=1e-11"


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (
            os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"],
            pathlib.Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this bench through signoff") from error


def compose(title, header, netlist, body, settled=False):
    """A deck of the whole converter: models, cells, top level, bench fixture and body."""
    lines = [
        f"huia-doubler {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f".include {ROOT}/spice/huia_core.spice",
        f".include {ROOT}/spice/huia_top.spice",
        f'.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/huia_sequencer.vvp"] delay={COSIM_DELAY}',
        f".include {ROOT}/benches/lib/fixture.spice",
    ]
    if settled:
        lines.append(f".include {ROOT}/benches/lib/settled.spice")
    lines += [OPTIONS, body.strip(), ".end", ""]
    return "\n".join(lines)


def run(name, text, directory):
    """Run one deck in batch mode and return its log; a failed run raises."""
    return run_all({name: text}, directory)[name]


def run_all(decks, directory):
    """Run several decks side by side, one ngspice process each; any failure raises."""
    started = {}
    for name, text in decks.items():
        path = directory / f"{name}.sp"
        path.write_text(text)
        handle = open(directory / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
        started[name] = (process, handle)
    outputs = {}
    failed = []
    for name, (process, handle) in started.items():
        code = process.wait()
        handle.close()
        log = directory / f"{name}.log"
        output = log.read_text()
        if code != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", output, re.M):
            failed.append(f"{name}: ngspice failed, see {log}")
            continue
        match = re.search(r"Total analysis time \(seconds\) = (\S+)", output)
        if match:
            print(f"info: {name}: ngspice analysis time {float(match.group(1)):.1f} s")
        outputs[name] = output
    if failed:
        raise MeasureError("; ".join(failed))
    return outputs
