import math
from fractions import Fraction

from kutsizer.circuit import Block, Cell, Device, Port
from kutsizer.kit import KitError
from kutsizer.layout.place import build_row, route_block
from kutsizer.sizing import (SWITCH, check_headroom, corner_tables, finger_widths, mim_farad, mim_side,
                             operating_point, passive_scale, vdsat)

BIAS_PORTS = [
    ("ibias", "input"), ("vbp", "output"), ("vcp", "output"), ("vcn", "output"), ("vbn", "output"),
    ("avdd", "inout"), ("avss", "inout"),
]

# device, kind, terminals, and the option that places it: the cascoded reference and sink, and the
# two ways to make vcp (a tie to avss, or a drop below a diode of its own)
BIAS_DEVICES = [
    ("MREFC", "nmos", {"d": "ibias", "g": "ibias", "s": "rm", "b": "avss"}, "cascode"),
    ("MREF", "nmos", {"d": "ref", "g": "ref", "s": "avss", "b": "avss"}, None),
    ("MNP", "nmos", {"d": "sink", "g": "vbn", "s": "avss", "b": "avss"}, None),
    ("MNPC", "nmos", {"d": "pd", "g": "ibias", "s": "sm", "b": "avss"}, "cascode"),
    ("MNQ", "nmos", {"d": "vcp", "g": "vbn", "s": "avss", "b": "avss"}, "drop"),
    ("MCB", "nmos", {"d": "cd", "g": "cd", "s": "cs", "b": "avss"}, None),
    ("MTL", "nmos", {"d": "vcp", "g": "avdd", "s": "avss", "b": "avss"}, "tie"),
    ("MBP", "pmos", {"d": "pd", "g": "pd", "s": "avdd", "b": "avdd"}, None),
    ("MPC", "pmos", {"d": "cd", "g": "vbp", "s": "avdd", "b": "avdd"}, None),
    ("MBQ", "pmos", {"d": "pq", "g": "pq", "s": "avdd", "b": "avdd"}, "drop"),
    ("RBN", "res", {"p": "ref", "m": "vbn", "b": "avss"}, None),
    ("RBP", "res", {"p": "pd", "m": "vbp", "b": "avss"}, None),
    ("RCF", "res", {"p": "cd", "m": "vcn", "b": "avss"}, None),
    ("RCN", "res", {"p": "cs", "m": "avss", "b": "avss"}, None),
    ("RCP", "res", {"p": "pq", "m": "vcp", "b": "avss"}, "drop"),
    ("CBN", "mim", {"top": "vbn", "bottom": "avss"}, None),
    ("CBP", "mim", {"top": "vbp", "bottom": "avdd"}, None),
    ("CCN", "mim", {"top": "vcn", "bottom": "avss"}, None),
]

