Design failures
===============

Each failure met while building the first complete circuit, with its cause and fix.

Gate loop
---------

Phase margin of 42 degrees at the slow corner
   In hold with vin = 1.1 V the loop crossed at 15 MHz, where the pole of node A (3.45 kohm into the
   gate capacitance of a 240 um input pair) and the op-amp's own poles took more than 40 degrees.
   The input pair was halved to 120 um, which keeps nearly all of its weak-inversion gm, and the
   gate-line capacitor was raised from 0.7 to 0.85 pF. The slow corner then showed 63 degrees.

Op-amp gain and CMRR low at the fast corner with the input at 0.14 V
   The cascode bias came from a narrow nMOS diode, which moved the folding nodes from 0.27 V when
   cold to 0.40 V when hot and pushed the input pair toward triode (73 dB gain, 50 dB CMRR). The
   cascode gate now comes from an nMOS diode on an rppd, which holds the folding nodes near 0.3 V
   at every corner.

Excess phase from the op-amp's mirror
   Mirror loads of 45/1.5 um put a pole near 40 MHz. They were cut to 20/1 um and the headroom went
   into wider cascodes.

Slow start of the op-amp bias
   A 2.5 uA diode charged 3.6 pF of sink gates, so vbn took about 1 us after enable. The branch now
   carries 10 uA with a start-up kick, and vbn settles in about 0.25 us.

Buffer
------

Cascode pMOS squeezed at the fast corner
   With a wide output pMOS the first-stage output rode 0.28 V above the mirror gate, leaving 0.2 V
   across the cascode, and the loop gain at 0.1 V fell to 57 dB. The top mirror was widened to
   40/1 um with a lower rppd drop, and the output pMOS narrowed to 80/0.5 um.

HD near -70 dBc at typical with a clean DC transfer
   The output sink's conductance at 0.1 V output modulated the second-stage gain. The sink mirror
   moved to L = 1 um and the sink to 800 um width, which brought HD to -80 dBc at typical.

Ringing with cascode compensation
   Compensation into the folding node made a 60 MHz resonance with 10 dB of peaking. Miller
   compensation with a series rppd replaced it.

Slow falling slew at the slow corner
   The gate-drain capacitance of the wide sink pulled its bias node down on a falling step, and a
   4 uA diode could not hold it (9.2 V/us). The bias leg now carries 10 uA.

Low-noise buffer
----------------

The failures met while redesigning the buffer for the noise row, each on the schematic with the
noise bench's own deck.

Noise read at the wrong level while sizing
   The sizing script took the integrated noise of the first of three levels (0.1 V) for all of
   them, where the loop gain is lower and the noise near 115 uV at fast. The row's level (0.6 V)
   read 175 uV with the first strong-inversion sizes. Each level's noise is now read right after
   its own analysis.

Fold sinks in triode with strong inversion
   Sinks of 11/8 um left the folding nodes at 0.33 V against a 0.4 V saturation voltage. A longer
   rppd in the cascode bias raised them, and then the input pair went into triode at 0.1 V in at
   fast (HD2 of the DC transfer -68 dB). The pair's n-well moved from the tail to vdda, which lifts
   its source-gate voltage by about 0.5 V, and the folding nodes now sit near 0.94 V above sinks
   with 0.63 V of saturation voltage.

Cascode pMOS in triode at fast
   A strong-inversion top mirror needs 0.3 to 0.35 V of its own, and with the output pMOS's 0.57 V
   of source-gate voltage at fast the cascode was left 0.08 V (loop gain 91 dB, HD2 -89 dB). The
   output stage moved to 100 uA with a 64/0.5 um pMOS (0.82 V at typical), the cascodes widened to
   40/1 um and R2 was set so that the mirror and its cascode each keep about 0.03 V at fast.

Output sink in triode at 0.1 V out
   A strong-inversion M16 has 0.2 to 0.24 V of saturation voltage, so at 0.1 V out it works as a
   resistor and the second stage's gain falls near 2. With the first stage's cascodes saturated the
   loop keeps 63 dB there at fast, and the DC transfer's HD2 stays near -99 dB at fast (the earlier
   sheet's -100 dB). Widening M16 toward weak inversion bought up to 7 dB of HD2 for more noise.

