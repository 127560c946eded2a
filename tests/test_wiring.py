# ──────────────────────────────────────────────────────────────
# test_wiring.py   extracted load on the preamplifier outputs
# ──────────────────────────────────────────────────────────────

from pathlib import Path

import pytest

from lisfa.checks import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


# ── hand calculation ──────────────────────────────────────────

def test_loads_against_hand_sums():
    table = wiring.loads(wiring.read_capacitors(CASES / "hand.spice"))
    other, mutual, effective = table["OUTP"]
    assert other == pytest.approx(35e-15) and mutual == pytest.approx(10e-15)
    assert effective == pytest.approx(55e-15)
    assert table["OUTN"][2] == pytest.approx(40e-15)


def test_capacitor_inside_one_net_is_not_load():
    table = wiring.loads(wiring.read_capacitors(CASES / "hand.spice"))
    assert table["OUTP"][0] == pytest.approx(35e-15)


def test_printed_loads_against_hand_sums(capsys):
    # hand.spice: OUTP 20 + 10 fF to VSS and 5 fF to VDD = 35 fF, 6 + 4 fF
    # to OUTN, effective 35 + 2 x 10 = 55 fF; OUTN 20 fF to VSS, 10 fF
    # to OUTP, effective 20 + 2 x 10 = 40 fF; allowance the sizing's 100 fF
    assert wiring.main([str(CASES / "hand.spice")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "OUTP     35.00 fF to other nets,  10.00 fF to its partner, effective   55.00 fF",
        "OUTN     20.00 fF to other nets,  10.00 fF to its partner, effective   40.00 fF",
        "wiring check: PASS, largest effective load 55.00 fF on OUTP (allowance 100.00 fF)",
    ]


# ── limit and worst output ────────────────────────────────────

@pytest.mark.parametrize("allowance, held", [(55.01e-15, True), (54.99e-15, False)])
def test_just_past_the_allowance(allowance, held):
    lines, passed = wiring.judge(wiring.loads(wiring.read_capacitors(CASES / "hand.spice")), allowance)
    assert passed is held


@pytest.mark.parametrize("case, worst", [("hand.spice", "OUTP"), ("swapped.spice", "OUTN")])
def test_worst_output_in_either_order(case, worst):
    lines, _ = wiring.judge(wiring.loads(wiring.read_capacitors(CASES / case)), 100e-15)
    assert f"55.00 fF on {worst}" in lines[-1]


# ── inputs that cannot be judged ──────────────────────────────

def test_missing_netlist(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice"), "--allowance", "1e-13"]) == 2
    assert "no extracted netlist" in capsys.readouterr().out


def test_garbled_capacitor(capsys):
    assert wiring.main([str(CASES / "garbled.spice"), "--allowance", "1e-13"]) == 2
    assert "line 6: unreadable capacitor" in capsys.readouterr().out


def test_net_without_capacitor(capsys):
    assert wiring.main([str(CASES / "untouched.spice"), "--allowance", "1e-13"]) == 2
    assert "no capacitor touches net OUTN" in capsys.readouterr().out


def test_failing_load_exits_one(capsys):
    assert wiring.main([str(CASES / "hand.spice"), "--allowance", "50e-15"]) == 1
    assert "wiring check: FAIL" in capsys.readouterr().out


def test_allowance_printed_to_the_load_precision(capsys):
    # 54.99 fF printed as whole fF would read 55, the load it fails
    assert wiring.main([str(CASES / "hand.spice"), "--allowance", "54.99e-15"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        "wiring check: FAIL, largest effective load 55.00 fF on OUTP (allowance 54.99 fF)"
