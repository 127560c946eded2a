# ──────────────────────────────────────────────────────────────
# comparator.py   four-input preamplifier, isolated StrongARM, NAND latch
# ──────────────────────────────────────────────────────────────

from lisfa.errors import GeneratorError
from lisfa.layout import blocks
from lisfa.layout.blocks import Band, Block, Resistors
from lisfa.netlist.circuit import Circuit
from lisfa.quantizer import column

PORTS = ["VINP", "VINN", "REFP", "REFN", "CLK", "ISOLATE", "EQUALIZEB", "VBN", "VBP", "VCMO", "OUT", "OUTB",
         "VDD", "VSS"]

# ── preamplifier ──────────────────────────────────────────────
# Pair 1 compares VINP with REFP, pair 2 VINN with REFN; the drains
# cross so that OUTP - OUTN follows (VINP - VINN) - (REFP - REFN).
# Two low-threshold diodes across the outputs limit the swing of a
# full-scale input; they carry nothing near a threshold.
PREAMP = [
    # device         role            d       g       s       b
    ("input_vinp",   "input",        "OUTN", "VINP", "S1",   "VSS"),
    ("input_refp",   "input",        "OUTP", "REFP", "S1",   "VSS"),
    ("input_vinn",   "input",        "OUTP", "VINN", "S2",   "VSS"),
    ("input_refn",   "input",        "OUTN", "REFN", "S2",   "VSS"),
    ("tail_1",       "tail",         "S1",   "VBN",  "VSS",  "VSS"),
    ("tail_2",       "tail",         "S2",   "VBN",  "VSS",  "VSS"),
    ("load_p",       "load",         "OUTP", "VBP",  "VDD",  "VDD"),
    ("load_n",       "load",         "OUTN", "VBP",  "VDD",  "VDD"),
    ("clamp_p",      "clamp",        "OUTP", "OUTP", "OUTN", "VSS"),
    ("clamp_n",      "clamp",        "OUTN", "OUTN", "OUTP", "VSS"),
]

# ── reference bypass ──────────────────────────────────────────
# Gate capacitors from REFP and REFN to VSS hold the taps against the
# charge that the outputs' common-mode step at the falling CLK edge
# sends back through the input devices and the wiring. The step comes
# from the equaliser's channel charge and the clock trunks; an equaliser
# small enough to halve it leaves too much of the previous decision.
BYPASS = [
    ("bypass_refp",  "gate_cap",     "VSS",  "REFP", "VSS",  "VSS"),
    ("bypass_refn",  "gate_cap",     "VSS",  "REFN", "VSS",  "VSS"),
]

# ── common-mode loop ──────────────────────────────────────────
# The outputs meet at CMS through two equal resistors. As CMS rises,
# the reference side of the loop's pair takes less of a fixed current
# away from the sink diode, whose gate voltage sets the output sinks.
# No PMOS diode sits in series with the pair, because its threshold
# leaves no headroom at the low supply.
COMMON_MODE = [
    ("cm_input_sense",     "cm_input",   "VDD",  "CMS",  "SC",   "VSS"),
    ("cm_input_reference", "cm_input",   "VCS",  "VCMO", "SC",   "VSS"),
    ("cm_tail",            "tail",       "SC",   "VBN",  "VSS",  "VSS"),
    ("cm_source",          "load",       "VCS",  "VBP",  "VDD",  "VDD"),
    ("sink_diode",         "sink",       "VCS",  "VCS",  "VSS",  "VSS"),
    ("sink_p",             "sink",       "OUTP", "VCS",  "VSS",  "VSS"),
    ("sink_n",             "sink",       "OUTN", "VCS",  "VSS",  "VSS"),
]
SENSE = [
    # device     role      r0      r1     b
    ("sense_p",  "sense",  "OUTP", "CMS", "VSS"),
    ("sense_n",  "sense",  "OUTN", "CMS", "VSS"),
]