Nulling resistor and output stage above the plan's estimate
   With Cc at 2.0 pF and 3.7 kohm in R3 the buffer read 175 uV at fast: R3 alone gave 75 uV
   (its noise is near gm15·R3·kT/CL), and M15 and M16 about 50 uV each, with the kit's induced
   gate noise adding about a third in power to each device's channel noise. Smaller R3 lowered the
   margin and raised the peaking by as much as it saved. Cc went to 3.0 pF with a 37 uA tail
   (12 V/us) and a wider input pair (crossover 11 MHz, which also lowers the loads' share of the
   noise), R3 to 1.6 kohm, and a 2 pF cap_cmim on the output sink's line; the held sample reads
   144 uV at fast, and the active current 354 uA.

Hold node loaded by the input pair
   With the n-well on vdda the pair's gate-to-well capacitance is no longer bootstrapped by the
   tail, and the body effect lets the tail follow the input by less than one. A 120/1.5 um pair put
   219 to 236 fF on vh, varying with the level, and the sfdr bench read 73.1 dB at fast (76.04 dB
   with the earlier buffer), with HD2 and HD3 on vh itself. A 60/0.75 um pair with the same gm puts
   59 to 64 fF there, and sfdr reads 76.17 dB at fast.

Output sink's line kicked by the DAC
   The DAC's charge sharing moves vout by up to 0.8 V in 2 ns, and M16's gate-drain capacitance
   (large in triode) kicked its bias line by 37 mV, which took 100 ns to return and held the
   falling kick at 192 ns. The 2 pF on the line cut it to 136 to 141 ns.

Whole circuit in ngspice
------------------------

Operating point failed with everything in power-down
   Nodes between switched-off devices had no DC path, and the operating point failed before the
   transient could start. The whole-circuit decks set ``rshunt = 1e12``, which adds under 2 nA.

Operating point failed with the clock generator in the circuit
   Even with ``rshunt``, gmin and source stepping failed on the whole circuit and every node went
   to NaN. Runs with single blocks removed showed the failure only with grulla_clkgen present, and
   the clock generator alone, or behind its level shifter, converged. The exact cause was not
   found. The whole-circuit decks now skip the operating point (``uic``) and ramp the supplies from
   zero in the power-up order of the datasheet's power-up rule, vddd first and vdda 0.1 us later, with pd high
   throughout, so every run also powers the macro up the way a chip will.

Sequencer counting clk_seq edges twice
   With separate low and high thresholds the input bridge passed every edge through the unknown
   state, and Icarus saw two rising edges per clock. The sequencer then counted too fast and missed
   its hold edges, so ready never rose. The bridge now has one threshold at half of vddd.

Sequencer outputs in the wrong order
   d_cosim lists a vector from its top bit down, so the enables came out reversed. The top level
   lists the bits in that order.

Transient stopped on a clock edge
   The whole-circuit run stopped at a clk edge with a time step too small at the vddd source, which
   fed the switching standard cells with no impedance at all. The benches now feed both supplies
   through 0.5 ohm with an on-chip decoupling capacitor.

Time step too small
   Several whole-circuit runs stopped with a time step near 1e-21 s. The node named by ngspice was
   always the deck's last voltage source, so it did not point at the cause.

   The wake-up case with the clk fall 0.2 ns before the window edge stopped at 1.065 us, and the
   active run at 0.502 us, each just after an enable switched. A 50 ohm resistor in series with
   the named source did not help the first, nor a larger iteration limit the second. A step limit
   of 1 ns instead of 2 or 5 ns let both run through, and the whole-circuit decks use it. In the
   sfdr run at typical to 32 us it cost 7% more time.

   The sfdr run still stopped at exactly 31 us, where the pulse source driving clk starts a rise,
   at typical with a 2 ns limit and at fast with 1 ns. The step there was below the
   resolution of the time axis. A minimum breakpoint spacing of 1 ps did not help, and with clk
   delayed by 20 ns the run at fast stopped at 31.02 us, on the same edge. The sfdr, active and pd
   decks now make clk from a 1 MHz sine squared by a kit buffer, which sets no breakpoints. The
   wake-up deck keeps the pulse source, because it must place a clk fall within 0.2 ns of a
   clk_seq edge, and it runs for ten clk periods only. With the sine clock the sfdr runs at all
   three corners went through to the end.

First flagged sample held late
   With the hold guard at two clk_seq cycles, a clk fall 0.2 ns after the count's end was flagged,
   but the gate was still forced into track through the clock gate, because force_track reaches
   the gate through d_cosim, the bridge and a kit buffer about 1.5 ns after the clk_seq edge. M1
   then held when force_track fell. The wakeup run at typical with a 484 kHz input crossing 0.6 V at
   that fall measured the flagged sample 2.9 mV off steady state, while the DC cases passed. The
   guard is now three cycles, so the first flagged fall comes at least one clk_seq cycle after
   force_track falls. Rerun at typical with three cycles, the case read 0.10 mV off, and the worst
   wake-up of the six cases grew from 1.68 to 1.74 us. The wake-up figure now fails outright when
   the flagged sample is wrong, where before it was measured to the next correct sample.

