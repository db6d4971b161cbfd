grulla-sampler datasheet
========================

grulla-sampler is a track-and-hold hard macro for a 10-bit SAR converter on IHP SG13G2. It samples a
0.1 to 1.1 V single-ended input at 1 MS/s onto a 2 pF hold capacitor and drives the converter's
2 pF DAC through a unity-gain buffer. The sampling switch is a thick-oxide nMOS whose gate is driven
by an op-amp loop around a replica transistor, so that its overdrive, on-resistance and channel
charge stay flat over the input range and the threshold spread. A four-bit static trim code sets
the replica's reference resistor, and a power-down sequencer in the core supply times the wake-up
and raises ready once samples are valid.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - core supply of the sequencer, clock gate and level-shifter inputs
   * - vss
     - ground
     - 0 V
     - common ground
   * - vin
     - input
     - 0.1 to 1.1 V
     - analog input; sinks 25 uA of DC current while active
   * - vout
     - output
     - 0.1 to 1.1 V
     - held sample into the SAR DAC; undriven in power-down, when it can rise close to vdda, so the
       converter's switches on vout must stand vdda
   * - ibias
     - input
     - near vss + 0.8 V
     - 10 uA reference current sourced into the pin
   * - clk
     - input
     - vddd
     - sample clock, 1 MHz, high is track, the fall is the hold edge
   * - clk_seq
     - input
     - vddd
     - sequencer clock, 16 MHz; it may stop once ready is high
   * - pd
     - input
     - vddd
     - power-down, active high, asynchronous
   * - trim[3:0]
     - input
     - vddd
     - R2 tap code, static; chosen for each part at the typical corner, code 8 on the nominal part
   * - ready
     - output
     - vddd
     - high while samples are valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - analog supply vdda
     - 3.0 to 3.6 V
   * - core supply vddd
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - input vin
     - 0.1 to 1.1 V, and never above vdda + 0.3 V
   * - source impedance of vin
     - 50 ohm, as simulated
   * - load on vout
     - the converter's 2 pF DAC, connected in hold, as in Converter's sampling load below
   * - ripple on vdda
     - at most 16 mV peak near 109 kHz, as in Supply ripple below
   * - clk edges
     - fast, as simulated with 0.1 ns in the edge bench
   * - sample rate
     - 1 MS/s, clk high for half the period

The corners are typical (tt, 3.3 V and 1.2 V, 25 C), slow (ss, 3.0 V and 1.08 V, -40 C,
worst-case resistors and capacitors) and fast (ff, 3.6 V and 1.32 V, 125 C, best-case resistors and
capacitors). The trim code is chosen once at typical and held at every corner.

Power-up and wake-up
--------------------

pd is the sequencer's only reset. It must be high from before vddd rises until both supplies are in
range, and it must be raised again before either supply is lost. With vdda absent the input
back-powers vdda through R2 and its current source, so vin must stay below vdda + 0.3 V.

After pd falls the sequencer enables the bias, then the op-amp and buffer, then the gate loop, and
holds the switch in track for three clk_seq cycles while the loop settles. The clock gate is open
during the forced track, and the forcing ends at the count's end, so the flagged sample is always
held by a fall of clk itself. ready rises after the first clk fall that comes more than one clk_seq
cycle after that count, and the sample of that fall is the first valid one. A rise of pd drops ready
and every enable at once.

In power-down the buffer is off and vout is undriven: with the converter's DAC switch open it can
rise close to vdda, so the converter's switches on vout must stand vdda, not only the 0.1 to 1.1 V
of the held sample.

Characteristics
---------------

Every row of the specification and the project's own rows are listed at each corner they are judged
at, from the CI run of ``.ci/run`` on a clean clone of commit 0fc9e66 (2026-12-25), in which every
configuration ended with SIGNOFF PASS. The op-amp, the core (replica, switch and dummy) and R2 are
simulated from their extracted layouts, capacitance only, with the parallel fingers of a device
merged. The merge keeps every instance parameter of the fingers, pre_layout=0 among them, so the
kit's model adds no overlap estimate of its own, and gives each labelled net the source and drain
diffusion drawn in the GDS. The bias cell, hold capacitor, buffer, clock generator and level
shifters are schematics with estimated wire loads. Figures marked model come from the real-number
model, whose parameters the sfdr and model benches fit from block simulations at the same corner
(Model in the README). The logic
rows come from the sequencer's RTL in Icarus, and the flow rows from the kit's stock OpenROAD flow
on the same RTL. The ron_trim rows pick, in each run, the code nearest 200 ohm at 0.6 V input.

