import math

import numpy as np

from kutsizer import matching, noise
from kutsizer.circuit import POLARITY, Block, sized_cell
from kutsizer.kit import KitError
from kutsizer.layout.place import build_row, route_block
from kutsizer.layout.primitives import Canvas
from kutsizer.layout.wiring import net_capacitance
from kutsizer.sizing import (at_current, corner_tables, finger_widths, junction, least_margin, mim_farad,
                             mim_side, operating_point, passive_scale, vdsat)
from kutsizer.tables import BOLTZMANN, capacitance, load_table

SHAPER_PORTS = [
    ("in", "input"), ("vref", "input"), ("out", "output"), ("vbt", "input"), ("vbh", "input"),
    ("avdd", "inout"), ("avss", "inout"),
]

# r2 is parallel units, each long enough for two segments of the kit's poly
LOAD_UNITS = 4

# device, kind, terminals (the pair and the holder pair take the pmos kinds of the design)
def shaper_members(stack=1):
    """the shaper's devices; a holder stack of 2 puts a second diode on hd and cascodes the mirror's output"""
    if stack not in (1, 2):
        raise KitError(f"the holder stack is 1 or 2 diodes, not {stack}")
    low = "hd" if stack == 1 else "hm"
    mirror = [("MH3", "nmos", {"d": low, "g": low, "s": "avss", "b": "avss"}),
              ("MH4", "nmos", {"d": "ref" if stack == 1 else "hn", "g": low, "s": "avss", "b": "avss"})]
    # rb takes the pair's gates to a copy of hd, so that the signal on hd does not reach g1
    bias = [("MHS", "pmos", {"d": "hb", "g": "vbh", "s": "avdd", "b": "avdd"}),
            ("MHB", "nmos", {"d": "hb" if stack == 1 else "hc", "g": "hb" if stack == 1 else "hc", "s": "avss",
                             "b": "avss"})]
    if stack == 2:
        mirror += [("MH5", "nmos", {"d": "hd", "g": "hd", "s": "hm", "b": "avss"}),
                   ("MH6", "nmos", {"d": "ref", "g": "hd", "s": "hn", "b": "avss"})]
        bias += [("MHC", "nmos", {"d": "hb", "g": "hb", "s": "hc", "b": "avss"})]
    return [
        ("M1", "pmos", {"d": "d1", "g": "g1", "s": "s", "b": "avdd"}),
        ("M2", "pmos", {"d": "out", "g": "ref", "s": "s", "b": "avdd"}),
        ("MT", "pmos", {"d": "s", "g": "vbt", "s": "avdd", "b": "avdd"}),
        ("MM1", "nmos", {"d": "d1", "g": "d1", "s": "avss", "b": "avss"}),
        ("MM2", "nmos", {"d": "out", "g": "d1", "s": "avss", "b": "avss"}),
        *[(f"RL{index}", "res", {"p": "out", "m": "vref", "b": "avss"}) for index in range(LOAD_UNITS)],
        ("C2", "mim", {"top": "out", "bottom": "vref"}),
        ("CC", "mim", {"top": "g1", "bottom": "in"}),
        ("RB", "res", {"p": "g1", "m": "hb", "b": "avss"}),
        ("MH1", "pmos", {"d": "hd", "g": "out", "s": "hs", "b": "hs"}),
        ("MH2", "pmos", {"d": "ref", "g": "vref", "s": "hs", "b": "hs"}),
        ("MHT", "pmos", {"d": "hs", "g": "vbh", "s": "avdd", "b": "avdd"}),
        *mirror,
        *bias,
        ("CH", "mim", {"top": "ref", "bottom": "avss"}),
    ]


SHAPER_DEVICES = shaper_members()

