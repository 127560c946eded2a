# ──────────────────────────────────────────────────────────────
# test_loaded.py   runs with the wiring load and their targets
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.quantizer import loaded
from lisfa.quantizer.harness import HarnessError, TT, with_wiring

COMPARATOR = ".SUBCKT lisfa_comparator OUTP OUTN VSS\nr1 OUTP OUTN 1k\n.ENDS\n"
FLASH      = ".SUBCKT lisfa_flash4 A VSS\nx1 A A VSS lisfa_comparator\n.ENDS\n"


# ── targets ───────────────────────────────────────────────────

@pytest.mark.parametrize("bench, value, passed", [("kickback", 4.99, True), ("kickback", 5.01, False),
                                                   ("decision", 4.99, True), ("decision", 5.01, False),
                                                   ("history", 0.099, True), ("history", 0.101, False)])
def test_target(bench, value, passed):
    rows, held = loaded.judge({(bench, 50e-15, "tt"): value})
    assert held is passed and rows[0][5] is passed


@pytest.mark.parametrize("first, second", [(6.0, 1.0), (1.0, 6.0)])
def test_one_miss_fails_whichever_corner(first, second):
    rows, held = loaded.judge({("kickback", 0.0, "ss_cold"): first, ("kickback", 0.0, "tt"): second})
    assert held is False
    assert [row[2] for row in rows if not row[5]] == ["ss_cold" if first > second else "tt"]


def test_nothing_run():
    with pytest.raises(loaded.LoadedError, match="nothing was run"):
        loaded.judge({})


# ── wiring load ───────────────────────────────────────────────

def test_wiring_in_the_comparator_only():
    text = with_wiring(FLASH + COMPARATOR, 50e-15)
    comparator = text[text.index(".SUBCKT lisfa_comparator"):]
    assert "cwiring_p OUTP VSS 5e-14" in comparator and "cwiring_n OUTN VSS 5e-14" in comparator
    assert "cwiring" not in text[:text.index(".SUBCKT lisfa_comparator")]
    assert text.count("cwiring") == 2


def test_wiring_without_comparator():
    with pytest.raises(HarnessError, match="no subcircuit lisfa_comparator"):
        with_wiring(FLASH, 50e-15)


def test_missing_netlist(tmp_path):
    with pytest.raises(loaded.LoadedError, match="no netlist"):
        loaded.cells(["lisfa_flash4"], 0.0, tmp_path)


def test_bench_that_prints_nothing(tmp_path, monkeypatch):
    # a flash without taps voids the kickback bench
    (tmp_path / "lisfa_flash4.spice").write_text(
        ".SUBCKT lisfa_flash4 VINP VINN VREFP VREFN IBIAS CLK " + " ".join(f"D{k}" for k in range(1, 16))
        + " VDD VSS\nr1 VREFP VREFN 1k\n.ENDS\n")
    monkeypatch.setattr(loaded, "SPICE", tmp_path)
    monkeypatch.setattr(loaded, "run", lambda deck, cells, folder, corner: ({}, ""))
    with pytest.raises(loaded.LoadedError, match="printed no tap_mv"):
        loaded.one("kickback", 0.0, ["lisfa_flash4"], dict(TT, name="tt"), tmp_path / "runs")


def test_wrong_decision_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(loaded, "run", lambda deck, cells, folder, corner:
                        ({}, "decision: case 1 sign 1 wrong or missing\n"))
    monkeypatch.setattr(loaded, "cells", lambda names, capacitance, folder: "")
    value = loaded.one("decision", 1e-13, ["lisfa_comparator"], dict(TT, name="tt"), tmp_path)
    assert value == float("inf")
    rows, passed = loaded.judge({("decision", 1e-13, "tt"): value})
    assert not passed


def test_decision_void_otherwise_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(loaded, "run", lambda deck, cells, folder, corner: ({}, "decision: threshold not found\n"))
    monkeypatch.setattr(loaded, "cells", lambda names, capacitance, folder: "")
    with pytest.raises(loaded.LoadedError, match="printed no decision_ns"):
        loaded.one("decision", 1e-13, ["lisfa_comparator"], dict(TT, name="tt"), tmp_path)


def test_corners_from_the_limits():
    names = [corner["name"] for corner in loaded.corners()]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    ss_hot = loaded.corners()[2]
    assert (ss_hot["process"], ss_hot["res"], ss_hot["vdd"], ss_hot["temp"], ss_hot["lsb"]) == \
        ("ss", "high", 1.62, 125.0, 0.0875)
