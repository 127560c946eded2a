# ──────────────────────────────────────────────────────────────
# sizing.py   comparator sizing from operating points, with checks
# ──────────────────────────────────────────────────────────────

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lisfa import netlist, ngspice
from lisfa.checks.ladder import hand as ladder_hand
from lisfa.errors import GeneratorError
from lisfa.kits import get_kit
from lisfa.build import SCHEMATICS
from lisfa.quantizer import bias, comparator, maps, tables
from lisfa.quantizer.harness import HarnessError, with_wiring
from lisfa.quantizer.pelgrom import sigma_vth

KIT     = "sky130"
COMMAND = "python -m lisfa.quantizer.sizing --write"
RUNS    = "build/sizing"

# ── design targets ────────────────────────────────────────────

BIAS_CURRENT  = 10e-6     # A into IBIAS
BIAS_UNITS    = 5         # tail units in the bias diode
TAIL_CURRENT  = 8e-6      # A, each input pair
SINK_CURRENT  = 1e-6      # A, each output sink at balance
CM_CURRENT    = 4e-6      # A, common-mode loop tail
LOAD_UNITS    = 4         # load units in the bias diode
MIRROR_UNITS  = 3         # tail units that draw the load diode's current
GAIN_DESIGN   = 14.0      # dB at comparator 8, tt
INPUT_SIGMA   = 2.6e-3    # V, input-referred share of the four input devices
SENSE_UNITS   = 4         # series res_high_po units in each sense resistor
WIRING        = 100e-15   # F on each preamplifier output, the layout's allowance

# Unit geometry of each role, um
UNITS = {
    "input":       ("nmos", 2.5, 1.0),
    "tail":        ("nmos", 8.0, 1.0),
    "load":        ("pmos", 2.0, 2.0),
    "sink":        ("nmos", 0.42, 8.0),
    "cm_input":    ("nmos", 1.0, 2.0),
    "clamp":       ("nmos_lvt", 4.0, 0.5),
    "sense":       ("rhigh", 0.35, None),
    "switch":      ("pmos_lvt", 0.42, 0.35),
    "equalizer":   ("pmos_lvt", 1.0, 0.35),
    "divider":     ("rhigh", 0.35, 24.0),
    "delay":       ("rhigh", 0.35, 56.0),
    "gate_cap":    ("nmos", 5.0, 4.0),
    "hold":        ("nmos", 2.0, 1.0),
    "latch_tail":  ("nmos", 1.0, 0.15),
    "latch_input": ("nmos", 2.0, 0.5),
    "latch_n":     ("nmos", 1.0, 0.15),
    "latch_p":     ("pmos", 1.0, 0.15),
    "latch_reset": ("pmos", 0.5, 0.15),
    "logic_n":     ("nmos", 1.0, 0.15),
    "logic_p":     ("pmos", 1.0, 0.15),
}

# Unit counts that no current or gain sets
FIXED = {
    "cm_input_sense": 1, "cm_input_reference": 1, "cm_source": 2, "sink_diode": 2, "clamp_p": 4, "clamp_n": 4,
    "latch_tail": 2, "latch_input_p": 2, "latch_input_n": 2,
    "latch_cross_np": 1, "latch_cross_nn": 1, "latch_cross_pp": 1, "latch_cross_pn": 1,
    "reset_xn": 1, "reset_xp": 1, "reset_p1": 1, "reset_p2": 1,
    "isolate_p": 1, "isolate_n": 1, "equalize": 2, "equalize_held": 1, "vcmo_cap": 1, "hold_p": 1, "hold_n": 1,
    "divider_top": 6, "divider_bottom": 13, "bypass_refp": 2, "bypass_refn": 2,
}

# ── limits ────────────────────────────────────────────────────

