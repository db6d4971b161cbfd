#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_deck  # noqa: E402
import wakeup_settle  # noqa: E402

CLK_SEQ = 62.5e-9
CLK_PERIOD = 1e-6
# the clk_seq edge at 1.5625 us that opens ready's window, and the clk falls 0.2 ns either side
WINDOW_EDGE = 1.5625e-6
PHASES = {"first": 0.2e-9, "missed": -0.2e-9}
FIN = 484.375e3
INPUTS = {"low": (0.1, 0.0), "high": (1.1, 0.0), "sine": (0.6, 0.5)}
# the sweep: every clk_seq phase of the clk fall against the window edge, 1.1 V input
SWEEP_PHASES = {f"phase{k:02d}": -0.2e-9 + k * CLK_SEQ for k in range(16)}
SWEEP_INPUTS = {"high": INPUTS["high"]}
# clk_seq rises from a clk fall until ready rises
READY_EDGES = 3
# a run stops this long after its last read, before the next track edge
RECORD_END = 5e-9


def sequencer_parameters(path):
    with open(path) as handle:
        text = handle.read()
    values = dict(re.findall(r"parameter int (\w+) = (\d+)", text))
    try:
        return {name: int(values[name]) for name in ("AMP_DELAY", "LOOP_DELAY", "FORCE_LENGTH", "HOLD_GUARD")}
    except KeyError as missing:
        raise SystemExit(f"wakeup_run: {path} has no parameter {missing}") from None


def window_edge_count(parameters):
    """clk_seq edges from the release to the one after which ready accepts a clk fall."""
    # bias_en rises one edge after the pd synchroniser's two, and the guard counts from the count's end
    count_end = parameters["AMP_DELAY"] + parameters["LOOP_DELAY"] + parameters["FORCE_LENGTH"]
    return 1 + count_end + parameters["HOLD_GUARD"]


def flagged_fall(offset):
    """The clk fall that ready flags, for a fall offset from the window edge."""
    return WINDOW_EDGE + offset if offset > 0 else WINDOW_EDGE + CLK_PERIOD + offset


def seq_pulses(fall):
    """clk_seq pulses until ready rises after the flagged fall, one more where the synchroniser misses the nearest edge."""
    return math.floor(fall / CLK_SEQ) + 1 + READY_EDGES + 1


def steady_samples(amplitude):
    return wakeup_settle.steady_terms(amplitude > 0)


def stop_time(offset, amplitude):
    return flagged_fall(offset) + steady_samples(amplitude) * CLK_PERIOD + wakeup_settle.HOLD_READ + RECORD_END


def case_line(release, offset, level, amplitude):
    """The deck's parameter line for one case, with the sine crossing its mid-level upwards at the flagged fall."""
    fall = flagged_fall(offset)
    phase = (-360.0 * FIN * fall) % 360.0
    # the bench's clk falls at clk_delay + 0.5 us and every 1 us after
    clk_delay = WINDOW_EDGE + offset - 1.5e-6
    return (f".param vin_dc = {level} vin_amp = {amplitude} fin = {FIN:g} vin_phase = {phase:.4f} "
            f"t_pd = {release:.6g} clk_delay = {clk_delay:.6g} seq_pulses = {seq_pulses(fall)}")


def case_deck(template, root, name, line, stop):
    deck = bench_deck.signoff_deck(template, root, title=name)
    deck, count = re.subn(r"^\.param vin_dc = .*$", line, deck, flags=re.M)
    if count != 1:
        raise SystemExit("wakeup_run: the deck's case line is missing")
    try:
        deck = bench_deck.set_stop(deck, stop)
    except bench_deck.DeckError as error:
        raise SystemExit(f"wakeup_run: {error}") from None
    return deck.replace("wrdata wake.txt", f"wrdata wake_{name}.txt")


def run(folder, name, deck):
    path = os.path.join(folder, f"wakeup_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"wakeup_{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    return name, status


def main(argv=None):
    parser = argparse.ArgumentParser(description="the wakeup deck at each release phase and input, then the wake-up time")
    parser.add_argument("--sweep", action="store_true", help="all 16 clk_seq phases of the clk fall, 1.1 V input")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    phases, inputs = (SWEEP_PHASES, SWEEP_INPUTS) if arguments.sweep else (PHASES, INPUTS)
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(root, "benches", "wakeup.sp")) as handle:
        template = handle.read()
    edges = window_edge_count(sequencer_parameters(os.path.join(root, "rtl", "grulla_seq.sv")))
    release = WINDOW_EDGE - (edges - 1) * CLK_SEQ - 0.2 * CLK_SEQ

    # one run a case, since ngspice can neither reset a d_cosim instance nor hold two Icarus instances
    cases = {f"{phase}_{label}": case_deck(template, root, f"{phase}_{label}",
                                           case_line(release, offset, level, amplitude),
                                           stop_time(offset, amplitude))
             for phase, offset in phases.items() for label, (level, amplitude) in inputs.items()}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(lambda item: run(folder, *item), cases.items()))
    failed = [name for name, status in results if status != 0]
    missing = [name for name in cases if not os.path.exists(os.path.join(folder, f"wake_{name}.txt"))]
    if failed or missing:
        print(f"wakeup_run: ngspice failed on {failed or missing}", file=sys.stderr)
        return 1
    releases = [str(release)] * len(cases)
    return wakeup_settle.main([os.path.join(folder, "wake_*.txt"), "--release", *releases])


if __name__ == "__main__":
    sys.exit(main())