One Icarus simulation per ngspice run
   A d_cosim instance can neither be reset nor used twice in one run, so the wake-up bench could
   not step through its cases. It is a command that runs one ngspice for each case.

Charge injection
----------------

Level-dependent pedestal from the dummy pulse's end
   The CI run of the first complete circuit showed HD2 of -68.9 dBc already on the hold node at
   typical and -67.3 dBc at fast. The ``pedestal`` bench (eleven DC levels, one hold each) gave a
   held error bowed by 354 uV over the range at typical, an HD2 equivalent of 70.3 dB. Runs with
   the dummy pulse taken from ideal sources found the cause. The pulse pass gate's pMOS turned
   off first, because dp_b came from one inverter and dp from two, so its nMOS alone released its
   channel charge onto the floating dummy gate, and that charge depends strongly on the gate-line
   level (the nMOS has little overdrive near 2.3 V). MD is on through the hold, so the step on its
   gate reaches vh through its channel. With ideal edges the curvature was 618 uV with the pMOS
   first, 105 uV with the nMOS first and 70 uV with both together. Starting the pulse 2 ns later,
   after M1 is off, changed nothing (69 uV either way). dp_b now comes from an inverter on dp, so
   the nMOS always turns off first. The curvature fell to 37, 26 and 69 uV at typical, slow and
   fast (HD2 equivalent 90.8, 96.5 and 83.5 dB), with the core, op-amp and R2 extracted.

Gate-loop bench
---------------

Operating point in hold found only by the transient fallback
   In hold, M1's gate is on vss and the dummy gate has no DC path, so vh and the dummy gate float
   and gmin and source stepping fail at every input level, while the three track points converge.
   Resistors of 1 Tohm from the floating nodes did not help. The bench now runs ``op`` before each
   pair of AC runs, prints the gate line, M1's gate and the op-amp's input voltage, and stops
   without a figure unless the op-amp inputs balance within 1 mV and M1's gate is at the gate
   line in track and at vss in hold.

Run time
--------

Extracted blocks nearly doubled the whole-circuit runs
   With Magic's netlists of the drawn blocks the sfdr run at typical took 37 minutes against 19 on
   the schematic, because Magic writes every finger as a transistor of its own (the op-amp's 28
   devices became 157) and the whole CI run would have passed its 150 CPU minutes. The macro's
   benches now simulate Magic's netlist with the parallel fingers of each device merged into one
   instance with m, every capacitor and the total junction areas kept. ngspice also cut trtol to
   1 for the sequencer's XSPICE devices, and the whole-circuit decks set ``xtrtol`` back to 7.
   The sfdr run at typical then took 20 minutes and read 79.74 dB against 79.65 dB before. The
   wake-up cases stop after four steady-state samples instead of six.

Comparison in a control line read as a redirect
   The first vddd-off and pd-pulse decks counted their failed checks with ``let n = (a > 0.3)``,
   which ngspice reads as an output redirect. The first vddd-off run gave no figure and is recorded
   as a failure, and the first pd-pulse run was stopped before its end. The decks use ``gt`` and
   ``lt``.

Layout
------

Input feedthrough in hold with the core drawn
   With the core extracted, the wake-up case with a 484 kHz input grew from 1.74 to 1.88 us at
   typical and 1.90 us at fast, against 2 us. The held output now drifts by about 0.7 mV while the
   input moves 0.5 V in the hold, through about 2.9 fF of wiring between vin and vh in the finger
   row, and the wake-up measure counts that drift as unsettled. The drift is linear in the input
   and the SFDR rows did not move, so the core was not redrawn, and the wake-up row keeps 0.1 us of
   margin at fast.

Thick-oxide spacing at the core's switch row
   Each gate switch had its own ThickGateOx box, 0.6 um from the next against the 0.86 um rule
   (TGO.e), and one came within 0.27 um of the well tie (TGO.b). One ThickGateOx box now covers
   the whole switch row.

Well around a tie under thick oxide
   NW.e1 asks for 0.62 um of n-well around an n+ tie inside ThickGateOx, and the kit cell's own
   0.24 um failed in the core and in R2. The wells are drawn 0.7 um around their ties.

Via spacing on the hold node
   The two Via1 cuts where vh leaves its Metal1 bus were 0.06 um apart against 0.22 um (V1.b).
   They were moved 0.31 um apart.

