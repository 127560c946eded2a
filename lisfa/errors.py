# ──────────────────────────────────────────────────────────────
# errors.py   exceptions raised by the generators
# ──────────────────────────────────────────────────────────────


class GeneratorError(ValueError):
    """A parameter or rule stops a generator; nothing is written."""
