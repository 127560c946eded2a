# ──────────────────────────────────────────────────────────────
# test_linearity.py   DNL and INL of threshold lists
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.checks import linearity
from lisfa.checks.linearity import LinearityError

CASES = "tests/cases/linearity"
LSB   = 87.5      # mV, the specification's LSB on SKY130
LIMIT = 0.5       # LSB, the dnl and inl rows


def figures(name):
    with open(f"{CASES}/{name}.txt") as handle:
        return linearity.figures(linearity.read(handle.read()), LSB)


# ── just past and just inside the limits ─────────────────────

@pytest.mark.parametrize("name, comparator, code, error", [
    ("above_past",    5,  5,  0.51),
    ("above_inside",  5,  5,  0.49),
    ("below_past",   11, 11,  0.51),
    ("below_inside", 11, 11,  0.49),
])
def test_one_comparator_about_the_limits(name, comparator, code, error):
    """One comparator moved by 0.51 or 0.49 LSB: INL is that shift, and
    the two codes beside it take it with either sign, the lower code
    reported on the tie."""
    result = figures(name)
    assert result["inl_lsb"] == pytest.approx(error, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(error, abs=1e-6)
    assert result["inl_comparator"] == comparator
    assert result["dnl_code"] == code
    assert (result["inl_lsb"] > LIMIT) == name.endswith("past")
    assert (result["dnl_lsb"] > LIMIT) == name.endswith("past")


# ── worst first, last and in both orders ─────────────────────

@pytest.mark.parametrize("name, comparator, code, error", [
    ("worst_first",  1,  2, 0.30),
    ("worst_last",  15, 15, 0.30),
    ("order_a",     12, 12, 0.35),
    ("order_b",      3,  3, 0.35),
])
def test_largest_magnitude_wherever_it_lies(name, comparator, code, error):
    result = figures(name)
    assert result["inl_comparator"] == comparator
    assert result["dnl_code"] == code
    assert result["inl_lsb"] == pytest.approx(error, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(error, abs=1e-6)


def test_ideal_thresholds_give_zero():
    result = figures("ideal")
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_hand_calculation():
    """Comparators 2, 6, 7, 13 and 14 moved by +0.10, -0.20, +0.15,
    +0.40 and -0.05 LSB. By hand, DNL of code k is shift(k) -
    shift(k-1): code 7 is 0.15 + 0.20 = 0.35, code 13 is 0.40, code
    14 is -0.05 - 0.40 = -0.45, the largest; from the list, T14 - T13
    = 520.625 - 472.5 = 48.125 mV = 0.55 LSB, so DNL = -0.45. INL is
    largest at comparator 13, 0.40 LSB."""
    with open(f"{CASES}/hand.txt") as handle:
        thresholds = linearity.read(handle.read())
    steps = linearity.dnl(thresholds, LSB)
    assert steps[7 - 2] == pytest.approx(0.35, abs=1e-6)
    assert steps[13 - 2] == pytest.approx(0.40, abs=1e-6)
    assert steps[14 - 2] == pytest.approx(-0.45, abs=1e-6)
    result = linearity.figures(thresholds, LSB)
    assert (result["dnl_code"], result["dnl_lsb"]) == (14, pytest.approx(0.45, abs=1e-6))
    assert (result["inl_comparator"], result["inl_lsb"]) == (13, pytest.approx(0.40, abs=1e-6))


def test_another_lsb_scales_the_figures():
    """The same list against an LSB twice as large: INL halves, DNL
    does not, since a step of one LSB is then half an LSB."""
    with open(f"{CASES}/hand.txt") as handle:
        thresholds = linearity.read(handle.read())
    errors = linearity.inl(thresholds, 2 * LSB)
    assert errors[13 - 1] == pytest.approx((472.5 - 5 * 2 * LSB) / (2 * LSB))


# ── inputs that must fail ────────────────────────────────────

@pytest.mark.parametrize("name, words", [
    ("short",       "no threshold for comparator 9"),
    ("garbled",     "comparator 7 is not a number"),
    ("twice",       "comparator 4 printed twice"),
    ("nan",         "comparator 12 is nan"),
    ("voided",      "no threshold for comparator 1"),
    ("no_fourteen", "no threshold for comparator 14$"),
    ("no_fifteen",  "no threshold for comparator 15$"),
])
def test_unreadable_lists_fail(name, words):
    with pytest.raises(LinearityError, match=words):
        figures(name)


def test_a_comparator_the_flash_lacks_fails():
    with pytest.raises(LinearityError, match="comparator 16"):
        linearity.read("t16_mv = 700\n")


def test_an_empty_threshold_line_fails():
    with pytest.raises(LinearityError, match="unreadable threshold line"):
        linearity.read("t3_mv =\n")


@pytest.mark.parametrize("lsb", [0.0, -87.5, float("nan")])
def test_a_bad_lsb_fails(lsb):
    with pytest.raises(LinearityError, match="LSB"):
        linearity.dnl([0.0] * 15, lsb)


# ── command line ──────────────────────────────────────────────

def test_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(open(f"{CASES}/hand.txt").read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_LSB", "0.0875")
    assert linearity.main([]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.4500" in printed
    assert "inl_lsb = 0.4000" in printed


def test_a_figure_just_over_the_limit_is_not_printed_under_it(tmp_path, capsys):
    """Comparator 5 at +0.50004 LSB: rounded to four decimals it would
    print 0.5000 and meet the 0.5 LSB limits."""
    lines = [f"t{k}_mv = {((k - 8) + (0.50004 if k == 5 else 0)) * LSB:.6f}" for k in range(1, 16)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert linearity.main(["--log", str(tmp_path / "run.log"), "--lsb", "0.0875"]) == 0
    printed = capsys.readouterr().out
    assert "inl_lsb = 0.5001" in printed
    assert "dnl_lsb = 0.5001" in printed


@pytest.mark.parametrize("environment", [{"SIGNOFF_LSB": "0.0875"}, {"SIGNOFF_DIR": "."}])
def test_command_without_its_inputs_fails(tmp_path, monkeypatch, capsys, environment):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_LSB", raising=False)
    for key, value in environment.items():
        monkeypatch.setenv(key, str(tmp_path) if value == "." else value)
    (tmp_path / "run.log").write_text(open(f"{CASES}/ideal.txt").read())
    assert linearity.main([]) == 2
    printed = capsys.readouterr().out
    assert "ERROR" in printed and "dnl_lsb" not in printed


def test_command_without_a_log_fails(tmp_path, capsys):
    assert linearity.main(["--log", str(tmp_path / "run.log"), "--lsb", "0.0875"]) == 2
    assert "no bench output" in capsys.readouterr().out
