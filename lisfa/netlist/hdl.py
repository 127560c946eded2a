# ──────────────────────────────────────────────────────────────
# hdl.py   Hdl21 generator glue and kit compilation
# ──────────────────────────────────────────────────────────────

import io
import re
from decimal import Decimal

import hdl21 as h

from lisfa.errors import GeneratorError
from lisfa.netlist.circuit import hierarchy, resolve

COMPILERS = {"sky130": "sky130_hdl21"}

# A number in quotes, as the hdl21 netlister writes every parameter
QUOTED_NUMBER = re.compile(r"='([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)'")


def size(value):
    """Micrometre number as hdl21 writes it, with no float noise."""
    return h.Prefixed(number=Decimal(f"{value:.6g}"))


def module(circuit, device_map, kit, children=None):
    """Generic hdl21 module of a circuit, still kit-neutral. children
    holds the modules of its subcircuits by name."""
    top = h.Module(name=circuit.name)
    for port in circuit.ports:
        top.add(h.Port(name=port))
    nets = {port: getattr(top, port) for port in circuit.ports}

    def net(name):
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]

    for device, unit in resolve(circuit, device_map, kit):
        if kit.is_resistor(unit):
            # The kit's compile drops the length of a precision resistor,
            # so the kit module is called here with its own parameters.
            call = kit.hdl21_resistor(unit, size(unit.l))
            r0, r1, body = map(net, device.nodes)
            top.add(call(p=r0, n=r1, b=body), name=device.name)
            continue
        kind = h.MosType.NMOS if unit.kind.startswith("nmos") else h.MosType.PMOS
        params = h.MosParams(w=size(unit.w), l=size(unit.l), nf=1, mult=device.count, tp=kind,
                             model=kit.hdl21_model(unit))
        d, g, s, b = map(net, device.nodes)
        top.add(h.Mos(params)(d=d, g=g, s=s, b=b), name=device.name)

    for instance in circuit.instances:
        child = children[instance.of.name]
        connections = dict(zip(instance.of.ports, map(net, instance.nodes)))
        top.add(child(**connections), name=instance.name)
    return top


def multiply(top, kit, units):
    """The kit's MOS models take mult for the mismatch only, so every
    compiled MOS also gets m equal to mult, which sets its current."""
    for name, instance in top.instances.items():
        params = getattr(instance.of, "params", None)
        if params is not None and hasattr(params, "mult") and hasattr(params, "m") and hasattr(params, "nf"):
            instance.of = instance.of.module(kit.hdl21_multiplied(params, units[name]))


def write(circuit, device_map, kit):
    """SPICE text through hdl21 and the kit's hdl21 package."""
    if kit.NAME not in COMPILERS:
        raise GeneratorError(f"no hdl21 compiler for kit {kit.NAME}")
    compiler = __import__(COMPILERS[kit.NAME])
    modules = {}
    for each in hierarchy(circuit):
        modules[each.name] = module(each, device_map, kit, modules)
    top = modules[circuit.name]
    compiler.compile(top)
    for each in hierarchy(circuit):
        multiply(modules[each.name], kit, {device.name: unit for device, unit in resolve(each, device_map, kit)})
    buffer = io.StringIO()
    h.netlist(top, buffer, fmt="spice")

    # ngspice keeps every model bin of a kit device whose W or L is
    # quoted, which made the flash load in 53 s; with bare numbers it
    # loads in 5 s. Expressions such as nrd keep their quotes.
    return QUOTED_NUMBER.sub(r"=\1", buffer.getvalue())
