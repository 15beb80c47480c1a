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

# ------------------------------------------------------------------------------
# Load step: settled at 1 mA, then 0.1 to 1 mA with a 10 ns edge at 3 us
# ------------------------------------------------------------------------------
# A packet at 0.1 mA lasts about 2 us, so the step waits for a whole packet
# at the light load before it.
LOAD = {
    "settled": """
.param vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.57
Vrect  vrect 0 {vdd}
Vset   iset  0 1
Vensrc ensrc 0 pwl(0 0 1n 0 2n {vdd})
.save v(vout) v(xdut.clk)
.control
set xtrtol=7
set wr_singlescale
tran 2n 3u
wrdata settled.txt v(vout) v(xdut.clk)
rusage time
.endc
""",
    "step": """
.param vlogic={vdd} ic_vin={vdd} ic_vout=3.0 ic_vctrl=0.37
Vrect  vrect 0 {vdd}
Vset   iset  0 pwl(0 0.1 3u 0.1 3.01u 1)
Vensrc ensrc 0 pwl(0 0 1n 0 2n {vdd})
.save v(vout) v(xdut.clk)
.control
set xtrtol=7
set wr_singlescale
tran 2n 10u
wrdata step.txt v(vout) v(xdut.clk)
rusage time
.endc
""",
}

# ------------------------------------------------------------------------------
# Line step: settled at 1.0 V, then 1.3 to 1.0 V from 1 us to 2 us, 0.1 mA
# ------------------------------------------------------------------------------
# The input is set here, not by the corner, and en follows it. A packet at
# 0.1 mA lasts about 2 us, so the settled run is 8 us and its last 6 us give
# the final value.
LINE = {
    "settled": """
.param vlogic=1.0 ic_vin=1.0 ic_vout=3.0 ic_vctrl=0.37
Vrect  vrect 0 1.0
Vset   iset  0 0.1
Vensrc ensrc 0 pwl(0 0 1n 0 2n 1.0)
.save v(vout) v(xdut.clk)
.control
set xtrtol=7
set wr_singlescale
tran 2n 8u
wrdata settled.txt v(vout) v(xdut.clk)
rusage time
.endc
""",
    "step": """
.param vlogic=1.15 ic_vin=1.3 ic_vout=3.0 ic_vctrl=0.37
Vrect  vrect 0 pwl(0 1.3 1u 1.3 2u 1.0)
Vset   iset  0 0.1
Vensrc ensrc 0 pwl(0 0 1n 0 2n 1.3 1u 1.3 2u 1.0)
.save v(vout) v(xdut.clk)
.control
set xtrtol=7
set wr_singlescale
tran 2n 7u
wrdata step.txt v(vout) v(xdut.clk)
rusage time
.endc
""",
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
