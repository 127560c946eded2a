# ──────────────────────────────────────────────────────────────
# tables.py   unit-device operating-point tables
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lisfa.errors import GeneratorError
from lisfa import ngspice
from lisfa.kits.sky130 import MODELS, Unit, check_unit, model_library

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "lisfa_sky130.limits.toml"
TABLES  = Path(__file__).resolve().parent / "tables" / "sky130"
RUNS    = "build/tables"
COMMAND = "python -m lisfa.quantizer.tables --write"

# Unit device of each table kind
UNITS = {
    "nfet": Unit("nmos", 2.0, 1.0),
    "pfet": Unit("pmos", 2.0, 1.0),
}

VGS_START = 0.20     # V, |VGS| at the first point
VGS_STEP  = 0.01     # V
MAX_ROWS  = 180      # data rows kept in one table

COLUMNS      = ("vgs", "id", "gm", "gds", "vdsat", "vth")
COLUMN_UNITS = ("V",   "A",  "S",  "S",   "V",     "V")
PARAMETERS   = COLUMNS[1:]     # device parameters read from the sweep
PROCESSES    = ("tt", "ss", "ff")
HEADER       = ("device", "w", "l", "corner", "vdd", "temperature", "vds")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TableError(Exception):
    """A table cannot be written, read or looked up."""


# ── corners ───────────────────────────────────────────────────

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str       # tt, ss or ff
    vdd:     float     # V
    temp:    float     # C
    res:     str = "typical"   # resistor corner: typical, high or low
    cap:     str = "typical"
    params:  dict = field(default_factory=dict, compare=False, hash=False)   # the corner's .params


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_corners(path=LIMITS):
    """The [[corner]] tables of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"limits file {path} is not TOML: {error}")
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise TableError(f"limits file {path} lists no [[corner]]")

    corners = []
    for row in rows:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in row]
        if missing:
            raise TableError(f"limits file {path}: a corner lacks {', '.join(missing)}")
        name = row["name"]
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise TableError(f"limits file {path}: corner name {name!r} is not a plain word")
        if row["process"] not in PROCESSES:
            raise TableError(f"limits file {path}: corner {name} has process {row['process']!r}, "
                             f"not one of {', '.join(PROCESSES)}")
        if not is_number(row["vdd"]) or row["vdd"] <= VGS_START:
            raise TableError(f"limits file {path}: corner {name} has vdd {row['vdd']!r}, "
                             f"not a number above {VGS_START} V")
        if not is_number(row["temp"]):
            raise TableError(f"limits file {path}: corner {name} has temp {row['temp']!r}, not a number")
        extremes = {key: row.get(key, "typical") for key in ("res", "cap")}
        for key, value in extremes.items():
            if value not in ("typical", "high", "low"):
                raise TableError(f"limits file {path}: corner {name} has {key} {value!r}, not high or low")
        params = row.get("params", {})
        if not isinstance(params, dict):
            raise TableError(f"limits file {path}: corner {name} has params {params!r}, not a table")
        corners.append(Corner(name, row["process"], float(row["vdd"]), float(row["temp"]), **extremes,
                              params=dict(params)))

    names = [corner.name for corner in corners]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise TableError(f"limits file {path} names corner {', '.join(doubled)} twice")
    return corners


# ── ngspice sweep ─────────────────────────────────────────────

def library():
    return model_library()


def probe(kind):
    """ngspice name of the unit device's BSIM model instance."""
    return f"@m.x1.m{MODELS[UNITS[kind].kind]['spice']}"


def points(corner):
    return round((corner.vdd - VGS_START) / VGS_STEP) + 1


