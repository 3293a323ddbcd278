import json
import math
import os
import re
import threading
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kutsizer.circuit import POLARITY
from kutsizer.kit import Kit, KitError, build_dir, load_kit
from kutsizer.spice import SpiceError, run_ngspice

KINDS = ("nmos", "pmos")
BOLTZMANN = 1.380649e-23

# defaults of the table keys
DEFAULTS = {
    "table_vgs_step": 0.02,
    "table_vds": [0.1, 0.2, 0.4],
    "table_vds_vdd_fractions": [0.5, 1.0],
    "table_vsb": [0.0, 0.4, 0.8],
    "table_ac_freq": 1.0e6,
    "table_noise_freqs": [1.0e3, 1.0e8],
    "table_flicker_fref": 1.0e6,
}

LOOKUP_KEYS = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "cgg_e", "cgs_e", "cgd_e",
               "ft", "sth_w", "sfl_w", "vgs")
# capacitances with per-device parts
EDGE_KEYS = ("cgg", "cgs", "cgd")
EXTRA_KEYS = ("vth", "ef")
ARRAY_KEYS = LOOKUP_KEYS + EXTRA_KEYS
# vgs is an axis only
STORED_KEYS = tuple(key for key in ARRAY_KEYS if key != "vgs")
AXES = ("l", "vsb", "vds", "vgs")
SHIFT_KEYS = ("fingers", "vth_shift", "shift_spread")
UNITS = {
    "l": "um", "vsb": "V", "vds": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V", "gds_id": "1/V",
    "gmb_id": "1/V", "cgg_w": "F/um", "cgs_w": "F/um", "cgd_w": "F/um", "cdd_w": "F/um",
    "cgg_e": "F", "cgs_e": "F", "cgd_e": "F", "ft": "Hz", "sth_w": "A^2/Hz/um",
    "sfl_w": "A^2/um (PSD = sfl_w*W/f at f = flicker_fref)", "vth": "V", "ef": "1", "fingers": "1",
    "vth_shift": "V (gate voltage over the one-finger unit's at the same density, by l and fingers)",
    "shift_spread": "V",
}
# gm/ID ripple a branch crosses
BRANCH_TOLERANCE = 0.01
LOG_KEYS = ("id_w", "ft", "sth_w", "sfl_w")

EXCITATIONS = ("g", "d", "s")

# finger counts at which the threshold shift against the one-finger unit is measured
FINGER_COUNTS = (1, 2, 4, 8, 16, 32, 64, 128)
SHIFT_VGS_STEP = 0.005
# the shift is read where the unit conducts at least SHIFT_FLOOR with a gm/ID of at least SHIFT_GM_ID,
# because leakage flattens the curve below that
SHIFT_FLOOR = 1e-9
SHIFT_GM_ID = 5.0
SHIFT_POINTS = 5


class OutsideTable(ValueError):
    """a lookup past the swept range of an axis or the gm/ID that a curve reaches"""


def setting(kit, key):
    return kit.get("spice", {}).get(key, DEFAULTS[key])


def vgs_axis(vdd, step):
    if not 0.005 <= step <= 0.05:
        raise ValueError(f"VGS step {step} V is outside 5 to 50 mV")
    count = math.ceil(vdd / step - 1e-9)
    return np.round(np.linspace(0.0, vdd, count + 1), 9)


def vds_axis(vdd, fixed, fractions):
    values = [float(v) for v in fixed] + [float(f) * vdd for f in fractions]
    values = sorted({round(v, 9) for v in values if 0 < v <= vdd + 1e-9})
    if not values:
        raise ValueError(f"no VDS point inside (0, {vdd}] V")
    return np.array(values)


def vsb_axis(vdd, values):
    values = sorted({round(float(v), 9) for v in values})
    if not values or values[0] != 0.0:
        raise ValueError(f"the VSB points {values} must start at 0 V")
    if values[-1] >= vdd:
        raise ValueError(f"VSB {values[-1]} V is not below vdd {vdd} V")
    return np.array(values)


def polarity(kind):
    if kind not in POLARITY:
        raise ValueError(f"unknown device kind {kind}: use one of {', '.join(POLARITY)}")
    return POLARITY[kind]


def tag(kind):
    """short name of a kind in the sweep's node and source names"""
    return kind[0] if kind in KINDS else "".join(part[0] for part in kind.split("_"))


def kit_kinds(kit):
    return tuple(kind for kind in POLARITY if kind in kit.get("devices", {}))


def device_name(kind, index):
    return f"x{tag(kind)}{index}"


def spice_key(kit, kind, key):
    """a [spice] key of the kit, which the device's own table may override"""
    value = kit.device(kind).get(key)
    return value if value is not None else kit.spice(key)


def fill(kit, key, template, **values):
    try:
        return template.format(**values)
    except (KeyError, IndexError, ValueError) as error:
        raise KitError(f"kit {kit.name}: bad [spice] {key} template {template!r}: {error!r}") from None


def model_path(kit, kind, index):
    """ngspice path of the device inside the kit's subcircuit, from the kit's model_path template"""
    model = kit.device(kind)["model"]
    return fill(kit, "model_path", spice_key(kit, kind, "model_path"),
                device=device_name(kind, index), model=model).lower()


def instance_sizes(kit, kind, length, width, fingers=1):
    """size parameters of the instance line, with l and the total w in um"""
    return fill(kit, "instance_sizes", spice_key(kit, kind, "instance_sizes"),
                l=number(length), w=number(width), fingers=int(fingers))


def noise_names(kit, kind):
    """templates of ngspice's noise vectors of one device, and the parts that are flicker noise"""
    total = spice_key(kit, kind, "noise_total")
    part = spice_key(kit, kind, "noise_part")
    flicker = spice_key(kit, kind, "noise_flicker")
    if part.count("{part}") != 1 or not part.endswith("{part}") or "{path}" not in total:
        raise KitError(f"kit {kit.name}: noise_part {part!r} must end in {{part}} and noise_total "
                       f"{total!r} must hold {{path}}")
    if isinstance(flicker, str) or not flicker:
        raise KitError(f"kit {kit.name}: noise_flicker must be a list of noise part names")
    return {"total": total, "part": part, "flicker": [str(name) for name in flicker]}


