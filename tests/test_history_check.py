# ──────────────────────────────────────────────────────────────
# test_history_check.py   history shift judged at every corner
# ──────────────────────────────────────────────────────────────

import shutil
from pathlib import Path

import pytest

from lisfa.checks import history

CASES   = Path(__file__).parent / "cases" / "history"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def runs(tmp_path, case):
    """The case's logs laid out as signoff sim leaves them."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    for text in (CASES / case).glob("*.txt"):
        folder = tmp_path / text.stem
        folder.mkdir()
        shutil.copy(text, folder / "run.log")
    return tmp_path


# ── judged ────────────────────────────────────────────────────

def test_every_corner_at_or_under_the_limit(tmp_path):
    rows, held = history.judge(runs(tmp_path, "held"), CORNERS)
    assert held and [row[0] for row in rows][0] == "ss_hot"


def test_one_corner_just_past_the_limit(tmp_path):
    rows, held = history.judge(runs(tmp_path, "past"), CORNERS)
    assert not held and rows[0] == ("ss_hot", 0.301, False)


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_worst_first_in_either_order(tmp_path, order):
    rows, _ = history.judge(runs(tmp_path, "held"), order)
    assert [row[1] for row in rows] == [0.3, 0.25, 0.2, 0.1, 0.05]


def test_command_fails_past_the_limit(tmp_path, capsys):
    assert history.main([str(runs(tmp_path, "past"))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "history: FAIL"


def test_listed_miss_passes_only_while_it_misses(tmp_path):
    assert history.main([str(runs(tmp_path / "a", "past")), "--listed-miss"]) == 0
    assert history.main([str(runs(tmp_path / "b", "held")), "--listed-miss"]) == 1


# ── runs that cannot be judged ────────────────────────────────

@pytest.mark.parametrize("case, words", [("void", "no history_mv line"),
                                         ("garbled", "unreadable figure"),
                                         ("smaller", "not the largest shift"),
                                         ("three", "3 shift lines"),
                                         ("short", "no run log")])
def test_unjudged_runs(tmp_path, case, words):
    with pytest.raises(history.HistoryError, match=words):
        history.judge(runs(tmp_path, case), CORNERS)


def test_command_errors_on_a_void_run(tmp_path, capsys):
    assert history.main([str(runs(tmp_path, "void"))]) == 2
    assert "ERROR" in capsys.readouterr().out


def test_no_corner():
    with pytest.raises(history.HistoryError, match="no corner"):
        history.judge(CASES, [])
