# ──────────────────────────────────────────────────────────────
# test_kickback.py   kickback bench on stand-in ladders
# ──────────────────────────────────────────────────────────────

import math

import numpy as np
import pytest

from lisfa.quantizer.harness import TT, HarnessError, run

DECK          = "benches/kickback.sp"
PORTS         = "VINP VINN VREFP VREFN IBIAS CLK " + " ".join(f"D{k}" for k in range(1, 16)) + " VDD VSS"
PERIOD        = 1 / TT["fclk"]
SEGMENT       = 1e3        # ladder segment, ohm
TAP_CAPACITOR = 400e-15    # capacitor on a kicked tap, F

# Current pulse of the kicks: 2 ps edges and 8 ps flat, so its charge
# is the current times 10 ps and its centroid 6 ps after its start
PULSE_CHARGE_TIME = 10e-12
PULSE_CENTROID    = 6e-12


def rising(n):
    """Time of rising CLK edge n (1 to 16) in the deck."""
    return (n - 0.5) * PERIOD


def falling(n):
    """Time of falling CLK edge n (1 to 16) in the deck."""
    return n * PERIOD


def flash(capacitors=(), kicks=(), missing=None, uneven=None):
    """Stand-in flash: a plain ladder of sixteen segments, equal but
    for segment uneven at twice the value, a capacitor on each tap
    listed, and for each kick (tap, centroid time, charge) a short
    current pulse into that tap."""
    nodes = ["VREFN"] + [f"TAP{k}" for k in range(1, 16)] + ["VREFP"]
    if missing is not None:
        nodes[missing] = f"NODE{missing}"
    lines = [f".subckt lisfa_flash4 {PORTS}"]
    lines += [f"rsegment{k} {nodes[k - 1]} {nodes[k]} {SEGMENT * (2 if k == uneven else 1)}" for k in range(1, 17)]
    lines += [f"ctap{tap} TAP{tap} VSS {TAP_CAPACITOR}" for tap in capacitors]
    for index, (tap, centroid, charge) in enumerate(kicks):
        current = charge / PULSE_CHARGE_TIME
        lines.append(f"ikick{index} VSS TAP{tap} pulse(0 {current} {centroid - PULSE_CENTROID} 2p 2p 8p 1)")
    lines.append("rbias IBIAS VSS 10k")
    lines += [f"rout{k} D{k} VSS 1meg" for k in range(1, 16)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def time_constant(tap):
    """Single pole of a tap that holds the only capacitor of the ladder."""
    below, above = tap * SEGMENT, (16 - tap) * SEGMENT
    return below * above / (below + above) * TAP_CAPACITOR


def worst_tap(output):
    return int(next(line.split()[-1] for line in output.splitlines() if line.startswith("kickback: worst tap")))


# ── against Q/C and the ladder time constant ──────────────────

def test_kick_inside_a_window_reads_q_over_c(tmp_path):
    charge = 23e-15
    figures, output = run(DECK, flash([5], [(5, rising(6) + 5e-9, charge)]), tmp_path, models=False)
    assert time_constant(5) == pytest.approx(1.375e-9)
    # rising edge 6 lies in the period held from falling edge 5
    assert figures["tap_mv"] == pytest.approx(1e3 * charge / TAP_CAPACITOR, rel=0.02)
    assert figures["edge_mv"] == pytest.approx(figures["tap_mv"], rel=1e-6)
    assert figures["input_mv"] < 0.01 * figures["tap_mv"]
    assert worst_tap(output) == 5


def test_kick_before_a_window_decays_into_it(tmp_path):
    # charge in 2 ns before window 9 opens, 3 ns before rising edge 9
    charge = 23e-15
    opens = rising(9) - 1e-9
    figures, _ = run(DECK, flash([5], [(5, opens - 2e-9, charge)]), tmp_path, models=False)
    peak = 1e3 * charge / TAP_CAPACITOR
    assert figures["edge_mv"] == pytest.approx(peak * math.exp(-2e-9 / time_constant(5)), rel=0.03)
    assert figures["input_mv"] == pytest.approx(peak, rel=0.02)
    assert figures["tap_mv"] < 0.01 * peak


# ── held periods ──────────────────────────────────────────────

def test_kick_at_a_held_falling_edge_reads_q_over_c(tmp_path):
    # 1 ns after falling edge 3, outside the windows, input held
    charge = 23e-15
    figures, output = run(DECK, flash([5], [(5, falling(3) + 1e-9, charge)]), tmp_path, models=False)
    peak = 1e3 * charge / TAP_CAPACITOR
    assert figures["tap_mv"] == pytest.approx(peak, rel=0.02)
    assert figures["input_mv"] == pytest.approx(peak, rel=0.02)
    assert figures["edge_mv"] < 0.01 * peak
    assert worst_tap(output) == 5


def test_kick_where_the_input_moves_is_not_held(tmp_path):
    # 1 ns after falling edge 7, where the input ramps to a new level
    charge = 23e-15
    figures, _ = run(DECK, flash([5], [(5, falling(7) + 1e-9, charge)]), tmp_path, models=False)
    peak = 1e3 * charge / TAP_CAPACITOR
    assert figures["tap_mv"] < 0.01 * peak
    assert figures["input_mv"] == pytest.approx(peak, rel=0.02)


def test_kick_before_a_held_period_decays_into_it(tmp_path):
    # 2 ns before falling edge 5 opens the period held from it
    charge = 23e-15
    figures, _ = run(DECK, flash([5], [(5, falling(5) - 2e-9, charge)]), tmp_path, models=False)
    peak = 1e3 * charge / TAP_CAPACITOR
    assert figures["tap_mv"] == pytest.approx(peak * math.exp(-2e-9 / time_constant(5)), rel=0.03)


# ── worst tap and sign ────────────────────────────────────────

@pytest.mark.parametrize("early, late, big_tap", [
    ((3, 20e-15), (12, 12e-15), 3),
    ((3, 12e-15), (12, 20e-15), 12),
    ((3, 12e-15), (12, -20e-15), 12),
], ids=["larger_first", "larger_last", "larger_negative"])
def test_largest_kick_is_picked(tmp_path, early, late, big_tap):
    # both in held periods, after falling edges 1 and 5
    kicks = [(early[0], falling(1) + 1e-9, early[1]), (late[0], falling(5) + 1e-9, late[1])]
    figures, output = run(DECK, flash([3, 12], kicks), tmp_path, models=False)
    assert figures["tap_mv"] == pytest.approx(1e3 * 20e-15 / TAP_CAPACITOR, rel=0.02)
    assert worst_tap(output) == big_tap


# ── quiet and missing taps ────────────────────────────────────

def test_quiet_ladder_reads_zero(tmp_path):
    # taps up to 21 mV off their ideal values, but at rest
    figures, _ = run(DECK, flash(uneven=9), tmp_path, models=False)
    assert abs(figures["tap_mv"]) < 1e-6
    assert abs(figures["edge_mv"]) < 1e-6
    assert abs(figures["input_mv"]) < 1e-6


def test_missing_tap_voids(tmp_path):
    figures, output = run(DECK, flash([5], [(5, rising(6) + 5e-9, 23e-15)], missing=7), tmp_path, models=False)
    assert "tap_mv" not in figures and "edge_mv" not in figures and "input_mv" not in figures
    assert "no tap 7 to probe" in output


def test_stopped_transient_voids(tmp_path):
    # a node with no solution after 300 ns stops the transient there
    stuck = "bstuck STUCK VSS v = time > 300n ? (v(STUCK) > 0.5 ? 0 : 1) : 0\nrstuck STUCK VSS 1k\n.ends"
    with pytest.raises(HarnessError):
        run(DECK, flash().replace(".ends", stuck), tmp_path, models=False)
    output = (tmp_path / "run.out").read_text()
    assert "kickback: transient stopped at" in output
    assert "tap_mv" not in output and "input_mv" not in output


# ── input sequence ────────────────────────────────────────────

def waves(tmp_path, corner):
    """Clock, inputs and windows of the deck's own transient, written
    by a copy of the deck with a wrdata line after its run."""
    text = open(DECK).read()
    assert text.count("\nrun\n") == 1
    text = text.replace("\nrun\n", "\nrun\nset wr_singlescale\nset wr_vecnames\n"
                        "wrdata waves.txt v(clk) v(vinp) v(vinn) v(window)\n")
    deck = tmp_path / "kickback_waves.sp"
    deck.write_text(text)
    run(deck, flash(), tmp_path / "run", corner, models=False)
    return np.loadtxt(tmp_path / "run" / "waves.txt", skiprows=1, unpack=True)


def crossings(time, wave, level, direction):
    """Interpolated times at which wave crosses level in a direction."""
    above = wave > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    found = [i for i in found if above[i + 1] == (direction > 0)]
    return np.array([time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
                     for i in found])


SLOW = dict(TT, lsb=0.1, vrefn=0.7, vrefp=1.5, fclk=20e6)


@pytest.mark.parametrize("corner", [TT, SLOW], ids=["tt", "slow"])
def test_input_sequence(tmp_path, corner):
    time, clock, vinp, vinn, window = waves(tmp_path, corner)
    difference, common = vinp - vinn, (vinp + vinn) / 2
    period, lsb = 1 / corner["fclk"], corner["lsb"]
    assert np.allclose(common, corner["vcm"], atol=1e-6)

    # sixteen rising edges at n - 1/2 periods, falling edges between
    rises = crossings(time, clock, corner["vdd"] / 2, 1)
    falls = crossings(time, clock, corner["vdd"] / 2, -1)
    assert rises == pytest.approx((np.arange(1, 17) - 0.5) * period, abs=5e-12)
    assert falls[:15] == pytest.approx(np.arange(1, 16) * period, abs=5e-12)

    # windows from 1 ns before to 15 ns after each rising edge
    for edge in rises:
        inside = (time >= edge - 1e-9 + 1e-12) & (time <= edge + 15e-9 - 1e-12)
        near = (time >= edge - 1e-9 - 20e-12) & (time <= edge + 15e-9 + 20e-12)
        assert np.all(window[inside] > 0.999)
        assert np.all(window[(time > edge - period / 2) & (time < edge + period / 2) & ~near] < 1e-3)

    # the input is held from 5 ns after the falling edge to the window's end
    levels = []
    for n, edge in enumerate(rises):
        start = 0 if n == 0 else falls[n - 1] + 5e-9
        held = difference[(time >= start) & (time <= edge + 15e-9)]
        assert np.ptp(held) < 1e-6
        levels.append(round(held[0] / lsb, 6))
    assert set(levels) == {8, -8, 0.5, -0.5}

    # a 5 ns ramp from each falling edge
    for n, fall in enumerate(falls[:15]):
        old, new = levels[n] * lsb, levels[n + 1] * lsb
        assert np.interp(fall + 2.5e-9, time, difference) == pytest.approx((old + new) / 2, abs=1e-6)

    # full scale to +-0.5 LSB, across mid scale and across full scale
    steps = set(zip(levels, levels[1:]))
    for step in [(8, 0.5), (8, -0.5), (-8, 0.5), (-8, -0.5), (0.5, -0.5), (-0.5, 0.5), (8, -8), (-8, 8)]:
        assert step in steps
