# ──────────────────────────────────────────────────────────────
# test_thresholds.py   seeded threshold bisection on behavioural flashes
# ──────────────────────────────────────────────────────────────

import re

import pytest

from lisfa.checks import linearity
from lisfa.quantizer.harness import TT, HarnessError, behavioural_flash, run

LSB        = TT["lsb"]                            # V
TAP_STEP   = (TT["vrefp"] - TT["vrefn"]) / 16     # V
MIDDLE     = (TT["vrefp"] + TT["vrefn"]) / 2      # V
RESOLUTION = LSB / 64 / 2                         # half the last step, V
PRINTED    = 1e-6                                 # V, 1 uV levels and six printed digits
BRACKET    = LSB / 16                             # seeded bracket, either side, V
BUDGET     = 50                                   # cycles a corner when the seeds hold
DECK       = "benches/thresholds.sp"


def ideal(k):
    return (k - 8) * LSB


def planted(shifts):
    """Ideal thresholds with comparators moved by the given LSBs."""
    return [ideal(k) + shifts.get(k, 0.0) * LSB for k in range(1, 16)]


def found(figures):
    return [figures[f"t{k}_mv"] / 1000 for k in range(1, 16)]


def cost(output):
    """Cycles and transients from the deck's count line."""
    match = re.search(r"^thresholds: (\S+) cycles in (\d+) transients$", output, re.M)
    assert match, "no cycle count printed"
    return float(match.group(1)), int(match.group(2))


def reseeded(output):
    match = re.search(r"^thresholds: re-seeded comparators ([\d ]+)$", output, re.M)
    if match:
        return [int(k) for k in match.group(1).split()]
    assert "thresholds: no comparator re-seeded" in output
    return []


def assert_found(figures, thresholds):
    for k, (true, measured) in enumerate(zip(thresholds, found(figures)), 1):
        assert abs(measured - true) <= RESOLUTION + PRINTED, f"comparator {k}: {measured:.6f} against {true:.6f} V"


def assert_voided(figures, output, tmp_path):
    assert "thresholds: run voided" in output
    assert not any(re.fullmatch(r"t\d+_mv", name) for name in figures)
    (tmp_path / "run.log").write_text(output)
    assert linearity.main(["--log", str(tmp_path / "run.log"), "--lsb", str(LSB)]) == 2


# ── seeds that hold ──────────────────────────────────────────

def test_thresholds_inside_the_seeds(tmp_path):
    # within 3/64 LSB of the seeds every edge moves, so no edge trial
    thresholds = planted({1: 0.03, 2: -0.04, 5: 0.046, 6: -0.023, 9: 0.011, 11: -0.046, 15: 0.02})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert cost(output) == (46.5, 3)
    assert cost(output)[0] <= BUDGET
    assert reseeded(output) == []


def test_linearity_of_the_bench_output_against_the_planted_list(tmp_path):
    """DNL and INL of the bisected thresholds against those computed
    from the planted list itself; one bisection step apart at most."""
    thresholds = planted({3: 0.02, 4: -0.03, 12: 0.045})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    (tmp_path / "run.log").write_text(output)
    bench = linearity.figures(found(figures), LSB)
    truth = linearity.figures(thresholds, LSB)
    assert bench["inl_comparator"] == truth["inl_comparator"] == 12
    assert bench["dnl_code"] == truth["dnl_code"] == 4
    assert bench["inl_lsb"] == pytest.approx(0.045, abs=RESOLUTION / LSB + 1e-9)
    assert bench["dnl_lsb"] == pytest.approx(0.05, abs=2 * RESOLUTION / LSB + 1e-9)
    assert linearity.main(["--log", str(tmp_path / "run.log"), "--lsb", str(LSB)]) == 0


# ── seeds that follow the ladder ─────────────────────────────

