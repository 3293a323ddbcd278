import math

import numpy as np

from kutsizer import noise
from kutsizer.circuit import POLARITY, Block, sized_cell
from kutsizer.kit import KitError
from kutsizer.layout.place import build_row, route_block
from kutsizer.layout.primitives import Canvas
from kutsizer.layout.wiring import net_capacitance
from kutsizer.sizing import (at_current, corner_tables, finger_widths, junction, least_margin, mim_farad,
                             mim_side, operating_point, passive_scale, vdsat)
from kutsizer.tables import BOLTZMANN, capacitance, load_table

SHAPER_PORTS = [
    ("in", "input"), ("vref", "input"), ("out", "output"), ("vbp", "input"), ("vbt", "input"), ("vcn", "input"),
    ("avdd", "inout"), ("avss", "inout"),
]

# both resistors are parallel units of one length, so their ratio holds at every corner
LOAD_UNITS = 2
DEGENERATION_UNITS = 16

# device, kind, terminals (the pair takes the pmos kind of the design)
SHAPER_DEVICES = [
    ("M1", "pmos", {"d": "d1", "g": "in", "s": "s1", "b": "avdd"}),
    ("M2", "pmos", {"d": "out", "g": "ref", "s": "s2", "b": "avdd"}),
    ("MT1", "pmos", {"d": "s1", "g": "vbt", "s": "avdd", "b": "avdd"}),
    ("MT2", "pmos", {"d": "s2", "g": "vbt", "s": "avdd", "b": "avdd"}),
    ("MM1", "nmos", {"d": "d1", "g": "d1", "s": "avss", "b": "avss"}),
    ("MM2", "nmos", {"d": "out", "g": "d1", "s": "avss", "b": "avss"}),
    *[(f"RS{index}", "res", {"p": "s1", "m": "s2", "b": "avss"}) for index in range(DEGENERATION_UNITS)],
    *[(f"RL{index}", "res", {"p": "out", "m": "vref", "b": "avss"}) for index in range(LOAD_UNITS)],
    ("C2", "mim", {"top": "out", "bottom": "vref"}),
    ("MRI", "nmos", {"d": "n1", "g": "ref", "s": "avss", "b": "avss"}),
    ("MRC", "nmos", {"d": "ref", "g": "vcn", "s": "n1", "b": "avss"}),
    ("MRS", "pmos", {"d": "ref", "g": "vbp", "s": "avdd", "b": "avdd"}),
]

