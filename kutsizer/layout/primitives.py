import math
from dataclasses import dataclass, field

import klayout.db as db

PAD = 0.4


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
        self.rules = kit["rules"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(number, datatype)
                       for name, (number, datatype) in kit["layers"].items()}
        self.grid = round(self.rules["grid"] / self.layout.dbu)
        self.count = 0

    def r(self, name):
        return self.rules[name]

    def dbu(self, value):
        # round half up, so a shape keeps its width wherever its centre falls
        units = value / self.layout.dbu
        return int(math.floor(units / self.grid + 0.5 + 1e-9)) * self.grid

    def new_cell(self, prefix):
        self.count += 1
        return self.layout.create_cell(f"{prefix}_{self.count}")

    def rect(self, cell, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        box = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box at {x1},{y1}")
        cell.shapes(self.layers[layer]).insert(box)

    def square(self, cell, layer, x, y, size):
        half = size / 2
        self.rect(cell, layer, x - half, y - half, x + half, y + half)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(self.dbu(x), self.dbu(y))))

    @staticmethod
    def centres(size, space, low, high, margin):
        """centres of a row of square cuts, centred between low and high"""
        usable = high - low - 2 * margin
        count = max(1, int(math.floor((usable + space) / (size + space) + 1e-9)))
        span = count * size + (count - 1) * space
        start = (low + high) / 2 - span / 2 + size / 2
        return [start + index * (size + space) for index in range(count)]

    def row(self, cell, layer, size, space, x1, x2, y, margin):
        for x in self.centres(size, space, x1, x2, margin):
            self.square(cell, layer, x, y, size)

    def column(self, cell, layer, size, space, x, y1, y2, margin):
        for y in self.centres(size, space, y1, y2, margin):
            self.square(cell, layer, x, y, size)

    def via_stack(self, cell, x, y, bottom, top):
        """square pads on every metal from bottom to top, with the cuts between them"""
        metals = self.kit["stack"]["metals"]
        cuts = self.kit["stack"]["cuts"]
        if bottom not in metals or top not in metals or metals.index(bottom) >= metals.index(top):
            raise ValueError(f"no via stack from {bottom} to {top}")
        low, high = metals.index(bottom), metals.index(top)
        for index in range(low, high + 1):
            metal = metals[index]
            side = max(PAD, math.ceil(math.sqrt(self.r(f"{metal}_area")) / self.r("grid")) * self.r("grid"))
            self.square(cell, metal, x, y, side)
            if index < high:
                self.square(cell, cuts[index], x, y, self.r(f"{cuts[index]}_size"))

    def bbox(self, cell):
        box = cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)


