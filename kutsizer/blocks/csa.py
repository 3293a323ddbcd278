import math
from contextlib import contextmanager

from kutsizer import noise
from kutsizer.circuit import Block, sized_cell
from kutsizer.kit import KitError
from kutsizer.layout.place import build_row, route_block
from kutsizer.sizing import (SWITCH, at_current, check_headroom, corner_tables, drain_capacitance, finger_widths,
                             least_margin, mim_farad, mim_side, operating_point, vdsat, worst_swing)
from kutsizer.tables import OutsideTable, capacitance, load_table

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

# guard rings by group
CSA_GROUPS = [
    {"name": "input", "devices": ["MIN", "MCN"],
     "rings": [{"kind": "p", "net": "avss"}, {"kind": "n", "net": "avdd"}]},
    {"name": "switch", "devices": ["MRS", "MDU"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "feedback", "devices": ["RF", "CF"], "taps": [{"kind": "p", "net": "avss", "length": 3.0}], "rings": []},
    {"name": "load", "devices": ["MCP", "MSC", "MSB"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
]


class NoHeadroom(ValueError):
    """a node voltage of the sized csa that leaves a device or the output without room, with the device,
    the corner and the voltage (V) that is short"""

    def __init__(self, message, device, corner, volts):
        super().__init__(message)
        self.device, self.corner, self.volts = device, corner, volts


@contextmanager
def asking(device, corner):
    """a lookup of this device at this corner, named in the OutsideTable that it raises"""
    try:
        yield
    except OutsideTable as error:
        if hasattr(error, "device"):
            raise
        named = OutsideTable(f"{device} at {corner}: {error}")
        named.device, named.corner = device, corner
        raise named from None


# circuit

def csa_cell(sizes):
    return sized_cell("csa", CSA_PORTS, CSA_DEVICES, sizes)


# sizing

def size_csa(kit, design, corner="tt", fingers=None):
    """the csa at one corner from the gm/ID tables, with the input finger count given or from the current"""
    spec = design["csa"]
    detector = design["detector"]
    nmos, pmos, vdd = corner_tables(kit, corner)
    width_n, width_p = finger_widths(kit)
    share = float(spec["cascode_share"])

    # input device at its density
    vds_in = float(spec["input_vds"])
    with asking("MIN", corner):
        point_in = nmos.lookup(gm_id=spec["input_gm_id"], l=spec["input_length"], vds=vds_in)
    finger_current = point_in["id_w"] * width_n
    fingers_in = fingers or max(2, round(spec["input_current_ma"] * 1e-3 / finger_current))
    with asking("MIN", corner):
        point_in = nmos.lookup(gm_id=spec["input_gm_id"], l=spec["input_length"], vds=vds_in, fingers=fingers_in)
    v_in = point_in["vgs"]

    # source units per input finger
    with asking("MSB", corner):
        guess = pmos.lookup(gm_id=spec["source_gm_id"], l=spec["source_length"], vds=vdd - vds_in)
    ibias = float(design["noise"]["ibias_ua"]) * 1e-6
    ratio = unit_ratio(guess["id_w"] * width_p, ibias, int(design["noise"]["ratio_denominator_max"]))
    unit_current = ibias * ratio[0] / ratio[1]
    units_per_finger = finger_current / unit_current
    units_sb = max(1, round(fingers_in * (1 - share) * units_per_finger))
    units_sc = max(1, round(fingers_in * share * units_per_finger))
    with asking("MSB", corner):
        point_src = at_current(pmos, unit_current / width_p, spec["source_length"], vdd - vds_in, fingers=units_sb)
    current_sc = units_sc * unit_current
    current_in = (units_sb + units_sc) * unit_current

    # cascodes
    vds_cn = v_in - vds_in
    with asking("MCN", corner):
        point_cn = nmos.lookup(gm_id=spec["nmos_cascode_gm_id"], l=spec["nmos_cascode_length"], vds=vds_cn,
                               vsb=vds_in)
    fingers_cn = max(1, round(current_sc / (point_cn["id_w"] * width_n)))
    with asking("MCN", corner):
        point_cn = nmos.lookup(gm_id=spec["nmos_cascode_gm_id"], l=spec["nmos_cascode_length"], vds=vds_cn,
                               vsb=vds_in, fingers=fingers_cn)
    vsd_sc = vdsat(point_src["gm_id"]) + 0.1
    n2 = vdd - vsd_sc
    vsd_cp = cascode_room(n2, v_in, corner)
    with asking("MCP", corner):
        point_cp = pmos.lookup(gm_id=spec["pmos_cascode_gm_id"], l=spec["pmos_cascode_length"], vds=vsd_cp,
                               vsb=vsd_sc)
    fingers_cp = max(1, round(current_sc / (point_cp["id_w"] * width_p)))
    with asking("MCP", corner):
        point_cp = pmos.lookup(gm_id=spec["pmos_cascode_gm_id"], l=spec["pmos_cascode_length"], vds=vsd_cp,
                               vsb=vsd_sc, fingers=fingers_cp)

    return {
        "corner": corner, "vdd": vdd, "v_in": v_in, "n1": vds_in, "n2": n2,
        "fingers_in": fingers_in, "units_sb": units_sb, "units_sc": units_sc,
        "fingers_cn": fingers_cn, "fingers_cp": fingers_cp,
        "unit_current": unit_current, "ibias_ratio": ratio, "current_in": current_in, "current_sc": current_sc,
        "point_in": point_in, "point_src": point_src, "point_cn": point_cn, "point_cp": point_cp,
        "vcn": vds_in + point_cn["vgs"], "vcp": n2 - point_cp["vgs"], "vbp": vdd - point_src["vgs"],
        "detector_pf": detector["capacitance_pf"],
    }


def unit_ratio(current, reference, largest):
    """(p, q) with q at most largest, for the p/q of reference nearest to current on a log scale"""
    if not current > 0 or not reference > 0:
        raise ValueError(f"no unit ratio of {current:g} A to {reference:g} A")
    best = None
    for q in range(1, largest + 1):
        for p in {max(1, math.floor(current / reference * q)), max(1, math.ceil(current / reference * q))}:
            distance = abs(math.log(p * reference / (q * current)))
            if best is None or distance < best[0] - 1e-12:
                best = (distance, p, q)
    return best[1], best[2]


def cascode_room(n2, out, corner):
    room = n2 - out
    if room <= 0:
        raise NoHeadroom(f"MCP at {corner}: no headroom for the pmos cascode, n2={n2:.3f} V, out={out:.3f} V",
                         "MCP", corner, room)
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
    with asking("MIN", corner):
        point_in = at_current(nmos, first["current_in"] / (first["fingers_in"] * width_n), spec["input_length"], n1,
                              fingers=first["fingers_in"])
    v_in = point_in["vgs"]
    voltages = {"MIN": n1, "MCN": v_in - n1, "MCP": n2 - v_in, "MSC": vsd_source, "MSB": vdd - n1}
    for name, value in voltages.items():
        if value <= 0:
            raise NoHeadroom(f"{name} has no drain-source voltage at {corner} ({value:.3f} V)", name, corner, value)

    # points at the held currents
    unit = first["unit_current"] / width_p
    asked = {
        "MCN": (nmos, first["current_sc"] / (first["fingers_cn"] * width_n), spec["nmos_cascode_length"], n1,
                first["fingers_cn"]),
        "MCP": (pmos, first["current_sc"] / (first["fingers_cp"] * width_p), spec["pmos_cascode_length"],
                vsd_source, first["fingers_cp"]),
        "MSC": (pmos, unit, spec["source_length"], 0.0, first["units_sc"]),
        "MSB": (pmos, unit, spec["source_length"], 0.0, first["units_sb"]),
    }
    points = {"MIN": point_in}
    for name, (table, density, length, vsb, count) in asked.items():
        with asking(name, corner):
            points[name] = at_current(table, density, length, voltages[name], vsb=vsb, fingers=count)
    saturation = {name: vdsat(point["gm_id"]) for name, point in points.items()}
    out_max = n2 - saturation["MCP"]

    # gate voltages for the bias
    bias = {"vbp": vdd - points["MSB"]["vgs"], "vcn": n1 + points["MCN"]["vgs"], "vcp": n2 - points["MCP"]["vgs"]}
    return {
        "corner": corner, "vdd": vdd, "v_in": v_in, "n1": n1, "n2": n2, "bias": bias,
        "gm_in": point_in["gm_id"] * first["current_in"], "gm_id_in": point_in["gm_id"],
        "vds": voltages,
        "margin": {name: voltages[name] - saturation[name] for name in voltages},
        "out_max": out_max,
        "swing": out_max - v_in,
        "points": points,
    }


def size_feedback(kit, design, first, swing, scale=1.0):
    """cf from the largest charge over the worst swing, times scale, rf from the fall time, reset switch from cf"""
    spec = design["csa"]
    detector = design["detector"]
    usable = swing * spec["swing_margin"]
    if usable <= 0:
        raise NoHeadroom(f"the csa output has no swing ({swing:.3f} V)", "out", None, swing)

    # cf and rf
    mim = kit.device("mim")
    side = mim_side(mim, scale * detector["max_fc"] * 1e-15 / usable)
    cf = mim_farad(mim, side)

    rf = spec["fall_ns"] * 1e-9 / cf
    res = kit.device("res")
    length = (rf - float(res.get("head_ohm", 0.0))) / res["ohm_per_um"]
    segments = 2 * max(1, math.ceil(length / float(res["max_segment"])))
    step = float(res["size_step"])
    length = round(length / step) * step

    # reset switch
    nmos = load_table(kit, "nmos", first["corner"])
    width_n, _ = finger_widths(kit)

    # the on-resistance per width depends a little on the finger count at the corners
    fingers_rs = 1
    for _ in range(2):
        with asking("MRS", first["corner"]):
            on = nmos.at_vgs(vgs=first["vdd"] - first["v_in"], l=kit.device("nmos")["min_length"], vds=0.1,
                             vsb=first["v_in"], fingers=fingers_rs)
        ohm_um = 0.1 / on["id_w"]
        width = ohm_um * cf * spec["reset_settle"] / (spec["reset_ns"] * 1e-9)
        fingers_rs = max(1, math.ceil(width / width_n))
    return {"cf": cf, "cf_side": side, "scale": scale, "rf": rf, "rf_length": length, "rf_segments": segments,
            "fingers_rs": fingers_rs, "ron": ohm_um / (fingers_rs * width_n)}


# noise search

def with_csa(design, **values):
    return {**design, "csa": {**design["csa"], **values}}


def shaper_gain(design):
    """the shaper section's gain once that section exists, the stand-in of the noise section until then"""
    if "gain" in design.get("shaper", {}):
        return float(design["shaper"]["gain"])
    return float(design["noise"]["shaper_gain"])


def joined_shaper(design):
    """whether the design holds the shaper block's own noise, as the search's second pass does"""
    return "shaper_noise" in design["noise"]


def shaper_density(kit, design, corner):
    """white input noise of the shaper (V^2/Hz), the shaper block's own once joined, the stand-in until then"""
    joined = design["noise"].get("shaper_noise")
    if joined is not None:
        if corner not in joined:
            raise KitError(f"the joined shaper noise has no corner {corner}")
        return float(joined[corner])
    return (float(design["noise"]["shaper_noise_nv"]) * 1e-9) ** 2


def snr_target(design):
    spec = design["noise"]
    return float(spec["snr_spec"]) * (1 + float(spec["design_margin"]))


def detector_pulse(design):
    detector = design["detector"]
    return {"rise": float(detector["rise_ns"]) * 1e-9, "fall": float(detector["fall_ns"]) * 1e-9}


def branch_currents(first):
    return {"MIN": first["current_in"], "MCN": first["current_sc"], "MCP": first["current_sc"],
            "MSC": first["current_sc"], "MSB": first["current_in"] - first["current_sc"]}


def noise_stage(kit, design, first, room, feedback):
    """the small-signal record of the sized csa at one corner, for the noise model"""
    width_n, width_p = finger_widths(kit)
    nmos, pmos, _ = corner_tables(kit, room["corner"])
    tables = {"nmos": nmos, "pmos": pmos}
    counts = {"MIN": first["fingers_in"], "MCN": first["fingers_cn"], "MCP": first["fingers_cp"],
              "MSC": first["units_sc"], "MSB": first["units_sb"]}
    currents = branch_currents(first)
    devices = {}
    for name, kind, pins in CSA_DEVICES:
        if name in counts:
            width = counts[name] * (width_n if kind == "nmos" else width_p)
            point = room["points"][name]
            devices[name] = {"pins": pins, "point": point, "current": currents[name], "width": width,
                             "fingers": counts[name], "fref": float(tables[kind].meta["flicker_fref"]),
                             "drain": drain_capacitance(kit, kind, point, width, counts[name])}
    spec = design["noise"]
    detector = design["detector"]
    line = {"farad": float(design["bias"]["filter_pf"]) * 1e-12, "ohm": float(design["bias"]["filter_kohm"]) * 1e3}
    return {"devices": devices, "vbp_line": line, "cdet": float(detector["capacitance_pf"]) * 1e-12,
            "cf": feedback["cf"], "rf": feedback["rf"],
            "c_out": (float(spec["shaper_input_ff"]) + float(spec["wiring_ff"])) * 1e-15,
            "leakage": float(detector["leakage_na"]) * 1e-9,
            "kelvin": float(kit.corner(room["corner"])["temp"]) + 273.15}


def corner_row(kit, design, corner, response, loss, tau):
    """the predicted noise figures of one corner for a 4 fC hit and the shaper time constant tau"""
    hit = float(design["detector"]["hit_fc"]) * 1e-15
    row = noise.figures(response, tau, shaper_gain(design), shaper_density(kit, design, corner), hit)
    return {"corner": corner, "snr_4fc": row.pop("snr"), **row, "charge_loss": loss}


def predict(kit, design, first, rooms, feedback, tau, parts=False):
    """noise figures of a sized csa and shaper at every corner, with each source's share of the power if asked"""
    rows = []
    for room in rooms:
        stage = noise_stage(kit, design, first, room, feedback)
        response = noise.csa_response(stage, detector_pulse(design))
        rows.append(corner_row(kit, design, room["corner"], response, noise.charge_loss(stage), tau))
        if parts:
            rows[-1]["shares"] = noise.shares(response, tau, shaper_gain(design),
                                              shaper_density(kit, design, room["corner"]))
    return rows


def budget_margin(rows, shaper_most):
    """(least margin, its corner) of the noise budget over the corners

    At each corner the input device must carry more of the output noise power than any other source,
    the shaper taken whole, and the shaper at most shaper_most of it. The margin is the smaller of the
    input device's lead and the shaper's room, as a fraction of the power.
    """
    if not rows:
        raise ValueError("no corner to judge the noise budget at")
    least = None
    for row in rows:
        shares = row.get("shares")
        if not shares or "MIN" not in shares or "shaper" not in shares:
            raise ValueError(f"the noise shares at {row.get('corner')} lack the input device or the shaper")
        others = [value for name, value in shares.items() if name != "MIN"]
        margin = min(shares["MIN"] - max(others), shaper_most - shares["shaper"])
        if least is None or margin < least[0]:
            least = (margin, row["corner"])
    return least


def worst_snr(rows):
    if not rows:
        raise ValueError("no corner to judge the snr at")
    return min(rows, key=lambda row: row["snr_4fc"])


def half_width(kit, design, first):
    """the sized csa with half its input fingers, and every count that is derived from them"""
    return size_csa(kit, design, fingers=max(1, first["fingers_in"] // 2))


@contextmanager
def half_width_copy(fingers, step):
    """a step of the half-width copy, whose lookup or headroom failure names the copy, device and corner"""
    try:
        yield
    except (OutsideTable, NoHeadroom) as error:
        device, corner = getattr(error, "device", None), getattr(error, "corner", None)
        if device is None or corner is None:
            raise
        text = str(error).removeprefix(f"{device} at {corner}: ")
        raise ValueError(f"the half-width copy ({fingers} input fingers) fails its {step}, {device} at {corner}: "
                         f"{text}") from None


def half_width_rows(kit, design, first, rooms, feedback, tau):
    """the half-width copy's sizing and its predicted rows at the corners of rooms"""
    fingers = max(1, first["fingers_in"] // 2)
    with half_width_copy(fingers, "sizing"):
        half = half_width(kit, design, first)
    with half_width_copy(fingers, "headroom check"):
        half_rooms = [headroom(kit, design, half, room["corner"]) for room in rooms]
    return half, predict(kit, design, half, half_rooms, feedback, tau)


CHOICE_KEYS = ("input_current_ma", "input_gm_id", "input_length", "nmos_cascode_length", "pmos_cascode_length")


def rebuild(kit, design, entry, fingers=None):
    """the design and the tt record of a sized entry, from the search's choice and the entry's own input
    fingers or the given count"""
    try:
        choice = entry["noise"]["choice"]
        devices = entry["devices"]
        trial = with_csa(design, **{key: float(choice[key]) for key in CHOICE_KEYS})
        count = int(devices["MIN"]["nf"])
    except (KeyError, TypeError) as error:
        raise KitError(f"the csa sizes lack {error}, which the prediction rebuilds from") from None
    first = size_csa(kit, trial, fingers=fingers or count)
    if fingers is None:
        found = {"MIN": first["fingers_in"], "MCN": first["fingers_cn"], "MCP": first["fingers_cp"],
                 "MSC": first["units_sc"], "MSB": first["units_sb"]}
        drift = [name for name, value in found.items() if int(devices[name]["nf"]) != value]
        if drift:
            raise ValueError(f"the csa sizes of {', '.join(drift)} do not follow from the search's choice")
    return trial, first


def schematic_prediction(kit, design, sized, fingers=None):
    """noise, pulse and bandwidths at tt of the csa and shaper as the schematic netlist joins them

    Neither output carries wiring. A finger count other than the entry's own is given to the input
    device, with the source units derived from it.
    """
    entry, shaper_entry = sized["csa"], sized["shaper"]
    trial, first = rebuild(kit, joined(design, entry["noise"]), entry, fingers)
    room = headroom(kit, trial, first, "tt")
    typical = next((item for item in shaper_entry["corners"] if item["corner"] == "tt"), None)
    if typical is None:
        raise KitError("the shaper sizes hold no tt corner")
    spec = {**trial["noise"], "shaper_input_ff": float(shaper_entry["figures"]["input_cap_ff"]), "wiring_ff": 0.0}
    feedback = {"cf": float(entry["figures"]["cf_ff"]) * 1e-15, "rf": float(entry["figures"]["rf_kohm"]) * 1e3}
    stage = noise_stage(kit, {**trial, "noise": spec}, first, room, feedback)
    response = noise.csa_response(stage, detector_pulse(trial))

    # shaper pole without wiring
    tau = typical["r_out"] * (typical["c2"] + typical["c_out"])
    hit = float(trial["detector"]["hit_fc"]) * 1e-15
    row = noise.figures(response, tau, typical["gain"], typical["noise"], hit, tau_mirror=typical["tau_mirror"])
    return {"input_current_ma": first["current_in"] * 1e3, "input_fingers": first["fingers_in"],
            "snr_4fc": row.pop("snr"), **row,
            "csa_f3db_mhz": noise.csa_bandwidth(noise.csa_network(stage), feedback["cf"], feedback["rf"]) * 1e-6,
            "shaper_f3db_mhz": float(shaper_entry["figures"]["schematic_network_f3db_mhz"]),
            "shaper_gain": typical["gain"], "shaper_tau_ns": tau * 1e9}


def cascode_options(design):
    spec = design["noise"]
    return [(float(n), float(p)) for n in spec["nmos_cascode_lengths"] for p in spec["pmos_cascode_lengths"]]


def settle_cascodes(kit, design, corners, tally):
    """the shortest cascodes that hold the headroom and the charge loss, with the cf steps that do

    Returns the design with those lengths, its sizing at tt, the corner rooms and a list of
    (feedback, stages, losses) for every cf step whose charge loss stays below the limit at
    every corner, or None.
    """
    spec = design["noise"]
    current = float(design["csa"]["input_current_ma"])
    for nmos_length, pmos_length in cascode_options(design):
        trial = with_csa(design, nmos_cascode_length=nmos_length, pmos_cascode_length=pmos_length)
        try:
            first = size_csa(kit, trial)
            rooms = [headroom(kit, trial, first, corner) for corner in corners]
        except OutsideTable as error:
            tally.drop("tables", current, where=str(error))
            continue
        except NoHeadroom as error:
            tally.drop("headroom", current, error.volts, f"{error.device} at {error.corner}")
            continue
        corner, device, margin = least_margin(rooms)
        if margin <= 0:
            tally.drop("headroom", current, margin, f"{device} at {corner}")
            continue

        # cf steps within charge loss
        worst = worst_swing(rooms)
        steps = []
        for scale in spec["cf_scales"]:
            try:
                feedback = size_feedback(kit, trial, first, worst["swing"], float(scale))
            except OutsideTable as error:
                tally.drop("tables", current, where=str(error))
                continue
            except NoHeadroom as error:
                tally.drop("feedback", current, error.volts, worst["corner"])
                continue
            stages = [noise_stage(kit, trial, first, room, feedback) for room in rooms]
            losses = [noise.charge_loss(stage) for stage in stages]
            if max(losses) < float(spec["charge_loss_max"]):
                steps.append((feedback, stages, losses))
            else:
                tally.drop("charge_loss", current, max(losses), corners[losses.index(max(losses))])
        if steps:
            return trial, first, rooms, steps
    return None


def shaper_options(kit, design, rooms, steps, tally):
    """(feedback, tau, corner rows) of every cf step and shaper time constant within the peaking time

    A step stops at the first corner that leaves every time constant past the peaking time, unless
    one of them may still improve the closest peaking time that the tally holds, so that the tally
    gets the worst corner of that one.
    """
    peaking_max = float(design["noise"]["peaking_max_ns"])
    current = float(design["csa"]["input_current_ma"])
    pulse = detector_pulse(design)
    options = []
    for feedback, stages, losses in steps:
        found = {float(tau) * 1e-9: [] for tau in design["noise"]["tau_s_ns"]}
        for room, stage, loss in zip(rooms, stages, losses):
            slowest = [max(row["peaking_ns"] for row in rows) for rows in found.values() if rows]
            if slowest and min(slowest) > peaking_max and not tally.improves("peaking", current, min(slowest)):
                break
            response = noise.csa_response(stage, pulse)
            # the budget is judged only on the shaper's own noise, which the first pass does not hold
            judged = joined_shaper(design)
            density = shaper_density(kit, design, room["corner"])
            for tau, rows in found.items():
                rows.append(corner_row(kit, design, room["corner"], response, loss, tau))
                if judged:
                    rows[-1]["shares"] = noise.shares(response, tau, shaper_gain(design), density)
        for tau, rows in found.items():
            slowest = max(rows, key=lambda row: row["peaking_ns"])
            if slowest["peaking_ns"] > peaking_max:
                tally.drop("peaking", current, slowest["peaking_ns"], slowest["corner"])
            else:
                options.append((feedback, tau, rows))
    return options


# limits of the search in the order that a choice meets them, with the choices that each drops
DROPS = {"tables": "choices that leave the tables",
         "headroom": "grid points or cascode pairs without headroom",
         "feedback": "cf steps without output swing",
         "charge_loss": "cf steps past the charge loss limit",
         "peaking": "time constants past the peaking time",
         "snr": "cf steps and time constants below the snr target",
         "budget": "cf steps and time constants whose noise the input device does not lead"}
LOWER_BETTER = ("charge_loss", "peaking")


class Tally:
    """the drops of the search by limit, with the best figure that each limit turned away, over the
    whole search and by grid current"""

    def __init__(self):
        self.counts = dict.fromkeys(DROPS, 0)
        self.best = {}
        self.by_current = {}

    def marks(self, current):
        return self.best, self.by_current.setdefault(float(current), {})

    @staticmethod
    def beats(limit, figure, held):
        if held is None:
            return True
        if figure is None or held["figure"] is None:
            return False
        return figure < held["figure"] if limit in LOWER_BETTER else figure > held["figure"]

    def improves(self, limit, current, figure):
        """whether a figure would replace the best of its limit over the search or at its grid current"""
        return any(self.beats(limit, figure, best.get(limit)) for best in self.marks(current))

    def drop(self, limit, current, figure=None, where=""):
        self.counts[limit] += 1
        mark = {"limit": limit, "figure": figure, "where": where, "current_ma": float(current)}
        for best in self.marks(current):
            if self.beats(limit, figure, best.get(limit)):
                best[limit] = mark


def closest(marks):
    """the mark of the limit that the search meets last, of those that turned a choice away"""
    if not marks:
        raise ValueError("no limit turned a choice away")
    return max(marks.values(), key=lambda mark: list(DROPS).index(mark["limit"]))


def bound(design, limit):
    """the figure of the design that a limit holds a choice to"""
    spec = design["noise"]
    return {"headroom": 0.0, "feedback": 0.0, "charge_loss": float(spec["charge_loss_max"]),
            "peaking": float(spec["peaking_max_ns"]), "snr": snr_target(design), "budget": 0.0}.get(limit)


def told(mark, design):
    """a limit's mark in words, its figure against its bound at its grid current"""
    figure, limit = mark["figure"], bound(design, mark["limit"])
    said = {"tables": lambda: "the tables",
            "headroom": lambda: f"the headroom, a margin of {figure * 1e3:.0f} mV against {limit:.0f} mV",
            "feedback": lambda: f"the output swing, {figure * 1e3:.0f} mV against {limit:.0f} mV",
            "charge_loss": lambda: f"the charge loss, {figure:.3f} against {limit:.3f}",
            "peaking": lambda: f"the peaking time, {figure:.2f} ns against {limit:.2f} ns",
            "snr": lambda: f"the snr, {figure:.2f} against {limit:.2f}",
            "budget": lambda: f"the noise budget, a margin of {figure * 100:.1f} points against {limit:.0f}"}[
        mark["limit"]]()
    return f"{said} at {mark['current_ma']:.3f} mA ({mark['where']})"


def setting_limit(design, tally, chosen, counted):
    """what turned away the grid current just below the chosen one

    counted gives (candidates, evaluated, passed) by grid current. A candidate of that current that
    passed or was never reached carries no less current than the chosen one in whole source units.
    """
    below = [float(value) for value in design["noise"]["input_currents_ma"] if float(value) < chosen]
    if not below:
        return {"limit": "grid", "text": f"the lowest current of the grid, {chosen:.3f} mA"}
    current = below[-1]
    candidates, evaluated, passed = counted.get(current, (0, 0, 0))
    if passed or evaluated < candidates:
        return {"limit": "units", "current_ma": current,
                "text": f"the whole source units, which give candidates of {current:.3f} mA no less current "
                        f"than the chosen one"}
    mark = closest(tally.by_current.get(current, {}))
    return {"limit": mark["limit"], "figure": mark["figure"], "bound": bound(design, mark["limit"]),
            "current_ma": current, "where": mark["where"], "text": told(mark, design)}


def search(kit, design):
    """the least input current that meets the snr target at every corner, over the grids of [noise]

    Candidates are taken in rising order of the current that their whole source units give, and the
    search ends after the last candidate of the first current that passes, so its run time depends
    on where that lies. Among candidates of that current the one with the largest worst-corner snr
    wins, and so does its cf step and shaper time constant. Only a lookup outside the tables or a
    lack of headroom drops a choice, and the tally counts every drop by its reason. Any other error
    stops the search.

    The tally keeps, for every limit, the best figure that it turned away over the search and at
    each grid current. The limit that came closest is the one that the search meets last (tables,
    headroom, output swing, charge loss, peaking time, snr, in this order) of those that turned a
    choice away, with the best figure that it turned away. A failed search names it with the end of
    the current grid. A found design records it for the grid current just below its own as the
    limit that set the current.
    """
    spec = design["noise"]
    corners = [corner["name"] for corner in kit.corners()]
    target = snr_target(design)
    grid_end = float(spec["input_currents_ma"][-1])
    which = "second pass, joined shaper" if joined_shaper(design) else "first pass, stand-in shaper"

    # a missing table stops the search here, not as a candidate outside the tables
    for corner in corners:
        corner_tables(kit, corner)

    # grid points by rising current
    tally = Tally()
    candidates = []
    for current in spec["input_currents_ma"]:
        for gm_id in spec["input_gm_ids"]:
            for length in spec["input_lengths"]:
                trial = with_csa(design, input_current_ma=float(current), input_gm_id=float(gm_id),
                                 input_length=float(length))
                try:
                    first = size_csa(kit, trial)
                except OutsideTable as error:
                    tally.drop("tables", current, where=str(error))
                    continue
                except NoHeadroom as error:
                    tally.drop("headroom", current, error.volts, f"{error.device} at {error.corner}")
                    continue
                candidates.append((first["current_in"], len(candidates), trial))
    if not candidates:
        raise ValueError(f"no candidate of the noise search lies inside the tables with headroom: "
                         f"{tally.counts['tables']} outside the tables, {tally.counts['headroom']} without "
                         f"headroom, the closest was {told(closest(tally.best), design)}, the grid ends at "
                         f"{grid_end:.3f} mA ({which})")
    candidates.sort(key=lambda candidate: candidate[:2])

    # candidates by rising current
    counted = {}
    best = None
    for current, _, trial in candidates:
        grid = float(trial["csa"]["input_current_ma"])
        count = counted.setdefault(grid, [0, 0, 0])
        count[0] += 1
        if best is not None and current > best["first"]["current_in"] * (1 + 1e-9):
            continue
        count[1] += 1
        settled = settle_cascodes(kit, trial, corners, tally)
        if settled is None:
            continue
        trial, first, rooms, steps = settled
        for feedback, tau, rows in shaper_options(kit, trial, rooms, steps, tally):
            low = worst_snr(rows)
            if low["snr_4fc"] < target:
                tally.drop("snr", grid, low["snr_4fc"], low["corner"])
                continue
            if joined_shaper(trial):
                margin, corner = budget_margin(rows, float(trial["noise"]["shaper_share_max"]))
                if margin < 0:
                    tally.drop("budget", grid, margin, corner)
                    continue
            count[2] += 1
            if best is None or low["snr_4fc"] > worst_snr(best["rows"])["snr_4fc"]:
                best = {"design": trial, "first": first, "rooms": rooms, "feedback": feedback, "tau": tau,
                        "rows": rows}
    if best is None:
        raise ValueError(f"no candidate of the noise search passes every limit: the closest was "
                         f"{told(closest(tally.best), design)}, the grid ends at {grid_end:.3f} mA ({which})")
    evaluated = sum(count[1] for count in counted.values())
    best["tally"] = {"candidates": len(candidates), "evaluated": evaluated, "dropped": dict(tally.counts)}
    best["set_by"] = setting_limit(design, tally, float(best["design"]["csa"]["input_current_ma"]),
                                   {grid: tuple(count) for grid, count in counted.items()})
    return best


def joined(design, found):
    """the design with the shaper figures that a sized entry's noise record holds"""
    spec = {**design["noise"],
            "shaper_noise": {corner: (value * 1e-9) ** 2 for corner, value in found["shaper_noise_nv"].items()},
            "shaper_input_ff": found["shaper_input_ff"]}
    return {**design, "noise": spec}


def entry(kit, found):
    design, first, rooms, feedback = found["design"], found["first"], found["rooms"], found["feedback"]
    least = check_headroom(rooms)
    worst = worst_swing(rooms)
    spec = design["csa"]
    width_n, width_p = finger_widths(kit)
    length_min = float(kit.device("nmos")["min_length"])
    res = kit.device("res")

    # devices and figures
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
        "unit_current_ua": first["unit_current"] * 1e6,
        "ibias_ratio": list(first["ibias_ratio"]),
        "gm_in_ms": first["point_in"]["gm_id"] * first["current_in"] * 1e3,
        "gm_id_in": first["point_in"]["gm_id"],
        "source_gm_id": first["point_src"]["gm_id"],
        "input_gate_pf": capacitance(first["point_in"], "cgg", width_n * first["fingers_in"], first["fingers_in"])
        * 1e12,
        "cf_ff": feedback["cf"] * 1e15,
        "rf_kohm": feedback["rf"] * 1e-3,
        "reset_ron_ohm": feedback["ron"],
        "vcn": first["vcn"], "vcp": first["vcp"], "vbp": first["vbp"], "out_dc": first["v_in"],
        "n1": first["n1"], "n2": first["n2"],
        "worst_swing_corner": worst["corner"], "worst_swing_v": worst["swing"],
        "least_margin_corner": least[0], "least_margin_device": least[1], "least_margin_v": least[2],
    }

    # tt operating point
    typical = next(room for room in rooms if room["corner"] == "tt")
    currents = branch_currents(first)
    operating = {name: operating_point(typical["points"][name], currents[name]) for name in currents}
    operating.update(MRS=SWITCH, MDU=SWITCH)

    # noise, design and half width
    rows = predict(kit, design, first, rooms, feedback, found["tau"], parts=True)
    half, half_rows = half_width_rows(kit, design, first, rooms, feedback, found["tau"])
    tally = found["tally"]
    return {
        "devices": devices, "figures": figures, "operating_point": operating,
        "corners": [{key: value for key, value in room.items() if key != "points"} for room in rooms],
        "noise": {"tau_s_ns": found["tau"] * 1e9, "shaper_gain": shaper_gain(design),
                  "snr_target": snr_target(design),
                  "choice": {key: spec[key] for key in ("input_current_ma", "input_gm_id", "input_length",
                                                        "nmos_cascode_length", "pmos_cascode_length")}
                  | {"cf_scale": feedback["scale"]},
                  "candidates": tally["candidates"], "evaluated": tally["evaluated"],
                  "dropped": tally["dropped"], "set_by": found["set_by"], "corners": rows},
        "half_width": {"input_current_ma": half["current_in"] * 1e3,
                       "fingers": {"MIN": half["fingers_in"], "MCN": half["fingers_cn"], "MCP": half["fingers_cp"],
                                   "MSC": half["units_sc"], "MSB": half["units_sb"]},
                       "corners": [{"corner": row["corner"], "snr_4fc": row["snr_4fc"], "enc_e": row["enc_e"]}
                                   for row in half_rows]},
    }


def report(kit, csa):
    lines = [f"# csa sizing, {kit.name}", "",
             "Sizes from the gm/ID tables at tt, chosen by the noise search over the corners.", "",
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

    found = csa["noise"]
    shaper_noise = ", ".join(f"{corner} {value:.1f}" for corner, value in found["shaper_noise_nv"].items())
    lines += ["", f"Predicted noise of a 4 fC hit at the shaper output, with a shaper gain of "
              f"{found['shaper_gain']:g} and a time constant of {found['tau_s_ns']:g} ns, against an snr target "
              f"of {found['snr_target']:g}. The shaper's own input noise (nV/sqrt(Hz): {shaper_noise}) and "
              f"input capacitance ({found['shaper_input_ff']:.0f} fF) come from the shaper sized against a first "
              f"pass of the search. The search evaluated {found['evaluated']} of {found['candidates']} "
              f"candidates. The input current is set by {found['set_by']['text']}.", "",
              "| corner | snr | enc (e) | enc (fC) | noise (mV) | amplitude (mV) | charge loss | peaking (ns) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in found["corners"]:
        lines.append(f"| {row['corner']} | {row['snr_4fc']:.2f} | {row['enc_e']:.0f} | {row['enc_fc']:.3f} | "
                     f"{row['noise_mv']:.3f} | {row['amplitude_mv']:.2f} | {row['charge_loss']:.3f} | "
                     f"{row['peaking_ns']:.2f} |")
    names = list(found["corners"][0]["shares"])
    lines += ["", "Share of the output noise power by source, in %.", "",
              "| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for row in found["corners"]:
        lines.append(f"| {row['corner']} | " + " | ".join(f"{100 * row['shares'][name]:.0f}" for name in names) + " |")
    dropped = found["dropped"]
    lines += ["", f"Choices that the search dropped, by reason. Grid points count over the whole grid, cascode "
              f"pairs, cf steps and time constants over the {found['evaluated']} candidates evaluated.", "",
              "| dropped | count |", "|---|---|"]
    lines += [f"| {label} | {dropped[key]} |" for key, label in DROPS.items()]
    half = csa["half_width"]
    counts = ", ".join(f"{name} {count}" for name, count in half["fingers"].items())
    lines += ["", f"Predicted snr of the copy with half the input fingers and every count derived from them "
              f"({counts}, {half['input_current_ma']:.3f} mA), with the same feedback and shaper.", "",
              "| corner | snr | enc (e) |", "|---|---|---|"]
    for row in half["corners"]:
        lines.append(f"| {row['corner']} | {row['snr_4fc']:.2f} | {row['enc_e']:.0f} |")
    return "\n".join(lines) + "\n"


# layout

def draw_csa(canvas, cell, sizes, drawn):
    top = canvas.layout.create_cell(cell.name)
    segments = {"RF": int(sizes["csa"]["devices"]["RF"].get("segments", 2))}
    pins = build_row(canvas, top, cell, CSA_GROUPS, segments=segments)
    return top, route_block(canvas, top, cell, pins)


# the registry takes the sizing step from the channel, which joins the shaper to the noise search
BLOCK = Block(name="csa", cell=csa_cell, draw=draw_csa, ports=CSA_PORTS, devices=CSA_DEVICES, groups=CSA_GROUPS)