SHAPER_GROUPS = [
    {"name": "pair", "devices": ["M1", "M2"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
    {"name": "sources", "devices": ["MT1", "MT2", "MRS"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
    {"name": "nmos", "devices": ["MM1", "MM2", "MRI", "MRC"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "load", "devices": [f"RS{index}" for index in range(DEGENERATION_UNITS)]
     + [f"RL{index}" for index in range(LOAD_UNITS)] + ["C2"],
     "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
]

CORNER_ITERATIONS = 5

# drawings of the cell that C2 and the wiring on out get to agree
WIRING_PASSES = 6


# circuit

def shaper_cell(sizes):
    return sized_cell("shaper", SHAPER_PORTS, SHAPER_DEVICES, sizes)


# sizing

def need(mapping, *keys):
    for key in keys:
        if not isinstance(mapping, dict) or key not in mapping:
            raise KitError(f"the csa sizes lack {'/'.join(keys)}, which the shaper copies")
        mapping = mapping[key]
    return mapping


def csa_facts(entry):
    """the sizes of the csa that the replica copies"""
    devices, figures, corners = need(entry, "devices"), need(entry, "figures"), need(entry, "corners")
    for room in corners:
        for keys in (("corner",), ("vdd",), ("v_in",), ("n1",), ("bias", "vbp"), ("bias", "vcn"), ("vds", "MSC")):
            need(room, *keys)
    try:
        facts = {
            "fingers_in": int(devices["MIN"]["nf"]), "l_in": float(devices["MIN"]["l"]),
            "w_in": float(devices["MIN"]["w"]),
            "fingers_cn": int(devices["MCN"]["nf"]), "l_cn": float(devices["MCN"]["l"]),
            "units_sb": int(devices["MSB"]["nf"]), "units_sc": int(devices["MSC"]["nf"]),
            "l_src": float(devices["MSB"]["l"]), "w_src": float(devices["MSB"]["w"]),
            "cascode_current": float(figures["cascode_current_ua"]) * 1e-6,
        }
        unit = figures.get("unit_current_ua")
        facts["unit_current"] = (float(unit) * 1e-6 if unit is not None
                                 else facts["cascode_current"] / facts["units_sc"])
    except (KeyError, TypeError) as error:
        raise KitError(f"the csa sizes lack {error}, which the shaper copies") from None
    facts["corners"] = {room["corner"]: room for room in corners}
    return facts


def replica_ratio(fingers, units, match, least=1):
    """smallest (input fingers, source units) of at least least fingers whose units per finger lie within
    match of the csa's"""
    ratio = units / fingers
    for count in range(min(least, fingers), fingers + 1):
        copies = max(1, round(count * ratio))
        if abs(copies / (count * ratio) - 1) <= match + 1e-12:
            return count, copies
    raise ValueError(f"no replica within {match:.0%} of {units} units over {fingers} fingers")


def replica_point(kit, facts, replica, room, corner):
    """ref and the csa's own dc level at a corner, each from the tables at its own current and drain voltage"""
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, _ = finger_widths(kit)
    n1, vbp, vcn = room["n1"], room["bias"]["vbp"], room["bias"]["vcn"]

    # a source unit's current follows its own drain voltage, and the csa's second branch sets the unit
    def unit_share(vsd, fingers):
        point = pmos.at_vgs(vgs=vdd - vbp, l=facts["l_src"], vds=vsd, fingers=fingers)
        held = pmos.at_vgs(vgs=vdd - vbp, l=facts["l_src"], vds=vdd - n1, fingers=facts["units_sb"])
        return point["id_w"] / held["id_w"]

    unit = facts["unit_current"]
    csa_current = unit * (facts["units_sb"] + facts["units_sc"] * unit_share(room["vds"]["MSC"], facts["units_sc"]))
    out_dc = at_current(nmos, csa_current / (facts["fingers_in"] * width_n), facts["l_in"], n1,
                        fingers=facts["fingers_in"])["vgs"]

    ref, n1_replica = out_dc, n1
    for _ in range(CORNER_ITERATIONS):
        current = replica["units"] * unit * unit_share(vdd - ref, replica["units"])
        cascode = at_current(nmos, current / (replica["fingers_cn"] * width_n), facts["l_cn"],
                             max(ref - n1_replica, 0.05), vsb=n1_replica, fingers=replica["fingers_cn"])
        n1_replica = vcn - cascode["vgs"]
        if n1_replica <= 0:
            raise ValueError(f"the replica input device has no drain voltage at {corner} ({n1_replica:.3f} V)")
        point = at_current(nmos, current / (replica["fingers_in"] * width_n), facts["l_in"], n1_replica,
                           fingers=replica["fingers_in"])
        ref = point["vgs"]
    source_point = pmos.at_vgs(vgs=vdd - vbp, l=facts["l_src"], vds=vdd - ref, fingers=replica["units"])

    # ref carries the noise of the replica's input device and its sources, over the input's gm
    noise = (point["sth_w"] * replica["fingers_in"] * width_n + source_point["sth_w"] * replica["units"]
             * facts["w_src"]) / (point["gm_id"] * current) ** 2
    return {"ref": ref, "out_dc": out_dc, "n1": n1_replica, "current": current, "noise": noise,
            "gm_id_in": point["gm_id"], "gm_id_cn": cascode["gm_id"], "gm_id_src": source_point["gm_id"],
            "devices": {"MRI": operating_point(point, current), "MRC": operating_point(cascode, current),
                        "MRS": operating_point(source_point, current)},
            "points": {"MRI": point, "MRC": cascode, "MRS": source_point}}


def evaluate(kit, design, facts, devices, values, corner):
    """every predicted figure of the sized shaper at one corner, with the tail and unit currents held"""
    spec = design["shaper"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    pair = load_table(kit, devices["M1"]["kind"], corner)
    room = facts["corners"][corner]
    vref = float(spec["vref"])
    tail_unit = float(spec["tail_unit_ua"]) * 1e-6
    replica = {"fingers_in": devices["MRI"]["nf"], "fingers_cn": devices["MRC"]["nf"], "units": devices["MRS"]["nf"]}
    copy = replica_point(kit, facts, replica, room, corner)

    # the bias block copies the tail unit from a diode of its own kind, so the tails carry the unit
    # current at their own drain voltage
    diode = at_current(pmos, tail_unit / devices["MT1"]["w"], devices["MT1"]["l"], 0.5)
    for _ in range(CORNER_ITERATIONS):
        diode = at_current(pmos, tail_unit / devices["MT1"]["w"], devices["MT1"]["l"], diode["vgs"])

    # mirror, pair and tails settle together. The mirror sets its own drain, the pair's source sits
    # one source-gate voltage above the csa level, and the tails' current follows that source.
    current = devices["MT1"]["nf"] * tail_unit
    d1, source = 0.5, room["v_in"] + 0.5
    for _ in range(CORNER_ITERATIONS):
        mirror = at_current(nmos, current / (devices["MM1"]["nf"] * devices["MM1"]["w"]), devices["MM1"]["l"], d1,
                            fingers=devices["MM1"]["nf"])
        d1 = mirror["vgs"]
        if source - d1 <= 0:
            raise ValueError(f"the shaper pair has no source-drain voltage at {corner} ({source - d1:.3f} V)")
        point = at_current(pair, current / (devices["M1"]["nf"] * devices["M1"]["w"]), devices["M1"]["l"],
                           source - d1, vsb=max(vdd - source, 0.0), fingers=devices["M1"]["nf"])
        source = room["v_in"] + point["vgs"]
        tail = pmos.at_vgs(vgs=diode["vgs"], l=devices["MT1"]["l"], vds=vdd - source, fingers=devices["MT1"]["nf"])
        current = tail["id_w"] * devices["MT1"]["w"] * devices["MT1"]["nf"]
    gm = point["gm_id"] * current
    source_conductance = (point["gm_id"] + point["gmb_id"] + point["gds_id"]) * current

    # both halves apart, with the mirror output and M2 at vref and the mirror input and M1 at d1
    vsg = source - room["v_in"]
    pair_out = pair.at_vgs(vgs=vsg, l=devices["M2"]["l"], vds=source - vref, vsb=vdd - source,
                           fingers=devices["M2"]["nf"])
    pair_in = pair.at_vgs(vgs=vsg, l=devices["M1"]["l"], vds=source - d1, vsb=vdd - source, fingers=devices["M1"]["nf"])
    mirror_out = nmos.at_vgs(vgs=d1, l=devices["MM2"]["l"], vds=vref, fingers=devices["MM2"]["nf"])
    pair_skew = pair_out["id_w"] / pair_in["id_w"] - 1
    mirror_skew = mirror_out["id_w"] / mirror["id_w"] - 1

    # passives at the corner, and both drains beside r2 on out, M2's raised by its degenerated source
    rs = values["rs"] * passive_scale(kit, "res", corner)
    r2 = values["r2"] * passive_scale(kit, "res", corner)
    drains = output_conductance(mirror_out["gds_id"] * current, pair_out["gds_id"] * current,
                                source_conductance, rs)
    r_out = r2 / (1 + r2 * drains)

    # The mirror copies the current through MM2's gate-drain capacitance back onto out. Half the
    # signal passes the mirror's own pole at d1.
    width_m = devices["MM1"]["w"] * devices["MM1"]["nf"]
    width_pair = devices["M1"]["w"] * devices["M1"]["nf"]
    fingers_pair, fingers_m = devices["M1"]["nf"], devices["MM1"]["nf"]
    c_out = (capacitance(pair_out, "cgd", width_pair, fingers_pair)
             + 2 * capacitance(mirror_out, "cgd", width_m, fingers_m)
             + junction(pair_out, width_pair, fingers_pair) + junction(mirror_out, width_m, fingers_m))
    c_d1 = (2 * capacitance(mirror, "cgg", width_m, fingers_m) + capacitance(pair_in, "cgd", width_pair, fingers_pair)
            + junction(pair_in, width_pair, fingers_pair) + junction(mirror, width_m, fingers_m))
    tau_mirror = c_d1 / (mirror["gm_id"] * current)
    c2 = values["c2"] * mim_at(kit, devices["C2"]["w"], corner) / mim_at(kit, devices["C2"]["w"], "tt") \
        if "C2" in devices else values["c2"]
    transconductance = 2 * gm / (2 + source_conductance * rs)
    gain = transconductance * r_out
    tau = r_out * (c2 + c_out + values.get("wiring", 0.0))

    # baseline from the replica's error, and from the drain voltages of both halves apart as an
    # input offset of the pair and an error current of the mirror
    replica_error = copy["ref"] - copy["out_dc"]
    baseline = gain * (pair_skew / point["gm_id"] - replica_error) - r_out * current * mirror_skew

    # White noise at the input. A current at out is referred through the transconductance, one at
    # a source through the share that crosses rs, and ref adds the replica's own noise.
    kelvin = float(kit.corner(corner)["temp"]) + 273.15
    thermal = 4 * BOLTZMANN * kelvin
    transfer = 1 / transconductance
    crossing = source_conductance * rs / (2 * gm)
    parts = {
        "pair": 2 * point["sth_w"] * devices["M1"]["w"] * devices["M1"]["nf"] / gm ** 2,
        "rs": thermal / rs * (2 * crossing) ** 2,
        "tail": 2 * tail["sth_w"] * devices["MT1"]["w"] * devices["MT1"]["nf"] * crossing ** 2,
        "mirror": 2 * mirror["sth_w"] * devices["MM1"]["w"] * devices["MM1"]["nf"] * transfer ** 2,
        "r2": thermal / r2 * transfer ** 2,
        "replica": copy["noise"],
    }

    # the whole small-signal network, with ref held by the replica alone
    members = {"M1": (point, current), "M2": (pair_out, current), "MT1": (tail, current), "MT2": (tail, current),
               "MM1": (mirror, current), "MM2": (mirror_out, current),
               **{name: (copy["points"][name], copy["current"]) for name in ("MRI", "MRC", "MRS")}}
    network = small_signal(devices, members, rs, r2, c2 + values.get("wiring", 0.0))
    freqs = noise.log_grid()
    response = np.abs(network.transfer("out", freqs)[:, network.index("in")]) * SOURCE_OHM
    network_f3db = noise.minus_3db(freqs, response)

    sat_pair = vdsat(point["gm_id"])
    sat_mirror = vdsat(mirror["gm_id"])
    margin = {
        "MT": vdd - source - vdsat(tail["gm_id"]),
        "M1": source - d1 - sat_pair,
        "M2": source - vref - sat_pair,
        "MM2": vref - sat_mirror,
        "MRI": copy["n1"] - vdsat(copy["gm_id_in"]),
        "MRC": copy["ref"] - copy["n1"] - vdsat(copy["gm_id_cn"]),
        "MRS": vdd - copy["ref"] - vdsat(copy["gm_id_src"]),
    }
    return {
        "corner": corner, "vdd": vdd, "in": room["v_in"], "ref": copy["ref"], "replica_error": replica_error,
        "source": source, "d1": d1, "gm": gm, "gm_id_pair": point["gm_id"], "gm_id_tail": tail["gm_id"],
        "tau_mirror": tau_mirror, "f3db": corner_frequency(tau, tau_mirror), "network_f3db": network_f3db,
        "network_gain": float(response[0]),
        "rs": rs, "r2": r2, "r_out": r_out, "gds_mirror": mirror_out["gds_id"] * current,
        "gds_pair": pair_out["gds_id"] * current, "source_conductance": source_conductance,
        "c2": c2, "c_out": c_out, "gain": gain, "tau": tau,
        "baseline": baseline, "noise": sum(parts.values()), "noise_parts": parts,
        "current": 2 * current + copy["current"], "pair_current": current, "replica_current": copy["current"],
        "input_cap": capacitance(point, "cgg", width_pair, fingers_pair),
        "margin": margin, "swing_up": source - sat_pair - vref,
        "devices": {"M1": operating_point(point, current), "M2": operating_point(pair_out, current),
                    "MT1": operating_point(tail, current), "MT2": operating_point(tail, current),
                    "MM1": operating_point(mirror, current), "MM2": operating_point(mirror_out, current),
                    **copy["devices"]},
    }


# the input is driven through this resistance, and the transfer scaled back by it
SOURCE_OHM = 1.0

# device terminals in the network, with vbt, vcn, vbp, vref and both rails at AC ground
NETWORK_PINS = {
    "M1": {"d": "d1", "g": "in", "s": "s1", "b": "avdd"}, "M2": {"d": "out", "g": "ref", "s": "s2", "b": "avdd"},
    "MT1": {"d": "s1", "g": "vbt", "s": "avdd", "b": "avdd"}, "MT2": {"d": "s2", "g": "vbt", "s": "avdd", "b": "avdd"},
    "MM1": {"d": "d1", "g": "d1", "s": "avss", "b": "avss"}, "MM2": {"d": "out", "g": "d1", "s": "avss", "b": "avss"},
    "MRI": {"d": "n1", "g": "ref", "s": "avss", "b": "avss"}, "MRC": {"d": "ref", "g": "vcn", "s": "n1", "b": "avss"},
    "MRS": {"d": "ref", "g": "vbp", "s": "avdd", "b": "avdd"},
}


def small_signal(devices, members, rs, r2, c_load):
    """the shaper around its operating point, every device with its table capacitances and drain junction

    Left out: the capacitance of the resistors and the bottom plate of C2, and the impedance of the
    bias lines.
    """
    network = noise.Network(("in", "out", "d1", "s1", "s2", "ref", "n1"))
    for name, (point, current) in members.items():
        fingers = devices[name]["nf"]
        width = devices[name]["w"] * fingers
        pins = NETWORK_PINS[name]
        network.table_transistor(pins, point, current, width, fingers)
        network.capacitor(pins["d"], pins["b"], junction(point, width, fingers))
    network.resistor("in", "avss", SOURCE_OHM)
    network.resistor("s1", "s2", rs)
    network.resistor("out", "vref", r2)
    network.capacitor("out", "vref", c_load)
    return network


def corner_frequency(tau, tau_mirror):
    """-3 dB frequency of out's pole with half the signal through the mirror's pole"""
    def loss(frequency):
        omega = 2 * math.pi * frequency
        through = (1 + 1 / complex(1, omega * tau_mirror)) / 2
        return abs(through / complex(1, omega * tau)) ** 2 - 0.5

    low, high = 0.0, 1 / (2 * math.pi * tau)
    while loss(high) > 0:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if loss(middle) > 0 else (low, middle)
    return (low + high) / 2


def output_conductance(mirror_gds, pair_gds, source_conductance, rs):
    """conductance of both drains on out; a current through M2's channel reaches out twice, once
    through the mirror, after the tails and rs have taken their share"""
    return mirror_gds + 2 * pair_gds / (2 + source_conductance * rs)


def load_for_gain(gain, gm, source_conductance, conductance, ratio):
    """r2 that gives the gain with rs = r2 / ratio and the drains' conductance beside r2"""
    # gain * (2 + k * r2 / ratio) * (1 + g * r2) = 2 * gm * r2, the root that holds without g
    k, g = source_conductance, conductance
    a = gain * k * g / ratio
    b = 2 * gain * g + gain * k / ratio - 2 * gm
    c = 2 * gain
    if a == 0:
        root = -c / b if b < 0 else -1.0
    else:
        discriminant = b * b - 4 * a * c
        root = (-b - math.sqrt(discriminant)) / (2 * a) if discriminant >= 0 and b < 0 else -1.0
    if root <= 0:
        raise ValueError(f"no load resistance gives a gain of {gain:g} with rs at 1/{ratio:g} of it "
                         f"and {conductance * 1e6:.1f} uS on out")
    return root


def resistor_unit(kit, r2):
    """length and segments of the resistor unit, LOAD_UNITS of which in parallel make r2"""
    res = kit.device("res")
    head = float(res.get("head_ohm", 0.0))
    length = (r2 * LOAD_UNITS - head) / float(res["ohm_per_um"])
    step = float(res["size_step"])
    length = round(length / step) * step
    segments = 2 * max(1, math.ceil(length / float(res["max_segment"])))
    if length / segments < float(res["min_segment"]) - 1e-9:
        raise ValueError(f"the shaper's resistor unit of {length:.2f} um is too short for {segments} segments of "
                         f"at least {res['min_segment']} um: raise the load resistance")
    return length, segments, float(res["ohm_per_um"]) * length + head


def size(kit, design, sized):
    spec = design["shaper"]
    gain_low, gain_high = (float(value) for value in spec["gain_range"])
    if not gain_low <= float(spec["gain"]) <= gain_high:
        raise ValueError(f"the shaper gain {spec['gain']} lies outside {gain_low:g} to {gain_high:g}")
    if not sized or "csa" not in sized:
        raise KitError("the shaper is sized after the csa, and the sizes hold no csa")
    facts = csa_facts(sized["csa"])
    kind = spec["pair_kind"]
    if POLARITY.get(kind) != "pmos":
        raise KitError(f"the shaper pair kind {kind} is no pmos kind")
    nmos, pmos, vdd = corner_tables(kit, "tt")
    pair = load_table(kit, kind, "tt")
    width_n, width_p = finger_widths(kit)
    width_pair = float(kit.device(kind)["finger_width"])
    room = facts["corners"]["tt"]

    # replica of the csa input branch
    count, copies = replica_ratio(facts["fingers_in"], facts["units_sb"] + facts["units_sc"],
                                  float(spec["replica_match"]), int(spec["replica_fingers_min"]))
    cascode_density = facts["cascode_current"] / facts["fingers_cn"]
    fingers_rc = max(1, round(copies * facts["unit_current"] / cascode_density))

    # tails, mirror and pair at the tail current
    current = int(spec["tail_units"]) * float(spec["tail_unit_ua"]) * 1e-6
    point_m = nmos.lookup(gm_id=spec["mirror_gm_id"], l=spec["mirror_length"], vds=0.5)
    for _ in range(CORNER_ITERATIONS):
        point_m = nmos.lookup(gm_id=spec["mirror_gm_id"], l=spec["mirror_length"], vds=point_m["vgs"])
    fingers_m = max(1, round(current / (point_m["id_w"] * width_n)))
    d1 = point_m["vgs"]
    source = room["v_in"] + 0.5
    for _ in range(CORNER_ITERATIONS):
        point_p = pair.lookup(gm_id=spec["pair_gm_id"], l=spec["pair_length"], vds=source - d1, vsb=vdd - source)
        source = room["v_in"] + point_p["vgs"]
    fingers_p = max(1, round(current / (point_p["id_w"] * width_pair)))

    devices = {
        "M1": {"kind": kind, "w": width_pair, "l": spec["pair_length"], "nf": fingers_p},
        "M2": {"kind": kind, "w": width_pair, "l": spec["pair_length"], "nf": fingers_p},
        "MT1": {"kind": "pmos", "w": width_p, "l": spec["tail_length"], "nf": int(spec["tail_units"])},
        "MT2": {"kind": "pmos", "w": width_p, "l": spec["tail_length"], "nf": int(spec["tail_units"])},
        "MM1": {"kind": "nmos", "w": width_n, "l": spec["mirror_length"], "nf": fingers_m},
        "MM2": {"kind": "nmos", "w": width_n, "l": spec["mirror_length"], "nf": fingers_m},
        "MRI": {"kind": "nmos", "w": facts["w_in"], "l": facts["l_in"], "nf": count},
        "MRC": {"kind": "nmos", "w": width_n, "l": facts["l_cn"], "nf": fingers_rc},
        "MRS": {"kind": "pmos", "w": facts["w_src"], "l": facts["l_src"], "nf": copies},
    }

    # r2 from the gain at the tt gm, rs a fixed fraction of it, c2 from the time constant
    ratio = DEGENERATION_UNITS / LOAD_UNITS
    probe = evaluate(kit, design, facts, devices, {"rs": 1.0, "r2": 1.0, "c2": 0.0}, "tt")
    gm = probe["gm"]
    source_conductance = probe["source_conductance"]
    r2_target = load_for_gain(float(spec["gain"]), gm, source_conductance, 0.0, ratio)
    for _ in range(CORNER_ITERATIONS):
        conductance = output_conductance(probe["gds_mirror"], probe["gds_pair"], source_conductance,
                                         r2_target / ratio)
        r2_target = load_for_gain(float(spec["gain"]), gm, source_conductance, conductance, ratio)
    length, segments, unit_ohm = resistor_unit(kit, r2_target)
    res = kit.device("res")
    for index in range(DEGENERATION_UNITS):
        devices[f"RS{index}"] = {"kind": "res", "w": res["width"], "l": length, "segments": segments}
    for index in range(LOAD_UNITS):
        devices[f"RL{index}"] = {"kind": "res", "w": res["width"], "l": length, "segments": segments}
    values = {"rs": unit_ohm / DEGENERATION_UNITS, "r2": unit_ohm / LOAD_UNITS, "c2": 0.0}
    typical = evaluate(kit, design, facts, devices, values, "tt")
    drains = typical["c_out"]
    mim = kit.device("mim")
    # the time constant that the csa's noise search chose, the design's own before that
    tau = float(sized["csa"].get("noise", {}).get("tau_s_ns", spec["tau_ns"])) * 1e-9

    # c2 from the wiring of the cell drawn with the c2 before, until it asks for a side already
    # drawn. Two sides a step apart can ask for each other, and the first of them is kept.
    wiring, drawn = 0.0, {}
    for _ in range(WIRING_PASSES):
        c2 = tau / typical["r_out"] - drains - wiring
        if c2 <= 0:
            raise ValueError(f"the drain and wiring capacitance on out ({(drains + wiring) * 1e15:.0f} fF) alone "
                             f"exceeds the time constant")
        side = mim_side(mim, c2)
        if side in drawn:
            wiring = drawn[side]
            break
        devices["C2"] = {"kind": "mim", "w": side, "l": side}
        wiring = drawn[side] = drawn_wiring(kit, devices)
    else:
        raise ValueError(f"the wiring on the shaper's out does not settle in {WIRING_PASSES} drawings "
                         f"(last {wiring * 1e15:.1f} fF with C2 of {side:g} um)")
    devices["C2"] = {"kind": "mim", "w": side, "l": side}
    values["c2"] = mim_farad(mim, side)
    values["wiring"] = wiring

    corners = [evaluate(kit, design, facts, devices, values, corner["name"]) for corner in kit.corners()]
    check(corners, gain_low, gain_high)
    typical = next(entry for entry in corners if entry["corner"] == "tt")
    schematic = evaluate(kit, design, facts, devices, values | {"wiring": 0.0}, "tt")
    least = least_margin(corners)
    figures = {
        "gain": typical["gain"], "tau_ns": typical["tau"] * 1e9, "mirror_tau_ns": typical["tau_mirror"] * 1e9,
        "f3db_mhz": typical["f3db"] * 1e-6, "schematic_f3db_mhz": schematic["f3db"] * 1e-6,
        "network_f3db_mhz": typical["network_f3db"] * 1e-6,
        "schematic_network_f3db_mhz": schematic["network_f3db"] * 1e-6, "network_gain": typical["network_gain"],
        "rs_ohm": values["rs"], "r2_ohm": values["r2"], "c2_ff": values["c2"] * 1e15, "out_drain_ff": drains * 1e15,
        "out_wiring_ff": wiring * 1e15,
        "pair_current_ua": current * 1e6, "replica_current_ua": typical["replica_current"] * 1e6,
        "supply_current_ua": typical["current"] * 1e6, "gm_pair_ms": typical["gm"] * 1e3,
        "gm_id_pair": typical["gm_id_pair"], "degeneration": typical["gm"] * values["rs"] / 2,
        "input_cap_ff": typical["input_cap"] * 1e15, "vref": float(spec["vref"]),
        "replica_fingers": count, "replica_units": copies,
        "replica_error_mv": typical["replica_error"] * 1e3, "baseline_mv": typical["baseline"] * 1e3,
        "input_noise_nv": math.sqrt(typical["noise"]) * 1e9,
        "least_margin_corner": least[0], "least_margin_device": least[1], "least_margin_v": least[2],
    }
    needs = [{"net": "vbt", "kind": "pmos", "l": float(spec["tail_length"]), "w": width_p, "unit_current": current
              / int(spec["tail_units"])}]
    return {"devices": devices, "figures": figures, "operating_point": typical.pop("devices"),
            "corners": [{key: value for key, value in entry.items() if key != "devices"} for entry in corners],
            "bias_needs": needs}


def mim_at(kit, side, corner):
    """capacitance of a square mim at a corner: its density scaled by the kit's corner_scale, and
    the growth that the kit's model adds to each side there"""
    mim = dict(kit.device("mim"))
    mim["density_ff_um2"] = float(mim["density_ff_um2"]) * passive_scale(kit, "mim", corner)
    if corner != "tt" and "corner_grow_um" in mim:
        if corner not in mim["corner_grow_um"]:
            raise KitError(f"kit {kit.name}: the mim device gives no corner_grow_um at {corner}")
        mim["grow_um"] = float(mim["corner_grow_um"][corner])
    return mim_farad(mim, side)


def drawn_wiring(kit, devices):
    """wiring capacitance (F) on out of the shaper drawn in memory with these devices"""
    sizes = {"shaper": {"devices": devices}}
    canvas = Canvas(kit)
    top, _ = draw_shaper(canvas, shaper_cell(sizes), sizes, {})
    return net_capacitance(canvas, top, "out")


def check(corners, gain_low, gain_high):
    for entry in corners:
        if not gain_low <= entry["gain"] <= gain_high:
            raise ValueError(f"the shaper gain is {entry['gain']:.2f} at {entry['corner']}, outside "
                             f"{gain_low:g} to {gain_high:g}")
    corner, name, value = least_margin(corners)
    if value <= 0:
        raise ValueError(f"the shaper has no headroom for {name} at {corner}: {value * 1e3:.0f} mV below "
                         f"its saturation estimate")


def report(kit, entry):
    lines = [f"# shaper sizing, {kit.name}", "",
             "| device | kind | finger w (um) | l (um) | fingers |", "|---|---|---|---|---|"]
    for name, device in entry["devices"].items():
        count = device.get("nf", device.get("segments", 1))
        lines.append(f"| {name} | {device['kind']} | {device['w']:g} | {device['l']:g} | {count} |")
    lines += ["", "| figure | value |", "|---|---|"]
    for name, value in entry["figures"].items():
        lines.append(f"| {name} | {value:.4g} |" if isinstance(value, float) else f"| {name} | {value} |")
    lines += ["", "Bias needs: " + ", ".join(
        f"{need['net']} ({need['kind']}, l {need['l']:g} um, {need['unit_current'] * 1e6:g} uA per finger)"
        for need in entry["bias_needs"]), "",
        "Per corner, with the tail and source unit currents held. Noise is the white density at the input. "
        "The baseline is the output DC level less vref. Margins are drain-source voltages above 2/(gm/ID), "
        "at least 0.1 V.", "",
        "| corner | in dc | ref | ref error (mV) | gain | tau (ns) | baseline (mV) | noise (nV/rtHz) | "
        "current (uA) | least margin | swing up (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in entry["corners"]:
        name, value = min(item["margin"].items(), key=lambda pair: pair[1])
        lines.append(f"| {item['corner']} | {item['in']:.3f} | {item['ref']:.3f} | "
                     f"{item['replica_error'] * 1e3:.1f} | {item['gain']:.2f} | {item['tau'] * 1e9:.2f} | "
                     f"{item['baseline'] * 1e3:.1f} | {math.sqrt(item['noise']) * 1e9:.2f} | "
                     f"{item['current'] * 1e6:.0f} | {name} {value:.3f} | {item['swing_up']:.3f} |")
    lines += ["", "Input noise parts, in nV/rtHz.", "",
              "| corner | pair | rs | tail | mirror | r2 | replica |", "|---|---|---|---|---|---|---|"]
    for item in entry["corners"]:
        parts = item["noise_parts"]
        lines.append(f"| {item['corner']} | " + " | ".join(
            f"{math.sqrt(parts[key]) * 1e9:.2f}" for key in ("pair", "rs", "tail", "mirror", "r2", "replica")) + " |")
    return "\n".join(lines) + "\n"


# layout

def draw_shaper(canvas, cell, sizes, drawn):
    top = canvas.layout.create_cell(cell.name)
    segments = {name: int(device.get("segments", 2)) for name, device in sizes["shaper"]["devices"].items()
                if device["kind"] == "res"}
    pins = build_row(canvas, top, cell, SHAPER_GROUPS, segments=segments)
    return top, route_block(canvas, top, cell, pins)


BLOCK = Block(name="shaper", cell=shaper_cell, draw=draw_shaper, ports=SHAPER_PORTS, devices=SHAPER_DEVICES,
              groups=SHAPER_GROUPS, size=size, report=report)
