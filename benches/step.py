#!/usr/bin/env python3
# ==============================================================================
# step.py  load-step, load-pulse and line-step benches
# ==============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import initial  # noqa: E402
import measure  # noqa: E402
import post_step  # noqa: E402
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402

VECTORS = ["v(vout)", "v(xdut.clk)", "v(xdut.xamp.vcz)"]


def sources(vlogic, vin, vctrl, rectifier, load, enable):
    return f"""
.param vlogic={vlogic} ic_vin={vin} ic_vout=3.0 ic_vctrl={vctrl:.4f}
Vrect  vrect 0 {rectifier}
Vset   iset  0 {load}
Vensrc ensrc 0 {enable}
.save {' '.join(VECTORS)}
"""


def fixed(record, stop):
    return f"""
.control
set xtrtol=7
set wr_singlescale
tran 2n {stop}
wrdata {record}.txt {' '.join(VECTORS)}
rusage time
.endc
"""


def pulse_control(record, fall, stop):
    """Run to the fall, and on past it only where Cz holds still there.

    A run that has not settled at the fall gives no figure, so it ends there
    (at slow_cold, where the core is short of 1 mA, the whole record took
    1437 s in its rerun). The limit here is twice the drift test's, which
    post_step.py applies to the record.
    """
    limit = 2 * settle.slope_limit()
    return f"""
.control
set xtrtol=7
set wr_singlescale
stop when time > {fall:.4g}
tran 2n {stop}
meas tran cz_a avg v(xdut.xamp.vcz) from={fall - 1e-6:.4g} to={fall - 0.5e-6:.4g}
meas tran cz_b avg v(xdut.xamp.vcz) from={fall - 0.5e-6:.4g} to={fall:.4g}
let cz_slope = abs(cz_b - cz_a) / 0.5e-6
echo "settle: Cz moves $&cz_slope V/s at the fall"
if cz_slope < {limit:.4g}
  delete all
  resume
else
  echo "settle: not settled at the fall, the run ends there"
end
wrdata {record}.txt {' '.join(VECTORS)}
rusage time
.endc
"""


# ------------------------------------------------------------------------------
# Load step: settled at 1 mA, then 0.1 to 1 mA with a 10 ns edge at 3 us
# ------------------------------------------------------------------------------
# A packet at 0.1 mA lasts about 2 us, so the step waits for a whole packet
# at the light load before it. The settled run extends until Cz holds still.

def load_decks(corner, supply):
    heavy = initial.control_voltage(corner, supply, 1.0)
    light = initial.control_voltage(corner, supply, 0.1)
    print(f"info: start at vctrl {heavy:.4f} V (1 mA) and {light:.4f} V (0.1 mA)")
    enable = f"pwl(0 0 1n 0 2n {supply})"
    return {
        "settled": sources(supply, supply, heavy, supply, "1", enable)
        + settle.control("settled", 3e-6, 1e-6, 3, 1e-6, VECTORS),
        "step": sources(supply, supply, light, supply, "pwl(0 0.1 3u 0.1 3.01u 1)", enable)
        + fixed("step", "10u"),
    }


# ------------------------------------------------------------------------------
# Load pulse: settled 1 mA, 1 to 0.1 mA at 4 us, 0.1 to 1 mA 5 us later
# ------------------------------------------------------------------------------
# The pulse run starts at 1 mA from the table and must have settled by the
# fall, where its level is the final value of the second step. The 0.1 mA
# level comes from a settled run of its own, beside it.
PULSE_FALL = 4e-6
PULSE_RISE = 9e-6
PULSE_STOP = "14.5u"

def pulse_decks(corner, supply):
    heavy = initial.control_voltage(corner, supply, 1.0)
    light = initial.running_control_voltage(corner, supply, 0.1)
    print(f"info: start at vctrl {heavy:.4f} V (1 mA) and {light:.4f} V (0.1 mA)")
    enable = f"pwl(0 0 1n 0 2n {supply})"
    fall, rise = PULSE_FALL, PULSE_RISE
    load = f"pwl(0 1 {fall:.4g} 1 {fall + 10e-9:.5g} 0.1 {rise:.4g} 0.1 {rise + 10e-9:.5g} 1)"
    return {
        "light": sources(supply, supply, light, supply, "0.1", enable)
        + settle.control("light", 8e-6, 2e-6, 3, 4e-6, VECTORS),
        "pulse": sources(supply, supply, heavy, supply, load, enable)
        + pulse_control("pulse", fall, PULSE_STOP),
    }


