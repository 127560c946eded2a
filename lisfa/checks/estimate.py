# ──────────────────────────────────────────────────────────────
# estimate.py   laid-out flash run cost from extracted cells
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lisfa.errors import GeneratorError
from lisfa.netlist import spice
from lisfa.quantizer import harness, loaded, tables

TOP       = "lisfa_flash4"
SCHEMATIC = "build/spice/lisfa_flash4.spice"
EXTRACTED = "build/signoff/lisfa_sky130/netlists"
LIMITS    = tables.LIMITS
FOLDER    = "build/estimate"
BENCHES   = ("thresholds", "fft", "kickback")
CORNERS   = ("tt", "ff_cold")
CYCLES    = 3

# Plan figures, core-minutes a kit at five corners: first step, goal
PLAN = {"thresholds": (30.0, 9.0), "fft": (45.0, 13.0), "kickback": (15.0, 4.0), "faults": (15.0, 5.0)}

# Cycles a corner, and the cycles of one transient, each of which
# starts with an operating point
BENCH_CYCLES     = {"thresholds": 50.0, "fft": 68.5, "kickback": 16.0}
TRANSIENT_CYCLES = {"thresholds": 15.5, "fft": 68.5, "kickback": 16.0}

# Three corners cost about tt, the two cold corners about ff_cold
CORNER_WEIGHTS = {"tt": 3, "ff_cold": 2}

# Flash faults on the thresholds bench at one corner: (runs, cycles a run)
FAULT_RUNS = [(2, 50.0), (1, 50.0),       # one comparator high and low, clean
              (2, 150.0), (1, 50.0)]      # tap shorts, every bracket fails, clean

LOADED = "estimate: loaded"
RAN    = "estimate: ran"
FINISH = re.compile(r"^estimate: finish (\S+)\s*$", re.M)

# rusage keys read from each section
BEFORE = ("Total elapsed time (seconds)",)
AFTER  = ("Total elapsed time (seconds)", "Total analysis time (seconds)", "Transient analysis time",
          "Total iterations", "Transient iterations", "Transient timepoints", "Accepted timepoints",
          "Rejected timepoints")


class EstimateError(Exception):
    """An input could not be read or a run gave nothing to measure."""


# ── netlists ──────────────────────────────────────────────────

@dataclass
class Subcircuit:
    name:  str
    ports: list
    lines: list = field(default_factory=list)


