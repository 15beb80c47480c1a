# huia-doubler

huia-doubler is a frequency-regulated two-stage multiphase voltage doubler (MPVD) on IHP SG13G2. It takes the 1.0 to 1.3 V rail behind a wearable patch's inductive-link rectifier and holds 3.0 V for a sensor front end at 0.1 to 1 mA. Eight switches and two MIM flying capacitors stack the input four times, and the loop sets the switching frequency, so that the pump's output resistance drops just enough to hold the output.

## 1 Block diagram

The loop and the power path are shown below. Every block is a hand-written SPICE subcircuit under `spice/`, on the kit's devices. The sequencer is SystemVerilog (`rtl/`), run in ngspice through d_cosim with Icarus.

```
 vref ─┐      ┌────────────┐ vctrl ┌──────────┐      ┌──────────────┐ clk ┌────────────┐
       └──────┤ error amp  ├──────►│ ring VCO ├─────►│ diff to CMOS ├────►│ sequencer  │
 vfb ────────►│ clamp/boost│       └──────────┘      └──────────────┘     │ (d_cosim)  │
  ▲           └─────▲──────┘                                               └─────┬──────┘
  │   divider       │ flag      ┌────────────┐                       pa pb pc pd │ kit inverters
  │ 1.2M / 0.3M     └───────────┤ supervisor │◄── vout, vin                      ▼
  │                             └────────────┘            ┌──────────────────────────────────┐
 vout ◄──────────────────────────────────────────────────┤ huia_core: non-overlap, level     │
  │                                                        │ shifters, drivers, power stage   │◄── vin
 7.5 nF (sg13_hv MOS)                                      │ S1..S8, C1 420 pF, C2 290 pF, vhi │
                                                           └──────────────────────────────────┘
```

## 2 Ports

The ports of `huia_top` are listed below.

| Port | Direction | Range | Use |
|------|-----------|-------|-----|
| vin  | supply | 1.0 to 1.3 V | Power input, from the rectifier through 1 Ohm |
| vdd  | supply | equal to vin | Controller supply, tied to vin outside the IP |
| vout | output | 3.0 V | Regulated output, 0.1 to 1 mA |
| vref | input  | 0.6 V | Reference, through 10 kOhm |
| en   | input  | vdd logic | Low resets the sequencer, opens every switch and presets the loop. The load-step figures hold once the output has settled after en rises (section 3). |
| gnd  | ground | | Substrate and return |

## 3 Results

Every figure below comes from the runs `signoff run signoff/mpvd.toml` (configuration mpvd) and `signoff run signoff/huia_core.toml` (configuration huia_core), in the run of `.ci/run` on a clean clone of this design (2577 s of wall time on 8 cores, with other simulations of this design running beside it for most of it), at the corner named. The load-step figures hold for a step from the settled state. A 0.1 to 1 mA step 5 us after en rises, with the output already up, does not settle within 5 us. huia_core (power stage, drivers, level shifters and non-overlap generator) is drawn by `layout/huia_core.tcl` and extracted, so every mpvd row runs on the merged extracted netlist of the core with the controller on its schematic (source "extracted core"). At typical every built row holds except the recovery after a 1 to 0.1 mA step, which is missed at every corner. At slow_cold the extracted core gives at most 0.893 mA into 3.0 V, so the 1 mA rows have no figure and the converter does not start. After the start-up the output comes to rest inside the band at typical and fast_hot, and at each crossing of tt, ss and ff transistors with 1.0 and 1.3 V and 0 and 85 C where the start-up bench gives a figure (`make startup-crossings`, `doc/crossings.rst` section 2.7). At 1.0 V input the output does not enter the band within the bench's 30 us at tt, 0 C, tt, 85 C and ss, 85 C, and at ff, 0 C (1.0 and 1.3 V) the bench's runs stop in ngspice. At fast_hot the power stage's S8 is over its rating in the start-up. `signoff/pending` lists each miss with its reason, and `doc/failures.rst` gives the causes.

