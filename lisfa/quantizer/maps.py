# ──────────────────────────────────────────────────────────────
# maps.py   comparator device maps and unit counts by kit
# ──────────────────────────────────────────────────────────────

import json
from pathlib import Path

from lisfa.errors import GeneratorError
from lisfa.kits import get_kit

FOLDER = Path(__file__).parent / "maps"


def path(kit_name):
    return FOLDER / f"{kit_name}.json"


def read(kit_name, source=None):
    """Units by role and unit counts by device, as the sizing code
    wrote them."""
    kit = get_kit(kit_name)
    source = Path(source) if source else path(kit_name)
    if not source.is_file():
        raise GeneratorError(f"no device map {source}; run make sizing")
    try:
        data = json.loads(source.read_text())
        units = {role: kit.Unit(entry["kind"], entry["w"], entry["l"]) for role, entry in data["units"].items()}
        counts = data["counts"]
    except (ValueError, KeyError, TypeError) as error:
        raise GeneratorError(f"device map {source} is garbled: {error}")
    for unit in units.values():
        kit.check_unit(unit)
    return units, counts


def write(kit_name, units, counts, note):
    data = {
        "generated": note,
        "units": {role: {"kind": unit.kind, "w": unit.w, "l": unit.l} for role, unit in sorted(units.items())},
        "counts": dict(sorted(counts.items())),
    }
    FOLDER.mkdir(exist_ok=True)
    path(kit_name).write_text(json.dumps(data, indent=1) + "\n")
