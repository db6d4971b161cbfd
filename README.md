# grulla-sampler

grulla-sampler is the track-and-hold hard macro in front of a 10-bit SAR converter on IHP SG13G2. It
samples a 0.1 to 1.1 V single-ended input at 1 MS/s onto a 2 pF hold capacitor and drives the
converter's 2 pF DAC through a unity-gain buffer, aiming at 66 dB SFDR for a 1.0 Vpp input near
Nyquist.

The sampling switch M1 is a thick-oxide nMOS whose gate is driven by a replica loop. An op-amp holds
the on-resistance of a one-unit replica M2, whose source follows the input, equal to a trimmed rppd
resistor R2 carrying the same 12.5 uA. M1 is 16 units of the replica with a half-size dummy MD and
shares its gate line, so its overdrive, on-resistance and channel charge stay flat over the input
and the threshold spread. The analog blocks run from the 3.3 V supply, and the 1.2 V core supply
feeds the power-down sequencer, the clock gate and the input side of the level shifters.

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

The figures come from a run of `.ci/run` on a clean clone of commit 0fc9e66 on 2026-12-25, with an
empty HOME, at the typical, slow and fast corners of the datasheet's operating conditions. The
op-amp, the core (replica, switch, dummy and their gate switches) and R2 are drawn by KLayout scripts
and simulated from Magic's capacitance extraction in every bench of the macro. The bias cell, hold
capacitor, buffer, clock generator and level shifters are schematics with the estimated wire loads
of the top level, and the sequencer runs in Icarus through d_cosim. The datasheet lists the same rows
with their conditions and curves.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| SFDR at vout, 484.375 kHz, 1.0 Vpp, 1 MS/s, into the converter's switched DAC (transistors, extracted core, op-amp, R2) | at least 66 dB | 81.82 dB | 81.48 dB | 75.88 dB |
| SFDR, stretch goal | at least 80 dB | 81.82 dB, met | | |
| Ron flatness, 0.1 to 1.1 V | within 5% | 0.29% | 0.33% | 0.30% |
| Ron flatness, 10 mismatch samples, worst | within 5% | 0.37% | 0.45% | 0.35% |
| Ron after trim, error from 200 ohm (code 8) | within 5% | 0.80% | | |
| Ron after trim, 10 mismatch samples, each trimmed to its own code at 0.6 V, worst | within 5% | 1.08% | | |
| Gate-loop phase margin, worst of track and hold at 0.1, 0.6 and 1.1 V | at least 55 degrees | 74.8 | 63.3 | 82.4 |
| Buffer phase margin, worst of 0.1, 0.6 and 1.1 V | at least 55 degrees | 72.0 | 75.8 | 67.5 |
| Wake-up, pd release to a settled flagged sample | at most 2 us | 1.874 us | 1.863 us | 1.894 us |
| vdda current in power-down, clocks running | at most 100 nA | | | 40.7 nA |
| Active current, both supplies and the bias pin | at most 400 uA | 361.4 uA | | |
| Model SFDR against the transistors, same 64-sample record | within 3 dB | 0.13 dB | | |
| Sequencer bench around the model, failed checks (RTL in Icarus) | none | 0 | | |
| Reset test, outputs unknown after pd (Icarus) | none | 0 | | |
| Routing violations of the sequencer (OpenROAD flow) | none | 0 | | |
| Worst setup or hold slack, slow Liberty corner, 5% derate | at least 0 ns | 0.371 ns | | |
| Worst setup or hold slack, fast Liberty corner, 5% derate | at least 0 ns | 0.125 ns | | |
| Pedestal's HD2 equivalent, 1.0 Vpp (the project's own row) | at least 72 dB | 91.0 dB | 96.5 dB | 83.9 dB |
| Model SFDR against the transistors, same record, every corner (own row, 0.5 dB aimed for) | at most 1 dB | 0.13 dB | 0.07 dB | 0.20 dB |
| Model SFDR, worst of nine 4096-sample records (the project's own rows, model) | at least 66 dB | 81.56 dB | 81.43 dB | 75.98 dB |
| Noise of the held sample, estimate from `.noise` (own row) | at most 150 uV rms | 118.6 uV | 100.9 uV | 143.8 uV |
| Buffer slew into 2 pF, worse direction (own row) | at least 10 V/us | 11.9 V/us | 10.8 V/us | 12.9 V/us |
| vout back within 0.5 LSB of its settled value after the DAC's kick, worst case (own row) | at most 250 ns | 135.6 ns | 142.4 ns | 136.5 ns |
| Hold edge's shift per mV of vddd, worse input (own row) | at most 3 ps/mV | 0.20 | 0.55 | 0.06 |

The logic and flow rows are single runs, printed in the typical column. The flow times the
sequencer at its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session.

Every configuration ended with SIGNOFF PASS: the macro with every binding row, the stretch row and
its own rows met, and the three drawn blocks with zero DRC errors, an LVS match and their own rows
met. The five planted faults were caught:

| Fault | Patch | Caught by |
|---|---|---|
| R2's current source left at the symbol's default length | `tests/faults/bias_source_default_length.patch` | row ron_trimmed, 128% off 200 ohm |
| the hold capacitor's width typed as 3.65 um (0.2 pF) | `tests/faults/hold_cap_width_decimal.patch` | row sfdr_long_fast of the model, 61.58 dB |
| the buffer's fold sinks drawn at the weak-inversion density of the earlier sheet | `tests/faults/buffer_sinks_weak_inversion.patch` | row noise_uv, 177.1 uV at fast |
| a hold guard of one clk_seq cycle in the sequencer | `tests/faults/seq_short_hold_guard.patch` | row logic_bench, 6 failed checks |
| a dummy strip of the core wired to vin | `tests/faults/core_dummy_on_vin.patch` | LVS of the core's own configuration |

The sign-off notes that the operating points of the ron_trim and loop benches converged through
ngspice's transient fallback, and the loop bench prints and checks each of its points. The list of
open items, `signoff/pending`, is empty.

The run took 27 minutes on 8 cores and 119.2 minutes of user CPU time, as `.ci/run` printed
(budget 150). A second run of `.ci/run` on a clean clone of e74ca02, which only moves the decks'
header handling of three bench scripts into one helper, gave the same figure in every row and every
fault and printed 122.6 CPU minutes, so the CPU time moves by a few percent with the machine's
load. The transistor record runs once a corner, in the sfdr bench, and took 953, 964 and
915 s at typical, slow and fast (ngspice's own count). Timed outside CI, the model's
characterisation, which runs beside it and again in the model bench, takes about 4 CPU minutes a
corner (on c854ffd), and the wakeup bench's six cases about 7 (the wakeup-timing runs in the runs
log).

## Model

`model/grulla_sampler.sv` is a real-number model of the macro for Icarus, with the macro's pins (vin
and vout as reals) and the sequencer's own RTL inside it, so the same logic runs in the model and in
ngspice. Each part of the signal path is one process, and each term is fitted at every corner from
block decks simulated through the sign-off's header and netlist, so with the drawn blocks extracted.
A term is kept only while its coefficient exceeds three standard errors. x is vin − 0.6 V and Δ the
step from the previous held sample.

