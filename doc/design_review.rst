Design review
=============

The plan was reviewed against the specification before design work started, and a second review of
the plan followed. A third review read and simulated the macro as built against the needs of a
10-bit converter, and a fourth did the same for the macro with the quiet buffer, the converter's
switched DAC and the clock's own level shifter. The plan that answers the fourth review was then
reviewed by hand. The cases of the first, second and last reviews were worked by hand, and those of
the third and fourth come from simulations of the built macro. The last column names the bench or
run that now covers each case, or says that none has run yet. A case still open names the planned
change that takes it, and the row or run planned to cover it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica runs at Vds = Ib·R2 while M1 runs near zero Vds, so M1 conducts about 7% more
       than R2/16 and the tap meant for 200 ohm lands low; the 0.84 to 1.16 string then cannot reach
       200 ohm on low samples at the fast process.
     - blocks a row
     - R2 is 3.45 kohm at code 8, and the 16 taps lie at 0.79 + 0.03·code of a 3.35 kohm nominal.
     - ``ron_trim`` at typical, with 10 mismatch samples (rows ron_trimmed and ron_trimmed_mismatch).
   * - A code chosen at typical cannot hold Ron at 200 ohm at slow and fast, because R2 follows the
       rppd spread of about ±9%.
     - blocks a row
     - The 200 ohm rows are judged at typical only, every other row holds the code chosen there, and
       the datasheet gives Ron at slow and fast with that code, without a limit.
     - rows ron_trimmed and ron_trimmed_mismatch at typical; ron_flatness and
       ron_flatness_mismatch at every corner with the code held.
   * - clk running in power-down keeps switching vdda nodes: 50 fF at 3.6 V and 1 MHz is 180 nA.
     - blocks a row
     - clk is gated on the vddd side by a kit a21o cell, so every vdda node of the clock path is
       static in power-down.
     - ``pd`` with clk and clk_seq running (row pd_current).
   * - Level shifters sized at typical fail from 1.08 V at the slow corner, and a skew near 1 ns
       eats a non-overlap gap made on vddd.
     - blocks every row at slow
     - The shifters are sized at the slow corner with a factor of 2 in hand, and only clk and the
       enables are shifted; the phases and the dummy pulse are made on vdda.
     - ``sfdr`` and ``wakeup`` at the slow corner, and ``make crossings`` at slow and 125 C (see the
       runs log).
   * - Op-amp gain and CMRR near 70 dB take about 1.5% of the Ron flatness budget, more where the
       gate line nears vdda - 0.4 V.
     - costs margin
     - The op-amp is designed for 80 dB of gain and CMRR at the slow corner with vin = 1.1 V.
     - ``ron`` prints the op-amp input voltage at both ends of the sweep (row ron_flatness).
   * - The dummy's gate charge drags the gate line, giving HD2 near -80 dBc.
     - costs margin
     - The dummy pulse ends within 10 ns of the hold edge and the gate line carries a 0.7 pF cap_cmim.
     - ``sfdr`` prints HD2 and HD3; ``loop`` includes the gate-line capacitor.
   * - At reltol = 1e-4 the simulator's own error is near -73 dBc.
     - costs margin
     - ``sfdr`` runs at reltol = 1e-5 with a 1 ns step limit.
     - ``make sfdr-reltol`` at typical (see the runs log).
   * - The whole-circuit SFDR run alone could fill the CI time.
     - costs margin
     - clk_seq stops once ready is high, the sequencer enters through d_cosim, only the nodes that a
       figure needs are saved, and each corner's wall time goes to the log.
     - the CI log.
   * - The wake-up bench can miss its worst clock phase, and a clk fall seen just after the count's
       end can flag a sample taken before the loop settled.
     - costs margin
     - A clk fall counts only when it comes more than one clk_seq cycle after the count's end.
       ``wakeup`` puts a clk fall 0.2 ns either side of the clk_seq edge that opens ready's window,
       at 0.1 and 1.1 V and with a 484 kHz input.
     - ``wakeup`` (row wakeup), and ``make wakeup-phases`` over all 16 phases at slow with 1.1 V in (see the runs
       log).
   * - With vddd off the enable shifters are undefined, and with vdda off vin back-powers vdda
       through R2 and the current source.
     - minor
     - The enable shifters rest in the power-down state without vddd. The datasheet limits vin to
       vdda + 0.3 V with vdda present.
     - ``make vddd-off`` (see the runs log).
   * - If forced track ends when ready rises, or a latch-type clock gate opens while clk is high,
       the first flagged sample is held at the wrong instant (0.19 to 0.29 V off for a 484 kHz
       input), and a wake-up bench with DC inputs cannot see it.
     - blocks a row
     - The clock gate is an AND-type cell opened during forced track, and the forcing ends at the
       count's end, so clk itself makes the flagged hold edge. A fall less than one clk_seq cycle
       after the count's end is not flagged, because force_track falls at the gate some 1.5 ns
       after that edge. ``wakeup`` also samples a 484 kHz input crossing 0.6 V at the flagged fall
       and fails when that sample is more than 0.5 LSB off the steady state.
     - ``wakeup`` at every corner (row wakeup, met in the CI run of the README). At typical it
       showed the flagged sample 2.9 mV off with a two-cycle guard (see the failures).
   * - The SFDR rows run on schematics with estimated wire loads, so coupling in the drawn core could
       cost the main figure unseen.
     - blocks the release
     - The op-amp, core and R2 are drawn, and every bench of the macro simulates them extracted.
     - rows sfdr_typical and sfdr at every corner, with the three blocks extracted.
   * - Powered up with pd low, the sequencer starts uncleared and can raise ready with no analog
       supply.
     - blocks correct use
     - pd must be high from before vddd rises until both supplies are in range, and again after
       either supply is lost (the datasheet's power-up rule).
     - Every whole-circuit bench powers up in that order, vddd first and vdda 0.1 us later with pd
       high. ``make power-up`` brings vdda 20 us after vddd with both clocks running and checks
       that ready stays low and that the first flagged sample is right (see the runs log).
   * - The dummy pulse's pass gate turned off its pMOS first, so its nMOS alone left a charge on the
       floating dummy gate that depends on the gate-line level. MD conducts through the hold, so
       the step reaches vh as a pedestal bowed by 354 uV over the input range at typical (HD2 near
       -69 dBc on vh, 1.1 dB of margin at fast).
     - blocks a row at fast
     - dp_b is taken from an inverter on dp, so the nMOS always turns off first. ``pedestal`` holds
       eleven DC levels and prints the bow and its HD2 equivalent, and ``sfdr`` judges vh apart
       from vout.
     - ``pedestal`` at every corner, and rows sfdr_typical and sfdr (SFDR of vh and vout printed
       apart).
   * - The op-amp and bias schematics were typed out by a script, with no place for the reason of
       each size beside the device.
     - minor
     - Both are entered in xschem like the other leaf cells. Only the R2 string and its tap tree,
       a regular structure, are typed by a script, which is committed beside its sheet.
     - ``make test`` compares a fresh typing of the R2 sheet with the committed one.
   * - The loop bench's operating point in hold converges only through ngspice's transient
       fallback, so its phase margin could be taken about a wrong point.
     - costs margin
     - The bench prints each operating point and gives no figure unless the op-amp inputs balance
       within 1 mV and M1's gate sits at the gate line in track and at vss in hold.
     - ``loop`` at every corner (row gate_loop_pm).
   * - Drawn blocks multiply the transistors of every whole-circuit run, because Magic writes each
       finger as a device of its own (the op-amp's 28 become 157), and CI must stay within 150
       CPU minutes.
     - blocks CI on two cores
     - The macro's benches simulate Magic's netlist with the parallel fingers merged into one
       device each, every capacitor and junction area kept. Each wake-up case stops 5 ns after the
       read of its last steady-state sample, and no bench starts more ngspice runs than one.
     - the user CPU time that ``.ci/run`` prints, given in the README.
   * - The op-amp's input pair has its bulk on its own source node (tail), so it cannot share the
       vdda well of the other pMOS.
     - blocks a row
     - The pair and its dummies sit in an n-well of their own tied to tail.
     - LVS of the drawn op-amp in its own configuration.
   * - The logic bench would fail a correct sequencer by comparing the flagged sample with vin,
       and pass an early ready if the model settles at once.
     - blocks a row
     - The flagged sample is compared with the model's own settled sample, the model carries a
       settling state driven by the enables, and ready's window is checked against counts written
       apart from the RTL.
     - ``logic`` (row logic_bench): the flagged sample is compared with a second model instance
       woken long before, and the window with the bench's own counts. The planted hold guard of
       one cycle is caught by it (a [[fault]] of the macro's configuration).
   * - The model bench would repeat the 25 CPU-minute transistor record after its characterisation.
     - costs margin
     - The transistor record runs once a corner, in the ``sfdr`` bench, beside the model's
       characterisation and fit.
     - ``sfdr`` at every corner (rows model_agreement and model_error) and the user CPU time that
       ``.ci/run`` prints.
   * - In the core's finger row each group of M1 fingers ends on vh beside M2, whose strips are vin
       and na, and breaking the diffusion leaves M2 the one finger with isolation on both sides.
     - costs margin
     - One row on continuous diffusion, D, MD×4, M1×8, X, M2, X, M1×8, MD×4, D, with X and D dummy
       fingers whose gates are on vss; the schematic carries the dummies that LVS sees.
     - LVS of the drawn core, and ``ron`` and ``ron_trim`` with the core extracted.
   * - R2 drawn from equal units with the taps in metal would not match a schematic with one long
       base resistor.
     - minor
     - Schematic and layout are made of one 2 x 0.505 um rppd unit, 26 for the base and 15 steps,
       so the taps lie at 0.78 + 0.03·code of nominal.
     - LVS of the drawn R2, and ``ron_trim``, which still picks code 8 (0.80% off 200 ohm at
       typical).
   * - With the output at the gate-line level of the fast corner (2.48 V, vin = 1.1 V) the op-amp's
       gain falls to 78.7 dB on the schematic, under the 80 dB of the plan's budget, because the
       gain falls with the output level and with temperature.
     - costs margin
     - None in the circuit. The 80 dB bound is what the static Ron error allows once the CMRR takes
       its share, so the op-amp's row now holds it at every corner, with the CMRR printed beside
       the gain. The drawn op-amp gives 80.4 dB at fast.
     - the op-amp's own configuration (row opamp_gain at every corner), and ``ron`` at every
       corner.
   * - The held sample carries 331 uV rms at typical and 360 at fast (``.noise``), against 282 uV of
       10-bit quantisation noise for 1.0 V, so the sampler alone takes 3.7 dB of the converter's
       SNR. The buffer's fold sinks run in weak inversion with four times the input pair's gm, and
       its response peaks, so the noise bandwidth is 52 MHz against a 20 MHz crossover.
     - breaks the macro in the converter
     - Fold sinks, top mirror and output sink in strong inversion, each on a bias line of its own,
       and a Miller capacitor of 3.0 pF with R3 set for no peaking. The plan's 2.0 pF left 175 uV
       at fast, because R3, the output stage and the kit's induced gate noise add more than its
       estimate, so the tail rose to 37 uA for the slew.
     - ``noise`` at every corner (row noise_uv, at most 150 uV), and the planted fault of the fold
       sinks at their old weak-inversion density, caught by that row at fast.
   * - The benches load vout with a plain 2 pF capacitor, which hides the kick of the converter's
       own DAC. A DAC left at 1.2 V and switched onto vout at 0.1 V takes 203 ns at slow to come
       back within 0.5 LSB.
     - costs margin
     - sfdr, the model bench's transistor record, wakeup and active drive a switched 2 pF DAC of kit
       devices, reset in track to vss and to 1.2 V by turns, and sfdr reads vout 2 ns before the
       DAC switch opens. The new buffer's class-A sink carries 100 uA for the falling kick.
     - ``kick`` at every corner (row kick_ns, at most 250 ns), and ``sfdr``, which also prints the
       SFDR of the DAC plate.
   * - In hold the held output follows the input by 2.05e-3 at typical (-54 dB, 4.2 fF on 2 pF),
       through the source and drain strips of M1, the vin and vh runs and the dummy gate's pass
       gate.
     - costs margin
     - A vss shield between the vin and vh runs, a vss Metal1 line over each M1 gate between its
       strips, and the pass gate moved away from vh, judged by re-extraction against a limit of
       -60 dB.
     - none has run yet.
   * - The finger merge drops pre_layout=0, so the kit's model adds its own overlaps on top of the
       extracted wiring (M1's gate-drain capacitance 11.36 fF in place of 6.45 fF, gate-loop phase
       margin at slow 59.2 in place of 63.3 degrees).
     - costs margin
     - The merge keeps every other instance parameter, and gives fingers whose drain and source
       share a net the drawn diffusion of that net, which Magic does not write.
     - the merge's own tests, which read the parameters back, and the merge's comparison of each
       labelled net's junction with the drawn diffusion at every build.
   * - The wide-line spacing check passes two 0.5 um Metal2 lines 0.22 um apart and two 10.5 um
       Metal1 plates 0.40 um apart, because KLayout's separation check shields the pair.
     - costs margin
     - The separation is measured with shielding off.
     - the rule script's tests on generated cases of two wide lines and two plates, and ``make
       rules`` on every drawn block (no violation, closest wide pair 0.30 um).
   * - The wake-up figure's floor is the sequencer's count of 12 clk_seq edges plus up to one clk
       period, and the sine case reads 1.90 us at fast because of the feedthrough in hold.
     - costs margin
     - Shrink the count to what the 16-phase sweep at slow shows settled, and cut the feedthrough,
       with 1.7 us aimed for.
     - none has run yet.
   * - The macro's LVS would refuse a top level that holds the sequencer as d_cosim and ideal wire
       loads, and a flat extraction would count the core's wiring twice.
     - breaks the macro's configuration
     - One top-level netlist with the sequencer as a subcircuit, read by LVS with the flow's gate
       netlist and by the benches with a d_cosim wrapper and an include of the top-level wires.
     - none has run yet.
   * - The switched DAC and the new benches would take the CI run past its 150 CPU minutes.
     - costs margin
     - The DAC plate's reset lies in the track edge's own burst of short steps, the load was timed
       on sfdr and wakeup at typical before it was adopted, and the sfdr deck's step limit is 2 ns
       only while it stays within 0.1 dB of reltol 1e-6 at every corner.
     - the dac-timing and sfdr-reltol runs in the runs log, and the user CPU time that ``.ci/run``
       prints.
   * - The macro's area is under-estimated: the sequencer's figure is the flow's whole die, and the
       rings round the blocks were left out.
     - minor
     - The sequencer's die shrinks to about 60 x 60 um, and the area is quoted once the macro is
       drawn.
     - none has run yet.
   * - 30 mV peak at 109.375 kHz on vddd at slow takes the SFDR from 78.89 to 64.22 dB, because the
       clock's level shifter moves the hold edge by 10.6 ps per mV of vddd.
     - breaks the main figure in use
     - The clock has a level shifter of its own with no latch and no power-up capacitors, in which
       the hold edge is the turn-off of the input device (0.56 ps/mV at slow).
     - ``edge`` at every corner (row edge_ps_per_mv, at most 3), and ``make ripple`` in the runs
       log.
   * - At the fast corner the gate loop crosses at 2.8 MHz, so the gate line lags the input by 67 mV
       at its peak slope. The lag's track error (HD2 -85.5 dBc) and hold step (-81.9 dBc) add in
       phase with the droop's term to the -75.9 dBc that sets the SFDR at fast. The pedestal bench
       holds DC levels and cannot see it.
     - costs margin
     - Open, taken by the gate-line capacitor on vin. Its bottom plate moves onto vin, so the line
       follows the input through it (82.55 dB at fast and 90.68 dB at typical in a netlist trial),
       and the loop bench drives vin through 50 ohm.
     - none has run yet. Row gate_lag_mv at every corner, at most 20 mV, and ``sfdr`` at every
       corner are planned.
   * - 30 mV peak at 109.375 kHz on vdda at slow takes the SFDR at vout to 60.58 dB and at vh to
       67.35 dB, with the spur at the ripple's own frequency. In AC the floating vh follows vdda at
       -33.3 dB, because the buffer's input pair has its n-well on vdda and its tail follows vdda at
       -11.7 dB.
     - breaks the main figure in use
     - Open, taken by the buffer redesign. The pair's well is filtered from vdda and held at vdda by
       a switch while the buffer is off (vh at 81.01 dB under the same ripple in a netlist trial), or
       an equal fix keeps the pair's headroom at 0.1 V. Until then the datasheet limits the ripple
       on vdda to 16 mV peak at that frequency.
     - ``make ripple`` in the runs log (failed on vdda, passed on vddd at 77.96 dB). Row
       vdda_rejection_db at every corner from a short AC deck, at least 50 dB, is planned.
   * - With vh driven, vout follows vdda at -41.2 dB at 109 kHz, because the output pMOS has its
       source on vdda and the Miller capacitor returns to its gate. With the pair's well filtered,
       vout still reads 65.55 dB under 30 mV. Returning the capacitor to the nMOS cascode's source
       gave -72 dB in AC, but oscillated near 10 MHz in transient while the Tian probe read over
       100 degrees.
     - breaks the main figure in use
     - Open, taken by the buffer redesign: compensation into a low-impedance node designed for its
       local loop, or an output driver referenced to vss, each checked by a transient step.
     - none has run yet. Rows vdda_rejection_db and buffer_overshoot_pct (a 10 mV step at 0.1, 0.6
       and 1.1 V in a deck of its own, at most 15%) are planned.
   * - With a plain 2 pF load on vout through track, the wake-up at slow leaves the flagged sample
       0.63 mV off against 0.49 mV. vout floats near 2 V in power-down, and the output sink's gate
       line, a 2 pF filter fed by 10 uA, is still 13 mV low at the flagged edge. The pair's tail then
       moves 11 mV, and its gate capacitance moves the floating vh by 0.37 mV. The switched DAC hides
       it, because it is disconnected in track.
     - costs margin
     - Open, taken by the buffer redesign. The sink's line settles within the count, and vout rests
       at a defined level in power-down (-0.14 mV in a trial with twice the line's current).
     - none has run yet. A wakeup case with 2 pF held on vout through track, at every corner, is
       planned.
   * - The buffer's output, less its static transfer of vh, still moves at the read by 96.5 uV peak
       to peak at typical, following the step from the previous sample. The kick bench measured
       settling toward the value at the read, so it could not see a tail, and the model's buffer
       was one pole.
     - costs margin
     - The kick bench measures toward the settled value of a long hold, and the model gains a term
       in the step from the previous sample, fitted on the record's own steps driven stiff into the
       DAC. The buffer alone leaves under 8 uV at the read, so the term keeps only its constant. The
       96.5 uV follows vh's level rather than the step and is static from 200 ns on, a difference
       between the buffer in the macro and alone that is not traced (Design failures, Real-number
       model).
     - row kick_ns, measured toward the settled value of a long hold, and row model_error_db at
       every corner on the ``sfdr`` bench, which runs the model's fit beside its transistor record.
   * - The model's HD2 at vh is -80.64 dBc at 35 degrees against the transistors' -81.09 dBc at 51
       degrees, an error in the level-dependent slope term. Its ramps run at 1.52 V/us at 0.3 and
       0.9 V, where the sine reaches at most 1.22 V/us, and start 130 ns before the fall, about four
       loop time constants at typical and 2.4 at fast.
     - costs margin
     - k and q are fitted on sine segments at the record's frequency and at one lower frequency.
     - row model_error_db at every corner, at most 1 dB, on the ``sfdr`` bench, which runs the
       model's fit beside its transistor record.
   * - The active current is 361 uA against the plan's 265 uA. The buffer takes 212 uA (103 in its
       class-A output stage), the op-amp 97 and the bias cell 36, and trimming the buffer's bias
       legs alone gave 345 uA at the same noise.
     - costs margin
     - Open, taken by the buffer redesign, with a class-AB output stage that keeps the kick
       recovery and the noise at most 150 uV, and by the gate-line capacitor on vin, after which the
       op-amp's tail is set again.
     - none has run yet. Row active_current with a 300 uA bar and a 250 uA goal, beside noise_uv,
       kick_ns and buffer_slew at every corner, is planned.
   * - With clk stopped 20 us in hold at fast, vh drops 0.964 mV at 1.1 V (48 uV/us), because the
       floating dummy gate falls 54.8 mV and 1.8% of that reaches vh. Holding the node removed 95%
       of the droop.
     - minor
     - Open, taken by the dummy gate's reset device, which must leak less than the node's
       junctions.
     - none has run yet. The droop at every corner in the datasheet, with 5 uV/us aimed for at
       fast, is planned.
   * - At 0.1 V out the buffer's class-A sink M16 is 86 mV inside triode at slow and 141 mV at fast,
       and M11, M12 and M14 keep only 31 to 37 mV at fast.
     - minor
     - Open, taken by the buffer redesign. The signal path's devices are saturated over 0.1 to
       1.1 V at every corner, except the output sink at 0.1 V, where the loop gain keeps the error
       small and a sink in weak inversion would cost noise at fast.
     - none has run yet. Row buffer_gain_db, the low-frequency loop gain at 0.1, 0.6 and 1.1 V from
       the Tian data, at least 60 dB at every corner, is planned.
   * - Of 143.5 CPU minutes, the model bench's transistor record at typical repeats the sfdr bench's
       (17 minutes) and the wakeup bench takes 38. KLU made the sfdr deck slower, not faster (more
       than 1,370 s against 1,007 s at typical), and the drawn buffer and hold capacitor, the supply
       and feedthrough benches and the plain-load wake case need about 25 minutes more.
     - costs margin
     - One transistor record a corner. The sfdr bench runs the model's fit beside its record, and
       the model bench keeps the fit and the long records without one.
     - the user CPU time that ``.ci/run`` prints, at most 150 minutes.
   * - A whole-circuit supply bench, two held inputs after a power-up, takes about 42 us a corner,
       near 10 CPU minutes at the sfdr deck's 6.5 ms a point. A fault aimed at it reruns it at every
       corner, about 60 minutes against the 35 left below 150.
     - costs margin
     - Open, taken by the buffer redesign. The row comes from a short AC deck of the bias cell,
       buffer and hold capacitor at every corner, with vh floating for the hold path and driven for
       the track path, and the well's fault aims at it. The whole-circuit ripple case stays a
       recorded make target, and each new bench is timed at one corner before it is adopted.
     - none has run yet. Row vdda_rejection_db and the user CPU time that ``.ci/run`` prints will
       cover it.
   * - With every long model record in the sfdr bench, the hold capacitor's slip would aim at a
       short bench and move no figure of the model, while the specification asks for one circuit
       fault that does. A slip in a drawn block's schematic alone is caught by LVS, which makes it a
       layout fault, or no longer reaches the simulation.
     - blocks a row
     - A short model bench keeps the fit and the long records without a transistor record, and the
       hold capacitor's slip stays aimed at its row sfdr_long_fast. A design slip in a drawn block
       is one patch to its schematic and its layout script, so LVS stays clean and the figure
       catches it.
     - the faults check, with the hold capacitor's slip aimed at sfdr_long_fast of the ``model``
       bench.
   * - Extraction renumbers the buffer's devices, so a headroom figure read from their operating
       points fails once the buffer is extracted, and one failed line in the deck of the locked
       buffer_pm row voids that run at every corner.
     - blocks a row
     - Open, taken by the buffer redesign. The buffer's low-frequency loop gain from the Tian data
       at 0.1, 0.6 and 1.1 V stands for its headroom, and a transient check goes in a deck of its
       own.
     - none has run yet. Rows buffer_gain_db and buffer_overshoot_pct are planned.
   * - A saturated pull-down at 0.1 V out needs a saturation voltage below 0.1 V at 125 C, where
       4UT is 137 mV, so it runs in weak inversion. That adds about 2.5·kT/CL (84 uV at fast)
       against 45 uV and takes the fast corner's noise from 143.8 to about 160 uV against 150.
     - costs margin
     - Open, taken by the buffer redesign. The output sink at 0.1 V is left out of the headroom
       requirement, and a lower-current output stage is priced in noise at fast before it is
       adopted.
     - none has run yet. noise_uv and buffer_gain_db at every corner will cover it.
   * - With the capacitor on vin, the loop still supplies the body effect's 0.22 V per volt of the
       line's slope and the charge of the line's capacitance to fixed nodes, so the lag falls to
       about 12 mV at fast, not to the trial fit's 0.05 mV per V/us. Cutting the op-amp's tail
       would raise it.
     - costs margin
     - Open, taken by the gate-line capacitor on vin. The lag is measured through the 50 ohm source
       against a 20 mV limit, which keeps both lag terms under -92 dBc, with 10 mV aimed for, and
       the op-amp keeps its gm at fast.
     - none has run yet. Row gate_lag_mv at every corner is planned.
