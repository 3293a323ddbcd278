import klayout.db as db

from kutsizer.circuit import Block, Cell, Instance, Port
from kutsizer.layout.place import STUB, Spacing, RoutingError, block_exits, label_tracks, route_channel

# block port -> channel net, where the two differ; every other port joins the channel net of its own name
CHANNEL_NETS = {
    "csa": {"out": "csa_out"},
    "shaper": {"in": "csa_out", "out": "shaper_out"},
}

# the channel's ports in the architecture, including those of blocks still to come
CHANNEL_PORTS = ("in", "vref", "vth", "ibias", "tick", "clr", "hit", *(f"q{bit}" for bit in range(8)),
                 "avdd", "avss", "dvdd", "dvss")


def channel_cell(cells, nets=CHANNEL_NETS, listed=CHANNEL_PORTS):
    """the top cell with one instance of every block cell

    A net that one block drives and another reads stays inside the channel unless the architecture
    lists it as a port. Every other net is a port, so that an input no block drives yet and an output
    no block reads yet stay reachable.
    """
    instances = []
    members = {}
    for cell in cells:
        renames = nets.get(cell.name, {})
        unknown = sorted(set(renames) - set(cell.port_names()))
        if unknown:
            raise ValueError(f"the channel net map names {cell.name}.{unknown[0]}, which is no port of {cell.name}")
        pins = {port.name: renames.get(port.name, port.name) for port in cell.ports}
        for port in cell.ports:
            members.setdefault(pins[port.name], []).append((f"{cell.name}.{port.name}", port.direction))
        instances.append(Instance(f"x{cell.name}", cell, pins))

    ports = []
    for net, joined in members.items():
        drivers = [name for name, way in joined if way in ("out", "output")]
        if len(drivers) > 1:
            raise ValueError(f"channel net {net} is driven by {' and '.join(drivers)}")
        readers = [name for name, way in joined if way not in ("out", "output")]
        if drivers and readers and net not in listed:
            continue
        if drivers:
            way = "output"
        elif all(way in ("in", "input") for _, way in joined):
            way = "input"
        else:
            way = "inout"
        ports.append(Port(net, way))
    return Cell(name="channel", ports=ports, devices=instances)


def registry_cell(sizes):
    # the registry imports this module, so it is read only when the cell is built
    from kutsizer.blocks import REGISTRY
    return channel_cell([block.cell(sizes) for name, block in REGISTRY.items() if name != "channel"])


def draw_channel(canvas, channel, sizes, drawn):
    """the block cells side by side with their bottoms aligned, and the channel's tracks above the tallest"""
    top = canvas.layout.create_cell(channel.name)
    spacing = Spacing(canvas)
    gap = max([spacing.group, spacing.track_space] + [canvas.rule(f"{metal}_space") for metal in canvas.metals])

    # blocks in a row, each port at its exit
    pins = []
    heights = []
    x = 0.0
    for instance in channel.devices:
        block, _ = drawn[instance.cell_name]
        left, bottom, right, height = canvas.bbox(block)
        dx, dy = x - left, -bottom
        top.insert(db.CellInstArray(block.cell_index(), db.Trans(canvas.dbu(dx), canvas.dbu(dy))))
        for port, (px, py) in block_exits(canvas, block, instance.cell.port_names()).items():
            pins.append((instance.pins[port], px + dx, py + dy))
        heights.append(height + dy)
        x = canvas.snap_up(right + dx + gap)

    # a net inside the channel joins at least two exits
    ports = channel.port_names()
    internal = [net for net in channel.nets() if net not in ports]
    for net in internal:
        count = sum(1 for name, _, _ in pins if name == net)
        if count < 2:
            raise RoutingError(f"channel net {net} has {'one pin only' if count else 'no pin'}")

    # tracks clear of every block below on the track and stub metals
    clearance = max(spacing.track_space, canvas.rule(f"{STUB}_space"))
    bottom = canvas.snap_up(max(heights) + clearance + spacing.track_width / 2)
    tracks = route_channel(canvas, top, pins, bottom, order=ports + internal)
    label_tracks(canvas, top, tracks, {net: net for net in ports})
    label_tracks(canvas, top, tracks, {net: net for net in internal}, pin=False)
    return top, tracks


BLOCK = Block(name="channel", cell=registry_cell, draw=draw_channel)