.. rows begin (written by scripts/datasheet_table.py from the signoff run on commit 0fc9e66)

The figures come from the signoff run on commit 0fc9e66, simulated on transistors with the core, op-amp and R2 extracted unless the row names another source. Each corner gives the worst of its mismatch samples, and Min and Max are the lowest and highest of the corner columns.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Slow
     - Fast
     - Unit
   * - SFDR at the buffer output, typical corner (sfdr_typical)
     - at least 66
     - 81.82
     - 81.82
     - 81.82
     - 
     - 
     - dB
   * - SFDR at the buffer output, every corner (sfdr)
     - at least 66
     - 75.88
     - 81.82
     - 81.82
     - 81.48
     - 75.88
     - dB
   * - SFDR at the typical corner, stretch (sfdr_stretch)
     - at least 80 (stretch)
     - 81.82
     - 81.82
     - 81.82
     - 
     - 
     - dB
   * - Ron deviation from its own mean, 0.1 to 1.1 V input (ron_flatness)
     - at most 5
     - 0.2916
     - 0.2916
     - 0.334
     - 0.334
     - 0.3029
     - %
   * - Ron deviation from its own mean, with mismatch, every corner (ron_flatness_mismatch)
     - at most 5
     - 0.3495
     - 0.3732
     - 0.4495
     - 0.4495
     - 0.3495
     - %
   * - Ron after trim against 200 ohm, typical corner (ron_trimmed)
     - at most 5
     - 0.7964
     - 0.7964
     - 0.7964
     - 
     - 
     - %
   * - Ron after trim against 200 ohm, with mismatch, typical corner (ron_trimmed_mismatch)
     - at most 5
     - 1.084
     - 1.084
     - 1.084
     - 
     - 
     - %
   * - gate-loop phase margin over the input range, track and hold (gate_loop_pm)
     - at least 55
     - 63.25
     - 74.82
     - 82.41
     - 63.25
     - 82.41
     - deg
   * - buffer phase margin with the 2 pF load, over the input range (buffer_pm)
     - at least 55
     - 67.53
     - 71.99
     - 75.77
     - 75.77
     - 67.53
     - deg
   * - power-down exit to a sample settled within 0.5 LSB (wakeup)
     - at most 2
     - 1.863
     - 1.874
     - 1.894
     - 1.863
     - 1.894
     - us
   * - analog-supply current in power-down (pd_current)
     - at most 100
     - 40.66
     - 
     - 40.66
     - 
     - 40.66
     - nA
   * - active current of both supplies together (active_current)
     - at most 400
     - 361.4
     - 361.4
     - 361.4
     - 
     - 
     - uA
   * - model SFDR against the transistors, same record (model_agreement)
     - at most 3
     - 0.13
     - 0.13
     - 0.13
     - 
     - 
     - dB
   * - self-checking sequencer bench around the model (logic_bench, RTL in Icarus)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - 
     - 
   * - outputs unknown after reset, Icarus (logic_reset, RTL in Icarus)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - 
     - 
   * - routing violations after the stock flow (flow_violations, OpenROAD flow)
     - at most 0
     - 0
     - 0
     - 0
     - 
     - 
     - 
   * - worst setup or hold slack, slow Liberty corner, 5% derate (flow_slack_slow, OpenROAD flow)
     - at least 0
     - 0.371
     - 0.371
     - 0.371
     - 
     - 
     - ns
   * - worst setup or hold slack, fast Liberty corner, 5% derate (flow_slack_fast, OpenROAD flow)
     - at least 0
     - 0.1248
     - 0.1248
     - 0.1248
     - 
     - 
     - ns
   * - model SFDR against the transistors on the sfdr bench's 64 samples, the difference's magnitude (model_error)
     - at most 1
     - 0.07
     - 0.13
     - 0.2
     - 0.07
     - 0.2
     - dB
   * - HD2 equivalent of the held pedestal's bow over 0.1 to 1.1 V, for 1.0 Vpp (pedestal_hd2)
     - at least 72
     - 83.85
     - 90.96
     - 96.45
     - 96.45
     - 83.85
     - dB
   * - buffer slew rate into 2 pF, 20 to 80% of a 1 V input step, the worse of rising and falling (buffer_slew)
     - at least 10
     - 10.79
     - 11.92
     - 12.91
     - 10.79
     - 12.91
     - V/us
   * - output noise of the held sample, an estimate from .noise: the track-mode hold node and the buffer on a held level, added in power (noise_uv)
     - at most 150
     - 100.9
     - 118.6
     - 143.8
     - 100.9
     - 143.8
     - uV
   * - buffer alone into the switched 2 pF DAC, vout at 0.1 and 1.1 V, plate reset to vss and to 1.2 V: switch closing to vout within 0.5 LSB of its settled value from a 4 us hold at the same level, the worst (kick_ns)
     - at most 250
     - 135.6
     - 135.6
     - 142.4
     - 142.4
     - 136.5
     - ns
   * - hold edge's shift per mV of vddd, worse of 0.1 and 1.1 V input (edge_ps_per_mv)
     - at most 3
     - 0.06185
     - 0.1953
     - 0.5549
     - 0.5549
     - 0.06185
     - ps/mV
   * - model SFDR, worst of 4096-sample records at 10, 250 and 490 kHz and 0.2, 0.5 and 1.0 Vpp, typical corner (sfdr_long_typ, model)
     - at least 66
     - 81.56
     - 81.56
     - 81.56
     - 
     - 
     - dB
   * - model SFDR, worst of the long records, slow corner (sfdr_long_slow, model)
     - at least 66
     - 81.43
     - 
     - 81.43
     - 81.43
     - 
     - dB
   * - model SFDR, worst of the long records, fast corner (sfdr_long_fast, model)
     - at least 66
     - 75.98
     - 
     - 75.98
     - 
     - 75.98
     - dB

