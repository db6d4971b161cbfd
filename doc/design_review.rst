Design review
=============

The plan was reviewed against the specification before design work started, and a second review of
the plan followed. Every case below was worked by hand except the last, which the noise estimate's
run found. The last column names the bench or run that now covers it.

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
       either supply is lost (README, Ports).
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
       device each, every capacitor and junction area kept. The wake-up cases stop after four
       steady-state samples, and no bench starts more ngspice runs than one.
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
     - The bench starts the transistor record at once, beside the characterisation and the model.
     - ``model`` at typical (row model_agreement) and the user CPU time that ``.ci/run`` prints.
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
     - None. The budget is stated at the slow corner, where the schematic gives 84 dB, and the Ron
       flatness it protects stays near 0.3% at every corner.
     - the op-amp's own configuration (row opamp_gain at slow), and ``ron`` at every corner.
   * - The held sample's noise, estimated from ``.noise``, is 331 uV rms at typical (SNR 60.6 dB for
       1.0 Vpp), set by the buffer's white floor near 45 nV/√Hz, not by kT/C (44 uV rms). That is
       about a third of an LSB rms, close to the converter's own quantisation noise.
     - costs margin
     - None yet. The specification holds no noise row. A quieter buffer needs more current or a
       narrower bandwidth, and the hold's settling budget limits the second.
     - ``make noise`` (see the runs log); the datasheet gives the estimate at each corner.
