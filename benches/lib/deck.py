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


def corner():
    """Corner name and supply that signoff gives a command bench."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        supply = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this bench through signoff") from error
    if not name:
        raise MeasureError("SIGNOFF_CORNER is empty; run this bench through signoff")
    try:
        return name, float(supply)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {supply}") from error


SEQUENCER = ROOT / "build/rtl/huia_sequencer.vvp"

# d_cosim only warns when it can't load the sequencer, and the run then goes
# on with the phases stuck, so either message voids the run.
COSIM_FAILED = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator")


def cosim_failure(output):
    """The co-simulator's complaint in a log, or None."""
    match = COSIM_FAILED.search(output)
    return match.group(0) if match else None


# A settled deck starts from initial conditions. When Newton, gmin and source
# stepping all fail, ngspice falls back to a transient operating point, which
# at fast_hot once came back with the output at 0.0001 V instead of 3.0 V,
# and the run then reported the start-up that followed as a settled state.
# Each settled deck therefore prints the output at its first time point, and
# a first point more than START_TOLERANCE from ic_vout counts as a stop.
START_TOLERANCE = 0.1
START_LINES = "let huia_vout_start = v(vout)[0]\necho \"initial output $&huia_vout_start\""


def hold_start(body):
    """The body with the initial-output lines after its first tran line."""
    changed, count = re.subn(r"^(tran .*)$", lambda m: m.group(1) + "\n" + START_LINES, body, count=1, flags=re.M)
    if count != 1:
        raise MeasureError("the settled deck has no tran line")
    return changed


def start_lost(text, output):
    """The output at the first time point of a settled deck that lost its
    initial condition, or None; a deck without ic_vout is not settled."""
    target = re.search(r"\bic_vout=(\S+)", text)
    if not target:
        return None
    try:
        target = float(target.group(1))
    except ValueError as error:
        raise MeasureError(f"ic_vout is not a number: {target.group(1)}") from error
    found = re.findall(r"^initial output (\S+)\s*$", output, re.M)
    if not found:
        raise MeasureError("the settled deck printed no initial output")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"the initial output is not a number: {found[0]}") from error
    if value != value:
        raise MeasureError("the initial output is not a number: nan")
    return value if abs(value - target) > START_TOLERANCE else None


def compose(title, header, netlist, body, settled=False):
    """A deck of the whole converter: models, cells, top level, bench fixture and body."""
    if not SEQUENCER.is_file():
        raise MeasureError(f"{SEQUENCER} is missing; run make rtl first")
    if settled:
        body = hold_start(body)
    lines = [
        f"huia-doubler {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELL}",
        f".include {ROOT}/spice/huia_top.spice",
        f'.model huia_seq_cosim d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"] delay={COSIM_DELAY}',
        f".include {ROOT}/benches/lib/fixture.spice",
    ]
    if settled:
        lines.append(f".include {ROOT}/benches/lib/settled.spice")
    lines += [OPTIONS, body.strip(), ".end", ""]
    return "\n".join(lines)


TOP_NODES = ["vin", "vdd", "vout", "vref", "en", "0"]


def top_devices(netlist, polarity=None):
    """Kit MOS devices under xdut (huia_top), from the cells in the netlist.

    The core comes from the netlist, extracted where it is drawn; a netlist
    without it fails, so that no device list silently lacks the switches.
    """
    import measure

    texts = [pathlib.Path(netlist).read_text(), STDCELL.read_text(), (ROOT / "spice/huia_top.spice").read_text()]
    cells = measure.read_subcircuits(texts)
    if "huia_core" not in cells:
        raise MeasureError(f"{netlist} holds no huia_core")
    devices = measure.flatten_devices(cells, "huia_top", TOP_NODES, "xdut.", polarity)
    if not any(device[0].startswith("xdut.xcore.") for device in devices):
        raise MeasureError("no device found under xdut.xcore")
    return devices


