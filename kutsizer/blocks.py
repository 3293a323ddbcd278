from kutsizer.circuit import Cell, Device, Port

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

# ports of the top cell, and what each csa port is tied to there
CHANNEL_PORTS = [
    ("in", "inout"), ("csa_out", "output"), ("vbp", "input"), ("vcp", "input"), ("vcn", "input"),
    ("rst", "input"), ("rstb", "input"), ("avdd", "inout"), ("avss", "inout"),
]
CHANNEL_CSA = {"in": "in", "out": "csa_out", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn",
               "rst": "rst", "rstb": "rstb", "avdd": "avdd", "avss": "avss"}


def csa_cell(sizes):
    table = sizes["csa"]["devices"]
    devices = []
    for name, kind, pins in CSA_DEVICES:
        size = table[name]
        if size["kind"] != kind:
            raise ValueError(f"sizes give {name} as {size['kind']}, the csa needs {kind}")
        devices.append(Device(name=name, kind=kind, pins=dict(pins), w=float(size["w"]),
                              l=float(size["l"]), nf=int(size.get("nf", 1))))
    return Cell(name="csa", ports=[Port(name, direction) for name, direction in CSA_PORTS], devices=devices)
