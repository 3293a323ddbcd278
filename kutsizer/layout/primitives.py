import math
from dataclasses import dataclass, field

import klayout.db as db

from kutsizer.circuit import POLARITY
from kutsizer.kit import KitError

# roles a kit may lack, drawn only where it has them
OPTIONAL_ROLES = {"n_implant", "p_implant", "poly_contact_mark", "res_implant", "res_n_implant",
                  "salicide_block", "extraction_block"}


@dataclass
class Pin:
    terminal: str
    x: float
    y: float


@dataclass
class Part:
    cell: object
    pins: list = field(default_factory=list)
    box: tuple = (0.0, 0.0, 0.0, 0.0)


class Canvas:
    def __init__(self, kit):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {}
        for role, pair in kit.get("layers", {}).items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(value, int) for value in pair)):
                raise KitError(f"kit {kit.name}: layer {role} must be [number, datatype], not {pair!r}")
            self.layers[role] = self.layout.layer(*pair)
        stack = kit.get("stack", {})
        self.metals = list(stack.get("metals", []))
        self.cuts = list(stack.get("cuts", []))
        if len(self.metals) < 4 or len(self.cuts) != len(self.metals) - 1:
            raise KitError(f"kit {kit.name}: the stack needs at least four metals and one cut between each pair")
        for role in self.metals + self.cuts + [stack.get("mim_bottom"), stack.get("mim_top")]:
            if role not in self.layers:
                raise KitError(f"kit {kit.name}: the stack names {role}, which has no layer")
        self.stack = stack
        self.grid = round(self.rule("grid") / self.layout.dbu)
        self.count = 0

        # landing pad of a pin, and the pitch at which two pins stay apart on every metal
        self.pad = max(self.pad_side(metal) for metal in self.metals[1:3])
        self.pin_pitch = self.snap_up(self.pad + max(self.rule(f"{metal}_space") for metal in self.metals[1:3]))

    def rule(self, name):
        value = self.kit.rule(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"kit {self.kit.name}: rule {name} is not a number: {value!r}")
        return float(value)

    def has(self, role):
        return role in self.layers

    def dbu(self, value):
        # round half up, so a shape keeps its width wherever its centre falls
        units = value / self.layout.dbu
        return int(math.floor(units / self.grid + 0.5 + 1e-9)) * self.grid

    def snap_up(self, value):
        step = self.grid * self.layout.dbu
        return math.ceil(value / step - 1e-6) * step

    def new_cell(self, prefix):
        self.count += 1
        return self.layout.create_cell(f"{prefix}_{self.count}")

    def rect(self, cell, role, x1, y1, x2, y2):
        if role not in self.layers:
            if role in OPTIONAL_ROLES:
                return
            raise KitError(f"kit {self.kit.name} has no layer for the role {role}")
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        box = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {role} box at {x1},{y1}")
        cell.shapes(self.layers[role]).insert(box)

    def square(self, cell, role, x, y, size):
        half = size / 2
        self.rect(cell, role, x - half, y - half, x + half, y + half)

    def label(self, cell, role, text, x, y):
        cell.shapes(self.layers[role]).insert(db.Text(text, db.Trans(self.dbu(x), self.dbu(y))))

    @staticmethod
    def centres(size, space, low, high, margin):
        """centres of a row of square cuts, centred between low and high"""
        usable = high - low - 2 * margin
        count = max(1, int(math.floor((usable + space) / (size + space) + 1e-9)))
        span = count * size + (count - 1) * space
        start = (low + high) / 2 - span / 2 + size / 2
        return [start + index * (size + space) for index in range(count)]

    def row(self, cell, role, size, space, x1, x2, y, margin):
        centres = self.centres(size, space, x1, x2, margin)
        for x in centres:
            self.square(cell, role, x, y, size)
        return centres

    def column(self, cell, role, size, space, x, y1, y2, margin):
        centres = self.centres(size, space, y1, y2, margin)
        for y in centres:
            self.square(cell, role, x, y, size)
        return centres

    def pad_side(self, metal, area=True):
        """least square pad on metal that holds the cuts below and above it"""
        index = self.metals.index(metal)
        needs = [self.rule(f"{metal}_width")]
        if area:
            needs.append(math.sqrt(self.rule(f"{metal}_area")))
        if index > 0:
            cut = self.cuts[index - 1]
            needs.append(self.rule(f"{cut}_size") + 2 * self.rule(f"{cut}_top_enclosure"))
        if index < len(self.cuts):
            cut = self.cuts[index]
            needs.append(self.rule(f"{cut}_size") + 2 * self.rule(f"{cut}_enclosure"))
        return self.snap_up(max(needs))

    def via_stack(self, cell, x, y, bottom, top):
        """square pads on every metal from bottom to top, with the cuts between them"""
        if bottom not in self.metals or top not in self.metals or self.metals.index(bottom) >= self.metals.index(top):
            raise ValueError(f"no via stack from {bottom} to {top}")
        low, high = self.metals.index(bottom), self.metals.index(top)
        for index in range(low, high + 1):
            metal = self.metals[index]
            self.square(cell, metal, x, y, max(self.pad, self.pad_side(metal)))
            if index < high:
                cut = self.cuts[index]
                self.square(cell, cut, x, y, self.rule(f"{cut}_size"))

    def tap_width(self):
        rule = self.rule
        return self.snap_up(max(rule("contact_size") + 2 * rule("contact_tap_enclosure"),
                                rule("cut1_size") + 2 * max(rule("cut1_enclosure"), rule("cut1_top_enclosure")),
                                rule("local_width"), rule("route1_width"), rule("active_width")))

    def tap_cut_pitch(self):
        rule = self.rule
        return self.snap_up(max(rule("contact_size") + rule("contact_space"), rule("cut1_size") + rule("cut1_space")))

    def tap_well_margin(self):
        # the well around a tap strip keeps its own minimum width
        return self.snap_up(max(self.rule("well_tap_enclosure"), (self.rule("well_width") - self.tap_width()) / 2))

    def bbox(self, cell):
        box = cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)


