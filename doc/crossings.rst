.. ==============================================================================
.. crossings.rst  block benches at the crossings of the ranges
.. ==============================================================================

Crossing runs
=============

1 Crossings
-----------

The sign-off corners pair slow transistors with cold, low supply and slow
passives, and fast transistors with hot, high supply and fast passives. The
ranges of the specification also allow the pairs below, so each block's
shortest bench is run once at each of them with ``make crossings``. It is
outside CI and writes build/crossings/BENCH.CROSSING.txt. The whole-loop
start-up bench of the sign-off (startup) runs at the further crossings of
process, supply and temperature in section 2.7 with
``make startup-crossings``, also outside CI, into
build/crossings/startup.CROSSING.txt.

The crossings are listed in the table below.

================  =======  ======  ========  ===========  ===========
Crossing          Process  Supply  Temp.     Resistors    Capacitors
================  =======  ======  ========  ===========  ===========
typical           tt       1.2 V   27 C      typical      typical
ss_cold           ss       1.0 V   0 C       typical      typical
ff_hot_low        ff       1.0 V   85 C      bcs          wcs
ss_passives_fast  ss       1.0 V   0 C       bcs          wcs
ff_passives_slow  ff       1.3 V   85 C      wcs          bcs
================  =======  ======  ========  ===========  ===========

2 Results
---------

All figures come from one ``make crossings`` run on the schematic of commit
fbd32aa. Blocks changed after that commit are run again before their
figures are quoted elsewhere.

2.1 Bias
~~~~~~~~

The table gives the bias outputs at 1.0 V (bias_dc.sp) and the start-up
ratio of biasstart.sp at the crossing's supply.

================  ===========  ===========  ===========
Crossing          ib_amp (uA)  ib_vco (uA)  slow_ratio
================  ===========  ===========  ===========
typical           1.929        0.636        1.000
ss_cold           1.714        0.749        1.000
ff_hot_low        2.757        0.581        1.000
ss_passives_fast  1.960        0.847        1.000
ff_passives_slow  2.136        0.439        1.000
================  ===========  ===========  ===========

2.2 Divider
~~~~~~~~~~~

The divider ratio is 0.200 at every crossing, with 1.68 to 2.80 uA drawn
from 3.0 V (divider.sp).

2.3 Error amplifier
~~~~~~~~~~~~~~~~~~~

The table gives the clamps, the gain over vctrl 0.45 to 0.55 V and the
input-referred offset at vctrl = 0.5 V (amp_point.sp).

================  =========  ============  =========  ===========  =======
Crossing          Top (V)    Bottom (V)    Gain (dB)  Offset (mV)  gm (uS)
================  =========  ============  =========  ===========  =======
typical           0.751      0.272         61.9       -0.36        14.5
ss_cold           0.739      0.293         62.1       -0.19        no run
ff_hot_low        0.770      0.213         43.2       -3.96        15.9
ss_passives_fast  no run     no run        no run     no run       no run
ff_passives_slow  0.768      0.226         54.7       -4.21        13.9
================  =========  ============  =========  ===========  =======

At ss_cold the gain sweep stopped at vfb = 0.6032 V with "trouble with node
xb.pb", after the points that the gain is read from, and the run was void.
At ss_passives_fast no DC operating point was found at any point of the
first sweep, through gmin and source stepping, so the bench gives no
figure. The bias alone starts and settles at both crossings in its
transient bench, and the cause of the failed DC solutions is not analysed.
Both are listed in signoff/pending.

The gain of 43.2 dB at ff, 85 C and 1.0 V is the lowest seen. With 0.2 V of
control swing it leaves about 7 mV of static error at the output.

2.4 VCO and clock converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the clock at vctrl = vref - 0.1 V, at vref and at
vref + 0.25 V (the ceiling), and the volts per e-fold between the first two
(vco_point.sp). Under the amplifier's lowest bottom clamp the clock stops
at every crossing.

================  ==========  ==========  ==========  =========
Crossing          Low (MHz)   Ref (MHz)   Top (MHz)   Vk (mV)
================  ==========  ==========  ==========  =========
typical           6.69        24.40       90.58       77.3
ss_cold           5.58        23.46       79.46       69.6
ff_hot_low        10.97       28.94       99.79       103.1
ss_passives_fast  6.28        26.04       86.27       70.3
ff_passives_slow  9.38        25.08       95.83       101.7
================  ==========  ==========  ==========  =========

The ceiling stays under 125 MHz and the clock stops below the clamp at
every crossing.

