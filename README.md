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
each, with the parallel fingers of a device merged into one instance (`layout/merge_parallel.py`),
every capacitor and junction area kept. The bias cell, hold capacitor, buffer, clock generator and
level shifters are schematics with the estimated wire loads of the top level, the sequencer runs
in Icarus through d_cosim, and kit standard cells sit between them. The figures come from a run of
`.ci/run` on a clean clone of commit 9ebb1a0 on 2026-12-25, with an empty HOME. The corners are
typical (tt, 3.3 V, 25 C), slow (ss, 3.0 V, -40 C, worst-case passives) and fast (ff, 3.6 V,
125 C, best-case passives), with vddd at 1.2, 1.08 and 1.32 V. The datasheet
(`doc/datasheet.rst`) lists the same rows with their source and its curves.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| SFDR at vout, 484.375 kHz, 1.0 Vpp, 1 MS/s (transistors, extracted core, op-amp, R2) | at least 66 dB | 79.74 dB | 78.89 dB | 76.04 dB |
| SFDR, stretch goal | at least 80 dB | 79.74 dB, not met | | |
| Ron flatness, 0.1 to 1.1 V | within 5% | 0.29% | 0.33% | 0.30% |
| Ron flatness, 10 mismatch samples, worst | within 5% | 0.37% | 0.45% | 0.35% |
| Ron after trim, error from 200 ohm (code 8) | within 5% | 0.80% | | |
| Ron after trim, 10 mismatch samples, worst | within 5% | 1.08% | | |
| Gate-loop phase margin, worst of track and hold at 0.1, 0.6 and 1.1 V | at least 55 degrees | 71.9 | 59.2 | 80.7 |
| Buffer phase margin, worst of 0.1, 0.6 and 1.1 V | at least 55 degrees | 76.0 | 70.2 | 72.2 |
| Wake-up, pd release to a settled flagged sample | at most 2 us | 1.881 us | 1.861 us | 1.901 us |
| vdda current in power-down, clocks running | at most 100 nA | | | 46.2 nA |
| Active current, both supplies and the bias pin | at most 400 uA | 239.7 uA | | |
| Model SFDR against the transistors, same 64-sample record | within 3 dB | 0.21 dB | | |
| Sequencer bench around the model, failed checks (RTL in Icarus) | none | 0 | | |
| Reset test, outputs unknown after pd (Icarus) | none | 0 | | |
| Routing violations of the sequencer (OpenROAD flow) | none | 0 | | |
| Worst setup or hold slack, slow Liberty corner, 5% derate | at least 0 ns | 0.371 ns | | |
| Worst setup or hold slack, fast Liberty corner, 5% derate | at least 0 ns | 0.125 ns | | |
| Pedestal's HD2 equivalent, 1.0 Vpp (the project's own row) | at least 72 dB | 89.2 dB | 94.0 dB | 81.9 dB |
| Model SFDR, worst of nine 4096-sample records (the project's own rows, model) | at least 66 dB | 79.41 dB | 78.54 dB | 76.50 dB |

The logic and flow rows are single runs, printed in the typical column. The flow times the
sequencer at its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session.

The second harmonic sets the SFDR at every corner, and it is already on the hold node: the SFDR of
vh is 79.79, 78.89 and 76.42 dB at typical, slow and fast, and HD3 lies 101.2, 95.2 and 91.3 dB
below the carrier at vout. The stretch goal misses by 0.26 dB. The first complete circuit read
68.8, 74.7 and 67.1 dB, limited by a level-dependent pedestal from the dummy pulse's pass gate,
whose fix is in `doc/failures.rst`.

The model's SFDR on the same 64-sample record is 79.53, 78.65 and 76.58 dB at typical, slow and
fast. Its worst long record is always the one at 490 kHz and 1.0 Vpp. At 10 kHz and 1.0 Vpp it
reads 89.2, 94.1 and 80.9 dB, set by the bow of the DC pedestal, and the slope terms of the hold
edge take over toward Nyquist. The model's own wake-up time is 1.869, 1.825 and 1.869 us against
1.881, 1.861 and 1.901 us on the transistors with the three drawn blocks extracted, all from the
same run.

The wake-up figure is set by the case with a 484 kHz input, where the held output still moves by
about 0.7 mV during the hold, because the drawn core couples vin to vh through about 2.9 fF of
wiring and the input keeps moving. The figure counts that drift as unsettled, and it leaves
0.1 us of margin at fast. The drift is a linear term and costs no SFDR.

The noise of the held sample is not a row. The estimate from `.noise`, with the core, op-amp and R2
extracted, is 331 uV rms at typical,
set by the buffer rather than by kT/C (44 uV rms), which is an SNR of 60.6 dB for 1.0 Vpp (the
`noise` run in `doc/runs.rst`, and the datasheet).

Every configuration ended with SIGNOFF PASS: the macro with every binding row and its own rows met
and the stretch row printed as missed, and the three drawn blocks with zero DRC errors, an LVS
match and their own rows met. The four planted faults were caught:

| Fault | Patch | Caught by |
|---|---|---|
| R2's current source left at the symbol's default length | `tests/faults/bias_source_default_length.patch` | row ron_trimmed, 128% off 200 ohm |
| the hold capacitor's width typed as 3.65 um (0.2 pF) | `tests/faults/hold_cap_width_decimal.patch` | row sfdr_long_fast of the model, 58.0 dB |
| a hold guard of one clk_seq cycle in the sequencer | `tests/faults/seq_short_hold_guard.patch` | row logic_bench, 6 failed checks |
| a dummy strip of the core wired to vin | `tests/faults/core_dummy_on_vin.patch` | LVS of the core's own configuration |

The sign-off notes that the operating points of the ron_trim and loop benches converged through
ngspice's transient fallback; the loop bench prints and checks each of its points. The list of
open items, `signoff/pending`, is empty.

The run took 21 minutes on 8 cores and 114.1 minutes of user CPU time, as `.ci/run` printed. Each
sfdr corner took about 14 minutes of one core (ngspice's own count), and the model bench's
transistor record at typical as long again. An earlier run on ac84ed4, before two tidies of the
model bench and the datasheet's table script, gave the same figures, faults and verdicts in 121.7
CPU minutes. The commits after 9ebb1a0 change only documents and plots.

![Two periods of the sfdr bench at typical](doc/sfdr_transient.png)

The plot shows the input, the gate line, the hold node and the output over two sample periods of
the sfdr bench at typical, from the same run. It is made by `make plot` (`benches/plot_sfdr.py`).
The gate line follows the input while clk is high and through the hold as well, because the
replica keeps tracking, while the hold node and the output stay flat.

## Layout

| Block | Drawn as | Own row (its configuration) |
|---|---|---|
| grulla_core | one row of 1.9/0.45 um fingers on continuous diffusion, D, MD×4, M1×8, X, M2, X, M1×8, MD×4, D, with D and X on vss; substrate ring; 0.85 pF gate-line cap beside the row | M1's Ron through the track pass with the gate line at 2.0 V, 100 to 172 ohm |
| grulla_opamp | input pair as a common-centroid quad with dummies in an n-well tied to tail; fold sinks and top mirror interdigitated with end dummies; nMOS in a substrate ring | DC gain into the gate-line load at 1.1 V common mode, at least 80 dB at slow |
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
kick, wakeup, pd, active, model) at one corner, and `make logic` and `make flow` run the sequencer's two
benches. `make datasheet-plots RUN=build/signoff/grulla` draws the datasheet's curves from the run
folders of a whole signoff run, and `benches/datasheet_table.py` writes the datasheet's table of
rows from that run's `spec/values.csv`.

The runs that CI cannot afford are make targets, each of which appends its result, failures too,
to `doc/runs.rst`: `crossings` (ron, loop, buffer, pedestal and pd at slow and 125 C, fast and
-40 C, fast and 125 C at 3.0 V and 1.08 V, and each process with the opposite passives),
`sfdr-reltol` (sfdr at typical at reltol 1e-6 beside 1e-5), `wakeup-phases` (all 16 clk_seq phases,
1.1 V input, at slow), `power-up` (vdda 20 us after vddd), `vddd-off` and `pd-pulse` (pd raised for 200 ns in
mid-hold) and `noise` (the parts of the held sample's noise estimate at every corner; CI judges
the total as row noise_uv). Their corners and benches are in `benches/outside_ci.toml`.

## Benches

The whole-circuit benches (sfdr, wakeup, pd and active) feed vin from a 50 ohm source, load vout
with a 2 pF cap_cmim and feed each supply through 0.5 ohm with an on-chip cap_cmim. They start
from zero supplies in the order of the power-up rule below: vddd rises first, vdda 0.1 us later,
and pd stays high until both are up. The decks skip the operating point and set `rshunt` to
1e12 ohm, which adds less than 2 nA. clk comes from a 1 MHz sine squared by a kit buffer, except
in wakeup, which uses a pulse source to place a clk fall within 0.2 ns of a clk_seq edge. The sfdr
bench runs at reltol 1e-5 and stops clk_seq once ready is high. The whole-circuit decks set
ngspice's `xtrtol` to 7, because ngspice otherwise cuts trtol to 1 for the sequencer's XSPICE
devices.

The pedestal bench holds eleven DC levels from 0.1 to 1.1 V, one hold each, on the gate loop,
core, R2, hold capacitor and clock generator, and prints the held error's bow after a straight-line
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
