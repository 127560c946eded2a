# ──────────────────────────────────────────────────────────────
# circuit.py   generic netlist by device role
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass, field

from lisfa.errors import GeneratorError


@dataclass(frozen=True)
class Device:
    name:  str
    role:  str
    nodes: tuple     # d g s b for a MOS, r0 r1 b for a resistor
    count: int = 1   # units in parallel

    d = property(lambda self: self.nodes[0])
    g = property(lambda self: self.nodes[1])
    s = property(lambda self: self.nodes[2])
    b = property(lambda self: self.nodes[3])


@dataclass(frozen=True)
class Instance:
    name:  str
    of:    object    # child Circuit
    nodes: tuple     # in the order of the child's ports


@dataclass
class Circuit:
    name:      str
    ports:     list
    devices:   list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def check_name(self, name):
        if any(item.name == name for item in self.devices + self.instances):
            raise GeneratorError(f"device name {name} used twice in {self.name}")

    def add(self, name, role, *nodes, count=1):
        self.check_name(name)
        if not isinstance(count, int) or count < 1:
            raise GeneratorError(f"unit count {count!r} of {name} must be a whole number from 1")
        self.devices.append(Device(name, role, tuple(nodes), count))

    def instance(self, name, child, *nodes):
        self.check_name(name)
        if not isinstance(child, Circuit):
            raise GeneratorError(f"instance {name} in {self.name} names {child!r}, not a circuit")
        if len(nodes) != len(child.ports):
            raise GeneratorError(f"instance {name} of {child.name} in {self.name} has {len(nodes)} nodes; "
                                 f"{child.name} has {len(child.ports)} ports ({' '.join(child.ports)})")
        self.instances.append(Instance(name, child, tuple(nodes)))


def hierarchy(circuit):
    """Every circuit below and including this one, once each, children
    before their parents and the top last."""
    order, seen = [], {}

    def visit(node, path):
        if node.name in path:
            raise GeneratorError(f"{node.name} contains itself through {' > '.join(path)}")
        if node.name in seen:
            if seen[node.name] is not node and seen[node.name] != node:
                raise GeneratorError(f"two different subcircuits are named {node.name}")
            return
        for instance in node.instances:
            visit(instance.of, path + [node.name])
        seen[node.name] = node
        order.append(node)

    visit(circuit, [])
    return order


def resolve(circuit, device_map, kit):
    """Kit device and unit geometry of every device, by role."""
    rows = []
    for device in circuit.devices:
        if device.role not in device_map:
            raise GeneratorError(f"role {device.role!r} of {device.name} is not in the {kit.NAME} device map")
        unit = device_map[device.role]
        kit.check_unit(unit)
        if kit.is_resistor(unit) and device.count != 1:
            raise GeneratorError(f"{device.name}: resistor units go in series, one device each")
        if len(device.nodes) != kit.terminals(unit):
            raise GeneratorError(f"{device.name} has {len(device.nodes)} nodes; a {unit.kind} has "
                                 f"{kit.terminals(unit)}")
        rows.append((device, unit))
    return rows
