# ──────────────────────────────────────────────────────────────
# geometry.py   boxes, contact arrays, straps and port labels
# ──────────────────────────────────────────────────────────────

import klayout.db as kdb

GRID = 5     # manufacturing grid, nm


def nm(um):
    """Micrometres to integer nanometres."""
    return int(round(um * 1000))


def snap(value):
    """Round down to the manufacturing grid, nm."""
    return (value // GRID) * GRID


def rect(xc, yc, width, height):
    return kdb.Box(xc - width // 2, yc - height // 2, xc + width // 2, yc + height // 2)


def centres(low, high, size, pitch, enclosure):
    """Centres of the most cuts of one size that fit between low and
    high at the given pitch, each enclosed by at least enclosure."""
    room = high - low - 2 * enclosure
    if room < size:
        return []
    count = (room - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = snap(low + (high - low - span) // 2) + size // 2
    return [first + i * pitch for i in range(count)]


class Painter:
    """Puts shapes on named layers of one cell."""

    def __init__(self, cell, layers):
        self.cell = cell
        self.layout = cell.layout()
        self.layers = layers

    def index(self, key):
        return self.layout.layer(*self.layers[key])

    def box(self, key, box):
        self.cell.shapes(self.index(key)).insert(box)

    def label(self, metal, box, text):
        """Pin shape and text for a port, on the metal of the wire."""
        self.box(f"{metal}_pin", box)
        self.text(metal, box, text)

    def text(self, metal, box, text):
        """Net name on a wire that is no port."""
        self.cell.shapes(self.index(f"{metal}_txt")).insert(kdb.Text(text, kdb.Trans(box.center())))