# matched diodes and mirror units side by side, and every resistor and capacitor in a group of its
# own, because the group space clears the resistor implant and the capacitor plate rules that the
# device space does not
BIAS_GROUPS = [
    {"name": "nmos", "kind": "nmos", "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "pmos", "kind": "pmos", "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
    {"name": "passive", "kind": ("res", "mim"), "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
]

VCP_MODES = ("tie", "drop")
DESIGN_KEYS = ("ibias_ua", "mirror_length", "vbp_units", "vcp_units", "vcn_units", "vcp", "cascode", "filter_kohm",
               "filter_pf")
CSA_DEVICES = ("MIN", "MCN", "MCP", "MSC", "MSB")
ITERATIONS = 60
STEPS = 100
TOLERANCE = 1e-9
SETTLED = 1e-5


# circuit

def topology(vcp, cascode, needs):
    """devices (name, kind, terminals) and ports of the bias cell"""
    if vcp not in VCP_MODES:
        raise KitError(f"vcp mode {vcp!r} is unknown: use one of {', '.join(VCP_MODES)}")
    nets = {"ref": "rm" if cascode else "ibias", "sink": "sm" if cascode else "pd"}
    devices = []
    for name, kind, pins, option in BIAS_DEVICES:
        if option in (None, vcp) or (option == "cascode" and cascode):
            devices.append((name, kind, {terminal: nets.get(net, net) for terminal, net in pins.items()}))
    ports = list(BIAS_PORTS)
    for index, need in enumerate(needs, start=1):
        if need["reuse"]:
            continue
        net = need["net"]
        if need["kind"] == "nmos":
            devices += [(f"MPN{index}", "pmos", {"d": net, "g": "vbp", "s": "avdd", "b": "avdd"}),
                        (f"MDN{index}", "nmos", {"d": net, "g": net, "s": "avss", "b": "avss"})]
        elif cascode:
            devices += [(f"MNN{index}", "nmos", {"d": f"sn{index}", "g": "vbn", "s": "avss", "b": "avss"}),
                        (f"MNC{index}", "nmos", {"d": net, "g": "ibias", "s": f"sn{index}", "b": "avss"}),
                        (f"MDP{index}", "pmos", {"d": net, "g": net, "s": "avdd", "b": "avdd"})]
        else:
            devices += [(f"MNN{index}", "nmos", {"d": net, "g": "vbn", "s": "avss", "b": "avss"}),
                        (f"MDP{index}", "pmos", {"d": net, "g": net, "s": "avdd", "b": "avdd"})]
        ports.append((net, "output"))
    return devices, ports


def bias_cell(sizes):
    try:
        entry = sizes["bias"]
        table, ports = entry["devices"], entry["ports"]
    except (KeyError, TypeError):
        raise KitError("the sizes hold no bias devices") from None
    devices = []
    for name, size in table.items():
        if "pins" not in size:
            raise KitError(f"the sizes give no terminals for the bias device {name}")
        devices.append(Device(name=name, kind=size["kind"], pins=dict(size["pins"]), w=float(size["w"]),
                              l=float(size["l"]), nf=int(size.get("nf", 1))))
    return Cell(name="bias", ports=[Port(name, direction) for name, direction in ports], devices=devices)


def bias_groups(cell):
    groups = []
    for group in BIAS_GROUPS:
        kinds = group["kind"] if isinstance(group["kind"], tuple) else (group["kind"],)
        names = [device.name for kind in kinds for device in cell.devices if device.kind == kind]
        spec = {key: value for key, value in group.items() if key != "kind"}
        if spec["rings"]:
            groups.append({**spec, "devices": names})
            continue
        for index, name in enumerate(names):
            groups.append({**spec, "name": f"{spec['name']}_{name.lower()}", "devices": [name],
                           "taps": spec["taps"] if index == 0 else []})
    return groups


# table solves

def solve(function, low, high, what):
    """root of a rising function between low and high, by false position with the Illinois step"""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ValueError(f"{what} has no solution between {low:.4g} and {high:.4g}")
    side = 0
    for _ in range(STEPS):
        x = (low * f_high - high * f_low) / (f_high - f_low) if f_high > f_low else (low + high) / 2
        value = function(x)
        if abs(value) < TOLERANCE or high - low < TOLERANCE:
            return x
        if value > 0:
            high, f_high = x, value
            if side > 0:
                f_low /= 2
            side = 1
        else:
            low, f_low = x, value
            if side < 0:
                f_high /= 2
            side = -1
    raise ValueError(f"{what} did not converge in {STEPS} steps")


def inside(table, vds, vsb, what):
    if not table.vds[0] - 1e-9 <= vds <= table.vds[-1] + 1e-9:
        raise ValueError(f"{what} has a drain-source voltage of {vds:.3f} V, outside the table")
    if not table.vsb[0] - 1e-9 <= vsb <= table.vsb[-1] + 1e-9:
        raise ValueError(f"{what} has a source-bulk voltage of {vsb:.3f} V, outside the table")


def gate_voltage(table, id_w, l, vds=None, vsb=0.0, what="device", fingers=1):
    """operating point at which a device of this finger count carries id_w (A/um), vds=None for a diode"""
    low, high = float(table.vgs[0]), float(table.vgs[-1])
    if vds is None:
        low, high = max(low, float(table.vds[0])), min(high, float(table.vds[-1]))
    inside(table, low if vds is None else vds, vsb, what)

    def excess(vgs):
        return math.log(max(table.at_vgs(vgs, l, vgs if vds is None else vds, vsb, fingers)["id_w"], 1e-30) / id_w)

    vgs = solve(excess, low, high, f"the gate voltage of {what}")
    point = table.at_vgs(vgs, l, vgs if vds is None else vds, vsb, fingers)
    point["vgs"] = vgs
    return point


def drain_current(table, vgs, l, vds, vsb=0.0, what="device", fingers=1):
    """operating point of a device of this finger count at its gate and drain voltages, id_w in A/um"""
    inside(table, vds, vsb, what)
    point = table.at_vgs(vgs, l, vds, vsb, fingers)
    point["vgs"] = vgs
    return point


def settle(step, start, what):
    """fixed point of step, which maps a tuple of node voltages to the next"""
    nodes = tuple(start)
    for _ in range(ITERATIONS):
        following = tuple(step(nodes))
        if max(abs(a - b) for a, b in zip(following, nodes)) < SETTLED:
            return following
        nodes = following
    raise ValueError(f"{what} did not settle in {ITERATIONS} steps")


# resistors

def resistor_length(kit, ohm, name):
    """drawn length and segments of a resistor of this value"""
    res = kit.device("res")
    step = float(res["size_step"])
    length = round((ohm - float(res.get("head_ohm", 0.0))) / float(res["ohm_per_um"]) / step) * step
    segments = 2 * max(1, math.ceil(length / float(res["max_segment"])))
    if length / segments < float(res["min_segment"]) - 1e-9:
        raise ValueError(f"{name} of {ohm / 1e3:.2f} kOhm is shorter than {segments} segments of "
                         f"{res['min_segment']} um")
    return length, segments


def resistor_ohm(kit, length):
    res = kit.device("res")
    return float(res.get("head_ohm", 0.0)) + length * float(res["ohm_per_um"])


# sizing

def unit_ratio(figures, devices, ibias):
    """csa source unit current and its ratio p/q to ibias, q at most 4"""
    if "unit_current_ua" in figures and "ibias_ratio" in figures:
        p, q = (int(value) for value in figures["ibias_ratio"])
        unit = float(figures["unit_current_ua"]) * 1e-6
        if not 1 <= q <= 4 or p < 1:
            raise ValueError(f"the csa unit ratio {p}/{q} needs whole numbers with q from 1 to 4")
        if abs(unit - ibias * p / q) > 1e-6 * unit:
            raise ValueError(f"the csa unit current {unit * 1e6:.4g} uA is not {p}/{q} of ibias")
        return unit, Fraction(p, q)
    try:
        unit = float(figures["cascode_current_ua"]) * 1e-6 / int(devices["MSC"]["nf"])
    except KeyError as missing:
        raise KitError(f"the csa sizes give no {missing.args[0]} to find the unit current") from None
    ratio = Fraction(unit / ibias).limit_denominator(4)
    if ratio <= 0:
        raise ValueError(f"the csa unit current {unit * 1e6:.3g} uA is too small for a ratio of ibias")
    return unit, ratio


def check_needs(needs, reference, widths):
    """the needs of other blocks, each marked for reuse where it equals the reference diode"""
    checked = []
    nets = set(net for net, _ in BIAS_PORTS)
    for need in needs:
        try:
            net, kind = str(need["net"]), need["kind"]
            l, w, unit = float(need["l"]), float(need["w"]), float(need["unit_current"])
        except (KeyError, TypeError, ValueError):
            raise KitError(f"a bias need lacks net, kind, l, w or unit_current: {need!r}") from None
        if kind not in ("nmos", "pmos"):
            raise KitError(f"the bias need at {net} asks for a {kind}, not an nmos or a pmos")
        if unit <= 0:
            raise KitError(f"the bias need at {net} asks for {unit} A a finger")
        if abs(w - widths[kind]) > 1e-9:
            raise KitError(f"the bias need at {net} has fingers of {w:g} um, the tables hold {widths[kind]:g} um")
        same = kind == "nmos" and abs(l - reference["l"]) < 1e-9 and abs(unit / reference["unit"] - 1) < 1e-6
        if net == "vbn":
            if not same:
                raise KitError(f"a bias need at vbn must equal the reference diode: nmos, l={reference['l']:g} um, "
                               f"{reference['unit'] * 1e6:.4g} uA a finger")
            checked.append({"net": net, "kind": kind, "l": l, "w": w, "unit_current": unit, "reuse": True})
            continue
        if net in nets:
            raise KitError(f"the bias need at {net} takes a net that the bias block already drives")
        nets.add(net)
        checked.append({"net": net, "kind": kind, "l": l, "w": w, "unit_current": unit, "reuse": False})
    return checked


def whole_units(unit_need, unit_mirror, net, most=16, tolerance=0.02):
    """least diode fingers, and the mirror units that feed them, whose currents agree"""
    best = None
    for fingers in range(1, most + 1):
        units = max(1, round(fingers * unit_need / unit_mirror))
        error = abs(units * unit_mirror / (fingers * unit_need) - 1)
        if error <= tolerance:
            return fingers, units
        if best is None or error < best[2] - 1e-9:
            best = (fingers, units, error)
    raise ValueError(f"the bias need at {net}: {unit_need * 1e6:.4g} uA a finger is no whole ratio of the "
                     f"{unit_mirror * 1e6:.4g} uA mirror unit (nearest {best[1]} units on {best[0]} fingers, "
                     f"{best[2] * 100:.1f} % off)")


def collect_needs(sized):
    needs = []
    for name, entry in (sized or {}).items():
        if isinstance(entry, dict) and name != "bias":
            needs += list(entry.get("bias_needs", []))
    return needs


def plan_bias(kit, design, sized):
    try:
        spec = design["bias"]
    except KeyError:
        raise KitError("the design file has no [bias] section") from None
    missing = [key for key in DESIGN_KEYS if key not in spec]
    if missing:
        raise KitError(f"design [bias] gives no {', '.join(missing)}")
    try:
        csa = sized["csa"]
        devices, figures, rooms = csa["devices"], csa["figures"], csa["corners"]
    except (KeyError, TypeError):
        raise KitError("the bias block needs the csa sizes (devices, figures and corners) first") from None
    for name in CSA_DEVICES:
        if name not in devices:
            raise KitError(f"the csa sizes give no {name}")
    if not any(room.get("corner") == "tt" for room in rooms):
        raise KitError("the csa sizes hold no tt corner")
    width_n, width_p = finger_widths(kit)
    source = devices["MSB"]
    if (devices["MSC"]["kind"], devices["MSC"]["l"], devices["MSC"]["w"]) != ("pmos", source["l"], source["w"]):
        raise ValueError("the csa sources MSB and MSC are not of one unit, so one diode cannot bias both")
    if abs(float(source["w"]) - width_p) > 1e-9:
        raise ValueError(f"the csa source fingers are {source['w']} um, the tables hold {width_p} um")
    if spec.get("vcp") not in VCP_MODES:
        raise KitError(f"design [bias] vcp is {spec.get('vcp')!r}: use one of {', '.join(VCP_MODES)}")

    ibias = float(spec["ibias_ua"]) * 1e-6
    unit, ratio = unit_ratio(figures, devices, ibias)
    units = {name: int(spec[f"{name}_units"]) for name in ("vbp", "vcp", "vcn")}
    density_cn = float(figures["cascode_current_ua"]) * 1e-6 / int(devices["MCN"]["nf"])
    plan = {
        "ibias": ibias, "unit": unit, "ratio": [ratio.numerator, ratio.denominator], "vcp": spec["vcp"],
        "cascode": bool(spec["cascode"]), "units": units,
        "mirror_length": float(spec["mirror_length"]), "source_length": float(source["l"]),
        "ref_fingers": ratio.denominator, "vcn_length": float(devices["MCN"]["l"]),
        "vcn_fingers": max(1, round(units["vcn"] * ibias * ratio / density_cn)),
        "rcn_ohm": 0.0, "rcp_ohm": 0.0, "needs": [],
    }
    reference = {"l": plan["mirror_length"], "unit": ibias / ratio.denominator}
    for need in check_needs(collect_needs(sized), reference, {"nmos": width_n, "pmos": width_p}):
        if not need["reuse"]:
            mirror = ibias * ratio if need["kind"] == "nmos" else reference["unit"]
            need["fingers"], need["units"] = whole_units(need["unit_current"], mirror, need["net"])
        plan["needs"].append(need)
    return spec, plan


def sink_point(nmos, plan, gates, drain, lower, upper, fingers):
    """drain node of an nmos mirror device of this finger count under its cascode, and both operating points"""
    l = plan["mirror_length"]
    if not plan["cascode"]:
        return drain, drain_current(nmos, gates["vbn"], l, drain, what=lower, fingers=fingers), None
    top = gates["ibias"]

    def excess(x):
        below = drain_current(nmos, gates["vbn"], l, x, what=lower, fingers=fingers)["id_w"]
        above = drain_current(nmos, top - x, l, drain - x, vsb=x, what=upper, fingers=fingers)["id_w"]
        return math.log(below / above)

    floor = float(nmos.vds[0]) + 1e-6
    x = solve(excess, floor, min(top, drain) - floor, f"the drain of {lower}")
    return (x, drain_current(nmos, gates["vbn"], l, x, what=lower, fingers=fingers),
            drain_current(nmos, top - x, l, drain - x, vsb=x, what=upper, fingers=fingers))


def bias_point(kit, spec, plan, corner):
    """node voltages, branch currents and mirror margins of the bias block at a corner"""
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)
    factor = passive_scale(kit, "res", corner)
    p = plan["ratio"][0]
    l_mirror, l_source = plan["mirror_length"], plan["source_length"]
    density = plan["ibias"] / (plan["ref_fingers"] * width_n)
    margins = {}

    # reference, with its cascode diode on top
    reference = gate_voltage(nmos, density, l_mirror, what="MREF", fingers=plan["ref_fingers"])
    vbn = reference["vgs"]
    devices = {"MREF": operating_point(reference, plan["ibias"])}
    pin = vbn
    if plan["cascode"]:
        upper = gate_voltage(nmos, density, l_mirror, vsb=vbn, what="MREFC", fingers=plan["ref_fingers"])
        devices["MREFC"] = operating_point(upper, plan["ibias"])
        pin += upper["vgs"]
    gates = {"ibias": pin, "vbn": vbn}

    # vbp diode over its sink
    fingers = p * plan["units"]["vbp"]

    def vbp_branch(nodes):
        (pd,) = nodes
        _, lower, _ = sink_point(nmos, plan, gates, pd, "MNP", "MNPC", fingers)
        current = fingers * width_n * lower["id_w"]
        return (vdd - gate_voltage(pmos, current / (plan["units"]["vbp"] * width_p), l_source, what="MBP",
                                   fingers=plan["units"]["vbp"])["vgs"],)

    (pd,) = settle(vbp_branch, (vdd / 2,), f"the vbp branch at {corner}")
    sink, lower, upper = sink_point(nmos, plan, gates, pd, "MNP", "MNPC", fingers)
    current_bp = fingers * width_n * lower["id_w"]
    margins["MNP"] = sink - vdsat(lower["gm_id"])
    devices["MNP"] = operating_point(lower, current_bp)
    if upper:
        margins["MNPC"] = pd - sink - vdsat(upper["gm_id"])
        devices["MNPC"] = operating_point(upper, current_bp)
    diode = gate_voltage(pmos, current_bp / (plan["units"]["vbp"] * width_p), l_source, what="MBP",
                         fingers=plan["units"]["vbp"])
    devices["MBP"] = operating_point(diode, current_bp)
    vbp = pd

    # vcp, a drop below a diode of its own
    currents = {"ibias": plan["ibias"], "vbp": current_bp}
    if plan["vcp"] == "drop":
        fingers_q = p * plan["units"]["vcp"]
        drop = plan["rcp_ohm"] * factor

        def vcp_branch(nodes):
            (vcp,) = nodes
            current = fingers_q * width_n * drain_current(nmos, vbn, l_mirror, vcp, what="MNQ",
                                                          fingers=fingers_q)["id_w"]
            diode = gate_voltage(pmos, current / (plan["units"]["vcp"] * width_p), l_source, what="MBQ",
                                 fingers=plan["units"]["vcp"])
            return (vdd - diode["vgs"] - current * drop,)

        (vcp,) = settle(vcp_branch, (vdd / 4,), f"the vcp branch at {corner}")
        point = drain_current(nmos, vbn, l_mirror, vcp, what="MNQ", fingers=fingers_q)
        currents["vcp"] = fingers_q * width_n * point["id_w"]
        margins["MNQ"] = vcp - vdsat(point["gm_id"])
        diode = gate_voltage(pmos, currents["vcp"] / (plan["units"]["vcp"] * width_p), l_source, what="MBQ",
                             fingers=plan["units"]["vcp"])
        devices["MNQ"] = operating_point(point, currents["vcp"])
        devices["MBQ"] = operating_point(diode, currents["vcp"])
    else:
        vcp = 0.0
        devices["MTL"] = SWITCH

    # vcn, a diode over its resistor, fed by source units
    rcn = plan["rcn_ohm"] * factor

    def vcn_branch(nodes):
        (vcn,) = nodes
        current = plan["units"]["vcn"] * width_p * drain_current(pmos, vdd - vbp, l_source, vdd - vcn, what="MPC",
                                                                 fingers=plan["units"]["vcn"])["id_w"]
        low = current * rcn
        diode = gate_voltage(nmos, current / (plan["vcn_fingers"] * width_n), plan["vcn_length"], vsb=low,
                             what="MCB", fingers=plan["vcn_fingers"])
        return (low + diode["vgs"],)

    (vcn,) = settle(vcn_branch, (vdd / 2,), f"the vcn branch at {corner}")
    point = drain_current(pmos, vdd - vbp, l_source, vdd - vcn, what="MPC", fingers=plan["units"]["vcn"])
    currents["vcn"] = plan["units"]["vcn"] * width_p * point["id_w"]
    margins["MPC"] = vdd - vcn - vdsat(point["gm_id"])
    diode = gate_voltage(nmos, currents["vcn"] / (plan["vcn_fingers"] * width_n), plan["vcn_length"],
                         vsb=currents["vcn"] * rcn, what="MCB", fingers=plan["vcn_fingers"])
    devices["MPC"] = operating_point(point, currents["vcn"])
    devices["MCB"] = operating_point(diode, currents["vcn"])

    gates.update(vbp=vbp, vcp=vcp, vcn=vcn)
    for index, need in enumerate(plan["needs"], start=1):
        if not need["reuse"]:
            gate, current, margin, points = need_point((nmos, pmos, vdd), (width_n, width_p), plan, need, index,
                                                       gates, corner)
            gates[need["net"]], currents[need["net"]] = gate, current
            margins.update(margin)
            devices.update(points)
    return {"corner": corner, "vdd": vdd, "gates": gates, "currents": currents, "margin": margins,
            "supply_ua": sum(value for name, value in currents.items() if name != "ibias") * 1e6,
            "devices": devices}


def need_point(tables, widths, plan, need, index, gates, corner):
    """gate voltage, current and mirror margin of one extra output"""
    nmos, pmos, vdd = tables
    width_n, width_p = widths
    if need["kind"] == "nmos":
        mirror, diode, diode_table, width = f"MPN{index}", f"MDN{index}", nmos, width_p

        def source(gate):
            return drain_current(pmos, vdd - gates["vbp"], plan["source_length"], vdd - gate, what=mirror,
                                 fingers=need["units"])

        def level(vgs):
            return vgs

        def room(gate):
            return vdd - gate
    else:
        mirror, diode, diode_table, width = f"MNN{index}", f"MDP{index}", pmos, width_n

        def source(gate):
            return sink_point(nmos, plan, gates, gate, mirror, f"MNC{index}", need["units"])[1]

        def level(vgs):
            return vdd - vgs

        def room(gate):
            return gate

    def branch(nodes):
        (gate,) = nodes
        flow = need["units"] * width * source(gate)["id_w"]
        return (level(gate_voltage(diode_table, flow / (need["fingers"] * need["w"]), need["l"], what=diode,
                                   fingers=need["fingers"])["vgs"]),)

    (gate,) = settle(branch, (vdd / 2,), f"the {need['net']} branch at {corner}")
    point = source(gate)
    current = need["units"] * width * point["id_w"]
    margins = {mirror: room(gate) - vdsat(point["gm_id"])}
    held = gate_voltage(diode_table, current / (need["fingers"] * need["w"]), need["l"], what=diode,
                        fingers=need["fingers"])
    points = {mirror: operating_point(point, current), diode: operating_point(held, current)}
    if need["kind"] == "pmos" and plan["cascode"]:
        drain, lower, upper = sink_point(nmos, plan, gates, gate, mirror, f"MNC{index}", need["units"])
        margins = {mirror: drain - vdsat(lower["gm_id"]), f"MNC{index}": gate - drain - vdsat(upper["gm_id"])}
        points[f"MNC{index}"] = operating_point(upper, current)
    return gate, current, margins, points


# the csa on these gate voltages

def csa_sizes(csa):
    devices = csa["devices"]
    return ({name: float(devices[name]["l"]) for name in CSA_DEVICES},
            {name: int(devices[name]["nf"]) for name in CSA_DEVICES})


def csa_gates(kit, csa, corner, vbp, n1, n2):
    """vcn and vcp that put the csa's n1 and n2 here, with the source currents that vbp gives"""
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)
    length, nf = csa_sizes(csa)
    current_sb = nf["MSB"] * width_p * drain_current(pmos, vdd - vbp, length["MSB"], vdd - n1, what="MSB",
                                                     fingers=nf["MSB"])["id_w"]
    current_sc = nf["MSC"] * width_p * drain_current(pmos, vdd - vbp, length["MSC"], vdd - n2, what="MSC",
                                                     fingers=nf["MSC"])["id_w"]
    v_in = gate_voltage(nmos, (current_sb + current_sc) / (nf["MIN"] * width_n), length["MIN"], n1, what="MIN",
                        fingers=nf["MIN"])["vgs"]
    cascode_n = gate_voltage(nmos, current_sc / (nf["MCN"] * width_n), length["MCN"], v_in - n1, vsb=n1, what="MCN",
                             fingers=nf["MCN"])
    cascode_p = gate_voltage(pmos, current_sc / (nf["MCP"] * width_p), length["MCP"], n2 - v_in, vsb=vdd - n2,
                             what="MCP", fingers=nf["MCP"])
    return n1 + cascode_n["vgs"], n2 - cascode_p["vgs"]