def make_plan(kit, corner, kinds=KINDS, lengths=None, vds=None, vgs_step=None, vsb=None):
    if isinstance(corner, str):
        corner = kit.corner(corner)
    for key in ("name", "process", "temp", "vdd"):
        if key not in corner:
            raise KitError(f"kit {kit.name}: corner {corner.get('name', '?')} has no {key}")
    sections = kit["spice"]["sections"]
    if corner["process"] not in sections:
        raise KitError(f"kit {kit.name}: no .lib section for process {corner['process']}")
    vdd = float(corner["vdd"])
    step = float(vgs_step if vgs_step is not None else setting(kit, "table_vgs_step"))
    vds_list = vds_axis(vdd, vds if vds is not None else setting(kit, "table_vds"),
                        [] if vds is not None else setting(kit, "table_vds_vdd_fractions"))
    vsb_list = vsb_axis(vdd, vsb if vsb is not None else setting(kit, "table_vsb"))
    devices = {}
    for kind in kinds:
        polarity(kind)
        spec = kit.device(kind)
        given = lengths.get(kind) if isinstance(lengths, dict) else lengths
        chosen = [float(x) for x in (given if given is not None else spec["lengths"])]
        if not chosen:
            raise ValueError(f"no length given for {kind}")
        width = float(spec["finger_width"])
        devices[kind] = {
            "model": spec["model"],
            "lengths": chosen,
            "width": width,
            "paths": [model_path(kit, kind, i) for i in range(len(chosen))],
            "sizes": [instance_sizes(kit, kind, length, width) for length in chosen],
            "twins": [instance_sizes(kit, kind, length, 2 * width, fingers=2) for length in chosen],
            "fingers": list(FINGER_COUNTS),
            "wide": [[instance_sizes(kit, kind, length, count * width, fingers=count) for count in FINGER_COUNTS]
                     for length in chosen],
            "noise": noise_names(kit, kind),
        }
    freqs = [float(f) for f in setting(kit, "table_noise_freqs")]
    if len(freqs) != 2 or not 0 < freqs[0] < freqs[1]:
        raise ValueError(f"table_noise_freqs must be two rising frequencies, not {freqs}")
    return {
        "kit": kit.name,
        "corner": corner["name"],
        "process": corner["process"],
        "section": sections[corner["process"]],
        "temp": float(corner["temp"]),
        "vdd": vdd,
        "lib": str(kit.path(kit["spice"]["lib"])),
        "spiceinit": kit.spice_init(),
        "vgs": vgs_axis(vdd, step).tolist(),
        "vds": vds_list.tolist(),
        "vsb": vsb_list.tolist(),
        "ac_freq": float(setting(kit, "table_ac_freq")),
        "shift_vds": round(vdd / 2, 9),
        "noise_freqs": freqs,
        "flicker_fref": float(setting(kit, "table_flicker_fref")),
        "devices": devices,
    }


def number(value):
    return f"{value:.9g}"


def sense(terminal, kind, index):
    return f"v{terminal}{tag(kind)}{index}"


def twin_index(index):
    return f"{index}t"


def bus(terminal, kind):
    return f"vb{terminal}{tag(kind)}"


