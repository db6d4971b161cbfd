import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic_run  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "grulla_seq.sv")
MODEL = os.path.join(ROOT, "model", "grulla_sampler.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "seq_short_hold_guard.patch")


def sources(name, rtl=RTL):
    return [os.path.join(ROOT, "rtl", f"{name}.sv"), MODEL, rtl]


def edited_rtl(folder, old, new):
    with open(RTL) as handle:
        text = handle.read()
    assert text.count(old) == 1
    path = os.path.join(folder, "grulla_seq.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


@pytest.mark.parametrize("name, count", [("failures", 7), ("reset_unknowns", 2)])
def test_count_on_the_last_line(name, count):
    text = f"failure at 1.0000 us, wake-up 1: ready is 1\nwake-up 2: released\n{name} = {count}\n"
    assert logic_run.figure(text, name) == count


def test_counts_are_not_swapped():
    assert logic_run.figure("failures = 3\n", "failures") == 3
    with pytest.raises(logic_run.LogicError, match="no line"):
        logic_run.figure("failures = 3\n", "reset_unknowns")


@pytest.mark.parametrize("text", [
    "",
    "wake-up 1: released at 7.0 us\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures 3\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nwake-up 3: released at 7.0 us\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_run.LogicError):
        logic_run.figure(text, "failures")


def test_missing_folder_and_files_fail(tmp_path):
    assert logic_run.main(["--folder", str(tmp_path / "none")]) == 1
    assert logic_run.main(["--folder", str(tmp_path), "--rtl", str(tmp_path / "none.sv")]) == 1


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = edited_rtl(tmp_path, "assign hold_edge", "assign hold_edge =")
    with pytest.raises(logic_run.LogicError, match="iverilog failed"):
        logic_run.run_bench("grulla_seq_reset_tb", sources("grulla_seq_reset_tb", rtl), str(tmp_path))


def test_reset_of_the_sequencer(tmp_path):
    assert logic_run.run_bench("grulla_seq_reset_tb", sources("grulla_seq_reset_tb"), str(tmp_path)) == 0


@pytest.mark.parametrize("flop", ["ready <= 1'b0;", "amp_en <= 1'b0;", "count <= '0;", "pd_sync <= '0;"])
def test_reset_catches_a_flop_that_pd_leaves_unknown(tmp_path, flop):
    rtl = edited_rtl(tmp_path, f"      {flop}\n", "")
    assert logic_run.run_bench("grulla_seq_reset_tb", sources("grulla_seq_reset_tb", rtl), str(tmp_path)) > 0


def test_reset_refuses_a_state_that_starts_known(tmp_path):
    rtl = edited_rtl(tmp_path, "  logic hold_edge;\n", "  logic hold_edge;\n  initial ready = 1'b0;\n")
    with pytest.raises(logic_run.LogicError, match="vvp exited"):
        logic_run.run_bench("grulla_seq_reset_tb", sources("grulla_seq_reset_tb", rtl), str(tmp_path))


def test_logic_bench_passes_the_sequencer_and_catches_the_fault(tmp_path):
    clean = tmp_path / "clean"
    clean.mkdir()
    assert logic_run.run_bench("grulla_seq_tb", sources("grulla_seq_tb"), str(clean)) == 0

    faulty = tmp_path / "fault"
    shutil.copytree(os.path.join(ROOT, "rtl"), faulty / "rtl")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=faulty, stdin=patch, check=True)
    assert logic_run.run_bench("grulla_seq_tb", sources("grulla_seq_tb", str(faulty / "rtl" / "grulla_seq.sv")),
                               str(faulty)) > 0
