import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import datasheet_table  # noqa: E402

LIMITS = '''[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60
unit = "dB"
about = "gain"

[[spec]]
name = "leak"
figure = "model.leak_na"
max = 10
about = "leakage"
'''


def write(tmp_path, values):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "sheet.rst").write_text("text\n\n.. rows begin\nold\n.. rows end\n\nmore\n")
    return [str(tmp_path / "values.csv"), str(tmp_path / "sheet.rst"), "--limits", str(tmp_path / "limits.toml"),
            "--run", "run 1"]


def cells(text, row):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"   * - {row}"))
    return [line.strip()[2:] for line in lines[start + 1:start + 9]]


@pytest.mark.parametrize("order", [("61", "75"), ("75", "61")])
def test_worst_of_samples_either_order(tmp_path, order):
    first, second = order
    argv = write(tmp_path, f"gain,typ,70,dB,x\ngain,slow sample 1,{first},dB,x\ngain,slow sample 2,{second},dB,x\n"
                           "gain,fast,80,dB,x\nleak,fast sample 1,3,nA,x\nleak,fast sample 2,7,nA,x\n")
    assert datasheet_table.main(argv) == 0
    text = (tmp_path / "sheet.rst").read_text()
    assert cells(text, "gain (gain)") == ["at least 60", "61", "70", "80", "61", "80", "dB",
                                          "transistors, core, op-amp and R2 extracted"]
    assert cells(text, "leakage (leak)") == ["at most 10", "3", "", "7", "", "7", "nA", "model"]
    assert "old" not in text and text.startswith("text\n") and text.endswith("more\n")
    assert "from run 1" in text


def test_row_without_values_is_not_measured(tmp_path):
    argv = write(tmp_path, "gain,typ,70,dB,x\n")
    assert datasheet_table.main(argv) == 0
    assert cells((tmp_path / "sheet.rst").read_text(), "leakage (leak)")[1] == "not measured"


def test_garbled_value_fails(tmp_path):
    assert datasheet_table.main(write(tmp_path, "gain,typ,seventy,dB,x\n")) == 1


def test_missing_markers_fail(tmp_path):
    argv = write(tmp_path, "gain,typ,70,dB,x\n")
    (tmp_path / "sheet.rst").write_text("no markers\n")
    assert datasheet_table.main(argv) == 1


def test_missing_values_fail(tmp_path):
    argv = write(tmp_path, "")
    os.remove(tmp_path / "values.csv")
    assert datasheet_table.main(argv) == 1
