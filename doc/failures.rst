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
   the bench. Against the tight reference (reltol 1e-4, the same
   2 ns step), the load step at typical and fast_hot differs by at most
   0.16 mV (the ripple at fast_hot), 0.1 mV in droop and 7 ns in settling.
   The tight slow_cold run did not finish within the bench's 25 minutes on
   a loaded machine, so that corner is not compared.

1.5 Settling measured on too short a record at 0.1 mA
   A packet at 0.1 mA lasts about 2 us, so a 1 us window before the load
   step or at the end of a 3 us line-step record held no whole packet. The
   load step now comes at 3 us, and the line step's settled run lasts 8 us
   with a 6 us window.

1.6 Whole-loop runs without the sequencer
   In a fresh work tree the sequencer image had not been built, and d_cosim
   only warned that it could not open it. The runs went on with the phases
   stuck and stopped with a timestep too small, which looked like a fault
   of the circuit under test. The benches now refuse to start without the
   image and fail a run whose log holds either of d_cosim's warnings.

1.7 Settled line-step run still moving at 0 C
   The line step runs at 0 and 85 C at every corner, from start tables
   made at each corner's own temperature. At fast_hot and 0 C the table
   start lay about 50 mV of vctrl below the settled point, so a raise and
   a lowering boost step took up the settled run's 12 us, and the drift
   test ended it with 83 mV of output error still to come (boost design of
   2.20). The former amplifier made the same two steps in that run and
   passed because its second step came about 5 us before the end. The
   settled run now runs once more from the Cz that its first pass ended
   at, with the same length and drift test, and keeps both records.

   With the amplifier of 2.22 the first pass at fast_hot and 0 C ended
   inside its lowering step, and the mean of Cz over its last 0.2 us
   (0.5222 V) was a level that the step had already left: the second pass
   was still moving at its end with 30.1 mV of output error to come
   (clean-clone run of .ci/run). A first pass run on to 14 us took in the
   whole step, and its second pass from 0.3647 V stopped at its first time
   point in its run and its rerun (one-corner linestep run). The second
   pass now starts from Cz over the last 10 ns of the first; from 0.4719 V
   it held still at once (one-corner linestep run), and hand-run second
   passes from 0.4685, 0.48 and 0.51 V did the same.

1.8 Settled start lost its initial output
   With the amplifier of 2.21, the fast_hot efficiency run found no
   operating point by Newton, gmin or source stepping, and ngspice's
   transient operating point came back with the output at 0.0001 V instead
   of its initial 3.0 V. The run then followed a start-up and printed
   12.84 % efficiency (clean-clone run of .ci/run). Each settled deck now
   prints the output at its first time point, and one more than 0.1 V from
   its initial condition counts as a stop, so the rerun of 1.4 takes over:
   53.46 % in the next clean-clone run, from the rerun.

1.9 Settled decks at slow_cold stopped at their first time point
   After the change of 2.22 the slow_cold line step's step run stopped at
   its first time point in its run and in its rerun (clean-clone run of
   .ci/run). In a hand-run copy with ngspice's debug output, Newton
   carried the operating point to NaN, and gmin stepping, source stepping
   and the transient operating point all failed. Which
   slow_cold settled decks stopped moved with any small change of the
   amplifier (a resistor split moved by 1 um, a switch 0.02 um longer).
   With the rerun's shunt from every node to ground at 1e11 Ohm in place
   of 1e12 Ohm, all eight decks that had stopped in their first setting
   passed their first time point, against two of the eight with 1e12 Ohm,
   at a 1.9 or 1.7 ns maximum step (hand-run decks of the regulation,
   efficiency and line-step benches, first 30 ns). The rerun now uses
   1e11 Ohm.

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

2.14 Boost window off the operating point under mismatch
   The window compared filtered vfb with vref through devices of its own,
   so under mismatch its centre sat several mV from the amplifier's zero.
   In six of ten samples one step fired, the timer never re-armed, and the
   rest was left to the integrator. The window now reads the drop across
   Rz, which is the amplifier's own output current, with both ends filtered
   alike.

2.15 Boost step fell at fast_hot
   The timer threshold was an NMOS gate-source voltage, which falls at
   ff, 85 C, so the step was 0.14 V where a decade of clock needs 0.23 V.
   The threshold is now a blend of the bias unit and vgate on rppd, with
   20 % hysteresis, and the down step is 2.2 to 2.6 e-folds of the VCO's
   slope at every corner. This closes 2.13 at fast_hot.