.. rows end

The drawn blocks are judged alone in configurations of their own, each on its extracted layout,
with zero DRC errors in the kit's deck and an LVS match in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typ
     - Slow
     - Fast
     - Unit
   * - M1's on-resistance through the track pass, gate line at 2.0 V (core_ron)
     - 100 to 172
     - 126.9
     - 104.9
     - 163.7
     - ohm
   * - Op-amp DC gain into the gate-line load at 1.1 V common mode (opamp_gain)
     - at least 80
     - 83.22
     - 84.18
     - 80.40
     - dB
   * - Op-amp CMRR at the same common mode, without mismatch (printed beside opamp_gain)
     - none
     - 140.9
     - 147.5
     - 134.8
     - dB
   * - R2 at code 8 (r2_code8)
     - 3000 to 3830
     - 3410
     - 3683
     - 3117
     - ohm

The model's own figures in the same run, beside the transistors'. The sfdr bench fits the model at
each corner beside its transistor record and runs it on the same 64 samples, and the model bench
runs the long records and the wake-up cases:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typ
     - Slow
     - Fast
   * - SFDR on the sfdr bench's 64-sample record, model
     - 81.69 dB
     - 81.55 dB
     - 76.08 dB
   * - SFDR on the same record, transistors with the core, op-amp and R2 extracted (sfdr bench)
     - 81.82 dB
     - 81.48 dB
     - 75.88 dB
   * - SFDR, 4096 samples at 490 kHz and 1.0 Vpp, model
     - 81.56 dB
     - 81.43 dB
     - 75.98 dB
   * - SFDR, 4096 samples at 10 kHz and 1.0 Vpp, model
     - 90.53 dB
     - 97.03 dB
     - 82.85 dB
   * - Wake-up, model
     - 1.894 us
     - 1.844 us
     - 1.944 us
   * - Wake-up, transistors with the core, op-amp and R2 extracted (wakeup bench)
     - 1.874 us
     - 1.863 us
     - 1.894 us
   * - Ron of M1, mean over 0.1 to 1.1 V with code 8 (ron bench, no limit away from typical)
     - 198.4 ohm
     - 203.4 ohm
     - 187.3 ohm

