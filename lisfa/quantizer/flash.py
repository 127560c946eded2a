# ──────────────────────────────────────────────────────────────
# flash.py   4-bit flash quantizer from ladder, bias and comparators
# ──────────────────────────────────────────────────────────────

from lisfa.errors import GeneratorError
from lisfa.netlist.circuit import Circuit
from lisfa.primitives import ladder
from lisfa.quantizer import bias, clock, comparator

LADDER      = ladder.Ladder("ladder_segment", segments=16, fold=8, dummies=2, body="VSS")
COMPARATORS = LADDER.segments - 1

PORTS = (["VINP", "VINN", "VREFP", "VREFN", "IBIAS", "CLK"]
         + [f"D{k}" for k in range(1, COMPARATORS + 1)]
         + ["VDD", "VSS"])

# Subcircuit names
LADDER_CELL     = "lisfa_ladder"
COMPARATOR_CELL = "lisfa_comparator"
BIAS_CELL       = "lisfa_bias"
CLOCK_CELL      = "lisfa_clock"

# Bias block ports that join flash nets of the same name
BIAS_NETS = ["IBIAS", "VBP", "VCMO", "VDD", "VSS"]

# ── flash ─────────────────────────────────────────────────────

def connect(circuit, name, child, nets):
    """Instance of child with each of its ports on nets[port]."""
    unknown = [port for port in child.ports if port not in nets]
    if unknown:
        raise GeneratorError(f"{circuit.name} has no net for port {', '.join(unknown)} of {child.name}")
    circuit.instance(name, child, *(nets[port] for port in child.ports))


def comparator_nets(k):
    return {
        "VINP": "VINP",       "VINN": "VINN",
        "REFP": f"TAP{k}",    "REFN": f"TAP{LADDER.segments - k}",
        "CLK":  "LATCH",      "ISOLATE": "ISOLATE", "EQUALIZEB": "EQUALIZEB",
        "VBN":  "IBIAS",      "VBP":  "VBP",      "VCMO": "VCMO",
        "OUT":  f"D{k}",      "OUTB": f"DB{k}",
        "VDD":  "VDD",        "VSS":  "VSS",
    }


def ladder_nets():
    nets = {f"TAP{k}": f"TAP{k}" for k in range(1, LADDER.segments)}
    nets.update({"TAP0": "VREFN", f"TAP{LADDER.segments}": "VREFP", LADDER.body: "VSS"})
    return nets


def netlist(name, counts):
    """Ladder, bias block, clock buffer and fifteen comparators;
    counts gives the unit counts of the comparator and the bias."""
    circuit = Circuit(name, list(PORTS))
    connect(circuit, "ladder", ladder.netlist(LADDER_CELL, LADDER), ladder_nets())
    connect(circuit, "bias", bias.netlist(BIAS_CELL, counts), {net: net for net in BIAS_NETS})
    connect(circuit, "clock", clock.netlist(CLOCK_CELL), {net: net for net in clock.PORTS})
    cell = comparator.netlist(COMPARATOR_CELL, counts)
    for k in range(1, COMPARATORS + 1):
        connect(circuit, f"comparator{k}", cell, comparator_nets(k))
    return circuit


def device_map(kit, units):
    """Comparator units by role with the kit's ladder unit added."""
    role = LADDER.role
    if role not in kit.DEVICE_MAP:
        raise GeneratorError(f"role {role!r} is not in the {kit.NAME} device map")
    if role in units and units[role] != kit.DEVICE_MAP[role]:
        raise GeneratorError(f"role {role!r} has one unit in the comparator map and another in the kit's")
    return dict(units, **{role: kit.DEVICE_MAP[role]})