def mos(canvas, kind, w, l, nf):
    """multi-finger transistor: gates strapped on poly above the active, sources on a local strap
    below it, drains on a route1 strap; pins on route2 along the top"""
    rule = canvas.rule
    if kind not in POLARITY:
        raise ValueError(f"no transistor of kind {kind}")
    polarity = POLARITY[kind]
    if nf < 1:
        raise ValueError(f"a transistor needs at least one finger, not {nf}")
    cell = canvas.new_cell(f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    contact = rule("contact_size")
    cut = rule("cut1_size")
    active_margin = rule("contact_active_enclosure")
    local_column = canvas.snap_up(max(rule("local_width"), contact, cut + 2 * rule("cut1_enclosure")))
    route_column = canvas.snap_up(max(rule("route1_width"), cut + 2 * rule("cut1_top_enclosure")))

    # local ends reach past the last contact of a column by the endcap rule (li.5, M1.c1)
    overhang = max(0.0, rule("local_contact_enclosure") - active_margin)

    # finger pitch, with the source-drain gap in whole grid steps either side of its centre
    gap = max(2 * rule("contact_gate_space") + contact, local_column + rule("local_space") - l, rule("poly_space"))
    gap = 2 * canvas.snap_up(gap / 2)
    pitch = l + gap
    end = canvas.snap_up(max(active_margin + contact / 2 + gap / 2, rule("gate_extension")))
    length = 2 * end + nf * l + (nf - 1) * gap
    gates = [end + index * pitch for index in range(nf)]
    columns = [end - gap / 2 + index * pitch for index in range(nf + 1)]

    # active, implant and well
    canvas.rect(cell, "active", 0, 0, length, w)
    grow_x = rule("implant_enclosure")
    grow_y = max(grow_x, rule("implant_gate_enclosure"))
    canvas.rect(cell, "n_implant" if polarity == "nmos" else "p_implant", -grow_x, -grow_y, length + grow_x, w + grow_y)
    if polarity == "pmos":
        margin = rule("well_active_enclosure")
        canvas.rect(cell, "well", -margin, -margin, length + margin, w + margin)

    # a threshold implant of the kind covers the whole active
    implant = canvas.kit.device(kind).get("implant")
    if implant:
        margin = rule(f"{implant}_gate_enclosure")
        canvas.rect(cell, implant, -margin, -margin, length + margin, w + margin)

    # gate contacts clear the gate ends, the active and the local columns below
    lift = max(rule("gate_endcap") + rule("contact_poly_enclosure"), rule("poly_contact_active_space"),
               overhang + rule("local_space") + (local_column - contact) / 2)
    if canvas.has("poly_contact_mark"):
        lift = max(lift, rule("poly_contact_mark_gate_space") + rule("poly_contact_mark_enclosure"))
    contact_bottom = w + canvas.snap_up(lift)
    contact_y = contact_bottom + contact / 2
    strap_bottom = contact_bottom - rule("contact_poly_enclosure")
    strap_top = contact_bottom + contact + rule("contact_poly_enclosure")
    for x in gates:
        canvas.rect(cell, "poly", x, -rule("gate_endcap"), x + l, strap_top)
    strap_left, strap_right = gates[0], gates[-1] + l
    shortfall = contact + 2 * rule("contact_poly_enclosure") - (strap_right - strap_left)
    if shortfall > 0:
        strap_left -= canvas.snap_up(shortfall / 2)
        strap_right += canvas.snap_up(shortfall / 2)
    canvas.rect(cell, "poly", strap_left, strap_bottom, strap_right, strap_top)
    poly_contacts = canvas.row(cell, "contact", contact, rule("contact_space"), strap_left, strap_right, contact_y,
                          rule("contact_poly_enclosure"))
    mark = rule("poly_contact_mark_enclosure") if canvas.has("poly_contact_mark") else 0.0
    canvas.rect(cell, "poly_contact_mark", poly_contacts[0] - contact / 2 - mark, contact_bottom - mark,
           poly_contacts[-1] + contact / 2 + mark, contact_bottom + contact + mark)

    # source and drain columns
    source_top = -overhang - rule("local_space")
    source_bottom = source_top - local_column
    drain_bottom = contact_y - route_column / 2
    drain_top = contact_y + route_column / 2
    cut_margin = max(rule("cut1_enclosure"), rule("cut1_top_enclosure"))
    drains = []
    for index, x in enumerate(columns):
        canvas.column(cell, "contact", contact, rule("contact_space"), x, 0, w, active_margin)
        if index % 2 == 0:
            canvas.rect(cell, "local", x - local_column / 2, source_bottom, x + local_column / 2, w + overhang)
        else:
            canvas.rect(cell, "local", x - local_column / 2, -overhang, x + local_column / 2, w + overhang)
            canvas.column(cell, "cut1", cut, rule("cut1_space"), x, -overhang, w + overhang, cut_margin)
            canvas.rect(cell, "route1", x - route_column / 2, -overhang, x + route_column / 2, drain_top)
            drains.append(x)

    # pins along the top, a pin pitch apart and clear of the drain strap on route1
    pin_y = canvas.snap_up(max(strap_top, drain_top) + canvas.pad / 2)
    drain_x = drains[len(drains) // 2]
    clear = route_column / 2 + rule("route1_space") + canvas.pad / 2
    source_x = min(drains[0] - clear, drain_x - canvas.pin_pitch)
    gate_x = max(drains[-1] + clear, drain_x + canvas.pin_pitch)
    local_pad = canvas.snap_up(cut + 2 * rule("cut1_enclosure"))

    # source strap on local, up to its pin on route1. With one finger the pin lies past the last
    # source column, so the strap reaches out to it.
    source_y = (source_bottom + source_top) / 2
    canvas.rect(cell, "local", min(source_x - local_pad / 2, columns[0] - local_column / 2), source_bottom,
           max(source_x + local_pad / 2, columns[0::2][-1] + local_column / 2), source_top)
    canvas.square(cell, "cut1", source_x, source_y, cut)
    canvas.rect(cell, "route1", source_x - canvas.pad / 2, source_y - canvas.pad / 2, source_x + canvas.pad / 2, pin_y + canvas.pad / 2)
    canvas.via_stack(cell, source_x, pin_y, "route1", "route2")

    # drain strap and pin
    canvas.rect(cell, "route1", drains[0] - route_column / 2, drain_bottom, drains[-1] + route_column / 2, drain_top)
    canvas.rect(cell, "route1", drain_x - canvas.pad / 2, drain_bottom, drain_x + canvas.pad / 2, pin_y + canvas.pad / 2)
    canvas.via_stack(cell, drain_x, pin_y, "route1", "route2")

    # gate strap on local, out to its pin at the right
    canvas.rect(cell, "local", poly_contacts[0] - contact / 2 - rule("local_contact_enclosure"), contact_y - local_column / 2,
           max(gate_x + local_pad / 2, poly_contacts[-1] + contact / 2 + rule("local_contact_enclosure")),
           contact_y + local_column / 2)
    canvas.square(cell, "cut1", gate_x, contact_y, cut)
    canvas.rect(cell, "route1", gate_x - canvas.pad / 2, contact_y - canvas.pad / 2, gate_x + canvas.pad / 2, pin_y + canvas.pad / 2)
    canvas.via_stack(cell, gate_x, pin_y, "route1", "route2")

    pins = [Pin("s", source_x, pin_y), Pin("d", drain_x, pin_y), Pin("g", gate_x, pin_y)]
    return Part(cell=cell, pins=pins, box=canvas.bbox(cell))


def _cover_taps(canvas, cell, kind, x, y, width, height):
    """a tap patch with its implant, its contacts and cut1s, and local and route1 over it"""
    rule = canvas.rule
    canvas.rect(cell, "tap", x, y, x + width, y + height)
    grow = rule("implant_enclosure")
    canvas.rect(cell, "p_implant" if kind == "p" else "n_implant", x - grow, y - grow, x + width + grow, y + height + grow)
    canvas.rect(cell, "local", x, y, x + width, y + height)
    canvas.rect(cell, "route1", x, y, x + width, y + height)


def tap(canvas, kind, length):
    """contacted tap strip, 'p' on the substrate or 'n' in its own well, pin at the top"""
    rule = canvas.rule
    if kind not in ("p", "n"):
        raise ValueError(f"no tap of kind {kind}")
    cell = canvas.new_cell(f"tap_{kind}")
    width = canvas.tap_width()
    pitch = canvas.tap_cut_pitch()
    _cover_taps(canvas, cell, kind, 0, 0, width, length)
    canvas.column(cell, "contact", rule("contact_size"), pitch - rule("contact_size"), width / 2, 0, length, pitch / 2)
    canvas.column(cell, "cut1", rule("cut1_size"), pitch - rule("cut1_size"), width / 2, 0, length, pitch / 2)
    pin_y = canvas.snap_up(length + canvas.pad)
    canvas.rect(cell, "route1", 0, 0, width, pin_y)
    canvas.via_stack(cell, width / 2, pin_y, "route1", "route2")
    if kind == "n":
        margin = canvas.tap_well_margin()
        canvas.rect(cell, "well", -margin, -margin, width + margin, length + margin)
    return Part(cell=cell, pins=[Pin("b", width / 2, pin_y)], box=canvas.bbox(cell))


def ring(canvas, kind, inner, name="ring", filled=False):
    """contacted tap ring around the box inner, of kind p (substrate) or n (well)"""
    rule = canvas.rule
    if kind not in ("p", "n"):
        raise ValueError(f"no ring of kind {kind}")
    x1, y1, x2, y2 = inner
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"a ring needs a box with area inside, not {inner}")
    cell = canvas.new_cell(f"{name}_{kind}")
    width = canvas.tap_width()
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for sx1, sy1, sx2, sy2 in sides:
        _cover_taps(canvas, cell, kind, sx1, sy1, sx2 - sx1, sy2 - sy1)

    # cuts along each side, clear of the corners
    pitch = canvas.tap_cut_pitch()
    half = width / 2
    for role in ("contact", "cut1"):
        size = rule(f"{role}_size")
        for y in (y1 - half, y2 + half):
            canvas.row(cell, role, size, pitch - size, x1, x2, y, pitch / 2)
        for x in (x1 - half, x2 + half):
            canvas.column(cell, role, size, pitch - size, x, y1, y2, pitch / 2)

    if kind == "n":
        margin = canvas.tap_well_margin()
        if filled:
            canvas.rect(cell, "well", x1 - width - margin, y1 - width - margin, x2 + width + margin, y2 + width + margin)
        else:
            for sx1, sy1, sx2, sy2 in sides:
                canvas.rect(cell, "well", sx1 - margin, sy1 - margin, sx2 + margin, sy2 + margin)

    pin_x = x1 - half
    pin_y = y2 + half
    canvas.via_stack(cell, pin_x, pin_y, "route1", "route2")
    return Part(cell=cell, pins=[Pin("b", pin_x, pin_y)], box=canvas.bbox(cell))


def isolated_well(canvas, inner, name="iso"):
    """p-well cut off from the substrate: a p+ ring ties it, the kit's isolation layer lies under it,
    and a well ring with its own n+ ring closes it at the sides"""
    rule = canvas.rule
    x1, y1, x2, y2 = inner
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"an isolated well needs a box with area inside, not {inner}")
    cell = canvas.new_cell(name)
    width = canvas.tap_width()
    clearance = rule("implant_enclosure") + max(rule("active_space"), rule("implant_space"), rule("implant_gate_space"))
    tie_inner = _grow(inner, canvas.snap_up(clearance))
    tie = ring(canvas, "p", tie_inner, name=f"{name}_tie")
    cell.insert(db.CellInstArray(tie.cell.cell_index(), db.Trans()))

    # the isolation reaches under the well ring, and far enough past every active inside
    actives = _grow(tie_inner, width)
    space = max(rule("isolation_active_space"), rule("well_ptap_space"))
    reach = canvas.snap_up(max(space + rule("isolation_well_inside"), rule("isolation_active_enclosure")))
    isolation = _grow(actives, reach)
    # a small well still gets the least isolation width (dnwell.2, NBL.a)
    short = rule("isolation_width") - min(isolation[2] - isolation[0], isolation[3] - isolation[1])
    if short > 0:
        isolation = _grow(isolation, canvas.snap_up(short / 2))
    canvas.rect(cell, "isolation", *isolation)

    # the well ring overlaps the isolation edge, wide enough for its tap ring
    well_inner = _grow(isolation, -rule("isolation_well_inside"))
    ring_width = canvas.snap_up(max(rule("isolation_well_inside") + rule("isolation_well_outside"), rule("well_width"),
                               width + 2 * rule("well_tap_enclosure")))
    well_outer = _grow(well_inner, ring_width)
    for side in _frame(well_inner, well_outer):
        canvas.rect(cell, "well", *side)
    closure = ring(canvas, "n", _grow(well_inner, (ring_width - width) / 2), name=f"{name}_closure")
    cell.insert(db.CellInstArray(closure.cell.cell_index(), db.Trans()))

    pins = [Pin("pwell", tie.pins[0].x, tie.pins[0].y), Pin("nwell", closure.pins[0].x, closure.pins[0].y)]
    return Part(cell=cell, pins=pins, box=canvas.bbox(cell))


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _frame(inner, outer):
    """four boxes between inner and outer"""
    return [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]