SATURATION_MARGIN = 0.050     # V, |VDS| - |VDSAT|
GAIN_MIN_DB       = 10.0      # dB at each comparator's threshold
SETTLE_TIME       = 18e-9     # s, from the start of a full-scale step
SETTLE_ERROR      = 0.1e-3    # V, input-referred
STATIC_MAX        = 25e-6     # A, one comparator
SIGMA_MAX         = 4.8e-3    # V, input-referred offset
SYSTEMATIC_MAX    = 1.0e-3    # V, input-referred
CM_WINDOW         = (1.05, 1.42)
VCMO_SPARE        = 0.050     # V, VCMO inside the window
COMPARATORS       = (1, 8, 15)
SWITCHED          = 650e-15   # F, clock and latch charge of the flash
FULL_SCALE        = (1, 15)   # comparators driven to both full-scale ends
FULL_SCALE_INPUT  = 0.35      # V, each input from the common mode
OFF_FRACTION      = 0.1       # of its current at the threshold: a device that carries no signal
CLOCK_EDGES       = (1e-9, 21e-9)     # s, rising and falling CLK edge of the settling run
RAMP              = 5e-9      # s, input ramp from the falling edge
RESISTOR_LOW      = 277.0     # ohm/sq of res_high_po at the kit's low corner
FLASH_COUNT       = 15

# Devices that must stay saturated; the latch and logic switch
SATURATED = [row[0] for row in comparator.PREAMP + comparator.COMMON_MODE if row[1] != "clamp"]
BIAS_SATURATED = [row[0] for row in bias.DEVICES if row[1] != "gate_cap"]

# Devices that carry the signal at a full-scale input
SIGNAL = ["input_vinp", "input_refp", "input_vinn", "input_refn", "tail_1", "tail_2", "load_p", "load_n",
          "sink_p", "sink_n"]


class SizingError(Exception):
    """The sizing could not be run."""


# ── choice of counts ──────────────────────────────────────────

def choose(kit):
    """Units by role and counts by device, from the design targets and
    the tt unit-device tables."""
    unit_current = BIAS_CURRENT / BIAS_UNITS
    counts = dict(FIXED)
    counts["bias_diode"] = BIAS_UNITS
    counts["tail_1"] = counts["tail_2"] = round(TAIL_CURRENT / unit_current)
    counts["cm_tail"] = round(CM_CURRENT / unit_current)

    # load current: the input pairs' share and the sink
    load_current = TAIL_CURRENT + SINK_CURRENT
    counts["bias_mirror"] = MIRROR_UNITS
    counts["bias_load"] = LOAD_UNITS
    mirror_current = counts["bias_mirror"] * unit_current
    counts["load_p"] = counts["load_n"] = round(load_current / mirror_current * LOAD_UNITS)

    # sinks mirror what the loop leaves of one load unit
    sink_diode_current = load_current / counts["load_p"] * counts["cm_source"] - CM_CURRENT / 2
    counts["sink_p"] = counts["sink_n"] = round(SINK_CURRENT / sink_diode_current * counts["sink_diode"])

    # input devices from their share of the offset budget
    units = {role: kit.Unit(kind, w, l) for role, (kind, w, l) in UNITS.items() if l is not None}
    one = sigma_vth(units["input"])
    # an even count, so that each row of the common-centroid array
    # holds every input device twice
    counts["input_vinp"] = 2 * math.ceil((2 * one / INPUT_SIGMA) ** 2 / 2)
    for name in ("input_refp", "input_vinn", "input_refn"):
        counts[name] = counts["input_vinp"]

    # sense resistors set the gain with the input transconductance
    unit = units["input"]
    density = TAIL_CURRENT / 2 / (unit.w * counts["input_vinp"]) * unit.l
    try:
        gm_over_id = tables.gm_over_id_at("nfet", "tt", density)
    except tables.TableError as error:
        raise SizingError(f"input transconductance: {error}")
    resistance = 10 ** (GAIN_DESIGN / 20) / (gm_over_id * TAIL_CURRENT / 2)
    kind, width, _ = UNITS["sense"]
    heads = ladder_hand(kit.Unit(kind, width, 1.0))[1]
    length = round((resistance / SENSE_UNITS - heads) * width / 325.0 / 0.05) * 0.05
    units["sense"] = kit.Unit(kind, width, round(length, 2))
    counts["sense_p"] = counts["sense_n"] = SENSE_UNITS

    for name in ("buffer_xn_p", "buffer_xn_n", "buffer_bn_p", "buffer_bn_n", "buffer_xp_p", "buffer_xp_n",
                 "buffer_bp_p", "buffer_bp_n", "nand_out_pa", "nand_out_pb", "nand_out_na", "nand_out_nb",
                 "nand_outb_pa", "nand_outb_pb", "nand_outb_na", "nand_outb_nb"):
        counts[name] = 1
    return units, counts