Open strips in the op-amp
   The Metal3 stubs of the row whose tracks run below it stopped short of their own vias, so every
   strip of that row was open. LVS found it at once. Each stub is now drawn from its lower to its
   upper end, whichever way it runs.

Contacts on contacts at the substrate ring corners
   The op-amp's first DRC run found the contacts of the horizontal ring strips on top of those of
   the ring sides (Cnt.b, CntB.a, M1.c1). The strip contacts now stop 0.8 um short of the corners.

Implant slivers between resistor units
   Kit rppd cells side by side at a 2.4 um pitch left slivers of pSD and EXTBlock 0.04 um wide
   between the units, which gave 212 pSD.b and EXTB.b errors. One pSD box and one EXTBlock box now
   cover the whole row, and one pSD box runs along each side of the substrate ring, whose corner
   strips had left pSD 0.24 um apart.

Sequencer flow
--------------

Core origin off the row grid
   A core whose lower edge sat at y = 17.64 um was moved by the floorplan to 18.90 um (IFP-0028),
   because the core origin must lie on the 3.78 um row height. The core area is now given on
   multiples of 3.78 um in y and 0.48 um in x.

Tool files outside the run folder
   Yosys and Qt wrote a Liberty cache and a runtime folder in /tmp and a history file in HOME. The
   flow bench now sets HOME, TMPDIR and XDG_RUNTIME_DIR inside its run folder.

No slack for each corner
   With two Liberty corners the stock reports and metrics give only the worst slack over both, and
   only for setup in the report. A hook after the final report (`flow/corner_slack.tcl`) writes the
   setup and hold slack of each corner, and the bench checks their minimum against the stock
   metrics.

Real-number model
-----------------

Model SFDR 3.6 dB above the transistors
   With the pedestal and the slope term alone the model read 83.4 dB at typical against 79.74 dB
   on the transistors. Ramps of both slopes at 1.52 V/us showed a pedestal that is even in the
   slope, -53 uV at typical, whose second harmonic adds in phase with the pedestal's own. A term
   q(vin)·(dvin/dt)² fitted from the even part of the ramp errors brought the model to 79.53 dB.

Model 2.4 dB below the transistors with the low-noise buffer
   With the new buffer the model read 79.47 dB against 81.83 dB on the transistors at typical (a
   CI run on 27cbf79). The pedestal and the model's characterisation decks held vh without the
   buffer, whose input pair now puts about 60 fF on it. Both decks now carry the buffer on vh
   with its own load, and the model reads 80.49 dB against 81.82 dB. The 1.3 dB left came from the
   slope terms' fit on ramps, which the fit on sine segments below removed.

Hold-edge fit on sines collapsed at slow
   With p, k and q fitted on held samples of sine segments and DC levels, the model read 118.6 dB
   at slow against 81.48 dB on the transistors. A DC level and a sine near its peak at the same
   input differ by about 40 uV at slow, through the input's second derivative, which p, k and q
   cannot express. Together with nearly collinear power terms this inflated the standard errors
   until every nonlinear term fell below three of them and was dropped. The hold edge now has a
   term r·d²vin/dt², the terms are Chebyshev polynomials of x/0.5 V, and q is fitted on
   s² − ω²(A² − x²), which vanishes on the record's sine. The fit's residual is 4.9 to 7.8 uV rms,
   and the model reads 0.13, 0.07 and 0.20 dB from the transistors at typical, slow and fast (the
   CI run on 0fc9e66).

No settling tail from the buffer alone
   The step term d(Δ) was to carry the 96.5 uV peak to peak of vout − vh − b(vh) that the sfdr
   record shows at typical at the converter's read. Driven stiff through 50 ohm with the record's
   own steps into the switched DAC, the buffer alone leaves 0.8, 0.4 and 7.7 uV peak to peak at
   typical, slow and fast, so no step term passes three standard errors and d(Δ) keeps only its
   constant. The kick bench sees the same, 1.5 uV at the read against a 4 us hold. In the sfdr
   record the residual is flat from 200 ns to the read and follows vh's level (a cubic in vh leaves
   4.1 uV rms), so it is a static difference between the buffer in the macro and the buffer alone,
   not a tail. Its cause has not been traced. The model meets its rows without it.

Gate-line tail at the fast corner
   At 125 C the gate line's last millivolts settle with a time constant near 55 ns, so it was
   still moving by 0.46 mV in the last 20 ns of the wake deck's forced track, and the fit refused
   the run. The wake deck now stays in track until 1.2 us after bias_en.