| Part | Equation | Fitted from |
|---|---|---|
| track | vh follows vin through one pole, tau(x) = (Ron(x) + Rs)·(CH + Cp) | `model_ron.sp`: DC sweep of vin from 0.1 to 1.1 V with the gate loop closed, Ron to x⁴ and the gate line to x |
| hold edge | vh = vin − tau·dvin/dt + p(x) + k(x)·dvin/dt + q(x)·(dvin/dt)² + r·d²vin/dt² | `model_pedestal.sp`: held samples of six DC levels and of sines at 484.375 kHz (12 phases) and 234.375 kHz (8 phases), read 90 ns after the fall |
| in hold | vh moves with vin through the off switch's coupling | `model_pedestal.sp`: the input's move between 90 and 490 ns into each hold |
| buffer | vout = vh + e0 + e1·vh + e2·vh² + e3·vh³ + d(Δ), d(Δ) = d0 + d1·Δ + d2·Δ·\|Δ\| + d3·Δ³, settled with one time constant | `model_buffer.sp`: DC transfer into 2 pF. `model_settle.sp`: the record's own steps driven into the buffer and the switched DAC, read at the converter's sampling instant. `model_wake.sp`: the time constant |
| wake-up | bias, op-amp and gate-line states settle from their enables, and the switch's overdrive follows the gate line | `model_wake.sp`: the enables stepped through their level shifters as the sequencer steps them. The bias and op-amp start (40 ns each) are design values |

