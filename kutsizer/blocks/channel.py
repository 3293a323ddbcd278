import klayout.db as db

from kutsizer.blocks.csa import csa_cell
from kutsizer.circuit import Block, Cell, Instance, Port
from kutsizer.layout.place import label_tracks

# csa port -> channel net, where the two differ
CHANNEL_NETS = {"out": "csa_out"}


def channel_cell(csa):
    """the top cell, with a port for every block input that no other block drives yet"""
    pins = {name: CHANNEL_NETS.get(name, name) for name in csa.port_names()}
    ports = [Port(pins[port.name], port.direction) for port in csa.ports]
    return Cell(name="channel", ports=ports, devices=[Instance("xcsa", csa, pins)])


def draw_channel(canvas, channel, sizes, drawn):
    top = canvas.layout.create_cell(channel.name)
    (instance,) = channel.devices
    csa, tracks = drawn[instance.cell_name]
    top.insert(db.CellInstArray(csa.cell_index(), db.Trans()))
    label_tracks(canvas, top, tracks, instance.pins)
    return top, {}


BLOCK = Block(name="channel", cell=lambda sizes: channel_cell(csa_cell(sizes)), draw=draw_channel)