Long records too slow in Icarus
   A 10 ns internal step made each 4096-sample record take 15 s. A 50 ns step, static functions
   and a flag that skips the wake-up states once they have settled brought it under 3 s a record.

Synthesis hang under CI
   The first CI run of the flow stopped in synthesis for good: yosys reuses one yosys-abc process
   over a pipe and waits for its readline prompt, which never arrives when TERM is unset or dumb.
   The flow bench now runs the flow with TERM set to xterm.

Layout tools
------------

Merged fingers lost pre_layout=0
   The finger merge wrote back only the junctions, w, l and m, so the kit's model added its own
   overlap estimate on top of the extracted wiring (M1's gate-drain capacitance 11.36 fF in place
   of 6.45 fF, gate-loop phase margin 59.2 in place of 63.3 degrees at slow). The merge now groups
   on every other instance parameter and writes each one out.

Hold-node junction three times the drawn diffusion
   Magic gives a finger whose drain and source are one net only one side's diffusion, writes the
   node's Metal1 area and perimeter on the other side of the first such finger and zero on the
   rest. On vh that put 29.256 um² of Metal1 into one MD finger's source area, and the kit's model
   computed its own junctions for the fingers with zero, 41.2 um² in all against 14.29 um² drawn
   (about 23 fF at 0.6 V, 1.2% of the hold capacitor). The merge now measures the drawn source and
   drain diffusion of each labelled net in the GDS, gives the shorted fingers what the others
   leave of it, and fails where Magic's totals differ from the drawing.

Wide-line spacing check blind beside a wide line
   KLayout's separation check shields a pair by default, so two 0.5 um Metal2 lines 0.22 um apart
   and two 10.5 um Metal1 plates 0.40 um apart passed. The check now runs with shielding off and
   counts each gap once. The drawn blocks have no violation with it: the closest wide pairs are
   0.30 um in the core and 0.40 um in the op-amp, both on Metal2 under the 10 um width and run of
   the 0.6 um rule.

Hold edge and the core supply
-----------------------------

Hold edge moved 11.2 ps per mV of vddd at slow
   The clock shared the enables' level shifter, whose latch node is pulled down by an sg13_hv nMOS
   with about 0.27 V of overdrive at 1.08 V against a cross-coupled pMOS and two 37.5 fF power-up
   capacitors, so its delay followed vddd. The clock now has a shifter of its own
   (grulla_clkshift) with no latch and no capacitors, in which the hold edge is the turn-off of
   the input device rather than its pull-down: 0.56 ps/mV at slow.

Edge bench read 30% high with the sine-squared clock
   The first edge bench drove the clock gate from the sfdr bench's sine squared by a kit buffer,
   whose edges take 2.6 ns at slow, and the gate's input threshold moves with vddd against such
   an edge. The bench now drives clk from a pulse source with 0.1 ns edges through 50 ohm, as the
   wakeup bench does, so it measures the clock path itself.

Edge shift below the resolution of meas
   A meas in the control section keeps an instant rounded to 1 ps at 3 us, and a reset drops the
   first run's vectors. Each edge is now measured as its delay from clk's fall, and the first
   run's delays are kept as variables.

Ripple on vdda reaches the hold node
   With 30 mV peak at 109.375 kHz on vdda at slow the sfdr bench read 60.58 dB at vout and
   67.35 dB at vh, with the spur at the ripple's own frequency (the ripple run on 49bdba2). The
   earlier buffer, whose input pair had its n-well on the tail, kept vh at 78.86 dB in the same
   case (one sfdr_ripple_vdda run on e085765, outside the runs log). The low-noise buffer has the
   well on vdda, so the ripple most likely couples through the pair's gate-to-well capacitance into
   vh while it floats in hold, and the buffer's own supply rejection adds to it at vout. Not mended
   yet: the datasheet limits the ripple on vdda to 16 mV peak, which keeps 66 dB.

Wake-up at slow fails with the plain load
   A CI run on fc7e833, with the wakeup bench on a plain 2 pF capacitor to save CPU time, failed at
   slow: with pd released just before a clk fall and the input at 0.1 V, the flagged sample sat
   0.63 mV from its steady state against 0.49 mV allowed. With the switched DAC the same case
   passes (1.863 us at slow on 36be05d), so the bench drives the DAC again. The cause has not been
   traced, and the count has little margin left at slow with the low-noise buffer.

Benches
-------

sfdr bench left without a load
   Moving the 2 pF load out of the sampler's bench include left the sfdr deck with no load on
   vout for one commit. It was found before any run of that commit was recorded, and the deck now
   includes the converter's switched DAC.
