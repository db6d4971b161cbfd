import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_deck  # noqa: E402

TEMPLATE = "title line\n.include $ROOT/benches/trim.inc\n.control\ntran 0.5n 10u 0 1n uic\n.endc\n.end\n"


@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_header_and_netlist_follow_the_title(signoff_env):
    lines = bench_deck.signoff_deck(TEMPLATE, "/project").splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == ".include /project/benches/trim.inc"
    assert bench_deck.signoff_deck(TEMPLATE, "/project", title="case").splitlines()[0] == "title line (case)"


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    with pytest.raises(KeyError):
        bench_deck.signoff_deck(TEMPLATE, "/project")


def test_stop_time_replaced_once():
    deck = bench_deck.set_stop(TEMPLATE, 2.5e-6)
    assert "tran 0.5n 2.5e-06 0 1n uic" in deck and "10u" not in deck


@pytest.mark.parametrize("broken", [TEMPLATE.replace("tran 0.5n", "tran 1n"), TEMPLATE + "tran 0.5n 3u 0 1n uic\n"])
def test_missing_or_doubled_tran_line_fails(broken):
    with pytest.raises(bench_deck.DeckError):
        bench_deck.set_stop(broken, 2.5e-6)