# ── isolation and equalising ──────────────────────────────────
# ISOLATE opens the switches before the StrongARM tail turns on and
# closes them after its reset, so the latch holds the sampled outputs
# on GP and GN and its kick stays off the preamplifier and the taps.
# EQUALIZEB shorts the outputs from the falling edge until the input
# has settled, which clears the previous decision's history. Gate
# capacitors on GP and GN hold them up against the tail's kick, which
# would otherwise starve the latch input devices.
SWITCHES = [
    ("isolate_p",    "switch",       "OUTP", "ISOLATE",   "GP",   "VDD"),
    ("isolate_n",    "switch",       "OUTN", "ISOLATE",   "GN",   "VDD"),
    ("equalize",     "equalizer",    "OUTP", "EQUALIZEB", "OUTN", "VDD"),
    ("equalize_held", "equalizer",   "GP",   "EQUALIZEB", "GN",   "VDD"),
    ("hold_p",       "hold",         "VSS",  "GP",        "VSS",  "VSS"),
    ("hold_n",       "hold",         "VSS",  "GN",        "VSS",  "VSS"),
]

# ── latch ─────────────────────────────────────────────────────
# StrongARM with every inner node reset high while CLK is low. XN
# falls first when GP is above GN, and the NAND latch then drives OUT
# high; it holds while both XN and XP are high. Two inverters buffer
# XN and XP, because the NAND inputs load them by an amount that
# depends on the held state, which showed as a few millivolts of
# history in the threshold.
LATCH = [
    ("latch_tail",      "latch_tail",    "T",    "CLK",  "VSS",  "VSS"),
    ("latch_input_p",   "latch_input",   "P1",   "GP",   "T",    "VSS"),
    ("latch_input_n",   "latch_input",   "P2",   "GN",   "T",    "VSS"),
    ("latch_cross_np",  "latch_n",       "XN",   "XP",   "P1",   "VSS"),
    ("latch_cross_nn",  "latch_n",       "XP",   "XN",   "P2",   "VSS"),
    ("latch_cross_pp",  "latch_p",       "XN",   "XP",   "VDD",  "VDD"),
    ("latch_cross_pn",  "latch_p",       "XP",   "XN",   "VDD",  "VDD"),
    ("reset_xn",        "latch_reset",   "XN",   "CLK",  "VDD",  "VDD"),
    ("reset_xp",        "latch_reset",   "XP",   "CLK",  "VDD",  "VDD"),
    ("reset_p1",        "latch_reset",   "P1",   "CLK",  "VDD",  "VDD"),
    ("reset_p2",        "latch_reset",   "P2",   "CLK",  "VDD",  "VDD"),
    ("buffer_xn_p",     "logic_p",       "BN",   "XN",   "VDD",  "VDD"),
    ("buffer_xn_n",     "logic_n",       "BN",   "XN",   "VSS",  "VSS"),
    ("buffer_bn_p",     "logic_p",       "SN",   "BN",   "VDD",  "VDD"),
    ("buffer_bn_n",     "logic_n",       "SN",   "BN",   "VSS",  "VSS"),
    ("buffer_xp_p",     "logic_p",       "BP",   "XP",   "VDD",  "VDD"),
    ("buffer_xp_n",     "logic_n",       "BP",   "XP",   "VSS",  "VSS"),
    ("buffer_bp_p",     "logic_p",       "SP",   "BP",   "VDD",  "VDD"),
    ("buffer_bp_n",     "logic_n",       "SP",   "BP",   "VSS",  "VSS"),
    ("nand_out_pa",     "logic_p",       "OUT",  "SN",   "VDD",  "VDD"),
    ("nand_out_pb",     "logic_p",       "OUT",  "OUTB", "VDD",  "VDD"),
    ("nand_out_na",     "logic_n",       "OUT",  "SN",   "NA",   "VSS"),
    ("nand_out_nb",     "logic_n",       "NA",   "OUTB", "VSS",  "VSS"),
    ("nand_outb_pa",    "logic_p",       "OUTB", "SP",   "VDD",  "VDD"),
    ("nand_outb_pb",    "logic_p",       "OUTB", "OUT",  "VDD",  "VDD"),
    ("nand_outb_na",    "logic_n",       "OUTB", "SP",   "NB",   "VSS"),
    ("nand_outb_nb",    "logic_n",       "NB",   "OUT",  "VSS",  "VSS"),
]

