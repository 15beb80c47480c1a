.. ==============================================================================
.. design_review.rst  review findings against the plan, with their runs
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand. The table below keeps each serious finding,
its severity, the fix taken into the design, and the run that covers it.
The status column gives the result of the runs named in section 4, with the
core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - slow_cold, 1.0 V, 1 mA with 300/200 pF flying capacitors: gate charge
       and dead time leave 0.8 to 0.9 mA at 3.0 V, output near 2.83 V.
     - Serious
     - C1 and C2 raised to 420 and 290 pF; capability budgeted with gate
       charge and dead time.
     - loadstep.vout_1ma_v at every corner
     - Met at typical (3.004 V) and fast_hot (2.9938 V). slow_cold gives
       no figure: the extracted core delivers at most 0.893 mA into 3.0 V
       (Design failures 5.6, 6.10). Open.
   * - DR2
     - slow_cold at 90 to 100 MHz with 3 ns dead time: net pump current
       peaks near 80 MHz, so the top of the VCO range is positive feedback.
     - Serious
     - VCO top clamped below the current peak; dead time 1 to 2 ns.
     - loadstep at slow_cold; model pump sweep (not built)
     - The ceiling tracks the bias unit: 77.2, 62.0 and 97.9 MHz against
       current peaks near 80, 60 to 65 and 80 MHz on the extracted core,
       about 3 % past the peak at fast_hot (Design failures 3.15). Met at
       typical and slow_cold.
   * - DR3
     - typical, 1.1 V, 1 mA with every upper switch thick oxide driven 0 to
       vout: 6.9 pC per period of gate charge, efficiency 38 to 44 %.
     - Serious
     - S2 thin oxide on local rails from a C1-domain driver; S8's gate swings
       vin to vhi. S6 is thick oxide after the second review (R3), driven
       from C2 itself, so its gate charge is not drawn from vout.
     - efficiency at every corner, with the charge per period printed
     - 53.82, 53.49 and 53.45 % at typical, slow_cold and fast_hot on the
       extracted core; 4.67 pC per clk period from vout at typical. Met.
   * - DR4
     - fast_hot, 1.3 V, 1 mA: one packet moves 4.7 nF by 44 mV.
     - Serious
     - Output capacitor 7.5 nF of sg13_hv MOS.
     - loadstep.ripple_mv at fast_hot
     - 23.26, 31.73 mV at typical and fast_hot on the extracted core;
       slow_cold gives no figure (DR1). Met at typical and fast_hot.
   * - DR5
     - 0.1 to 1 mA step: the proportional path leaves about 160 mV that the
       integrator removes at a 16 us time constant.
     - Serious
     - Dead-banded boost of 20 to 40 uA on the compensation capacitor, one
       step of about a decade of clock per event; zero at 7 kHz.
     - loadstep.settle_us at every corner; model phase margin (not built)
     - 1.71 and 1.691 us at typical and fast_hot on the extracted core;
       slow_cold gives no figure (DR1). Open at slow_cold.
   * - DR6
     - 33 whole-loop runs at 10 minutes each exceed 30 minutes of CI.
     - Serious
     - Settled runs of 3 us; ngspice steps of 2 ns with the analog
       truncation tolerance kept (xtrtol); each deck prints its analysis time.
     - CI wall time of ``.ci/run``
     - The clean-clone run of .ci/run took 2577 s of wall time on 8
       cores, with up to five other simulations of this design running
       beside it for most of it, and 13254 s of ngspice analysis time in
       the mpvd configuration (start-up 3982 s, load pulse 2225 s, load
       step 1862 s, regulation 1765 s, line step 1643 s), more than alone.
       Run alone, the configuration took about 3.3 core-hours before the
       change of Design failures 2.22 (the start-up bench alone 3157 s),
       over the 3 core-hour budget, and it has not been run alone since.
       Not run on 2 cores. Open.
   * - DR7
     - Start-up at slow_cold: a cross-coupled vhi selector sits near 0.4 V,
       so S2 and S7 never close and the output stalls.
     - Serious
     - vhi is topped up from x1t in every B state until the supervisor flag
       rises, then tied to vout; S2 self-starts through 200 kOhm to x1b; the
       loop preset is held until the flag rises.
     - startup at every corner; stress re-enable run
     - The typical start-up reads 3.0379 V; slow_cold does not start
       (0.648 V at 12 us, Design failures 4.19). Open.
   * - DR8
     - fast_hot, 1 to 0.1 mA: S8's gate-source voltage reaches 3.30 to 3.41 V.
     - Serious
     - S8's gate swings vin to vhi.
     - stress.hv_peak_v
     - The stress bench at fast_hot prints 3.643 V as its worst sg13_hv
       figure, drain to source on S8 in the start-up (Design failures
       4.21); its gate-source peak is not printed. Open.
   * - DR9
     - Start-up and re-enable at fast_hot: integrator wind-up overshoots the
       output to 3.2 to 3.35 V.
     - Serious
     - Output clamp of the amplifier at the VCO top; vctrl and the
       compensation capacitor preset while en or the flag is low.
     - stress scenarios; startup
     - At fast_hot the re-enable peaks at 3.127 V, over the 3.12 V that
       the plan allows in any transient, and the 1 to 0.1 mA step at
       3.099 V; the fast_hot start-up reads 3.0723 V over the second
       microsecond in the band, and 2.9537 to 2.9931 V from 5 to 15 us.
       Open.

