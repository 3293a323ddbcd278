import klayout.db as db

from kutsizer.circuit import POLARITY
from kutsizer.layout.primitives import mim_cap, mos, poly_resistor, ring, tap

# pins land on the stub metal, and each net runs on a track one metal higher
STUB = "route2"
TRACK = "route3"


class RoutingError(Exception):
    pass


class Spacing:
    """distances of the placement and the channel, all from the kit's rules"""

    def __init__(self, canvas):
        rule = canvas.rule
        edge_spaces = [rule("active_space"), rule("implant_space"), rule("poly_space"), rule("local_space"),
                       rule("route1_space"), rule("route2_space")]
        self.device = canvas.snap_up(max(edge_spaces))
        self.ring = canvas.snap_up(rule("implant_enclosure") + max(edge_spaces + [rule("implant_gate_space")]))
        self.double_ring = max(self.ring, canvas.snap_up(canvas.tap_well_margin() + rule("well_ptap_space")))
        self.group = max(self.ring, self.device, canvas.snap_up(rule("well_space")))
        self.resistor = max(self.device, canvas.snap_up(rule("res_cover_space")))
        # a mim's plate keeps the bottom plate space from its neighbour's plate and the plate's
        # enclosure beyond it, which the cap-to-metal rules of both kits ask for
        self.mim = max(self.device, canvas.snap_up(rule("mim_bottom_space") + rule("mim_bottom_enclosure")))
        self.track_width = max(canvas.pad, canvas.pad_side(TRACK, area=False))
        self.track_space = rule(f"{TRACK}_space")

        # tracks sit a track width apart beyond the space rule, which keeps the coupling
        # between neighbours (in and out above all) small against the feedback capacitor
        self.track_pitch = canvas.snap_up(2 * self.track_width + self.track_space)
        self.track_length = canvas.snap_up(max(2 * canvas.pad, rule(f"{TRACK}_area") / self.track_width))
        self.channel = canvas.snap_up(max(canvas.pad_side(TRACK), canvas.pad) / 2 + self.track_space + self.track_width / 2)


def device_part(canvas, device, segments=2):
    if device.kind in POLARITY:
        return mos(canvas, device.kind, device.w, device.l, device.nf)
    if device.kind == "res":
        return poly_resistor(canvas, device.l, segments=segments)
    if device.kind == "mim":
        return mim_cap(canvas, device.w, device.l)
    raise ValueError(f"no layout primitive for {device.kind}")


def place(canvas, top, part, x, y):
    """place part with its lower left corner at x, y and return the offset"""
    dx = x - part.box[0]
    dy = y - part.box[1]
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(canvas.dbu(dx), canvas.dbu(dy))))
    return dx, dy


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def build_row(canvas, top, cell, groups, segments=None):
    """place groups of devices in one row with their rings, and return the pins as (net, x, y)"""
    segments = segments or {}
    spacing = Spacing(canvas)
    width = canvas.tap_width()
    pins = []
    cursor = 0.0
    for group in groups:
        parts = []
        for spec in group.get("taps", []):
            parts.append(({"b": spec["net"]}, tap(canvas, spec["kind"], spec["length"]), "tap"))
        for name in group["devices"]:
            device = cell.device(name)
            parts.append((device.pins, device_part(canvas, device, segments.get(name, 2)), device.kind))
        rings = group.get("rings", [])
        inside = cursor
        for index, spec in enumerate(rings):
            inside += (spacing.double_ring if index else spacing.ring) + width + canvas.pad
            if spec["kind"] == "n":
                inside += canvas.tap_well_margin()
        x = inside
        placed = []
        previous = None
        for nets, part, kind in parts:
            # neighbouring resistors keep their covers apart, and neighbouring mims their plates
            if previous == "res" and kind == "res":
                x += spacing.resistor - spacing.device
            if previous == "mim" and kind == "mim":
                x += spacing.mim - spacing.device
            previous = kind
            dx, dy = place(canvas, top, part, x, 0.0)
            box = (part.box[0] + dx, part.box[1] + dy, part.box[2] + dx, part.box[3] + dy)
            placed.append(box)
            for pin in part.pins:
                pins.append((nets[pin.terminal], pin.x + dx, pin.y + dy))
            x = box[2] + spacing.device
        outer = union(placed)
        for index, spec in enumerate(rings):
            kind, net = spec["kind"], spec["net"]
            inner = grow(outer, spacing.double_ring if index else spacing.ring)
            guard = ring(canvas, kind, inner, name=f"ring_{group['name']}", filled=spec.get("filled", False))
            top.insert(db.CellInstArray(guard.cell.cell_index(), db.Trans()))
            for pin in guard.pins:
                pins.append((net, pin.x, pin.y))
            outer = guard.box
        cursor = outer[2] + spacing.group
    return pins


def channel_bottom(canvas, pins):
    """height of the first track: clear of every pad that the pins leave on the track metal"""
    return max(y for _, _, y in pins) + Spacing(canvas).channel