The second harmonic sets the SFDR at every corner, and it is already present on the hold node, whose
SFDR is 81.09, 81.14 and 75.82 dB at typical, slow and fast. HD3 lies 94.9, 97.5 and 86.8 dB below
the carrier at vout. The sfdr deck runs at reltol 1e-5 with a 2 ns step limit, which moved the
figure by at most 0.03 dB against reltol 1e-6 with a 1 ns limit at every corner (the sfdr-reltol run
in the runs log). The model's worst long record is the one at 490 kHz and 1.0 Vpp at every corner.

The wake-up figure is set by the case with a 484 kHz input, where the held output still moves during
the hold, because the drawn core couples vin to vh through about 2.9 fF of wiring and the input
keeps moving. The figure counts that drift as unsettled. The drift is a linear term and costs no
SFDR.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
held sample is an estimate from ``.noise`` (``benches/noise.sp``, row noise_uv). The track-mode
noise on the hold node, integrated from 1 Hz to 10 GHz, is what the hold edge freezes. The buffer's
output noise with its input on a held 0.6 V is added in power, because the converter samples it
again at the end of the hold. The gate loop carries the core, op-amp and R2 extracted, and every
rppd resistor contributes its own thermal noise to the estimate.

.. list-table::
   :header-rows: 1

   * - Estimate
     - Typical
     - Slow
     - Fast
   * - hold node in track (kT/C and the switch)
     - 44.5 uV rms
     - 37.6 uV rms
     - 54.1 uV rms
   * - buffer output, input held
     - 109.9 uV rms
     - 93.6 uV rms
     - 133.3 uV rms
   * - held sample, both together (row noise_uv, at most 150)
     - 118.6 uV rms
     - 100.9 uV rms
     - 143.8 uV rms
   * - SNR of the held sample alone for 1.0 Vpp
     - 69.5 dB
     - 70.9 dB
     - 67.8 dB

The figures come from the ``noise`` run on commit 3bccb26 (``doc/runs.rst``), and the CI run named
above the table gives the same totals. The hold node's share agrees with kT/C for 2.1 pF. With the
converter's 282 uV rms of quantisation noise for a 1.0 V range, the held sample's noise lowers the
converter's SNR by 0.7 dB at typical and 1.0 dB at fast.

Converter's sampling load
-------------------------