2.5 Supervisor
~~~~~~~~~~~~~~

The table gives the output less the input at which the flag rises and
falls, with 1.0 V input (sup_threshold.sp). The flag stays under 17 mV
while the output is held at 0 V at every crossing.

================  ===========  ============
Crossing          Rising (V)   Falling (V)
================  ===========  ============
typical           1.081        0.884
ss_cold           1.135        0.942
ff_hot_low        0.978        0.776
ss_passives_fast  1.107        0.923
ff_passives_slow  1.028        0.811
================  ===========  ============

2.6 Power core
~~~~~~~~~~~~~~

The table gives the largest net current into 3.0 V over the clock sweep
(core.sp) against the 1.0 mA that the core must deliver.

================  ===========  ==========
Crossing          Peak (mA)    Result
================  ===========  ==========
typical           2.506        met
ss_cold           0.982        missed
ff_hot_low        1.162        met
ss_passives_fast  1.045        met
ff_passives_slow  3.092        met
================  ===========  ==========

The core misses at ss_cold for the reason that it misses at the slow_cold
corner (Design failures 4.18), and is listed in signoff/pending. Fast transistors
at 1.0 V leave only 16 % of margin.

2.7 Start-up
~~~~~~~~~~~~

The start-up bench (``benches/startup.py``) runs on the extracted core with
the controller on its schematic, at 0.5 mA, with the supply and en rising
together in 100 ns. Its rows startup, startup_hold_low and startup_hold_high
are judged at each crossing with the specification's limits. The crossings
are those of tt, ss and ff transistors at 1.0 and 1.3 V and 0 and 85 C that
the sign-off corners leave out, with typical passives, and ff_hot_low.

The table gives the mean output over the second microsecond after the
output first enters the band, and the lowest and highest output from 5 to
15 us after that entry, from ``make startup-crossings`` on the amplifier
of Design failures 2.22 (commit ded4332). The runs at tt_high_hot,
tt_low_hot and ff_hot_low ran before the rerun's shunt became 1e11 Ohm
(Design failures 1.9) and were not rerun; the others ran with it. The
later commits change only the line-step bench.

================  ========  =========  =========  ==========================
Crossing          Start-up  Lowest     Highest    Result
================  ========  =========  =========  ==========================
tt_low_cold       1.7857 V                        no start-up in 30 us
tt_low_hot        2.0289 V                        no start-up in 30 us
tt_high_cold      3.0443 V  2.9612 V   2.9992 V   met
tt_high_hot       3.0588 V  2.9506 V   2.9898 V   met
ss_low_hot        0.8175 V                        no start-up
ss_high_cold      3.0472 V  2.9644 V   3.0023 V   met
ss_high_hot       3.0601 V  2.9565 V   2.9958 V   met
ff_low_cold                                       run and rerun stop
ff_high_cold                                      run and rerun stop
ff_hot_low        3.0097 V  2.9307 V   2.9885 V   met
================  ========  =========  =========  ==========================

At 1.0 V input the output does not enter the band within the bench's
30 us at tt, 0 C (1.81 V at its peak, the flag never rises), tt, 85 C (the
flag rises at 29.9 us, 2.06 V at its peak) or ss, 85 C (0.84 V at 12 us,
ended by the bench's projection). This is the slow climb before the flag
of Design failures 4.19, where vctrl is held at vref until the flag
rises, and at
tt, 85 C the former amplifier gave the same (2.0308 V, hand-run deck of the
bench). At ff, 1.0 V, 0 C the bench's run and its rerun stopped in ngspice
with 'timestep too small' at 25.7 and 27.3 us, before the output entered
the band; the flag had risen at 25.4 us, and the output was at 2.45 V when
the rerun stopped. At ff, 1.3 V, 0 C the bench's run and its rerun
stopped in ngspice with 'timestep too small' at 13.5 and 17.6 us, after the entry at 12.8 us,
so the row has no hold figures there; a hand-run deck of the bench with
the same amplifier and the rerun's former 1e12 Ohm shunt ran
through with 2.9590 to 2.9971 V. The cause of the stops is not analysed.
All are listed in signoff/pending.

Before the repair of Design failures 2.22, a hand-run deck of the bench
at ff, 1.3 V, 0 C gave 3.0348 to 3.0924 V from 5 to 15 us after the entry,
over the 3.09 V limit, and the bench itself at tt, 1.3 V, 0 C stopped in
ngspice near the entry, in its run and its rerun, with no figure.
