import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sfdr_fft  # noqa: E402
import sfdr_run  # noqa: E402
from test_sfdr_fft import tone, write_record  # noqa: E402


def write_records(folder, vout_db=68.0, vh_db=75.0, dac_db=69.0):
    first = sfdr_run.RECORD["first"]
    for name, level in (("vout.txt", vout_db), ("vh.txt", vh_db), ("dac.txt", dac_db)):
        write_record(folder / name, tone([(2, level, 0.2), (3, level + 9.0, 1.0)]), first=first)


def test_each_record_is_read_apart(tmp_path):
    write_records(tmp_path)
    figures = dict(sfdr_run.record_figures(str(tmp_path)))
    assert figures["sfdr_db"] == pytest.approx(68.0, abs=0.5)
    assert figures["hd3_db"] == pytest.approx(77.0, abs=0.5)
    assert figures["sfdr_vh_db"] == pytest.approx(75.0, abs=0.5)
    assert figures["hd2_dac_db"] == pytest.approx(69.0, abs=0.5)


@pytest.mark.parametrize("name", ["vout.txt", "vh.txt", "dac.txt"])
def test_a_missing_or_garbled_record_fails(tmp_path, name):
    write_records(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(sfdr_fft.RecordError):
        sfdr_run.record_figures(str(tmp_path))
    write_records(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[400] = " 9e-06 x"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(sfdr_fft.RecordError):
        sfdr_run.record_figures(str(tmp_path))


@pytest.mark.parametrize("model_db, transistor_db", [(80.5, 81.8), (81.8, 80.5)])
def test_model_error_is_the_distance_of_the_sfdrs(model_db, transistor_db):
    transistors = [("sfdr_db", transistor_db), ("hd2_db", transistor_db), ("hd3_db", 95.0)]
    model = [("sfdr_db", model_db), ("hd2_db", model_db), ("hd3_db", 99.0)]
    figures = dict(sfdr_run.compare(transistors, model))
    assert figures["model_error_db"] == pytest.approx(1.3)
    assert figures["model_sfdr_db"] == model_db
    assert figures["model_hd3_db"] == 99.0
    assert "sfdr_db" not in figures