def csa_point(kit, csa, corner, gates, start):
    """node voltages and saturation margins of the sized csa on these gate voltages"""
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)
    length, nf = csa_sizes(csa)
    vsg = vdd - gates["vbp"]
    floor = float(nmos.vds[0]) + 1e-6

    def sources(n1, n2):
        sb = drain_current(pmos, vsg, length["MSB"], vdd - n1, what="MSB", fingers=nf["MSB"])
        sc = drain_current(pmos, vsg, length["MSC"], vdd - n2, what="MSC", fingers=nf["MSC"])
        return sb, sc, nf["MSB"] * width_p * sb["id_w"], nf["MSC"] * width_p * sc["id_w"]

    def step(nodes):
        n1, n2, _ = nodes
        _, _, current_sb, current_sc = sources(n1, n2)
        v_in = gate_voltage(nmos, (current_sb + current_sc) / (nf["MIN"] * width_n), length["MIN"], n1,
                            what="MIN", fingers=nf["MIN"])["vgs"]
        density_n = current_sc / (nf["MCN"] * width_n)
        density_p = current_sc / (nf["MCP"] * width_p)

        def under(x):
            return x + gate_voltage(nmos, density_n, length["MCN"], v_in - x, vsb=x, what="MCN",
                                    fingers=nf["MCN"])["vgs"] - gates["vcn"]

        def over(x):
            return x - gate_voltage(pmos, density_p, length["MCP"], x - v_in, vsb=vdd - x,
                                    what="MCP", fingers=nf["MCP"])["vgs"] - gates["vcp"]

        n1 = solve(under, floor, v_in - floor, f"n1 under MCN at {corner}")
        n2 = solve(over, max(v_in + floor, vdd - float(pmos.vsb[-1]) + 1e-6), vdd - floor, f"n2 over MCP at {corner}")
        return n1, n2, v_in

    n1, n2, v_in = settle(step, (start["n1"], start["n2"], start["v_in"]), f"the csa operating point at {corner}")
    sb, sc, current_sb, current_sc = sources(n1, n2)
    points = {
        "MIN": gate_voltage(nmos, (current_sb + current_sc) / (nf["MIN"] * width_n), length["MIN"], n1, what="MIN",
                            fingers=nf["MIN"]),
        "MCN": gate_voltage(nmos, current_sc / (nf["MCN"] * width_n), length["MCN"], v_in - n1, vsb=n1, what="MCN",
                            fingers=nf["MCN"]),
        "MCP": gate_voltage(pmos, current_sc / (nf["MCP"] * width_p), length["MCP"], n2 - v_in, vsb=vdd - n2,
                            what="MCP", fingers=nf["MCP"]),
        "MSC": sc, "MSB": sb,
    }
    voltages = {"MIN": n1, "MCN": v_in - n1, "MCP": n2 - v_in, "MSC": vdd - n2, "MSB": vdd - n1}
    out_max = n2 - vdsat(points["MCP"]["gm_id"])
    return {"n1": n1, "n2": n2, "v_in": v_in, "current_ma": (current_sb + current_sc) * 1e3,
            "unit_ua": current_sb / nf["MSB"] * 1e6, "vds": voltages,
            "margin": {name: voltages[name] - vdsat(points[name]["gm_id"]) for name in CSA_DEVICES},
            "swing": out_max - v_in}