# ── simulation ────────────────────────────────────────────────

def probe(name, unit, kit, prefix="xdut"):
    return f"@m.{prefix}.x{name}.m{kit.MODELS[unit.kind]['spice']}"


def measure(k, name, expression):
    return [f"let value = {expression}", f"echo result {k} {name} $&value"]


def deck(corner, units, counts, kit):
    """One ngspice run per corner: the comparators 1, 8 and 15 in turn,
    each at its threshold, at both full-scale ends, and recovering from
    a full-scale input in a clocked transient."""
    vrefn, vrefp, vcm = 0.75, 1.45, 1.10
    rise, fall = CLOCK_EDGES
    lines = [
        f"* comparator sizing at {corner.name}",
        kit.corner_library(corner.process, corner.res, corner.cap),
        f".temp {corner.temp}",
        ".include lisfa_comparator.spice",
        ".include lisfa_bias.spice",
        ".include lisfa_clock.spice",
        f"vdd     vdd    0  {corner.vdd}",
        f"vddc    vddc   0  {corner.vdd}",
        f"ibias   vdd    ibias  {BIAS_CURRENT}",
        "xbias   ibias  vbp  vcmo  vdd  0  lisfa_bias",
        f"vclk    clk    0  pwl(0 0 {rise} 0 {rise + 1e-10} {corner.vdd} {fall} {corner.vdd} {fall + 1e-10} 0)",
        "xclock  clk    latch  isolate  equalizeb  vdd  0  lisfa_clock",
        f"vinp    vinp   stepp  {vcm}",
        f"vinn    vinn   stepn  {vcm}",
        "vstepp  stepp  0  0",
        "vstepn  stepn  0  0",
        f"vrefp   refp   0  {vcm}",
        f"vrefn   refn   0  {vcm}",
        "xdut    vinp vinn refp refn latch isolate equalizeb ibias vbp vcmo out outb vddc 0  lisfa_comparator",
        "cout    out    0  20f",
        "coutb   outb   0  20f",
        f".nodeset v(out)={corner.vdd} v(outb)=0",
        ".control",
        "set num_threads=1",
    ]
    roles = {row[0]: row[1] for row in comparator.PREAMP + comparator.COMMON_MODE}
    bias_roles = {row[0]: row[1] for row in bias.DEVICES}
    for k in COMPARATORS:
        refp = vrefn + k * (vrefp - vrefn) / 16
        refn = vrefn + (16 - k) * (vrefp - vrefn) / 16
        lines += [
            f"alter vrefp dc = {refp}", f"alter vrefn dc = {refn}",
            f"alter vinp dc = {refp}", f"alter vinn dc = {refn}",
            "op",
        ]
        lines += measure(k, "output_p", "v(xdut.outp)") + measure(k, "output_n", "v(xdut.outn)")
        lines += measure(k, "vcmo", "v(vcmo)")
        lines += measure(k, "static", " + ".join(f"abs({probe(name, units[role], kit)}[id])" for name, role in
                                                   (("load_p", "load"), ("load_n", "load"),
                                                    ("cm_input_sense", "cm_input"), ("cm_source", "load"))))
        for name in SATURATED:
            path = probe(name, units[roles[name]], kit)
            for quantity in ("vds", "vdsat", "gm", "id"):
                lines += measure(k, f"{quantity}:{name}", f"{path}[{quantity}]")
        for name in BIAS_SATURATED:
            path = probe(name, units[bias_roles[name]], kit, "xbias")
            for quantity in ("vds", "vdsat"):
                lines += measure(k, f"{quantity}:{name}", f"{path}[{quantity}]")
        for sign, label in ((1, "plus"), (-1, "minus")):
            lines += [
                f"alter vinp dc = {refp + sign * 0.25e-3}", f"alter vinn dc = {refn - sign * 0.25e-3}",
                "op",
            ]
            lines += measure(k, f"gain_{label}", "v(xdut.outp) - v(xdut.outn)")

        # both full-scale ends, held
        if k in FULL_SCALE:
            for sign, label in ((1, "high"), (-1, "low")):
                lines += [
                    f"alter vinp dc = {vcm + sign * FULL_SCALE_INPUT}",
                    f"alter vinn dc = {vcm - sign * FULL_SCALE_INPUT}",
                    "op",
                ]
                lines += (measure(k, f"full_{label}_p", "v(xdut.outp)")
                          + measure(k, f"full_{label}_n", "v(xdut.outn)"))
                for name in SIGNAL:
                    path = probe(name, units[roles[name]], kit)
                    for quantity in ("vds", "vdsat", "id"):
                        lines += measure(k, f"full_{label}_{quantity}:{name}", f"{path}[{quantity}]")

        # full-scale input until the falling edge, then a 5 ns ramp to
        # the threshold; read SETTLE_TIME after the falling edge
        lines += [f"alter vinp dc = {refp}", f"alter vinn dc = {refn}"]
        for sign, label in ((1, "from_high"), (-1, "from_low")):
            away_p = vcm + sign * FULL_SCALE_INPUT - refp
            away_n = vcm - sign * FULL_SCALE_INPUT - refn
            lines += [
                f"alter @vstepp[pwl] = [ 0 {away_p} {fall} {away_p} {fall + RAMP} 0 ]",
                f"alter @vstepn[pwl] = [ 0 {away_n} {fall} {away_n} {fall + RAMP} 0 ]",
                f"tran 0.1n {fall + SETTLE_TIME} 0 50p",
            ]
            lines += measure(k, f"settle_{label}",
                             "v(xdut.outp)[length(v(xdut.outp)) - 1] - v(xdut.outn)[length(v(xdut.outn)) - 1]")
            lines += ["destroy all"]
        lines += ["alter @vstepp[pwl] = [ 0 0 1 0 ]", "alter @vstepn[pwl] = [ 0 0 1 0 ]"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_corner(corner, units, counts, kit, folder):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("lisfa_comparator", "lisfa_bias", "lisfa_clock"):
        text = netlist.write(SCHEMATICS[name](name, counts), units, kit)
        if name == "lisfa_comparator":
            try:
                text = with_wiring(text, WIRING)
            except HarnessError as error:
                raise SizingError(str(error))
        (folder / f"{name}.spice").write_text(text)
    try:
        output = ngspice.run(folder, "sizing", deck(corner, units, counts, kit))
    except ngspice.NgspiceError as error:
        raise SizingError(f"{corner.name}: {error}")
    return parse(output, corner.name)


def parse(text, corner):
    """{comparator: {name: value}} from the result lines."""
    found = {}
    for k, name, value in re.findall(r"^result\s+(\d+)\s+(\S+)\s+(\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise SizingError(f"{corner}: unreadable value {value!r} of {name}")
        if not math.isfinite(number):
            raise SizingError(f"{corner}: {name} of comparator {k} is not finite")
        found.setdefault(int(k), {})[name] = number
    missing = [k for k in COMPARATORS if k not in found]
    if missing:
        raise SizingError(f"{corner}: no results for comparator {missing[0]}")
    return found


# ── checks ────────────────────────────────────────────────────

@dataclass
class Finding:
    check:  str
    passed: bool
    text:   str


def worst(values, key):
    """The entry with the least margin, key giving the margin."""
    if not values:
        raise SizingError("nothing to judge")
    return min(values, key=key)


def check_saturation(results):
    entries = []
    for corner, by_comparator in results.items():
        for k, values in by_comparator.items():
            for name in values:
                if name.startswith("vds:"):
                    device = name[4:]
                    margin = abs(values[name]) - abs(values[f"vdsat:{device}"])
                    entries.append((margin, device, corner, k))
    margin, device, corner, k = worst(entries, key=lambda entry: entry[0])
    text = f"least {1e3 * margin:.0f} mV, {device} of comparator {k} at {corner} (limit {1e3 * SATURATION_MARGIN:.0f} mV)"
    return Finding("saturation", margin >= SATURATION_MARGIN, text)


def gain(values):
    return (values["gain_plus"] - values["gain_minus"]) / 1e-3


def check_gain(results):
    entries = [(20 * math.log10(abs(gain(values))), corner, k)
               for corner, by_comparator in results.items() for k, values in by_comparator.items()]
    low, corner, k = worst(entries, key=lambda entry: entry[0])
    return Finding("gain", low >= GAIN_MIN_DB,
                   f"lowest {low:.1f} dB at comparator {k}, {corner} (limit {GAIN_MIN_DB:.0f} dB)")


def output_difference(values):
    return values["output_p"] - values["output_n"]


def check_settling(results):
    entries = []
    for corner, by_comparator in results.items():
        for k, values in by_comparator.items():
            final = output_difference(values)
            for label in ("from_high", "from_low"):
                error = abs(values[f"settle_{label}"] - final) / abs(gain(values))
                entries.append((SETTLE_ERROR - error, error, label, corner, k))
    _, error, label, corner, k = worst(entries, key=lambda entry: entry[0])
    text = (f"largest {1e3 * error:.3f} mV input-referred {SETTLE_TIME * 1e9:.0f} ns after a step "
            f"{label.replace('_', ' ')}, comparator {k} at {corner} (limit {1e3 * SETTLE_ERROR:.1f} mV)")
    return Finding("settling", error <= SETTLE_ERROR, text)


def window_margin(level):
    """How far a common-mode level lies inside CM_WINDOW, V."""
    return min(level - CM_WINDOW[0], CM_WINDOW[1] - level)


def check_common_mode(results):
    entries = []
    for corner, by_comparator in results.items():
        for k, values in by_comparator.items():
            level = (values["output_p"] + values["output_n"]) / 2
            entries.append((window_margin(level), level, corner, k))
    margin, level, corner, k = worst(entries, key=lambda entry: entry[0])
    text = f"{level:.3f} V at comparator {k}, {corner}, nearest the window {CM_WINDOW[0]} to {CM_WINDOW[1]} V"
    return Finding("output common mode", margin >= 0, text)


def check_full_scale(results):
    """At both full-scale ends of comparators 1 and 15: the output
    common mode inside its window, and every device that carries the
    signal saturated by the margin. A device with less than a tenth of
    its current at the threshold carries no signal."""
    entries = []
    for corner, by_comparator in results.items():
        for k, values in by_comparator.items():
            for label in ("high", "low"):
                if f"full_{label}_p" not in values:
                    continue
                level = (values[f"full_{label}_p"] + values[f"full_{label}_n"]) / 2
                entries.append((window_margin(level), f"common mode {level:.3f} V", corner, k, label))
                for name in SIGNAL:
                    current = abs(values[f"full_{label}_id:{name}"])
                    if current < OFF_FRACTION * abs(values[f"id:{name}"]):
                        continue
                    saturation = abs(values[f"full_{label}_vds:{name}"]) - abs(values[f"full_{label}_vdsat:{name}"])
                    entries.append((saturation - SATURATION_MARGIN, f"{name} saturated by {1e3 * saturation:.0f} mV",
                                    corner, k, label))
    if not entries:
        raise SizingError("no full-scale results")
    score, what, corner, k, label = worst(entries, key=lambda entry: entry[0])
    text = (f"worst {what}, comparator {k} at full scale {label}, {corner} "
            f"(window {CM_WINDOW[0]} to {CM_WINDOW[1]} V, saturation {1e3 * SATURATION_MARGIN:.0f} mV)")
    return Finding("full scale", score >= 0, text)


def check_vcmo(results):
    entries = []
    for corner, by_comparator in results.items():
        level = next(iter(by_comparator.values()))["vcmo"]
        entries.append((window_margin(level), level, corner))
    margin, level, corner = worst(entries, key=lambda entry: entry[0])
    return Finding("vcmo", margin >= VCMO_SPARE,
                   f"{level:.3f} V at {corner}, {1e3 * margin:.0f} mV inside the window "
                   f"(at least {1e3 * VCMO_SPARE:.0f} mV)")


def check_systematic(results):
    entries = [(abs(output_difference(values) / gain(values)), corner, k)
               for corner, by_comparator in results.items() for k, values in by_comparator.items()]
    largest, corner, k = worst(entries, key=lambda entry: -entry[0])
    return Finding("systematic offset", largest <= SYSTEMATIC_MAX,
                   f"largest {1e3 * largest:.3f} mV at comparator {k}, {corner} (limit {1e3 * SYSTEMATIC_MAX:.1f} mV)")


def check_static(results):
    entries = [(abs(values["static"]), corner, k)
               for corner, by_comparator in results.items() for k, values in by_comparator.items()]
    largest, corner, k = worst(entries, key=lambda entry: -entry[0])
    return Finding("static current", largest <= STATIC_MAX,
                   f"largest {1e6 * largest:.1f} uA at comparator {k}, {corner} (limit {1e6 * STATIC_MAX:.0f} uA)")


def power(static, vdd, mirror_current, ladder_ohm, divider_ohm, fclk=25e6, span=0.7):
    """Flash power at one corner, W: comparators, ladder, bias, clock."""
    return (FLASH_COUNT * static * vdd + span ** 2 / ladder_ohm
            + (BIAS_CURRENT + mirror_current) * vdd + vdd ** 2 / divider_ohm + SWITCHED * vdd ** 2 * fclk)


def check_power(results, corners, kit, units, counts, power_max):
    unit = kit.DEVICE_MAP["ladder_segment"]
    body, heads, _ = ladder_hand(unit)
    ladder_ohm = 16 * (body * RESISTOR_LOW / 325.0 + heads)
    body, heads, _ = ladder_hand(units["divider"])
    divider_ohm = (counts["divider_top"] + counts["divider_bottom"]) * (body * RESISTOR_LOW / 325.0 + heads)
    mirror_current = counts["bias_mirror"] * BIAS_CURRENT / BIAS_UNITS
    entries = []
    for corner in corners:
        if corner.process != "ff" or corner.name not in results:
            continue
        static = max(abs(values["static"]) for values in results[corner.name].values())
        entries.append((power(static, corner.vdd, mirror_current, ladder_ohm, divider_ohm), corner.name))
    if not entries:
        raise SizingError("no ff corner to sum the power at")
    largest, corner = worst(entries, key=lambda entry: -entry[0])
    return Finding("power", largest <= power_max,
                   f"{1e3 * largest:.3f} mW at {corner} (limit {1e3 * power_max:.1f} mW)")


def offset_sigma(values, units, counts, gain_floor):
    """Input-referred offset sigma from the kit's threshold mismatch, V."""
    roles = {row[0]: row[1] for row in comparator.DEVICES}
    pair_1 = (values["gm:input_vinp"] + values["gm:input_refp"]) / 2
    pair_2 = (values["gm:input_vinn"] + values["gm:input_refn"]) / 2
    gm_input = (pair_1 + pair_2) / 2
    variance = 0.0
    for name in ("input_vinp", "input_refp", "input_vinn", "input_refn", "load_p", "load_n", "sink_p", "sink_n"):
        sigma = sigma_vth(units[roles[name]], counts[name])
        variance += (values[f"gm:{name}"] / gm_input * sigma) ** 2
    latch = math.sqrt(2) * sigma_vth(units["latch_input"], counts["latch_input_p"])
    return math.sqrt(variance + (latch / gain_floor) ** 2)


def check_offset(results, units, counts):
    gain_floor = min(abs(gain(values)) for by_comparator in results.values() for values in by_comparator.values())
    entries = [(offset_sigma(values, units, counts, gain_floor), corner, k)
               for corner, by_comparator in results.items() for k, values in by_comparator.items()]
    largest, corner, k = worst(entries, key=lambda entry: -entry[0])
    return Finding("offset sigma", largest <= SIGMA_MAX,
                   f"largest {1e3 * largest:.2f} mV at comparator {k}, {corner}, latch referred through "
                   f"{20 * math.log10(gain_floor):.1f} dB (limit {1e3 * SIGMA_MAX:.1f} mV)")


def judge(results, corners, kit, units, counts, power_max):
    return [
        check_saturation(results),
        check_gain(results),
        check_settling(results),
        check_common_mode(results),
        check_full_scale(results),
        check_vcmo(results),
        check_systematic(results),
        check_static(results),
        check_power(results, corners, kit, units, counts, power_max),
        check_offset(results, units, counts),
    ]


def power_limit(path=tables.LIMITS):
    import tomllib
    data = tomllib.loads(Path(path).read_text())
    for row in data.get("spec", []):
        if row.get("name") == "power":
            return row["max"] * 1e-3
    raise SizingError(f"no power row in {path}")


# ── command ───────────────────────────────────────────────────

def main(argv=None):
    parser = argparse.ArgumentParser(description="size the comparator and check it at every corner")
    parser.add_argument("--write", action="store_true", help="write the device map of this sizing")
    parser.add_argument("--listed-miss", action="append", default=[], metavar="CHECK",
                        help="a check that is known to fail and listed in signoff/pending")
    parser.add_argument("--folder", default=RUNS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    kit = get_kit(KIT)
    try:
        units, counts = choose(kit)
        if not args.write:
            committed = maps.read(KIT)
            if committed != (units, counts):
                raise SizingError(f"the committed map {maps.path(KIT)} differs from the sizing; run make sizing-write")
        corners = tables.read_corners()
        with ThreadPoolExecutor(max_workers=max(1, min(len(corners), args.jobs))) as pool:
            jobs = {corner.name: pool.submit(run_corner, corner, units, counts, kit, args.folder) for corner in corners}
            results = {name: job.result() for name, job in jobs.items()}
        findings = judge(results, corners, kit, units, counts, power_limit())
    except (SizingError, GeneratorError, tables.TableError) as error:
        print(f"sizing: ERROR {error}")
        return 2
    names = {finding.check for finding in findings}
    unknown = [name for name in args.listed_miss if name not in names]
    if unknown:
        print(f"sizing: ERROR no check named {unknown[0]!r}")
        return 2
    for finding in findings:
        print(f"{'PASS' if finding.passed else 'FAIL'}  {finding.check:20s} {finding.text}")
    failed = [finding.check for finding in findings if not finding.passed]
    unexpected = [name for name in failed if name not in args.listed_miss]
    mended = [name for name in args.listed_miss if name not in failed]
    for name in failed:
        if name in args.listed_miss:
            print(f"sizing: {name} fails and is listed as a miss in signoff/pending")
    for name in mended:
        print(f"sizing: {name} passes but is still listed as a miss; take it off the list")
    if args.write:
        maps.write(KIT, units, counts, f"written by {COMMAND}")
        print(f"sizing: map written to {maps.path(KIT)}")
    print(f"sizing: {'PASS' if not failed else 'FAIL'}")
    return 1 if unexpected or mended else 0


if __name__ == "__main__":
    sys.exit(main())
