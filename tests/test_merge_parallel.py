import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_parallel  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=2p pd=5u as=2p ps=5u w=2u l=0.45u pre_layout=0
X3 a b vss rppd l=0.5u w=2u b=0
X4 b vss vss rppd l=0.5u w=2u b=0
Cw0 a b 1e-17
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_fingers_either_way_round_merge_with_their_areas():
    merged = devices(merge_parallel.merge(NETLIST.splitlines(keepends=True)))
    assert len(merged) == 2
    first = {field.split("=")[0]: field.split("=")[1] for field in merged[0][6:]}
    assert merged[0][1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert first["m"] == "2"
    # X1 has a and b swapped, so its drain area belongs to b: the mean of 1p (a side) and 3p
    assert float(first["ad"]) == pytest.approx(2e-12)
    assert float(first["as"]) == pytest.approx(2e-12)
    assert merged[1][-1] == "m=1"


def test_resistors_and_capacitors_are_kept():
    lines = merge_parallel.merge(NETLIST.splitlines(keepends=True))
    text = "".join(lines)
    assert text.count("rppd") == 2
    assert "Cw0 a b 1e-17" in text
    assert lines[-1].startswith(".ends")


def test_unequal_sizes_stay_apart_in_both_orders():
    swapped = NETLIST.replace("w=1u", "w=9u").replace("w=2u l=0.45u pre", "w=1u l=0.45u pre")
    for text in (NETLIST, swapped):
        merged = devices(merge_parallel.merge(text.splitlines(keepends=True)))
        assert sorted(int(device[-1][2:]) for device in merged) == [1, 2]


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(NETLIST.replace("as=3p", "as=three").splitlines(keepends=True))
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(NETLIST.replace(".ends\n", "").splitlines(keepends=True))
    assert merge_parallel.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