2.16 Hold-off raced the window at release
   The preset leaves no drop across Rz, so the window showed the band for
   about 0.1 us after the flag, the hold-off ended, and a raise step fired
   at every corner. The hold-off now waits for a first raise.

2.17 A trim current outside an inner window
   An extra 0.25 uA into Cz outside an inner window of about 10 mV kept
   pushing Cz up during the typical recovery, so settling read 7 us, and
   under mismatch the inner window's offset held a static error. It was
   taken out again.

2.18 Mismatch residual inside the band
   Where mismatch puts the operating point inside the band, only the
   integrator acts (Rz Cz about 22.5 us), and three of ten samples still
   had 10 to 16 mV to come after 7 us. With the repair of 2.21 all ten
   samples give a figure (2.9625 to 3.0302 V in the clean-clone run), but
   its added devices change every sample's draws, so these are not the
   samples that missed, and the cause is not removed.

2.19 Start-up release at fast_hot (open)
   The window is bypassed until the first step after the flag has ended,
   but at fast_hot the drop across Rz crosses the band only about 0.6 us
   after the output passes 3.0 V, and the start-up reads 3.098 V.

2.20 Boost late and spent around a 1 to 0.1 mA step (open for the recovery)
   From the settled 1 mA state a 1 to 0.1 mA step left the output 43.0 mV
   (typical) and 46.5 mV (fast_hot) above its settled 0.1 mA level 5 us
   later, and a 0.1 to 1 mA step 5 us after the fall had not settled 5.5 us
   later (loadpulse bench, one corner each). The window read the drop
   across Rz through 1 us filters, so the lowering step came 1.3 us after
   the fall, and the single timer, spent by that step, re-armed only inside
   the band, so the next rise got the linear path alone.

   Repair: each direction has its own timer, bled whenever its side of the
   window is off; the filters are 0.15 us; the lowering step is 1.2 times
   the raising one; the bottom tap is raised so that a lowering step ends
   near the ring's restart at fast_hot; and each side turns on at a wider
   ratio than it turns off (raise 39/8, lower 31/8, both off at 19/8).
   In the clean-clone run the step 5 us after the fall settles in 2.234 us
   (typical) and 2.253 us (fast_hot), with 187.4 and 214.6 mV of droop,
   but the output is still 42.8 and 42.5 mV above the 0.1 mA level when
   the load rises: the lowering step comes about 1 us after the fall, when
   the output is already about 75 mV above (hand-run deck at typical). In
   the same run the fast_hot start-up lands inside the band (3.0603 V) and
   nine of ten mismatch samples give a figure.

   Attempts on the recovery, each a hand-run pulse deck with the fall at
   4 or 5 us unless a bench is named (peaks and times against the settled
   0.1 mA level, read from the output itself):

   - Filters cut to 0.24 us with a timer per direction: the lowering step
     came 1.0 us after the fall and the output was 36.2 mV above the level
     at 5 us (typical). The second step was met.
   - No filters, and the comparator tail doubled or quadrupled: the step
     came 0.6 us after the fall and the output was still 36.2 mV above,
     because the ring kept running at about 1 MHz on the proportional path
     and the output fell at only 6 to 9 mV/us. The first edge of a settled
     start fired a step, and at 0.1 mA the ripple started steps both ways.
   - A lowering step 1.45 times the raising one met the recovery at typical
     (3.72 us) but left Cz so low that the next 0.1 to 1 mA step sat 42 mV
     short.
   - The repaired design with the lowering side turning on at 19/8: the
     recovery was met at fast_hot (3.546 us), but one of ten mismatch
     samples hunted at 0.5 mA, the two boosts taking turns every 2 us.
   - The clamp on vctrl split from the tap that ends the lowering step and
     set 50 mV lower: the ring stopped after one more edge, but the peak
     was 84 mV and the output still 44 mV above at 5 us (typical).
   - An overvoltage stop: a comparator of vfb against vref at 6/5 of a
     weak-inversion pair current (about 33 mV at vout) pulled vctrl onto a
     floor clamp 0.1 V below that tap and halted the ring. The peak fell to
     60 mV (typical) and 68 mV (fast_hot), and the output stayed within
     30 mV from 4.3 and 3.6 us after the fall; one late edge at typical set
     the first. In the regulation bench four of the nine mismatch samples
     that finished gave no figure at 0.5 mA (two hunting, one still
     moving, one stopped in ngspice; the run was ended before the tenth):
     the amplifier's own offsets, which spread the landed design's samples
     over 2.9543 to 3.0176 V, put the threshold near the operating point,
     and each stop set off a lowering step through the window. At 13/10 and 7/5 (about 47 and
     60 mV) the peaks were 78 mV (typical) and 92 mV (fast_hot) at either
     ratio, and fast_hot was 43 mV above at 5 us; these were not run with
     mismatch.
   - The stop reading the amplifier's own current, across 250 kOhm in
     series with its output, on at 16/8 and off at 12/8: 4.3 us at
     typical, but at fast_hot a lowering step fired at the start of the
     pulse run, which was then not settled at the fall, the settled 0.1 mA
     level read 2.9819 V against 3.0004 V, and three of ten mismatch
     samples gave no figure (loadpulse and regulation benches; causes not
     analysed). With 500 kOhm and the window
     reading the same resistor, the amplifier's output stage left
     saturation with vctrl on the floor and the stop chattered.

   From a peak of 55 to 85 mV, which the pump builds in the 0.5 to 1 us
   before any detector at a 30 mV threshold can stop the ring, the output
   falls at no more than Iload/Cout (13 mV/us), and one late edge adds
   about 20 mV. A stop fast enough for 5 us has to be referenced to the
   loop's operating point and kept from setting off the lowering step by
   its own pull on vctrl; none of the designs above did both, so the row
   stays open.

