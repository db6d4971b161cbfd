import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wakeup_run  # noqa: E402
import wakeup_settle  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SEQUENCER = {"AMP_DELAY": 1, "LOOP_DELAY": 4, "FORCE_LENGTH": 3, "HOLD_GUARD": 3}


def last_rise(pulses):
    return (pulses - 1) * wakeup_run.CLK_SEQ


def test_release_from_the_sequencer():
    parameters = wakeup_run.sequencer_parameters(os.path.join(ROOT, "rtl", "grulla_seq.sv"))
    edges = wakeup_run.window_edge_count(parameters)
    assert edges == wakeup_run.window_edge_count(SEQUENCER) == 12
    assert wakeup_run.window_edge_count({**SEQUENCER, "HOLD_GUARD": 5}) == 14


def test_sequencer_without_a_parameter_fails(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("parameter int AMP_DELAY = 1,\nparameter int LOOP_DELAY = 4,\nparameter int HOLD_GUARD = 3\n")
    with pytest.raises(SystemExit, match="FORCE_LENGTH"):
        wakeup_run.sequencer_parameters(str(path))


@pytest.mark.parametrize("offset", [0.2e-9, -0.2e-9, 0.9373e-6, 2.5e-6])
def test_clk_seq_runs_until_ready(offset):
    fall = wakeup_run.flagged_fall(offset)
    pulses = wakeup_run.seq_pulses(fall)
    # the synchroniser may catch the fall one edge late
    first_edge = math.floor(fall / wakeup_run.CLK_SEQ) + 1
    ready = (first_edge + wakeup_run.READY_EDGES) * wakeup_run.CLK_SEQ
    assert last_rise(pulses) == pytest.approx(ready, abs=1e-12)
    assert last_rise(pulses) < fall + (wakeup_run.READY_EDGES + 2) * wakeup_run.CLK_SEQ


def test_missed_phase_flags_the_next_fall():
    first = wakeup_run.flagged_fall(0.2e-9)
    missed = wakeup_run.flagged_fall(-0.2e-9)
    assert first == pytest.approx(1.5627e-6, abs=1e-12)
    assert missed == pytest.approx(2.5623e-6, abs=1e-12)
    assert wakeup_run.seq_pulses(missed) - wakeup_run.seq_pulses(first) == 15
    later = wakeup_run.flagged_fall(-0.2e-9 - 2e-6)
    assert wakeup_run.seq_pulses(missed) - wakeup_run.seq_pulses(later) == 32


@pytest.mark.parametrize("offset", [0.2e-9, -0.2e-9])
@pytest.mark.parametrize("amplitude, samples", [(0.0, 1), (0.5, 3)])
def test_record_ends_after_the_last_read(offset, amplitude, samples):
    fall = wakeup_run.flagged_fall(offset)
    stop = wakeup_run.stop_time(offset, amplitude)
    last_read = fall + samples * wakeup_run.CLK_PERIOD + wakeup_settle.HOLD_READ
    assert last_read < stop < fall + samples * wakeup_run.CLK_PERIOD + 0.5e-6


def test_case_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with open(os.path.join(ROOT, "benches", "wakeup.sp")) as handle:
        template = handle.read()
    line = wakeup_run.case_line(0.8625e-6, -0.2e-9, 0.1, 0.0)
    assert line.endswith("clk_delay = 6.23e-08 seq_pulses = 45")
    deck = wakeup_run.case_deck(template, "/project", "missed_low", line, 4.0553e-6)
    assert deck.splitlines()[0].endswith("(missed_low)")
    assert deck.count("seq_pulses") == 1 and line in deck
    assert "tran 0.5n 4.0553e-06 0 1n uic" in deck
    assert "wrdata wake_missed_low.txt" in deck
    with pytest.raises(SystemExit, match="tran line"):
        wakeup_run.case_deck(template.replace("tran 0.5n", "tran 1n"), "/project", "x", line, 4e-6)
