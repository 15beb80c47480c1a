.. ==============================================================================
.. failures.rst  design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure below was met in simulation while the first cut was built. The
cause and the fix are given, or the failure is marked open. Open failures
also stand in ``signoff/pending`` where a row of the specification sees them.

1 Sequencer
-----------

1.1 Phases stayed low in co-simulation
   The d_cosim model fills a vector port from its leftmost bit, so clk and en
   were swapped and the synchroniser was cleared on every clock low. Fixed by
   declaring the wrapper's vectors with ascending ranges
   (``rtl/huia_sequencer_cosim.sv``).

1.2 Operating point failed with an unreset sequencer
   A settled start with en high leaves the sequencer's registers unknown at
   the operating point, and the bridges drove the phase buffers to mid-rail,
   so no operating point was found. The settled benches now hold en low for
   the first 2 ns, which resets the sequencer before the operating point.
   The preset switches then tie vref to vctrl, so vref is given its initial
   value as well. Without it, vref was pulled to 0.554 V, and the boost fired
   one full step down as soon as en rose.

1.3 Two runs in one deck broke the co-simulation
   ``reset`` after ``alterparam`` left d_cosim with no ports ("mismatched
   XSPICE/co-simulator input counts: 2/0"). The load-step and line-step
   benches became command benches that run their settled and step decks one
   after the other (``benches/step.py``).

1.4 Transient stopped with a timestep too small
   Whole-converter runs stopped at times that moved with any change of the
   bridges or options. Two causes were found. The first was the clock
   converter's NOR latch, which regenerated within one step until Newton
   carried its nodes to kilovolts and a PSP device returned NaN (review item
   RV9). The converter has no positive feedback now. The second remained
   after that: the load step's step run at typical stopped at 9.95274 us
   with a 2.5e-21 s step, about 4 ns after a clk edge, with every saved
   analog node still, so the stop sat on a d_cosim output event and not in
   a device. The same deck ran through with a 1.9 ns maximum step, and with
   a 3.1 ns d_cosim delay. A run that stops is therefore rerun once with a
   1.9 ns maximum step, both logs are kept, and a stop in the rerun fails
   the bench. The comparison of that setting against the tight reference
   (reltol 1e-4) at each corner has not been run.

1.5 Settling measured on too short a record at 0.1 mA
   A packet at 0.1 mA lasts about 2 us, so a 1 us window before the load
   step or at the end of a 3 us line-step record held no whole packet. The
   load step now comes at 3 us, and the line step's settled run lasts 8 us
   with a 6 us window.

2 Error amplifier, bias and supervisor
--------------------------------------

2.1 Gain only 43 dB
   The sg13_lv NMOS gives a gm/gds of 20 to 48 even at long lengths, and the
   mirror sat near triode. Fixed with a wide, long NMOS cascode (12/6 um) and
   mirror (8/8 um) and a retuned cascode bias, giving about 61 dB at typical.

2.2 Boost window comparator never switched
   An sg13_lv NMOS sink moves by more than the comparator's 12 % ratio margin
   across its output swing. Fixed by making its diodes and sinks sg13_hv,
   which switch at 3.7 to 3.9 mV of error at vfb.

2.3 Boost current twice its design value
   The switch edges kicked the shared PMOS bias gate. Fixed by giving the
   boost drivers their own 1 uA references with reservoir capacitors (22 to
   31 uA at typical).

2.4 Flag rose to 0.55 V during the vdd ramp at ff, 85 C
   The output inverter won the race against the weak pull-up on the
   comparison node. Fixed with 0.2 pF from that node to vdd. The flag now
   stays below 0.02 V.

2.5 Gain at ff, 85 C is 55.7 dB (open)
   Off-state leakage of the boost and clamp switches loads the 70 MOhm output
   node. Longer and stacked switches reached 55.7 dB against the 60 dB target.

2.6 Boost current follows the bias unit (open)
   It is 15 to 18 uA at ss, 0 C, 1.0 V and 45 to 51 uA at ff, 85 C, 1.3 V,
   against 20 to 40 uA. The step per boost event is set by ratios and holds.
   A boost reference that does not follow the bias unit is needed.

2.7 Top clamp is slow (open)
   When a boost fires near the top, vctrl overshoots to 0.79 V (vdd 1.0 V)
   and 0.89 V (vdd 1.2 V) for about 1 us, because the clamp's 0.1 uA tail
   slews its gate slowly.

2.8 Loop ran into the pump's fold-back after the load step
   With the top clamp at 0.75 V (about 90 MHz at typical), the boost and the
   proportional path drove vctrl to 0.69 V (about 55 MHz) after the 0.1 to
   1 mA step, where the pump delivers less than at 40 MHz, and the output
   stayed 80 mV low. The top clamp was lowered to about 0.64 V (about
   42 MHz at typical). The clamp does not yet track the VCO over corners
   (3.1).

2.9 Raise step at the preset release wound Cz past the clamp
   When the flag rose, the armed boost fired a full step from vref that the
   clamp neither stopped nor held. The boost and its timer are now held
   reset for 0.2 to 0.6 us after the flag rises, an en-low preset leaves
   them armed, and a boost stops when Cz nears a clamp tap (5.1).

2.10 A fast clamp blocked every boost toward it
   With the boost blocked whenever the vctrl clamp held, the linear path
   alone pinned vctrl on a fast clamp within about 100 ns, before the boost
   fired. Comparators now watch Cz against the clamp taps instead, and trip
   about 40 mV early to cover their own delay.

2.11 Clamp taps and boost reference spread over the corners
   Taps fed from the bias unit alone spread 1.8 times over the corners
   against about 1.3 times for n Vt, and a boost reference on rhigh would
   spread about 2 times. Half of the tap current now comes from vref over
   rppd, and the boost runs from a vref over rppd reference (about 20 %
   spread).

2.12 Boost timer spent during the start-up climb
   The timer charged whenever the error lay outside the band, also while the
   raise boost was blocked because Cz sat near the top tap. By the time the
   output passed 3.0 V the timer had run out, no lower boost was left, and
   the typical start-up stood at 3.118 V 2 us after entering the band. The
   timer now charges only on a side whose tap is free and only while armed,
   and the hold-off after the flag lasts until no raise is asked for, so
   the boost comes live with a full timer as the output reaches the band.

2.13 Boost step mismatched to the corners (open at fast_hot)
   The step of 0.27 V on Cz at typical overshot the 0.1 to 1 mA step by a
   factor of 1.4 in clock, the output rose to 3.06 V, and settling took
   5.45 us. A smaller timer capacitor (27 um square) gives about 0.19 V and
   2.28 us at typical. At fast_hot the same step moves the clock only four
   times against the ten needed, and the output was still at 2.92 V at the
   end of the record, because the timer re-arms only inside the band. A
   timer that bleeds all the time, which leaves a trickle of boost while the
   error outlasts the step, was tried and hunted at typical (the raise
   trickle carried Cz 60 mV past its target and the lower step then
   undershot), so it was taken out again. A step that follows Vk over the
   corners is the next attempt.

3 VCO and converter
-------------------

3.1 Frequency against vctrl moved about 250 times across corners
   At vctrl = 0.3 V the clock was 0.066 MHz at ss, 0 C and 16.4 MHz at ff,
   85 C, because vctrl was referenced to gnd through a weak-inversion gate,
   so threshold and kT/q shifts landed in the exponent. The V-to-I is now
   referenced to a replica on vref that carries a bias current, and the
   clock at vctrl = vref is 24.4, 21.3 and 30.8 MHz (typical, slow_cold,
   fast_hot) on the block bench.

3.2 Frequency followed vdd by 13 to 19 %
   A 1 um sink in weak inversion moves by about 8 % per 100 mV of drain
   voltage. Fixed by stacking two devices in each sink and in the input
   device, which leaves 3 to 5 % from 1.0 to 1.3 V.

3.3 Frequency went as 1/vdd with current-source loads
   The swing ran rail to rail. Fixed with a diode beside a copying source in
   each load, so the swing is one diode drop below vdd.

3.4 Converter stalled at 0.6 to 0.9 V
   The first converter was driven straight off the VCO swing through PMOS
   devices, whose current density at a 0.3 V swing is too low. Replaced by a
   biased NMOS pair.

3.5 Converter output could not fall below vdd - 0.6 V
   A plain NMOS pair with a mirror load stayed above the inverter threshold
   at 1.0 V. Fixed with PMOS mirrors into two outputs that reach both rails.

3.6 Supply current averages inflated by ringing
   The trapezoidal integrator rang on supply currents at clock edges, giving
   16.3 uA where 7.7 uA flows at 25 MHz. Every transient bench uses gear.

3.7 Timestep too small at the converter's bias node
   The 1.5 uA sinks kick the bias gate at every edge. Fixed with a 54 fF MIM
   bypass on the bias line.

3.8 Replica held in triode by its own loop
   In the replica-referenced VCO the replica's drain was first the loop node,
   one gate drop above the common source, so the replica ran in triode and
   Vk came out near 220 mV. Fixed by draining the replica into a PMOS diode
   like the input device's and comparing a mirrored copy with the unit.

3.9 Clamp frequencies followed the bias unit
   Current clamps made from the rppd unit spread 2.3 times between
   slow_cold and fast_hot (ceiling 62.7 and 144.7 MHz), because the unit
   is n Vt ln 8 over an rppd resistor. A Vgs over rppd branch fed from the
   unit now supplies ib_vco and most of ib_clamp. It falls where the unit
   rises, and the ceiling spreads 1.5 times (73.7 to 112.2 MHz).

3.10 Bias start-up branch left on at ss, 0 C, 1.3 V
   XS2 (1/1 um) could not hold su low against XS1, so XS3 fed 0.15 uA into
   the core and the unit rose 40 % from 1.0 to 1.3 V at that crossing. A
   stronger XS2 (8/0.5 um) and a 40 um XS1 hold su below 3 mV.

3.11 Ring swing collapsed at the fast_hot floor
   With 2.4 um PMOS loads the diode drop at about 17 nA of ring current at
   ff, 85 C was under 50 mV, so the converter ran linear and the duty cycle
   fell to 40 %. Loads of 0.8 um keep about 0.1 V of swing.

3.12 Clock floor near 2 to 3 MHz at ff, 85 C
   The diode loads drop under 0.1 V at nA currents, so the swing falls with
   the current and the frequency stays flat, and below about 4 nA the ring
   dies on a collapsed swing. The pump then delivered more than 0.1 mA at
   the bottom clamp. The ring now has no running floor: a sink from
   ib_clamp, less four times a copy of the ring current, holds p1 low below
   a set current, so the ring halts in a full-swing state with clk low and
   restarts with a full edge. Light loads at fast_hot are regulated in
   bursts.

3.13 A fixed stop sink skewed the duty cycle
   A constant 5 nA sink on p1 slowed its rise at every current, and the
   duty cycle reached 32 % at fast_hot over the last octave above the stop.
   Subtracting four times the ring reference current makes the sink zero
   just above the stop (twice was not enough at typical).

3.14 A capacitor corner in the bias broke its own benches
   The first compensation capacitor of the Vgs over R branch was a
   cap_cmim, and the bias benches that load no capacitor corner stopped
   with an unknown subcircuit. It is a PMOS gate capacitor to vdd.

4 Power core
-----------

4.1 Start-up stalled at vout 1.1 to 1.8 V
   With vhi at vin before the flag, S5 and S6 could not open with their
   sources near 2 vin. S6 shorted C2 through S5 in T4, and S5 drained v1
   through S7 in T2. Fixed by topping vhi up from x1t in every B state
   (MC1, MC2, MA diode from vin, MB with its well on vhi) and by driving S6
   from C2 itself.

4.2 Level shifter failed at vdd = 1.0 V
   The thick-oxide pull-downs lost to the latch at vhi = 3 V (10 to 18 ns,
   no switching at 3.3 V), which made the B-to-A dead time 12 ns. Fixed with
   12 um pull-downs and a 0.5 um latch. Every driver now opens its switch
   from the shifter's fast falling edge.

4.3 High-side paths 0.6 to 0.7 ns slower than the low side
   Fixed with a long-channel (1 um) stage in each low-side driver, matching
   within 0.2 ns at vhi = 3 V. Below vhi of about 2.5 V the paths can't be
   matched, so the non-overlap generator waits for S3's gate before it
   releases A.

4.4 S6's C2-domain pull-up reached 3.31 V gate-source
   Holding its gate at vin instead left S6 on through T3 and cost 20 % of the
   pump current. The pull-up's driver now bottoms out at x2b, and the
   pull-down is cascoded from vin.

4.5 Gate charge over budget (open)
   4.8 pC per clk period from vout and 2.6 pC from vdd, against 4 and 2 pC,
   at a weighted switch resistance of 299 Ohm. With S6 thick oxide both
   budgets can't be met. Cutting the charge to 4 pC raises the resistance to
   about 0.43 kOhm and costs current at 1.0 V.

4.6 Pump short of current at vin = 1.0 V (open)
   At 1.0 V and 3.0 V out, the net pump current peaks at about 0.57 mA near
   40 MHz, against 1 mA. Start-up at 25 MHz and 0.5 mA reached only 2.53 V
   after 24 us. The headroom is 1 V, less the C2 bottom plate on x2t, the C1
   bottom plate and gate charge that grows with fclk. This needs larger or
   lower-parasitic flying capacitors or another phase scheme.

4.7 Operating point of the whole converter failed
   With every switch open, the flying-capacitor nodes, vhi and the MC1/MC2
   midpoint were held only by leakage. Fixed with 10 MOhm rhigh leakers on
   those nodes (under 1 uA in operation, core pump current within 0.7 %).

4.8 S2 and S6 gates slow at ss, 0 C
   Their thick-oxide pull-downs had 1.0 V of drive, so the gates took 10 to
   15 ns to fall. Driving S2's pull-down from vhi through a level shifter of
   its own, and S6's pull-down from the vhi-domain c6p with its cascode gate
   on vhi, brings both gates down in about 1 ns (5.2).

4.9 S3 replica interlock held A for 12 ns
   A thick-oxide sink driven from 1.0 V slewed the replica's 2 V node, and
   a 10 MOhm leaker loaded it. The sink is now gated from vhi and the
   leaker is 1 MOhm, and a ratioed read-out with a thin-oxide pull-up removes
   a further 2 ns (5.2).

4.10 Switch wells pulled below both terminals (open)
   With well selectors on S3, S6 and S8, gate-to-well coupling pulled S3's
   well 0.5 V below both terminals as S3 closed, because both selector
   devices are off then. A gate-driven well tie on each switch helps, but
   0.43 to 0.69 V of forward bias remains against 0.3 V.

4.11 S8's gate rose with x2t (open)
   The diode bias of S8's gate, a two-PMOS stack under vout, is too weak
   against the coupling through S8's gate, so x2t reached 4.05 V at
   fast_hot in one variant. Closing S5 about 1 ns after the bias, or biasing
   the gate one step earlier, is the next step.

4.12 Gating C and D with B's delayed copy
   It stopped v1 from dumping into C2 but cost 15 % of the slow_cold pump
   current, so it was taken out again.

5 Integration
-------------

5.1 Repaired controller blocks not landed
   The replica-referenced VCO with current clamps (RV1), the latch-free
   clock converter (RV9) and the amplifier with its release hold-off and
   vref-referenced clamps (RV5) were put together with the first-cut core
   and run by ``signoff sim`` at typical. The start-up run went through to
   12 us, where it stood at 2.462 V and still rising, the regulation run
   gave 2.982 V and the efficiency run 39.7 %, but the load step's step run
   stopped at 9.95 us with a timestep too small, so function_typical had no
   figure. The set was therefore taken back out of the design before
   landing, and stays in the history as one commit with its revert. The
   typical start-up needs the longer record of RV6, and the step stop needs
   the diagnosis of 1.4 repeated on the new converter.

5.2 Core repairs not landed
   The core with fast local-domain drivers, the S8 gate bias, well selectors,
   the S3 replica interlock and the 0.7 % bottom-plate estimate delivers,
   from the core deck ``benches/core.sp`` run by hand, a net 2.12 mA
   (typical), 0.71 mA (slow_cold) and 2.89 mA (fast_hot) at best into
   3.0 V, against 0.41 mA at slow_cold before. Slow_cold still misses
   1.0 mA, because the gate charge from vout is 5.7 to 6.2 pC per clk
   period against 4 pC and the B-to-A dead time is 3.3 ns there. It was not
   run in the whole loop, so it did not land.