2.21 Boost steps took turns after start-up
   With the supply and en rising together in 100 ns, at fast_hot and
   0.5 mA, the raise and lowering steps took turns every 5.2 us after the
   start-up, and from 5 to 15 us after the output first entered the band
   it swung over 2.8877 to 3.0810 V (startup bench, one corner). Every
   step ran full. The first lowering step after the climb took Cz from the
   top tap to the bottom tap, where the proportional path held vctrl below
   the ring's restart, so the output fell for about 4 us until the raise
   fired near 2.9 V. That full raise took Cz past the 0.5 mA operating
   point, the output climbed to about 3.08 V, and the lowering step fired
   again. Each timer bled back within 3 us while its side was off, so both
   were armed again before the next turn. At typical the steps also took
   turns, inside 3.0056 to 3.0398 V. The start-up bench ended 2 us after
   the entry, and the other benches start settled with the boost idle, so
   none of them followed the output after a pair of steps.

   Repair: each step also charges the opposite timer at its own rate, so a
   step soon after an opposite one is cut to what that timer has bled back,
   and the lowering timer rests at 0.45 of its threshold while the boost
   is not armed, so the first lowering step after a release is at most
   0.55 of a step. The start-up bench now runs to 15 us after the entry
   and prints the lowest and highest output from 5 to 15 us. In the
   clean-clone run the output stays within 2.9785 to 3.0759 V at typical and
   2.9332 to 2.9769 V at fast_hot over that window. With the rest level at half the
   threshold (hand-run start-up decks): fast_hot 2.9399 to 2.9814 V (one
   half lowering step, then at rest); typical 2.9468 to 3.0829 V (half
   lowering step, full raise, a lowering step cut to 0.14 us, then at
   rest).

   The settled runs at slow_cold often stop at their first time point in
   ngspice, and their rerun (1.4) then runs through. The new devices moved
   which decks did so. With the rest level at half the threshold through a
   0.13 um switch, the line step at 0 C stopped in its run and its rerun
   (linestep bench, one corner). With a 0.5 um switch the regulation run
   did the same (clean-clone run of .ci/run). With the rest level at 0.45
   of the threshold and the 0.13 um switch, each slow_cold settled deck of
   the regulation, efficiency and line-step benches passed its first time
   point in its run or its rerun (hand-run decks of those benches, ended
   after 240 s), and that design was taken: the first lowering step after
   a release is at most 0.55 of a step. The rest level was later raised
   to 0.6 (2.22).

   Attempts, each a hand-run start-up deck at fast_hot and 0.5 mA:

   - The cross-charge alone: the turns stopped after one cut lowering
     step, but the first full lowering step still let the output fall to
     2.8976 V before the raise fired (typical 2.9999 to 3.0314 V).
   - The cross-charge at half the rate: the steps still took turns (2.8881
     to 3.0779 V).
   - Each timer bled only while both sides are off, as the former single
     timer did: the steps still took turns (2.8881 to 3.0793 V), because
     the error crossed the band in every turn.
   - The cross-charge with the lowering step as long as the raising one:
     2.9094 V at the lowest.
   - The repair with a slow bleed also while a side is on, so that steps
     repeat while the error stays outside the band: 2.9268 to 2.9732 V,
     lower than the repair.

   At 0.1 mA (not a row of the specification) the fast_hot start-up is
   above the band for a few microseconds after the entry with the repair
   and without it (3.1235 and 3.1174 V over the second microsecond after
   the entry); both then come into the band (2.9897 to 3.0759 V and
   2.9397 to 3.0697 V over 5 to 15 us).

