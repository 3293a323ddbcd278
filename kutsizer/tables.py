"""gm/ID tables: one ngspice sweep per corner, stored as compressed NumPy archives.

One ngspice start per corner sweeps both device kinds, every length of the kit
and a VDS x VGS grid.  Every bias point gets

* an operating point (terminal drain current, threshold voltage),
* three small-signal AC solutions at one low frequency, with the gate, the drain
  and the source excited in turn: terminal gm, gds, cgg, cgd and cgs, including the
  overlap capacitances and the series source/drain resistances of the model
  (ngspice's own device parameters @m[...][cgg] leave the overlap out and
  @m[...][gm] is the gm inside the series resistances), and
* a noise analysis at two frequencies with the drain current as output, which
  splits every device's drain noise into its 1/f part and its white parts.

Arrays are shaped (n_length, n_vds, n_vgs).  PMOS values are magnitudes: the
axes are VSG and VSD, and id is |ID|.  Units: A/um, 1/V, F/um, Hz, A^2/Hz/um.
The flicker drain current PSD of a device of total width W (um) is

    S_fl(f) = sfl_w * W / f * (flicker_fref / f) ** (ef - 1)     [A^2/Hz]

which is sfl_w * W / f at f = flicker_fref; ef is the fitted flicker exponent
(the sky130 bins use 0.84 to 1.2, not 1).  sth_w is the white drain current noise
with the gate and drain held (channel noise plus the model's series and body
resistances), taken at the lower noise frequency; gamma = sth / (4 k T gm).

Files: build/KIT/tables/KIND_CORNER.npz with the axes l (um), vds (V), vgs (V),
the arrays of STORED_KEYS and a JSON string meta (kit, kind, model, corner,
process, temp, vdd, finger_width, nf, frequencies, units).  The raw ngspice
output stays in build/KIT/tables/run/CORNER.

Lookup: load_table(kit, kind, corner).lookup(gm_id=, l=, vds=) and
.at_vgs(vgs=, l=, vds=) return a dict of all quantities.  Interpolation is
linear in L and VDS and, along VGS, in gm/ID on the strong/moderate-inversion
branch (see Table.branch); id_w, ft, sth_w and sfl_w are interpolated on a log
scale.  Anything outside the swept ranges raises ValueError.
"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kutsizer.kit import Kit, KitError, build_dir, load_kit
from kutsizer.spice import SpiceError, run_ngspice

KINDS = ("nmos", "pmos")
BOLTZMANN = 1.380649e-23

# sweep settings, overridable in the kit's [spice] table
DEFAULTS = {
    "table_vgs_step": 0.02,                  # V
    "table_vds": [0.1, 0.2, 0.4],            # V, fixed VDS points
    "table_vds_vdd_fractions": [0.5, 1.0],   # further VDS points, as fractions of the corner's vdd
    "table_ac_freq": 1.0e6,                  # Hz, small-signal frequency for gm, gds and the capacitances
    "table_noise_freqs": [1.0e3, 1.0e8],     # Hz, the two noise frequencies
    "table_flicker_fref": 1.0e6,             # Hz, where sfl_w * W / f is exact
}

# the quantities every lookup returns
LOOKUP_KEYS = ("id_w", "gm_id", "gds_id", "cgg_w", "cgs_w", "cgd_w", "ft", "sth_w", "sfl_w", "vgs")
# further stored arrays
EXTRA_KEYS = ("vth", "ef", "gamma")
ARRAY_KEYS = LOOKUP_KEYS + EXTRA_KEYS
# written to the archive (vgs is the axis there, broadcast again on loading)
STORED_KEYS = tuple(key for key in ARRAY_KEYS if key != "vgs")
UNITS = {
    "l": "um", "vds": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V", "gds_id": "1/V",
    "cgg_w": "F/um", "cgs_w": "F/um", "cgd_w": "F/um", "ft": "Hz", "sth_w": "A^2/Hz/um",
    "sfl_w": "A^2/um (PSD = sfl_w*W/f at f = flicker_fref)", "vth": "V", "ef": "1",
    "gamma": "1 (sth / (4 k T gm))",
}
# relative gm/ID ripple a lookup branch may cross (see Table.branch)
BRANCH_TOLERANCE = 0.01
# interpolated on a log scale (they change by decades along VGS); the rest linearly
LOG_KEYS = ("id_w", "ft", "sth_w", "sfl_w")

EXCITATIONS = ("g", "d", "s")


# ---------------------------------------------------------------- plan and deck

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


def device_name(kind, index):
    return f"x{kind[0]}{index}"


def model_path(kit, kind, index):
    """the ngspice path of the model card instance inside the kit's subcircuit"""
    model = kit.device(kind)["model"]
    return f"m.{device_name(kind, index)}.m{model}".lower()


