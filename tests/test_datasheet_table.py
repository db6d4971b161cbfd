import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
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
            "--commit", "1a2b3c4"]


def cells(text, row):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f"   * - {row}"))
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


@pytest.mark.parametrize("order", [("61", "75"), ("75", "61")])
def test_worst_of_samples_either_order(tmp_path, order):
    first, second = order
    argv = write(tmp_path, f"gain,typ,70,dB,x\ngain,slow sample 1,{first},dB,x\ngain,slow sample 2,{second},dB,x\n"
                           f"gain,fast,80,dB,x\nleak,fast sample 1,{first[0]},nA,x\nleak,fast sample 2,{second[0]},nA,x\n")
    assert datasheet_table.main(argv) == 0
    text = (tmp_path / "sheet.rst").read_text()
    assert cells(text, "gain (gain)") == ["at least 60", "61", "70", "80", "61", "80", "dB"]
    assert cells(text, "leakage (leak, model)") == ["at most 10", "7", "", "7", "", "7", "nA"]
    assert "old" not in text and text.startswith("text\n") and text.endswith("more\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_are_the_worst_samples_of_the_corners(tmp_path, reverse):
    samples = {"typ": ["0.05325", "0.3732"], "slow": ["0.4495", "0.2"], "fast": ["0.1", "0.3482"]}
    lines = ["gain,typ,70,dB,x"]
    for corner, values in samples.items():
        for index, value in enumerate(reversed(values) if reverse else values):
            lines.append(f"leak,{corner} sample {index + 1},{value},nA,x")
    assert datasheet_table.main(write(tmp_path, "\n".join(lines) + "\n")) == 0
    assert cells((tmp_path / "sheet.rst").read_text(), "leakage (leak, model)") == \
        ["at most 10", "0.3482", "0.3732", "0.4495", "0.4495", "0.3482", "nA"]


@pytest.mark.parametrize("values, expected", [(("110", "150"), "110"), (("150", "110"), "110"),
                                              (("150", "165"), "165"), (("165", "150"), "165")])
def test_row_with_two_bounds_gives_the_value_nearest_either(tmp_path, values, expected):
    argv = write(tmp_path, f"band,typ sample 1,{values[0]},ohm,x\nband,typ sample 2,{values[1]},ohm,x\n")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "band"\nfigure = "core.ron_ohm"\nmin = 100\nmax = 172\n'
                                          'about = "ron"\n')
    assert datasheet_table.main(argv) == 0
    assert cells((tmp_path / "sheet.rst").read_text(), "ron (band)")[2] == expected


def test_commit_and_source_are_stated_once(tmp_path):
    assert datasheet_table.main(write(tmp_path, "gain,typ,70,dB,x\nleak,fast,3,nA,x\n")) == 0
    text = (tmp_path / "sheet.rst").read_text()
    assert text.count("commit 1a2b3c4") == 2
    assert "rows begin (written by scripts/datasheet_table.py from the signoff run on commit 1a2b3c4)" in text
    assert text.count("extracted") == 1
    assert "Source" not in text


@pytest.mark.parametrize("commit", ["", "run 1", "1a2b3c4 extra", "XYZ1234"])
def test_garbled_commit_fails(tmp_path, commit):
    argv = write(tmp_path, "gain,typ,70,dB,x\n")
    argv[-1] = commit
    assert datasheet_table.main(argv) == 1
    assert "old" in (tmp_path / "sheet.rst").read_text()


def test_value_at_an_unknown_corner_fails(tmp_path):
    assert datasheet_table.main(write(tmp_path, "gain,typ,70,dB,x\ngain,hot,60,dB,x\n")) == 1


def test_row_without_bounds_fails(tmp_path):
    argv = write(tmp_path, "gain,typ,70,dB,x\n")
    (tmp_path / "limits.toml").write_text(LIMITS.replace("min = 60\n", ""))
    assert datasheet_table.main(argv) == 1


def test_row_without_values_is_not_measured(tmp_path):
    argv = write(tmp_path, "gain,typ,70,dB,x\n")
    assert datasheet_table.main(argv) == 0
    assert cells((tmp_path / "sheet.rst").read_text(), "leakage (leak, model)")[1:] == ["not measured", "", "", "", "",
                                                                                      ""]
    argv = write(tmp_path, "leak,typ,3,nA,x\n")
    assert datasheet_table.main(argv) == 0
    assert cells((tmp_path / "sheet.rst").read_text(), "gain (gain)")[1:] == ["not measured", "", "", "", "", "dB"]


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
