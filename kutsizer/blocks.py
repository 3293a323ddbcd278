import json

from kutsizer.circuit import Cell, Device, Instance, Port
from kutsizer.kit import KitError, build_dir

CSA_PORTS = [
    ("in", "inout"), ("out", "output"), ("vbp", "input"), ("vcp", "input"), ("vcn", "input"),
    ("rst", "input"), ("rstb", "input"), ("avdd", "inout"), ("avss", "inout"),
]

# device, kind, terminals
CSA_DEVICES = [
    ("MIN", "nmos", {"d": "n1", "g": "in", "s": "avss", "b": "avss"}),
    ("MCN", "nmos", {"d": "out", "g": "vcn", "s": "n1", "b": "avss"}),
    ("MCP", "pmos", {"d": "out", "g": "vcp", "s": "n2", "b": "avdd"}),
    ("MSC", "pmos", {"d": "n2", "g": "vbp", "s": "avdd", "b": "avdd"}),
    ("MSB", "pmos", {"d": "n1", "g": "vbp", "s": "avdd", "b": "avdd"}),
    ("MRS", "nmos", {"d": "out", "g": "rst", "s": "in", "b": "avss"}),
    ("MDU", "nmos", {"d": "in", "g": "rstb", "s": "in", "b": "avss"}),
    ("RF", "res", {"p": "out", "m": "in", "b": "avss"}),
    ("CF", "mim", {"top": "in", "bottom": "out"}),
]

# csa port -> channel net, where the two differ
CHANNEL_NETS = {"out": "csa_out"}


def csa_cell(sizes):
    try:
        table = sizes["csa"]["devices"]
    except (KeyError, TypeError):
        raise KitError("the sizes hold no csa devices") from None
    devices = []
    for name, kind, pins in CSA_DEVICES:
        if name not in table:
            raise KitError(f"the sizes give no {name} for the csa")
        size = table[name]
        if size["kind"] != kind:
            raise ValueError(f"sizes give {name} as {size['kind']}, the csa needs {kind}")
        devices.append(Device(name=name, kind=kind, pins=dict(pins), w=float(size["w"]),
                              l=float(size["l"]), nf=int(size.get("nf", 1))))
    return Cell(name="csa", ports=[Port(name, direction) for name, direction in CSA_PORTS], devices=devices)


def channel_cell(csa):
    """the top cell; it grows a port for every block input that no other block drives yet"""
    pins = {name: CHANNEL_NETS.get(name, name) for name in csa.port_names()}
    ports = [Port(pins[port.name], port.direction) for port in csa.ports]
    return Cell(name="channel", ports=ports, devices=[Instance("xcsa", csa, pins)])


def read_sizes(kit):
    file = build_dir(kit) / "sizes.json"
    if not file.is_file():
        raise KitError(f"{file} is missing: run kutsizer size --kit {kit.name} first")
    try:
        return json.loads(file.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{file} is not valid JSON: {error}") from None
