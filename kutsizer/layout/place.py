import klayout.db as db

from kutsizer.layout.primitives import PAD, mim_cap, mos, poly_resistor, ring, tap

GROUP_SPACE = 1.5
DEVICE_SPACE = 1.0
RING_MARGIN = 0.5
DOUBLE_RING_MARGIN = 0.8
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
STUB_PITCH = PAD + 0.14


class RoutingError(Exception):
    pass


def device_part(canvas, device, segments=2):
    if device.kind in ("nmos", "pmos"):
        return mos(canvas, device.kind, device.w, device.l, device.nf)
    if device.kind == "res":
        return poly_resistor(canvas, device.l, segments=segments)
    if device.kind == "mim":
        return mim_cap(canvas, device.w, device.l)
    raise ValueError(f"no layout primitive for {device.kind}")


def place(canvas, top, part, x, y):
    """places part with its box's lower left corner at x, y; returns the offset"""
    dx = x - part.box[0]
    dy = y - part.box[1]
    top.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(canvas.dbu(dx), canvas.dbu(dy))))
    return dx, dy


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def build_row(canvas, top, cell, groups, segments=None):
    """places groups of devices in one row, with their rings; returns pins as (net, x, y)"""
    segments = segments or {}
    pins = []
    cursor = 0.0
    for group in groups:
        parts = []
        for spec in group.get("taps", []):
            parts.append(({"b": spec["net"]}, tap(canvas, spec["kind"], spec.get("length", 3.0))))
        for name in group["devices"]:
            device = cell.device(name)
            parts.append((device.pins, device_part(canvas, device, segments.get(name, 2))))
        rings = group.get("rings", [])
        inside = cursor + sum(RING_MARGIN + 0.41 + (DOUBLE_RING_MARGIN if index else 0) + 0.25
                             for index, _ in enumerate(rings))
        x = inside
        placed = []
        for nets, part in parts:
            dx, dy = place(canvas, top, part, x, 0.0)
            box = (part.box[0] + dx, part.box[1] + dy, part.box[2] + dx, part.box[3] + dy)
            placed.append(box)
            for pin in part.pins:
                pins.append((nets[pin.terminal], pin.x + dx, pin.y + dy))
            x = box[2] + DEVICE_SPACE
        outer = union(placed)
        for index, spec in enumerate(rings):
            kind, net = spec["kind"], spec["net"]
            inner = grow(outer, DOUBLE_RING_MARGIN if index else RING_MARGIN)
            guard = ring(canvas, kind, inner, name=f"ring_{group['name']}", filled=spec.get("filled", False))
            top.insert(db.CellInstArray(guard.cell.cell_index(), db.Trans()))
            for pin in guard.pins:
                pins.append((net, pin.x, pin.y))
            outer = guard.box
        cursor = outer[2] + GROUP_SPACE
    return pins


def route_channel(canvas, cell, pins, bottom, order=None):
    """one met3 track per net above the row, met2 stubs up from every pin"""
    ordered = sorted(pins, key=lambda item: item[1])
    for (net_a, x_a, _), (net_b, x_b, _) in zip(ordered, ordered[1:]):
        if net_a != net_b and x_b - x_a < STUB_PITCH - 1e-6:
            raise RoutingError(f"stubs of {net_a} and {net_b} collide at x={x_a:.3f} and {x_b:.3f}")
    # left-edge packing: nets whose spans do not overlap share a track
    nets = order or sorted({net for net, _, _ in pins})
    spans = {}
    for net in nets:
        xs = [x for name, x, _ in pins if name == net]
        if not xs:
            raise RoutingError(f"net {net} has no pin in the row")
        x1 = min(xs) - PAD / 2
        spans[net] = (x1, max(max(xs) + PAD / 2, x1 + 2.0))
    ends = []
    tracks = {}
    for net in sorted(nets, key=lambda name: (spans[name][0], nets.index(name))):
        x1, x2 = spans[net]
        for index, end in enumerate(ends):
            if end + canvas.r("met3_space") + 0.2 <= x1:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = x2
        y = bottom + index * TRACK_PITCH
        canvas.rect(cell, "met3", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        tracks[net] = (x1, y, x2)
    for net, x, y in pins:
        track_y = tracks[net][1]
        canvas.rect(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, track_y + PAD / 2)
        canvas.square(cell, "via2", x, track_y, canvas.r("via2_size"))
    return tracks


def label_tracks(canvas, cell, tracks, names):
    """labels the tracks of the nets in names (track net -> label text) on met3"""
    for net, text in names.items():
        if net not in tracks:
            raise RoutingError(f"no track for port {net}")
        x1, y, _ = tracks[net]
        canvas.label(cell, "met3_label", text, x1 + PAD / 2, y)
        canvas.rect(cell, "met3_pin", x1, y - TRACK_WIDTH / 2, x1 + PAD, y + TRACK_WIDTH / 2)
