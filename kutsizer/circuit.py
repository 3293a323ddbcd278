from dataclasses import dataclass, field

from kutsizer.kit import KitError

# terminal order by kind
TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "pmos_lvt": ("d", "g", "s", "b"),
    "res": ("p", "m", "b"),
    "mim": ("top", "bottom"),
}

# channel type by transistor kind
POLARITY = {"nmos": "nmos", "pmos": "pmos", "pmos_lvt": "pmos"}


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise ValueError(f"device {self.name}: unknown kind {self.kind}")
        missing = set(TERMINALS[self.kind]) - set(self.pins)
        if missing:
            raise ValueError(f"device {self.name}: pins {sorted(missing)} are not connected")
        if self.kind in POLARITY and (self.nf < 1 or self.w <= 0 or self.l <= 0):
            raise ValueError(f"device {self.name}: bad size w={self.w} l={self.l} nf={self.nf}")

    @property
    def total_width(self):
        return self.w * self.nf


@dataclass
class Port:
    name: str
    direction: str = "inout"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def port_names(self):
        return [port.name for port in self.ports]

    def nets(self):
        names = set()
        for device in self.devices:
            names.update(device.pins.values())
        return sorted(names)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclass
class Instance:
    name: str
    cell: object
    pins: dict

    @property
    def cell_name(self):
        return getattr(self.cell, "name", self.cell)


@dataclass(frozen=True)
class Block:
    """a block of the channel and its builders

    cell(sizes) builds the Cell, draw(canvas, cell, sizes, drawn) the layout cell and its tracks,
    size(kit, design, sized) the entry in sizes.json from the blocks sized before it, and
    report(kit, entry) the part of sizing.md.
    """
    name: str
    cell: object
    draw: object
    ports: tuple = ()
    devices: tuple = ()
    groups: tuple = ()
    size: object = None
    report: object = None

    def __post_init__(self):
        if (self.size is None) != (self.report is None):
            raise ValueError(f"block {self.name}: a sizing step and its report come together")


def sized_cell(name, ports, members, sizes):
    """the Cell of a block from its port and device lists and its entry in sizes.json"""
    try:
        table = sizes[name]["devices"]
    except (KeyError, TypeError):
        raise KitError(f"the sizes hold no {name} devices") from None
    devices = []
    for device, kind, pins in members:
        if device not in table:
            raise KitError(f"the sizes give no {device} for the {name}")
        size = table[device]
        if POLARITY.get(size["kind"], size["kind"]) != kind:
            raise ValueError(f"sizes give {device} as {size['kind']}, the {name} needs {kind}")
        devices.append(Device(name=device, kind=size["kind"], pins=dict(pins), w=float(size["w"]),
                              l=float(size["l"]), nf=int(size.get("nf", 1))))
    return Cell(name=name, ports=[Port(port, direction) for port, direction in ports], devices=devices)