def make_deck(plan):
    lines = [
        f"* kutsizer gm/ID sweep: kit {plan['kit']}, corner {plan['corner']}",
        f'.lib "{plan["lib"]}" {plan["section"]}',
        f".temp {number(plan['temp'])}",
        "vin nin 0 dc 0 ac 1",
        "rin nin 0 1",
    ]
    outputs = []
    for kind, device in plan["devices"].items():
        letter = tag(kind)
        sign = -1.0 if polarity(kind) == "pmos" else 1.0
        lines += [
            f"{bus('g', kind)} bg{letter} 0 dc 0",
            f"{bus('d', kind)} bd{letter} 0 dc {number(sign * plan['vds'][0])}",
            f"{bus('s', kind)} bs{letter} 0 dc 0",
            f"{bus('b', kind)} bb{letter} 0 dc {number(-sign * plan['vsb'][0])}",
        ]
        for i, length in enumerate(device["lengths"]):
            lines += [
                f"{sense('g', kind, i)} bg{letter} g{letter}{i} 0",
                f"{sense('d', kind, i)} bd{letter} d{letter}{i} 0",
                f"{sense('s', kind, i)} bs{letter} s{letter}{i} 0",
                f"{device_name(kind, i)} d{letter}{i} g{letter}{i} s{letter}{i} bb{letter} {device['model']} "
                f"{device['sizes'][i]}",
            ]
            outputs.append(sense("d", kind, i))

            # two-finger twin
            twin = twin_index(i)
            lines += [
                f"{sense('g', kind, twin)} bg{letter} g{letter}{twin} 0",
                f"{sense('d', kind, twin)} bd{letter} d{letter}{twin} 0",
                f"{sense('s', kind, twin)} bs{letter} s{letter}{twin} 0",
                f"{device_name(kind, twin)} d{letter}{twin} g{letter}{twin} s{letter}{twin} bb{letter} "
                f"{device['model']} {device['twins'][i]}",
            ]

    # one noise output sums every drain current at 1 V per A, and ngspice still reports each
    # device's contributions apart
    node = "0"
    for n, source in enumerate(outputs):
        lines.append(f"hsum{n} nsum{n} {node} {source} 1")
        node = f"nsum{n}"
    out_node = node

    # sweep loops
    bias = ["bias_vsb", "bias_vds", "bias_vgs"]
    bias_lets = ["let bias_vsb = $vb", "let bias_vds = $vd", "let bias_vgs = $vg"]
    op_vectors = list(bias)
    lets = []
    for kind, device in plan["devices"].items():
        for i, path in enumerate(device["paths"]):
            op_vectors.append(f"i({sense('d', kind, i)})")
            lets.append(f"let vth_{tag(kind)}{i} = @{path}[vth]")
            op_vectors.append(f"vth_{tag(kind)}{i}")
    ac_vectors = bias + [
        f"i({sense(t, kind, i)})"
        for kind, device in plan["devices"].items()
        for i in range(len(device["lengths"]))
        for t in EXCITATIONS
    ] + [f"i({sense('g', kind, twin_index(i))})" for kind, device in plan["devices"].items()
         for i in range(len(device["lengths"]))]
    f_ac = number(plan["ac_freq"])
    f1, f2 = (number(f) for f in plan["noise_freqs"])

    control = [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set appendwrite",
        f"foreach vb {' '.join(number(v) for v in plan['vsb'])}",
    ]
    # vsb on the bulk
    for kind in plan["devices"]:
        sign = "" if polarity(kind) == "pmos" else "-"
        control.append(f"alter {bus('b', kind)} dc = {sign}$vb")
    control.append(f"foreach vd {' '.join(number(v) for v in plan['vds'])}")
    for kind in plan["devices"]:
        sign = "-" if polarity(kind) == "pmos" else ""
        control.append(f"alter {bus('d', kind)} dc = {sign}$vd")
    control.append(f"foreach vg {' '.join(number(v) for v in plan['vgs'])}")
    for kind in plan["devices"]:
        sign = "-" if polarity(kind) == "pmos" else ""
        control.append(f"alter {bus('g', kind)} dc = {sign}$vg")

    control += ["op"] + bias_lets + lets
    control += [f"wrdata op.dat {' '.join(op_vectors)}", "destroy all"]

    for terminal in EXCITATIONS:
        for kind in plan["devices"]:
            control.append(f"alter @{bus(terminal, kind)}[acmag] = 1")
        control += [f"ac lin 1 {f_ac} {f_ac}"] + bias_lets
        control += [f"wrdata ac_{terminal}.dat {' '.join(ac_vectors)}", "destroy all"]
        for kind in plan["devices"]:
            control.append(f"alter @{bus(terminal, kind)}[acmag] = 0")

    control += [
        f"noise v({out_node}) vin lin 2 {f1} {f2} 1",
        "setplot noise1",
        "let bias_vsb = 0*frequency + $vb",
        "let bias_vds = 0*frequency + $vd",
        "let bias_vgs = 0*frequency + $vg",
        "wrdata noise.dat all",
        "destroy all",
        "end",
        "end",
        "end",
        "echo kutsizer sweep done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


OUTPUT_FILES = ("op.dat",) + tuple(f"ac_{t}.dat" for t in EXCITATIONS) + ("noise.dat",)


def wide_name(kind, index, count):
    return f"x{tag(kind)}{index}w{count}"


def shift_deck(plan):
    """every length at every finger count on one gate and drain, swept in VGS at VSB 0"""
    lines = [
        f"* kutsizer finger shift: kit {plan['kit']}, corner {plan['corner']}",
        f'.lib "{plan["lib"]}" {plan["section"]}',
        f".temp {number(plan['temp'])}",
    ]
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    step = SHIFT_VGS_STEP
    for kind, device in plan["devices"].items():
        letter = tag(kind)
        sign = -1.0 if polarity(kind) == "pmos" else 1.0
        lines += [f"vfg{letter} fg{letter} 0 dc 0", f"vfd{letter} fd{letter} 0 dc {number(sign * plan['shift_vds'])}"]
        currents = []
        for i, sizes in enumerate(device["wide"]):
            for count, size in zip(device["fingers"], sizes):
                name = wide_name(kind, i, count)
                lines += [f"v{name} fd{letter} d{name} 0",
                          f"{name} d{name} fg{letter} 0 0 {device['model']} {size}"]
                currents.append(f"i(v{name})")
        control += [f"dc vfg{letter} 0 {number(sign * plan['vdd'])} {number(sign * step)}",
                    f"wrdata shift_{kind}.dat {' '.join(currents)}", "destroy all"]
    control += ["echo kutsizer shift done", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def finger_shift(vgs, unit, wide, where):
    """(median, spread) of the gate voltage that a wide device needs over the unit for the same density

    Both densities come from one VGS sweep. The shift is read at every point where the unit conducts
    above the floor on a steep, rising curve.
    """
    log_unit = np.log(np.maximum(unit, 1e-300))
    slope = np.gradient(log_unit, vgs)
    usable = (unit >= SHIFT_FLOOR) & (slope >= SHIFT_GM_ID)
    if np.count_nonzero(usable) < SHIFT_POINTS:
        raise ValueError(f"{where}: the unit conducts above {SHIFT_FLOOR:g} A/um with a gm/ID of at least "
                         f"{SHIFT_GM_ID:g} at only {np.count_nonzero(usable)} sweep points")

    # longest rising run of usable points
    runs, start = [], None
    for k, ok in enumerate(list(usable) + [False]):
        if ok and start is None:
            start = k
        elif not ok and start is not None:
            runs.append((start, k))
            start = None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    if last - first < SHIFT_POINTS:
        raise ValueError(f"{where}: the unit's steep part holds only {last - first} sweep points in a row")
    axis, curve = vgs[first:last], log_unit[first:last]
    target = np.log(np.maximum(wide[first:last], 1e-300))
    inside = (target >= curve[0]) & (target <= curve[-1])
    if np.count_nonzero(inside) < SHIFT_POINTS:
        raise ValueError(f"{where}: the wide device's density leaves the unit's curve at all but "
                         f"{np.count_nonzero(inside)} points")
    shifts = axis[inside] - np.interp(target[inside], curve, axis)
    return float(np.median(shifts)), float(np.ptp(shifts))


def swept_vgs(path, data, vdd, step, error=ValueError):
    """the gate voltages of a sweep from 0 to vdd in steps of step, refused when rows are missing"""
    vgs = np.abs(data[:, 0])
    expected = int(round(vdd / step)) + 1
    if len(vgs) != expected or abs(vgs[-1] - vdd) > 1e-6:
        raise error(f"{path}: {len(vgs)} rows up to {vgs[-1]:g} V where the sweep has {expected} up to "
                    f"{vdd:g} V (truncated output?)")
    return vgs


def parse_shift(folder, plan):
    """kind -> (shift, spread) arrays over (length, finger count) in V"""
    folder = Path(folder)
    results = {}
    for kind, device in plan["devices"].items():
        path = folder / f"shift_{kind}.dat"
        header, data = read_wrdata(path)
        vgs = swept_vgs(path, data, plan["vdd"], SHIFT_VGS_STEP)
        counts = device["fingers"]
        shift = np.empty((len(device["lengths"]), len(counts)))
        spread = np.empty_like(shift)
        for i, length in enumerate(device["lengths"]):
            width = device["width"]
            unit = np.abs(pick(header, data, f"i(v{wide_name(kind, i, counts[0])})", path)[0]) / (width * counts[0])
            for n, count in enumerate(counts):
                wide = np.abs(pick(header, data, f"i(v{wide_name(kind, i, count)})", path)[0]) / (width * count)
                shift[i, n], spread[i, n] = finger_shift(vgs, unit, wide, f"{path}: {kind} L={length:g} {count} fingers")
        # to the microvolt, so that a kit without the effect reads none
        shift = np.round(shift, 6)
        results[kind] = (shift, spread)
    return results


def read_wrdata(path):
    """(header, rows) of one wrdata file"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name} in {path.parent}")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: the last line is cut off (truncated output)")
    header = None
    rows = []
    # appendwrite repeats the column names before every block
    for number_, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if re.match(r"^[-+]?(\d|\.\d)", fields[0]) is None and fields[0].lower() not in ("nan", "-nan", "inf", "-inf"):
            if header is None:
                header = fields
            elif fields != header:
                raise ValueError(f"{path}:{number_}: the column names changed within the file")
            continue
        if header is None:
            raise ValueError(f"{path}:{number_}: data before any column names")
        if len(fields) != len(header):
            raise ValueError(
                f"{path}:{number_}: {len(fields)} fields where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number_}: a field is not a number: {line.strip()[:120]}") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}:{number_}: a value is not finite (NaN or inf): {line.strip()[:120]}")
        rows.append(values)
    if header is None or not rows:
        raise ValueError(f"{path}: no data rows")
    return header, np.array(rows)


def columns(header):
    """name -> column indices, two for a complex vector"""
    found = {}
    for index, name in enumerate(header[1:], start=1):
        found.setdefault(name, []).append(index)
    return found


def pick(header, data, name, path, parts=1):
    found = columns(header).get(name)
    if not found:
        raise ValueError(f"{path}: no column {name}")
    if len(found) != parts:
        raise ValueError(f"{path}: column {name} appears {len(found)} times, expected {parts}")
    return [data[:, i] for i in found]


def check_bias(path, header, data, plan, repeat):
    n_vsb, n_vds, n_vgs = len(plan["vsb"]), len(plan["vds"]), len(plan["vgs"])
    expected = {
        "vsb": np.repeat(plan["vsb"], n_vds * n_vgs * repeat),
        "vds": np.tile(np.repeat(plan["vds"], n_vgs * repeat), n_vsb),
        "vgs": np.tile(np.repeat(plan["vgs"], repeat), n_vsb * n_vds),
    }
    found = {name: pick(header, data, f"bias_{name}", path)[0] for name in expected}
    if len(found["vgs"]) != len(expected["vgs"]):
        raise ValueError(f"{path}: {len(found['vgs'])} rows where the sweep has {len(expected['vgs'])} "
                         f"(truncated output?)")
    wrong = np.zeros(len(found["vgs"]), dtype=bool)
    for name in expected:
        wrong |= np.abs(found[name] - expected[name]) > 1e-6
    if np.any(wrong):
        bad = int(np.argmax(wrong))
        seen = ", ".join(f"{name}={found[name][bad]:g}" for name in expected)
        wanted = ", ".join(f"{name}={expected[name][bad]:g}" for name in expected)
        raise ValueError(f"{path}: row {bad} is at {seen}, expected {wanted} (rows missing or out of order)")


def parse_run(folder, plan):
    """per-kind arrays from one corner's ngspice output"""
    folder = Path(folder)
    shape = (len(plan["vsb"]), len(plan["vds"]), len(plan["vgs"]))
    omega = 2 * math.pi * plan["ac_freq"]
    low_freq, high_freq = plan["noise_freqs"]
    fref = plan["flicker_fref"]

    # operating points
    op_path = folder / "op.dat"
    op_header, op = read_wrdata(op_path)
    check_bias(op_path, op_header, op, plan, 1)

    # one ac run per terminal
    ac = {}
    for terminal in EXCITATIONS:
        path = folder / f"ac_{terminal}.dat"
        header, data = read_wrdata(path)
        check_bias(path, header, data, plan, 1)
        ac[terminal] = (header, data, path)

    # noise at two frequencies
    noise_path = folder / "noise.dat"
    noise_header, noise = read_wrdata(noise_path)
    check_bias(noise_path, noise_header, noise, plan, 2)
    freq = noise[:, 0]
    if not (np.allclose(freq[0::2], low_freq, rtol=1e-6) and np.allclose(freq[1::2], high_freq, rtol=1e-6)):
        raise ValueError(f"{noise_path}: the noise frequencies are not {low_freq} and {high_freq} Hz in turn")

    def complex_current(terminal, name):
        header, data, path = ac[terminal]
        real, imag = pick(header, data, name, path, parts=2)
        return real + 1j * imag

    results = {}
    for kind, device in plan["devices"].items():
        width = device["width"]
        arrays = {key: np.empty((len(device["lengths"]),) + shape) for key in STORED_KEYS}
        for i, path in enumerate(device["paths"]):
            where = f"{kind} L={device['lengths'][i]}"
            drain = pick(op_header, op, f"i({sense('d', kind, i)})", op_path)[0]
            current = np.abs(drain)
            if np.any(current <= 0):
                raise ValueError(f"{op_path}: {where} has zero drain current")
            vth = np.abs(pick(op_header, op, f"vth_{tag(kind)}{i}", op_path)[0])

            # @m[gm] is taken inside the series resistances and @m[cgg] leaves out the
            # overlap, so both come from the terminal currents instead
            gm = complex_current("g", f"i({sense('d', kind, i)})").real
            cgg = complex_current("g", f"i({sense('g', kind, i)})").imag / omega
            gds = complex_current("d", f"i({sense('d', kind, i)})").real
            cgd = -complex_current("d", f"i({sense('g', kind, i)})").imag / omega
            cgs = -complex_current("s", f"i({sense('g', kind, i)})").imag / omega
            # drain capacitance with its junction
            cdd = complex_current("d", f"i({sense('d', kind, i)})").imag / omega

            # per-device parts from the twin
            twin = twin_index(i)
            edges = {
                "cgg": 2 * cgg - complex_current("g", f"i({sense('g', kind, twin)})").imag / omega,
                "cgs": 2 * cgs + complex_current("s", f"i({sense('g', kind, twin)})").imag / omega,
                "cgd": 2 * cgd + complex_current("d", f"i({sense('g', kind, twin)})").imag / omega,
            }
            # a source step moves vgs, vds and vbs together, so gmb is its current less gm and gds
            gmb = -complex_current("s", f"i({sense('d', kind, i)})").real - gm - gds
            if np.any(cgg <= 0):
                raise ValueError(f"{folder}: {where} has a gate capacitance <= 0")

            # PSP names its channel and edge flicker parts alike, so parts of one name add
            names = device["noise"]
            prefix = names["part"].format(path=path, part="")
            parts = {name[len(prefix):]: sum(noise[:, k] ** 2 for k in index)
                     for name, index in columns(noise_header).items() if name.startswith(prefix)}
            flicker_names = [name for name in names["flicker"] if name in parts]
            if not flicker_names or len(parts) < 2:
                raise ValueError(f"{noise_path}: no noise contributions for {path} "
                                 f"(no column {prefix}{names['flicker'][0]})")
            white_both = sum(value for name, value in parts.items() if name not in flicker_names)
            flicker = sum(parts[name] for name in flicker_names)
            for name, values in (("white", white_both), ("flicker", flicker)):
                bad = int(np.count_nonzero(values <= 0))
                if bad:
                    raise ValueError(f"{noise_path}: the {name} noise of {where} is not positive in "
                                     f"{bad} of {len(values)} rows")
            total = pick(noise_header, noise, names["total"].format(path=path), noise_path)[0] ** 2
            if not np.allclose(white_both + flicker, total, rtol=1e-4, atol=0):
                raise ValueError(f"{noise_path}: the noise parts of {path} do not add up to its total")
            white = white_both[0::2]

            # flicker exponent and density
            flicker_low, flicker_high = flicker[0::2], flicker[1::2]
            exponent = np.log(flicker_low / flicker_high) / math.log(high_freq / low_freq)
            at_fref = flicker_low * (low_freq / fref) ** exponent

            values = {
                "id_w": current / width,
                "gm_id": gm / current,
                "gds_id": gds / current,
                "gmb_id": gmb / current,
                "cgg_w": cgg / width,
                "cgs_w": cgs / width,
                "cgd_w": cgd / width,
                "cdd_w": cdd / width,
                **{f"{key}_e": value for key, value in edges.items()},
                "ft": gm / (2 * math.pi * cgg),
                "sth_w": white / width,
                "sfl_w": at_fref * fref / width,
                "vth": vth,
                "ef": exponent,
            }
            for key in STORED_KEYS:
                array = np.asarray(values[key], dtype=float).reshape(shape)
                if not np.all(np.isfinite(array)):
                    raise ValueError(f"{folder}: {where}: {key} is not finite")
                arrays[key][i] = array
        results[kind] = arrays
    return results


def table_path(folder, kind, corner):
    return Path(folder) / f"{kind}_{corner}.npz"


def write_table(path, plan, kind, arrays):
    device = plan["devices"][kind]
    meta = {
        "kit": plan["kit"], "kind": kind, "model": device["model"], "corner": plan["corner"],
        "process": plan["process"], "section": plan["section"], "temp": plan["temp"], "vdd": plan["vdd"],
        "finger_width": device["width"], "nf": 1, "ac_freq": plan["ac_freq"],
        "noise_freqs": plan["noise_freqs"], "flicker_fref": plan["flicker_fref"], "shift_vds": plan["shift_vds"],
        "magnitudes": polarity(kind) == "pmos", "units": UNITS,
    }
    partial = Path(path).with_suffix(".tmp.npz")
    np.savez_compressed(
        partial,
        l=np.array(device["lengths"]), vsb=np.array(plan["vsb"]), vds=np.array(plan["vds"]),
        vgs=np.array(plan["vgs"]), meta=np.array(json.dumps(meta)), fingers=np.array(device["fingers"], dtype=float),
        vth_shift=arrays["vth_shift"], shift_spread=arrays["shift_spread"],
        **{key: arrays[key] for key in STORED_KEYS},
    )
    os.replace(partial, path)
    return Path(path)


def run_corner(kit, plan, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # old output goes first, because appendwrite adds to whatever an earlier run left
    for name in OUTPUT_FILES:
        (folder / name).unlink(missing_ok=True)
    (folder / "plan.json").write_text(json.dumps(plan, indent=1))
    text = run_ngspice(make_deck(plan), folder, name="sweep", spiceinit=plan["spiceinit"])
    if "kutsizer sweep done" not in text:
        raise SpiceError(f"ngspice stopped before the end of the sweep in {folder}")
    arrays = parse_run(folder, plan)

    # threshold shift of wide devices
    for kind in plan["devices"]:
        (folder / f"shift_{kind}.dat").unlink(missing_ok=True)
    text = run_ngspice(shift_deck(plan), folder, name="shift", spiceinit=plan["spiceinit"])
    if "kutsizer shift done" not in text:
        raise SpiceError(f"ngspice stopped before the end of the finger shift sweep in {folder}")
    for kind, (shift, spread) in parse_shift(folder, plan).items():
        arrays[kind]["vth_shift"] = shift
        arrays[kind]["shift_spread"] = spread
    return arrays


def build(kit, corners=None, kinds=None, lengths=None, vds=None, vgs_step=None, out_dir=None, jobs=None,
          vsb=None):
    """write the tables of the given corners, all by default, and return their paths

    Without kinds, every transistor kind of the kit is swept, or only nmos and pmos where one list
    of lengths is given, as a kind of its own may not take those lengths. Each kind at each corner is
    one ngspice run, and the runs share the cores.
    """
    if isinstance(kit, str):
        kit = load_kit(kit)
    if not isinstance(kit, Kit):
        raise KitError(f"not a kit: {kit!r}")
    if kinds is None:
        kinds = KINDS if isinstance(lengths, (list, tuple)) else kit_kinds(kit)
    names = [c["name"] for c in kit.corners()]
    chosen = list(corners) if corners else names
    for name in chosen:
        if name not in names:
            raise KitError(f"kit {kit.name}: no corner named {name}; the corners are {', '.join(names)}")
    plans = [make_plan(kit, kit.corner(name), (kind,), lengths, vds, vgs_step, vsb) for name in chosen
             for kind in kinds]
    folder = Path(out_dir) if out_dir else build_dir(kit, "tables")
    folder.mkdir(parents=True, exist_ok=True)

    # older tables go first, so that a failed run leaves none behind
    for plan in plans:
        for kind in plan["devices"]:
            table_path(folder, kind, plan["corner"]).unlink(missing_ok=True)
    # the cores this process may run on, which taskset can limit
    workers = max(1, min(len(plans), jobs or len(os.sched_getaffinity(0))))
    lock = threading.Lock()
    finished = []

    def one(plan):
        (kind, device), = plan["devices"].items()
        label = f"{kit.name} {kind} {plan['corner']}"
        with lock:
            print(f"tables: {label}: {len(device['lengths'])} lengths x {len(plan['vsb'])} vsb x "
                  f"{len(plan['vds'])} vds x {len(plan['vgs'])} vgs", flush=True)
        started = time.monotonic()
        arrays = run_corner(kit, plan, folder / "run" / plan["corner"] / kind)
        path = write_table(table_path(folder, kind, plan["corner"]), plan, kind, arrays[kind])
        with lock:
            finished.append(path)
            print(f"tables: {label} done in {time.monotonic() - started:.0f} s ({len(finished)} of {len(plans)})",
                  flush=True)
        return path

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, plan) for plan in plans]
        written = []
        errors = []
        for plan, future in zip(plans, futures):
            try:
                written.append(future.result())
            except (SpiceError, ValueError, KitError) as error:
                errors.append(f"{', '.join(plan['devices'])} at corner {plan['corner']}: {error}")
    if errors:
        raise SpiceError("; ".join(errors))
    for path in written:
        print(f"wrote {path}")
    return written


class Table:
    """one device kind at one corner"""

    def __init__(self, path):
        self.path = Path(path)
        try:
            archive = np.load(self.path, allow_pickle=False)
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise ValueError(f"{self.path} is not a readable table ({error}): run 'kutsizer tables' again") from None
        with archive as data:
            missing = [k for k in AXES + ("meta",) + SHIFT_KEYS + STORED_KEYS if k not in data]
            if missing:
                raise ValueError(f"{self.path}: missing arrays {', '.join(missing)} "
                                 f"(written by an older kutsizer? run 'kutsizer tables' again)")
            self.l = data["l"].astype(float)
            self.vsb = data["vsb"].astype(float)
            self.vds = data["vds"].astype(float)
            self.vgs = data["vgs"].astype(float)
            self.meta = json.loads(str(data["meta"]))
            self.arrays = {key: data[key].astype(float) for key in STORED_KEYS}
            self.fingers = data["fingers"].astype(float)
            self.vth_shift = data["vth_shift"].astype(float)
            self.shift_spread = data["shift_spread"].astype(float)
        shape = (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))
        self.arrays["vgs"] = np.broadcast_to(self.vgs, shape).copy()
        for key, array in self.arrays.items():
            if array.shape != shape:
                raise ValueError(f"{self.path}: {key} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{self.path}: {key} holds values that are not finite")
        if (len(self.fingers) < 2 or self.fingers[0] != 1 or np.any(np.diff(self.fingers) <= 0)
                or self.vth_shift.shape != (len(self.l), len(self.fingers))
                or self.shift_spread.shape != self.vth_shift.shape
                or not np.all(np.isfinite(self.vth_shift)) or np.any(self.vth_shift[:, 0] != 0.0)):
            raise ValueError(f"{self.path}: the finger shift must rise from one finger, with no shift there, over "
                             f"{len(self.l)} lengths")
        self._branches = {}
        for name in AXES:
            axis = getattr(self, name)
            if len(axis) < 1 or np.any(np.diff(axis) <= 0):
                raise ValueError(f"{self.path}: axis {name} is not strictly rising")

    def __repr__(self):
        return f"Table({self.meta.get('kind')}, {self.meta.get('corner')}, {self.path})"

    @staticmethod
    def _bracket(axis, value, name):
        value = float(value)
        low, high = axis[0], axis[-1]
        slack = 1e-9 * max(1.0, abs(high))
        if not (low - slack <= value <= high + slack):
            raise OutsideTable(f"{name}={value} is outside the table's range {low:g} to {high:g}")
        if len(axis) == 1:
            return 0, 0, 0.0
        j = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        t = (value - axis[j]) / (axis[j + 1] - axis[j])
        return j, j + 1, float(np.clip(t, 0.0, 1.0))

    @staticmethod
    def _mix(a, b, t, key):
        if t == 0.0:
            return a
        if t == 1.0:
            return b
        if key in LOG_KEYS and a > 0 and b > 0:
            return math.exp((1 - t) * math.log(a) + t * math.log(b))
        return (1 - t) * a + t * b

    def branch(self, i, b, j):
        """VGS indices of the inversion branch of curve (l i, vsb b, vds j)"""
        key = (i, b, j)
        if key not in self._branches:
            g = self.arrays["gm_id"][i, b, j]

            # the sky130 pfet has a second gm/ID hump of a few per cent in moderate
            # inversion at short L, so the branch ends at its top, and smaller ripples
            # are crossed and thinned until gm/ID falls strictly
            k = len(g) - 1
            best = g[k]
            while k > 0 and g[k - 1] >= best * (1 - BRANCH_TOLERANCE) and g[k - 1] > 0:
                k -= 1
                best = max(best, g[k])
            kept = []
            for m in range(len(g) - 1, k - 1, -1):
                if not kept or g[m] > g[kept[-1]]:
                    kept.append(m)
            self._branches[key] = np.array(kept[::-1])
        return self._branches[key]

    def _curve_at_gm_id(self, i, b, j, gm_id):
        g = self.arrays["gm_id"][i, b, j]
        points = self.branch(i, b, j)
        values = g[points]
        low, high = values[-1], values[0]
        slack = 1e-9 * high
        if not (low - slack <= gm_id <= high + slack) or len(points) < 2:
            raise OutsideTable(
                f"gm/ID={gm_id:g} 1/V is not reached at L={self.l[i]:g} um, VSB={self.vsb[b]:g} V, "
                f"VDS={self.vds[j]:g} V: the inversion branch of this curve spans {low:.4g} to {high:.4g} 1/V "
                f"(VGS {self.vgs[points[0]]:g} to {self.vgs[points[-1]]:g} V)")
        n = int(np.clip(np.searchsorted(-values, -gm_id, side="right") - 1, 0, len(points) - 2))
        t = float(np.clip((values[n] - gm_id) / (values[n] - values[n + 1]), 0.0, 1.0))
        a, c = points[n], points[n + 1]
        return {key: self._mix(self.arrays[key][i, b, j, a], self.arrays[key][i, b, j, c], t, key)
                for key in ARRAY_KEYS}

    def _curve_at_vgs(self, i, b, j, vgs):
        k0, k1, t = self._bracket(self.vgs, vgs, "vgs")
        values = {key: self._mix(self.arrays[key][i, b, j, k0], self.arrays[key][i, b, j, k1], t, key)
                  for key in ARRAY_KEYS}
        if 0.0 < t < 1.0:
            values["id_w"], values["gm_id"] = hermite(
                self.arrays["id_w"][i, b, j, [k0, k1]], self.arrays["gm_id"][i, b, j, [k0, k1]],
                self.vgs[k1] - self.vgs[k0], t)
        return values

    def _neighbours(self, l, vsb, vds):
        return (self._bracket(self.l, l, "l"), self._bracket(self.vsb, vsb, "vsb"),
                self._bracket(self.vds, vds, "vds"))

    def shift(self, l, fingers):
        """gate voltage that a device of this finger count needs over the one-finger unit at the same density

        Linear in 1/fingers between the swept counts, and past the largest count along its last step.
        """
        fingers = float(fingers)
        if not math.isfinite(fingers) or fingers < 1:
            raise ValueError(f"a device needs at least one finger, not {fingers:g}")
        i0, i1, along_l = self._bracket(self.l, l, "l")
        inverse = 1 / self.fingers[::-1]
        x = 1 / fingers

        def at(i):
            values = self.vth_shift[i, ::-1]
            if x >= inverse[0]:
                return float(np.interp(x, inverse, values))
            rate = (values[1] - values[0]) / (inverse[1] - inverse[0])
            return float(values[0] + rate * (x - inverse[0]))

        return (1 - along_l) * at(i0) + along_l * at(i1)

    def gm_id_span(self, l, vds, vsb=0.0):
        """(lowest, highest) gm/ID that lookup accepts here"""
        (i0, i1, _), (b0, b1, _), (j0, j1, _) = self._neighbours(l, vsb, vds)
        spans = [self.arrays["gm_id"][i, b, j][self.branch(i, b, j)]
                 for i in {i0, i1} for b in {b0, b1} for j in {j0, j1}]
        return max(float(s[-1]) for s in spans), min(float(s[0]) for s in spans)

    def _blend(self, l, vsb, vds, curve):
        (i0, i1, along_l), (b0, b1, along_vsb), (j0, j1, along_vds) = self._neighbours(l, vsb, vds)
        points = {(i, b, j): curve(i, b, j) for i in {i0, i1} for b in {b0, b1} for j in {j0, j1}}
        out = {}
        for key in ARRAY_KEYS:
            def at_vds(i, b):
                return self._mix(points[(i, b, j0)][key], points[(i, b, j1)][key], along_vds, key)

            def at_vsb(i):
                return self._mix(at_vds(i, b0), at_vds(i, b1), along_vsb, key)

            out[key] = float(self._mix(at_vsb(i0), at_vsb(i1), along_l, key))

        # gamma where gm is positive
        gm_w = out["gm_id"] * out["id_w"]
        kelvin = float(self.meta["temp"]) + 273.15
        out["gamma"] = out["sth_w"] / (4 * BOLTZMANN * kelvin * gm_w) if gm_w > 0 else math.nan
        return out

    def lookup(self, gm_id, l, vds, vsb=0.0, fingers=1):
        """every stored quantity at this gm/ID (1/V), L (um), VDS and VSB (V), for a device of this finger count"""
        gm_id = float(gm_id)
        if not math.isfinite(gm_id) or gm_id <= 0:
            raise ValueError(f"gm/ID={gm_id} must be a positive number")
        shift = self.shift(l, fingers)
        values = self._blend(l, vsb, vds, lambda i, b, j: self._curve_at_gm_id(i, b, j, gm_id))
        values["gm_id"] = gm_id
        values["vgs"] += shift
        return values

    def at_vgs(self, vgs, l, vds, vsb=0.0, fingers=1):
        """every stored quantity at this VGS, L (um), VDS and VSB (V), for a device of this finger count

        The unit is read at VGS less the shift, held inside the swept VGS range, so a device of any finger
        count takes the same VGS range.
        """
        self._bracket(self.vgs, vgs, "vgs")
        shift = self.shift(l, fingers)
        unit = min(max(float(vgs) - shift, self.vgs[0]), self.vgs[-1])
        values = self._blend(l, vsb, vds, lambda i, b, j: self._curve_at_vgs(i, b, j, unit))
        values["vgs"] = float(vgs)
        return values

    def densities(self, gm_ids, l, vds, vsb=0.0):
        """id_w at many gm/ID values at once, as lookup gives it, and NaN where lookup would fail"""
        gm_ids = np.asarray(gm_ids, dtype=float)
        (i0, i1, along_l), (b0, b1, along_vsb), (j0, j1, along_vds) = self._neighbours(l, vsb, vds)

        def curve(i, b, j):
            points = self.branch(i, b, j)
            values = self.arrays["gm_id"][i, b, j][points]
            current = self.arrays["id_w"][i, b, j][points]
            if len(points) < 2:
                return np.full(gm_ids.shape, np.nan)
            n = np.clip(np.searchsorted(-values, -gm_ids, side="right") - 1, 0, len(points) - 2)
            t = np.clip((values[n] - gm_ids) / (values[n] - values[n + 1]), 0.0, 1.0)
            found = mix(current[n], current[n + 1], t)
            slack = 1e-9 * values[0]
            return np.where((gm_ids >= values[-1] - slack) & (gm_ids <= values[0] + slack), found, np.nan)

        # lookup fails when any neighbour curve misses the gm/ID, even one with no weight
        curves = {(i, b, j): curve(i, b, j) for i in {i0, i1} for b in {b0, b1} for j in {j0, j1}}
        missed = np.any([np.isnan(values) for values in curves.values()], axis=0)

        def at_vds(i, b):
            return mix(curves[(i, b, j0)], curves[(i, b, j1)], along_vds)

        def at_vsb(i):
            return mix(at_vds(i, b0), at_vds(i, b1), along_vsb)

        return np.where(missed, np.nan, mix(at_vsb(i0), at_vsb(i1), along_l))


