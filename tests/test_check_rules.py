import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "check_rules.py")
MAKE_CASES = os.path.join(ROOT, "tests", "cases", "make_rule_cases.py")
CASES = os.path.join(ROOT, "build", "rule_cases")


def klayout_python(script, name, value):
    # the KLayout module where this Python has it, else KLayout itself
    try:
        import klayout.db  # noqa: F401
        command = [sys.executable, script, value]
    except ImportError:
        if not shutil.which("klayout"):
            pytest.fail("neither the klayout Python module nor the klayout program is installed")
        command = ["klayout", "-zz", "-r", script, "-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def cases():
    result = klayout_python(MAKE_CASES, "folder", CASES)
    assert result.returncode == 0, result.stderr
    return CASES


def run(cases, name):
    result = klayout_python(CHECK, "gds", os.path.join(cases, name + ".gds"))
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key] = float(value)
    return result.returncode, figures


def test_clean_layout_passes(cases):
    code, figures = run(cases, "clean")
    assert code == 0
    assert figures["lu_b.violations"] == 0
    assert figures["wide_space.violations"] == 0
    assert figures["lu_b.worst_um"] == pytest.approx(10.0, abs=0.005)


def test_lu_b_just_inside(cases):
    code, figures = run(cases, "lu_b_inside")
    assert code == 0
    assert figures["lu_b.violations"] == 0
    assert figures["lu_b.worst_um"] == pytest.approx(19.9, abs=0.005)


def test_lu_b_just_outside(cases):
    code, figures = run(cases, "lu_b_outside")
    assert code == 1
    assert figures["lu_b.violations"] == 1
    assert figures["lu_b.worst_um"] == pytest.approx(20.1, abs=0.005)


@pytest.mark.parametrize("name, violations", [("lu_b_n_tap_only", 2), ("lu_b_tie_in_nwell", 1)])
def test_lu_b_counts_only_p_plus_ties_outside_nwell(cases, name, violations):
    code, figures = run(cases, name)
    assert code == 1
    assert figures["lu_b.violations"] == violations
    assert math.isinf(figures["lu_b.worst_um"])


def test_lu_b_ignores_n_plus_inside_nwell(cases):
    code, figures = run(cases, "lu_b_n_plus_in_nwell")
    assert code == 0
    assert figures["lu_b.worst_um"] == pytest.approx(5.0, abs=0.005)


@pytest.mark.parametrize("case", ["lu_b_near_far", "lu_b_far_near"])
def test_lu_b_worst_whatever_the_order(cases, case):
    code, figures = run(cases, case)
    assert code == 0
    assert figures["lu_b.worst_um"] == pytest.approx(19.5, abs=0.005)


RULES = [("m1_e", "M1.e", 0.22), ("m1_f", "M1.f", 0.6), ("m2_e", "M2.e", 0.24), ("m2_f", "M2.f", 0.6),
         ("m3_e", "M3.e", 0.24), ("m3_f", "M3.f", 0.6), ("m4_e", "M4.e", 0.24), ("m4_f", "M4.f", 0.6),
         ("m5_e", "M5.e", 0.24), ("m5_f", "M5.f", 0.6), ("tm2_br", "TM2.bR", 5.0)]


@pytest.mark.parametrize("case, rule, space", RULES)
def test_wide_space_at_the_rule(cases, case, rule, space):
    code, figures = run(cases, case + "_inside")
    assert code == 0
    assert figures["wide_space.violations"] == 0
    assert figures[f"wide_space.{rule}.closest_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("case, rule, space", RULES)
def test_wide_space_under_the_rule(cases, case, rule, space):
    code, figures = run(cases, case + "_outside")
    assert code == 1
    assert figures[f"wide_space.{rule}.violations"] >= 1
    assert figures[f"wide_space.{rule}.closest_um"] == pytest.approx(space - 0.01, abs=0.0005)
    assert figures["wide_space.violations"] == figures[f"wide_space.{rule}.violations"]


@pytest.mark.parametrize("case", ["m1_two_spaces", "m1_two_spaces_reversed"])
def test_wide_space_worst_whatever_the_order(cases, case):
    code, figures = run(cases, case)
    assert code == 1
    assert figures["wide_space.M1.e.violations"] == 2
    assert figures["wide_space.M1.e.closest_um"] == pytest.approx(0.2, abs=0.0005)
    assert figures["wide_space.worst_margin_um"] == pytest.approx(-0.02, abs=0.0005)


def test_two_wide_lines_at_the_rule_pass(cases):
    code, figures = run(cases, "m2_two_wide_inside")
    assert code == 0
    assert figures["wide_space.M2.e.closest_um"] == pytest.approx(0.24, abs=0.0005)


@pytest.mark.parametrize("case, rule, space", [("m2_two_wide_outside", "M2.e", 0.22), ("m1_two_plates", "M1.f", 0.4)])
def test_two_wide_lines_under_the_rule_fail(cases, case, rule, space):
    code, figures = run(cases, case)
    assert code == 1
    assert figures[f"wide_space.{rule}.violations"] == 1
    assert figures[f"wide_space.{rule}.near_gaps"] == 1
    assert figures[f"wide_space.{rule}.closest_um"] == pytest.approx(space, abs=0.0005)
    assert figures["wide_space.violations"] == 1


@pytest.mark.parametrize("case", ["m1_not_wide", "m1_short_run", "m2_not_wide", "tm2_short_run"])
def test_wide_space_only_beside_wide_lines_over_a_long_run(cases, case):
    code, figures = run(cases, case)
    assert code == 0
    assert figures["wide_space.violations"] == 0


@pytest.mark.parametrize("case", ["missing", "empty", "garbled"])
def test_unreadable_file_fails(cases, case):
    code, figures = run(cases, case)
    assert code == 2
    assert "lu_b.violations" not in figures