def vhi_selector(netlist):
    """Current probe of MB, the device that ties vhi to vout once the flag is high."""
    polarity = {}
    found = [d for d in top_devices(netlist, polarity)
             if {d[2], d[4]} == {"vout", "xdut.vhi"} and d[3].endswith("fhb") and d[1] == "hv"
             and polarity[d[0]] == "p"]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} devices from vout to vhi gated by fhb, expected one")
    return f"@n.{found[0][0]}.nsg13_hv_pmos[ids]"


# A run that stops is rerun once under a second setting: a 1.9 ns maximum
# step, which moves the time points off a coincidence of a step with a
# d_cosim output event (the load step at typical stopped there with a
# 2.5e-21 s step), and 1e11 Ohm from every node to ground, which lets an
# operating point through that Newton carries to NaN. At slow_cold 1e12 Ohm
# let two of eight such settled decks through, and 1e11 Ohm all eight.
# Both logs are kept, and a stop of the rerun fails the bench.
RERUN_MAXSTEP = "1.9n"
RERUN_OPTIONS = ".options rshunt=1e11"
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")


def rerun_text(text):
    changed, count = re.subn(r"^tran (\S+) (\S+)$", rf"tran \1 \2 0 {RERUN_MAXSTEP}", text, flags=re.M)
    if count != 1:
        raise MeasureError("the deck has no single tran line to rerun")
    if OPTIONS not in changed:
        raise MeasureError("the deck lacks the simulator options to extend")
    return changed.replace(OPTIONS, f"{OPTIONS}\n{RERUN_OPTIONS}", 1)


def run(name, text, directory):
    """Run one deck in batch mode and return its log; a failed run raises."""
    return run_all({name: text}, directory)[name]


def start(name, text, directory):
    path = directory / f"{name}.sp"
    path.write_text(text)
    handle = open(directory / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle


def finish(name, process, handle, directory, text=""):
    """Log text, and True where the run stopped or "lost" where a settled
    deck's first time point lost its initial output; other failures raise."""
    code = process.wait()
    handle.close()
    log = directory / f"{name}.log"
    output = log.read_text()
    failure = cosim_failure(output)
    if failure:
        raise MeasureError(f"{name}: the sequencer did not load ({failure}), see {log}")
    stopped = bool(STOPPED.search(output))
    if not stopped and (code != 0 or re.search(r"^Error", output, re.M)):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", output)
    if match:
        print(f"info: {name}: ngspice analysis time {float(match.group(1)):.1f} s")
    if not stopped:
        try:
            lost = start_lost(text, output)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}, see {log}") from error
        if lost is not None:
            print(f"info: {name}: the output at the first time point is {lost:.4g} V, "
                  f"more than {START_TOLERANCE} V from its initial condition")
            return output, "lost"
    return output, stopped


def run_all(decks, directory):
    """Run several decks side by side, one ngspice process each; any failure raises."""
    started = {name: start(name, text, directory) for name, text in decks.items()}
    outputs = {}
    again = {}
    for name, (process, handle) in started.items():
        output, stopped = finish(name, process, handle, directory, decks[name])
        if stopped:
            where = re.search(r"Timestep too small; time = (\S+),", output)
            if where:
                place = f"{where.group(1)} s"
            elif "initial timepoint" in output or stopped == "lost":
                place = "its first time point"
            else:
                place = "an unrecorded time"
            print(f"info: {name}: stopped at {place}; "
                  f"rerun once with a {RERUN_MAXSTEP} maximum step and {RERUN_OPTIONS}, log {name}.rerun.log")
            again[name] = start(f"{name}.rerun", rerun_text(decks[name]), directory)
        else:
            outputs[name] = output
    failed = []
    for name, (process, handle) in again.items():
        output, stopped = finish(f"{name}.rerun", process, handle, directory, rerun_text(decks[name]))
        if stopped:
            failed.append(f"{name}: stopped again in the rerun, see {name}.rerun.log")
        else:
            outputs[name] = output
    if failed:
        raise MeasureError("; ".join(failed))
    return outputs