| Figure (bench) | Limit | typical | slow_cold | fast_hot | Source |
|----------------|-------|---------|-----------|----------|--------|
| Output at 1 mA after the load step (loadstep) | 2.91 to 3.09 V | 3.004 V | no figure, the run stops, missed | 2.9935 V | extracted core |
| Droop, 0.1 to 1 mA (loadstep) | at most 300 mV | 107.1 mV | no figure, missed | 156.3 mV | extracted core |
| Settling within 30 mV (loadstep) | at most 5 us | 1.71 us | no figure, missed | 1.691 us | extracted core |
| Ripple at 1 mA (loadstep) | at most 50 mV | 23.18 mV | no figure, missed | 31.79 mV | extracted core |
| Recovery within 30 mV after a 1 to 0.1 mA step from the settled 1 mA state (loadpulse) | at most 5 us | not within 5 us (42.8 mV above the 0.1 mA level at 5 us), missed | no figure, not settled at the fall, missed | not within 5 us (42.5 mV above at 5 us), missed | extracted core |
| Droop, 0.1 to 1 mA 5 us after that step (loadpulse) | at most 300 mV | 187.1 mV | no figure, missed | 221.9 mV | extracted core |
| Settling within 30 mV after that step (loadpulse) | at most 5 us | 2.27 us | no figure, missed | 2.292 us | extracted core |
| Start-up output at 0.5 mA, second microsecond in the band (startup) | 2.91 to 3.09 V | 3.0379 V | no start-up (0.648 V at 12 us), missed | 3.0723 V | extracted core |
| Lowest output at 0.5 mA, 5 to 15 us after start-up enters the band (startup) | at least 2.91 V | 2.9511 V | no start-up, missed | 2.9537 V | extracted core |
| Highest output at 0.5 mA, 5 to 15 us after start-up enters the band (startup) | at most 3.09 V | 2.9878 V | no start-up, missed | 2.9931 V | extracted core |
| Output at 0.5 mA (regulation) | 2.91 to 3.09 V | 2.9995 V | 2.9977 V | 2.9879 V | extracted core |
| Output at 0.5 mA, ten mismatch samples (regulation) | 2.91 to 3.09 V | ten samples 2.9625 to 3.0302 V |  |  | extracted core |
| Efficiency at 1 mA, 1.1 V (efficiency) | at least 45 % | 53.82 % | 53.49 % | 53.45 % | extracted core |
| Line-step settling within 3 %, 0 C and 85 C (linestep) | at most 5 us | 0 us | 0 us | 0 us | extracted core |
| Controller current at 0.1 mA (quiescent) | at most 200 uA | 48.63 uA |  |  | extracted core |
| Peak voltage on an sg13_hv device (stress) | at most 3.3 V |  |  | 3.643 V, missed | extracted core |
| Peak voltage on an sg13_lv device (stress) | at most 1.65 V |  |  | 1.565 V | extracted core |
| Largest source or drain junction forward bias, design target (stress) | at most 0.3 V |  |  | 1.578 V, missed | extracted core |
| Bias unit 50 us after a 1 ms ramp, over that after a 1 us ramp (biasstart) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | schematic (bias alone) |
| Core net current into 3.0 V, best over the clock range (huia_core, core) | at least 1.0 mA | 2.476 mA | 0.893 mA, missed | 3.395 mA | extracted core |
| DRC of the drawn core (huia_core) | no errors | one recommended rule, MIM.gR (0.535 mm2 of MIM against 0.175 mm2 a chip), missed |  |  | layout |
| LVS of the drawn core (huia_core) | match | 229 devices and 11 ports match |  |  | layout |
| Phase margin, model agreement, sequencer rows | see the limits | not built |  |  |  |

A whole-loop run that stops in ngspice is rerun once with a 1.9 ns maximum step and 1e11 Ohm from every node to ground, and both logs are kept (`doc/failures.rst`, 1.4 and 1.9).

The drawn core is shown below (`layout/plot.py`), with the flying capacitors and reservoirs at the top and the rows of devices below them.

![Drawn core](doc/huia_core_layout.png)

The typical load step of that run is drawn below (`benches/lib/plot_step.py`, which `make loadstep` also calls).

![Typical load step](doc/loadstep_typical.png)

## 4 Use

The project needs the kit IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`), ngspice 45 with d_cosim and Icarus Verilog, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mpvd.toml` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The main job runs the typical load step and draws its output in `doc/loadstep_typical.png`:

    make loadstep

The drawn core's GDS, its extraction by Magic and the merged netlist that the benches simulate are made with `make layout` (`layout/build.sh`, `layout/merge.py`).

The tests (unit tests of the measurement code, then the whole sign-off) run with:

    make test

`.ci/run` installs what the tests need and calls `make test`.

## 5 Documents

The design review is in `doc/design_review.rst` and the design failures met so far in `doc/failures.rst`. The circuit follows the published MPVD of J. A. Starzyk, Y.-W. Jan and F. Qiu, "A DC-DC Charge Pump Design Based on Voltage Doublers" (IEEE Transactions on Circuits and Systems I, 2001), and the frequency control and ring VCO of R. Shrivastava's thesis "Analysis and Design of a 3-Stage Voltage Rectifier Multiplier and 2-Stage Multi-Phase Voltage Doubler for an Energy Harvesting System" (Texas Tech University, 2012, sections 3 and 4).
