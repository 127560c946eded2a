# ──────────────────────────────────────────────────────────────
# test_estimate.py   joined flash netlist, rusage and projection
# ──────────────────────────────────────────────────────────────

import shutil

import pytest

from lisfa.checks import estimate
from lisfa.checks.estimate import EstimateError, Figures

SCHEMATIC = """* tiny schematic
.SUBCKT cella
+ A B C
m1 A B C C nmos
.ENDS

.SUBCKT cellb
+ P Q
r1 P Q 1k
.ENDS

.SUBCKT flash
+ IN OUT VSS
xfirst
+ IN MID VSS
+ cella
* No parameters
xsecond
+ MID OUT
+ cellb
xthird IN OUT VSS cella
.ENDS
"""

CELLA = """* cella, extracted
.subckt cella C A B
X0 A B C C sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A B 1f
C1 A C 2f
.ends cella
"""

CELLB = """* cellb, extracted
.subckt cellb P Q
R0 P Q 1k
.ends cellb
"""


def joined_top(text):
    return estimate.subcircuits(text)["flash"]


# ── joining ───────────────────────────────────────────────────

def test_ports_matched_by_name():
    top = joined_top(estimate.join(SCHEMATIC, {"cella": CELLA, "cellb": CELLB}, "flash"))
    assert top.ports == ["IN", "OUT", "VSS"]
    assert top.lines == ["xfirst VSS IN MID cella", "xsecond MID OUT cellb", "xthird VSS IN OUT cella"]


def test_extracted_cells_replace_schematic():
    text = estimate.join(SCHEMATIC, {"cella": CELLA, "cellb": CELLB}, "flash")
    found = estimate.subcircuits(text)
    assert found["cella"].ports == ["C", "A", "B"]
    assert "m1 A B C C nmos" not in text
    assert estimate.statistics(text, "flash") == (3, 4)


def test_cells_of_top():
    assert estimate.cells_of(SCHEMATIC, "flash") == ["cella", "cellb"]


def test_port_case_ignored():
    lower = CELLA.replace(".subckt cella C A B", ".subckt cella c a b")
    top = joined_top(estimate.join(SCHEMATIC, {"cella": lower, "cellb": CELLB}, "flash"))
    assert top.lines[0] == "xfirst VSS IN MID cella"


def test_missing_port_fails():
    short = CELLA.replace(".subckt cella C A B", ".subckt cella C A")
    with pytest.raises(EstimateError, match="missing B, extra none"):
        estimate.join(SCHEMATIC, {"cella": short, "cellb": CELLB}, "flash")


def test_extra_port_fails():
    long = CELLA.replace(".subckt cella C A B", ".subckt cella C A B D")
    with pytest.raises(EstimateError, match="missing none, extra D"):
        estimate.join(SCHEMATIC, {"cella": long, "cellb": CELLB}, "flash")


def test_repeated_port_fails():
    twice = CELLA.replace(".subckt cella C A B", ".subckt cella C A B B")
    with pytest.raises(EstimateError, match="differ from its schematic"):
        estimate.join(SCHEMATIC, {"cella": twice, "cellb": CELLB}, "flash")


def test_missing_cell_fails():
    with pytest.raises(EstimateError, match="cellb, which has no extracted netlist"):
        estimate.join(SCHEMATIC, {"cella": CELLA}, "flash")


def test_extracted_file_of_other_cell_fails():
    with pytest.raises(EstimateError, match="defines no subcircuit cella"):
        estimate.join(SCHEMATIC, {"cella": CELLB, "cellb": CELLB}, "flash")


def test_instance_net_count_fails():
    wrong = SCHEMATIC.replace("xthird IN OUT VSS cella", "xthird IN OUT cella")
    with pytest.raises(EstimateError, match="connects 2 nets to the 3 ports"):
        estimate.join(wrong, {"cella": CELLA, "cellb": CELLB}, "flash")


def test_missing_top_fails():
    with pytest.raises(EstimateError, match="no subcircuit lisfa_flash4"):
        estimate.join(SCHEMATIC, {"cella": CELLA, "cellb": CELLB})


