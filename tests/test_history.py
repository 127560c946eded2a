# ──────────────────────────────────────────────────────────────
# test_history.py   history bench on comparators with known memory
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.quantizer.harness import run
from test_benches import behavioural

RESOLUTION = 10e-3 / 2 ** 10 + 2e-3 / 2 ** 8   # last steps of the neutral and the history bisection, V
TOP        = 7 * 0.0875                 # threshold of the top pair, V


def remembering(gain, top_gain=None):
    """A behavioural comparator whose threshold is gain times the input
    of the previous cycle, held from the rising edge; top_gain, when
    given, takes over at the top pair."""
    top_gain = gain if top_gain is None else top_gain
    cells = behavioural(0.5e-9)
    memory = "\n".join([
        "bnow now 0 v = v(vinp) - v(vinn) - v(refp) + v(refn)",
        "sprevious now previous clk half switch",
        "cprevious previous 0 1p",
        f"bgain gain 0 v = v(refp) - v(refn) > 0.1 ? {top_gain} : {gain}",
        "bdecide decide 0 v = (v(now) - v(gain) * v(previous)) > 0 ? 1 : 0",
    ])
    head, _, tail = cells.partition("bdecide decide 0 v = (v(vinp) - v(vinn) - v(refp) + v(refn)) > 0 ? 1 : 0")
    assert tail, "the behavioural comparator changed"
    return head + memory + tail


@pytest.mark.parametrize("gain", [0.0, 3e-4, 6e-4])
def test_reads_a_known_memory(tmp_path, gain):
    # The largest history is -0.7 V at the top pair, 1.3125 V below its
    # threshold, which moves the threshold by 1.3125 V times the gain.
    figures, output = run("benches/history.sp", remembering(gain), tmp_path, models=False)
    assert figures["history_mv"] == pytest.approx(1e3 * (0.7 + TOP) * gain, abs=1e3 * RESOLUTION)
    assert output.count("shift") == 4


@pytest.mark.parametrize("gain, top_gain", [(8e-4, 1e-4), (1e-4, 6e-4)])
def test_largest_shift_whichever_pair(tmp_path, gain, top_gain):
    figures, _ = run("benches/history.sp", remembering(gain, top_gain), tmp_path, models=False)
    largest = max(0.7 * gain, (0.7 + TOP) * top_gain)
    assert figures["history_mv"] == pytest.approx(1e3 * largest, abs=1e3 * RESOLUTION)


def test_memory_past_the_bracket_voids(tmp_path):
    # 1.3 mV at the top pair lies outside the 1 mV bracket
    figures, output = run("benches/history.sp", remembering(1e-3), tmp_path, models=False)
    assert "history_mv" not in figures
    assert "at the edge of its bracket" in output
