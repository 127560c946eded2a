# ──────────────────────────────────────────────────────────────
# test_history.py   history bench on comparators with known memory
# ──────────────────────────────────────────────────────────────

import re

import pytest

from lisfa.quantizer.harness import run
from test_benches import behavioural

RESOLUTION = 2e-6                       # half the widest final bracket of the neutral and the history search, V
TOP        = 7 * 0.0875                 # threshold of the top pair, V
DECIDE     = "bdecide decide 0 v = (v(vinp) - v(vinn) - v(refp) + v(refn)) > 0 ? 1 : 0"


def remembering(gain, top_gain=None, sharpness=None):
    """A behavioural comparator whose threshold is gain times the input
    of the previous cycle, held from the rising edge; top_gain, when
    given, takes over at the top pair. With sharpness (1/V), XP - XN is
    VDD tanh(sharpness times the input past the threshold) instead of
    the full supply, as a StrongARM read before it has settled."""
    top_gain = gain if top_gain is None else top_gain
    past = "v(now) - v(gain) * v(previous)"
    decision = f"({past}) > 0 ? 1 : 0" if sharpness is None else f"0.5 + 0.5 * tanh({sharpness} * ({past}))"
    cells = behavioural(0.5e-9)
    memory = "\n".join([
        "bnow now 0 v = v(vinp) - v(vinn) - v(refp) + v(refn)",
        "sprevious now previous clk half switch",
        "cprevious previous 0 1p",
        f"bgain gain 0 v = v(refp) - v(refn) > 0.1 ? {top_gain} : {gain}",
        f"bdecide decide 0 v = {decision}",
    ])
    head, _, tail = cells.partition(DECIDE)
    assert tail, "the behavioural comparator changed"
    return head + memory + tail


def counts(output):
    """Transients of the whole run and of each search."""
    total = re.findall(r"^history: (\d+) transients$", output, re.M)
    assert len(total) == 1
    searches = [int(count) for count in re.findall(r"^history: case \d history \S+ offset \S+ mV in (\d+) transients$",
                                                   output, re.M)]
    return int(total[0]), searches


# ── memory read ───────────────────────────────────────────────

@pytest.mark.parametrize("gain", [0.0, 3e-4, 6e-4])
def test_reads_a_known_memory(tmp_path, gain):
    # The largest history is -0.7 V at the top pair, 1.3125 V below its
    # threshold, which moves the threshold by 1.3125 V times the gain.
    figures, output = run("benches/history.sp", remembering(gain), tmp_path, models=False)
    assert figures["history_mv"] == pytest.approx(1e3 * (0.7 + TOP) * gain, abs=1e3 * RESOLUTION)
    assert output.count("shift") == 4
    total, searches = counts(output)
    assert len(searches) == 6 and total == sum(searches)


@pytest.mark.parametrize("gain, top_gain", [(8e-4, 1e-4), (1e-4, 6e-4)])
def test_largest_shift_whichever_pair(tmp_path, gain, top_gain):
    figures, _ = run("benches/history.sp", remembering(gain, top_gain), tmp_path, models=False)
    largest = max(0.7 * gain, (0.7 + TOP) * top_gain)
    assert figures["history_mv"] == pytest.approx(1e3 * largest, abs=1e3 * RESOLUTION)


@pytest.mark.parametrize("gain", [1e-3, -1e-3, 0.02])
def test_memory_past_the_first_bracket(tmp_path, gain):
    # 1.3 mV at the top pair lay outside the 1 mV bracket of the fixed
    # bisection; 26 mV takes eleven doublings of the 10 uV reach
    figures, output = run("benches/history.sp", remembering(gain), tmp_path, models=False)
    assert figures["history_mv"] == pytest.approx(1e3 * (0.7 + TOP) * abs(gain), abs=1e3 * RESOLUTION)
    assert output.count("shift") == 4


@pytest.mark.parametrize("shift_mv", [87.0, -87.0])
def test_memory_just_inside_one_lsb(tmp_path, shift_mv):
    figures, _ = run("benches/history.sp", remembering(0.0, shift_mv / 1e3 / (0.7 + TOP)), tmp_path, models=False)
    assert figures["history_mv"] == pytest.approx(abs(shift_mv), abs=1e3 * RESOLUTION)


@pytest.mark.parametrize("shift_mv", [88.0, -88.0])
def test_memory_past_one_lsb_voids(tmp_path, shift_mv):
    figures, output = run("benches/history.sp", remembering(0.0, shift_mv / 1e3 / (0.7 + TOP)), tmp_path,
                          models=False)
    assert "history_mv" not in figures
    assert output.count("outside the bracket of one LSB") == 1
    assert output.count("shift") == 3


# ── search ────────────────────────────────────────────────────

@pytest.mark.parametrize("gain", [3e-6, -3e-6, 2e-4])
def test_levels_close_the_bracket_in_few_transients(tmp_path, gain):
    # A spread that follows tanh of the input gives exact levels, and
    # each full-scale history search ends in two or three transients;
    # with the spread at the full supply the same run takes 43 or more.
    figures, output = run("benches/history.sp", remembering(gain, sharpness=200), tmp_path, models=False)
    assert figures["history_mv"] == pytest.approx(1e3 * (0.7 + TOP) * abs(gain), abs=1e3 * RESOLUTION)
    total, searches = counts(output)
    assert total == sum(searches) and total <= 20
    assert max(searches[3:]) <= 3


def test_comparator_without_a_threshold_voids(tmp_path):
    cells = behavioural(0.5e-9).replace(DECIDE, "bdecide decide 0 v = 1")
    figures, output = run("benches/history.sp", cells, tmp_path, models=False)
    assert "history_mv" not in figures
    assert output.count("outside the bracket of one LSB") == 2
    assert output.count("not run without a neutral threshold") == 4


def test_comparator_without_a_spread_voids(tmp_path):
    cells = "\n".join(line for line in remembering(0.0).splitlines() if not line.startswith(("bxp", "bxn")))
    figures, output = run("benches/history.sp", cells, tmp_path, models=False)
    assert "history_mv" not in figures
    assert "shift" not in output