def subcircuits(text, source="netlist"):
    """{lower-case name: Subcircuit} of every .subckt in the text."""
    found = {}
    current = None
    try:
        lines = spice.logical_lines(text)
    except GeneratorError as error:
        raise EstimateError(f"{source}: {error}")
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise EstimateError(f"{source}: .subckt without a name")
            if current is not None:
                raise EstimateError(f"{source}: subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise EstimateError(f"{source}: .ends outside a subcircuit")
            if current.name.lower() in found:
                raise EstimateError(f"{source}: subcircuit {current.name} defined twice")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise EstimateError(f"{source}: subcircuit {current.name} has no .ends")
    return found


def instance(line):
    """(name, nets, cell, parameters) of an X line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise EstimateError(f"unreadable instance {line!r}")
    return plain[0], plain[1:-1], plain[-1], [word for word in words if "=" in word]


def reorder(line, schematic, extracted):
    """The instance line with its nets in the extracted port order, each
    net matched to its port by name."""
    name, nets, cell, parameters = instance(line)
    if len(nets) != len(schematic.ports):
        raise EstimateError(f"{name} connects {len(nets)} nets to the {len(schematic.ports)} ports of {cell}")
    by_port = {port.lower(): net for port, net in zip(schematic.ports, nets)}
    wanted = {port.lower() for port in extracted.ports}
    missing = [port for port in schematic.ports if port.lower() not in wanted]
    extra = [port for port in extracted.ports if port.lower() not in by_port]
    if missing or extra or len(extracted.ports) != len(wanted):
        raise EstimateError(f"ports of extracted {cell} differ from its schematic: "
                            f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}")
    return " ".join([name] + [by_port[port.lower()] for port in extracted.ports] + [extracted.name] + parameters)


def join(schematic_text, extracted_texts, top=TOP):
    """Netlist of the top level of the schematic over the extracted
    cells. extracted_texts maps a cell name to its extracted netlist;
    every cell that the top instantiates must be among them."""
    schematic = subcircuits(schematic_text, "schematic")
    if top.lower() not in schematic:
        raise EstimateError(f"schematic has no subcircuit {top}")
    extracted = {}
    for cell, text in extracted_texts.items():
        found = subcircuits(text, f"extracted {cell}")
        if cell.lower() not in found:
            raise EstimateError(f"extracted netlist of {cell} defines no subcircuit {cell}")
        extracted[cell.lower()] = found[cell.lower()]

    head = schematic[top.lower()]
    body = []
    for line in head.lines:
        if line[0] not in "xX":
            body.append(line)
            continue
        cell = instance(line)[2].lower()
        if cell not in extracted:
            raise EstimateError(f"{instance(line)[0]} is a {instance(line)[2]}, which has no extracted netlist")
        if cell not in schematic:
            raise EstimateError(f"schematic has no subcircuit {instance(line)[2]} for its ports")
        body.append(reorder(line, schematic[cell], extracted[cell]))

    parts = [f"* {top}: schematic top level over extracted cells"]
    for cell, text in extracted_texts.items():
        parts.append(text.rstrip())
    parts += [f".subckt {head.name} {' '.join(head.ports)}"] + body + [f".ends {head.name}"]
    return "\n".join(parts) + "\n"


def cells_of(schematic_text, top=TOP):
    """Names of the cells that the top level instantiates, in order."""
    schematic = subcircuits(schematic_text, "schematic")
    if top.lower() not in schematic:
        raise EstimateError(f"schematic has no subcircuit {top}")
    names = []
    for line in schematic[top.lower()].lines:
        if line[0] in "xX":
            cell = instance(line)[2]
            if cell not in names:
                names.append(cell)
    return names


def statistics(text, top=TOP):
    """Devices and capacitors of the flattened top level."""
    found = subcircuits(text)
    if top.lower() not in found:
        raise EstimateError(f"netlist has no subcircuit {top}")

    def count(cell):
        devices = capacitors = 0
        for line in found[cell.lower()].lines:
            letter = line[0].lower()
            if letter == "c":
                capacitors += 1
            elif letter == "x" and instance(line)[2].lower() in found:
                inner = count(instance(line)[2])
                devices, capacitors = devices + inner[0], capacitors + inner[1]
            else:
                devices += 1
        return devices, capacitors

    return count(top)


# ── deck ──────────────────────────────────────────────────────

STAIRCASE_RAMP = "5n"


def staircase():
    """vdiff as the first transient of the thresholds bench: cycle k
    holds comparator k's ideal threshold, stepping at the falling edges."""
    points = ["0 {-7 * lsb}"]
    for k in range(2, 16):
        points.append(f"{{{k - 1} / fclk}} {{{k - 9} * lsb}} "
                      f"{{{k - 1} / fclk + {STAIRCASE_RAMP}}} {{{k - 8} * lsb}}")
    return "vdiff    diff    0   pwl(" + " ".join(points) + ")"


def largest_step(text):
    """The largest time step of the bench's transients."""
    match = re.search(r"^\s*\.?tran\s+(\S+)", text, re.M | re.I)
    if not match:
        raise EstimateError("the deck runs no transient")
    return match.group(1)


def short_deck(text, stop, options=()):
    """The bench deck cut to its circuit and stimulus, with a control
    script that runs a transient to stop (s) at the bench's largest
    step and prints rusage before and after."""
    lines = text.splitlines()
    step = largest_step(text)
    if not any(line.strip().lower().startswith(".control") for line in lines):
        raise EstimateError("the deck has no control script")
    kept = []
    skipping = False
    for line in lines:
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            break
        if skipping and stripped.startswith("+"):
            continue
        skipping = stripped.startswith(".tran")
        if skipping:
            continue
        if re.match(r"^vdiff\s+diff\s+0\s+[-+.\deE]+\s*$", stripped):
            line = staircase()
        kept.append(line)
    kept += [f".option {option}" for option in options]
    kept += [".control",
             "set num_threads=1",
             f"echo \"{LOADED}\"",
             "rusage all",
             f"tran {step} {stop:.9g}",
             f"echo \"{RAN}\"",
             "rusage all",
             "let finish = time[length(time) - 1]",
             "echo \"estimate: finish $&finish\"",
             ".endc",
             ".end"]
    return "\n".join(kept) + "\n"


# ── rusage ────────────────────────────────────────────────────

def section(text, keys, start, end=None):
    """Values of the keys in the text between two markers."""
    begin = text.find(start)
    if begin < 0:
        raise EstimateError(f"ngspice printed no '{start}'")
    stop = text.find(end, begin) if end else len(text)
    if stop < 0:
        raise EstimateError(f"ngspice printed no '{end}'")
    values = {}
    for line in text[begin:stop].splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key not in keys:
            continue
        if key in values:
            raise EstimateError(f"rusage printed {key!r} twice in one section")
        try:
            values[key] = float(value.strip())
        except ValueError:
            raise EstimateError(f"unreadable rusage line {line.strip()!r}")
        if not math.isfinite(values[key]) or values[key] < 0:
            raise EstimateError(f"rusage value out of range: {line.strip()!r}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise EstimateError(f"rusage printed no {', '.join(repr(key) for key in missing)}")
    return values


@dataclass
class Figures:
    load:       float     # s before the analysis, as ngspice clocks it
    op:         float     # s of the operating point
    op_steps:   int       # Newton iterations of the operating point
    transient:  float     # s of the transient
    points:     int
    rejected:   int
    iterations: int
    cycles:     float
    wall:       float     # s of the whole run, wall clock
    cpu:        float     # s of the whole run, CPU

    @property
    def per_cycle(self):
        return self.transient / self.cycles

    @property
    def points_per_cycle(self):
        return self.points / self.cycles

    @property
    def iterations_per_cycle(self):
        return self.iterations / self.cycles

    @property
    def iterations_per_point(self):
        return self.iterations / self.points

    @property
    def milliseconds_per_iteration(self):
        return 1000 * self.transient / self.iterations


def parse(text, cycles, stop, cpu=None, wall=None):
    """Figures of one run from what ngspice printed, and the CPU and
    wall seconds of the whole process when known. ngspice's own times
    run with the wall clock, so the load, operating point and cycles
    are read from them alike and need a machine without other jobs."""
    before = section(text, BEFORE, LOADED, RAN)
    after = section(text, AFTER, RAN)
    finishes = FINISH.findall(text)
    if len(finishes) != 1:
        raise EstimateError("ngspice printed no transient end time")
    try:
        finish = float(finishes[0])
    except ValueError:
        raise EstimateError(f"unreadable transient end time {finishes[0]!r}")
    if finish < stop * 0.999999:
        raise EstimateError(f"transient stopped at {finish:.4g} s of {stop:.4g} s")
    iterations = int(after["Transient iterations"])
    points = int(after["Transient timepoints"])
    if iterations <= 0 or points <= 0 or after["Transient analysis time"] <= 0:
        raise EstimateError("the transient took no time points")
    analysis = after["Total analysis time (seconds)"]
    return Figures(load=before["Total elapsed time (seconds)"],
                   op=max(analysis - after["Transient analysis time"], 0.0),
                   op_steps=int(after["Total iterations"]) - iterations,
                   transient=after["Transient analysis time"],
                   points=points,
                   rejected=int(after["Rejected timepoints"]),
                   iterations=iterations,
                   cycles=cycles,
                   wall=wall if wall is not None else after["Total elapsed time (seconds)"],
                   cpu=cpu if cpu is not None else after["Total elapsed time (seconds)"])


# ── runs ──────────────────────────────────────────────────────

def read_corners(path=LIMITS):
    """{name: corner} of the locked corners, as harness.assemble takes them."""
    try:
        return {corner["name"]: corner for corner in loaded.corners(path)}
    except tables.TableError as error:
        raise EstimateError(str(error))


def read_inputs(schematic=SCHEMATIC, extracted=EXTRACTED, top=TOP):
    """The joined netlist of the flash over the extracted cells."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise EstimateError(f"no schematic netlist {schematic}; run make build")
    text = schematic.read_text()
    texts = {}
    for cell in cells_of(text, top):
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise EstimateError(f"no extracted netlist {path}; run signoff run signoff/lisfa_sky130.toml --only pex")
        texts[cell] = path.read_text()
    return join(text, texts, top)


def run_ngspice(folder, deck):
    """What ngspice printed, its wall and CPU seconds."""
    if shutil.which("ngspice") is None:
        raise EstimateError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    started = time.monotonic()
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    text = (folder / "run.out").read_text()
    if process.returncode:
        raise EstimateError(f"ngspice exited with {process.returncode}; see {folder / 'run.out'}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise EstimateError(f"ngspice reported {errors[0].strip()!r}; see {folder / 'run.out'}")
    return text, wall, usage.ru_utime + usage.ru_stime


def measure(deck, name, corner, cells, folder, cycles=CYCLES, options=(), init=(), models=True):
    """Figures of the deck's stimulus over the cells for `cycles` clock
    periods, run in folder/name with the init lines as its .spiceinit."""
    deck = Path(deck)
    if not deck.is_file():
        raise EstimateError(f"no bench deck {deck}")
    stop = cycles / corner["fclk"]
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit = run_folder / ".spiceinit"
    if init:
        spiceinit.write_text("\n".join(init) + "\n")
    elif spiceinit.exists():
        spiceinit.unlink()
    (run_folder / "short.sp").write_text(short_deck(deck.read_text(), stop, options))
    text, wall, cpu = run_ngspice(run_folder, harness.assemble(run_folder / "short.sp", cells, corner, models))
    return parse(text, cycles, stop, cpu, wall)


# ── projection ────────────────────────────────────────────────

def run_seconds(figures, cycles, transients):
    """s of one bench run: load, an operating point each transient,
    and its cycles."""
    return figures.load + transients * figures.op + cycles * figures.per_cycle


def project(measured, weights=CORNER_WEIGHTS, fault_corner="tt"):
    """{item: core-minutes a kit} from {(bench, corner): Figures}."""
    minutes = {}
    for bench, cycles in BENCH_CYCLES.items():
        transients = math.ceil(cycles / TRANSIENT_CYCLES[bench])
        total = 0.0
        for corner, count in weights.items():
            if (bench, corner) not in measured:
                raise EstimateError(f"no figures of {bench} at {corner} to project")
            total += count * run_seconds(measured[(bench, corner)], cycles, transients)
        minutes[bench] = total / 60
    if ("thresholds", fault_corner) not in measured:
        raise EstimateError(f"no figures of thresholds at {fault_corner} to project the faults")
    figures = measured[("thresholds", fault_corner)]
    minutes["faults"] = sum(runs * run_seconds(figures, cycles, math.ceil(cycles / TRANSIENT_CYCLES["thresholds"]))
                            for runs, cycles in FAULT_RUNS) / 60
    return minutes


# ── report ────────────────────────────────────────────────────

def measured_lines(results):
    lines = [f"{'bench':10s} {'corner':8s} {'setting':10s} {'load s':>7s} {'op s':>6s} {'op it':>6s} "
             f"{'s/cycle':>8s} {'pts/cyc':>8s} {'it/cyc':>7s} {'it/pt':>6s} {'ms/it':>6s} {'cpu s':>7s} {'wall s':>7s}"]
    for (bench, corner, setting), figures in results.items():
        lines.append(f"{bench:10s} {corner:8s} {setting:10s} {figures.load:7.1f} {figures.op:6.1f} "
                     f"{figures.op_steps:6d} {figures.per_cycle:8.2f} {figures.points_per_cycle:8.1f} "
                     f"{figures.iterations_per_cycle:7.0f} {figures.iterations_per_point:6.2f} "
                     f"{figures.milliseconds_per_iteration:6.1f} {figures.cpu:7.1f} {figures.wall:7.1f}")
    return lines


def projection_lines(minutes, setting):
    lines = [f"projection, {setting}: core-minutes a kit at five corners",
             f"{'item':10s} {'minutes':>8s} {'first step':>11s} {'ratio':>6s} {'goal':>6s} {'ratio':>6s}"]
    for item, value in minutes.items():
        first, goal = PLAN[item]
        lines.append(f"{item:10s} {value:8.1f} {first:11.0f} {value / first:6.2f} {goal:6.0f} {value / goal:6.2f}")
    total = sum(minutes.values())
    first = sum(PLAN[item][0] for item in minutes)
    goal = sum(PLAN[item][1] for item in minutes)
    lines.append(f"{'total':10s} {total:8.1f} {first:11.0f} {total / first:6.2f} {goal:6.0f} {total / goal:6.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="time the flash over its extracted cells")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="bench stimulus; default all three")
    parser.add_argument("--corner", action="append", help="corner; default tt and ff_cold")
    parser.add_argument("--cycles", type=float, default=CYCLES, help="clock periods of each transient")
    parser.add_argument("--option", action="append", default=[],
                        help="option line added for a second run of each bench and corner, as 'bypass=1'")
    parser.add_argument("--init", action="append", default=[],
                        help=".spiceinit line added for the second run, as 'set ngdebug'")
    parser.add_argument("--no-reference", action="store_true", help="skip the runs with the decks' own options")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    corner_names = args.corner or list(CORNERS)
    # Both runs set ngspice as sign-off sets it, and take the chosen
    # simulator settings through the harness.
    settings = [] if args.no_reference else [("deck", (), harness.INIT)]
    if args.option or args.init:
        settings.append(("added", tuple(args.option), harness.INIT + tuple(args.init)))
    if not settings:
        print("flash estimate: ERROR --no-reference without --option or --init leaves nothing to run")
        return 2

    try:
        corners = read_corners()
        unknown = [name for name in corner_names if name not in corners]
        if unknown:
            raise EstimateError(f"no corner {', '.join(unknown)} in {LIMITS}")
        cells = read_inputs()
        devices, capacitors = statistics(cells)
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        (Path(args.folder) / "cells.spice").write_text(cells)
        print(f"joined flash: {devices} devices and {capacitors} capacitors, in {Path(args.folder) / 'cells.spice'}")
        for name, options, init in settings:
            print(f"setting {name}: the decks' options" + (f" and .option {' '.join(options)}" if options else "")
                  + (f", .spiceinit {'; '.join(init)}" if init else ""))

        jobs = [(bench, corner, setting, options, init) for setting, options, init in settings
                for bench in benches for corner in corner_names]
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            futures = {job: pool.submit(measure, f"benches/{job[0]}.sp", "_".join(job[:3]), corners[job[1]], cells,
                                        args.folder, args.cycles, job[3], job[4]) for job in jobs}
            results = {job[:3]: futures[job].result() for job in jobs}
    except EstimateError as error:
        print(f"flash estimate: ERROR {error}")
        return 2

    print("\n".join(measured_lines(results)))
    for setting, _, _ in settings:
        measured = {(bench, corner): figures for (bench, corner, name), figures in results.items() if name == setting}
        try:
            print("\n".join(projection_lines(project(measured), setting)))
        except EstimateError as error:
            print(f"projection, {setting}: not made, {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
