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

RESULTS_TABLE

## 4 Use

The project needs the kit IHP SG13G2 under `$PDK_ROOT` (`/opt/pdk`), ngspice 45 with d_cosim and Icarus Verilog, Python 3 with NumPy, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run signoff/mpvd.toml` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The main job runs the typical load step and draws its output in `doc/loadstep_typical.png`:

    make loadstep

The tests (unit tests of the measurement code, then the whole sign-off) run with:

    make test

`.ci/run` installs what the tests need and calls `make test`.

## 5 Documents

The design review is in `doc/design_review.rst` and the design failures met so far in `doc/failures.rst`. The circuit follows the published MPVD of J. A. Starzyk, Y.-W. Jan and F. Qiu, "A DC-DC Charge Pump Design Based on Voltage Doublers" (IEEE Transactions on Circuits and Systems I, 2001), and the frequency control and ring VCO of R. Shrivastava's thesis "Analysis and Design of a 3-Stage Voltage Rectifier Multiplier and 2-Stage Multi-Phase Voltage Doubler for an Energy Harvesting System" (Texas Tech University, 2012, sections 3 and 4).