def size_resistors(kit, spec, plan, csa):
    """the drops that put n1 and n2 of the csa where its own sizing has them at tt"""
    nmos, pmos, vdd = corner_tables(kit, "tt")
    width_n, width_p = finger_widths(kit)
    figures = csa["figures"]
    gates = bias_point(kit, spec, plan, "tt")["gates"]
    vcn, vcp = csa_gates(kit, csa, "tt", gates["vbp"], float(figures["n1"]), float(figures["n2"]))

    # vcn: the diode over its resistor, at the current of its source units
    current = plan["units"]["vcn"] * width_p * drain_current(pmos, vdd - gates["vbp"], plan["source_length"],
                                                             vdd - vcn, what="MPC", fingers=plan["units"]["vcn"])["id_w"]
    density = current / (plan["vcn_fingers"] * width_n)

    def above(low):
        return low + gate_voltage(nmos, density, plan["vcn_length"], vsb=low, what="MCB",
                                  fingers=plan["vcn_fingers"])["vgs"] - vcn

    if above(0.0) >= 0:
        raise ValueError(f"the vcn diode alone sits above the {vcn:.3f} V that the csa needs at tt")
    ohms = {"RCN": solve(above, 0.0, min(vcn, float(nmos.vsb[-1])), "the vcn drop at tt") / current}

    # vcp: a drop below its own diode, at the sink current
    if plan["vcp"] == "drop":
        fingers = plan["ratio"][0] * plan["units"]["vcp"]
        sink = fingers * width_n * drain_current(nmos, gates["vbn"], plan["mirror_length"], vcp, what="MNQ",
                                                 fingers=fingers)["id_w"]
        diode = gate_voltage(pmos, sink / (plan["units"]["vcp"] * width_p), plan["source_length"], what="MBQ",
                             fingers=plan["units"]["vcp"])
        if vdd - diode["vgs"] <= vcp:
            raise ValueError(f"the vcp diode sits at {vdd - diode['vgs']:.3f} V, under the {vcp:.3f} V that the "
                             f"csa needs on vcp at tt")
        ohms["RCP"] = (vdd - diode["vgs"] - vcp) / sink
    ohms.update({name: float(spec["filter_kohm"]) * 1e3 for name in ("RBN", "RBP", "RCF")})

    # drawn lengths, and the values they give
    drawn = {}
    for name, ohm in ohms.items():
        length, segments = resistor_length(kit, ohm, name)
        drawn[name] = {"kind": "res", "w": float(kit.device("res")["width"]), "l": length, "segments": segments}
    plan["rcn_ohm"] = resistor_ohm(kit, drawn["RCN"]["l"])
    if "RCP" in drawn:
        plan["rcp_ohm"] = resistor_ohm(kit, drawn["RCP"]["l"])
    return drawn


