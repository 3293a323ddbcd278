import klayout.db as db

from kutsizer import blocks
from kutsizer.kit import build_dir
from kutsizer.layout.place import build_row, channel_bottom, label_tracks, route_channel
from kutsizer.layout.primitives import Canvas

# the input device and its cascode sit in a p+ ring inside an n-well ring
CSA_GROUPS = [
    {"name": "input", "devices": ["MIN", "MCN"],
     "rings": [{"kind": "p", "net": "avss"}, {"kind": "n", "net": "avdd"}]},
    {"name": "switch", "devices": ["MRS", "MDU"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "feedback", "devices": ["RF", "CF"], "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
    {"name": "load", "devices": ["MCP", "MSC", "MSB"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
]


def draw_csa(canvas, cell, sizes):
    top = canvas.layout.create_cell(cell.name)
    segments = {"RF": int(sizes["csa"]["devices"]["RF"].get("segments", 2))}
    pins = build_row(canvas, top, cell, CSA_GROUPS, segments=segments)
    bottom = channel_bottom(canvas, pins)
    order = [port.name for port in cell.ports] + sorted(set(cell.nets()) - set(cell.port_names()))
    tracks = route_channel(canvas, top, pins, bottom, order=order)
    label_tracks(canvas, top, tracks, {name: name for name in cell.port_names()})
    return top, tracks


def draw_channel(canvas, csa, tracks, channel):
    top = canvas.layout.create_cell(channel.name)
    (instance,) = channel.devices
    top.insert(db.CellInstArray(csa.cell_index(), db.Trans()))
    label_tracks(canvas, top, tracks, instance.pins)
    return top


def run(kit):
    sizes = blocks.read_sizes(kit)
    canvas = Canvas(kit)
    circuit = blocks.csa_cell(sizes)
    csa, tracks = draw_csa(canvas, circuit, sizes)
    channel = draw_channel(canvas, csa, tracks, blocks.channel_cell(circuit))
    folder = build_dir(kit, "gds")
    for cell in (csa, channel):
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        canvas.layout.write(str(folder / f"{cell.name}.gds"), options)
    print(f"layout: wrote {folder}/csa.gds and channel.gds")
