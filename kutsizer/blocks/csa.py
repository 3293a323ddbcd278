import math

from kutsizer.circuit import Block, Cell, Device, Port
from kutsizer.kit import KitError
from kutsizer.layout.place import build_row, route_block
from kutsizer.sizing import (at_current, check_headroom, corner_tables, finger_widths, mim_farad, mim_side, vdsat,
                             worst_swing)
from kutsizer.tables import load_table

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

# the input device and its cascode sit in a p+ ring inside an n-well ring
CSA_GROUPS = [
    {"name": "input", "devices": ["MIN", "MCN"],
     "rings": [{"kind": "p", "net": "avss"}, {"kind": "n", "net": "avdd"}]},
    {"name": "switch", "devices": ["MRS", "MDU"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "feedback", "devices": ["RF", "CF"], "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
    {"name": "load", "devices": ["MCP", "MSC", "MSB"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
]


# circuit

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


# sizing

def size_csa(kit, design, corner="tt"):
    spec = design["csa"]
    detector = design["detector"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)
    share = float(spec["cascode_share"])

    # input device at the chosen density
    vds_in = float(spec["input_vds"])
    point_in = nmos.lookup(gm_id=spec["input_gm_id"], l=spec["input_length"], vds=vds_in)
    finger_current = point_in["id_w"] * width_n
    fingers_in = max(2, round(spec["input_current_ma"] * 1e-3 / finger_current))
    v_in = point_in["vgs"]

    # both sources in whole units per input finger
    point_src = pmos.lookup(gm_id=spec["source_gm_id"], l=spec["source_length"], vds=vdd - vds_in)
    unit_current = point_src["id_w"] * width_p
    units_per_finger = finger_current / unit_current
    units_sb = max(1, round(fingers_in * (1 - share) * units_per_finger))
    units_sc = max(1, round(fingers_in * share * units_per_finger))
    current_sc = units_sc * unit_current
    current_in = (units_sb + units_sc) * unit_current

    # cascodes
    vds_cn = v_in - vds_in
    point_cn = nmos.lookup(gm_id=spec["nmos_cascode_gm_id"], l=spec["nmos_cascode_length"], vds=vds_cn, vsb=vds_in)
    fingers_cn = max(1, round(current_sc / (point_cn["id_w"] * width_n)))
    vsd_sc = vdsat(spec["source_gm_id"]) + 0.1
    n2 = vdd - vsd_sc
    vsd_cp = cascode_room(n2, v_in, corner)
    point_cp = pmos.lookup(gm_id=spec["pmos_cascode_gm_id"], l=spec["pmos_cascode_length"], vds=vsd_cp, vsb=vsd_sc)
    fingers_cp = max(1, round(current_sc / (point_cp["id_w"] * width_p)))

    return {
        "corner": corner, "vdd": vdd, "v_in": v_in, "n1": vds_in, "n2": n2,
        "fingers_in": fingers_in, "units_sb": units_sb, "units_sc": units_sc,
        "fingers_cn": fingers_cn, "fingers_cp": fingers_cp,
        "unit_current": unit_current, "current_in": current_in, "current_sc": current_sc,
        "point_in": point_in, "point_src": point_src, "point_cn": point_cn, "point_cp": point_cp,
        "vcn": vds_in + point_cn["vgs"], "vcp": n2 - point_cp["vgs"], "vbp": vdd - point_src["vgs"],
        "detector_pf": detector["capacitance_pf"],
    }


def cascode_room(n2, out, corner):
    """source-drain voltage left for the pmos cascode"""
    room = n2 - out
    if room <= 0:
        raise ValueError(f"no headroom for the pmos cascode at {corner}: n2={n2:.3f} V, out={out:.3f} V")
    return room


def headroom(kit, design, first, corner):
    """node voltages and saturation margins of the sized csa at a corner, with its currents held"""
    spec = design["csa"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)

    # the bias holds n1, and n2 at a fixed drop below the supply
    n1 = first["n1"]
    vsd_source = first["vdd"] - first["n2"]
    n2 = vdd - vsd_source
    point_in = at_current(nmos, first["current_in"] / (first["fingers_in"] * width_n), spec["input_length"], n1)
    v_in = point_in["vgs"]
    voltages = {"MIN": n1, "MCN": v_in - n1, "MCP": n2 - v_in, "MSC": vsd_source, "MSB": vdd - n1}
    for name, value in voltages.items():
        if value <= 0:
            raise ValueError(f"{name} has no drain-source voltage at {corner} ({value:.3f} V)")

    unit = first["unit_current"] / width_p
    points = {
        "MIN": point_in,
        "MCN": at_current(nmos, first["current_sc"] / (first["fingers_cn"] * width_n), spec["nmos_cascode_length"],
                          voltages["MCN"], vsb=n1),
        "MCP": at_current(pmos, first["current_sc"] / (first["fingers_cp"] * width_p), spec["pmos_cascode_length"],
                          voltages["MCP"], vsb=vsd_source),
        "MSC": at_current(pmos, unit, spec["source_length"], voltages["MSC"]),
        "MSB": at_current(pmos, unit, spec["source_length"], voltages["MSB"]),
    }
    sat = {name: vdsat(point["gm_id"]) for name, point in points.items()}
    out_max = n2 - sat["MCP"]

    # gate voltages that hold these currents, for the bias block
    bias = {"vbp": vdd - points["MSB"]["vgs"], "vcn": n1 + points["MCN"]["vgs"], "vcp": n2 - points["MCP"]["vgs"]}
    return {
        "corner": corner, "vdd": vdd, "v_in": v_in, "n1": n1, "n2": n2, "bias": bias,
        "gm_in": point_in["gm_id"] * first["current_in"], "gm_id_in": point_in["gm_id"],
        "vds": voltages,
        "margin": {name: voltages[name] - sat[name] for name in voltages},
        "out_max": out_max,
        "swing": out_max - v_in,
    }


def size_feedback(kit, design, first, swing):
    """cf from the largest charge over the worst swing, rf from the fall time, reset switch from cf"""
    spec = design["csa"]
    detector = design["detector"]
    usable = swing * spec["swing_margin"]
    if usable <= 0:
        raise ValueError(f"the csa output has no swing ({swing:.3f} V)")
    mim = kit.device("mim")
    side = mim_side(mim, detector["max_fc"] * 1e-15 / usable)
    cf = mim_farad(mim, side)

    rf = spec["fall_ns"] * 1e-9 / cf
    res = kit.device("res")
    length = (rf - float(res.get("head_ohm", 0.0))) / res["ohm_per_um"]
    segments = 2 * max(1, math.ceil(length / float(res["max_segment"])))
    step = float(res["size_step"])
    length = round(length / step) * step

    nmos = load_table(kit, "nmos", first["corner"])
    width_n, _ = finger_widths(kit)
    on = nmos.at_vgs(vgs=first["vdd"] - first["v_in"], l=kit.device("nmos")["min_length"], vds=0.1,
                     vsb=first["v_in"])
    ohm_um = 0.1 / on["id_w"]
    width = ohm_um * cf * spec["reset_settle"] / (spec["reset_ns"] * 1e-9)
    fingers_rs = max(1, math.ceil(width / width_n))
    return {"cf": cf, "cf_side": side, "rf": rf, "rf_length": length, "rf_segments": segments,
            "fingers_rs": fingers_rs, "ron": ohm_um / (fingers_rs * width_n)}


def size(kit, design, sized=None):
    first = size_csa(kit, design, "tt")
    corners = [corner["name"] for corner in kit.corners()]
    rooms = [headroom(kit, design, first, name) for name in corners]
    least = check_headroom(rooms)
    worst = worst_swing(rooms)
    feedback = size_feedback(kit, design, first, worst["swing"])
    spec = design["csa"]
    width_n, width_p = finger_widths(kit)
    length_min = float(kit.device("nmos")["min_length"])
    res = kit.device("res")
    devices = {
        "MIN": {"kind": "nmos", "w": width_n, "l": spec["input_length"], "nf": first["fingers_in"]},
        "MCN": {"kind": "nmos", "w": width_n, "l": spec["nmos_cascode_length"], "nf": first["fingers_cn"]},
        "MCP": {"kind": "pmos", "w": width_p, "l": spec["pmos_cascode_length"], "nf": first["fingers_cp"]},
        "MSC": {"kind": "pmos", "w": width_p, "l": spec["source_length"], "nf": first["units_sc"]},
        "MSB": {"kind": "pmos", "w": width_p, "l": spec["source_length"], "nf": first["units_sb"]},
        "MRS": {"kind": "nmos", "w": width_n, "l": length_min, "nf": feedback["fingers_rs"]},
        "MDU": {"kind": "nmos", "w": width_n / 2, "l": length_min, "nf": feedback["fingers_rs"]},
        "RF": {"kind": "res", "w": res["width"], "l": feedback["rf_length"], "segments": feedback["rf_segments"]},
        "CF": {"kind": "mim", "w": feedback["cf_side"], "l": feedback["cf_side"]},
    }
    figures = {
        "input_current_ma": first["current_in"] * 1e3,
        "cascode_current_ua": first["current_sc"] * 1e6,
        "gm_in_ms": first["point_in"]["gm_id"] * first["current_in"] * 1e3,
        "gm_id_in": first["point_in"]["gm_id"],
        "input_gate_pf": first["point_in"]["cgg_w"] * width_n * first["fingers_in"] * 1e12,
        "cf_ff": feedback["cf"] * 1e15,
        "rf_kohm": feedback["rf"] * 1e-3,
        "reset_ron_ohm": feedback["ron"],
        "vcn": first["vcn"], "vcp": first["vcp"], "vbp": first["vbp"], "out_dc": first["v_in"],
        "n1": first["n1"], "n2": first["n2"],
        "worst_swing_corner": worst["corner"], "worst_swing_v": worst["swing"],
        "least_margin_corner": least[0], "least_margin_device": least[1], "least_margin_v": least[2],
    }
    return {"devices": devices, "figures": figures, "corners": rooms}


def report(kit, csa):
    lines = [f"# csa sizing, {kit.name}", "", "First pass from the gm/ID tables at tt.", "",
             "| device | kind | finger w (um) | l (um) | fingers |", "|---|---|---|---|---|"]
    for name, device in csa["devices"].items():
        count = device.get("nf", device.get("segments", 1))
        lines.append(f"| {name} | {device['kind']} | {device['w']:g} | {device['l']:g} | {count} |")
    lines += ["", "| figure | value |", "|---|---|"]
    for name, value in csa["figures"].items():
        lines.append(f"| {name} | {value:.4g} |" if isinstance(value, float) else f"| {name} | {value} |")
    lines += ["", "Headroom with the tt currents held, n1 held and n2 at a fixed drop below the supply. Each margin "
              "is the drain-source voltage above the saturation estimate 2/(gm/ID), at least 0.1 V, in V. The "
              "output swing runs from the DC level to n2 less the saturation estimate of MCP.", "",
              "| corner | vdd | out dc | n1 | n2 | gm/ID in | MIN | MCN | MCP | MSC | MSB | out max | swing |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for room in csa["corners"]:
        margin = room["margin"]
        lines.append(f"| {room['corner']} | {room['vdd']:.2f} | {room['v_in']:.3f} | {room['n1']:.3f} | "
                     f"{room['n2']:.3f} | {room['gm_id_in']:.1f} | "
                     + " | ".join(f"{margin[name]:.3f}" for name in ("MIN", "MCN", "MCP", "MSC", "MSB"))
                     + f" | {room['out_max']:.3f} | {room['swing']:.3f} |")
    lines += ["", "Gate voltages that hold the tt currents, in V.", "", "| corner | vbp | vcp | vcn |", "|---|---|---|---|"]
    for room in csa["corners"]:
        bias = room["bias"]
        lines.append(f"| {room['corner']} | {bias['vbp']:.3f} | {bias['vcp']:.3f} | {bias['vcn']:.3f} |")
    return "\n".join(lines) + "\n"


# layout

def draw_csa(canvas, cell, sizes, drawn):
    top = canvas.layout.create_cell(cell.name)
    segments = {"RF": int(sizes["csa"]["devices"]["RF"].get("segments", 2))}
    pins = build_row(canvas, top, cell, CSA_GROUPS, segments=segments)
    return top, route_block(canvas, top, cell, pins)


BLOCK = Block(name="csa", cell=csa_cell, draw=draw_csa, ports=CSA_PORTS, devices=CSA_DEVICES, groups=CSA_GROUPS,
              size=size, report=report)
