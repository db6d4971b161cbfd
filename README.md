# grulla-sampler

grulla-sampler is the track-and-hold hard macro in front of a 10-bit SAR converter on IHP SG13G2. It
samples a 0.1 to 1.1 V single-ended input at 1 MS/s onto a 2 pF hold capacitor and drives the
converter's 2 pF DAC through a unity-gain buffer, aiming at 66 dB SFDR for a 1.0 Vpp input near
Nyquist.

The sampling switch M1 is a thick-oxide nMOS whose gate is driven by a replica loop. An op-amp holds
the on-resistance of a one-unit replica M2, whose source follows the input, equal to a trimmed rppd
resistor R2 carrying the same 12.5 uA. M1 is 16 units of the replica with a half-size dummy MD and
shares its gate line, so its overdrive, on-resistance and channel charge stay flat over the input
and the threshold spread. The analog blocks run from the 3.3 V supply; the 1.2 V core supply feeds
the power-down sequencer, the clock gate and the input side of the level shifters.

```
                 ibias           trim[3:0]
                   |                 |
 clk ──> clock gate ──> level shift ──> clkgen ──> gate switches ──┐
 clk_seq, pd ──> grulla_seq ──> level shift ──> enables            │
                                                                   v
 vin ──┬──────────────── M1 (16 units) ──────── vh ──┬── buffer ──> vout (2 pF)
       │                                             │
       ├── M2 (1 unit) ── A ──┐          MD (8 units) CH 2 pF
       │                  (+) op-amp ── vg ──> M1, M2, MD gates, 0.85 pF
       └── R2 tap ─────── B ──┘ (-)
```

## Results