def size(kit, design, sized=None):
    spec, plan = plan_bias(kit, design, sized)
    csa = sized["csa"]
    resistors = size_resistors(kit, spec, plan, csa)
    width_n, width_p = finger_widths(kit)

    # every corner: the bias, then the csa on its gate voltages
    corners = []
    for room in csa["corners"]:
        point = bias_point(kit, spec, plan, room["corner"])
        amplifier = csa_point(kit, csa, room["corner"], point["gates"], room)
        corners.append({**point, "csa": amplifier, "wanted": dict(room["bias"]),
                        "margin": {**amplifier["margin"], **point["margin"]}})
    least = check_headroom(corners)

    p = plan["ratio"][0]
    side = mim_side(kit.device("mim"), float(spec["filter_pf"]) * 1e-12)
    mirror = {"kind": "nmos", "w": width_n, "l": plan["mirror_length"]}
    source = {"kind": "pmos", "w": width_p, "l": plan["source_length"]}
    sizes = {
        "MREF": {**mirror, "nf": plan["ref_fingers"]}, "MREFC": {**mirror, "nf": plan["ref_fingers"]},
        "MNP": {**mirror, "nf": p * plan["units"]["vbp"]}, "MNPC": {**mirror, "nf": p * plan["units"]["vbp"]},
        "MNQ": {**mirror, "nf": p * plan["units"]["vcp"]},
        "MBP": {**source, "nf": plan["units"]["vbp"]}, "MBQ": {**source, "nf": plan["units"]["vcp"]},
        "MPC": {**source, "nf": plan["units"]["vcn"]},
        "MCB": {"kind": "nmos", "w": width_n, "l": plan["vcn_length"], "nf": plan["vcn_fingers"]},
        "MTL": {"kind": "nmos", "w": width_n, "l": float(kit.device("nmos")["min_length"]), "nf": 1},
        **resistors,
        **{name: {"kind": "mim", "w": side, "l": side} for name in ("CBN", "CBP", "CCN")},
    }
    for index, need in enumerate(plan["needs"], start=1):
        if need["kind"] == "nmos":
            sizes[f"MPN{index}"] = {**source, "nf": need.get("units", 0)}
            sizes[f"MDN{index}"] = {"kind": "nmos", "w": need["w"], "l": need["l"], "nf": need.get("fingers", 0)}
        else:
            sizes[f"MNN{index}"] = {**mirror, "nf": need.get("units", 0)}
            sizes[f"MNC{index}"] = {**mirror, "nf": need.get("units", 0)}
            sizes[f"MDP{index}"] = {"kind": "pmos", "w": need["w"], "l": need["l"], "nf": need.get("fingers", 0)}
    members, ports = topology(plan["vcp"], plan["cascode"], plan["needs"])
    devices = {name: {**sizes[name], "pins": pins} for name, _, pins in members}

    figures = {
        "ibias_ua": plan["ibias"] * 1e6, "csa_unit_ua": plan["unit"] * 1e6, "ibias_ratio": plan["ratio"],
        "mirror_unit_ua": plan["ibias"] * p / plan["ratio"][1] * 1e6, "vcp_mode": plan["vcp"],
        "cascoded_sink": plan["cascode"], "rcn_kohm": plan["rcn_ohm"] * 1e-3, "rcp_kohm": plan["rcp_ohm"] * 1e-3,
        "filter_kohm": float(spec["filter_kohm"]), "filter_pf": mim_farad(kit.device("mim"), side) * 1e12,
        "least_margin_corner": least[0], "least_margin_device": least[1], "least_margin_v": least[2],
    }
    typical = next(room for room in corners if room["corner"] == "tt")
    return {"devices": devices, "ports": [list(port) for port in ports], "figures": figures,
            "operating_point": typical["devices"],
            "corners": [{key: value for key, value in room.items() if key != "devices"} for room in corners],
            "needs": plan["needs"]}