2 Second review
---------------

A second reading of the plan found three more cases. Each was run as the
shortest simulation that shows it, or is held for the part that is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Id
     - Case
     - Handling
     - Status
   * - R1
     - settle_us judged against the end of an 8 us record can pass a loop that
       needs 17 us to come within 30 mV of its true final value.
     - The load-step bench runs a settled 1 mA record first, checks its drift
       (at most 10 mV over its last microsecond), and judges settling against
       its packet average (``benches/lib/post_step.py``).
     - Built. 1.71 us at typical against the settled run's 3.004 V, on the
       extracted core.
   * - R2
     - At fast_hot, a 1 to 0.1 mA step lets a plain boost hunt without end,
       with the VCO stopped at the bottom.
     - Bottom clamp near 1 MHz; each boost event is a single step of about
       0.2 V on Cz, each direction's step is armed again only while its
       side of the window stays off, and each step charges the opposite
       direction's timer, so steps that follow each other shrink.
     - Bottom clamp and single-step boost built. The 40 us check after a 1
       to 0.1 mA step at fast_hot has not run. Open.
   * - R3
     - S6 thin oxide sees about 1.6 V in regulation and 2 V or more at
       start-up.
     - S6 is sg13_hv with its well on x2t and a gate driven from C2.
     - S6 is sg13_hv. The stress bench prints only the worst device, S8
       at 3.643 V (DR8), so S6's own peak is not printed. Open with DR8.

3 Review of the first cut
-------------------------

