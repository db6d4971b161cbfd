import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import record_run  # noqa: E402

LOG = """ron slow_hot: flatness_pct=0.41
loop slow_hot: pm_deg=61.2
ron fast_cold: flatness_pct=5.3
sfdr typ: sfdr_db=70.1, hd2_db=70.1, hd3_db=84.0
sfdr_reltol typ: sfdr_db=70.6, hd2_db=70.6, hd3_db=85.2
row ron_flatness, met on the schematic: 0.41 % (at most 5) at slow_hot
"""


def record(tmp_path, checks, log=LOG):
    (tmp_path / "sim.log").write_text(log)
    out = tmp_path / "runs.rst"
    argv = [str(tmp_path / "sim.log"), "--run", "test", "--out", str(out), "--date", "2026-01-01"]
    for check in checks:
        argv += ["--check", check]
    status = record_run.main(argv)
    return status, out.read_text()


def test_figures_by_corner(tmp_path):
    corners = record_run.read_figures(_write(tmp_path, LOG))
    assert corners["slow_hot"] == {"ron.flatness_pct": 0.41, "loop.pm_deg": 61.2}
    assert corners["typ"]["sfdr_reltol.hd3_db"] == 85.2


def _write(tmp_path, text):
    path = tmp_path / "sim.log"
    path.write_text(text)
    return path


def test_pass_and_fail_in_both_orders(tmp_path):
    status, text = record(tmp_path, ["ron.flatness_pct <= 5"])
    assert status == 1
    assert "fast_cold\n     - ``ron.flatness_pct <= 5``: 5.3\n     - fail" in text
    assert "slow_hot\n     - ``ron.flatness_pct <= 5``: 0.41\n     - pass" in text


def test_difference_check(tmp_path):
    assert record_run.judge("|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1",
                            {"sfdr.sfdr_db": 70.1, "sfdr_reltol.sfdr_db": 70.6}) == (pytest.approx(0.5), "pass")
    assert record_run.judge("|sfdr.sfdr_db - sfdr_reltol.sfdr_db| < 1",
                            {"sfdr.sfdr_db": 72.1, "sfdr_reltol.sfdr_db": 70.6})[1] == "fail"
    assert record_run.judge("loop.pm_deg >= 55", {"loop.pm_deg": 54.9})[1] == "fail"


def test_missing_figure_fails(tmp_path):
    status, text = record(tmp_path, ["loop.pm_deg >= 55"])
    assert status == 1
    assert "fail, no figure" in text


def test_empty_or_missing_log_fails(tmp_path):
    status, text = record(tmp_path, ["loop.pm_deg >= 55"], log="SIGNOFF ERROR: nothing ran\n")
    assert status == 1
    assert "none" in text
    out = tmp_path / "runs.rst"
    status = record_run.main([str(tmp_path / "absent.log"), "--run", "t", "--out", str(out),
                              "--check", "loop.pm_deg >= 55"])
    assert status == 1


def test_garbled_check_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        record(tmp_path, ["loop.pm_deg about 55"])


def test_figure_without_limit(tmp_path):
    status, text = record(tmp_path, [], log=LOG)
    assert text == ""
    (tmp_path / "sim.log").write_text(LOG)
    out = tmp_path / "figures.rst"
    argv = [str(tmp_path / "sim.log"), "--run", "test", "--out", str(out), "--date", "2026-01-01",
            "--figure", "ron.flatness_pct"]
    assert record_run.main(argv) == 1
    text = out.read_text()
    assert "``ron.flatness_pct``: 0.41\n     - no limit" in text
    assert "``ron.flatness_pct``: none\n     - fail, no figure" in text
