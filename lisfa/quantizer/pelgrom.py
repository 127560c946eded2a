# ──────────────────────────────────────────────────────────────
# pelgrom.py   threshold mismatch of a unit from the kit models
# ──────────────────────────────────────────────────────────────

import math
import re

from lisfa.errors import GeneratorError
from lisfa.kits import sky130

DEVICE = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}


def folder():
    return sky130.model_library().parent / "continuous"


def read(name):
    path = folder() / name
    if not path.is_file():
        raise GeneratorError(f"kit model file {path} not found")
    return path.read_text()


def coefficient(model):
    """The kit's mismatch coefficient of vth0, V um."""
    match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([0-9.eE+-]+)", read("models_global.spice"))
    if not match:
        raise GeneratorError(f"no mismatch coefficient for {model} in the kit")
    return float(match.group(1))


def expressions(model):
    """The swx_vth and delvto expressions of the model's subcircuit."""
    text = read("models_fet.spice")
    block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S)
    if not block:
        raise GeneratorError(f"no subcircuit {model} in the kit models")
    found = {}
    for name in ("swx_vth", "delvto"):
        match = re.search(rf"^\+\s*{name}\s*=\s*\{{(.*)\}}\s*$", block.group(0), re.M)
        if match:
            found[name] = match.group(1)
    if "delvto" not in found:
        raise GeneratorError(f"no delvto in the subcircuit {model}")
    return found


def evaluate(expression, values):
    text = re.sub(r"AGAUSS\(0,\s*1\.0,\s*1\)", "gauss", expression)
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"sqrt", "gauss"}
    scope = {"sqrt": math.sqrt}
    for name in names:
        if name in values:
            scope[name] = values[name]
        elif name.startswith("sw_"):
            scope[name] = 0.0
        else:
            raise GeneratorError(f"unknown name {name} in a kit mismatch expression")
    scope["gauss"] = values["gauss"]
    return eval(text, {"__builtins__": {}}, scope)


def sigma_vth(unit, count=1):
    """Standard deviation of the threshold of one device, V, as the
    kit model draws it for count units of this geometry in parallel."""
    if unit.kind not in DEVICE:
        raise GeneratorError(f"no threshold mismatch for a {unit.kind}")
    model = DEVICE[unit.kind]
    found = expressions(model)
    values = {"w": unit.w, "l": unit.l, "mult": count, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
              f"sw_mm_vth0_{model}": coefficient(model)}

    def delvto(gauss):
        values["gauss"] = gauss
        if "swx_vth" in found:
            values["swx_vth"] = evaluate(found["swx_vth"], values)
        return evaluate(found["delvto"], values)

    return abs(delvto(1.0) - delvto(0.0))