The first cut on transistors was read netlist by netlist, and its failing
runs were rerun with their waveforms. The table below gives each finding
with its repair and the run that covers it. "Block bench" means a deck under
``benches/blocks`` run by hand at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RV1
     - The VCO ignored its bias and referenced its exponential V-to-I to
       gnd: 0.066 MHz (slow_cold) to 16.4 MHz (fast_hot) at vctrl = 0.3 V,
       about 300 MHz clock at fast_hot.
     - Serious
     - V-to-I referenced to a replica on vref that carries a Vgs over R
       current from huia_bias; a ceiling from the same share, and no
       running floor: below a set current the ring halts with clk low.
     - ``vco_corners.sp``, ``vco_stop.sp``; regulation at every corner
     - Landed. Block bench: 24.2, 21.1 and 30.4 MHz at vctrl = vref
       (typical, slow_cold, fast_hot), ceiling 77.2, 62.0 and 97.9 MHz, at
       the extracted core's current peak at slow_cold and typical and about
       3 % past it at fast_hot (Design failures 3.15); the clock stopped at
       every bottom clamp (Design failures 3.9, 3.12). Whole loop:
       regulation at 0.5 mA holds 2.9995, 2.9976 and 2.988 V (typical,
       slow_cold, fast_hot), against 2.896 and 3.165 V at slow_cold and
       fast_hot before. Light loads at fast_hot are regulated in bursts.
       Met.
   * - RV2
     - Pump short of current at slow_cold: 0.41 mA net at best into 3.0 V.
       S2 and S6 gates take 10 to 15 ns, and S8 closes with S5 so charge
       flows back from vout.
     - Serious
     - Fast local-domain drivers; S3 and S5 driven from a middle rail;
       S5 gated by an S3 replica; a hard pull on S8's gate as S5 closes.
     - core_capability row of huia_core (``benches/core.sp``)
     - Landed and drawn. On the extracted core the deck gives 2.476,
       0.893 and 3.395 mA at best (typical, slow_cold, fast_hot), so
       slow_cold still misses 1.0 mA. A drawn change with a shorter dead
       time reached 1.012 mA but made whole-loop runs stop, and did not
       land (Design failures 4.18, 6.10, 6.11). Open at slow_cold.
   * - RV3
     - Bottom-plate estimate of 7 % against the kit's 0.5 to 0.7 %.
     - Serious
     - Estimate from the floorplan, Metal2 to Metal4 kept out from under
       the flying capacitors.
     - efficiency; extraction
     - Landed with 0.7 % plus edge, and replaced by extraction: the drawn
       core keeps Metal2 to Metal4 out from under the MIM arrays, and
       efficiency at 1 mA and 1.1 V on the extracted core is 53.82 %,
       53.49 % and 53.45 % (typical, slow_cold, fast_hot). Met.
   * - RV4
     - Wells of S3, S6 and S8 forward-biased by up to 1.5 V while they
       conduct.
     - Serious
     - Cross-coupled well selectors to the higher terminal, with leakers,
       and gate-driven well ties.
     - stress bench junction figure
     - Landed and drawn. On the schematic core bench the largest forward
       bias is 0.10, 0.29 and 0.24 V (S3, S6, S8) at slow_cold and 0.17,
       0.26 and 0.34 V at fast_hot, 0.38 V for S8 at a 2 MHz clock
       (Design failures 4.10). The stress bench on the extracted core
       prints the largest forward bias over its scenarios: 1.578 V at
       fast_hot, on XMC1's source to its well in start-up (Design failures
       4.22). Open.
   * - RV5
     - The preset release at the typical start-up fired a full raise step
       past the top clamp, and vcz wound up to 0.80 V.
     - Serious
     - The boost and its timer stay off after the flag until no raise is
       asked for, the timer charges only on a free side, and a boost stops
       when Cz nears a clamp tap. Clamps referenced to vref.
     - startup at every corner; stress
     - Landed. On the extracted core the typical start-up reads 3.0379 V
       over the second microsecond in the band and fast_hot 3.0723 V, and
       slow_cold does not start: the output is at 0.648 V at 12 us (Design failures
       4.19). Open at slow_cold.
   * - RV6
     - Settled benches reused typical initial conditions at every corner
       and ended after 3 us, before the integrator had removed its error.
     - Serious
     - Initial control voltage of each corner from the VCO and pump
       tables; runs extended until Cz holds still, and an error in place
       of a figure when the output error still to come exceeds 10 mV
       (30 mV for efficiency, controller current and line step). Start-up
       runs to 15 us after the output enters the band.
     - regulation, mismatch, efficiency, load and line step, start-up
     - Built. All ten mismatch samples give a figure, 2.9625 to 3.0302 V;
       inside the band only the integrator acts, and the samples' draws
       changed with the amplifier's devices (Design failures 2.18). Met.
   * - RV7
     - The efficiency window counted energy entering or leaving the output
       capacitor.
     - Medium
     - Whole packets in the settled state with the stored-energy change
       corrected and printed.
     - efficiency
     - Built. The correction is printed with each run (+0.082 points at
       typical on the extracted core). Met.
   * - RV8
     - S3 read as open once g3 passed 0.46 V, while S3 opens only near
       1.0 to 1.8 V.
     - Medium
     - Replica sense of S3's conduction, which also gates S5.
     - core paths at three corners
     - Landed in the schematic. A closes 2.53 ns (slow_cold) and 1.32 ns
       (fast_hot) after S3 reads off on the core bench; typical was not
       timed. On the extracted core at slow_cold and 60 MHz S4 closes
       4.7 ns after S3 stops conducting (a diagnosis deck run by hand, not
       a bench). Met at the corners timed.
   * - RV9
     - Whole-loop runs stopped: the clock converter's NOR latch regenerated
       within one step, Newton ran its nodes to kilovolts, and PSP
       overflowed to NaN.
     - Serious
     - The converter is a differential pair into a symmetric OTA output and
       plain inverters, with no positive feedback. A run that still stops
       is rerun once under a stated second setting, with both logs kept.
     - every whole-loop bench
     - Landed. The remaining stops were a d_cosim event coincidence and an
       operating point that Newton carried to NaN (Design failures 1.4). Against
       the tight reference the load step differs by at most 0.16 mV at
       typical and fast_hot on the schematic. On the extracted core the
       slow_cold load step stops in both its runs, where the core is short
       of 1 mA and no settled state exists (Design failures 5.6). Open for
       slow_cold.
   * - LP1
     - 1 to 0.1 mA step: the lowering step came 1.3 us late, and the spent
       timer left the next rise unboosted.
     - Serious
     - A timer per direction, 0.15 us filters, wider turn-on ratios.
     - loadpulse
     - Second step met (2.27, 2.292 us). Recovery open: 42.8 and 42.5 mV
       above at 5 us (Design failures 2.20).
   * - BT1
     - fast_hot start-up, 0.5 mA: full boost steps took turns without end,
       2.8877 to 3.0810 V.
     - Serious
     - Each step charges the opposite timer; first lowering step at most
       0.4.
     - startup
     - Met (2.9537 V lowest, fast_hot).
   * - BT2
     - tt and ff, 1.3 V, 0 C start-up: a first lowering step of 0.55 left
       the output 56 mV low, and the full raise after it reached 3.0924 V.
     - Minor
     - First lowering step at most 0.4.
     - startup crossings
     - Met at every crossing that gives a figure (Crossing runs 2.7).

4 Runs
------

The status columns come from ``signoff run signoff/mpvd.toml`` (configuration
mpvd) and ``signoff run signoff/huia_core.toml`` (configuration huia_core)
in the run of ``.ci/run`` on a clean clone of this design, with huia_core
drawn and extracted: the output rows run on the merged extracted netlist of
the core and on the schematic of the controller. Rows that name the block benches under ``benches/blocks`` come from
the schematic, run by hand at the three corners. The model and the
sequencer's own benches are not built, so the phase-margin and sequencer
rows are not measured.