DEVICES = PREAMP + BYPASS + COMMON_MODE + SWITCHES + LATCH


def parallel(circuit, name, role, count, nodes):
    circuit.add(name, role, *nodes, count=count)


def series(circuit, name, role, count, first, last, body):
    nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    for unit in range(count):
        circuit.add(f"{name}_{unit}", role, nodes[unit], nodes[unit + 1], body)


def check_counts(counts, names):
    missing = [name for name in names if name not in counts]
    if missing:
        raise GeneratorError(f"no unit count for {', '.join(missing)}")
    for name in names:
        if not isinstance(counts[name], int) or counts[name] < 1:
            raise GeneratorError(f"unit count {counts[name]!r} of {name} must be a whole number from 1")


def netlist(name, counts):
    """Comparator by role; counts gives the units of each device, in
    parallel for a transistor (mult and m) and in series for a resistor."""
    check_counts(counts, [row[0] for row in DEVICES + SENSE])
    circuit = Circuit(name, list(PORTS))
    for device, role, *nodes in DEVICES:
        parallel(circuit, device, role, counts[device], nodes)
    for device, role, r0, r1, body in SENSE:
        series(circuit, device, role, counts[device], r0, r1, body)
    for device, role, nodes in blocks.dummies(FLOORPLAN, circuit):
        circuit.add(device, role, *nodes)
    return circuit


# ── floorplan ─────────────────────────────────────────────────
# Rings from the bottom: the loads in an n-well; the output sinks under
# the tails and the loop's pair, so that the loop's node VCS stays
# short; the reference capacitors under the input array, its clamps and
# the hold capacitors; the sense resistors and the StrongARM's NMOS
# side; then a second n-well with the switches and the StrongARM's PMOS
# side. No ring is taller than twice the 15 um that latch-up allows
# from a tap. Each
# row lists one finger per device unit, left to right; | starts a new
# diffusion. A dummy shorts the region beside it, so dummies stand
# only where they load both sides of a pair alike: none on the clamps
# and the output equaliser, which carry no signal near a threshold,
# and none on VCS, where a dummy gate slowed the loop's recovery from
# a full-scale input past the settling limit.
#
# A channel stacks its tracks, so the two nets of a pair never see the
# same neighbours in one channel. The StrongARM's channels therefore
# keep P1 and P2 in the middle of theirs, and the n-well rows take the
# StrongARM's pairs in the reverse order of the p-well rows, so that
# what one net gains in one band its partner gains in the other. With
# P2 and SP at the outer ends of their channels, the threshold moved
# by up to 1.5 mV with the output common mode after a full-scale input.
FLOORPLAN = [
    Band("n+", "VDD", (
        (Block("load", ("dummy load_p load_p load_n load_n load_n load_n load_p load_p "
                        "load_p load_p load_n load_n cm_source cm_source dummy",)),),
    )),
    Band("p+", "VSS", (
        (Block("sink", ("dummy sink_p sink_p dummy",
                        "dummy sink_diode sink_diode dummy",
                        "dummy sink_n sink_n dummy")),),
        (Block("tail", ("dummy tail_1 tail_1 tail_2 tail_2 cm_tail cm_tail tail_2 tail_2 tail_1 tail_1 dummy",)),
         Block("common_mode", ("dummy cm_input_sense cm_input_reference",))),
    )),
    Band("p+", "VSS", (
        (Block("bypass", ("bypass_refp bypass_refp bypass_refn bypass_refn",)),),
        (Block("input", ("dummy input_vinp input_refn input_vinn input_refp "
                         "input_refp input_vinn input_refn input_vinp dummy",
                         "dummy input_vinn input_refp input_vinp input_refn "
                         "input_refn input_vinp input_refp input_vinn dummy")),
         Block("clamp", ("clamp_p clamp_n clamp_n clamp_p clamp_p clamp_n clamp_n clamp_p",)),
         Block("hold", ("dummy hold_p hold_n dummy",), ((("GP", "VSS"), ("GN", "VSS")),))),
    )),
    Band("p+", "VSS", (
        (Resistors("sense", tuple([f"sense_p_{k}" for k in range(4)] + [f"sense_n_{k}" for k in range(3, -1, -1)]),
                   fold=8),
         Block("latch_input", ("dummy latch_input_p latch_input_n dummy | dummy latch_input_n latch_input_p dummy",),
               ((("GP", "P1", "T", "VSS"), ("GN", "P2", "T", "VSS")),)),
         Block("latch_n", ("dummy latch_cross_np dummy | dummy latch_tail latch_tail dummy | "
                           "dummy latch_cross_nn dummy",
                           "nand_out_na nand_out_nb | buffer_xn_n buffer_bn_n | buffer_xp_n buffer_bp_n | "
                           "nand_outb_na nand_outb_nb"),
               ((("XN", "P1", "P2", "XP"), ("CLK", "VSS", "T")),
                (("SN", "XN", "XP", "SP"), ("OUTB", "BN", "BP", "OUT", "VSS"))))),
    )),
    Band("n+", "VDD", (
        (Block("switch", ("dummy isolate_p dummy | dummy isolate_n dummy",),
               ((("OUTP", "ISOLATE", "OUTN"), ("GP", "VDD", "GN")),)),
         Block("equalizer", ("equalize equalize | dummy equalize_held dummy",),
               ((("OUTP", "EQUALIZEB", "OUTN"), ("GP", "VDD", "GN")),)),
         Block("reset", ("reset_xn reset_xp | reset_p1 reset_p2",),
               ((("XP", "CLK", "XN"), ("P2", "VDD", "P1")),)),
         Block("latch_p", ("dummy latch_cross_pp latch_cross_pn dummy",
                           "nand_out_pa nand_out_pb | buffer_xn_p buffer_bn_p | buffer_xp_p buffer_bp_p | "
                           "nand_outb_pa nand_outb_pb"),
               ((("XP", "VDD"), ("XN", "VDD")),
                (("SP", "XP", "XN", "SN"), ("OUTB", "BN", "BP", "OUT", "VDD"))))),
    )),
]

