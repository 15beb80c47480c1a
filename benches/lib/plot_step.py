#!/usr/bin/env python3
# ==============================================================================
# plot_step.py  output of the typical load step, for the datasheet
# ==============================================================================

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

STEP_US = 3.0


def main(source, target):
    columns = measure.read_wrdata(source, ["vout", "clk", "vcz"])
    level = 0.5 * (columns["clk"].max() + columns["clk"].min())
    edges = measure.rising_edges(columns["time"], columns["clk"], level)
    centres, means = measure.packet_average(columns["time"], columns["vout"], edges)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(columns["time"] * 1e6, columns["vout"], lw=0.6, color="0.6", label="vout")
    axis.plot(centres * 1e6, means, lw=1.4, color="C0", label="packet average")
    axis.axvline(STEP_US, color="C3", lw=0.8, ls="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"0.1 to 1 mA load step at {STEP_US:g} us, typical corner, extracted core")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