# ------------------------------------------------------------------------------
# Line step: settled at 1.0 V, then 1.3 to 1.0 V from 1 us to 2 us, 0.1 mA
# ------------------------------------------------------------------------------
# The input is set here, not by the corner, and en follows it. The settled
# run's last 6 us give the final value. Its band is 3 % (90 mV), so an output
# error of up to 30 mV still to come is accepted there.
LINE_RESIDUAL = 0.030

# The tables hold each corner at its own temperature, and the row runs at
# 0 and 85 C. Where the first pass of the settled run is still moving at its
# end, it runs once more from the Cz that it ended at, with the same length
# and drift test (at fast_hot and 0 C the table start lies 50 mV of vctrl low,
# and a raise and a lowering boost step took up the whole first pass). The
# second pass starts from Cz over the last 10 ns of the first: at fast_hot and
# 0 C the first pass ends inside a lowering step, and a mean over its last
# 0.2 us took a Cz that the step had already left, from which the second pass
# was still moving at its end.
RESTART_TAIL = 10e-9


def line_settled(vctrl):
    return (sources(1.0, 1.0, vctrl, "1.0", "0.1", "pwl(0 0 1n 0 2n 1.0)")
            + settle.control("settled", 8e-6, 2e-6, 2, 4e-6, VECTORS, LINE_RESIDUAL))


def line_decks(corner, supply):
    low = initial.control_voltage(corner, 1.0, 0.1)
    high = initial.control_voltage(corner, 1.3, 0.1)
    print(f"info: start at vctrl {low:.4f} V (1.0 V) and {high:.4f} V (1.3 V)")
    return {
        "settled": line_settled(low),
        "step": sources(1.15, 1.3, high, "pwl(0 1.3 1u 1.3 2u 1.0)", "0.1", "pwl(0 0 1n 0 2n 1.3 1u 1.3 2u 1.0)")
        + fixed("step", "7u"),
    }


def line_second_pass(header, netlist, directory):
    """Run the settled line deck once more where its first pass still moves; the first record is kept."""
    record = directory / "settled.txt"
    columns = measure.read_wrdata(record, post_step.NAMES)
    start = settle.restart_point(columns["time"], columns["vcz"], 4e-6, tail=RESTART_TAIL, limit=LINE_RESIDUAL)
    if start is None:
        return
    record.rename(directory / "settled.first.txt")
    print(f"info: the settled run is still moving at its end; second pass from Cz {start:.4f} V, "
          "the first record kept as settled.first.txt")
    text = deck.compose("line step, settled, second pass", header, netlist, line_settled(start), settled=True)
    deck.run("settled.again", text, directory)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["load", "line", "pulse"])
    arguments = parser.parse_args(argv)
    makers = {"load": load_decks, "line": line_decks, "pulse": pulse_decks}
    try:
        header, netlist, directory = deck.environment()
        corner, supply = deck.corner()
        decks = makers[arguments.kind](corner, supply)
        texts = {name: deck.compose(f"{arguments.kind} step, {name}", header, netlist, body, settled=True)
                 for name, body in decks.items()}
        if arguments.kind == "pulse":
            deck.run_all(texts, directory)
        else:
            # The step is judged against the settled run's final value, so it
            # is started only once the settled run has given one.
            deck.run("settled", texts["settled"], directory)
            if arguments.kind == "line":
                line_second_pass(header, netlist, directory)
            deck.run("step", texts["step"], directory)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    if arguments.kind == "pulse":
        return post_step.main(["pulse", "--directory", str(directory), "--step", str(PULSE_FALL),
                               "--rise", str(PULSE_RISE)])
    if arguments.kind == "line":
        extra = ["--band-share", "0.03", "--window", "6e-6", "--span", "4e-6", "--step", "1e-6",
                 "--residual", str(LINE_RESIDUAL)]
    else:
        extra = ["--step", "3e-6"]
    return post_step.main([arguments.kind, "--directory", str(directory)] + extra)


if __name__ == "__main__":
    sys.exit(main())
