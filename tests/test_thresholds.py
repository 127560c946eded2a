# ──────────────────────────────────────────────────────────────
# test_thresholds.py   threshold bisection on behavioural flashes
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.checks import linearity
from lisfa.quantizer.harness import TT, behavioural_flash, run

LSB        = TT["lsb"]                   # V
RESOLUTION = 2 * LSB / 2 ** 7 / 2        # half the last step, one-LSB brackets
WIDENED    = 16 * LSB / 2 ** 10 / 2      # half the last step, full-scale brackets
DECK       = "benches/thresholds.sp"
PRINTED    = 1e-6                        # V, six digits of the printed mV


def ideal(k):
    return (k - 8) * LSB


def planted(shifts):
    """Ideal thresholds with comparators moved by the given LSBs."""
    return [ideal(k) + shifts.get(k, 0.0) * LSB for k in range(1, 16)]


def found(figures):
    return [figures[f"t{k}_mv"] / 1000 for k in range(1, 16)]


# ── one-LSB brackets ─────────────────────────────────────────

def test_thresholds_inside_the_brackets(tmp_path):
    thresholds = planted({1: 0.03, 2: -0.06, 5: 0.5, 6: -0.23, 9: 0.011, 11: 0.97, 15: -0.9})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    for k, (true, measured) in enumerate(zip(thresholds, found(figures)), 1):
        assert abs(measured - true) <= RESOLUTION + PRINTED, k
    assert "7 transients of 15 cycles" in output
    assert "widened" not in output


def test_linearity_of_the_bench_output_against_the_planted_list(tmp_path):
    """DNL and INL of the bisected thresholds against those computed
    from the planted list itself; one bisection step apart at most."""
    thresholds = planted({3: 0.2, 4: -0.3, 12: 0.45})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    (tmp_path / "run.log").write_text(output)
    bench = linearity.figures(found(figures), LSB)
    truth = linearity.figures(thresholds, LSB)
    assert bench["inl_comparator"] == truth["inl_comparator"] == 12
    assert bench["dnl_code"] == truth["dnl_code"] == 4
    assert bench["inl_lsb"] == pytest.approx(0.45, abs=RESOLUTION / LSB + 1e-9)
    assert bench["dnl_lsb"] == pytest.approx(0.5, abs=2 * RESOLUTION / LSB + 1e-9)


# ── widened brackets (design review R10) ─────────────────────

def test_thresholds_outside_the_brackets_are_widened(tmp_path):
    """Comparators 4 and 12 four LSB from ideal, as under the planted
    short between taps 4 and 12: found, and said to be widened."""
    thresholds = planted({4: 4.0, 12: -4.0, 7: -1.2})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    for k, (true, measured) in enumerate(zip(thresholds, found(figures)), 1):
        allowed = WIDENED if k in (4, 7, 12) else RESOLUTION
        assert abs(measured - true) <= allowed + PRINTED, k
    for k in (4, 7, 12):
        assert f"comparator {k} lies outside its one-LSB bracket; widened to full scale" in output
    assert "18 transients of 15 cycles" in output


def test_a_threshold_at_the_bracket_edge_holds_without_widening(tmp_path):
    """Comparator 6 just inside its lower edge: every halving moves the
    upper edge, the trial at the lower edge holds, and no bracket
    widens."""
    thresholds = planted({6: -0.995})
    figures, output = run(DECK, behavioural_flash(thresholds), tmp_path, models=False)
    assert abs(found(figures)[5] - thresholds[5]) <= RESOLUTION + PRINTED
    assert "widened" not in output
    assert "8 transients of 15 cycles" in output


@pytest.mark.parametrize("stuck", [{9: 0}, {2: 1}])
def test_a_stuck_comparator_voids_the_run(tmp_path, stuck):
    figures, output = run(DECK, behavioural_flash(planted({}), stuck=stuck), tmp_path, models=False)
    comparator = next(iter(stuck))
    assert f"comparator {comparator} lies at or beyond full scale" in output
    assert "run voided" in output
    assert not any(name.startswith("t") and name.endswith("_mv") for name in figures)
    (tmp_path / "run.log").write_text(output)
    assert linearity.main(["--log", str(tmp_path / "run.log"), "--lsb", str(LSB)]) == 2
