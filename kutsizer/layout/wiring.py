import math

import klayout.db as db

from kutsizer.kit import KitError, pdk_root

SUBSTRATE = "substrate"
DIFFUSION = "diffusion"


def technology(kit):
    """area, perimeter, sidewall, overlap and side overlap figures (aF, um) of the kit's Magic
    technology file, nominal variant, keyed by the kit's conductor roles"""
    table = kit.get("wiring")
    if not table:
        raise KitError(f"kit {kit.name} has no [wiring] table")
    path = pdk_root() / table["tech"]
    if not path.is_file():
        raise KitError(f"kit {kit.name}: Magic technology file {path} is missing")
    roles = table["types"]
    figures = {"area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "side_overlap": {}}
    kinds = {"defaultareacap": "area", "defaultperimeter": "perimeter", "defaultsidewall": "sidewall",
             "defaultoverlap": "overlap", "defaultsideoverlap": "side_overlap"}

    inside, active = False, True
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "extract" and len(words) == 1:
            inside = True
            continue
        if not inside:
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or "()" in names
            continue
        if not active or words[0] not in kinds:
            continue
        kind = kinds[words[0]]
        if len(words) < 4:
            raise KitError(f"{path}, line {number}: cannot read {raw.strip()!r}")
        key = roles.get(words[1])
        if kind in ("overlap", "side_overlap"):
            key = (key, roles.get(words[3]) if len(words) > 5 else None)
        if key is None or (isinstance(key, tuple) and None in key):
            continue
        if kind == "overlap" and key[1] == SUBSTRATE:
            continue
        try:
            if kind == "sidewall":
                value = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
            else:
                value = float(words[-1])
        except ValueError:
            raise KitError(f"{path}, line {number}: cannot read {raw.strip()!r}") from None
        figures[kind].setdefault(key, value)

    conductors = [role for role in table["conductors"] if role != DIFFUSION]
    for role in conductors:
        for kind in ("area", "perimeter", "sidewall"):
            if role not in figures[kind]:
                raise KitError(f"{path} gives no {kind} figure for {role} (Magic types "
                               f"{sorted(name for name, value in roles.items() if value == role)})")
    return figures


def conductors(kit):
    order = kit.get("wiring", {}).get("conductors", [])
    if not order or order[0] != DIFFUSION:
        raise KitError(f"kit {kit.name}: [wiring] conductors must start at {DIFFUSION}")
    return order


def connect(canvas, cell):
    """the cell's nets over every conductor of the kit, named by the labels on the metals"""
    kit, layers = canvas.kit, canvas.layers
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(canvas.layout, cell, []))
    regions, made = {}, {}

    def layer(role):
        if role not in made:
            made[role] = l2n.make_layer(layers[role], role) if role in layers else l2n.make_layer(f"{role}_missing")
        return made[role].dup()

    # resistor bodies and gates cut poly and diffusion, and the mim cut joins the plate, not the metals
    body = [role for role in kit.get("resistor", {}).get("body", []) if role != "poly"]
    poly = layer("poly")
    for role in body:
        poly -= layer(role)
    regions["poly"] = poly
    regions[DIFFUSION] = (layer("active") + layer("tap")) - layer("poly")
    for metal in canvas.metals:
        regions[metal] = layer(metal)
    mim = layer("mim")
    cuts = {"contact": layer("contact")}
    for cut in canvas.cuts:
        cuts[cut] = layer(cut) - mim

    for name, region in {**regions, **cuts}.items():
        l2n.register(region, f"conductor_{name}")
        l2n.connect(region)
    l2n.connect(cuts["contact"], regions["poly"])
    l2n.connect(cuts["contact"], regions[DIFFUSION])
    l2n.connect(cuts["contact"], regions[canvas.metals[0]])
    for index, cut in enumerate(canvas.cuts):
        l2n.connect(cuts[cut], regions[canvas.metals[index]])
        l2n.connect(cuts[cut], regions[canvas.metals[index + 1]])
    for metal in canvas.metals:
        if f"{metal}_label" in layers:
            texts = l2n.make_text_layer(layers[f"{metal}_label"], f"{metal}_label")
            l2n.connect(regions[metal], texts)
    l2n.extract_netlist()
    return l2n, regions


def flat(region):
    merged = db.Region()
    merged.insert(region)
    merged.merge()
    return merged


def bands(halo):
    """distance bands (database units) outside an edge, finer near it"""
    edges = [0, 20, 50, 100, 200, 400, 800, 1600, 3200, halo]
    return [(near, far) for near, far in zip(edges, edges[1:]) if far <= halo]


