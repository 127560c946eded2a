# ──────────────────────────────────────────────────────────────
# mirror.py   interdigitated current mirror, optional cascode
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

from lisfa.errors import GeneratorError
from lisfa.layout.rows import Row, route
from lisfa.netlist.circuit import Circuit


@dataclass(frozen=True)
class Mirror:
    role:    str           # device map role of every unit
    ratio:   tuple = (1, 1)  # diode units, output units
    cascode: bool = False  # cascode gate on VCASC, main gates on IN
    dummies: int = 1       # dummy gates at each row end
    body:    str = "VSS"   # sources, body and ring


def ports(params):
    return ["IN", "OUT"] + (["VCASC"] if params.cascode else []) + [params.body]


def check(params):
    if len(params.ratio) != 2 or not all(isinstance(count, int) for count in params.ratio):
        raise GeneratorError(f"ratio {params.ratio} is not two whole unit counts")
    diode, output = params.ratio
    if diode < 1 or output < 1:
        raise GeneratorError(f"ratio {diode}:{output} has a count of zero; each side needs a unit")
    if output % 2:
        raise GeneratorError(f"output unit count {output} is odd; the outputs need pairs to sit evenly "
                             f"on both sides of the diode units")
    if params.dummies < 1:
        raise GeneratorError(f"dummy count {params.dummies} per row end must be at least 1")
    if params.body in ("IN", "OUT", "VCASC"):
        raise GeneratorError(f"body net {params.body} clashes with a port")


def order(params):
    """Units left to right, the diode units in the centre."""
    diode, output = params.ratio
    return "O" * (output // 2) + "D" * diode + "O" * (output // 2)


def plan(params):
    """Gate, region and device lists of the row. A plain unit is two
    fingers around its drain; a cascoded unit stacks main, cascode,
    cascode, main fingers and leaves the two inner nodes bare."""
    rail = params.body
    gates, regions, devices = [], [rail], []
    for _ in range(params.dummies):
        gates.append(None)
        regions.append(rail)
        devices.append(("dummy", rail, rail, rail))
    for number, unit in enumerate(order(params)):
        drain = "IN" if unit == "D" else "OUT"
        if params.cascode:
            left, right = f"stack{number}l", f"stack{number}r"
            gates += ["IN", "VCASC", "VCASC", "IN"]
            regions += [None, drain, None, rail]
            devices += [("main", left, "IN", rail), ("cascode", drain, "VCASC", left),
                        ("cascode", drain, "VCASC", right), ("main", right, "IN", rail)]
        else:
            gates += ["IN", "IN"]
            regions += [drain, rail]
            devices += [("main", drain, "IN", rail)] * 2
    for _ in range(params.dummies):
        gates.append(None)
        regions.append(rail)
        devices.append(("dummy", rail, rail, rail))
    return gates, regions, devices


def netlist(name, params):
    check(params)
    circuit = Circuit(name, ports(params))
    count = {}
    for kind, d, g, s in plan(params)[2]:
        number = count.get(kind, 0)
        circuit.add(f"{kind}{number}", params.role, d, g, s, params.body)
        count[kind] = number + 1
    return circuit


def layout(painter, kit, unit, params):
    check(params)
    gates, regions, _ = plan(params)
    row = Row(gates=gates, regions=regions,
              pads=["top" if gate == "IN" else "bottom" for gate in gates if gate is not None],
              above=["IN", "OUT"], below=[params.body])
    spines = {"left": [params.body, "IN"],
              "right": [params.body, "OUT"] + (["VCASC"] if params.cascode else [])}
    return route(painter, kit, unit, [row], spines, ports=set(ports(params)))
