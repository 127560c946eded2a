# ──────────────────────────────────────────────────────────────
# circuit.py   generic netlist by device role
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass, field

from lisfa.errors import GeneratorError


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    d:    str
    g:    str
    s:    str
    b:    str


@dataclass
class Circuit:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)

    def add(self, name, role, d, g, s, b):
        if any(device.name == name for device in self.devices):
            raise GeneratorError(f"device name {name} used twice in {self.name}")
        self.devices.append(Device(name, role, d, g, s, b))


def resolve(circuit, device_map, kit):
    """Kit device and unit geometry of every device, by role."""
    rows = []
    for device in circuit.devices:
        if device.role not in device_map:
            raise GeneratorError(f"role {device.role!r} of {device.name} is not in the {kit.NAME} device map")
        unit = device_map[device.role]
        kit.check_unit(unit)
        rows.append((device, unit))
    return rows