def poly_resistor(canvas, length, segments=2):
    """poly resistor in series segments with both ends at the top

    The resistor mark of each segment is length / segments long, the l that extraction reports.
    """
    rule = canvas.rule
    if segments < 2 or segments % 2:
        raise ValueError("the resistor needs an even number of segments to end at the top")
    device = canvas.kit.device("res")
    width = float(device["width"])
    mark = length / segments
    if mark < float(device["min_segment"]) - 1e-9:
        raise ValueError(f"resistor length {length} is too short for {segments} segments")
    table = canvas.kit.get("resistor", {})
    body_roles, cover = table.get("body", []), table.get("cover", {})
    if not body_roles:
        raise KitError(f"kit {canvas.kit.name}: [resistor] names no body layers")
    cell = canvas.new_cell("res")

    # head: contact a fixed space from the mark, poly around it
    across = width - 2 * rule("res_head_enclosure")
    along = rule("res_contact_along")
    head = rule("res_contact_mark_space") + along + rule("res_head_enclosure")
    top_y = 2 * head + mark
    cut = rule("cut1_size")
    cut_margin = max(rule("cut1_enclosure"), rule("cut1_top_enclosure"))
    blocked = canvas.has("salicide_block")
    spread = 2 * rule("res_block_extension") + rule("res_block_space") if blocked else 0.0
    pitch = canvas.snap_up(width + max(rule("res_space"), spread, canvas.pin_pitch - width))

    metal = []
    for index in range(segments):
        x = index * pitch
        cx = x + width / 2
        for role in body_roles:
            canvas.rect(cell, role, x, head, x + width, head + mark)
        if blocked:
            extension = rule("res_block_extension")
            canvas.rect(cell, "salicide_block", x - extension, head, x + width + extension, head + mark)
        boxes = []
        for bottom, outward in ((0.0, -1), (head + mark, 1)):
            canvas.rect(cell, "poly", x, bottom, x + width, bottom + head)
            low = head + mark + rule("res_contact_mark_space") if outward > 0 else rule("res_head_enclosure")
            canvas.rect(cell, "contact", cx - across / 2, low, cx + across / 2, low + along)

            # local and route1 over the contact, tall enough for the cut1s above it, and local
            # round a contact bar on every side (CntB.h1), not only at its ends
            middle = low + along / 2
            reach = max(along / 2 + rule("local_contact_enclosure"), cut / 2 + cut_margin)
            side = max(width / 2, across / 2 + rule("local_contact_enclosure"))
            box = (cx - side, middle - reach, cx + side, middle + reach)
            canvas.rect(cell, "local", *box)
            canvas.rect(cell, "route1", *box)
            xs = canvas.centres(cut, rule("cut1_space"), cx - across / 2, cx + across / 2, 0)
            ys = canvas.centres(cut, rule("cut1_space"), low, low + along, 0)
            for cut_x in xs:
                for cut_y in ys:
                    canvas.square(cell, "cut1", cut_x, cut_y, cut)
            boxes.append(box)
        metal.append(boxes)

    # serpentine jumpers on route1, alternately at the bottom and the top
    for index in range(segments - 1):
        box = metal[index][index % 2]
        canvas.rect(cell, "route1", box[0], box[1], (index + 1) * pitch + width, box[3])

    right = (segments - 1) * pitch + width
    for role, name in cover.items():
        grow = rule(name)
        canvas.rect(cell, role, -grow, -grow, right + grow, top_y + grow)

    pin_y = canvas.snap_up(max(box[3] for _, box in metal) + canvas.pad)
    pins = []
    for terminal, index in (("p", 0), ("m", segments - 1)):
        box = metal[index][1]
        x = box[0] + canvas.pad / 2
        canvas.rect(cell, "route1", box[0], box[1], box[0] + canvas.pad, pin_y + canvas.pad / 2)
        canvas.via_stack(cell, x, pin_y, "route1", "route2")
        pins.append(Pin(terminal, x, pin_y))
    return Part(cell=cell, pins=pins, box=canvas.bbox(cell))