2.22 Full raise step past 3.09 V at 1.3 V input and 0 C
   With the supply at 1.3 V and 0 C, start-up at 0.5 mA ended with one
   lowering step of 0.55 (the rest level of 2.21) that took the output 55
   to 70 mV low, to 2.944 V at tt and ff. A full raise step followed, and at
   1.3 V input a full step lifts the output by about 145 mV, so it rose
   past the band before the lowering side came on: 3.0924 V at ff, 1.3 V,
   0 C from 5 to 15 us after the entry (hand-run deck of the start-up
   bench). The raise's cross-charge had spent the lowering timer, which
   then stayed spent while the output stayed high, and only the integrator
   brought the output down. The start-up bench ran only at the three
   sign-off corners, where the rows held.

   Repair: the lowering timer rests at 0.6 of its threshold while the boost
   is not armed, so the first lowering step after a release is at most 0.4
   of a step. The climb ends with Cz 0.1 to 0.15 V above the 0.5 mA
   operating point, which that step takes up; the output lands inside the
   band and no raise follows. The start-up bench also runs at the crossings
   of Crossing runs 2.7.

   Attempts, each a hand-run copy of the start-up bench's deck with more
   nodes saved (most with the rerun's 1.9 ns step and a 1e12 Ohm shunt),
   figures from 5 to 15 us after the entry:

   - The cross-charge stopped at 0.6 of the opposite timer's threshold by a
     comparator on each timer, so that an opposite step keeps at least 0.4:
     the lowering step came only after the peak, because the lowering side
     turns on about 30 mV above the band's centre and the pump keeps
     climbing for about 1 us after a raise. tt, 1.3 V, 0 C 3.0970 V (that
     record stopped 1.3 us before its end, after the peak); ff,
     1.3 V, 0 C 3.0957 V; ss, 1.3 V, 0 C 3.0953 V; typical 2.9476 to
     3.0794 V.
   - No cross-charge from a raise step onto the lowering timer: the steps
     took turns again, 2.9181 to 3.0930 V at tt, 1.3 V, 0 C, and 2.9125 V
     at the lowest at typical.
   - The rest level at 0.6 (taken): tt, 1.3 V, 0 C 2.9609 to 2.9991 V;
     ff, 1.3 V, 0 C 2.9590 to 2.9971 V; ss, 1.3 V, 0 C 2.9642 to
     3.0021 V; typical 2.9511 to 2.9877 V; fast_hot 2.9533 to 2.9932 V.
     The bench's own figures at the crossings are in Crossing runs 2.7,
     and at the sign-off corners in the README.
   - The rest level at 0.65: 2.9664 to 3.0027 V at tt, 1.3 V, 0 C; not run
     at the other points.

   Numerics: at tt, 1.3 V, 0 C the former design's bench run and its rerun
   both stopped in ngspice with 'timestep too small' near the entry (14.9
   and 14.6 us), and so did two of the hand-run decks of the attempts. With
   the repair the bench runs through there, but at ff, 1.3 V, 0 C its run
   and its rerun stopped at 13.5 and 17.6 us, after the entry at 12.8 us,
   so that crossing has no bench figure (signoff/pending). The cause was
   not analysed.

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

3.15 VCO ceiling past the extracted core's current peak
   On the extracted core the net current into 3.0 V peaks at 60 to 65 MHz
   at slow_cold and near 80 MHz at typical and fast_hot (huia_core
   configuration), and falls beyond: 0.804 mA at 80 MHz at slow_cold against
   0.889 mA at 60 MHz. The ceiling of 73.7, 90.6 and 112.2 MHz (slow_cold,
   typical, fast_hot) sat past the peak at every corner, where more clock
   gives less current. XMK2 now carries 2.4 times ib_clamp in place of 2.8
   times, and vco_corners.sp gives 62.0, 77.2 and 97.9 MHz. At fast_hot the
   ceiling still sits past the peak, where the core delivers about 3 % less
   than at 80 MHz (interpolated); a lower ceiling would cut the slow_cold
   current. The fast_hot start-up ended at 3.1032 V with the new ceiling
   and 3.1033 V with the old, so the ceiling is not the cause of that
   overshoot.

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

4.10 Switch wells pulled below both terminals (open at S8)
   With well selectors on S3, S6 and S8, gate-to-well coupling pulled S3's
   well 0.5 V below both terminals as S3 closed, because both selector
   devices are off then. A gate-driven well tie on each switch, and S6's
   tie gated from g8, bring the largest forward bias to 0.10, 0.29 and
   0.24 V (S3, S6, S8) at slow_cold and 0.17, 0.26 and 0.34 V at fast_hot
   on the core bench. S8 stays above 0.3 V at fast_hot (0.38 V at a 2 MHz
   clock).

4.11 S8's gate rose with x2t
   The diode bias of S8's gate, a two-PMOS stack under vout, was too weak
   against the coupling through S8's gate, so x2t reached 4.02 to 4.05 V at
   fast_hot. A hard pull-down of S8's gate (XN8), driven from the input of
   S5's last stage so that it starts as S5 closes, holds x2t at 3.39 and
   3.40 V (slow_cold, fast_hot). A pull timed from x2b came too late,
   because x2t follows x2b within a fraction of a nanosecond while S8 is
   off.

4.12 Gating C and D with B's delayed copy
   It stopped v1 from dumping into C2 but cost 15 % of the slow_cold pump
   current, so it was taken out again.

4.13 Gate charge from vout ate half the slow_cold output
   S3, S5, S7 and S8 gates swung to vhi, and the vhi selector drew 23 pC per
   packet back from vout against 70 pC delivered, S3 alone about half of it.
   S3 and S5 are now driven from vmid, a 40 pF rail refilled from x1t in B.
   Gate charge from vout fell to about 3.6 pC per clk period.

4.14 vmid sat below x1t and S5 leaked in T2
   A 20 pF reservoir and a 20 um refill switch let vmid droop to 1.52 to
   1.65 V against x1t at 1.8 V. 40 pF and a 60 um refill switch hold it near
   1.85 V at slow_cold.

4.15 S5 closed before S3 and dumped v1 into x2b
   Once S5's driver ran from vhi, S5 closed 2 ns before S3's slow closing
   edge, v1 fell from 2.1 to 0.7 V and x2t jumped to 4.0 V. S5's first stage
   now ANDs e8 with the S3 replica. It costs about 1.3 ns of T4 at
   slow_cold.

4.16 S8's pull-up fought its hard pull
   e8 fell two stages before h8, and the overlap cost about 2 pC per clk
   period from vout. The pull-up is a series stack on h8 and e8.

4.17 S3 driver on vmid closed S3 7 ns late
   A 4 um PMOS on a 1.65 V rail had to charge the gate of the 192 um last
   stage. A 16 um second stage and a 24 um last-stage NMOS fixed it.

4.18 Pump short of current at slow_cold
   The core gave 0.910 mA at 60 MHz at slow_cold, because S3 closed about
   3 ns after b and the B-to-A dead time was 2.32 ns. B, C and D are now
   held past their phases through 23 kOhm into 58 fF, A waits for the held
   B, and the S3 and S5 drivers are larger. benches/core.sp gives 1.114,
   2.963 and 4.021 mA at slow_cold, typical and fast_hot on the schematic.

4.19 Start-up into 1.0 V stalls at slow_cold (open)
   From an empty core vhi reached only about vin - Vt, and MC1 needed g3
   low, which needed the drivers running from vhi. Diodes from x1t to vhi
   and vmid (XMD, XMMD) and a pull-down of g2 from the core's own supply
   (XNCS) now let the core deliver from empty. Until the flag rises vctrl
   sits at vref (about 21 MHz), and the core then gives only about 0.7 mA
   into a 1 V output, so the output climbs about 28 mV/us and is at 1.28 V
   after 30 us. A faster clock before the flag or more current into a low
   output is needed. XMD and XMMD have their wells on vhi and vmid, so
   their junctions are forward-biased while x1t leads.

4.20 Level-shifter outputs undershoot (open)
   The large pull-down's gate-drain coupling kicks the low output to about
   -0.3 V, so the latch PMOS sees 3.43 to 3.50 V gate to drain, 4 to 6 %
   over its rating, and the S3 driver's first PMOS 3.34 V. On the extracted
   core, before the boost repair of 2.20, the stress bench's worst sg13_hv
   figure was 3.648 V gate to drain on a latch PMOS of the D shifter in the
   fast_hot re-enable; since then S8 is the worst device (4.21).

4.21 S8 over its rating in the fast_hot start-up (open)
   The stress bench's start-up at 1 mA and 1.3 V gives 3.603 V from S8's
   drain to source, against 3.3 V, while the output is still low. The
   cause is not analysed yet. The S8 gate bias acts on x2t against vout,
   and in start-up vout lags far behind x2t. On the extracted core, with
   the boost repair of 2.20, the stress bench names S8 as its worst device:
   3.638 V from drain to source in the fast_hot start-up.

4.22 vhi charged through a switch's well at start-up (open)
   The stress bench's junction figure reads 1.605 V of forward bias from
   XMC1's source (x1t) to its well (vhi) in the fast_hot start-up. While
   vhi is still low, x1t rises to about two inputs and the body diode of
   XMC1 charges vhi, which in silicon injects into the substrate (1.579 V
   on the extracted core). A
   start-up path of its own from x1t to vhi, drawn as a diode-connected
   device, is the next step.

5 Integration
-------------

5.1 Repaired blocks landed together
   The replica-referenced VCO and its Vgs over R bias share, the latch-free
   clock converter, the amplifier's release hold-off and timer, and the
   core with its middle rail, S3 replica and well selectors were run
   together in the whole loop before landing. At typical the load step
   (3.014 V, 110 mV droop, 1.83 us, 23 mV ripple), the start-up (3.075 V),
   regulation (3.000 V), efficiency (55.8 %) and controller current
   (41.9 uA) hold. The earlier attempt to land the controller alone was
   taken back because its load-step run stopped (1.4), and stays in the
   history as one commit with its revert.

5.2 Settled runs returned their guess
   Every corner reused the typical initial conditions, so a 3 us run
   returned what it was started with. The benches now start from each
   corner's VCO and pump tables and extend their record until Cz holds
   still. At 1.1 V and 1 mA the typical efficiency run still had 13 mV of
   output error to come after 6 us, where the loop's slow time constant is
   about 20 us. The efficiency, controller-current and line-step benches
   therefore accept up to 30 mV still to come, which moves their figures
   by less than their resolution, while regulation and the load step keep
   10 mV.

5.3 A core that meets slow_cold on its bench stopped the whole loop
   The stops had two causes. The work tree of those runs held no sequencer
   image (1.6), so the phases never moved. With the image built the runs
   still stopped, each at the held end of B: the RC node crossed its
   threshold about 3 ns after the phase edge, where no breakpoint forces a
   small step, and the switch-off of B, the three level shifters, the
   drivers of S3, S1, S7 and S8 and the start of A all fell into one 1 to
   2 ns step. With the hold shortened from 47 to 23 kOhm the load step and
   regulation run through at every corner. One typical start-up stopped at
   8.96 us in a run whose rerun was not completed.

5.4 Start-up record of 30 us spent on a core that never started
   The slow_cold start-up ran the full 30 us (1032 s of CPU) with the
   output at 0 V, and a measure of the flag's rise then failed and took the
   figure with it. A start-up that has not lifted the output above 0.5 V by
   12 us now ends there, and the flag's rise is read from the record.

5.5 Slow_cold load step not settled
   At slow_cold and 1 mA the loop needs about 57 MHz, where the VCO and
   pump tables that start the settled run predict about 55 MHz, so Cz
   still moves 0.76 mV/us after the settled run and 12 mV of output error
   is left to come at 2.984 V. The bench prints that error in place of a
   figure.

5.6 Slow_cold load step stops on the extracted core (open)
   With the extracted core the slow_cold load step gives no figure. The
   settled run at 1 mA finds no operating point, and its rerun with a
   1.9 ns maximum step and rshunt ends at 3.00 us with 'timestep too
   small' at node xps_fhb, while the output sags from 3.000 to 2.947 V. The
   core gives at most 0.893 mA into 3.0 V there (6.10), so no settled
   state at 1 mA exists, and the function, droop, settling and ripple rows
   stay open at slow_cold until the core meets 1.0 mA. The step run is now
   started only after the settled run has given its final value, which
   saves its CPU time when the settled run fails.

6 Layout
--------

6.1 MIM area over the kit's recommended limit (open)
   C1, C2 and the two reservoirs add up to 0.535 mm2 of MIM, against
   0.175 mm2 a chip in a recommended rule (MIM.gR), which the sign-off's
   DRC runs. The specification asks for MIM flying capacitors of this size
   (1 mA at slow_cold and the packet size at fast_hot), so the rule stays
   the one DRC error of the core, and a product would need the foundry's
   consent. One MIM device may not exceed 5625 um2 (MIM.g), so every array
   is built of units of about 75 um. The wire-load estimates were ideal
   capacitors, which LVS refuses, so they moved out of the drawn cells
   into a subcircuit beside the core (spice/huia_core_wires.spice).

6.2 Implants broken by a single gate contact
   Drawing only the top gate contact of a device made the generator's
   implants break pSD.i and pSD.j. Both contacts are drawn, and the gate
   leaves by a Metal2 stub from the rightmost top contact.

6.3 No room for a gate via on narrow fingers
   Fingers under 0.45 um (XNP at 0.3 um) left no room for a via over the
   gate contact (V1.b, M1.b, M2.b, M1.d). The gate via sits right of the
   last column, inside a guard ring widened for it.

6.4 Capacitor arrays placed about their centre
   The generator places a cap_cmim array centred on the cursor rather than
   at its lower left, so the reservoirs overlapped and LVS found vhi and
   vmid shorted to the substrate. Each array is moved to its lower-left
   corner after it is generated.

6.5 Open bottom plates
   The generator joins MIM units only within a column, and its plate tabs
   stand 0.3 um past the plates. Straps that started at the outer edge left
   the bottom plates of C1, C2 and both reservoirs open. Straps now start
   inside the plate margin, and the gaps between columns and rows are
   filled.

6.6 Delay capacitor shorted by its strap
   The 6 um gnd strap over the 7.4 um delay MIM overlapped the top plate's
   via stack. Straps over a small array are limited to a quarter of its
   width.

6.7 Taper widths off by a rounding tie
   Rounding the driver taper widths with floor(x + 0.5) fell on ties, so
   the netlist gave 0.62 um where the layout had 0.63 um, and Tcl divided
   integers. The schematic and the script both round up to 10 nm.

6.8 Resistor markers missing from Magic's GDS
   Magic writes rppd and rhigh without EXTBlock and rhigh without nSD.
   layout/resistor_marks.py adds them with a 0.2 um margin, because 0.1 um
   still failed Rppd.d, Rhi.c and Rhi.e.

6.9 Extracted core too slow to simulate
   Magic's netlist of the core holds every finger, rhigh segment and MIM
   unit as a device of its own (2571 devices and 5271 capacitors), and
   each resistor body is a floating node. The core bench did not finish
   its first clock point in 15 minutes. layout/merge.py joins parallel
   fingers, MIM units and resistor strings and removes the floating nodes
   by star-to-mesh reduction, and the sign-off simulates its result. The
   bench then takes 6 to 7 minutes a corner, and a short run agrees with
   Magic's netlist within 0.5 % in output current.

6.10 Extracted core short of current (open)
   On the merged extracted netlist of the first drawn core the bench gave
   1.588, 0.366 and 2.113 mA at typical, slow_cold and fast_hot, against
   2.670 mA at typical on the schematic. The wiring added 3.7 pF on x1b,
   3.3 pF on x2t and 2.5 pF on x1t, and 0.4 to 0.5 pF on the gates of S8,
   S3, S6 and S2. After the attempts of 6.11 the core of the huia_core
   configuration gives 2.476, 0.893 and 3.395 mA at best (typical at
   80 MHz, slow_cold at 60 MHz, fast_hot at 80 MHz).

   A diagnosis deck (the signoff core deck at slow_cold and 60 MHz, with a
   0 V source in series with every device terminal on vhi, vmid and vout of
   the extracted netlist, started with uic) measured where the charge goes.
   S8 delivers 1.171 mA, and 0.282 mA of it flows back from vout into vhi:
   63 uA charges S8's gate, 38 uA S7's gate, 55 uA the S8 drive nodes h8
   and e8, 67 uA the four level shifters, and the first and inner stages of
   the drivers the rest. At 5 MHz the packet is complete: C1 falls from
   1.00 to 0.70 V in B and C2 swings between 1.30 and 1.70 V, so about
   116 pC reach vout a packet against about 78 pC at 60 MHz. Both the
   gate charge drawn from vout and the incomplete transfer at 60 MHz would
   have to shrink to reach 1.0 mA; a lower swing on S8's gate, S7 driven
   from vmid, or a compact floorplan with shorter gate wiring are the
   candidates, none tried yet.

6.11 Wire coupling slowed the non-overlap generator (open)
   The first drawn core of this layout gave 0.045, 0.321 and -0.507 mA at
   5, 40 and 60 MHz at slow_cold in the core deck on the merged extracted
   netlist (huia_core configuration), against 0.795 mA at 40 MHz on the
   schematic. Waveforms of the core deck at slow_cold and 40 MHz, schematic
   against extracted, showed every edge of the non-overlap generator late:
   A rose 14.3 ns after pa (5.7 ns on the schematic), B 9.8 ns after pb
   (2.8 ns), and g4 7.5 ns after A (1.5 ns). Each inner net of the
   generator and of the low-side pad stages carried 25 to 100 fF of wiring,
   most of it coupling between neighbouring Metal3 tracks (0.5 um apart)
   and Metal4 spines (0.6 um apart), against a few fF of gates. The
   attempts below were each run by hand in the core deck at slow_cold on
   the merged netlist (peak of 40, 60 and 80 MHz, or the clocks named):

   1. Tracks 1.0 um and spines 1.2 um apart: 0.715 mA at 40 MHz,
      0.764 mA at 60 MHz. Kept. Tracks 2.0 um and spines 2.4 um apart
      gave no more (0.761 mA at 60 MHz) and were not kept.
   2. Every thin-oxide device of the generator three times wider: 0.706,
      0.844 and 0.764 mA at 40, 60 and 80 MHz. Kept.
   3. The dead-time and hold resistors shortened by a third, to make up
      for the wiring on their capacitor node, with the low-side pad stages
      six times wider: 0.690, 0.819 and 0.735 mA, worse. The resistors were
      put back.
   4. Pad stages six times wider with the first-cut resistors: 0.742,
      0.889 and 0.804 mA. Kept. Twelve times wider gave 0.892 mA at
      60 MHz, no gain, and was not kept.

   5. Edits of the merged extracted netlist, not drawn, run by hand in the
      core deck at slow_cold (60 and 70 MHz). Waveforms at 60 MHz showed
      3.4 ns from A's fall to B's rise and 3.7 ns from the held B's fall
      to A's rise, so C1 charged for only about 9.7 ns of each 33 ns
      period. The same netlist with the a2 driver of 6.12 gives 0.893 and
      0.877 mA. The dead-time resistors shortened from 30 to 10 um:
      0.936 and 0.944 mA; to 3 um: 0.947 mA at 60 MHz. The S8 pull-up
      devices halved to 40 um, with 10 um: 0.951 mA. The hold resistors
      lengthened from 45 to 60 um, with 10 um: 0.958 mA. Dead time 3 um,
      hold 60 um and S8 pull-up 40 um together: 0.983 and 1.004 mA, and
      with a 75 um hold 0.996 and 1.013 mA. S7's driver on vmid in place
      of vhi gave 0.730 mA, and XN8 at 80 um no gain (0.986 mA). With the
      three changes the typical deck stopped at 70 MHz (timestep too small)
      and gave 2.467 mA at 60 MHz, against 2.330 mA, and fast_hot gave
      3.592 mA at 70 MHz (2.659 mA at typical with a 0.5 ns maximum
      step). The 75 um hold was not tried in the drawing, because a longer
      hold brought the whole-loop stops of 5.3 back before.
   6. The changes of 5 drawn (dead-time resistors 3 um, hold resistors
      60 um or 31 kOhm, S8 pull-up devices 40 um), with the VCO ceiling
      raised to 67.7, 83.9 and 105.1 MHz to follow the peak. The huia_core
      configuration gave 0.988, 1.009, 1.012 and 0.961 mA at 60, 65, 70 and
      80 MHz at slow_cold, 2.823 mA at typical and 3.898 mA at fast_hot,
      and met the row. The whole-loop runs of the mpvd configuration then
      stopped more often: the typical start-up stopped at 18.6 us and again
      in its rerun, and so did the slow_cold efficiency run and the fast_hot
      stress start-up, so three rows met before had no figure. The likely
      cause, not traced, is the longer hold, which puts the start of A
      about 3 ns after the phase edge, where 5.3 placed the stops. By hand, the slow_cold load-step settled run of that design
      went through with a 0.5 ns maximum step (702 s of analysis) where
      the rerun's 1.9 ns stopped, and its slow_cold efficiency rerun went
      through with 1 ns and with 0.5 ns (225 and 232 s). The change is kept on a branch of its
      own and did not land.

   The core still misses 1.0 mA at slow_cold on the extracted netlist. The
   schematic reaches only about 1.04 to 1.11 mA there (4.18), so the
   wiring's own load on the flying nodes (2.5 to 3.7 pF, mostly the MIM
   bottom plates) and on the switch gates leaves no margin. Attempt 6
   meets it, so the next step is to make the whole-loop runs go through
   with it: a breakpoint or a smaller maximum step at the held edges, or a
   hold that ends A's wait sooner.

6.12 a2 undershoot on the extracted core
   The stress bench's start-up at fast_hot on the extracted core gave
   1.834 V from drain to source on the last PMOS of the a2 driver, against
   1.65 V for a thin-oxide device (1.576 V on the schematic). a2 drives the
   gate of XPC (200 um), whose source is x1t, and the likely cause is x1t's
   edges coupling through that gate against the first-cut driver (3 and
   9 um); the waveform was not traced. The driver is three times wider.
