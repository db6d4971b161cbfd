import os
import sys

import klayout.db as db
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

# a dummy row on net h: two fingers with drain and source on h, one of them carrying the node's
# metal area as Magic writes it, beside a switch finger from h to a
SHORTED = """* test, extracted by Magic
.subckt cell a h g d vss
X0 h d h vss sg13_hv_nmos ad=0.361p pd=2.28u as=29.256p ps=0.15794m w=1.9u l=0.45u pre_layout=0
X1 h d h vss sg13_hv_nmos ad=0.361p pd=2.28u as=0 ps=0 w=1.9u l=0.45u pre_layout=0
X2 h g a vss sg13_hv_nmos ad=0.361p pd=2.28u as=0.361p ps=2.28u w=1.9u l=0.45u pre_layout=0
.ends
"""
DRAWN = {("h", "n"): (2.0e-12, 12e-6), ("a", "n"): (0.361e-12, 2.28e-6)}


def lines(text):
    return text.splitlines(keepends=True)


def devices(merged):
    result = []
    for line in merged:
        if line.startswith("XM"):
            fields = line.split()
            result.append((fields[1:6], dict(field.split("=") for field in fields[6:])))
    return result


def totals(merged, net):
    area = perimeter = 0.0
    for (drain, _, source, _, _), values in devices(merged):
        count = int(values["m"])
        for end, area_key, perimeter_key in ((drain, "ad", "pd"), (source, "as", "ps")):
            if end == net:
                area += count * float(values[area_key])
                perimeter += count * float(values[perimeter_key])
    return area, perimeter


def test_fingers_either_way_round_merge_with_their_areas():
    merged = devices(merge_parallel.merge(lines(NETLIST), {}))
    assert len(merged) == 2
    nets, first = merged[0]
    assert nets == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert first["m"] == "2"
    # X1 has a and b swapped, so its drain area belongs to b: the mean of 1p (a side) and 3p
    assert float(first["ad"]) == pytest.approx(2e-12)
    assert float(first["as"]) == pytest.approx(2e-12)
    assert merged[1][1]["m"] == "1"


def test_every_other_parameter_is_kept():
    merged = devices(merge_parallel.merge(lines(NETLIST.replace("pre_layout=0", "pre_layout=0 trise=2")), {}))
    for _, values in merged:
        assert values["pre_layout"] == "0"
        assert values["trise"] == "2"
        assert values["l"] == "0.45u"
    assert [values["w"] for _, values in merged] == ["1u", "2u"]


@pytest.mark.parametrize("first, second", [("pre_layout=0", "pre_layout=1"), ("pre_layout=0 trise=0", "pre_layout=0 trise=5"),
                                           ("pre_layout=0", "pre_layout=0 trise=0")])
def test_fingers_differing_in_one_parameter_stay_apart(first, second):
    text = NETLIST.replace("l=0.45u pre_layout=0\nX1", f"l=0.45u {first}\nX1")
    text = text.replace("l=0.45u pre_layout=0\nX2", f"l=0.45u {second}\nX2")
    merged = devices(merge_parallel.merge(lines(text), {}))
    assert [values["m"] for _, values in merged] == ["1", "1", "1"]
    written = [" ".join(f"{name}={value}" for name, value in values.items()) for _, values in merged]
    assert first in written[0] and second in written[1]


def test_resistors_and_capacitors_are_kept():
    merged = merge_parallel.merge(lines(NETLIST), {})
    text = "".join(merged)
    assert text.count("rppd") == 2
    assert "Cw0 a b 1e-17" in text
    assert merged[-1].startswith(".ends")


def test_unequal_sizes_stay_apart_in_both_orders():
    swapped = NETLIST.replace("w=1u", "w=9u").replace("w=2u l=0.45u pre", "w=1u l=0.45u pre")
    for text in (NETLIST, swapped):
        merged = devices(merge_parallel.merge(lines(text), {}))
        assert sorted(int(values["m"]) for _, values in merged) == [1, 2]


def test_shorted_fingers_get_the_drawn_rest_of_their_net():
    merged = merge_parallel.merge(lines(SHORTED), DRAWN)
    dummies = [values for nets, values in devices(merged) if nets[0] == nets[2]]
    assert len(dummies) == 1 and dummies[0]["m"] == "2"
    # 2.0p drawn less the switch's 0.361p, over two fingers of two sides each
    assert float(dummies[0]["ad"]) == pytest.approx(0.40975e-12)
    assert float(dummies[0]["as"]) == pytest.approx(0.40975e-12)
    assert float(dummies[0]["ps"]) == pytest.approx(2.43e-6)
    assert totals(merged, "h") == pytest.approx((2.0e-12, 12e-6))
    assert totals(merged, "a") == pytest.approx((0.361e-12, 2.28e-6))


def test_shorted_finger_on_an_unnamed_net_fails():
    with pytest.raises(merge_parallel.NetlistError, match="no label"):
        merge_parallel.merge(lines(SHORTED), {("a", "n"): DRAWN[("a", "n")]})


