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


@dataclass
class Circuit:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)

    def add(self, name, role, *nodes, count=1):
        if any(device.name == name for device in self.devices):
            raise GeneratorError(f"device name {name} used twice in {self.name}")
        if not isinstance(count, int) or count < 1:
            raise GeneratorError(f"unit count {count!r} of {name} must be a whole number from 1")
        self.devices.append(Device(name, role, tuple(nodes), count))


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
