# ──────────────────────────────────────────────────────────────
# diffpair.py   common-centroid differential pair with dummies
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

from lisfa.errors import GeneratorError
from lisfa.layout.rows import Row, route
from lisfa.netlist.circuit import Circuit

PORTS = ("DA", "DB", "GA", "GB")


@dataclass(frozen=True)
class DiffPair:
    role:    str         # device map role of both devices
    fingers: int         # unit fingers per side
    rows:    int = 1
    dummies: int = 1     # dummy gates at each end of every row
    tail:    str = "TAIL"
    body:    str = "VSS"


def check(params):
    if params.fingers < 1:
        raise GeneratorError(f"finger count {params.fingers} per side must be at least 1")
    if params.rows < 1:
        raise GeneratorError(f"row count {params.rows} must be at least 1")
    if params.dummies < 1:
        raise GeneratorError(f"dummy count {params.dummies} per row end must be at least 1")
    if params.fingers % (2 * params.rows):
        raise GeneratorError(f"finger count {params.fingers} per side does not split into two-finger "
                             f"units over {params.rows} rows (needs a multiple of {2 * params.rows})")
    units = params.fingers // (2 * params.rows)
    if units % 2 and params.rows % 2:
        raise GeneratorError(f"finger count {params.fingers} per side gives {units} units per row, "
                             f"an odd count that the ABBA pattern needs in pairs with {params.rows} row(s)")
    if params.tail in PORTS or params.body in PORTS or params.tail == params.body:
        raise GeneratorError("tail and body need names of their own")


def pattern(params, row):
    """Unit order of one row: ABBA repeated, A and B swapped on odd rows."""
    units = params.fingers // (2 * params.rows)
    order = ("ABBA" * units)[:2 * units]
    if row % 2:
        order = order.translate(str.maketrans("AB", "BA"))
    return order


# ── netlist ───────────────────────────────────────────────────

def row_nets(params, row):
    """Gate and region nets of one row, left to right. Each unit is two
    fingers around its drain; every other region is the tail."""
    gates, regions = [], [params.tail]
    for _ in range(params.dummies):
        gates.append("dummy")
        regions.append(params.tail)
    for side in pattern(params, row):
        gates += [side, side]
        regions += [f"D{side}", params.tail]
    for _ in range(params.dummies):
        gates.append("dummy")
        regions.append(params.tail)
    return gates, regions


def netlist(name, params):
    check(params)
    circuit = Circuit(name, list(PORTS) + [params.tail, params.body])
    count = {"A": 0, "B": 0, "dummy": 0}
    for row in range(params.rows):
        gates, regions = row_nets(params, row)
        for i, gate in enumerate(gates):
            left, right = regions[i], regions[i + 1]
            if gate == "dummy":
                circuit.add(f"dummy{count[gate]}", params.role, params.tail, params.body, params.tail, params.body)
            else:
                drain = left if left != params.tail else right
                circuit.add(f"{gate.lower()}{count[gate]}", params.role, drain, f"G{gate}", params.tail, params.body)
            count[gate] += 1
    return circuit


# ── layout ────────────────────────────────────────────────────

def layout(painter, kit, unit, params):
    """Draws the pair with its lower left diffusion corner at the origin.
    Drain A and the tail run in a channel above each row, drain B and the
    tail in a mirrored channel below, so both drains see the same wiring."""
    check(params)
    rows = []
    for row in range(params.rows):
        gates, regions = row_nets(params, row)
        rows.append(Row(gates=[None if gate == "dummy" else f"G{gate}" for gate in gates],
                        regions=regions,
                        pads=["top" if gate == "A" else "bottom" for gate in gates if gate != "dummy"],
                        above=["DA", params.tail],
                        below=["DB", params.tail]))
    spines = {"left": [params.tail, "DA", "GA"], "right": [params.tail, "DB", "GB"]}
    return route(painter, kit, unit, rows, spines, ports=set(PORTS) | {params.tail})
