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
| en   | input  | vdd logic | Low resets the sequencer, opens every switch and presets the loop |
| gnd  | ground | | Substrate and return |

## 3 Results

Every figure below comes from the schematic (no layout is drawn yet), in the run `signoff run signoff/mpvd.toml` (configuration mpvd) of `.ci/run` on a clean clone, at the corner named. At the typical corner the load-step, regulation and controller-current rows hold on the schematic, while the typical start-up and efficiency runs stop before their figures. At slow_cold and fast_hot most rows miss, or their runs stop with a timestep too small before a figure is printed; `signoff/pending` lists each with its reason, and `doc/failures.rst` gives the causes.

| Figure (bench) | Limit | Value | Corner | Source |
|----------------|-------|-------|--------|--------|
| Output at 1 mA after the load step (loadstep) | 2.91 to 3.09 V | 3.0006 V | typical | schematic |
| Droop, 0.1 to 1 mA (loadstep) | at most 300 mV | 124.3 mV | typical | schematic |
| Settling within 30 mV (loadstep) | at most 5 us | 2.51 us | typical | schematic |
| Ripple at 1 mA (loadstep) | at most 50 mV | 22.3 mV | typical | schematic |
| Output at 0.5 mA (regulation) | 2.91 to 3.09 V | 2.9996 V | typical | schematic |
| Output at 0.5 mA (regulation) | 2.91 to 3.09 V | 2.896 V, missed | slow_cold | schematic |
| Output at 0.5 mA (regulation) | 2.91 to 3.09 V | 3.165 V, missed | fast_hot | schematic |
| Output at 0.5 mA, ten mismatch samples (regulation) | 2.91 to 3.09 V | lowest 2.874 V, missed | typical | schematic |
| Efficiency at 1 mA, 1.1 V (efficiency) | at least 45 % | 53.5 % | slow_cold | schematic |
| Efficiency at 1 mA, 1.1 V (efficiency) | at least 45 % | 34.9 %, missed | fast_hot | schematic |
| Controller current at 0.1 mA (quiescent) | at most 200 uA | 30.3 uA | typical | schematic |
| Line-step settling within 3 % (linestep) | at most 5 us | 0 us at 85 C; at 0 C the settled run drifts, so the figure is the 6 us record | typical | schematic |
| Start-up output at 0.5 mA (startup) | 2.91 to 3.09 V | 0.275 V, missed | slow_cold | schematic |
| Bias unit 50 us after a 1 ms ramp, over that after a 1 us ramp (biasstart) | 0.9 to 1.1 | 1.000 | typical, slow_cold, fast_hot | schematic |
| Phase margin, model agreement, sequencer rows | see the limits | not built | | |
| Core capability into 3.0 V (huia_core configuration) | at least 1.0 mA | not built: the core is not drawn and has no configuration yet | | |

Runs of the typical start-up, the typical efficiency deck, the fast_hot load step and stress runs, and several corner runs stop with "timestep too small" in ngspice before they print a figure (`doc/failures.rst`, 1.4).

The typical load step of that run is drawn below (`benches/lib/plot_step.py`, which `make loadstep` also calls).

![Typical load step](doc/loadstep_typical.png)

## 4 Use

The project needs the kit IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`), ngspice 45 with d_cosim and Icarus Verilog, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mpvd.toml` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The main job runs the typical load step and draws its output in `doc/loadstep_typical.png`:

    make loadstep

The tests (unit tests of the measurement code, then the whole sign-off) run with:

    make test

`.ci/run` installs what the tests need and calls `make test`.

## 5 Documents

The design review is in `doc/design_review.rst` and the design failures met so far in `doc/failures.rst`. The circuit follows the published MPVD of J. A. Starzyk, Y.-W. Jan and F. Qiu, "A DC-DC Charge Pump Design Based on Voltage Doublers" (IEEE Transactions on Circuits and Systems I, 2001), and the frequency control and ring VCO of R. Shrivastava's thesis "Analysis and Design of a 3-Stage Voltage Rectifier Multiplier and 2-Stage Multi-Phase Voltage Doubler for an Energy Harvesting System" (Texas Tech University, 2012, sections 3 and 4).