# Nets that run the full height, so that comparators abut in a column,
# at their places in the column; the taps come out to the left edge,
# which faces the ladder
THROUGH = ["VINP", "VINN", "CLK", "ISOLATE", "EQUALIZEB", "VBN", "VBP", "VCMO", "VDD", "VSS"]
PROBES  = ["XN", "XP"]
RIGHT   = ["OUT", "OUTB"]
LEFT    = ["REFP", "REFN"]

# Each pair's trunks run side by side, so that what couples to one
# couples alike to the other; the clock-like nets and the nodes of the
# common-mode loop, which move while it recovers from a full-scale
# input, keep a place apart from them. A clock trunk beside GN alone
# coupled 5.6 fF more into GN than into GP, which put 30 mV of offset
# on the extracted cell.
PAIRS = [("VINP", "VINN"), ("REFP", "REFN"), ("OUTP", "OUTN"), ("S1", "S2"), ("GP", "GN"), ("P1", "P2"),
         ("XN", "XP")]
NOISY = ["CLK", "ISOLATE", "EQUALIZEB", "OUT", "OUTB", "BN", "BP", "SN", "SP", "T", "VCS", "CMS", "SC"]

# The bias nets, shared by every comparator of the column, keep a free
# place from the noisy nets, as the pairs do.
QUIET = ["VBN", "VBP", "VCMO"]


# The StrongARM's inner pairs, whose imbalance the latch amplifies, get a
# supply trunk on either side as a shield.
SHIELDED = [("P1", "P2"), ("XN", "XP")]


def layout(painter, kit, device_map, counts, name="lisfa_comparator"):
    return blocks.draw(painter, kit, device_map, netlist(name, counts), FLOORPLAN, THROUGH, PROBES, RIGHT,
                       PAIRS, NOISY, SHIELDED, column.places("comparator", PORTS), LEFT, QUIET)
