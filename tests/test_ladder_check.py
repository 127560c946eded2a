# ──────────────────────────────────────────────────────────────
# test_ladder_check.py   ladder resistance check and its limits
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.checks import ladder
from lisfa.checks.ladder import LadderCheckError, compare, hand, parse, simulate


def printout(volts, current):
    lines = [f"v(t{k}) = {value:.6e}" for k, value in enumerate(volts)]
    return "\n".join(lines + [f"i(vtop) = {-current:.5e}"]) + "\n"


def resistors(path, values):
    """A lisfa_ladder subcircuit of plain resistors."""
    taps = " ".join(f"TAP{k}" for k in range(len(values) + 1))
    lines = [f".subckt lisfa_ladder {taps} VSS"]
    lines += [f"r{k} TAP{k} TAP{k + 1} {value}" for k, value in enumerate(values)]
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


# ── hand figure ───────────────────────────────────────────────

def test_hand_figure(sky130):
    body, heads, total = hand(sky130.Unit("rhigh", 2.85, 3.13))
    assert body == pytest.approx(325 * 3.13 / 2.85)
    assert heads == pytest.approx(345.8 / 3.006)
    assert total == pytest.approx(472.0, abs=0.1)


# ── limits ────────────────────────────────────────────────────

@pytest.mark.parametrize("value, held", [(109.9, True), (110.1, False), (90.1, True), (89.9, False)])
def test_limit(value, held):
    assert compare([100.0, value], 100.0)[2] is held


@pytest.mark.parametrize("measured, segment", [([100.0, 112.0], 2), ([112.0, 100.0], 1), ([95.0, 80.0], 2)])
def test_worst_in_both_orders(measured, segment):
    error, worst, _ = compare(measured, 100.0)
    assert worst == segment
    assert error == pytest.approx((measured[segment - 1] - 100.0) / 100.0)


def test_nothing_measured():
    with pytest.raises(LadderCheckError, match="no segment"):
        compare([], 100.0)


# ── reading ngspice ───────────────────────────────────────────

def test_parse_segments():
    assert parse(printout([0.0, 0.25, 1.0], 1e-3), 2) == pytest.approx([250.0, 750.0])


@pytest.mark.parametrize("text, words", [
    (printout([0.0, 0.5], 1e-3), "printed no v\\(t2\\)"),
    (printout([0.0, 0.5, 1.0], 1e-3).replace("i(vtop)", "i(vx)"), "printed no i\\(vtop\\)"),
    (printout([0.0, 0.5, 1.0], 1e-3).replace("5.000000e-01", "nan"), "not finite"),
    (printout([0.0, 0.5, 1.0], 1e-3).replace("5.000000e-01", "5.0e-0x1"), "unreadable value"),
    (printout([0.0, 0.5, 1.0], -1e-3), "not positive"),
    (printout([0.0, 0.5, 1.0], 0.0), "not positive"),
])
def test_parse_rejects(text, words):
    with pytest.raises(LadderCheckError, match=words):
        parse(text, 2)


# ── second simulation on plain resistors ──────────────────────

def test_plain_resistors_read_back(tmp_path):
    netlist = resistors(tmp_path / "ladder.spice", [472.0, 500.0, 944.0])
    measured = simulate(netlist, 3, tmp_path / "run", corner=None)
    assert measured == pytest.approx([472.0, 500.0, 944.0], rel=1e-4)
    assert compare(measured, 472.0)[2] is False


@pytest.mark.parametrize("values", [[465.0, 480.0, 470.0], [480.0, 465.0, 470.0]])
def test_printed_range(tmp_path, capsys, values):
    netlist = resistors(tmp_path / "ladder.spice", values)
    argv = ["--netlist", str(netlist), "--segments", "3", "--folder", str(tmp_path / "run"), "--corner", "none"]
    assert ladder.main(argv) == 0
    assert "extracted, none     465.0 to 480.0 ohm over 3 segments" in capsys.readouterr().out


# Hand figure of the sky130 ladder segment, 2.85 um by 3.13 um:
# 325 x 3.13 / 2.85 + 345.8 / 3.006 = 356.93 + 115.04 = 471.97 ohm.
@pytest.mark.parametrize("values, status, line", [
    # 511.2 / 471.97 - 1 = +8.31 %, the figure of doc/ladder.rst
    ([472.0, 511.2, 490.0], 0, "worst difference     +8.3 %     segment 2, limit 10 %"),
    # 433.0 / 471.97 - 1 = -8.26 %
    ([433.0, 472.0, 490.0], 0, "worst difference     -8.3 %     segment 1, limit 10 %"),
    # 525.0 / 471.97 - 1 = +11.24 %, past the limit: exit 1, not the 2
    # of an input that could not be read
    ([472.0, 490.0, 525.0], 1, "worst difference    +11.2 %     segment 3, limit 10 %"),
])
def test_printed_difference(tmp_path, capsys, values, status, line):
    netlist = resistors(tmp_path / "ladder.spice", values)
    argv = ["--netlist", str(netlist), "--segments", "3", "--folder", str(tmp_path / "run"), "--corner", "none"]
    assert ladder.main(argv) == status
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("hand figure         472.0 ohm")
    assert printed[2] == line
    assert printed[3] == f"ladder check: {'PASS' if status == 0 else 'FAIL'}"


def test_missing_netlist(tmp_path, capsys):
    assert ladder.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)]) == 2
    assert "ERROR no extracted netlist" in capsys.readouterr().out


def test_missing_ngspice(tmp_path, monkeypatch):
    netlist = resistors(tmp_path / "ladder.spice", [500.0])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LadderCheckError, match="ngspice is not on PATH"):
        simulate(netlist, 1, tmp_path / "run", corner=None)


def test_ngspice_error(tmp_path):
    netlist = tmp_path / "ladder.spice"
    netlist.write_text(".subckt lisfa_ladder TAP0 TAP1 VSS\nq1 TAP0 TAP1\n.ends\n")
    with pytest.raises(LadderCheckError):
        simulate(netlist, 1, tmp_path / "run", corner=None)


def test_unknown_role(capsys):
    assert ladder.main(["--role", "no_such_role"]) == 2
    assert "role no_such_role" in capsys.readouterr().out
