# ──────────────────────────────────────────────────────────────
# test_switching.py   power of the extracted wiring
# ──────────────────────────────────────────────────────────────

from pathlib import Path

import pytest

from lisfa.checks import switching
from lisfa.checks.wiring import WiringError

CASES = Path(__file__).parent / "cases" / "switching"


# ── hand calculation ──────────────────────────────────────────
# hand/lisfa_comparator.spice: CLK 10 fF, XN-XP 2 fF counted at both
# ends, ISOLATE to SP nine nets of 1 fF, OUT 4 fF held at half, VINP
# not switched: 10 + 4 + 9 + 2 = 25 fF. hand/lisfa_clock.spice: CLK
# 3 fF, K1-LATCH 2 fF at both ends, VDD-VSS and the VBP-VCMO feeds none:
# 7 fF.

def test_comparator_against_hand_sum():
    rows, _ = switching.estimate(CASES / "hand", count=1)
    assert rows[0][1] == pytest.approx(25e-15)


def test_clock_against_hand_sum():
    rows, _ = switching.estimate(CASES / "hand", count=1)
    assert rows[1][1] == pytest.approx(7e-15)


def test_flash_power_against_hand_product():
    # (15 x 25 + 7) fF x 1.98^2 V^2 x 25 MHz = 37.44 uW
    _, total = switching.estimate(CASES / "hand")
    assert total == pytest.approx(37.44e-6, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_held_net_at_its_activity(order):
    capacitors = [("out", "vss", 4e-15), ("clk", "vss", 2e-15)]
    found = switching.switched_capacitance(capacitors[::-1] if order else capacitors, {"clk"}, {"out"}, 0.25)
    assert found == pytest.approx(3e-15)


# ── inputs that cannot be judged ──────────────────────────────

def test_switched_net_without_capacitor():
    with pytest.raises(WiringError, match="no capacitor on sp"):
        switching.estimate(CASES / "short")


def test_missing_netlist(tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        switching.estimate(tmp_path)


def test_no_capacitor_to_sum():
    with pytest.raises(WiringError, match="no capacitor"):
        switching.switched_capacitance([], {"clk"})


def test_command_fails_without_netlists(tmp_path, capsys):
    assert switching.main([str(tmp_path)]) == 2
    assert "ERROR" in capsys.readouterr().out
