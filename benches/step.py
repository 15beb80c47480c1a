#!/usr/bin/env python3
# ==============================================================================
# step.py  load-step and line-step benches, settled run then step run
# ==============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402
import post_step  # noqa: E402
from measure import MeasureError  # noqa: E402


def body(params, rectifier, load, enable, stop, record):
    """Sources and transient of one run; the run writes its output and clock."""
    return f"""
.param {params}
Vrect  vrect 0 {rectifier}
Vset   iset  0 {load}
Vensrc ensrc 0 {enable}
.save v(vout) v(xdut.clk)
.control
set xtrtol=7
set wr_singlescale
tran 2n {stop}
wrdata {record}.txt v(vout) v(xdut.clk)
rusage time
.endc
"""


# ------------------------------------------------------------------------------
# Load step: settled at 1 mA, then 0.1 to 1 mA with a 10 ns edge at 3 us
# ------------------------------------------------------------------------------
# A packet at 0.1 mA lasts about 2 us, so the step waits for a whole packet
# at the light load before it.
LOAD = {
    "settled": body("vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.57",
                    "{vdd}", "1", "pwl(0 0 1n 0 2n {vdd})", "3u", "settled"),
    "step": body("vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.37",
                 "{vdd}", "pwl(0 0.1 3u 0.1 3.01u 1)", "pwl(0 0 1n 0 2n {vdd})", "10u", "step"),
}

# ------------------------------------------------------------------------------
# Line step: settled at 1.0 V, then 1.3 to 1.0 V from 1 us to 2 us, 0.1 mA
# ------------------------------------------------------------------------------
# The input is set here, not by the corner, and en follows it. A packet at
# 0.1 mA lasts about 2 us, so the settled run is 8 us and its last 6 us give
# the final value.
LINE = {
    "settled": body("vlogic=1.0 ic_vin=1.0 ic_vout=3.0 ic_vctrl=0.37",
                    "1.0", "0.1", "pwl(0 0 1n 0 2n 1.0)", "8u", "settled"),
    "step": body("vlogic=1.15 ic_vin=1.3 ic_vout=3.0 ic_vctrl=0.37",
                 "pwl(0 1.3 1u 1.3 2u 1.0)", "0.1", "pwl(0 0 1n 0 2n 1.3 1u 1.3 2u 1.0)", "7u", "step"),
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["load", "line"])
    arguments = parser.parse_args(argv)
    bodies = LOAD if arguments.kind == "load" else LINE
    try:
        header, netlist, directory = deck.environment()
        for name, body in bodies.items():
            deck.run(name, deck.compose(f"{arguments.kind} step, {name}", header, netlist, body, settled=True), directory)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    if arguments.kind == "line":
        extra = ["--band-share", "0.03", "--window", "6e-6", "--step", "1e-6"]
    else:
        extra = ["--step", "3e-6"]
    return post_step.main([arguments.kind, "--directory", str(directory)] + extra)


if __name__ == "__main__":
    sys.exit(main())