@pytest.mark.parametrize("garbled, message", [
    (CELLA.replace(".ends cella\n", ""), "has no .ends"),
    (CELLA + ".ends\n", ".ends outside a subcircuit"),
    (CELLA + CELLA, "defined twice"),
    ("+ A B\n" + CELLA, "nothing to continue"),
    (CELLA.replace("C0 A B 1f", ".subckt inner X"), "opens inside cella"),
    (".subckt\n" + CELLA, "without a name"),
])
def test_garbled_extracted_fails(garbled, message):
    with pytest.raises(EstimateError, match=message):
        estimate.join(SCHEMATIC, {"cella": garbled, "cellb": CELLB}, "flash")


def test_missing_files_fail(tmp_path):
    with pytest.raises(EstimateError, match="no schematic netlist"):
        estimate.read_inputs(tmp_path / "absent.spice", tmp_path, "flash")
    (tmp_path / "flash.spice").write_text(SCHEMATIC)
    (tmp_path / "cella.spice").write_text(CELLA)
    with pytest.raises(EstimateError, match="no extracted netlist .*cellb.spice"):
        estimate.read_inputs(tmp_path / "flash.spice", tmp_path, "flash")
    (tmp_path / "cellb.spice").write_text(CELLB)
    assert "xsecond MID OUT cellb" in estimate.read_inputs(tmp_path / "flash.spice", tmp_path, "flash")


# ── deck ──────────────────────────────────────────────────────

BENCH = """tiny bench
vdiff    diff    0   0
vclk     clk     0   pulse(0 1 1n 1n 1n 5n 10n)
.option klu
.tran 0.5n 100n
+ 0
.control
run
.endc
.end
"""


def test_short_deck():
    deck = estimate.short_deck(BENCH, 3e-8, ["bypass=1"])
    lines = deck.splitlines()
    assert ".tran" not in deck and "+ 0" not in lines and "run" not in lines
    assert ".option klu" in lines and ".option bypass=1" in lines
    assert lines.index(".option bypass=1") < lines.index(".control")
    assert "tran 0.5n 3e-08" in lines
    assert lines[1].startswith("vdiff    diff    0   pwl(0 {-7 * lsb} {1 / fclk} {-7 * lsb} {1 / fclk + 5n} {-6 * lsb}")
    assert lines[1].endswith("{14 / fclk + 5n} {7 * lsb})")


def test_step_from_control_script():
    bench = BENCH.replace(".tran 0.5n 100n\n+ 0\n", "").replace("run\n", "tran 2n $stop\n")
    assert "tran 2n 3e-08" in estimate.short_deck(bench, 3e-8).splitlines()


def test_pwl_input_kept():
    bench = BENCH.replace("vdiff    diff    0   0", "vdiff    diff    0   pwl(0 0 1n 1)")
    assert "vdiff    diff    0   pwl(0 0 1n 1)" in estimate.short_deck(bench, 3e-8).splitlines()


@pytest.mark.parametrize("garbled, message", [
    (BENCH.replace(".tran 0.5n 100n\n+ 0\n", ""), "runs no transient"),
    (BENCH.replace(".control\nrun\n.endc\n", ""), "no control script"),
])
def test_garbled_deck_fails(garbled, message):
    with pytest.raises(EstimateError, match=message):
        estimate.short_deck(garbled, 3e-8)


def test_corners_of_locked_limits():
    corners = estimate.read_corners()
    assert corners["tt"]["process"] == "tt" and corners["tt"]["res"] == "typical"
    assert corners["ff_cold"] == pytest.approx({**corners["ff_cold"], "temp": -40, "vdd": 1.98, "fclk": 25e6})
    assert corners["ff_cold"]["res"] == "low"


