# ──────────────────────────────────────────────────────────────
# kits   kit lookup by name
# ──────────────────────────────────────────────────────────────

import importlib

from lisfa.errors import GeneratorError

KITS = ("sky130",)


def get_kit(name):
    if name not in KITS:
        raise GeneratorError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    return importlib.import_module(f"lisfa.kits.{name}")