def test_finger_tied_to_its_own_bulk_keeps_the_side_magic_gave():
    text = SHORTED.replace("X0 h d h vss", "X0 h d h h").replace("X1 h d h vss", "X1 h d h h")
    dummies = [values for nets, values in devices(merge_parallel.merge(lines(text), {})) if nets[0] == nets[2]]
    assert float(dummies[0]["as"]) == pytest.approx(0.361e-12)
    assert float(dummies[0]["ps"]) == pytest.approx(2.28e-6)


@pytest.mark.parametrize("drawn", [{("a", "n"): (0.8e-12, 2.28e-6)}, {("h", "n"): (0.3e-12, 12e-6)}])
def test_drawn_diffusion_that_disagrees_fails(drawn):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines(SHORTED), drawn)


def test_drawn_net_missing_from_the_netlist_fails():
    with pytest.raises(merge_parallel.NetlistError, match="netlist none"):
        merge_parallel.merge(lines(SHORTED), {**DRAWN, ("a", "p"): (1e-12, 4e-6)})


def test_zero_junction_between_two_nets_fails():
    with pytest.raises(merge_parallel.NetlistError, match="zero junction"):
        merge_parallel.merge(lines(SHORTED.replace("as=0.361p ps=2.28u", "as=0 ps=0")), DRAWN)


def draw_row(path):
    """An nMOS row of three gates on one diffusion, strips x, y, x, x, a pMOS in a well, and two ties."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("row")

    def box(pair, x1, y1, x2, y2):
        top.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))

    def label(text, x, y):
        top.shapes(layout.layer(8, 25)).insert(db.DText(text, db.DTrans(x, y)))

    box((1, 0), 0, 0, 4.0, 2.0)
    for x1 in (0.5, 1.5, 2.5):
        box((5, 0), x1, -0.2, x1 + 0.5, 2.2)
    for x in (0.25, 1.25, 2.25, 3.5):
        box((6, 0), x - 0.08, 0.92, x + 0.08, 1.08)
    for x in (0.25, 2.25, 3.5):
        box((8, 0), x - 0.15, 0.8, x + 0.15, 3.0)
    box((8, 0), 0.1, 2.7, 3.65, 3.0)
    box((8, 0), 1.1, 0.8, 1.4, 1.4)
    label("x", 0.25, 2.85)
    label("y", 1.25, 1.0)

    # pMOS strip pair in a well, the n-well tie beside it, and a substrate tie
    box((31, 0), 5, -1, 9, 3)
    box((1, 0), 6, 0, 7.5, 1)
    box((14, 0), 5.8, -0.2, 7.7, 1.2)
    box((5, 0), 6.5, -0.2, 7.0, 1.2)
    box((6, 0), 6.17, 0.42, 6.33, 0.58)
    box((8, 0), 6.1, 0.35, 6.4, 0.65)
    label("z", 6.25, 0.5)
    box((1, 0), 8, 0, 8.5, 1)
    box((1, 0), 11, 0, 12, 1)
    box((14, 0), 10.8, -0.2, 12.2, 1.2)
    layout.write(str(path))


def test_drawn_diffusion_of_each_labelled_net(tmp_path):
    draw_row(tmp_path / "row.gds")
    drawn = merge_parallel.drawn_junctions(str(tmp_path / "row.gds"))
    assert drawn[("x", "n")] == pytest.approx((4.0e-12, 16e-6))
    assert drawn[("y", "n")] == pytest.approx((1.0e-12, 5e-6))
    assert drawn[("z", "p")] == pytest.approx((0.5e-12, 3e-6))
    assert set(drawn) == {("x", "n"), ("y", "n"), ("z", "p")}


def test_merged_file_holds_the_drawn_junctions(tmp_path):
    draw_row(tmp_path / "row.gds")
    (tmp_path / "row.spice").write_text("""* row, extracted by Magic
.subckt row x y g vss
X0 x g y vss sg13_hv_nmos ad=1p pd=5u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X1 y g x vss sg13_hv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X2 x vss x vss sg13_hv_nmos ad=0.5p pd=2.5u as=0 ps=0 w=2u l=0.5u pre_layout=0
X3 z g w well sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
.ends
""")
    out = tmp_path / "merged.spice"
    assert merge_parallel.main([str(tmp_path / "row.spice"), str(out), "--layout", str(tmp_path / "row.gds")]) == 0
    merged = out.read_text().splitlines(keepends=True)
    assert totals(merged, "x") == pytest.approx((4.0e-12, 16e-6))
    assert totals(merged, "y") == pytest.approx((1.0e-12, 5e-6))
    assert all(values["pre_layout"] == "0" for _, values in devices(merged))


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines(NETLIST.replace("as=3p", "as=three")), {})
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines(NETLIST.replace(".ends\n", "")), {})
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines(NETLIST.replace("pre_layout=0\nX1", "pre_layout=\nX1")), {})
    (tmp_path / "cell.spice").write_text(NETLIST)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    for netlist, layout in (("absent.spice", "garbled.gds"), ("cell.spice", "absent.gds"), ("cell.spice", "garbled.gds")):
        assert merge_parallel.main([str(tmp_path / netlist), str(tmp_path / "out.spice"),
                                    "--layout", str(tmp_path / layout)]) == 1
        assert not (tmp_path / "out.spice").exists()