def mim_cap(canvas, w, l):
    """mim capacitor: the plate on the mim_bottom metal, reached from the mim_top metal through mim_cut"""
    rule = canvas.rule
    side = max(float(canvas.kit.device("mim")["min_side"]), rule("mim_width"))
    if min(w, l) < side - 1e-9:
        raise ValueError(f"mim capacitor {w} x {l} is under the least side of {side}")
    bottom, top = canvas.stack["mim_bottom"], canvas.stack["mim_top"]
    cell = canvas.new_cell("mim")
    enclosure = rule("mim_bottom_enclosure")
    canvas.rect(cell, "mim", 0, 0, w, l)
    canvas.rect(cell, bottom, -enclosure, -enclosure, w + enclosure, l + enclosure)

    size, space, inset = rule("mim_cut_size"), rule("mim_cut_space"), rule("mim_cut_enclosure")
    xs = canvas.centres(size, space, 0, w, inset)
    ys = canvas.centres(size, space, 0, l, inset)
    for x in xs:
        for y in ys:
            canvas.square(cell, "mim_cut", x, y, size)
    reach = size / 2 + rule("mim_top_cut_enclosure")
    plate = (min(0.0, xs[0] - reach), min(0.0, ys[0] - reach), max(w, xs[-1] + reach), max(l, ys[-1] + reach))
    canvas.rect(cell, top, *plate)

    # both plates rise to pins above, the top plate's stack clear of the bottom one
    stack_bottom = canvas.metals[2]
    bottom_side = max(canvas.pad, canvas.pad_side(bottom))
    top_side = max(canvas.pad, canvas.pad_side(top))
    pin_y = canvas.snap_up(l + enclosure + rule("mim_bottom_space") + bottom_side / 2)
    bottom_x = -enclosure + bottom_side / 2
    canvas.rect(cell, bottom, -enclosure, l, -enclosure + bottom_side, pin_y + bottom_side / 2)
    canvas.via_stack(cell, bottom_x, pin_y, stack_bottom, bottom)
    top_x = plate[2] - top_side / 2
    canvas.rect(cell, top, plate[2] - top_side, l, plate[2], pin_y + top_side / 2)
    canvas.via_stack(cell, top_x, pin_y, stack_bottom, top)
    if top_x - bottom_x < canvas.pin_pitch + (top_side + bottom_side) / 2:
        raise ValueError(f"mim capacitor {w} x {l} is too narrow for both pins")
    pins = [Pin("top", top_x, pin_y), Pin("bottom", bottom_x, pin_y)]
    return Part(cell=cell, pins=pins, box=canvas.bbox(cell))
