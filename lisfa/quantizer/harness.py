# ──────────────────────────────────────────────────────────────
# harness.py   runs a bench deck outside sign-off, for tests
# ──────────────────────────────────────────────────────────────

import re
from pathlib import Path

from lisfa import ngspice
from lisfa.kits import sky130

# The tt corner of the locked SKY130 limits
TT = {"process": "tt", "temp": 27, "vdd": 1.80, "lsb": 0.0875, "vcm": 1.10, "vrefn": 0.75, "vrefp": 1.45,
      "fclk": 25e6}


# ngspice set as sign-off sets it. Without HSPICE compatibility the
# flash schematic loads in 61 s against 5 s, and a kit device of L = 1 um
# takes the 0.5 to 1 um model bin where sign-off takes the 1 to 2 um one.
SETTINGS = Path(__file__).resolve().parents[2] / "benches" / "settings" / "chosen.spice"
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class HarnessError(Exception):
    """A deck could not be run or printed nothing to read."""


def assemble(deck, cells, corner=TT, models=True, settings=SETTINGS):
    """The deck with the corner's models and parameters, the simulator
    settings and the cells in place of its title line, as sign-off
    would run it."""
    lines = Path(deck).read_text().splitlines()
    header = [lines[0]]
    if models:
        header.append(sky130.corner_library(corner["process"], corner.get("res", "typical"), corner.get("cap", "typical")))
    header.append(f".include {Path(settings).resolve()}")
    header.append(f".temp {corner['temp']}")
    for name in ("vdd", "lsb", "vcm", "vrefn", "vrefp", "fclk"):
        header.append(f".param {name}={corner[name]}")
    header.append(cells)
    return "\n".join(header + lines[1:]) + "\n"


def with_wiring(text, capacitance, cell="lisfa_comparator"):
    """The netlist with a capacitor from each preamplifier output to VSS
    inside the named subcircuit, for the loaded runs only."""
    start = text.find(f".SUBCKT {cell}")
    end = text.find(".ENDS", start)
    if start < 0 or end < 0:
        raise HarnessError(f"no subcircuit {cell} in the netlist")
    added = f"cwiring_p OUTP VSS {capacitance:.4g}\ncwiring_n OUTN VSS {capacitance:.4g}\n"
    return text[:end] + added + text[end:]


def run(deck, cells, folder, corner=TT, models=True):
    """Figures printed as 'name = number', and what ngspice printed."""
    try:
        output = ngspice.run(folder, "run", assemble(deck, cells, corner, models), INIT)
    except ngspice.NgspiceError as error:
        raise HarnessError(str(error))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}
    return figures, output


# ── behavioural flash ─────────────────────────────────────────

# The ladder segment is high so that the power the fft bench measures
# stays that of IBIAS.
SEGMENT = 1e8      # behavioural ladder segment, ohm
SHORT   = 1.0      # tap short, ohm


def behavioural_flash(thresholds, stuck=None, change=None, corner=TT, extra="", gain=1.0, shorts=(),
                      decisions=None):
    """lisfa_flash4 of fifteen ideal comparators on a resistor ladder,
    for bench tests run without models. Sixteen equal segments join
    VREFN, TAP1 to TAP15 and VREFP; comparator k decides VINP - VINN
    minus TAP k - TAP 16-k on the rising CLK edge and holds it on D_k
    for the period. thresholds[k - 1] (V) is comparator k's threshold
    on the ideal ladder, so its offset is that less (k - 8) LSB of the
    corner's references.

    gain below 1 shrinks the ladder's span by equal resistors at both
    ends; each pair in shorts joins two taps by 1 ohm. A comparator in
    stuck holds that output level (0 or 1) whatever the input; one in
    decisions takes that expression (1 or 0) as its decision. With
    change (s), every output takes its decision that long after the
    edge instead of at once. IBIAS sinks its current into 10 kOhm;
    extra lines go inside the subcircuit."""
    stuck = stuck or {}
    decisions = decisions or {}
    if len(thresholds) != 15:
        raise HarnessError(f"{len(thresholds)} thresholds for a flash of 15 comparators")
    if not 0 < gain <= 1:
        raise HarnessError(f"ladder gain {gain} is not in (0, 1]")
    ports = " ".join(["VINP", "VINN", "VREFP", "VREFN", "IBIAS", "CLK"] + [f"D{k}" for k in range(1, 16)]
                     + ["VDD", "VSS"])
    lines = [f".subckt lisfa_flash4 {ports}",
             "bclockb clockb 0 v = v(vdd) - v(clk)",
             "bhalf half 0 v = v(vdd) / 2",
             "ribias IBIAS VSS 10k"]

    # ladder
    nodes = ["VREFN"] + [f"TAP{k}" for k in range(1, 16)] + ["VREFP"]
    if gain < 1:
        end = 16 * SEGMENT * (1 - gain) / gain / 2
        nodes[0], nodes[-1] = "BOTTOM", "TOP"
        lines += [f"rbottom VREFN BOTTOM {end:.9g}", f"rtop TOP VREFP {end:.9g}"]
    lines += [f"rsegment{k} {nodes[k - 1]} {nodes[k]} {SEGMENT:.9g}" for k in range(1, 17)]
    lines += [f"rshort{index} TAP{first} TAP{second} {SHORT}" for index, (first, second) in enumerate(shorts, 1)]

    lsb = (corner["vrefp"] - corner["vrefn"]) / 8
    if change is not None:
        start = 0.5 / corner["fclk"] + change
        lines.append(f"vupdate update 0 pulse(0 {corner['vdd']} {start:.9g} 10p 10p 0.4n {1 / corner['fclk']:.9g})")
    for k, threshold in enumerate(thresholds, 1):
        offset = threshold - (k - 8) * lsb
        decision = f"(v(vinp) - v(vinn)) - (v(tap{k}) - v(tap{16 - k})) > {offset:.9g} ? 1 : 0"
        if k in decisions:
            decision = decisions[k]
        if k in stuck:
            decision = f"{stuck[k]}"
        lines += [f"bdecide{k} decide{k} 0 v = {decision}",
                  f"smaster{k} decide{k} master{k} clockb half switch",
                  f"cmaster{k} master{k} 0 1p",
                  f"bbuffer{k} buffered{k} 0 v = v(master{k})",
                  f"sslave{k} buffered{k} slave{k} clk half switch",
                  f"cslave{k} slave{k} 0 1p"]
        if change is None:
            lines.append(f"bout{k} D{k} 0 v = v(vdd) * v(slave{k})")
        else:
            lines += [f"bcopy{k} copy{k} 0 v = v(slave{k})",
                      f"supdate{k} copy{k} held{k} update half switch",
                      f"cheld{k} held{k} 0 1p",
                      f"bout{k} D{k} 0 v = v(vdd) * v(held{k})"]
    lines += [extra, ".model switch sw vt=0 vh=0 ron=1 roff=1e12", ".ends"]
    return "\n".join(lines) + "\n"
