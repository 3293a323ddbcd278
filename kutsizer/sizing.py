import json
import math

import numpy as np

from kutsizer.design import first_change, read_design, shown_path, shown_value
from kutsizer.kit import KitError, build_dir
from kutsizer.tables import OutsideTable, load_table

# gm/ID scan of at_current, in 1/V
SCAN_STEP = 0.25
TOP_GAPS = np.geomspace(SCAN_STEP, 1e-3, 40)
OUTPUTS = ("sizes.json", "sizing.md")

# cdd under cgd by up to this share of cgd counts as no junction, because the blend of neighbouring
# table points can set the two a little apart where the junction is small
JUNCTION_TOLERANCE = 0.01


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


def gm_id_scan(table, l, vds, vsb=0.0):
    """gm/ID values from the lowest to the highest that the table reaches here

    The step is even, and it closes in on the top of the span, because in weak inversion the density
    falls by decades over the last tenth of a unit of gm/ID.
    """
    low, high = table.gm_id_span(l, vds, vsb)
    if not high > low:
        return np.array([low])
    top = high - TOP_GAPS[TOP_GAPS < high - low]
    return np.unique(np.concatenate([np.arange(low, high, SCAN_STEP), top, [high]]))


def at_current(table, id_w, l, vds, vsb=0.0, fingers=1):
    """operating point of a device of this finger count that carries id_w (A/um), found along the gm/ID axis"""
    scan = gm_id_scan(table, l, vds, vsb)
    densities = table.densities(scan, l, vds, vsb)
    found = ~np.isnan(densities)
    if np.count_nonzero(found) < 2:
        raise ValueError(f"no table points for l={l} vds={vds}")
    order = np.argsort(densities[found])
    densities = densities[found][order]
    if not densities[0] <= id_w <= densities[-1]:
        raise OutsideTable(f"current density {id_w:.3e} A/um lies outside the table at l={l} vds={vds:.3f} "
                           f"vsb={vsb:.3f}, which spans {densities[0]:.3e} to {densities[-1]:.3e} A/um")
    gm_ids = scan[found][order]
    return table.lookup(gm_id=float(np.interp(id_w, densities, gm_ids)), l=l, vds=vds, vsb=vsb, fingers=fingers)


def operating_point(point, current):
    """drain current, gm and gds of a device that carries current (A) at a table point"""
    return {"id": float(current), "gm": float(point["gm_id"]) * current, "gds": float(point["gds_id"]) * current,
            "gm_id": float(point["gm_id"])}


# a device that the sizing sets as a switch, with no small-signal prediction
SWITCH = {"role": "switch"}


def junction(point, width, fingers):
    """drain junction capacitance of a device of this total width and finger count

    The table's unit device has one finger and a drain of its own. Fingers share their drains in
    pairs, so a device of n fingers has ceil(n/2) drains. A point whose cdd lies clearly under its cgd
    is refused. The long devices of both kits show this below saturation, where the models' charge
    partition, not a junction, sets cdd - cgd.
    """
    if fingers < 1 or width <= 0:
        raise ValueError(f"no junction of {fingers} fingers and {width} um")
    cdd, cgd = float(point["cdd_w"]), float(point["cgd_w"])
    if cdd - cgd < -JUNCTION_TOLERANCE * abs(cgd):
        where = f" at vgs {point['vgs']:.3f} V" if "vgs" in point else ""
        raise ValueError(f"the table point{where} gives cdd {cdd * 1e15:.4g} fF/um under cgd {cgd * 1e15:.4g} fF/um, "
                         f"which leaves no drain junction")
    return max(cdd - cgd, 0.0) * width * math.ceil(fingers / 2) / fingers


def drain_capacitance(kit, kind, point, width, fingers):
    """the drain's own capacitance beyond cgd, of a device of this total width and finger count

    Where the kit's instances carry drain area, the unit device's cdd_w less cgd_w is mostly its
    junction and goes by drains (junction). Where they carry none, it is channel charge, which grows
    with the whole width.
    """
    spec = kit.device(kind)
    if not isinstance(spec.get("drain_area"), bool):
        raise KitError(f"kit {kit.name}: device kind {kind} does not say whether its instances carry drain area "
                       f"(drain_area = true or false)")
    return junction(point, width, fingers if spec["drain_area"] else 1)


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


def run(kit, registry):
    """every block of the registry that has a sizing step, into sizes.json and sizing.md"""
    folder = build_dir(kit)

    # a failed sizing leaves no sizes for the later steps to take
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)

    design = read_design(kit)
    sizes = {"kit": kit.name, "design": design}
    reports = []
    for block in registry.values():
        if block.size:
            sizes[block.name] = block.size(kit, design, sizes)
            reports.append(block.report(kit, sizes[block.name]))
    (folder / "sizes.json").write_text(json.dumps(sizes, indent=1, default=float) + "\n")
    (folder / "sizing.md").write_text("\n".join(reports))
    print(f"size: wrote {folder}/sizes.json and sizing.md")
    return sizes


def read_sizes(kit):
    """the sizes of the kit, refused when the design file no longer gives the inputs they were made from"""
    file = build_dir(kit) / "sizes.json"
    shown = shown_path(file)
    again = f"run kutsizer size --kit {kit.name} again"
    if not file.is_file():
        raise KitError(f"{shown} is missing: run kutsizer size --kit {kit.name} first")
    try:
        sizes = json.loads(file.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{shown} is not valid JSON: {error}") from None
    made = sizes.get("design") if isinstance(sizes, dict) else None
    if not isinstance(made, dict) or not all(isinstance(section, dict) for section in made.values()):
        raise KitError(f"{shown} records no design inputs: {again}")

    change = first_change(made, read_design(kit))
    if change is None:
        return sizes
    section, key, before, after = change
    if before is None:
        raise KitError(f"{shown}: the sizes were made without [{section}] {key}, which the design file now gives "
                       f"as {shown_value(after)}: {again}")
    if after is None:
        raise KitError(f"{shown}: the sizes were made with [{section}] {key} = {shown_value(before)}, which the "
                       f"design file no longer gives: {again}")
    raise KitError(f"{shown}: the sizes were made with [{section}] {key} = {shown_value(before)}, the design file "
                   f"now gives {shown_value(after)}: {again}")