The op-amp, the core (replica, switch, dummy and their gate switches) and R2 are drawn by KLayout
scripts and simulated extracted in every bench of the macro: Magic's capacitance extraction of
each, with the parallel fingers of a device merged into one instance (`layout/merge_parallel.py`).
The merge keeps every instance parameter of the fingers (`pre_layout=0` among them, so the kit's
model adds no overlap estimate of its own), and gives each labelled net the source and drain
diffusion measured in the GDS. The bias cell, hold capacitor, buffer, clock generator and level
shifters are schematics with the estimated wire loads of the top level, the sequencer runs in
Icarus through d_cosim, and kit standard cells sit between them. The figures come from a run of
`.ci/run` on a clean clone of commit 36be05d on 2026-12-25, with an empty HOME. The corners are
typical (tt, 3.3 V, 25 C), slow (ss, 3.0 V, -40 C, worst-case passives) and fast (ff, 3.6 V,
125 C, best-case passives), with vddd at 1.2, 1.08 and 1.32 V. The datasheet
(`doc/datasheet.rst`) lists the same rows with their curves.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| SFDR at vout, 484.375 kHz, 1.0 Vpp, 1 MS/s, into the converter's switched DAC (transistors, extracted core, op-amp, R2) | at least 66 dB | 81.82 dB | 81.48 dB | 75.88 dB |
| SFDR, stretch goal | at least 80 dB | 81.82 dB, met | | |
| Ron flatness, 0.1 to 1.1 V | within 5% | 0.29% | 0.33% | 0.30% |
| Ron flatness, 10 mismatch samples, worst | within 5% | 0.37% | 0.45% | 0.35% |
| Ron after trim, error from 200 ohm (code 8) | within 5% | 0.80% | | |
| Ron after trim, 10 mismatch samples, worst | within 5% | 1.08% | | |
| Gate-loop phase margin, worst of track and hold at 0.1, 0.6 and 1.1 V | at least 55 degrees | 74.8 | 63.3 | 82.4 |
| Buffer phase margin, worst of 0.1, 0.6 and 1.1 V | at least 55 degrees | 72.0 | 75.8 | 67.5 |
| Wake-up, pd release to a settled flagged sample | at most 2 us | 1.874 us | 1.863 us | 1.894 us |
| vdda current in power-down, clocks running | at most 100 nA | | | 40.7 nA |
| Active current, both supplies and the bias pin | at most 400 uA | 361.4 uA | | |
| Model SFDR against the transistors, same 64-sample record | within 3 dB | 1.32 dB | | |
| Sequencer bench around the model, failed checks (RTL in Icarus) | none | 0 | | |
| Reset test, outputs unknown after pd (Icarus) | none | 0 | | |
| Routing violations of the sequencer (OpenROAD flow) | none | 0 | | |
| Worst setup or hold slack, slow Liberty corner, 5% derate | at least 0 ns | 0.371 ns | | |
| Worst setup or hold slack, fast Liberty corner, 5% derate | at least 0 ns | 0.125 ns | | |
| Pedestal's HD2 equivalent, 1.0 Vpp (the project's own row) | at least 72 dB | 91.0 dB | 96.5 dB | 83.9 dB |
| Model SFDR, worst of nine 4096-sample records (the project's own rows, model) | at least 66 dB | 80.37 dB | 79.85 dB | 77.16 dB |
| Noise of the held sample, estimate from `.noise` (own row) | at most 150 uV rms | 118.6 uV | 100.9 uV | 143.8 uV |
| Buffer slew into 2 pF, worse direction (own row) | at least 10 V/us | 11.9 V/us | 10.8 V/us | 12.9 V/us |
| vout back within 0.5 LSB after the DAC's kick, worst case (own row) | at most 250 ns | 135.6 ns | 142.4 ns | 136.6 ns |
| Hold edge's shift per mV of vddd, worse input (own row) | at most 3 ps/mV | 0.20 | 0.55 | 0.06 |

The logic and flow rows are single runs, printed in the typical column. The flow times the
sequencer at its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session.

The second harmonic sets the SFDR at every corner, and it is already on the hold node: the SFDR of
vh is 81.09, 81.14 and 75.82 dB at typical, slow and fast, and HD3 lies 94.9, 97.5 and 86.8 dB
below the carrier at vout. The DAC plate reads within 0.03 dB of vout at the converter's sampling
instant. The sfdr deck runs at reltol 1e-5 with a 2 ns step limit, which moved the figure by at
most 0.03 dB against reltol 1e-6 with a 1 ns limit at every corner (the sfdr-reltol run in
`doc/runs.rst`). The first complete circuit read 68.8, 74.7 and 67.1 dB, limited by a
level-dependent pedestal from the dummy pulse's pass gate, whose fix is in `doc/failures.rst`.

The model's SFDR on the same 64-sample record is 80.49, 79.96 and 77.25 dB at typical, slow and
fast. It reads 1.32 dB below the transistors at typical, where the run before the characterisation
decks carried the buffer on vh read 2.36 dB (see `doc/failures.rst`). Its worst long record is
always the one at 490 kHz and 1.0 Vpp. At 10 kHz and 1.0 Vpp it reads 91.0, 96.3 and 82.4 dB, set
by the bow of the DC pedestal, and the slope terms of the hold edge take over toward Nyquist. The
model's own wake-up time is 1.894, 1.844 and 1.944 us against 1.874, 1.863 and 1.894 us on the transistors, from the same run.

The wake-up figure is set by the case with a 484 kHz input, where the held output still moves
during the hold, because the drawn core couples vin to vh through about 2.9 fF of wiring and the
input keeps moving. The figure counts that drift as unsettled. The drift is a linear term and costs
no SFDR. The wakeup bench drives the switched DAC as well, which took 14% more CPU time at typical
(the dac-timing runs in `doc/runs.rst`). A CI run on fc7e833 with the plain capacitor in its place
failed the wakeup bench at slow: the first flagged sample at 0.1 V sat 0.63 mV from its steady
state, against 0.49 mV allowed, so the wake-up count has little margin left at slow with the
low-noise buffer (see `doc/failures.rst`).

The held sample's noise is 118.6 uV rms at typical and 143.8 at fast, against the converter's own
282 uV of quantisation noise, which costs the converter 0.7 and 1.0 dB of SNR. The buffer sets it,
with the hold node's kT/C at 44.5 and 54.1 uV. The low-noise buffer runs its loads in strong
inversion with a 3.0 pF Miller capacitor, a 37 uA tail and a 100 uA output stage, so the active
current rose from 240 to 361 uA.

The clock has a level shifter of its own, so the hold edge moves 0.55 ps per mV of vddd at slow,
where the edge bench gave 11.16 with the shared shifter (one run on 9927553, outside the runs log).
With 30 mV peak at 109.375 kHz on vddd at slow the sfdr bench reads 77.96 dB, where the design
review found 64.22 dB with the shared shifter. The same ripple on vdda
takes it to 60.58 dB at vout and 67.35 dB at vh, with the spur at the ripple's own frequency,
because the low-noise buffer's input pair has its n-well on vdda beside the floating hold node.
The datasheet therefore limits the ripple on vdda to 16 mV peak. Both come from the ripple run on
49bdba2 in `doc/runs.rst`, and the vdda case is recorded there as failed against 66 dB.

Every configuration ended with SIGNOFF PASS: the macro with every binding row, the stretch row and
its own rows met, and the three drawn blocks with zero DRC errors, an LVS match and their own rows
met. The five planted faults were caught:

| Fault | Patch | Caught by |
|---|---|---|
| R2's current source left at the symbol's default length | `tests/faults/bias_source_default_length.patch` | row ron_trimmed, 128% off 200 ohm |
| the hold capacitor's width typed as 3.65 um (0.2 pF) | `tests/faults/hold_cap_width_decimal.patch` | row sfdr_long_fast of the model, 61.8 dB |
| the buffer's fold sinks drawn at the weak-inversion density of the earlier sheet | `tests/faults/buffer_sinks_weak_inversion.patch` | row noise_uv, 177.1 uV at fast |
| a hold guard of one clk_seq cycle in the sequencer | `tests/faults/seq_short_hold_guard.patch` | row logic_bench, 6 failed checks |
| a dummy strip of the core wired to vin | `tests/faults/core_dummy_on_vin.patch` | LVS of the core's own configuration |

The sign-off notes that the operating points of the ron_trim and loop benches converged through
ngspice's transient fallback; the loop bench prints and checks each of its points. The list of
open items, `signoff/pending`, is empty.

The run took 28 minutes on 8 cores and 148.8 minutes of user CPU time, as `.ci/run` printed
(budget 150), which leaves little room for the 2-core machine. Each sfdr corner took about 17 minutes of one core (ngspice's own count), and the
model bench's transistor record at typical as long again. The code of the landed commit is that of
36be05d: fc7e833 moved the wakeup bench to the plain load and ea5b832 moved it back, and the other
commits after 36be05d change only documents and plots.

![Two periods of the sfdr bench at typical](doc/sfdr_transient.png)

The plot shows the input, the gate line, the hold node and the output over two sample periods of
the sfdr bench at typical, from the same run. It is made by `benches/plot_sfdr.py` from the run's
folder (`make plot` runs the bench first). The gate line follows the input while clk is high and
through the hold as well, because the replica keeps tracking, while the hold node stays flat and
the output takes the DAC's kick 20 ns into the hold and recovers from it.

## Layout

| Block | Drawn as | Own row (its configuration) |
|---|---|---|
| grulla_core | one row of 1.9/0.45 um fingers on continuous diffusion, D, MD×4, M1×8, X, M2, X, M1×8, MD×4, D, with D and X on vss; substrate ring; 0.85 pF gate-line cap beside the row | M1's Ron through the track pass with the gate line at 2.0 V, 100 to 172 ohm |
| grulla_opamp | input pair as a common-centroid quad with dummies in an n-well tied to tail; fold sinks and top mirror interdigitated with end dummies; nMOS in a substrate ring | DC gain into the gate-line load at 1.1 V common mode, at least 80 dB at every corner (83.2, 84.2 and 80.4 dB), CMRR printed beside it |
| grulla_r2 | 43 equal 2 x 0.505 um rppd units in one row (41 and a dummy at each end), taps in metal; tap tree beside it | R2 at code 8, 3000 to 3830 ohm |

Each block has zero DRC errors in the kit's KLayout deck and an LVS match in its own
configuration, and `make rules` measures the latch-up tie distance (LU.b) and the spacing beside
wide lines on each GDS with the project's own script. The pictures are made by `make
layout-plots`.

![grulla_core](doc/layout_grulla_core.png)
![grulla_opamp](doc/layout_grulla_opamp.png)
![grulla_r2](doc/layout_grulla_r2.png)

## Running it

The project needs ngspice 45 with the d_cosim Icarus interface, Icarus Verilog, xschem, KLayout,
Magic and Netgen, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and the sign-off command `signoff`, which judges every figure against the
specification. Only a last line of `SIGNOFF PASS` from `signoff` means signed off; `SIGNOFF OPEN`
means that every failing item is on the list of open items in `signoff/pending`.

Set up a Python environment and run the whole-circuit SFDR bench at the typical corner, which
prints the SFDR, HD2 and HD3 of vout and of the hold node vh:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH="$PWD/.venv/bin:$PATH" make sfdr CORNER=typ

Build everything, run the tests and the rule checks, and run the sign-off whole on every
configuration in `signoff/`. `.ci/run` installs what it needs, calls this command and prints its
own user CPU time at the end:

    make check

`make BENCH CORNER=typ|slow|fast` runs any one bench (sfdr, pedestal, ron, ron_trim, loop, buffer,
kick, edge, wakeup, pd, active, model) at one corner, `make logic` and `make flow` run the
sequencer's two benches, and `signoff sim signoff/grulla.toml noise --corner typ` runs the noise
estimate. `make datasheet RUN=build/signoff/grulla` writes the datasheet's table of rows
(`benches/datasheet_table.py`) and draws its curves (`benches/plot_datasheet.py`) from the folders
of a whole signoff run made by `make signoff`, which records the run's commit there, and stamps
both with that commit.

The runs that CI cannot afford are make targets, each of which appends its result, failures too,
to `doc/runs.rst`: `crossings` (ron, loop, buffer, pedestal and pd at slow and 125 C, fast and
-40 C, fast and 125 C at 3.0 V and 1.08 V, and each process with the opposite passives),
`sfdr-reltol` (the sfdr deck of CI beside a reference at reltol 1e-6 and a 1 ns step limit, at
every corner, within 0.1 dB), `ripple` (sfdr at slow with 30 mV peak at 109.375 kHz on vddd, then
on vdda), `wakeup-phases` (all 16 clk_seq phases, 1.1 V input, at slow), `power-up` (vdda 20 us
after vddd), `vddd-off`, `pd-pulse` (pd raised for 200 ns in mid-hold) and `noise` (the parts of
the held sample's noise estimate at every corner; CI judges the total as row noise_uv). Their
corners and benches are in `benches/outside_ci.toml`.

## Benches

The whole-circuit benches (sfdr, wakeup, pd and active) feed vin from a 50 ohm source and feed
each supply through 0.5 ohm with an on-chip cap_cmim. sfdr, the model bench's transistor record,
wakeup and active drive the converter's DAC from vout (`benches/dac_load.inc`): a 2 pF cap_cmim behind a
transmission gate of sg13_hv devices (about 200 ohm), closed from 20 ns after the hold edge until
10 ns before the end of hold, and reset in track to vss and to 1.2 V by turns through kit nMOS
devices. The switches are driven at the analog supply's level by pulse sources of their own with
1 ns edges through 200 ohm, so the sampling instant is the same at every corner and the macro's
supply currents stay its own. sfdr reads vout 2 ns before the DAC switch opens and also prints
the SFDR of the DAC plate. pd and the runs outside CI load vout with a plain 2 pF cap_cmim
(`benches/plain_load.inc`). They start
from zero supplies in the order of the power-up rule below: vddd rises first, vdda 0.1 us later,
and pd stays high until both are up. The decks skip the operating point and set `rshunt` to
1e12 ohm, which adds less than 2 nA. clk comes from a 1 MHz sine squared by a kit buffer, except
in wakeup, which uses a pulse source to place a clk fall within 0.2 ns of a clk_seq edge. The sfdr
bench runs at reltol 1e-5 with a 2 ns step limit and stops clk_seq once ready is high. The whole-circuit decks set
ngspice's `xtrtol` to 7, because ngspice otherwise cuts trtol to 1 for the sequencer's XSPICE
devices.

The pedestal bench holds eleven DC levels from 0.1 to 1.1 V, one hold each, on the gate loop,
core, R2, hold capacitor, clock generator and buffer, and prints the held error's bow after a straight-line
fit (`curvature_uv`) and the HD2 that its quadratic term gives for 1.0 Vpp (`hd2_db`). The project
holds that HD2 equivalent at 72 dB or more at every corner (row pedestal_hd2). The loop bench
prints each operating point before its AC runs and gives no figure unless it is the track or hold
state meant.

The buffer bench prints the phase margin by a Tian probe at 0.1, 0.6 and 1.1 V and the slew rate,
20 to 80% of a 1 V step up and down into the 2 pF load, the worse of the two (row buffer_slew, at
least 10 V/us). The kick bench drives the converter's switched DAC (`benches/dac_load.inc`) from
the buffer alone at 0.1 and 1.1 V and prints the longest time from a closing of the DAC switch
until vout stays within 0.5 LSB of its value 2 ns before the switch opens (row kick_ns, at most
250 ns); the record holds closings after a reset of the plate to vss and to 1.2 V. The noise bench
is an estimate from `.noise`: the track-mode noise of the hold node and the buffer's output noise
on a held 0.6 V, added in power (row noise_uv, at most 150 uV).

The edge bench drives the clock path alone (clock gate, the clock's level shifter grulla_clkshift,
clock generator and the core's switch gates, with the gate loop closed) from a clk with 0.1 ns
edges, with vddd 10 mV above and below its corner value. The hold edge is the instant at which
M1's gate falls through vin + 0.7 V, at 0.1 and 1.1 V in, and the bench prints its shift per mV of
vddd, the worse of the two inputs (row edge_ps_per_mv, at most 3 ps/mV).

## Model

`model/grulla_sampler.sv` is a real-number model of the macro for Icarus, with the macro's pins
(vin and vout as reals) and the sequencer's own RTL inside it, so the same logic runs in the model
and in ngspice. It has one process for each part of the signal path:

| Part | Equation |
|---|---|
| track | vh follows vin through one pole, tau(vin) = (Ron(vin) + Rs)·(CH + Cp) |
| hold edge | vh = vin − tau·dvin/dt + p(vin) + k(vin)·dvin/dt + q(vin)·(dvin/dt)² |
| in hold | vh moves with vin through the switch's off-state coupling |
| buffer | vout = vh + e0 + e1·vh + e2·vh² + e3·vh³, settled with one time constant |
| wake-up | bias, op-amp and gate-line states settle from their enables, and the switch's overdrive follows the gate line |

The `model` bench fits these terms at each corner from block simulations of the drawn blocks
extracted: Ron from a DC sweep with the gate loop closed, p, k and q from held samples of six DC
levels and of ramps of both slopes at 1.52 V/us through four levels, the buffer's terms from its DC
transfer, and the settling of the gate line and the buffer from a run that steps the enables
through their level shifters as the sequencer steps them. The bias and op-amp start (40 ns each),
the hold node's own load and the switch's overdrive are design values. A term is kept only while its coefficient exceeds three standard errors. The fitted
parameters stay in the run folder. The bench then runs the model on the sfdr bench's 64-sample
record and on nine records of 4096 samples (10, 250 and 490 kHz at 0.2, 0.5 and 1.0 Vpp), and
prints the model's wake-up time. At typical it also runs the transistors' 64-sample record,
started at once beside the characterisation, and prints the difference of the two SFDRs. The
q(vin) term is not in the plan's equation: without it the model read 3.6 dB high (see
`doc/failures.rst`). The wake deck's held step at 1.1 V is -2.0 mV against -0.7 mV in the
pedestal deck, and that difference has not been traced.

## Sequencer verification and flow

The `logic` bench compiles two Icarus testbenches. `benches/logic_tb.sv` drives the model with
the sequencer through 32 wake-ups at every clk_seq phase of the clk period (seed 1207) and four
wake-ups cut short by pd. It checks each enable against counts of its own, the forced track and
the clock gate, ready's window, and the flagged sample against a second model woken long before,
raises pd in mid-hold and wakes again. `benches/reset_tb.sv` starts every flip-flop unknown,
raises pd with the clocks running and with them stopped, and counts the outputs left unknown. A
missing clear shows only where it reaches an output: the clk synchroniser refills from clk before
it is used, so a synchroniser stage left uncleared would pass the reset test.

`flow/flow_run.py` runs the kit's stock OpenROAD flow on `rtl/grulla_seq.sv` with the slow and
fast Liberty corners, a 16 MHz clock on clk_seq, a 5% derate, pd as an asynchronous input and clk
as a synchronised data input (`flow/config.mk`, `flow/grulla_seq.sdc`). The stock reports give
only the worst slack over both corners, so a hook after the final report
(`flow/corner_slack.tcl`) writes the setup and hold slack of each corner, and the bench checks
their minimum against the stock metrics. The final session extracts one set of parasitics, which
both corners share, and the Liberty files are the flow platform's own (dated June 2025, against
November 2025 for the PDK's copy).

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply |
| vss | ground | 0 V | common ground |
| vin | input | 0.1 to 1.1 V | analog input, sinks 25 uA of DC current while active |
| vout | output | 0.1 to 1.1 V | held sample into the SAR DAC (2 pF) |
| ibias | input | near vss + 0.8 V | 10 uA reference current sourced into the pin |
| clk | input | vddd | sample clock, 1 MHz, high is track, the fall is the hold edge |
| clk_seq | input | vddd | sequencer clock, 16 MHz; it may stop once ready is high |
| pd | input | vddd | power-down, active high, asynchronous |
| trim[3:0] | input | vddd | R2 tap code, static |
| ready | output | vddd | high while samples are valid |

pd is the sequencer's only reset. It must be high from before vddd rises until both supplies are
in range, and it must be raised again before either supply is lost. vin must stay below
vdda + 0.3 V, because with vdda absent the input back-powers vdda through R2 and the current
source.

After pd falls, the sequencer enables the bias, then the op-amp and buffer, then the gate loop,
and forces the switch into track for three clk_seq cycles while the loop settles. The clock gate is
open during the forced track, and the forcing ends at the count's end, so the flagged sample is
always held by a fall of clk itself. ready rises after the first clk fall that comes more than one
clk_seq cycle after the count's end, and the sample of that fall is the first valid one.

## Repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells; `grulla_r2.sch` is typed out by `grulla_r2.py` beside it, the others are entered by hand |
| `spice/` | the hand-written top level with its estimated wire loads |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the macro |
| `flow/` | the OpenROAD design configuration, constraints and bench of the sequencer |
| `layout/` | the KLayout scripts of the drawn blocks, the rule checks, the finger merge and the layout pictures |
| `benches/` | ngspice decks, Icarus testbenches, the Python that reads their output, the datasheet's plots and table, and the configuration of the runs outside CI |
| `signoff/` | the sign-off configurations (the macro and each drawn block), the locked limits and the open items |
| `tests/` | tests of the project's scripts, the rule-check cases' generator in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failures met on the way, the log of the runs outside CI, plots |