def deck(kind, corner):
    """DC sweep of |VGS| at |VDS| = VDD/2 and VSB = 0. The PMOS source
    and body sit at VDD; vgs and vds are written source first, so that
    both sweep sources carry positive values for either device."""
    unit = UNITS[kind]
    model = MODELS[unit.kind]["spice"]
    vds = corner.vdd / 2
    if unit.kind == "nmos":
        circuit = [
            f"x1 d g 0 0 {model} w={unit.w:g} l={unit.l:g}",
            f"vgs g 0 {VGS_START:g}",
            f"vds d 0 {vds:g}",
        ]
    else:
        circuit = [
            f"x1 d g s s {model} w={unit.w:g} l={unit.l:g}",
            f"vdd s 0 {corner.vdd:g}",
            f"vgs s g {VGS_START:g}",
            f"vds s d {vds:g}",
        ]
    saved = " ".join(f"{probe(kind)}[{name}]" for name in PARAMETERS)

    return "\n".join([
        f"* {kind} {corner.name} unit-device sweep",
        f".lib {library()} {corner.process}",
        f".temp {corner.temp:g}",
        *circuit,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"dc vgs {VGS_START:g} {corner.vdd:g} {VGS_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def parse(text, kind, corner):
    """Rows of |vgs| and the device parameters from wrdata's file."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{kind} {corner.name}: ngspice wrote an empty sweep")
    names = lines[0].split()
    wanted = ["v-sweep"] + [f"{probe(kind)}[{name}]" for name in PARAMETERS]
    if names != wanted:
        raise TableError(f"{kind} {corner.name}: sweep columns {' '.join(names)} are not {' '.join(wanted)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise TableError(f"{kind} {corner.name}: sweep line {number} has {len(fields)} fields, "
                             f"not {len(wanted)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{kind} {corner.name}: sweep line {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{kind} {corner.name}: sweep line {number} holds a value that is not finite")
        rows.append(values)

    if len(rows) != points(corner):
        raise TableError(f"{kind} {corner.name}: sweep has {len(rows)} points, not {points(corner)}")
    return np.abs(np.array(rows))


def simulate(kind, corner, folder):
    """One ngspice run of one device at one corner, in its own folder."""
    folder = Path(folder) / f"{kind}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    sweep = folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    try:
        ngspice.run(folder, "sweep", deck(kind, corner))
    except ngspice.NgspiceError as error:
        raise TableError(f"{kind} {corner.name}: {error}")
    if not sweep.is_file():
        raise TableError(f"{kind} {corner.name}: ngspice wrote no sweep; see {folder / 'sweep.out'}")
    return parse(sweep.read_text(), kind, corner)


def thin(rows):
    """At most MAX_ROWS rows at an even step, first and last kept."""
    count = len(rows)
    if count <= MAX_ROWS:
        return rows
    step = math.ceil((count - 1) / (MAX_ROWS - 1))
    kept = list(range(0, count, step))
    if kept[-1] != count - 1:
        kept.append(count - 1)
    return rows[kept]


# ── writer ────────────────────────────────────────────────────

def render(kind, corner, rows):
    unit = UNITS[kind]
    symbols = ", ".join(f"{name} {symbol}" for name, symbol in zip(COLUMNS, COLUMN_UNITS))
    lines = [
        f"# generated by {COMMAND}; do not edit",
        f"# device       {MODELS[unit.kind]['spice']}",
        f"# w            {unit.w:g} um",
        f"# l            {unit.l:g} um",
        f"# corner       {corner.name}",
        f"# process      {corner.process}",
        f"# vdd          {corner.vdd:g} V",
        f"# temperature  {corner.temp:g} C",
        f"# vds          {corner.vdd / 2:g} V",
        "# vsb          0 V",
        f"# units        {symbols}; absolute values",
        ",".join(COLUMNS),
    ]
    for row in rows:
        lines.append(",".join([f"{row[0]:.3f}"] + [f"{value:.6e}" for value in row[1:]]))
    return "\n".join(lines) + "\n"


def write(corners, folder=RUNS, out=TABLES, jobs=4):
    """Runs every device and corner and writes all tables, or none."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    if not library().is_file():
        raise TableError(f"no SKY130 model library {library()}")
    for kind, unit in UNITS.items():
        try:
            check_unit(unit)
        except GeneratorError as error:
            raise TableError(f"{kind} unit device: {error}")

    runs = [(kind, corner) for kind in UNITS for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda run: simulate(*run, folder), runs))

    # every table is read back before any is written
    texts = {}
    for (kind, corner), rows in zip(runs, results):
        name = f"{kind}_{corner.name}.csv"
        texts[name] = render(kind, corner, thin(rows))
        parse_table(texts[name], name, kind, corner.name)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    return [out / name for name in texts]


# ── reader ────────────────────────────────────────────────────

@dataclass(frozen=True, eq=False)
class Table:
    kind:        str
    corner:      str
    device:      str
    w:           float          # um
    l:           float          # um
    vdd:         float          # V
    temperature: float          # C
    vds:         float          # V, absolute
    vgs:         np.ndarray     # V, absolute, rising
    id:          np.ndarray     # A, rising
    gm:          np.ndarray     # S
    gds:         np.ndarray     # S
    vdsat:       np.ndarray     # V
    vth:         np.ndarray     # V

    @property
    def id_per_um(self):
        """Drain current per um of width, A/um."""
        return self.id / self.w


def header_number(header, key, source):
    words = header[key].split()
    if not words or not NUMBER.fullmatch(words[0]):
        raise TableError(f"{source}: header {key} {header[key]!r} does not start with a number")
    return float(words[0])


def parse_table(text, source, kind, corner):
    header, names, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].split(None, 1)
            if len(words) == 2:
                header.setdefault(words[0], words[1].strip())
            continue

        fields = [field.strip() for field in line.split(",")]
        if names is None:
            names = fields
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise TableError(f"{source}: no column {', '.join(missing)} in line {number}")
            if len(set(names)) != len(names):
                raise TableError(f"{source}: line {number} names a column twice")
            continue
        if len(fields) != len(names):
            raise TableError(f"{source}: line {number} has {len(fields)} fields, not {len(names)}")
        values = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{source}: line {number}: {name} {field!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{source}: line {number}: {name} {field!r} is not finite")
            if not NUMBER.fullmatch(field):
                raise TableError(f"{source}: line {number}: {name} {field!r} is not a number")
            values.append(value)
        rows.append(values)

    if names is None:
        raise TableError(f"{source}: no column line")
    if len(rows) < 2:
        raise TableError(f"{source}: fewer than two points")
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise TableError(f"{source}: header lacks {', '.join(missing)}")
    if header["corner"] != corner:
        raise TableError(f"{source}: header names corner {header['corner']}, not {corner}")
    model = MODELS[UNITS[kind].kind]["spice"]
    if header["device"] != model:
        raise TableError(f"{source}: header names device {header['device']}, not {model}")
    w = header_number(header, "w", source)
    if w <= 0:
        raise TableError(f"{source}: width {w} um is not positive")

    data = np.array(rows)
    columns = {name: data[:, names.index(name)] for name in COLUMNS}
    for name in ("vgs", "id"):
        falls = np.flatnonzero(np.diff(columns[name]) <= 0)
        if falls.size:
            raise TableError(f"{source}: {name} does not rise after {name} {columns[name][falls[0]]:.6g}")
    if columns["id"][0] <= 0:
        raise TableError(f"{source}: id {columns['id'][0]:.6g} A is not positive")

    return Table(kind, corner, header["device"], w, header_number(header, "l", source),
                 header_number(header, "vdd", source), header_number(header, "temperature", source),
                 header_number(header, "vds", source), **columns)


def load(kind, corner, folder=TABLES):
    """The table of one device kind and corner."""
    if kind not in UNITS:
        raise TableError(f"no table kind {kind!r}; known kinds: {', '.join(UNITS)}")
    path = Path(folder) / f"{kind}_{corner}.csv"
    if not path.is_file():
        raise TableError(f"no table {path}; run {COMMAND}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TableError(f"{path} is not text")
    return parse_table(text, path, kind, corner)


# ── lookups ───────────────────────────────────────────────────

def position(table, id_per_um):
    """Log of the requested current density and of the table's. The
    density must lie within the table, ends included."""
    try:
        value = float(id_per_um)
    except (TypeError, ValueError):
        raise TableError(f"current density {id_per_um!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"current density {value} A/um is not a positive number")
    density = table.id_per_um
    if value < density[0] or value > density[-1]:
        raise TableError(f"{value:.6g} A/um is outside the {table.kind} {table.corner} table, "
                         f"{density[0]:.6g} to {density[-1]:.6g} A/um")
    return math.log(value), np.log(density)


def vgs_at(kind, corner, id_per_um, folder=TABLES):
    """|VGS| that gives a current density, V."""
    table = load(kind, corner, folder)
    x, xs = position(table, id_per_um)
    return float(np.interp(x, xs, table.vgs))


def gm_over_id_at(kind, corner, id_per_um, folder=TABLES):
    """gm/ID at a current density, 1/V."""
    table = load(kind, corner, folder)
    x, xs = position(table, id_per_um)
    return float(np.interp(x, xs, table.gm / table.id))


# ── command line ──────────────────────────────────────────────

def summary(table):
    density = table.id_per_um
    return (f"{table.kind}  {table.corner:8s} {table.vdd:5.2f} V {table.temperature:5.0f} C  "
            f"{len(table.vgs):4d} points  vgs {table.vgs[0]:.3f} to {table.vgs[-1]:.3f} V  "
            f"id/w {density[0]:.2e} to {density[-1]:.2e} A/um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="unit-device operating-point tables")
    parser.add_argument("--write", action="store_true", help="run ngspice and write every table")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the [[corner]] tables")
    parser.add_argument("--folder", default=RUNS, help="ngspice run folders")
    parser.add_argument("--out", default=str(TABLES), help="table folder")
    parser.add_argument("--jobs", type=int, default=min(os.cpu_count() or 1, 10), help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        if args.write:
            write(corners, args.folder, args.out, args.jobs)
        tables = []
        for kind in UNITS:
            for corner in corners:
                table = load(kind, corner.name, args.out)
                if not math.isclose(table.vdd, corner.vdd) or not math.isclose(table.temperature, corner.temp):
                    raise TableError(f"{kind} {corner.name}: table is at {table.vdd:g} V {table.temperature:g} C, "
                                     f"the limits file at {corner.vdd:g} V {corner.temp:g} C; run {COMMAND}")
                tables.append(table)
    except TableError as error:
        print(f"tables: ERROR {error}")
        return 2
    print("\n".join(summary(table) for table in tables))
    print(f"tables: {len(tables)} tables in {args.out}{', written' if args.write else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