def test_corners_missing_or_garbled(tmp_path):
    with pytest.raises(EstimateError, match="no limits file"):
        estimate.read_corners(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(EstimateError, match="garbled.toml"):
        estimate.read_corners(tmp_path / "garbled.toml")
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(EstimateError, match="a corner lacks vdd"):
        estimate.read_corners(tmp_path / "short.toml")


# ── rusage ────────────────────────────────────────────────────

def printout(finish="1.2e-07", **changes):
    after = {"Total elapsed time (seconds)": "40.5 ", "Total analysis time (seconds)": "30",
             "Transient analysis time": "27", "Total iterations": "1500", "Transient iterations": "1200",
             "Transient timepoints": "300", "Accepted timepoints": "280", "Rejected timepoints": "20"}
    after.update(changes)
    lines = ["estimate: loaded", "Total elapsed time (seconds) = 10.5 ", "Transient iterations = 0",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "estimate: ran"]
    lines += [f"{key} = {value}" for key, value in after.items() if value is not None]
    lines += [f"estimate: finish {finish}"]
    return "\n".join(lines) + "\n"


def test_figures_of_a_run():
    figures = estimate.parse(printout(), 3, 1.2e-7)
    assert figures.load == pytest.approx(10.5)
    assert figures.op == pytest.approx(3.0) and figures.op_steps == 300
    assert figures.per_cycle == pytest.approx(9.0)
    assert figures.points_per_cycle == pytest.approx(100.0)
    assert figures.iterations_per_cycle == pytest.approx(400.0)
    assert figures.iterations_per_point == pytest.approx(4.0)
    assert figures.milliseconds_per_iteration == pytest.approx(22.5)
    assert figures.rejected == 20


def test_load_from_the_clock_of_ngspice():
    """The process's CPU seconds are kept beside ngspice's own times and
    never mixed with them: under load the analysis outlasts the CPU."""
    figures = estimate.parse(printout(), 3, 1.2e-7, cpu=20.0, wall=50.0)
    assert figures.load == pytest.approx(10.5)
    assert (figures.cpu, figures.wall) == (20.0, 50.0)


@pytest.mark.parametrize("text, message", [
    (printout(**{"Transient iterations": None}), "printed no 'Transient iterations'"),
    (printout(**{"Transient analysis time": "1.2.3"}), "unreadable rusage line"),
    (printout(**{"Transient analysis time": "nan"}), "out of range"),
    (printout(**{"Transient timepoints": "0"}), "took no time points"),
    (printout(finish="1.1e-07"), "transient stopped at 1.1e-07"),
    (printout(finish="never"), "unreadable transient end time"),
    (printout().replace("estimate: finish", "estimate: end"), "no transient end time"),
    (printout().replace("estimate: ran", "ran"), "printed no 'estimate: ran'"),
    (printout().replace("estimate: loaded", ""), "printed no 'estimate: loaded'"),
    (printout() + "Transient timepoints = 300\n", "twice in one section"),
    ("", "printed no 'estimate: loaded'"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(EstimateError, match=message):
        estimate.parse(text, 3, 1.2e-7)


def test_finish_just_short_fails():
    estimate.parse(printout(finish="1.19999999e-07"), 3, 1.2e-7)
    with pytest.raises(EstimateError, match="transient stopped"):
        estimate.parse(printout(finish="1.1999e-07"), 3, 1.2e-7)


# ── projection ────────────────────────────────────────────────

def figures(load, op, per_cycle):
    return Figures(load=load, op=op, op_steps=10, transient=per_cycle * 3, points=300, rejected=0,
                   iterations=1200, cycles=3, wall=0.0, cpu=0.0)


def test_projection():
    measured = {(bench, "tt"): figures(60.0, 6.0, 6.0) for bench in estimate.BENCHES}
    measured.update({(bench, "ff_cold"): figures(60.0, 6.0, 12.0) for bench in estimate.BENCHES})
    minutes = estimate.project(measured)
    # thresholds: 4 transients, 3 x (60 + 24 + 300) + 2 x (60 + 24 + 600)
    assert minutes["thresholds"] == pytest.approx((3 * 384 + 2 * 684) / 60)
    assert minutes["fft"] == pytest.approx((3 * (66 + 411) + 2 * (66 + 822)) / 60)
    assert minutes["kickback"] == pytest.approx((3 * (66 + 96) + 2 * (66 + 192)) / 60)
    # faults at tt: 4 runs of 50 cycles, 2 of 150 with 10 transients each
    assert minutes["faults"] == pytest.approx((4 * 384 + 2 * (60 + 60 + 900)) / 60)


def test_projection_weights_cold_corner():
    low = {(bench, corner): figures(0.0, 0.0, 1.0) for bench in estimate.BENCHES for corner in ("tt", "ff_cold")}
    high = dict(low)
    high[("fft", "ff_cold")] = figures(0.0, 0.0, 2.0)
    assert estimate.project(high)["fft"] - estimate.project(low)["fft"] == pytest.approx(2 * 68.5 / 60)
    high = dict(low)
    high[("fft", "tt")] = figures(0.0, 0.0, 2.0)
    assert estimate.project(high)["fft"] - estimate.project(low)["fft"] == pytest.approx(3 * 68.5 / 60)


def test_projection_missing_corner_fails():
    measured = {(bench, "tt"): figures(60.0, 6.0, 6.0) for bench in estimate.BENCHES}
    with pytest.raises(EstimateError, match="no figures of thresholds at ff_cold"):
        estimate.project(measured)


def test_projection_table_ratios():
    lines = estimate.projection_lines({"thresholds": 60.0, "fft": 45.0, "kickback": 7.5, "faults": 30.0}, "deck")
    rows = {line.split()[0]: line.split() for line in lines[2:]}
    assert rows["thresholds"][3] == "2.00" and rows["fft"][3] == "1.00" and rows["kickback"][3] == "0.50"
    assert rows["total"][1:4] == ["142.5", "105", "1.36"]


# ── ngspice ───────────────────────────────────────────────────

CELLS = """.subckt lisfa_flash4 IN OUT
r1 IN OUT 1k
c1 OUT 0 1p
.ends
"""

TINY = """tiny bench over one RC
vdiff    diff    0   0
vclk     clk     0   pulse(0 1 1n 1n 1n 5n 10n)
xdut     clk out lisfa_flash4
.control
tran 0.5n 100n
.endc
.end
"""

CORNER = {"process": "tt", "temp": 27, "vdd": 1.8, "lsb": 0.0875, "vcm": 1.1, "vrefn": 0.75, "vrefp": 1.45,
          "fclk": 1e8}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measure_with_ngspice(tmp_path):
    (tmp_path / "tiny.sp").write_text(TINY)
    figures = estimate.measure(tmp_path / "tiny.sp", "tiny", CORNER, CELLS, tmp_path, cycles=3,
                               options=["bypass=1"], models=False)
    assert figures.cycles == 3 and figures.points > 60 and figures.iterations >= figures.points
    assert figures.cpu > 0 and figures.load >= 0
    assert ".option bypass=1" in (tmp_path / "tiny" / "run.sp").read_text()
    assert not (tmp_path / "tiny" / ".spiceinit").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_spiceinit_written_and_removed(tmp_path):
    (tmp_path / "tiny.sp").write_text(TINY)
    estimate.measure(tmp_path / "tiny.sp", "tiny", CORNER, CELLS, tmp_path, init=["set ngbehavior=hsa"], models=False)
    assert (tmp_path / "tiny" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    assert "Compatibility modes selected: hs a" in (tmp_path / "tiny" / "run.out").read_text()
    estimate.measure(tmp_path / "tiny.sp", "tiny", CORNER, CELLS, tmp_path, models=False)
    assert not (tmp_path / "tiny" / ".spiceinit").exists()
    assert "No compatibility mode selected" in (tmp_path / "tiny" / "run.out").read_text()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_error_fails(tmp_path):
    (tmp_path / "tiny.sp").write_text(TINY)
    with pytest.raises(EstimateError, match="ngspice"):
        estimate.measure(tmp_path / "tiny.sp", "tiny", CORNER, CELLS.replace("lisfa_flash4", "other"), tmp_path,
                         models=False)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(EstimateError, match="no bench deck"):
        estimate.measure(tmp_path / "absent.sp", "absent", CORNER, CELLS, tmp_path)