def mix(a, b, t):
    """the log blend of Table._mix for arrays of positive values"""
    if np.isscalar(t) and t in (0.0, 1.0):
        return a if t == 0.0 else b
    with np.errstate(invalid="ignore"):
        blend = np.exp((1 - t) * np.log(a) + t * np.log(b))
    return np.where(t == 0.0, a, np.where(t == 1.0, b, blend))


def hermite(current, slope, step, t):
    """ln ID between two points as a cubic with gm/ID as its slope, and its slope"""
    y0, y1 = math.log(current[0]), math.log(current[1])
    m0, m1 = slope[0] * step, slope[1] * step
    t2, t3 = t * t, t * t * t
    value = (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * m0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * m1
    rate = (6 * t2 - 6 * t) * y0 + (3 * t2 - 4 * t + 1) * m0 + (6 * t - 6 * t2) * y1 + (3 * t2 - 2 * t) * m1
    return math.exp(value), rate / step


# read tables by file stamp
LOADED = {}


def capacitance(point, key, width, fingers):
    """a capacitance of a device of this total width and finger count, from a table point

    The unit finger's value per width, less the part that the one-finger unit device holds once,
    for every finger past the first.
    """
    if key not in EDGE_KEYS:
        raise ValueError(f"no capacitance {key} in the tables")
    if fingers < 1 or width <= 0:
        raise ValueError(f"no capacitance of {fingers} fingers and {width} um")
    return point[f"{key}_w"] * width - (fingers - 1) * point[f"{key}_e"]


def load_table(kit, kind, corner, folder=None):
    if isinstance(kit, str):
        kit = load_kit(kit)
    polarity(kind)
    folder_given = folder is not None
    folder = Path(folder) if folder else kit.root / "build" / kit.name / "tables"
    path = table_path(folder, kind, corner)
    if not path.is_file():
        raise ValueError(f"no table {path}: run 'kutsizer tables --kit {kit.name}' first")
    stat = path.stat()
    stamp = (stat.st_mtime_ns, stat.st_size)
    key = str(path.resolve())
    if key not in LOADED or LOADED[key][0] != stamp:
        LOADED[key] = (stamp, Table(path))
    table = LOADED[key][1]
    if table.meta.get("kit") != kit.name or table.meta.get("kind") != kind or table.meta.get("corner") != corner:
        raise ValueError(f"{path} holds kit {table.meta.get('kit')}, {table.meta.get('kind')}, "
                         f"corner {table.meta.get('corner')}, not {kit.name}, {kind}, {corner}")
    if not folder_given:
        check_plan(kit, table, path)
    return table


def check_plan(kit, table, path):
    """the kit's own tables must hold the axes that the kit gives now, and no length the kit lacks"""
    plan = make_plan(kit, table.meta["corner"], (table.meta["kind"],))
    device = plan["devices"][table.meta["kind"]]
    wanted = {"vsb": plan["vsb"], "vds": plan["vds"], "vgs": plan["vgs"], "fingers": device["fingers"]}
    for name, values in wanted.items():
        held = getattr(table, name)
        if len(held) != len(values) or not np.allclose(held, values, rtol=0, atol=1e-9):
            raise ValueError(f"{path} was swept at {name} {format_axis(held)}, the kit now gives "
                             f"{format_axis(values)}: run 'kutsizer tables --kit {kit.name}' again")
    extra = [length for length in table.l if not any(abs(length - x) < 1e-9 for x in device["lengths"])]
    if extra:
        raise ValueError(f"{path} holds the length {extra[0]:g} um, which the kit no longer gives: "
                         f"run 'kutsizer tables --kit {kit.name}' again")


def format_axis(values):
    values = [float(v) for v in values]
    if len(values) > 8:
        return f"{values[0]:g} to {values[-1]:g} in {len(values)} points"
    return "[" + ", ".join(f"{v:g}" for v in values) + "]"


def point_deck(kit, corner, kind, points, finger_width, fingers=1):
    """one device per bias point, each on its own gate, drain and source, of the point's own finger count
    or the given one"""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    model = kit.device(kind)["model"]
    sign = -1.0 if polarity(kind) == "pmos" else 1.0
    freq = float(setting(kit, "table_ac_freq"))
    lines = [f"* kutsizer direct points: kit {kit.name}, {kind}, corner {corner['name']}"]
    lines += kit.library_lines(corner)
    lines.append(f".temp {number(float(corner['temp']))}")
    for n, point in enumerate(points):
        vgs, vds, vsb = (float(point[key]) for key in ("vgs", "vds", "vsb"))
        count = int(point.get("fingers", fingers))
        sizes = instance_sizes(kit, kind, point["l"], finger_width * count, count)
        lines += [
            f"vg{n} g{n} 0 dc {number(sign * vgs)} ac 1",
            f"vd{n} d{n} 0 dc {number(sign * vds)} ac 0",
            f"vb{n} b{n} 0 dc {number(-sign * vsb)}",
            f"xp{n} d{n} g{n} 0 b{n} {model} {sizes}",
        ]
    count = len(points)
    currents = " ".join(f"i(vd{n})" for n in range(count))
    gates = " ".join(f"i(vg{n})" for n in range(count))
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        f"wrdata points_op.dat {currents}",
        f"ac lin 1 {number(freq)} {number(freq)}",
        f"wrdata points_ac.dat {currents} {gates}",
        *[f"alter @vg{n}[acmag] = 0" for n in range(count)],
        *[f"alter @vd{n}[acmag] = 1" for n in range(count)],
        f"ac lin 1 {number(freq)} {number(freq)}",
        f"wrdata points_drain.dat {currents} {gates}",
        "echo kutsizer points done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_points(kit, corner, kind, points, folder, fingers=1):
    """ID, gm, cgg, cgd and cdd of single devices at the given bias points, from their terminal currents

    A device has the point's own finger count where it gives one, and the given count otherwise.
    """
    polarity(kind)
    if not points:
        raise ValueError("no bias point to simulate")
    counts = [point.get("fingers", fingers) for point in points]
    for count in counts:
        if count != int(count) or count < 1:
            raise ValueError(f"a device needs a whole count of at least one finger, not {count}")
    finger_width = float(kit.device(kind)["finger_width"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("points_op.dat", "points_ac.dat", "points_drain.dat"):
        (folder / name).unlink(missing_ok=True)
    text = run_ngspice(point_deck(kit, corner, kind, points, finger_width, fingers), folder, name="points",
                       spiceinit=kit.spice_init())
    if "kutsizer points done" not in text:
        raise SpiceError(f"ngspice stopped before the end of the point run in {folder}")
    omega = 2 * math.pi * float(setting(kit, "table_ac_freq"))
    op_path, ac_path, drain_path = folder / "points_op.dat", folder / "points_ac.dat", folder / "points_drain.dat"
    op_header, op = read_wrdata(op_path)
    ac_header, ac = read_wrdata(ac_path)
    drain_header, drain_ac = read_wrdata(drain_path)
    if len(op) != 1 or len(ac) != 1 or len(drain_ac) != 1:
        raise ValueError(f"{folder}: the point run wrote {len(op)} op, {len(ac)} ac and {len(drain_ac)} drain rows, "
                         f"expected one each")
    results = []
    for n in range(len(points)):
        drain = pick(op_header, op, f"i(vd{n})", op_path)[0][0]
        drain_real, _ = (part[0] for part in pick(ac_header, ac, f"i(vd{n})", ac_path, parts=2))
        _, gate_imag = (part[0] for part in pick(ac_header, ac, f"i(vg{n})", ac_path, parts=2))
        _, drain_imag = (part[0] for part in pick(drain_header, drain_ac, f"i(vd{n})", drain_path, parts=2))
        _, miller_imag = (part[0] for part in pick(drain_header, drain_ac, f"i(vg{n})", drain_path, parts=2))
        results.append({"id": abs(drain), "gm": abs(drain_real), "cgg": abs(gate_imag) / omega,
                        "cdd": abs(drain_imag) / omega, "cgd": abs(miller_imag) / omega,
                        "w": finger_width * int(counts[n]), "fingers": int(counts[n])})
    return results
