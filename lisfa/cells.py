# ──────────────────────────────────────────────────────────────
# cells.py   test cells of the primitives, each in its ring
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.kits import get_kit
from lisfa.layout.geometry import Painter, nm
from lisfa.primitives import diffpair, guardring, ladder, latchpair, mirror

RING_CLEARANCE = 0.55     # core bounding box to ring tap, um


@dataclass(frozen=True)
class CellSpec:
    primitive: str
    params:    object
    ring:      str        # p+ or n+


TEST_CELLS = {
    "lisfa_diffpair_nmos_small": CellSpec("diffpair", diffpair.DiffPair("test_pair_nmos", fingers=4, rows=1), "p+"),
    "lisfa_diffpair_nmos_large": CellSpec("diffpair", diffpair.DiffPair("test_pair_nmos", fingers=16, rows=2), "p+"),
    "lisfa_diffpair_pmos":       CellSpec("diffpair", diffpair.DiffPair("test_pair_pmos", fingers=8, rows=2,
                                                                        body="VDD"), "n+"),
    "lisfa_diffpair_nmos_least": CellSpec("diffpair", diffpair.DiffPair("test_pair_least", fingers=4, rows=2,
                                                                        dummies=2), "p+"),
    "lisfa_diffpair_pmos_long":  CellSpec("diffpair", diffpair.DiffPair("test_pair_long", fingers=4, rows=1,
                                                                        body="VDD"), "n+"),
    "lisfa_mirror_nmos":         CellSpec("mirror", mirror.Mirror("test_mirror_nmos", ratio=(1, 4)), "p+"),
    "lisfa_mirror_pmos_cascode": CellSpec("mirror", mirror.Mirror("test_mirror_pmos", ratio=(1, 2), cascode=True,
                                                                  body="VDD"), "n+"),
    "lisfa_latchpair_nmos":      CellSpec("latchpair", latchpair.LatchPair("test_latch_nmos", fingers=4), "p+"),
    "lisfa_latchpair_pmos":      CellSpec("latchpair", latchpair.LatchPair("test_latch_pmos", fingers=4, rows=2,
                                                                           source="VDD", body="VDD"), "n+"),
    "lisfa_ladder":              CellSpec("ladder", ladder.Ladder("ladder_segment", segments=16, fold=8), "p+"),
}

PRIMITIVES = {"diffpair": diffpair, "mirror": mirror, "latchpair": latchpair, "ladder": ladder}


def generate(kit_name, name, spec, device_map=None):
    """Netlist circuit and layout of one test cell, in memory."""
    kit = get_kit(kit_name)
    device_map = device_map if device_map is not None else kit.DEVICE_MAP
    if spec.primitive not in PRIMITIVES:
        raise GeneratorError(f"unknown primitive {spec.primitive!r}")
    module = PRIMITIVES[spec.primitive]
    circuit = module.netlist(name, spec.params)
    if spec.params.role not in device_map:
        raise GeneratorError(f"role {spec.params.role!r} is not in the {kit.NAME} device map")
    unit = device_map[spec.params.role]
    kit.check_unit(unit)

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    painter = Painter(cell, kit.read_layer_map())
    routed = module.layout(painter, kit, unit, spec.params)
    enclose(painter, kit, routed, spec.ring, spec.params.body)
    return circuit, layout, {name: 1}, kit


def enclose(painter, kit, routed, kind, body):
    """Guard ring around a primitive's core, with its dummy gates and
    rail spines tied to it."""
    clearance = nm(RING_CLEARANCE)
    ring = guardring.draw_ring(painter, kit, routed.extent.enlarged(clearance, clearance), kind, body)
    for layer, side, x, (low, high) in routed.stubs:
        edge = ring.centre.left if side == "left" else ring.centre.right
        painter.box(layer, kdb.Box(min(edge, x), low, max(edge, x), high))
    for (side, net), box in routed.spines.items():
        if net == body:
            painter.box("met1", kdb.Box(box.left, ring.centre.bottom, box.right, box.top))
    return ring