SHAPER_GROUPS = [
    {"name": "pair", "devices": ["M1", "M2"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
    {"name": "holder", "devices": ["MH1", "MH2"], "rings": [{"kind": "n", "net": "hs", "filled": True}]},
    {"name": "sources", "devices": ["MT", "MHT", "MHS"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
    {"name": "nmos", "devices": ["MM1", "MM2", "MH3", "MH4", "MH5", "MH6", "MHB", "MHC"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "load", "devices": [f"RL{index}" for index in range(LOAD_UNITS)] + ["RB", "C2", "CC", "CH"],
     "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
]

CORNER_ITERATIONS = 5

# drawings of the cell that C2 and the wiring on out get to agree
WIRING_PASSES = 6

# the 70 MHz train of 4 fC hits whose rate times Q RF A bounds the sinking of the level under its pulses
TRAIN_HZ = 70e6


# circuit

def shaper_cell(sizes):
    try:
        stack = 2 if "MH5" in sizes["shaper"]["devices"] else 1
    except (KeyError, TypeError):
        raise KitError("the sizes hold no shaper devices") from None
    return sized_cell("shaper", SHAPER_PORTS, shaper_members(stack), sizes)


# sizing

def need(mapping, *keys):
    for key in keys:
        if not isinstance(mapping, dict) or key not in mapping:
            raise KitError(f"the csa sizes lack {'/'.join(keys)}, which the shaper reads")
        mapping = mapping[key]
    return mapping


def csa_facts(entry):
    """the csa's dc output per corner, which the coupling capacitor holds off the shaper"""
    need(entry, "devices")
    need(entry, "figures")
    corners = need(entry, "corners")
    for room in corners:
        for keys in (("corner",), ("vdd",), ("v_in",)):
            need(room, *keys)
    return {"corners": {room["corner"]: room for room in corners}}


def unit_diode(table, unit, device):
    """the point of a diode-connected finger of device's width and length that carries unit (A), which the
    bias block copies a need from"""
    diode = at_current(table, unit / device["w"], device["l"], 0.5)
    for _ in range(CORNER_ITERATIONS):
        diode = at_current(table, unit / device["w"], device["l"], diode["vgs"])
    return diode


def upper_diode(table, current, device, vsb):
    """the point of a diode-connected device that carries current (A) on a source at vsb"""
    density = current / (device["w"] * device["nf"])
    point = at_current(table, density, device["l"], 0.3, vsb=vsb, fingers=device["nf"])
    for _ in range(CORNER_ITERATIONS):
        point = at_current(table, density, device["l"], point["vgs"], vsb=vsb, fingers=device["nf"])
    return point


def holder_point(kit, design, devices, corner):
    """the baseline holder at a corner: its tail from the bias need's diode, the mirror's gate hd and both
    halves of its pair, with out at vref"""
    spec = design["shaper"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    pair = load_table(kit, devices["MH1"]["kind"], corner)
    vref = float(spec["vref"])
    unit = float(spec["holder_unit_ua"]) * 1e-6
    tail, top, low = devices["MHT"], devices["MH1"], devices["MH3"]

    # the bias block copies the unit from a diode of the tail's kind and length
    diode = unit_diode(pmos, unit, tail)

    current = tail["nf"] * unit
    hd, hm, source = 0.4, 0.2, vref + 0.4
    stacked = "MH5" in devices
    for _ in range(CORNER_ITERATIONS):
        half = current / 2
        mirror = at_current(nmos, half / (low["w"] * low["nf"]), low["l"], hm if stacked else hd, fingers=low["nf"])
        hd = hm = mirror["vgs"]
        if stacked:
            top_point = upper_diode(nmos, half, devices["MH5"], hm)
            hd = hm + top_point["vgs"]
        if source - hd <= 0:
            raise ValueError(f"the holder pair has no source-drain voltage at {corner} ({source - hd:.3f} V)")
        point = at_current(pair, half / (top["w"] * top["nf"]), top["l"], source - hd, fingers=top["nf"])
        source = vref + point["vgs"]
        bottom = pmos.at_vgs(vgs=diode["vgs"], l=tail["l"], vds=vdd - source, fingers=tail["nf"])
        current = bottom["id_w"] * tail["w"] * tail["nf"]
    half = current / 2
    margin = {"MHT": vdd - source - vdsat(bottom["gm_id"]), "MH1": source - hd - vdsat(point["gm_id"]),
              "MH3": hm - vdsat(mirror["gm_id"])}
    found = {"MH1": operating_point(point, half), "MH2": operating_point(point, half),
             "MHT": operating_point(bottom, current), "MH3": operating_point(mirror, half),
             "MH4": operating_point(mirror, half)}
    # the cascode takes MH4's drain to MH3's, so only the pair's drain conductance unbalances the holder
    drains = point["gds_id"] * half
    if stacked:
        cascode = devices["MH6"]
        outer = at_current(nmos, half / (cascode["w"] * cascode["nf"]), cascode["l"], max(hd - hm, 0.05), vsb=hm,
                           fingers=cascode["nf"])
        margin.update(MH5=hd - hm - vdsat(top_point["gm_id"]), MH6=hd - hm - vdsat(outer["gm_id"]))
        found.update(MH5=operating_point(top_point, half), MH6=operating_point(outer, half))
    else:
        drains += mirror["gds_id"] * half

    # the copy of hd for rb: a diode of the mirror's density on its own unit of the tail's bias
    feed, copy = devices["MHS"], devices["MHB"]
    branch = feed["nf"] * unit
    hb = hc = hd
    for _ in range(CORNER_ITERATIONS):
        lower = at_current(nmos, branch / (copy["w"] * copy["nf"]), copy["l"], hc, fingers=copy["nf"])
        hb = hc = lower["vgs"]
        if stacked:
            raised = upper_diode(nmos, branch, devices["MHC"], hc)
            hb = hc + raised["vgs"]
        supply = pmos.at_vgs(vgs=diode["vgs"], l=feed["l"], vds=vdd - hb, fingers=feed["nf"])
        branch = supply["id_w"] * feed["w"] * feed["nf"]
    found.update(MHS=operating_point(supply, branch), MHB=operating_point(lower, branch))
    margin["MHS"] = vdd - hb - vdsat(supply["gm_id"])
    if stacked:
        found["MHC"] = operating_point(raised, branch)
    copy_noise = (lower["sth_w"] * copy["w"] * copy["nf"] + supply["sth_w"] * feed["w"] * feed["nf"]) \
        / (lower["gm_id"] * branch) ** 2
    return {"hd": hd, "hb": hb, "branch": branch, "copy_noise": copy_noise, "current": current,
            "gm": point["gm_id"] * half, "gds": drains, "pair": point, "mirror": mirror, "margin": margin,
            "devices": found}


def holder_noise(holder, devices):
    """output noise current density (A^2/Hz) of the holder's transconductor, every device at its drain"""
    parts = 0.0
    for name, key in (("MH1", "pair"), ("MH3", "mirror")):
        point = holder[key]
        parts += 2 * point["sth_w"] * devices[name]["w"] * devices[name]["nf"]
    return parts


def white_equivalent(density, tau, floor):
    """the white density at the shaper input whose power through the shaper's pole equals that of a
    density falling with frequency, counted from floor (Hz) up, where the holder's loop no longer holds it"""
    freqs = noise.log_grid(low=floor)
    pole = 1 / (1 + (2 * math.pi * freqs * tau) ** 2)
    return 4 * tau * noise.integrate(freqs, pole * density(freqs))


def evaluate(kit, design, facts, devices, values, corner):
    """every predicted figure of the sized shaper at one corner, with the tail and unit currents held"""
    spec = design["shaper"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    pair = load_table(kit, devices["M1"]["kind"], corner)
    room = facts["corners"][corner]
    vref = float(spec["vref"])
    tail_unit = float(spec["tail_unit_ua"]) * 1e-6
    holder = holder_point(kit, design, devices, corner)

    # rb holds the pair's input at a copy of the holder's mirror gate, so both drains of the holder pair
    # sit alike
    g1 = holder["hb"]

    # the bias block copies the tail unit from a diode of its own kind, so the tails carry the unit
    # current at their own drain voltage
    diode = unit_diode(pmos, tail_unit, devices["MT"])

    # mirror, pair and tail settle together, each half of the pair on half the tail
    current = devices["MT"]["nf"] * tail_unit / 2
    d1, source = 0.5, None
    for _ in range(CORNER_ITERATIONS):
        mirror = at_current(nmos, current / (devices["MM1"]["nf"] * devices["MM1"]["w"]), devices["MM1"]["l"], d1,
                            fingers=devices["MM1"]["nf"])
        d1 = mirror["vgs"]
        # the first pass takes no body effect, which a low source would push past the tables
        if source is None:
            source = g1 + at_current(pair, current / (devices["M1"]["nf"] * devices["M1"]["w"]), devices["M1"]["l"],
                                     0.5, fingers=devices["M1"]["nf"])["vgs"]
        if source - d1 <= 0:
            raise ValueError(f"the shaper pair has no source-drain voltage at {corner} ({source - d1:.3f} V)")
        point = at_current(pair, current / (devices["M1"]["nf"] * devices["M1"]["w"]), devices["M1"]["l"],
                           source - d1, vsb=max(vdd - source, 0.0), fingers=devices["M1"]["nf"])
        source = g1 + point["vgs"]
        tail = pmos.at_vgs(vgs=diode["vgs"], l=devices["MT"]["l"], vds=vdd - source, fingers=devices["MT"]["nf"])
        current = tail["id_w"] * devices["MT"]["w"] * devices["MT"]["nf"] / 2
    gm = point["gm_id"] * current

    # both halves apart, with the mirror output and M2 at vref and the mirror input and M1 at d1
    vsg = source - g1
    pair_out = pair.at_vgs(vgs=vsg, l=devices["M2"]["l"], vds=source - vref, vsb=vdd - source,
                           fingers=devices["M2"]["nf"])
    pair_in = pair.at_vgs(vgs=vsg, l=devices["M1"]["l"], vds=source - d1, vsb=vdd - source, fingers=devices["M1"]["nf"])
    mirror_out = nmos.at_vgs(vgs=d1, l=devices["MM2"]["l"], vds=vref, fingers=devices["MM2"]["nf"])
    pair_skew = pair_out["id_w"] / pair_in["id_w"] - 1
    mirror_skew = mirror_out["id_w"] / mirror["id_w"] - 1

    # passives at the corner, and both drains beside r2 on out
    r2 = values["r2"] * passive_scale(kit, "res", corner)
    rb = values["rb"] * passive_scale(kit, "res", corner)
    drains = (mirror_out["gds_id"] + pair_out["gds_id"]) * current
    r_out = r2 / (1 + r2 * drains)

    # The mirror copies the current through MM2's gate-drain capacitance back onto out. Half the
    # signal passes the mirror's own pole at d1.
    width_m = devices["MM1"]["w"] * devices["MM1"]["nf"]
    width_pair = devices["M1"]["w"] * devices["M1"]["nf"]
    fingers_pair, fingers_m = devices["M1"]["nf"], devices["MM1"]["nf"]
    width_h = devices["MH1"]["w"] * devices["MH1"]["nf"]

    # the holder's pair loads out with MH1's whole gate
    holder_load = capacitance(holder["pair"], "cgg", width_h, devices["MH1"]["nf"])
    c_out = (capacitance(pair_out, "cgd", width_pair, fingers_pair)
             + 2 * capacitance(mirror_out, "cgd", width_m, fingers_m)
             + junction(pair_out, width_pair, fingers_pair) + junction(mirror_out, width_m, fingers_m)
             + holder_load)
    c_d1 = (2 * capacitance(mirror, "cgg", width_m, fingers_m) + capacitance(pair_in, "cgd", width_pair, fingers_pair)
            + junction(pair_in, width_pair, fingers_pair) + junction(mirror, width_m, fingers_m))
    tau_mirror = c_d1 / (mirror["gm_id"] * current)
    c2 = mim_at(kit, devices["C2"]["w"], corner) if "C2" in devices else values["c2"]
    transconductance = gm

    # cc and the pair's gate divide the csa's signal
    c_gate = capacitance(point, "cgg", width_pair, fingers_pair)
    c_couple = mim_at(kit, devices["CC"]["w"], corner) if "CC" in devices else values["cc"]
    share = c_couple / (c_couple + c_gate)
    gain_g1 = transconductance * r_out
    gain = share * gain_g1
    tau = r_out * (c2 + c_out + values.get("wiring", 0.0))

    # The holder integrates out - vref onto ch and sets ref, so the loop is a high-pass at loop_hz.
    # The coupling corner lies below it.
    c_hold = mim_at(kit, devices["CH"]["w"], corner) if "CH" in devices else values["ch"]
    loop_hz = gain_g1 * holder["gm"] / (2 * math.pi * c_hold)
    coupling_hz = 1 / (2 * math.pi * rb * (c_couple + c_gate))

    # The loop returns out to vref plus the holder's own offset. The shaper's own offset moves ref off
    # hd by its input-referred value; a higher ref starves MH2 and lets MH4 sink more, which the loop
    # answers with a higher out.
    open_offset = pair_skew / point["gm_id"] - r_out * current * mirror_skew / gain_g1
    baseline = open_offset * holder["gds"] / holder["gm"]

    # White noise at the csa output. A current at out is referred through the transconductance and
    # the coupling share. The tail's noise is common to both halves and leaves out.
    kelvin = float(kit.corner(corner)["temp"]) + 273.15
    thermal = 4 * BOLTZMANN * kelvin
    transfer = 1 / transconductance
    refer = 1 / share ** 2
    output_current = holder_noise(holder, devices)
    parts = {
        "pair": 2 * point["sth_w"] * devices["M1"]["w"] * devices["M1"]["nf"] / gm ** 2 * refer,
        "mirror": 2 * mirror["sth_w"] * devices["MM1"]["w"] * devices["MM1"]["nf"] * transfer ** 2 * refer,
        "r2": thermal / r2 * transfer ** 2 * refer,
        # the holder's current into ch, and rb with the copy of hd through the coupling pole
        "holder": white_equivalent(lambda f: output_current / (2 * math.pi * f * c_hold) ** 2, tau, loop_hz) * refer,
        "coupling": white_equivalent(lambda f: (thermal * rb + holder["copy_noise"]) / (1 + (f / coupling_hz) ** 2),
                                     tau, loop_hz) * refer,
    }

    # the whole small-signal network, with ref and hd held by ch and the holder
    members = {"M1": (point, current), "M2": (pair_out, current), "MT": (tail, 2 * current),
               "MM1": (mirror, current), "MM2": (mirror_out, current)}
    network = small_signal(devices, members, r2, c2 + values.get("wiring", 0.0)
                           + holder_load, c_couple, rb)
    freqs = noise.log_grid(low=NETWORK_LOW)
    response = np.abs(network.transfer("out", freqs)[:, network.index("in")]) * SOURCE_OHM
    # the probes of the sizing come before c2 and have no band to judge
    network_f3db = noise.upper_3db(freqs, response) if "C2" in devices else None

    # the csa's load: cc in series with the pair's gate, whose drain capacitance the mirror's gate
    # multiplies, read from the network with the input left open at the middle of the band
    opened = small_signal(devices, members, r2, c2 + values.get("wiring", 0.0) + holder_load, c_couple, rb,
                          source_ohm=OPEN_OHM)
    impedance = opened.transfer("in", [LOAD_HZ])[0, opened.index("in")]
    input_cap = (1 / impedance).imag / (2 * math.pi * LOAD_HZ)

    sat_pair = vdsat(point["gm_id"])
    sat_mirror = vdsat(mirror["gm_id"])
    margin = {
        "MT": vdd - source - vdsat(tail["gm_id"]),
        "M1": source - d1 - sat_pair,
        "M2": source - vref - sat_pair,
        "MM2": vref - sat_mirror,
        **holder["margin"],
    }
    return {
        "corner": corner, "vdd": vdd, "in": room["v_in"], "g1": g1, "hd": holder["hd"], "ref": g1 + open_offset,
        "source": source, "d1": d1, "gm": gm, "gm_id_pair": point["gm_id"], "gm_id_tail": tail["gm_id"],
        "tau_mirror": tau_mirror, "f3db": corner_frequency(tau, tau_mirror), "network_f3db": network_f3db,
        "network_gain": float(np.max(response)),
        "r2": r2, "rb": rb, "r_out": r_out, "gds_mirror": mirror_out["gds_id"] * current,
        "gds_pair": pair_out["gds_id"] * current,
        "c2": c2, "c_out": c_out, "c_couple": c_couple, "c_hold": c_hold, "share": share,
        # the network counts the mirror's own losses, which the one-line gain leaves out
        "gain": float(np.max(response)), "formula_gain": gain,
        "gain_g1": gain_g1, "tau": tau, "loop_hz": loop_hz, "coupling_hz": coupling_hz,
        "holder_current": holder["current"], "holder_gm": holder["gm"],
        "open_offset": open_offset, "baseline": baseline, "noise": sum(parts.values()), "noise_parts": parts,
        "current": 2 * current + holder["current"] + holder["branch"], "pair_current": current,
        "input_cap": input_cap, "gate_cap": c_gate,
        "margin": margin, "swing_up": source - sat_pair - vref,
        "devices": {"M1": operating_point(point, current), "M2": operating_point(pair_out, current),
                    "MT": operating_point(tail, 2 * current),
                    "MM1": operating_point(mirror, current), "MM2": operating_point(mirror_out, current),
                    **holder["devices"]},
    }


# the input is driven through this resistance, and the transfer scaled back by it
SOURCE_OHM = 1.0

# the network's grid starts in the pass band, above both high-pass corners
NETWORK_LOW = 1.0e6

# the csa's load is read with the input open, in the middle of the band
OPEN_OHM = 1.0e12
LOAD_HZ = 10.0e6

# device terminals in the network, with vbt, vref, ref, hd and both rails at AC ground
NETWORK_PINS = {
    "M1": {"d": "d1", "g": "g1", "s": "s", "b": "avdd"}, "M2": {"d": "out", "g": "ref", "s": "s", "b": "avdd"},
    "MT": {"d": "s", "g": "vbt", "s": "avdd", "b": "avdd"},
    "MM1": {"d": "d1", "g": "d1", "s": "avss", "b": "avss"}, "MM2": {"d": "out", "g": "d1", "s": "avss", "b": "avss"},
}


def small_signal(devices, members, r2, c_load, c_couple, rb, source_ohm=None):
    """the shaper around its operating point, every device with its table capacitances and drain junction

    Left out: the capacitance of the resistors and the bottom plates of the capacitors, the holder,
    whose loop lies far below the band, and the impedance of the bias lines.
    """
    network = noise.Network(("in", "g1", "out", "d1", "s"))
    for name, (point, current) in members.items():
        fingers = devices[name]["nf"]
        width = devices[name]["w"] * fingers
        pins = NETWORK_PINS[name]
        network.table_transistor(pins, point, current, width, fingers)
        network.capacitor(pins["d"], pins["b"], junction(point, width, fingers))
    network.resistor("in", "avss", source_ohm or SOURCE_OHM)
    network.capacitor("in", "g1", c_couple)
    network.resistor("g1", "hd", rb)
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


def load_for_gain(gain, gm, conductance):
    """r2 that gives the gain with the drains' conductance beside it"""
    if not gm > gain * conductance:
        raise ValueError(f"no load resistance gives a gain of {gain:g} with {gm * 1e3:.3f} mS and "
                         f"{conductance * 1e6:.1f} uS on out")
    return gain / (gm - gain * conductance)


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
    for key in ("pair_kind", "holder_kind"):
        if POLARITY.get(spec[key]) != "pmos":
            raise KitError(f"the shaper's {key} {spec[key]} is no pmos kind")
    nmos, pmos, vdd = corner_tables(kit, "tt")
    pair = load_table(kit, kind, "tt")
    width_n, width_p = finger_widths(kit)
    width_pair = float(kit.device(kind)["finger_width"])
    width_holder = float(kit.device(spec["holder_kind"])["finger_width"])
    holder_length = float(spec["holder_length"])
    devices = {
        "MH1": {"kind": spec["holder_kind"], "w": width_holder, "l": holder_length, "nf": int(spec["holder_fingers"])},
        "MH2": {"kind": spec["holder_kind"], "w": width_holder, "l": holder_length, "nf": int(spec["holder_fingers"])},
        "MHT": {"kind": "pmos", "w": width_p, "l": holder_length, "nf": int(spec["holder_tail_fingers"])},
        "MH3": {"kind": "nmos", "w": width_n, "l": holder_length, "nf": int(spec["holder_mirror_fingers"])},
        "MH4": {"kind": "nmos", "w": width_n, "l": holder_length, "nf": int(spec["holder_mirror_fingers"])},
    }
    # the copy of hd carries one tail finger's current at the mirror's density
    fingers = int(spec["holder_mirror_fingers"]) * 2
    if fingers % int(spec["holder_tail_fingers"]):
        raise ValueError(f"the copy of the holder's mirror gate takes {fingers} / {spec['holder_tail_fingers']} "
                         f"fingers: give the tail a number of fingers that divides twice the mirror's")
    devices["MHS"] = {"kind": "pmos", "w": width_p, "l": holder_length, "nf": 1}
    devices["MHB"] = {"kind": "nmos", "w": width_n, "l": holder_length, "nf": fingers // int(spec["holder_tail_fingers"])}
    if int(spec["holder_stack"]) == 2:
        devices["MH5"] = dict(devices["MH3"])
        devices["MH6"] = dict(devices["MH3"])
        devices["MHC"] = dict(devices["MHB"])
    g1 = holder_point(kit, design, devices, "tt")["hb"]

    # tails, mirror and pair at the tail current, the pair's gates at the holder's mirror gate
    current = int(spec["tail_units"]) * float(spec["tail_unit_ua"]) * 1e-6 / 2
    point_m = nmos.lookup(gm_id=spec["mirror_gm_id"], l=spec["mirror_length"], vds=0.5)
    for _ in range(CORNER_ITERATIONS):
        point_m = nmos.lookup(gm_id=spec["mirror_gm_id"], l=spec["mirror_length"], vds=point_m["vgs"])
    fingers_m = max(1, round(current / (point_m["id_w"] * width_n)))
    d1 = point_m["vgs"]
    source = g1 + pair.lookup(gm_id=spec["pair_gm_id"], l=spec["pair_length"], vds=0.5)["vgs"]
    for _ in range(CORNER_ITERATIONS):
        point_p = pair.lookup(gm_id=spec["pair_gm_id"], l=spec["pair_length"], vds=source - d1, vsb=vdd - source)
        source = g1 + point_p["vgs"]
    fingers_p = max(1, round(current / (point_p["id_w"] * width_pair)))
    devices.update({
        "M1": {"kind": kind, "w": width_pair, "l": spec["pair_length"], "nf": fingers_p},
        "M2": {"kind": kind, "w": width_pair, "l": spec["pair_length"], "nf": fingers_p},
        "MT": {"kind": "pmos", "w": width_p, "l": spec["tail_length"], "nf": int(spec["tail_units"])},
        "MM1": {"kind": "nmos", "w": width_n, "l": spec["mirror_length"], "nf": fingers_m},
        "MM2": {"kind": "nmos", "w": width_n, "l": spec["mirror_length"], "nf": fingers_m},
    })

    # cc a fixed multiple of the pair's gate, rb from the coupling corner, ch from the holder's loop
    mim = kit.device("mim")
    values = {"r2": 1.0, "rb": 1.0, "c2": 0.0, "cc": 1e-12, "ch": 1e-12}
    probe = evaluate(kit, design, facts, devices, values, "tt")
    cc_side = mim_side(mim, float(spec["coupling_ratio"]) * probe["gate_cap"])
    devices["CC"] = {"kind": "mim", "w": cc_side, "l": cc_side}
    values["cc"] = mim_farad(mim, cc_side)
    share = values["cc"] / (values["cc"] + probe["gate_cap"])
    rb_target = 1 / (2 * math.pi * float(spec["coupling_khz"]) * 1e3 * (values["cc"] + probe["gate_cap"]))
    rb_length, rb_segments, values["rb"] = single_resistor(kit, rb_target)
    res = kit.device("res")
    devices["RB"] = {"kind": "res", "w": res["width"], "l": rb_length, "segments": rb_segments}

    # r2 from the gain at the tt gm through the coupling share, with the drains beside it, and then
    # from the network's gain, which counts the mirror's losses
    target = float(spec["gain"]) / share
    for _ in range(CORNER_ITERATIONS - 2):
        length, segments, unit_ohm = resistor_unit(kit, load_for_gain(target, probe["gm"],
                                                                     probe["gds_mirror"] + probe["gds_pair"]))
        for index in range(LOAD_UNITS):
            devices[f"RL{index}"] = {"kind": "res", "w": res["width"], "l": length, "segments": segments}
        values["r2"] = unit_ohm / LOAD_UNITS
        trial = evaluate(kit, design, facts, devices, values, "tt")
        target *= float(spec["gain"]) / trial["gain"]
    typical = evaluate(kit, design, facts, devices, values, "tt")
    ch = typical["gain_g1"] * typical["holder_gm"] / (2 * math.pi * float(spec["holder_loop_khz"]) * 1e3)
    ch_side = mim_side(mim, ch)
    devices["CH"] = {"kind": "mim", "w": ch_side, "l": ch_side}
    values["ch"] = mim_farad(mim, ch_side)
    drains = typical["c_out"]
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
    for entry in corners:
        entry.update(baseline_figures(kit, design, sized["csa"], devices, entry))
    typical = next(entry for entry in corners if entry["corner"] == "tt")
    schematic = evaluate(kit, design, facts, devices, values | {"wiring": 0.0}, "tt")
    least = least_margin(corners)
    figures = {
        "gain": typical["gain"], "tau_ns": typical["tau"] * 1e9, "mirror_tau_ns": typical["tau_mirror"] * 1e9,
        "f3db_mhz": typical["f3db"] * 1e-6, "schematic_f3db_mhz": schematic["f3db"] * 1e-6,
        "network_f3db_mhz": typical["network_f3db"] * 1e-6,
        "schematic_network_f3db_mhz": schematic["network_f3db"] * 1e-6, "network_gain": typical["network_gain"],
        "r2_ohm": values["r2"], "c2_ff": values["c2"] * 1e15, "out_drain_ff": drains * 1e15,
        "out_wiring_ff": wiring * 1e15, "cc_ff": values["cc"] * 1e15, "coupling_share": typical["share"],
        "rb_kohm": values["rb"] * 1e-3, "ch_pf": values["ch"] * 1e12,
        "coupling_khz": typical["coupling_hz"] * 1e-3, "holder_loop_khz": typical["loop_hz"] * 1e-3,
        "pair_current_ua": current * 1e6, "holder_current_ua": typical["holder_current"] * 1e6,
        "supply_current_ua": typical["current"] * 1e6, "gm_pair_ms": typical["gm"] * 1e3,
        "gm_id_pair": typical["gm_id_pair"],
        "input_cap_ff": typical["input_cap"] * 1e15, "vref": float(spec["vref"]), "pair_gate_v": typical["g1"],
        "baseline_mv": typical["baseline"] * 1e3, "baseline_sigma_mv": typical["baseline_sigma"] * 1e3,
        "train_shift_mv": typical["train_shift"] * 1e3,
        "input_noise_nv": math.sqrt(typical["noise"]) * 1e9,
        "least_margin_corner": least[0], "least_margin_device": least[1], "least_margin_v": least[2],
    }
    needs = [{"net": "vbt", "kind": "pmos", "l": float(spec["tail_length"]), "w": width_p, "unit_current": float(spec["tail_unit_ua"]) * 1e-6},
             {"net": "vbh", "kind": "pmos", "l": holder_length, "w": width_p,
              "unit_current": float(spec["holder_unit_ua"]) * 1e-6}]
    return {"devices": devices, "figures": figures, "operating_point": typical.pop("devices"),
            "corners": [{key: value for key, value in entry.items() if key != "devices"} for entry in corners],
            "bias_needs": needs}


def baseline_figures(kit, design, csa, devices, entry):
    """the spread of out - vref under mismatch, from the holder's pair and mirror, and the rate times
    Q RF A of a 70 MHz train of hits, a bound on how far the holder's loop sinks the level under them"""
    pair, mirror = entry["devices"]["MH1"], entry["devices"]["MH3"]
    sigma_pair = matching.offset_sigma(kit, devices["MH1"]["kind"], devices["MH1"]["w"] * devices["MH1"]["nf"],
                                       devices["MH1"]["l"], pair["gm_id"])
    sigma_mirror = matching.mirror_sigma(kit, "nmos", devices["MH3"]["w"] * devices["MH3"]["nf"], devices["MH3"]["l"],
                                         mirror["gm_id"]) / pair["gm_id"]
    sigma = math.hypot(sigma_pair, sigma_mirror)
    try:
        rf = float(csa["figures"]["rf_kohm"]) * 1e3 * passive_scale(kit, "res", entry["corner"])
    except (KeyError, TypeError, ValueError):
        raise KitError("the csa sizes lack figures/rf_kohm, which the baseline shift needs") from None
    charge = float(design["detector"]["hit_fc"]) * 1e-15
    return {"baseline_sigma": sigma, "sigma_pair": sigma_pair, "sigma_mirror": sigma_mirror,
            "train_shift": -TRAIN_HZ * charge * rf * entry["gain"]}


def single_resistor(kit, ohm):
    """length, segments and resistance of one resistor of the kit's poly near ohm"""
    res = kit.device("res")
    head = float(res.get("head_ohm", 0.0))
    step = float(res["size_step"])
    length = round((ohm - head) / float(res["ohm_per_um"]) / step) * step
    segments = 2 * max(1, math.ceil(length / float(res["max_segment"])))
    if length / segments < float(res["min_segment"]) - 1e-9:
        raise ValueError(f"a resistor of {ohm:.0f} ohm is too short for {segments} segments of at least "
                         f"{res['min_segment']} um")
    return length, segments, float(res["ohm_per_um"]) * length + head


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
        "Per corner, with the tail and unit currents held. Noise is the white density referred to the csa output. "
        "The baseline is the settled output less vref with no hit, sigma its spread under mismatch, and the train "
        "shift the rate times Q RF A of a 70 MHz train of hits of the detector's hit charge with no reset. It "
        "bounds how far the level under the pulses sinks, because the holder's high-pass trims each pulse. It is "
        "not the height that a hit loses in a train, because the tails of earlier pulses still stand under it; "
        "only the rate bench can measure that height. Margins "
        "are drain-source voltages above 2/(gm/ID), at least 0.1 V.", "",
        "| corner | in dc | pair gates | gain | tau (ns) | loop (kHz) | baseline (mV) | sigma (mV) | "
        "train shift (mV) | noise (nV/rtHz) | current (uA) | least margin | swing up (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in entry["corners"]:
        name, value = min(item["margin"].items(), key=lambda pair: pair[1])
        lines.append(f"| {item['corner']} | {item['in']:.3f} | {item['g1']:.3f} | {item['gain']:.2f} | "
                     f"{item['tau'] * 1e9:.2f} | {item['loop_hz'] * 1e-3:.0f} | {item['baseline'] * 1e3:.3f} | "
                     f"{item['baseline_sigma'] * 1e3:.3f} | {item['train_shift'] * 1e3:.1f} | "
                     f"{math.sqrt(item['noise']) * 1e9:.2f} | {item['current'] * 1e6:.0f} | {name} {value:.3f} | "
                     f"{item['swing_up']:.3f} |")
    keys = list(entry["corners"][0]["noise_parts"])
    lines += ["", "Input noise parts, in nV/rtHz at the csa output.", "",
              "| corner | " + " | ".join(keys) + " |", "|---|" + "---|" * len(keys)]
    for item in entry["corners"]:
        parts = item["noise_parts"]
        lines.append(f"| {item['corner']} | " + " | ".join(f"{math.sqrt(parts[key]) * 1e9:.2f}" for key in keys)
                     + " |")
    return "\n".join(lines) + "\n"


# layout

def draw_shaper(canvas, cell, sizes, drawn):
    top = canvas.layout.create_cell(cell.name)
    names = {device.name for device in cell.devices}
    groups = [{**group, "devices": [name for name in group["devices"] if name in names]} for group in SHAPER_GROUPS]
    segments = {name: int(device.get("segments", 2)) for name, device in sizes["shaper"]["devices"].items()
                if device["kind"] == "res"}
    pins = build_row(canvas, top, cell, groups, segments=segments)
    return top, route_block(canvas, top, cell, pins)


BLOCK = Block(name="shaper", cell=shaper_cell, draw=draw_shaper, ports=SHAPER_PORTS, devices=SHAPER_DEVICES,
              groups=SHAPER_GROUPS, size=size, report=report)