def route_channel(canvas, cell, pins, bottom, order=None, exits=None):
    """one track per net above the row, stubs up from every pin

    A net in exits (net -> x) runs on to its exit column, where a cut drops to a pad on the stub metal.
    """
    spacing = Spacing(canvas)
    pad = canvas.pad
    exits = exits or {}
    if exits and pins:
        right = max(x for _, x, _ in pins)
        for net, x in exits.items():
            if x < right + canvas.pin_pitch - 1e-6:
                raise RoutingError(f"exit of {net} at x={x:.3f} is not a pin pitch right of every pin (x={right:.3f})")
    columns = [("stub", net, x) for net, x, _ in pins] + [("exit", net, x) for net, x in exits.items()]
    columns.sort(key=lambda item: item[2])
    for (kind_a, net_a, x_a), (kind_b, net_b, x_b) in zip(columns, columns[1:]):
        if net_a != net_b and x_b - x_a < canvas.pin_pitch - 1e-6:
            raise RoutingError(f"{kind_a} of {net_a} and {kind_b} of {net_b} collide at x={x_a:.3f} and {x_b:.3f}")

    # left-edge packing: nets whose spans do not overlap share a track, and an exit is part of its span
    nets = order or sorted({net for net, _, _ in pins})
    spans = {}
    for net in nets:
        xs = [x for name, x, _ in pins if name == net]
        if not xs:
            raise RoutingError(f"net {net} has no pin in the row")
        if net in exits:
            xs.append(exits[net])
        x1 = min(xs) - pad / 2
        spans[net] = (x1, max(max(xs) + pad / 2, x1 + spacing.track_length))
    for net in exits:
        if net not in spans:
            raise RoutingError(f"exit of {net}, which has no pin in the row")
    ends = []
    tracks = {}
    for net in sorted(nets, key=lambda name: (spans[name][0], nets.index(name))):
        x1, x2 = spans[net]
        for index, end in enumerate(ends):
            if end + spacing.track_space <= x1 + 1e-9:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = x2
        y = bottom + index * spacing.track_pitch
        half = spacing.track_width / 2
        canvas.rect(cell, TRACK, x1, y - half, x2, y + half)
        tracks[net] = (x1, y, x2)
    cut = canvas.cuts[canvas.metals.index(STUB)]
    for net, x, y in pins:
        track_y = tracks[net][1]
        canvas.rect(cell, STUB, x - pad / 2, y - pad / 2, x + pad / 2, track_y + pad / 2)
        canvas.square(cell, cut, x, track_y, canvas.rule(f"{cut}_size"))
    for net, x in exits.items():
        track_y = tracks[net][1]
        canvas.square(cell, STUB, x, track_y, pad)
        canvas.square(cell, cut, x, track_y, canvas.rule(f"{cut}_size"))
    return tracks


def exit_columns(canvas, pins, ports):
    """port -> x of its exit, a pin pitch apart from the first one a pin pitch right of every pin"""
    right = max(x for _, x, _ in pins)
    return {port: canvas.snap_up(right + index * canvas.pin_pitch) for index, port in enumerate(ports, start=1)}


def route_block(canvas, top, cell, pins):
    """the block's tracks above its row, every port out to its exit at the right and labelled there"""
    ports = cell.port_names()
    exits = exit_columns(canvas, pins, ports)
    order = ports + sorted(set(cell.nets()) - set(ports))
    tracks = route_channel(canvas, top, pins, channel_bottom(canvas, pins), order=order, exits=exits)
    for port, x in exits.items():
        y = tracks[port][1]
        canvas.label(top, f"{STUB}_label", port, x, y)
        canvas.square(top, f"{STUB}_pin", x, y, canvas.pad)
    return tracks


def block_exits(canvas, cell, ports):
    """port -> (x, y) of each exit of a drawn block, read back from its labels on the stub metal"""
    found = {}
    for shape in cell.shapes(canvas.layers[f"{STUB}_label"]).each():
        if shape.is_text():
            point = shape.text.trans.disp
            found.setdefault(shape.text_string, []).append(point)
    metal = db.Region(cell.begin_shapes_rec(canvas.layers[STUB]))
    metal.merge()
    box = cell.bbox()
    half = canvas.dbu(canvas.pad / 2)
    space = canvas.dbu(canvas.rule(f"{STUB}_space"))

    exits = {}
    for port in ports:
        points = found.get(port, [])
        if not points:
            raise RoutingError(f"block {cell.name}: port {port} has no exit")
        if len(points) > 1:
            raise RoutingError(f"block {cell.name}: port {port} has {len(points)} exits")
        (point,) = points
        if not metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))):
            raise RoutingError(f"block {cell.name}: exit of {port} lies on no {STUB} metal")

        # the stub of the level above rises from the exit pad, so nothing else may come within a space of it
        corridor = db.Box(point.x - half - space + 1, point.y + half, point.x + half + space - 1,
                          max(box.top, point.y + half + 1))
        if not (metal & db.Region(corridor)).is_empty():
            raise RoutingError(f"block {cell.name}: exit of {port} is blocked on {STUB} above it")
        exits[port] = (point.x * canvas.layout.dbu, point.y * canvas.layout.dbu)

    ordered = sorted(exits.items(), key=lambda item: item[1][0])
    for (port_a, (x_a, _)), (port_b, (x_b, _)) in zip(ordered, ordered[1:]):
        if x_b - x_a < canvas.pin_pitch - 1e-6:
            raise RoutingError(f"block {cell.name}: exits of {port_a} and {port_b} are {x_b - x_a:.3f} apart, "
                               f"under the pin pitch {canvas.pin_pitch:.3f}")
    return exits


def label_tracks(canvas, cell, tracks, names, pin=True):
    """labels the tracks of the nets in names (track net -> label text), with a pin shape under each if pin"""
    half = Spacing(canvas).track_width / 2
    for net, text in names.items():
        if net not in tracks:
            raise RoutingError(f"no track for port {net}")
        x1, y, _ = tracks[net]
        canvas.label(cell, f"{TRACK}_label", text, x1 + canvas.pad / 2, y)
        if pin:
            canvas.rect(cell, f"{TRACK}_pin", x1, y - half, x1 + canvas.pad, y + half)