p, k, q and r are fitted together as Chebyshev polynomials of x/0.5 V, each of which is a single
harmonic on the record's sine, and q on (dvin/dt)² − ω²(A² − x²), which vanishes on it. The hold
node's own load, the switch's overdrive and the hold capacitor (2 pF at the corner's capacitor
scale) are design values. The sfdr bench runs this characterisation beside its transistor record
and prints the model's SFDR on the same 64 samples and the difference of the two (rows
model_agreement and model_error). The model bench repeats the characterisation and runs the model
alone on nine records of 4096 samples (10, 250 and 490 kHz at 0.2, 0.5 and 1.0 Vpp), the
datasheet's sweeps and the wake-up cases.

## Running it

The project needs ngspice 45 with the d_cosim Icarus interface, Icarus Verilog, xschem, KLayout,
Magic and Netgen, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and the sign-off command `signoff`, which judges every figure against the
specification. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, and `SIGNOFF FAIL` that a check failed.

Set up a Python environment and run the whole-circuit SFDR bench at the typical corner, which
prints the SFDR, HD2 and HD3 of vout and of the hold node vh:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH="$PWD/.venv/bin:$PATH" make sfdr CORNER=typ

Build everything, run the tests and the rule checks, and run the sign-off whole on every
configuration in `signoff/`. `.ci/run` installs what it needs, calls this command and prints its
own user CPU time at the end:

    make check

The build may run in parallel (`make -j6 all`), and its KLayout runs wait for one another.
`make BENCH CORNER=typ|slow|fast` runs any one bench (sfdr, pedestal, ron, ron_trim, loop, buffer,
kick, edge, wakeup, pd, active, model) at one corner, `make logic` and `make flow` run the
sequencer's two benches, and `signoff sim signoff/grulla.toml noise --corner typ` runs the noise
estimate. `make datasheet RUN=build/signoff/grulla` writes the datasheet's table of rows
(`scripts/datasheet_table.py`) and draws its curves (`scripts/plot_datasheet.py`) from the folders
of a whole signoff run made by `make signoff`, which records the run's commit there, and stamps
both with that commit. `make layout-plots` draws the pictures of the drawn blocks, and `make rules`
measures the latch-up tie distance (LU.b) and the spacing beside wide lines on each GDS.

The runs that CI cannot afford are make targets, each of which appends its result, failures too,
to the runs log in `doc/runs.rst`: `crossings` (ron, loop, buffer, pedestal and pd at slow and
125 C, fast and -40 C, fast and 125 C at 3.0 V and 1.08 V, and each process with the opposite
passives), `sfdr-reltol` (the sfdr deck of CI beside a reference at reltol 1e-6 and a 1 ns step
limit, at every corner, within 0.1 dB), `ripple` (sfdr at slow with 30 mV peak at 109.375 kHz on
vddd, then on vdda), `wakeup-phases` (all 16 clk_seq phases, 1.1 V input, at slow), `power-up`
(vdda 20 us after vddd), `vddd-off`, `pd-pulse` (pd raised for 200 ns in mid-hold) and `noise` (the
parts of the held sample's noise estimate at every corner, whose total CI judges as row noise_uv).
Their corners and benches are in `benches/outside_ci.toml`.

## Repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells, entered by hand except `grulla_r2.sch`, which `grulla_r2.py` beside it types out |
| `spice/` | the hand-written top level with its estimated wire loads |
| `rtl/` | the sequencer, its d_cosim wrapper, and its two Icarus testbenches (the self-checking bench around the model and the reset test) |
| `model/` | the real-number model of the macro, and the Icarus testbench that runs it on the long records |
| `flow/` | the OpenROAD design configuration, constraints and bench of the sequencer |
| `layout/` | the KLayout scripts of the drawn blocks and their shared layer table, the rule checks, the finger merge and the layout pictures |
| `benches/` | ngspice decks and their includes, and the configuration of the runs outside CI |
| `scripts/` | the Python that runs the command benches and measures the benches' output, the runs log's recorder, and the datasheet's table and plots |
| `signoff/` | the sign-off configurations (the macro and each drawn block), the locked limits and the open items |
| `tests/` | tests of the project's scripts, the rule-check cases' generator in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failures met on the way, the log of the runs outside CI, plots |
