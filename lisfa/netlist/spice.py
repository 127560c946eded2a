# ──────────────────────────────────────────────────────────────
# spice.py   plain SPICE writer and reader
# ──────────────────────────────────────────────────────────────

import re

from lisfa.errors import GeneratorError
from lisfa.netlist.circuit import hierarchy, resolve


def number(value):
    return f"{value:.6g}"


def subcircuit(circuit, device_map, kit):
    """One subcircuit, one line per unit device or instance."""
    lines = [f".SUBCKT {circuit.name}", "+ " + " ".join(circuit.ports), ""]
    for device, unit in resolve(circuit, device_map, kit):
        if kit.is_resistor(unit):
            sizes = f"l={number(unit.l)}"
        else:
            geometry = " ".join(f"{key}={value}" for key, value in kit.diffusion(unit).items())
            sizes = f"w={number(unit.w)} l={number(unit.l)} nf=1 {geometry}"
        count = device.count
        lines.append(f"x{device.name} {' '.join(device.nodes)} {kit.spice_model(unit)} {sizes} "
                     f"mult={count} m={count}")
    for instance in circuit.instances:
        lines.append(f"x{instance.name} {' '.join(instance.nodes)} {instance.of.name}")
    lines += ["", ".ENDS", ""]
    return "\n".join(lines)


def write(circuit, device_map, kit):
    """Netlist text without hdl21: every subcircuit once, children
    before their parents, the top last."""
    return "\n".join(subcircuit(each, device_map, kit) for each in hierarchy(circuit))


# ── reader ────────────────────────────────────────────────────

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GeneratorError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a netlist as {name: {'ports': [...], 'devices':
    {instance: (model, nodes, params)}}}. Raises on a line it can't read."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise GeneratorError(f"unreadable subcircuit line: {line!r}")
            current = {"ports": words[2:], "devices": {}}
            circuits[words[1]] = current
        elif head == ".ends":
            if current is None:
                raise GeneratorError(".ENDS without .SUBCKT")
            current = None
        elif head.startswith("x") and current is not None:
            first = re.search(r"\s\w+\s*=", line)
            positional = (line[:first.start()] if first else line).split()
            params = {}
            for key, quoted, bare in re.findall(r"(\w+)\s*=\s*(?:'([^']*)'|(\S+))", line[first.start():] if first else ""):
                params[key.lower()] = quoted if quoted else bare
            if len(positional) < 3:
                raise GeneratorError(f"unreadable instance line: {line!r}")
            name, nodes, model = positional[0], positional[1:-1], positional[-1]
            current["devices"][name.lower()] = (model, nodes, params)
        else:
            raise GeneratorError(f"unreadable netlist line: {line!r}")
    if current is not None:
        raise GeneratorError("subcircuit without .ENDS")
    return circuits