def make_plan(kit, corner, kinds=KINDS, lengths=None, vds=None, vgs_step=None):
    """everything one corner's run needs, as plain data"""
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
    devices = {}
    for kind in kinds:
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind}: use one of {', '.join(KINDS)}")
        spec = kit.device(kind)
        chosen = [float(x) for x in (lengths if lengths is not None else spec["lengths"])]
        if not chosen:
            raise ValueError(f"no length given for {kind}")
        devices[kind] = {
            "model": spec["model"],
            "lengths": chosen,
            "width": float(spec["finger_width"]),
            "paths": [model_path(kit, kind, i) for i in range(len(chosen))],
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
        "vgs": vgs_axis(vdd, step).tolist(),
        "vds": vds_list.tolist(),
        "ac_freq": float(setting(kit, "table_ac_freq")),
        "noise_freqs": freqs,
        "flicker_fref": float(setting(kit, "table_flicker_fref")),
        "devices": devices,
    }


def number(value):
    return f"{value:.9g}"


def sense(terminal, kind, index):
    return f"v{terminal}{kind[0]}{index}"


def bus(terminal, kind):
    return f"vb{terminal}{kind[0]}"


def make_deck(plan):
    """one deck that sweeps every device of the plan at every bias point"""
    lines = [
        f"* kutsizer gm/ID sweep: kit {plan['kit']}, corner {plan['corner']}",
        f'.lib "{plan["lib"]}" {plan["section"]}',
        f".temp {number(plan['temp'])}",
        "vin nin 0 dc 0 ac 1",
        "rin nin 0 1",
    ]
    outputs = []
    for kind, device in plan["devices"].items():
        k = kind[0]
        sign = -1.0 if kind == "pmos" else 1.0
        lines += [
            f"{bus('g', kind)} bg{k} 0 dc 0",
            f"{bus('d', kind)} bd{k} 0 dc {number(sign * plan['vds'][0])}",
            f"{bus('s', kind)} bs{k} 0 dc 0",
        ]
        for i, length in enumerate(device["lengths"]):
            lines += [
                f"{sense('g', kind, i)} bg{k} g{k}{i} 0",
                f"{sense('d', kind, i)} bd{k} d{k}{i} 0",
                f"{sense('s', kind, i)} bs{k} s{k}{i} 0",
                f"{device_name(kind, i)} d{k}{i} g{k}{i} s{k}{i} 0 {device['model']} "
                f"l={number(length)} w={number(device['width'])} nf=1",
            ]
            outputs.append(sense("d", kind, i))
    # the noise output: the sum of all drain currents, 1 V per A
    node = "0"
    for n, source in enumerate(outputs):
        lines.append(f"hsum{n} nsum{n} {node} {source} 1")
        node = f"nsum{n}"
    out_node = node

    op_vectors = ["bias_vds", "bias_vgs"]
    lets = []
    for kind, device in plan["devices"].items():
        for i, path in enumerate(device["paths"]):
            op_vectors.append(f"i({sense('d', kind, i)})")
            lets.append(f"let vth_{kind[0]}{i} = @{path}[vth]")
            op_vectors.append(f"vth_{kind[0]}{i}")
    ac_vectors = ["bias_vds", "bias_vgs"] + [
        f"i({sense(t, kind, i)})"
        for kind, device in plan["devices"].items()
        for i in range(len(device["lengths"]))
        for t in EXCITATIONS
    ]
    f_ac = number(plan["ac_freq"])
    f1, f2 = (number(f) for f in plan["noise_freqs"])
    control = [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set appendwrite",
        f"foreach vd {' '.join(number(v) for v in plan['vds'])}",
    ]
    for kind in plan["devices"]:
        sign = "-" if kind == "pmos" else ""
        control.append(f"alter {bus('d', kind)} dc = {sign}$vd")
    control.append(f"foreach vg {' '.join(number(v) for v in plan['vgs'])}")
    for kind in plan["devices"]:
        sign = "-" if kind == "pmos" else ""
        control.append(f"alter {bus('g', kind)} dc = {sign}$vg")
    control += ["op", "let bias_vds = $vd", "let bias_vgs = $vg"] + lets
    control += [f"wrdata op.dat {' '.join(op_vectors)}", "destroy all"]
    for terminal in EXCITATIONS:
        for kind in plan["devices"]:
            control.append(f"alter @{bus(terminal, kind)}[acmag] = 1")
        control += [
            f"ac lin 1 {f_ac} {f_ac}",
            "let bias_vds = $vd",
            "let bias_vgs = $vg",
            f"wrdata ac_{terminal}.dat {' '.join(ac_vectors)}",
            "destroy all",
        ]
        for kind in plan["devices"]:
            control.append(f"alter @{bus(terminal, kind)}[acmag] = 0")
    control += [
        f"noise v({out_node}) vin lin 2 {f1} {f2} 1",
        "setplot noise1",
        "let bias_vds = 0*frequency + $vd",
        "let bias_vgs = 0*frequency + $vg",
        "wrdata noise.dat all",
        "destroy all",
        "end",
        "end",
        "echo kutsizer sweep done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


# ---------------------------------------------------------------- parser

OUTPUT_FILES = ("op.dat",) + tuple(f"ac_{t}.dat" for t in EXCITATIONS) + ("noise.dat",)


def read_wrdata(path):
    """reads an ngspice wrdata file written with wr_vecnames and appendwrite:
    every append repeats the header.  Returns (header, rows).  Anything odd fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name} in {path.parent}")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: the last line is cut off (truncated output)")
    header = None
    rows = []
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
    """name -> list of column indices (two for a complex vector)"""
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


def check_bias(path, data_vds, data_vgs, plan, repeat):
    grid_vds = np.repeat(np.repeat(plan["vds"], len(plan["vgs"])), repeat)
    grid_vgs = np.repeat(np.tile(plan["vgs"], len(plan["vds"])), repeat)
    if len(data_vds) != len(grid_vds):
        raise ValueError(f"{path}: {len(data_vds)} rows where the sweep has {len(grid_vds)} (truncated output?)")
    if not (np.allclose(data_vds, grid_vds, atol=1e-6) and np.allclose(data_vgs, grid_vgs, atol=1e-6)):
        bad = int(np.argmax((np.abs(data_vds - grid_vds) > 1e-6) | (np.abs(data_vgs - grid_vgs) > 1e-6)))
        raise ValueError(f"{path}: row {bad} is at vds={data_vds[bad]}, vgs={data_vgs[bad]}, "
                         f"expected vds={grid_vds[bad]}, vgs={grid_vgs[bad]} (rows missing or out of order)")


def parse_run(folder, plan):
    """turns one corner's ngspice output files into per-kind arrays"""
    folder = Path(folder)
    n_vds, n_vgs = len(plan["vds"]), len(plan["vgs"])
    temp_k = plan["temp"] + 273.15
    omega = 2 * math.pi * plan["ac_freq"]
    f1, f2 = plan["noise_freqs"]
    fref = plan["flicker_fref"]

    path = folder / "op.dat"
    op_header, op = read_wrdata(path)
    check_bias(path, pick(op_header, op, "bias_vds", path)[0], pick(op_header, op, "bias_vgs", path)[0], plan, 1)

    ac = {}
    for terminal in EXCITATIONS:
        path = folder / f"ac_{terminal}.dat"
        header, data = read_wrdata(path)
        check_bias(path, pick(header, data, "bias_vds", path)[0], pick(header, data, "bias_vgs", path)[0], plan, 1)
        ac[terminal] = (header, data, path)

    path = folder / "noise.dat"
    noise_header, noise = read_wrdata(path)
    check_bias(path, pick(noise_header, noise, "bias_vds", path)[0], pick(noise_header, noise, "bias_vgs", path)[0], plan, 2)
    freq = noise[:, 0]
    if not (np.allclose(freq[0::2], f1, rtol=1e-6) and np.allclose(freq[1::2], f2, rtol=1e-6)):
        raise ValueError(f"{path}: the noise frequencies are not {f1} and {f2} Hz in turn")

    def complex_current(terminal, name):
        header, data, p = ac[terminal]
        re_, im_ = pick(header, data, name, p, parts=2)
        return re_ + 1j * im_

    results = {}
    for kind, device in plan["devices"].items():
        width = device["width"]
        arrays = {key: np.empty((len(device["lengths"]), n_vds, n_vgs)) for key in ARRAY_KEYS}
        for i, mpath in enumerate(device["paths"]):
            shape = (n_vds, n_vgs)
            drain = pick(op_header, op, f"i({sense('d', kind, i)})", folder / "op.dat")[0]
            ident = np.abs(drain)
            if np.any(ident <= 0):
                raise ValueError(f"{folder / 'op.dat'}: {kind} L={device['lengths'][i]} has zero drain current")
            vth = np.abs(pick(op_header, op, f"vth_{kind[0]}{i}", folder / "op.dat")[0])
            # terminal small-signal values; the same formulas hold for both kinds
            gm = complex_current("g", f"i({sense('d', kind, i)})").real
            cgg = complex_current("g", f"i({sense('g', kind, i)})").imag / omega
            gds = complex_current("d", f"i({sense('d', kind, i)})").real
            cgd = -complex_current("d", f"i({sense('g', kind, i)})").imag / omega
            cgs = -complex_current("s", f"i({sense('g', kind, i)})").imag / omega
            if np.any(cgg <= 0):
                raise ValueError(f"{folder}: {kind} L={device['lengths'][i]} has a gate capacitance <= 0")
            # noise: densities in A/sqrt(Hz) per contribution of this device
            prefix = f"onoise.{mpath}."
            parts = {name[len(prefix):]: noise[:, idx[0]] for name, idx in columns(noise_header).items()
                     if name.startswith(prefix)}
            if "1overf" not in parts or len(parts) < 2:
                raise ValueError(f"{path}: no noise contributions for {mpath}")
            white_both = sum(v ** 2 for name, v in parts.items() if name != "1overf")
            total = pick(noise_header, noise, f"onoise.{mpath}", path)[0] ** 2
            if not np.allclose(white_both + parts["1overf"] ** 2, total, rtol=1e-4, atol=0):
                raise ValueError(f"{path}: the noise parts of {mpath} do not add up to its total")
            white = white_both[0::2]
            fl1, fl2 = parts["1overf"][0::2] ** 2, parts["1overf"][1::2] ** 2
            with np.errstate(divide="ignore", invalid="ignore"):
                ef = np.where((fl1 > 0) & (fl2 > 0), np.log(fl1 / np.where(fl2 > 0, fl2, 1)) / math.log(f2 / f1), 1.0)
            s_ref = fl1 * (f1 / fref) ** ef
            values = {
                "id_w": ident / width,
                "gm_id": gm / ident,
                "gds_id": gds / ident,
                "cgg_w": cgg / width,
                "cgs_w": cgs / width,
                "cgd_w": cgd / width,
                "ft": gm / (2 * math.pi * cgg),
                "sth_w": white / width,
                "sfl_w": s_ref * fref / width,
                "vgs": np.tile(plan["vgs"], n_vds),
                "vth": vth,
                "ef": ef,
                "gamma": white / (4 * BOLTZMANN * temp_k * np.where(gm > 0, gm, np.nan)),
            }
            values["gamma"] = np.nan_to_num(values["gamma"], nan=0.0)
            for key in ARRAY_KEYS:
                array = np.asarray(values[key], dtype=float).reshape(shape)
                if not np.all(np.isfinite(array)):
                    raise ValueError(f"{folder}: {kind} L={device['lengths'][i]}: {key} is not finite")
                arrays[key][i] = array
        results[kind] = arrays
    return results


# ---------------------------------------------------------------- build

def table_path(folder, kind, corner):
    return Path(folder) / f"{kind}_{corner}.npz"


def write_table(path, plan, kind, arrays):
    device = plan["devices"][kind]
    meta = {
        "kit": plan["kit"], "kind": kind, "model": device["model"], "corner": plan["corner"],
        "process": plan["process"], "section": plan["section"], "temp": plan["temp"], "vdd": plan["vdd"],
        "finger_width": device["width"], "nf": 1, "vsb": 0.0, "ac_freq": plan["ac_freq"],
        "noise_freqs": plan["noise_freqs"], "flicker_fref": plan["flicker_fref"],
        "magnitudes": kind == "pmos", "units": UNITS,
    }
    tmp = Path(path).with_suffix(".tmp.npz")
    np.savez_compressed(
        tmp,
        l=np.array(device["lengths"]), vds=np.array(plan["vds"]), vgs=np.array(plan["vgs"]),
        meta=np.array(json.dumps(meta)),
        **{key: arrays[key] for key in STORED_KEYS},
    )
    os.replace(tmp, path)
    return Path(path)


def run_corner(kit, plan, folder):
    """one ngspice start for one corner; returns the per-kind arrays"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUT_FILES:
        (folder / name).unlink(missing_ok=True)   # appendwrite must start from empty files
    (folder / "plan.json").write_text(json.dumps(plan, indent=1))
    text = run_ngspice(make_deck(plan), folder, name="sweep", spiceinit=kit["spice"].get("init"))
    if "kutsizer sweep done" not in text:
        raise SpiceError(f"ngspice stopped before the end of the sweep in {folder}")
    return parse_run(folder, plan)


def build(kit, corners=None, kinds=KINDS, lengths=None, vds=None, vgs_step=None, out_dir=None, jobs=None):
    """builds the tables of the given corners (default: all of the specification's),
    one ngspice process per corner, run in parallel.  lengths / vds / vgs_step narrow
    the sweep (for tests); out_dir replaces build/KIT/tables.  Returns the written paths."""
    if isinstance(kit, str):
        kit = load_kit(kit)
    if not isinstance(kit, Kit):
        raise KitError(f"not a kit: {kit!r}")
    all_corners = kit.corners()
    names = [c["name"] for c in all_corners]
    chosen = list(corners) if corners else names
    for name in chosen:
        if name not in names:
            raise KitError(f"kit {kit.name}: no corner named {name}; the corners are {', '.join(names)}")
    plans = [make_plan(kit, kit.corner(name), kinds, lengths, vds, vgs_step) for name in chosen]
    folder = Path(out_dir) if out_dir else build_dir(kit, "tables")
    folder.mkdir(parents=True, exist_ok=True)
    for plan in plans:   # a failed corner must not leave an older table behind
        for kind in plan["devices"]:
            table_path(folder, kind, plan["corner"]).unlink(missing_ok=True)
    workers = max(1, min(len(plans), jobs or os.cpu_count() or 1))

    def one(plan):
        arrays = run_corner(kit, plan, folder / "run" / plan["corner"])
        return [write_table(table_path(folder, kind, plan["corner"]), plan, kind, arrays[kind])
                for kind in plan["devices"]]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, plan) for plan in plans]
        written = []
        errors = []
        for plan, future in zip(plans, futures):
            try:
                written += future.result()
            except (SpiceError, ValueError, KitError) as error:
                errors.append(f"corner {plan['corner']}: {error}")
    if errors:
        raise SpiceError("; ".join(errors))
    for path in written:
        print(f"wrote {path}")
    return written


# ---------------------------------------------------------------- lookup

class Table:
    """one device kind at one corner; see the module text for the units"""

    def __init__(self, path):
        self.path = Path(path)
        with np.load(self.path, allow_pickle=False) as data:
            missing = [k for k in ("l", "vds", "vgs", "meta") + STORED_KEYS if k not in data]
            if missing:
                raise ValueError(f"{self.path}: missing arrays {', '.join(missing)}")
            self.l = data["l"].astype(float)
            self.vds = data["vds"].astype(float)
            self.vgs = data["vgs"].astype(float)
            self.meta = json.loads(str(data["meta"]))
            self.arrays = {key: data[key].astype(float) for key in STORED_KEYS}
        shape = (len(self.l), len(self.vds), len(self.vgs))
        self.arrays["vgs"] = np.broadcast_to(self.vgs, shape).copy()
        for key, array in self.arrays.items():
            if array.shape != shape:
                raise ValueError(f"{self.path}: {key} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{self.path}: {key} holds values that are not finite")
        self._branches = {}
        for name, axis in (("l", self.l), ("vds", self.vds), ("vgs", self.vgs)):
            if len(axis) < 1 or np.any(np.diff(axis) <= 0):
                raise ValueError(f"{self.path}: axis {name} is not strictly rising")

    def __repr__(self):
        return f"Table({self.meta.get('kind')}, {self.meta.get('corner')}, {self.path})"

    @staticmethod
    def _bracket(axis, value, name):
        value = float(value)
        lo, hi = axis[0], axis[-1]
        tol = 1e-9 * max(1.0, abs(hi))
        if not (lo - tol <= value <= hi + tol):
            raise ValueError(f"{name}={value} is outside the table's range {lo:g} to {hi:g}")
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

    def branch(self, i, j):
        """grid indices of the strong/moderate-inversion branch of curve (length i, vds j),
        rising in VGS, along which gm/ID falls strictly.

        The branch runs from the highest VGS down to the last gm/ID maximum: walking to
        lower VGS it stops where gm/ID drops more than BRANCH_TOLERANCE below the highest
        value met so far.  Flat stretches and ripples smaller than that stay inside (the
        sky130 pfet bins have such ripples); of those only the points above everything at
        higher VGS are kept, so gm/ID is strictly monotonic along the branch.  Larger
        humps (the sky130 pfet shows a second gm/ID maximum of several per cent in
        moderate inversion at short L) end the branch at their top."""
        key = (i, j)
        if key not in self._branches:
            g = self.arrays["gm_id"][i, j]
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

    def _curve_at_gm_id(self, i, j, gm_id):
        """values of curve (length i, vds j) where gm/ID equals gm_id on its branch"""
        g = self.arrays["gm_id"][i, j]
        points = self.branch(i, j)
        values = g[points]
        low, high = values[-1], values[0]
        tol = 1e-9 * high
        if not (low - tol <= gm_id <= high + tol) or len(points) < 2:
            raise ValueError(
                f"gm/ID={gm_id:g} 1/V is not reached at L={self.l[i]:g} um, VDS={self.vds[j]:g} V: "
                f"the strong/moderate-inversion branch of this curve spans {low:.4g} to {high:.4g} 1/V "
                f"(VGS {self.vgs[points[0]]:g} to {self.vgs[points[-1]]:g} V)")
        # values falls along points: find n with values[n] >= gm_id >= values[n + 1]
        n = int(np.clip(np.searchsorted(-values, -gm_id, side="right") - 1, 0, len(points) - 2))
        t = float(np.clip((values[n] - gm_id) / (values[n] - values[n + 1]), 0.0, 1.0))
        a, b = points[n], points[n + 1]
        return {key: self._mix(self.arrays[key][i, j, a], self.arrays[key][i, j, b], t, key)
                for key in ARRAY_KEYS}

    def gm_id_span(self, l, vds):
        """(lowest, highest) gm/ID that lookup accepts at this length and VDS"""
        i0, i1, _ = self._bracket(self.l, l, "l")
        j0, j1, _ = self._bracket(self.vds, vds, "vds")
        spans = [self.arrays["gm_id"][i, j][self.branch(i, j)] for i in {i0, i1} for j in {j0, j1}]
        return max(float(s[-1]) for s in spans), min(float(s[0]) for s in spans)

    def _curve_at_vgs(self, i, j, vgs):
        k0, k1, t = self._bracket(self.vgs, vgs, "vgs")
        return {key: self._mix(self.arrays[key][i, j, k0], self.arrays[key][i, j, k1], t, key) for key in ARRAY_KEYS}

    def _blend(self, l, vds, curve):
        i0, i1, tl = self._bracket(self.l, l, "l")
        j0, j1, tv = self._bracket(self.vds, vds, "vds")
        corners = {(i, j): curve(i, j) for i in {i0, i1} for j in {j0, j1}}
        out = {}
        for key in ARRAY_KEYS:
            low = self._mix(corners[(i0, j0)][key], corners[(i0, j1)][key], tv, key)
            high = self._mix(corners[(i1, j0)][key], corners[(i1, j1)][key], tv, key)
            out[key] = float(self._mix(low, high, tl, key))
        return out

    def lookup(self, gm_id, l, vds):
        """all stored quantities at this gm/ID (1/V), length (um) and VDS (V)"""
        gm_id = float(gm_id)
        if not math.isfinite(gm_id) or gm_id <= 0:
            raise ValueError(f"gm/ID={gm_id} must be a positive number")
        values = self._blend(l, vds, lambda i, j: self._curve_at_gm_id(i, j, gm_id))
        values["gm_id"] = gm_id
        return values

    def at_vgs(self, vgs, l, vds):
        """all stored quantities at this VGS (V), length (um) and VDS (V)"""
        return self._blend(l, vds, lambda i, j: self._curve_at_vgs(i, j, vgs))


def load_table(kit, kind, corner, folder=None):
    """the table of one device kind ('nmos' or 'pmos') at one corner name"""
    if isinstance(kit, str):
        kit = load_kit(kit)
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind}: use one of {', '.join(KINDS)}")
    folder = Path(folder) if folder else kit.root / "build" / kit.name / "tables"
    path = table_path(folder, kind, corner)
    if not path.is_file():
        raise ValueError(f"no table {path}: run 'kutsizer tables --kit {kit.name}' first")
    table = Table(path)
    if table.meta.get("kit") != kit.name or table.meta.get("kind") != kind or table.meta.get("corner") != corner:
        raise ValueError(f"{path} holds kit {table.meta.get('kit')}, {table.meta.get('kind')}, "
                         f"corner {table.meta.get('corner')}, not {kit.name}, {kind}, {corner}")
    return table
