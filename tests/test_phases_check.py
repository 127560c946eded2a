# ──────────────────────────────────────────────────────────────
# test_phases_check.py   clock phases judged at every corner
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.checks import phases

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Crossings of a run that holds, ns: lead and trail 0.2, equalising
# from 0.3 to 7.0
HELD = {"isolate_up": 0.15, "latch_up": 0.35, "latch_down": 0.35, "isolate_down": 0.55,
        "equalize_on": 0.3, "equalize_off": 7.0}


def log(times, extra=""):
    return "".join(f"{name}_ns = {value}\n" for name, value in times.items()) + extra


def runs(tmp_path, changed=None, text=None):
    """Five corner runs that hold, with one corner's times changed or
    its log replaced."""
    for corner in CORNERS:
        folder = tmp_path / corner
        folder.mkdir(parents=True)
        times = dict(HELD, **(changed or {})) if corner == "ss_hot" else HELD
        written = text if corner == "ss_hot" and text is not None else log(times)
        (folder / "run.log").write_text(written)
    return tmp_path


# ── limits ────────────────────────────────────────────────────

def test_every_corner_holds(tmp_path):
    rows, held = phases.judge(runs(tmp_path), CORNERS)
    assert held and all(not row[2] for row in rows)


@pytest.mark.parametrize("changed, words", [
    ({"isolate_up": 0.26}, "leads LATCH by 0.09"),
    ({"isolate_down": 0.44}, "trails LATCH by 0.09"),
    ({"equalize_on": 0.51}, "starts 0.51"),
    ({"equalize_off": 5.49}, "ends 5.49"),
    ({"equalize_off": 10.01}, "ends 10.01"),
])
def test_just_past_each_limit(tmp_path, changed, words):
    rows, held = phases.judge(runs(tmp_path, changed), CORNERS)
    assert not held
    said = dict((row[0], row[2]) for row in rows)["ss_hot"]
    assert len(said) == 1 and words in said[0][1]


@pytest.mark.parametrize("changed", [
    {"isolate_up": 0.25}, {"isolate_down": 0.45}, {"equalize_on": 0.5},
    {"equalize_off": 5.5}, {"equalize_off": 10.0},
])
def test_at_each_limit(tmp_path, changed):
    _, held = phases.judge(runs(tmp_path, changed), CORNERS)
    assert held


def test_lead_and_trail_swapped_fail(tmp_path):
    # ISOLATE rising after LATCH and falling before it
    swapped = {"isolate_up": 0.55, "latch_up": 0.35, "latch_down": 0.55, "isolate_down": 0.35}
    rows, held = phases.judge(runs(tmp_path, swapped), CORNERS)
    assert not held and len(dict((row[0], row[2]) for row in rows)["ss_hot"]) == 2


# ── unreadable runs ───────────────────────────────────────────

def test_missing_run_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "ss_hot" / "run.log").unlink()
    with pytest.raises(phases.PhasesError, match="no run log"):
        phases.judge(folder, CORNERS)


def test_voided_run_fails(tmp_path):
    text = log({name: value for name, value in HELD.items() if name != "equalize_off"})
    with pytest.raises(phases.PhasesError, match="no equalize_off_ns"):
        phases.judge(runs(tmp_path, text=text), CORNERS)


def test_garbled_figure_fails(tmp_path):
    text = log(HELD).replace("equalize_on_ns = 0.3", "equalize_on_ns = 0.3.1")
    with pytest.raises(phases.PhasesError, match="unreadable"):
        phases.judge(runs(tmp_path, text=text), CORNERS)


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(phases.PhasesError, match="twice"):
        phases.judge(runs(tmp_path, text=log(HELD, "latch_up_ns = 0.4\n")), CORNERS)


def test_no_corner_fails():
    with pytest.raises(phases.PhasesError, match="no corner"):
        phases.judge("nowhere", [])


# ── listed misses ─────────────────────────────────────────────

def test_listed_corner_does_not_fail(tmp_path, capsys):
    folder = runs(tmp_path, {"isolate_up": 0.3})
    assert phases.main([str(folder), "--listed-miss", "ss_hot:lead"]) == 0
    assert "MISS  ss_hot" in capsys.readouterr().out


def test_unlisted_corner_fails(tmp_path, capsys):
    folder = runs(tmp_path, {"isolate_up": 0.3})
    assert phases.main([str(folder), "--listed-miss", "ff_cold:lead"]) == 1


def test_other_limit_listed_fails(tmp_path, capsys):
    folder = runs(tmp_path, {"isolate_up": 0.3})
    assert phases.main([str(folder), "--listed-miss", "ss_hot:on"]) == 1


def test_listed_corner_that_holds_fails(tmp_path, capsys):
    assert phases.main([str(runs(tmp_path)), "--listed-miss", "ss_hot:lead"]) == 1
    assert "take it off the list" in capsys.readouterr().out


def test_missing_folder_is_an_error(tmp_path):
    assert phases.main([str(tmp_path / "none")]) == 2