def report(kit, bias):
    figures = bias["figures"]
    lines = [f"# bias sizing, {kit.name}", "",
             "Gate voltages and currents from the gm/ID tables at every corner, and the csa solved on these gate "
             "voltages.", "", "| device | kind | finger w (um) | l (um) | fingers | d or p | g | s or m |",
             "|---|---|---|---|---|---|---|---|"]
    for name, device in bias["devices"].items():
        count = device.get("nf", device.get("segments", 1))
        pins = device["pins"]
        ends = [pins.get("d", pins.get("p", pins.get("top"))), pins.get("g", ""),
                pins.get("s", pins.get("m", pins.get("bottom")))]
        lines.append(f"| {name} | {device['kind']} | {device['w']:g} | {device['l']:g} | {count} | "
                     + " | ".join(ends) + " |")
    lines += ["", "| figure | value |", "|---|---|"]
    for name, value in figures.items():
        lines.append(f"| {name} | {value:.4g} |" if isinstance(value, float) else f"| {name} | {value} |")

    lines += ["", "Gate voltages made by the block, with those that hold the csa's tt currents beside them, in V.", "",
              "| corner | ibias pin | vbn | vbp | wanted | vcp | wanted | vcn | wanted |",
              "|---|---|---|---|---|---|---|---|---|"]
    for room in bias["corners"]:
        gates, wanted = room["gates"], room["wanted"]
        lines.append(f"| {room['corner']} | {gates['ibias']:.3f} | {gates['vbn']:.3f} | "
                     + " | ".join(f"{gates[name]:.3f} | {wanted[name]:.3f}" for name in ("vbp", "vcp", "vcn")) + " |")

    branches = [name for name in bias["corners"][0]["currents"] if name != "ibias"]
    lines += ["", "Branch currents from avdd, in uA, and the csa that these gate voltages bias.", "",
              "| corner | " + " | ".join(branches) + " | avdd total | with ibias | csa (mA) | csa unit (uA) |",
              "|---|" + "---|" * (len(branches) + 4)]
    for room in bias["corners"]:
        currents = room["currents"]
        lines.append(f"| {room['corner']} | " + " | ".join(f"{currents[name] * 1e6:.2f}" for name in branches)
                     + f" | {room['supply_ua']:.1f} | {room['supply_ua'] + currents['ibias'] * 1e6:.1f} | "
                     f"{room['csa']['current_ma']:.4f} | {room['csa']['unit_ua']:.2f} |")

    names = list(bias["corners"][0]["margin"])
    lines += ["", "Node voltages of the csa and the saturation margin of every device, in V, as in the csa "
              "headroom table.", "",
              "| corner | n1 | n2 | out dc | swing | " + " | ".join(names) + " |",
              "|---|" + "---|" * (len(names) + 4)]
    for room in bias["corners"]:
        amplifier, margin = room["csa"], room["margin"]
        lines.append(f"| {room['corner']} | {amplifier['n1']:.3f} | {amplifier['n2']:.3f} | "
                     f"{amplifier['v_in']:.3f} | {amplifier['swing']:.3f} | " + " | ".join(f"{margin[name]:.3f}" for name in names) + " |")
    return "\n".join(lines) + "\n"


# layout

def draw_bias(canvas, cell, sizes, drawn):
    top = canvas.layout.create_cell(cell.name)
    segments = {name: int(device["segments"]) for name, device in sizes["bias"]["devices"].items()
                if device["kind"] == "res"}
    pins = build_row(canvas, top, cell, bias_groups(cell), segments=segments)
    return top, route_block(canvas, top, cell, pins)


BLOCK = Block(name="bias", cell=bias_cell, draw=draw_bias, ports=tuple(BIAS_PORTS),
              devices=tuple(BIAS_DEVICES), groups=tuple(BIAS_GROUPS), size=size, report=report)