def test_ladder_gain_error_moves_the_seeds(tmp_path):
    """A 1% shorter ladder puts comparators 1 and 15 5.4 mV from ideal,
    outside their ideal brackets; the seeds follow the taps."""
    gain = 0.99
    offsets = {2: 0.02, 14: -0.03}
    thresholds = [gain * ideal(k) + offsets.get(k, 0.0) * LSB for k in range(1, 16)]
    assert abs(thresholds[0] - ideal(1)) > BRACKET - LSB / 64
    figures, output = run(DECK, behavioural_flash(planted(offsets), gain=gain), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert cost(output)[0] <= BUDGET
    assert reseeded(output) == []


def short_taps():
    """Tap voltages with taps 4 and 12 joined: the eight segments
    between them carry no current, so taps 4 to 12 sit at the middle
    and the other eight segments share the references."""
    taps = {}
    for k in range(1, 16):
        if k <= 4:
            taps[k] = TT["vrefn"] + 2 * k * TAP_STEP
        elif k >= 12:
            taps[k] = TT["vrefp"] - 2 * (16 - k) * TAP_STEP
        else:
            taps[k] = MIDDLE
    return taps


def test_tap_short_moves_the_seeds(tmp_path):
    taps = short_taps()
    offsets = {4: 0.02, 9: -0.03, 13: 0.01}
    thresholds = [taps[k] - taps[16 - k] + offsets.get(k, 0.0) * LSB for k in range(1, 16)]
    assert max(abs(threshold - ideal(k)) for k, threshold in enumerate(thresholds, 1)) > 3.9 * LSB
    flash = behavioural_flash(planted(offsets), shorts=[(4, 12)])
    figures, output = run(DECK, flash, tmp_path, models=False)
    assert_found(figures, thresholds)
    assert cost(output)[0] <= BUDGET
    assert reseeded(output) == []


@pytest.mark.parametrize("gain", [0.0, 1.01])
def test_a_ladder_gain_outside_the_range_is_refused(gain):
    with pytest.raises(HarnessError, match="ladder gain"):
        behavioural_flash(planted({}), gain=gain)


def test_a_missing_tap_voids_the_run(tmp_path):
    flash = behavioural_flash(planted({})).replace("TAP7", "NODE7").replace("tap7", "node7")
    figures, output = run(DECK, flash, tmp_path, models=False)
    assert "thresholds: no tap 7 to read" in output
    assert_voided(figures, output, tmp_path)


# ── edge trials ──────────────────────────────────────────────

@pytest.mark.parametrize("shift", [-0.062, 0.062])
def test_a_threshold_just_inside_the_bracket_edge(tmp_path, shift):
    """Comparator 6 0.04 mV inside an edge of its seeded bracket: one
    edge never moves, the trial there holds, and nothing is re-seeded."""
    thresholds = planted({6: shift})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert cost(output) == (48.0, 4)
    assert reseeded(output) == []


@pytest.mark.parametrize("shift", [-0.063, 0.063])
def test_a_threshold_just_outside_the_bracket_edge(tmp_path, shift):
    thresholds = planted({6: shift})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert "thresholds: comparator 6 lies outside its seeded bracket" in output
    assert reseeded(output) == [6]


# ── re-seeded brackets ───────────────────────────────────────

def test_one_comparator_three_lsb_from_its_seed(tmp_path):
    thresholds = planted({5: 3.1})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert reseeded(output) == [5]
    assert "thresholds: comparator 5 turns between 0 and 43.75 mV" in output
    # 3 seeded transients, one edge trial, the staircase and 5 halvings
    assert cost(output) == (46.5 + 1.5 + 33.5 + 5 * 1.5, 10)


def test_three_comparators_share_one_staircase(tmp_path):
    thresholds = planted({4: 2.6, 7: -1.3, 12: -3.4})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert reseeded(output) == [4, 7, 12]
    assert cost(output) == (46.5 + 3.5 + 33.5 + 5 * 3.5, 10)


@pytest.mark.parametrize("k, shift", [(15, 0.98), (1, -0.98)])
def test_a_threshold_just_inside_full_scale(tmp_path, k, shift):
    thresholds = planted({k: shift})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert_found(figures, thresholds)
    assert reseeded(output) == [k]


@pytest.mark.parametrize("k, shift", [(15, 1.01), (1, -1.01), (15, 1.5)])
def test_a_threshold_beyond_full_scale_voids_the_run(tmp_path, k, shift):
    figures, output = run(DECK, behavioural_flash(planted({k: shift})), tmp_path, models=False)
    assert reseeded(output) == [k]
    assert f"thresholds: comparator {k} does not turn inside full scale; no threshold" in output
    assert_voided(figures, output, tmp_path)


@pytest.mark.parametrize("stuck", [{9: 0}, {2: 1}])
def test_a_stuck_comparator_voids_the_run(tmp_path, stuck):
    figures, output = run(DECK, behavioural_flash(planted({}), stuck=stuck), tmp_path, models=False)
    comparator = next(iter(stuck))
    assert f"thresholds: comparator {comparator} does not turn inside full scale; no threshold" in output
    assert_voided(figures, output, tmp_path)


@pytest.mark.parametrize("decision, rises, falls", [
    ("(v(vinp) - v(vinn)) > -0.1 && (v(vinp) - v(vinn)) < 0.3 ? 1 : 0", 1, 1),
    ("(v(vinp) - v(vinn)) < 0.05 ? 1 : 0",                              0, 1),
], ids=["window", "inverted"])
def test_a_comparator_that_turns_back_voids_the_run(tmp_path, decision, rises, falls):
    """Comparator 5 high only between -100 and 300 mV, or inverted:
    its seeded edges fail, and the staircase finds no single rise."""
    flash = behavioural_flash(planted({}), decisions={5: decision})
    figures, output = run(DECK, flash, tmp_path, models=False)
    assert reseeded(output) == [5]
    assert f"thresholds: comparator 5 rises {rises} and falls {falls} times in the staircase; no threshold" in output
    assert_voided(figures, output, tmp_path)


def test_a_decision_against_the_staircase_voids_the_run(tmp_path):
    """Comparator 5's threshold is 10 mV for the first two periods of a
    transient and 3.1 LSB above its seed after them: the staircase
    finds 0 to 43.75 mV, the one-comparator halvings never move the
    lower edge, and the trial there decides high."""
    late = ideal(5) + 3.1 * LSB
    decision = f"(v(vinp) - v(vinn)) > (time < {2 / TT['fclk']:.9g} ? -0.005 : {late:.9g}) ? 1 : 0"
    flash = behavioural_flash(planted({}), decisions={5: decision})
    figures, output = run(DECK, flash, tmp_path, models=False)
    assert reseeded(output) == [5]
    assert "thresholds: comparator 5 turns between 0 and 43.75 mV" in output
    assert "thresholds: comparator 5 decides at 0 mV against its staircase; no threshold" in output
    assert_voided(figures, output, tmp_path)
