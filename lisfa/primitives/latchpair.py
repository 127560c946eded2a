# ──────────────────────────────────────────────────────────────
# latchpair.py   cross-coupled latch pair, interdigitated
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

from lisfa.errors import GeneratorError
from lisfa.layout.rows import Row, route
from lisfa.netlist.circuit import Circuit
from lisfa.primitives.diffpair import DiffPair, check as check_pattern, row_nets


@dataclass(frozen=True)
class LatchPair:
    role:    str
    fingers: int           # unit fingers of each device
    rows:    int = 1
    dummies: int = 1
    source:  str = "TAIL"  # may be the body, for a pair on the rail
    body:    str = "VSS"


# Device A drains to X and takes its gate from Y; B the other way round
DRAIN = {"A": "X", "B": "Y"}
GATE  = {"A": "Y", "B": "X"}


def ports(params):
    return ["X", "Y"] + ([params.source] if params.source != params.body else []) + [params.body]


def shape(params):
    """The pair's placement as a differential pair of the same size."""
    if params.source in ("X", "Y") or params.body in ("X", "Y"):
        raise GeneratorError("source and body need names other than X and Y")
    pattern = DiffPair(params.role, params.fingers, params.rows, params.dummies, tail=params.source, body="BODY")
    check_pattern(pattern)
    return pattern


def netlist(name, params):
    pattern = shape(params)
    circuit = Circuit(name, ports(params))
    count = {"A": 0, "B": 0, "dummy": 0}
    for row in range(params.rows):
        gates, _ = row_nets(pattern, row)
        for gate in gates:
            if gate == "dummy":
                circuit.add(f"dummy{count[gate]}", params.role, params.source, params.body, params.source,
                            params.body)
            else:
                circuit.add(f"{gate.lower()}{count[gate]}", params.role, DRAIN[gate], GATE[gate], params.source,
                            params.body)
            count[gate] += 1
    return circuit


def layout(painter, kit, unit, params):
    """Drain X runs above each row and drain Y below. The cross
    connections meet on the spines: Y on the left with the top gate
    straps, X on the right with the bottom ones."""
    pattern = shape(params)
    rows = []
    for row in range(params.rows):
        gates, regions = row_nets(pattern, row)
        rows.append(Row(gates=[None if gate == "dummy" else GATE[gate] for gate in gates],
                        regions=[{"DA": "X", "DB": "Y"}.get(net, net) for net in regions],
                        pads=["top" if gate == "A" else "bottom" for gate in gates if gate != "dummy"],
                        above=["X", params.source],
                        below=["Y", params.source]))
    spines = {"left": [params.source, "Y"], "right": [params.source, "X"]}
    return route(painter, kit, unit, rows, spines, ports=set(ports(params)))
