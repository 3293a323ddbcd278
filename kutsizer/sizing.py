import json
import math
import tomllib
from pathlib import Path

import numpy as np

from kutsizer.kit import KitError, build_dir
from kutsizer.tables import OutsideTable, load_table

DESIGN_FILE = Path("design") / "channel.toml"
GM_ID_SCAN = np.arange(4.0, 26.01, 0.25)


def read_design(kit, file=None):
    """the design choices, with the kit's own values from [kits.NAME] over the common ones"""
    file = Path(file) if file else kit.root / DESIGN_FILE
    if not file.is_file():
        raise KitError(f"design file {file} is missing")
    try:
        with open(file, "rb") as handle:
            design = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"design file {file} is not valid TOML: {error}") from None
    own = design.pop("kits", {}).get(kit.name, {})
    for section, values in own.items():
        if section not in design or not isinstance(values, dict):
            raise KitError(f"design file {file}: [kits.{kit.name}.{section}] overrides no common section")
        unknown = set(values) - set(design[section])
        if unknown:
            raise KitError(f"design file {file}: [kits.{kit.name}.{section}] sets unknown keys {sorted(unknown)}")
        design[section] = {**design[section], **values}
    return design


def mim_side(mim, farad):
    """side of a square mim of this capacitance, on the kit's size step"""
    area = float(mim["density_ff_um2"])
    grow = float(mim.get("grow_um", 0.0))
    edge = float(mim.get("perimeter_ff_um", 0.0))

    # area * (s + grow)^2 + 4 * edge * s = C
    target = farad * 1e15
    a, b, c = area, 2 * area * grow + 4 * edge, area * grow ** 2 - target
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    if "size_step" not in mim:
        raise KitError("the kit's mim device gives no size_step")
    step = float(mim["size_step"])
    return max(float(mim["min_side"]), round(side / step) * step)


def mim_farad(mim, side):
    area = float(mim["density_ff_um2"])
    grow = float(mim.get("grow_um", 0.0))
    edge = float(mim.get("perimeter_ff_um", 0.0))
    return (area * (side + grow) ** 2 + 4 * edge * side) * 1e-15


def passive_scale(kit, kind, corner):
    """value of a passive device at a corner over its tt value"""
    if corner == "tt":
        return 1.0
    scale = kit.device(kind).get("corner_scale", {})
    if corner not in scale:
        raise KitError(f"kit {kit.name}: the {kind} device gives no corner_scale at {corner}")
    return float(scale[corner])


def vdsat(gm_id):
    """saturation voltage estimate, 2/(gm/ID) in strong inversion, four thermal voltages in weak"""
    return max(2.0 / gm_id, 0.1)


def at_current(table, id_w, l, vds, vsb=0.0):
    """operating point of a device that carries id_w (A/um), found along the gm/ID axis"""
    densities = table.densities(GM_ID_SCAN, l, vds, vsb)
    found = ~np.isnan(densities)
    if np.count_nonzero(found) < 2:
        raise ValueError(f"no table points for l={l} vds={vds}")
    order = np.argsort(densities[found])
    densities = densities[found][order]
    if not densities[0] <= id_w <= densities[-1]:
        raise OutsideTable(f"current density {id_w:.3e} A/um lies outside the table at l={l}")
    gm_ids = GM_ID_SCAN[found][order]
    return table.lookup(gm_id=float(np.interp(id_w, densities, gm_ids)), l=l, vds=vds, vsb=vsb)


def operating_point(point, current):
    """drain current, gm and gds of a device that carries current (A) at a table point"""
    return {"id": float(current), "gm": float(point["gm_id"]) * current, "gds": float(point["gds_id"]) * current,
            "gm_id": float(point["gm_id"])}


# a device that the sizing sets as a switch, with no small-signal prediction
SWITCH = {"role": "switch"}


def junction(point, width, fingers):
    """drain junction capacitance of a device of this total width and finger count

    The table's unit device has one finger and a drain of its own. Fingers share their drains in
    pairs, so a device of n fingers has ceil(n/2) drains.
    """
    if fingers < 1 or width <= 0:
        raise ValueError(f"no junction of {fingers} fingers and {width} um")
    return max(point["cdd_w"] - point["cgd_w"], 0.0) * width * math.ceil(fingers / 2) / fingers


def corner_tables(kit, corner):
    return load_table(kit, "nmos", corner), load_table(kit, "pmos", corner), float(kit.corner(corner)["vdd"])


def finger_widths(kit):
    return float(kit.device("nmos")["finger_width"]), float(kit.device("pmos")["finger_width"])


def worst_swing(rooms):
    """the corner with the least output swing"""
    if not rooms:
        raise ValueError("no corner to judge the swing at")
    return min(rooms, key=lambda room: room["swing"])


def least_margin(rooms):
    """(corner, device, margin) of the smallest saturation margin over the corners"""
    found = [(room["corner"], name, value) for room in rooms for name, value in room["margin"].items()]
    if not found:
        raise ValueError("no headroom to judge")
    return min(found, key=lambda item: item[2])


def check_headroom(rooms):
    corner, name, value = least_margin(rooms)
    if value <= 0:
        raise ValueError(f"{name} is out of saturation at {corner}: {value * 1e3:.0f} mV below "
                         f"its saturation estimate")
    return corner, name, value


def run(kit, registry, design_file=None):
    """sizes every block of the registry that has a sizing step, into sizes.json and sizing.md"""
    design = read_design(kit, design_file)
    sizes = {"kit": kit.name}
    reports = []
    for block in registry.values():
        if block.size:
            sizes[block.name] = block.size(kit, design, sizes)
            reports.append(block.report(kit, sizes[block.name]))
    folder = build_dir(kit)
    (folder / "sizes.json").write_text(json.dumps(sizes, indent=1, default=float) + "\n")
    (folder / "sizing.md").write_text("\n".join(reports))
    print(f"size: wrote {folder}/sizes.json and sizing.md")
    return sizes


def read_sizes(kit):
    file = build_dir(kit) / "sizes.json"
    if not file.is_file():
        raise KitError(f"{file} is missing: run kutsizer size --kit {kit.name} first")
    try:
        return json.loads(file.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{file} is not valid JSON: {error}") from None