def fronts(region, layer, halo, apart):
    """(edges, shadow) of each outward direction: the edges that face it, and the part of the halo
    that the other shapes of the layer hide from them; each polygon on its own if apart"""
    groups = [db.Region(polygon) for polygon in region.each()] if apart else [region]
    for group in groups:
        found = {}
        for item in group.edges().each():
            outside = db.Edges(item).extended_out(10).bbox().center()
            middle = item.bbox().center()
            step = ((outside.x > middle.x) - (outside.x < middle.x), (outside.y > middle.y) - (outside.y < middle.y))
            found.setdefault(step, db.Edges()).insert(item)
        rest = layer - group
        for (dx, dy), edges in found.items():
            front = rest & edges.extended_out(halo)
            shadow = db.Region() if front.is_empty() else front.minkowski_sum(db.Edge(0, 0, dx * halo, dy * halo))
            yield edges, shadow


def fringe_share(area_cap, near, far):
    """share of an edge's fringe that lands between near and far (um) from it, after Magic's
    arctangent fall-off with a scale of 0.02 um^-1 per aF/um^2 of area capacitance"""
    scale = 0.02 * area_cap
    return 2 / math.pi * (math.atan(scale * far) - math.atan(scale * near))


def net_capacitance(canvas, cell, net_name):
    """wiring capacitance (F) of a labelled net on a drawn cell, to the substrate and every other net

    Magic's model in a simpler form: area and overlap figures onto what lies nearest below, each
    edge's fringe spread over the halo with Magic's arctangent fall-off onto the nearest conductor
    beside it (the substrate takes the rest), and sidewall coupling of facing edges of one layer.
    A shape of the same layer hides what lies behind it from an edge, which is what brings the
    substrate fringe down to Magic's. Coupling of other nets' edges onto this net is not shadowed.
    """
    kit = canvas.kit
    figures = technology(kit)
    order = conductors(kit)
    l2n, regions = connect(canvas, cell)
    circuit = l2n.netlist().circuit_by_name(cell.name)
    net = circuit.net_by_name(net_name) if circuit else None
    if net is None:
        raise KitError(f"cell {cell.name} has no net labelled {net_name}")

    dbu = canvas.layout.dbu
    halo = int(round(float(kit["wiring"]["side_halo"]) / dbu))
    own = {role: flat(l2n.shapes_of_net(net, regions[role], True)) for role in order}

    # nothing past twice the halo reaches the net
    reach = db.Region()
    for region in own.values():
        reach += region
    reach = reach.sized(2 * halo)
    every = {role: flat(regions[role]) & reach for role in order}
    other = {role: every[role] - own[role] for role in order}
    total = 0.0

    # area onto the nearest conductor below, or the substrate
    for index, upper in enumerate(order):
        if upper == DIFFUSION:
            continue
        for mine, theirs in ((own, other), (other, own)):
            left = mine[upper].dup()
            for lower in reversed(order[:index]):
                if left.is_empty():
                    break
                value = figures["overlap"].get((upper, lower), 0.0)
                total += value * (left & theirs[lower]).area() * dbu ** 2
                left -= every[lower]
            if mine is own:
                total += figures["area"][upper] * left.area() * dbu ** 2

    # fringe of each edge onto conductors beside it, nearest first, the rest of it down to the substrate
    for index, edge in enumerate(order):
        if edge == DIFFUSION:
            continue
        below, above = list(reversed(order[:index])), order[index + 1:]
        for mine, theirs in ((own, other), (other, own)):
            if mine[edge].is_empty():
                continue
            for edges, shadow in fronts(mine[edge], every[edge], halo, apart=mine is own):
                for near, far in bands(halo):
                    band = edges.extended_out(far) - shadow
                    if near:
                        band -= edges.extended_out(near)
                    width = (far - near) * dbu
                    for targets in (below, above):
                        left = band.dup()
                        for target in targets:
                            if left.is_empty():
                                break
                            lower, upper = (target, edge) if target in below else (edge, target)
                            share = fringe_share(figures["overlap"].get((upper, lower), 0.0), near * dbu, far * dbu)
                            value = figures["side_overlap"].get((edge, target), 0.0) * share
                            total += value * (left & theirs[target]).area() * dbu ** 2 / width
                            left -= every[target]
                        if mine is own and targets is below:
                            share = fringe_share(figures["area"][edge], near * dbu, far * dbu)
                            total += figures["perimeter"][edge] * share * left.area() * dbu ** 2 / width

    # sidewall coupling of facing edges on one layer, unless a shape lies between them
    for role in order:
        if role == DIFFUSION or own[role].is_empty():
            continue
        cap, offset = figures["sidewall"][role]
        pairs = own[role].separation_check(other[role], halo, False, db.Region.Projection)
        for pair in pairs.each():
            gap = pair.distance() * dbu
            if gap <= 0:
                continue
            between = db.Region(pair.polygon(0))
            if not (between & every[role]).is_empty():
                continue
            span = min(pair.first.length(), pair.second.length()) * dbu
            total += cap * span / (gap + offset)
    return total * 1e-18