The benches drive the converter's DAC as the converter does: a 2 pF cap_cmim behind a transmission
gate of sg13_hv devices (about 200 ohm), closed from 20 ns after the hold edge until 10 ns before
the end of hold, and reset during track to vss and to 1.2 V by turns (``benches/dac_load.inc``).
The switches are driven at the analog supply's level by pulse sources of their own with 1 ns edges
through 200 ohm, so the sampling instant is the same at every corner and the macro's supply currents
stay its own.
The converter's sampling instant, 2 ns before the DAC switch opens, is where sfdr and wakeup read
vout. The kick bench runs the buffer alone into the same DAC at 0.1 and 1.1 V and gives the time
from the switch's closing until vout stays within 0.5 LSB of its settled value, which a second run
at each level takes from one closing held for 4 us with the plate's resets off. The bench also
prints how far vout still is from that value at the sampling instant (``kick_residual_uv``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - kick recovery, worst of both levels and both resets (row kick_ns, at most 250)
     - 135.6 ns
     - 142.4 ns
     - 136.5 ns
   * - vout's distance from its settled value at the sampling instant, worst level
     - 1.5 uV
     - 1.7 uV
     - 1.6 uV
   * - buffer slew, 20 to 80% of a 1 V step, worse direction (row buffer_slew, at least 10)
     - 11.9 V/us
     - 10.8 V/us
     - 12.9 V/us

The falling kick, a plate at 1.2 V closed onto vout at 0.1 V, sets the figure, and the output
stage's 100 uA class-A sink recovers it. At the sampling instant the DAC plate's SFDR lies within
0.03 dB of vout's at every corner in the sfdr bench.

Supply ripple
-------------

The sample clock has a level shifter of its own (grulla_clkshift), in which the hold edge is the
turn-off of the input device, so the edge hardly moves with vddd. The edge bench drives the clock
gate, that shifter and the clock generator into the core's switch gates, with the gate loop closed
and vddd 10 mV above and below its corner value, and takes the hold edge where M1's gate falls
through vin + 0.7 V, at 0.1 and 1.1 V in.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - hold edge's shift with vddd, worse input (row edge_ps_per_mv, at most 3)
     - 0.20 ps/mV
     - 0.55 ps/mV
     - 0.06 ps/mV

The row is measured with 0.1 ns edges on clk. The clock gate's input threshold follows vddd, so a
slower clk edge adds to the shift, and clk should come from a driver with fast edges.

``make ripple`` runs the sfdr bench at slow with 30 mV peak at 109.375 kHz on one supply at a time
(the ripple run on 49bdba2 in ``doc/runs.rst``). On vdda the ripple reaches the floating hold node
through the buffer's input pair, whose n-well sits on vdda. The SFDR scales with the ripple's
amplitude where the ripple's spur sets it, which gives the ripple that keeps 66 dB:

.. list-table::
   :header-rows: 1

   * - Supply
     - SFDR at vout with 30 mV peak
     - Largest spur
     - Ripple that keeps 66 dB
   * - vddd
     - 77.96 dB
     - the input frequency plus and minus the ripple's, from the hold edge
     - about 120 mV peak, more than the core supply's range allows
   * - vdda
     - 60.58 dB, with 67.35 dB at vh
     - the ripple's own frequency, on vh and vout
     - 16 mV peak

Curves
------

The curves are drawn by ``scripts/plot_datasheet.py`` (``make datasheet``) from the run folders of
the CI run named above the table, and each carries that run's commit. The model's sweeps are the
records that the model bench of that run wrote at each corner.

.. image:: sfdr_transient.png

Two sample periods of the sfdr bench at typical in the same run, with the input, the gate line, the
hold node and the output. The gate line follows the input while clk is high and through the hold as
well, because the replica keeps tracking, while the hold node stays flat and the output takes the
DAC's kick 20 ns into the hold and recovers from it. The plot is drawn by ``scripts/plot_sfdr.py``
from the run's folder (``make plot`` runs the bench first).

.. image:: spectrum_typ.png

The output spectrum at typical. Left, the transistors' 64-sample record of the sfdr bench at
484.375 kHz. Right, the model's 4096-sample record at 490.0 kHz, which carries no noise, so only
its harmonics stand above the floor.

.. image:: sfdr_model.png

SFDR of the model against input frequency at 1.0 Vpp, and against input swing near 490 kHz, at
the three corners. The second harmonic sets the SFDR everywhere. At low frequency the bow of the
DC pedestal sets it, smallest at slow and largest at fast as the pedestal bench shows, and toward
Nyquist the slope terms of the hold edge take over.

.. image:: ron_corners.png

On-resistance of M1 against the input at the three corners with code 8, from the extracted core,
op-amp and R2. The code is held from typical, so the level moves over the corners with R2's spread
and with the replica's ratio to M1, which partly cancel, while each curve stays flat within 0.34%.

.. image:: wakeup.png

The wake-up at typical in the case that gives the longest figure: pd falls at 0, the input is a
484 kHz sine, and the clk fall comes just before ready's window opens, so ready flags the next
one. The dotted line is the flagged fall and the dashed line the instant from which the held
output stays within 0.5 LSB.

Test benches
------------

The whole-circuit benches (sfdr, wakeup, pd and active) feed vin from a 50 ohm source and each
supply through 0.5 ohm with an on-chip cap_cmim. sfdr, wakeup and active drive the converter's DAC
from vout, as in Converter's sampling load above, while pd and the runs outside CI load vout with a
plain 2 pF cap_cmim. The benches start from zero supplies in the order of the power-up rule, with
vddd first, vdda 0.1 us later and pd high until both are up. The decks skip the operating point and
set ``rshunt`` to 1e12 ohm, which adds less than 2 nA. clk comes from a 1 MHz sine squared by a kit
buffer, and the sfdr bench stops clk_seq once ready is high. The wakeup bench uses a pulse source to
place a clk fall within 0.2 ns of a clk_seq edge. It releases pd at the two phases that put the
count's end just before and just after a clk fall, with the input at 0.1 V, at 1.1 V and on the 484
kHz sine, six runs in all. Each run keeps clk_seq going until ready has risen, with one edge to
spare, and stops 5 ns after its last read. The steady state comes from the held samples after the
flagged one, one for a DC input and three for the sine, which fit its offset, gain and slope. The
whole-circuit decks set ngspice's ``xtrtol`` to 7, because ngspice otherwise cuts trtol to 1 for the
sequencer's XSPICE devices.

The pedestal bench holds eleven DC levels from 0.1 to 1.1 V, one hold each, on the gate loop, core,
R2, hold capacitor, clock generator and buffer. It prints the held error's bow after a straight-line
fit (``curvature_uv``) and the HD2 that its quadratic term gives for 1.0 Vpp (``hd2_db``, row
pedestal_hd2). The loop bench prints each operating point before its AC runs and gives no figure
unless it is the track or hold state meant. The buffer bench prints the phase margin by a Tian probe
at 0.1, 0.6 and 1.1 V, and the slew rate of a 1 V step up and down into the 2 pF load.

Sequencer verification and flow
-------------------------------

The ``logic`` bench compiles two Icarus testbenches. ``rtl/grulla_seq_tb.sv`` drives the model with
the sequencer through 32 wake-ups at every clk_seq phase of the clk period (seed 1207) and four
wake-ups cut short by pd. It checks each enable against counts of its own, the forced track and the
clock gate, ready's window, and the flagged sample against a second model woken long before, raises
pd in mid-hold and wakes again. ``rtl/grulla_seq_reset_tb.sv`` starts every flip-flop unknown,
raises pd with the clocks running and with them stopped, and counts the outputs left unknown. A
missing clear shows only where it reaches an output. The clk synchroniser refills from clk before it
is used, so a synchroniser stage left uncleared would pass the reset test.

``flow/flow_run.py`` runs the kit's stock OpenROAD flow on ``rtl/grulla_seq.sv`` with the slow and
fast Liberty corners, a 16 MHz clock on clk_seq, a 5% derate, pd as an asynchronous input and clk as
a synchronised data input (``flow/config.mk``, ``flow/grulla_seq.sdc``). The stock reports give only
the worst slack over both corners, so a hook after the final report (``flow/corner_slack.tcl``)
writes the setup and hold slack of each corner, and the bench checks their minimum against the stock
metrics. The final session extracts one set of parasitics, which both corners share, and the
Liberty files are the flow platform's own (dated June 2025, against November 2025 for the PDK's
copy).

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn as
   * - grulla_core
     - one row of 1.9/0.45 um fingers on continuous diffusion, D, MD×4, M1×8, X, M2, X, M1×8, MD×4,
       D, with D and X on vss, a substrate ring, and the 0.85 pF gate-line capacitor beside the row
   * - grulla_opamp
     - the input pair as a common-centroid quad with dummies in an n-well tied to tail, fold sinks
       and top mirror interdigitated with end dummies, and the nMOS in a substrate ring
   * - grulla_r2
     - 43 equal 2 x 0.505 um rppd units in one row (41 and a dummy at each end) with the taps in
       metal, and the tap tree beside it

``make rules`` measures the latch-up tie distance (LU.b) and the spacing beside wide lines on each
GDS with the project's own script, beside the kit's DRC deck. The three drawn blocks are pictured by
``make layout-plots``.

.. image:: layout_grulla_core.png

.. image:: layout_grulla_opamp.png

.. image:: layout_grulla_r2.png