def mos(canvas, kind, w, l, nf):
    """multi-finger transistor, sources on the left strap, drains on a met1 strap above the gate"""
    c = canvas
    r = c.r
    cell = c.new_cell(f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    licon = r("licon_size")
    mcon = r("mcon_size")
    gap = r("licon_gate_space")
    sd = 2 * gap + licon
    end = r("licon_diff_enclosure") + licon + gap
    pitch = l + sd
    length = 2 * end + nf * l + (nf - 1) * sd
    implant = "nsdm" if kind == "nmos" else "psdm"

    # diffusion and implant
    c.rect(cell, "diff", 0, 0, length, w)
    c.rect(cell, implant, -r("implant_enclosure"), -r("implant_enclosure"),
           length + r("implant_enclosure"), w + r("implant_enclosure"))

    # gate fingers and the poly strap above the diffusion
    strap_bottom = w + 0.3
    strap_top = strap_bottom + licon + 2 * r("licon_poly_enclosure")
    gates = [end + index * pitch for index in range(nf)]
    for x in gates:
        c.rect(cell, "poly", x, -r("poly_endcap"), x + l, strap_top)
    strap_left = min(gates[0], gates[0] + l / 2 - 0.25)
    strap_right = max(gates[-1] + l, gates[-1] + l / 2 + 0.25)
    c.rect(cell, "poly", strap_left, strap_bottom, strap_right, strap_top)
    contact_y = (strap_bottom + strap_top) / 2
    c.row(cell, "licon", licon, r("licon_space") + 0.02, strap_left, strap_right, contact_y, 0.05)
    c.rect(cell, "npc", strap_left - 0.1, strap_bottom - 0.02, strap_right + 0.1, strap_top + 0.1)

    # source and drain columns
    columns = [end - gap - licon / 2 + index * pitch for index in range(nf + 1)]
    diff_margin = r("licon_diff_enclosure")
    source_bottom = -0.58
    source_top = -0.25
    drain_strap_bottom = w + 0.75
    drain_strap_top = w + 1.05
    pin_y = w + 1.45
    drains = []
    for index, x in enumerate(columns):
        c.column(cell, "licon", licon, r("licon_space") + 0.02, x, 0, w, diff_margin)
        top = w + 0.04
        if index % 2 == 0:
            c.rect(cell, "li", x - licon / 2, source_bottom, x + licon / 2, top)
        else:
            c.rect(cell, "li", x - licon / 2, -0.04, x + licon / 2, top)
            c.column(cell, "mcon", mcon, r("mcon_space") + 0.02, x, diff_margin, w - diff_margin, 0.02)
            c.rect(cell, "met1", x - 0.145, diff_margin - 0.04, x + 0.145, drain_strap_top)
            drains.append(x)

    # source strap on li, up to the pin on met1 at the left
    source_x = -0.6
    c.rect(cell, "li", source_x - 0.2, source_bottom, columns[0::2][-1] + licon / 2, source_top)
    c.square(cell, "mcon", source_x, (source_bottom + source_top) / 2, mcon)
    c.rect(cell, "met1", source_x - PAD / 2, source_bottom, source_x + PAD / 2, pin_y + PAD / 2)
    c.via_stack(cell, source_x, pin_y, "met1", "met2")

    # drain strap and pin
    c.rect(cell, "met1", drains[0] - 0.145, drain_strap_bottom, drains[-1] + 0.145, drain_strap_top)
    drain_x = drains[len(drains) // 2]
    c.rect(cell, "met1", drain_x - PAD / 2, drain_strap_bottom, drain_x + PAD / 2, pin_y + PAD / 2)
    c.via_stack(cell, drain_x, pin_y, "met1", "met2")

    # gate strap on li to the pin at the right
    gate_x = columns[-1] + 0.7
    gate_li_bottom = contact_y - licon / 2
    c.rect(cell, "li", strap_left + 0.05 - 0.08, gate_li_bottom, gate_x + 0.2, gate_li_bottom + licon)
    c.square(cell, "mcon", gate_x, contact_y, mcon)
    c.rect(cell, "met1", gate_x - PAD / 2, contact_y - 0.2, gate_x + PAD / 2, pin_y + PAD / 2)
    c.via_stack(cell, gate_x, pin_y, "met1", "met2")

    if kind == "pmos":
        margin = r("nwell_diff_enclosure") + 0.1
        c.rect(cell, "nwell", -margin, -margin, length + margin, w + margin)

    pins = [Pin("s", source_x, pin_y), Pin("d", drain_x, pin_y), Pin("g", gate_x, pin_y)]
    return Part(cell=cell, pins=pins, box=c.bbox(cell))


def tap(canvas, kind, length):
    """contacted tap strip, 'p' on the substrate or 'n' in its own n-well, pin at the top"""
    c = canvas
    r = c.r
    cell = c.new_cell(f"tap_{kind}")
    width = r("licon_size") + 2 * r("licon_tap_enclosure")
    grow = r("implant_enclosure")
    c.rect(cell, "tap", 0, 0, width, length)
    c.rect(cell, "psdm" if kind == "p" else "nsdm", -grow, -grow, width + grow, length + grow)
    c.column(cell, "licon", r("licon_size"), 0.33, width / 2, 0, length, 0.1)
    c.rect(cell, "li", 0.04, 0.04, width - 0.04, length - 0.04)
    c.column(cell, "mcon", r("mcon_size"), 0.33, width / 2, 0, length, 0.1)
    pin_y = length + 0.5
    c.rect(cell, "met1", 0.04, 0.04, width - 0.04, pin_y)
    c.via_stack(cell, width / 2, pin_y, "met1", "met2")
    if kind == "n":
        c.rect(cell, "nwell", -0.25, -0.25, width + 0.25, length + 0.25)
    return Part(cell=cell, pins=[Pin("b", width / 2, pin_y)], box=c.bbox(cell))


def ring(canvas, kind, inner, name="ring", filled=False):
    """contacted tap ring around the box inner; kind 'p' (substrate) or 'n' (n-well)"""
    c = canvas
    r = c.r
    cell = c.new_cell(f"{name}_{kind}")
    x1, y1, x2, y2 = inner
    width = r("licon_size") + 2 * r("licon_tap_enclosure")
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    grow = r("implant_enclosure")
    for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
        c.rect(cell, "tap", sx1, sy1, sx2, sy2)
        c.rect(cell, implant, sx1 - grow, sy1 - grow, sx2 + grow, sy2 + grow)
        if index >= 2:
            sy1, sy2 = y1 - width, y2 + width
        c.rect(cell, "li", sx1 + 0.04, sy1 + 0.04, sx2 - 0.04, sy2 - 0.04)
        c.rect(cell, "met1", sx1 + 0.04, sy1 + 0.04, sx2 - 0.04, sy2 - 0.04)

    # cuts along each side, clear of the corners
    licon = r("licon_size")
    half = width / 2
    for y in (y1 - half, y2 + half):
        c.row(cell, "licon", licon, 0.33, x1, x2, y, 0.1)
        c.row(cell, "mcon", r("mcon_size"), 0.33, x1, x2, y, 0.1)
    for x in (x1 - half, x2 + half):
        c.column(cell, "licon", licon, 0.33, x, y1, y2, 0.1)
        c.column(cell, "mcon", r("mcon_size"), 0.33, x, y1, y2, 0.1)

    if kind == "n":
        margin = 0.25
        if filled:
            c.rect(cell, "nwell", x1 - width - margin, y1 - width - margin, x2 + width + margin, y2 + width + margin)
        else:
            for sx1, sy1, sx2, sy2 in sides:
                c.rect(cell, "nwell", sx1 - margin, sy1 - margin, sx2 + margin, sy2 + margin)

    pin_x = x1 - half
    pin_y = y2 + half
    c.via_stack(cell, pin_x, pin_y, "met1", "met2")
    return Part(cell=cell, pins=[Pin("b", pin_x, pin_y)], box=c.bbox(cell))


def poly_resistor(canvas, length, segments=2):
    """precision poly resistor in series segments, both ends at the top"""
    c = canvas
    r = c.r
    if segments % 2:
        raise ValueError("the resistor needs an even number of segments to end at the top")
    cell = c.new_cell("res")
    width = canvas.kit.device("res")["width"]
    head = r("res_contact_length") + 2 * r("res_head_enclosure")
    # the kit's l counts 0.16 um beyond each drawn body
    segment = length / segments - 0.16
    if segment < 1.0:
        raise ValueError(f"resistor length {length} is too short for {segments} segments")
    pitch = 1.2
    enclosure = r("res_head_enclosure")
    bottoms, tops = [], []
    for index in range(segments):
        x = index * pitch
        body_bottom = head
        body_top = head + segment
        c.rect(cell, "poly", x, 0, x + width, body_top + head)
        c.rect(cell, "polyres", x, body_bottom - enclosure, x + width, body_top + enclosure)
        for y in (0, body_top):
            cx = x + width / 2
            c.rect(cell, "licon", cx - r("res_contact_width") / 2, y + enclosure,
                   cx + r("res_contact_width") / 2, y + enclosure + r("res_contact_length"))
            c.rect(cell, "li", x, y, x + width, y + head)
            c.column(cell, "mcon", r("mcon_size"), r("mcon_space") + 0.02, cx, y, y + head, 0.1)
            c.rect(cell, "met1", x, y, x + width, y + head)
        bottoms.append(x + width / 2)
        tops.append(x + width / 2)

    # serpentine jumpers
    top_y = 2 * head + segment
    for index in range(segments - 1):
        x_left = index * pitch
        if index % 2 == 0:
            c.rect(cell, "met1", x_left, 0, x_left + pitch + width, 0.35)
        else:
            c.rect(cell, "met1", x_left, top_y - 0.35, x_left + pitch + width, top_y)

    total_right = (segments - 1) * pitch + width
    grow = r("res_npc_enclosure") + 0.005
    c.rect(cell, "npc", -grow, -grow, total_right + grow, top_y + grow)
    grow = r("res_implant_enclosure")
    c.rect(cell, "psdm", -grow, -grow, total_right + grow, top_y + grow)
    c.rect(cell, "res_implant", -grow, -grow, total_right + grow, top_y + grow)

    pin_y = top_y + 0.5
    pins = []
    for terminal, x in (("p", tops[0]), ("m", tops[-1])):
        c.rect(cell, "met1", x - width / 2, top_y - head, x - width / 2 + PAD, pin_y + PAD / 2)
        c.via_stack(cell, x - width / 2 + PAD / 2, pin_y, "met1", "met2")
        pins.append(Pin(terminal, x - width / 2 + PAD / 2, pin_y))
    return Part(cell=cell, pins=pins, box=c.bbox(cell))


def mim_cap(canvas, w, l):
    """mim capacitor, bottom plate on met3, top plate through via3 to met4"""
    c = canvas
    r = c.r
    cell = c.new_cell("mim")
    enclosure = r("capm_met3_enclosure")
    c.rect(cell, "capm", 0, 0, w, l)
    c.rect(cell, "met3", -enclosure, -enclosure, w + enclosure, l + enclosure)
    inset = r("capm_via3_enclosure") + 0.06
    size = r("via3_size")
    y = inset + size / 2
    while y + size / 2 <= l - inset + 1e-9:
        c.row(cell, "via3", size, 0.4, 0, w, y, inset)
        y += size + 0.4
    c.rect(cell, "met4", 0, 0, w, l)

    # bottom plate tongue up the left side
    pin_y = l + r("capm_unrelated_met3_space") + 0.8
    bottom_x = -enclosure + 0.2
    c.rect(cell, "met3", -enclosure, l, -enclosure + PAD, pin_y + PAD / 2)
    c.via_stack(cell, bottom_x, pin_y, "met2", "met3")

    # top plate up the right side on met4, down to met3 clear of the capm
    top_x = w - 0.2
    c.rect(cell, "met4", w - PAD, l, w, pin_y + PAD / 2)
    c.via_stack(cell, top_x, pin_y, "met2", "met4")
    pins = [Pin("top", top_x, pin_y), Pin("bottom", bottom_x, pin_y)]
    return Part(cell=cell, pins=pins, box=c.bbox(cell))
