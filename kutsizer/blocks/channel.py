import math

import klayout.db as db

from kutsizer.blocks import csa, shaper
from kutsizer.circuit import Block, Cell, Instance, Port
from kutsizer.kit import KitError
from kutsizer.layout.place import STUB, Spacing, RoutingError, block_exits, label_tracks, route_channel

# renamed block ports
CHANNEL_NETS = {
    "csa": {"out": "csa_out"},
    "shaper": {"in": "csa_out", "out": "shaper_out"},
}

# ports of the planned channel
CHANNEL_PORTS = ("in", "vref", "vth", "ibias", "tick", "clr", "hit", *(f"q{bit}" for bit in range(8)),
                 "avdd", "avss", "dvdd", "dvss")


def channel_cell(cells, nets=CHANNEL_NETS, listed=CHANNEL_PORTS):
    """the top cell with one instance of every block cell

    A net that one block drives and another reads stays inside the channel unless the architecture
    lists it as a port. Every other net is a port, so that an input no block drives yet and an output
    no block reads yet stay reachable.
    """
    instances = []
    members = {}
    for cell in cells:
        renames = nets.get(cell.name, {})
        unknown = sorted(set(renames) - set(cell.port_names()))
        if unknown:
            raise ValueError(f"the channel net map names {cell.name}.{unknown[0]}, which is no port of {cell.name}")
        pins = {port.name: renames.get(port.name, port.name) for port in cell.ports}
        for port in cell.ports:
            members.setdefault(pins[port.name], []).append((f"{cell.name}.{port.name}", port.direction))
        instances.append(Instance(f"x{cell.name}", cell, pins))

    ports = []
    for net, joined in members.items():
        drivers = [name for name, way in joined if way in ("out", "output")]
        if len(drivers) > 1:
            raise ValueError(f"channel net {net} is driven by {' and '.join(drivers)}")
        readers = [name for name, way in joined if way not in ("out", "output")]
        if drivers and readers and net not in listed:
            continue
        if drivers:
            way = "output"
        elif all(way in ("in", "input") for _, way in joined):
            way = "input"
        else:
            way = "inout"
        ports.append(Port(net, way))
    return Cell(name="channel", ports=ports, devices=instances)


def registry_cell(sizes):
    # the registry imports this module, so it is read only when the cell is built
    from kutsizer.blocks import REGISTRY
    return channel_cell([block.cell(sizes) for name, block in REGISTRY.items() if name != "channel"])


def draw_channel(canvas, channel, sizes, drawn):
    """the block cells side by side with their bottoms aligned, and the channel's tracks above the tallest"""
    top = canvas.layout.create_cell(channel.name)
    spacing = Spacing(canvas)
    gap = max([spacing.group, spacing.track_space] + [canvas.rule(f"{metal}_space") for metal in canvas.metals])

    # blocks in a row
    pins = []
    heights = []
    x = 0.0
    for instance in channel.devices:
        block, _ = drawn[instance.cell_name]
        left, bottom, right, height = canvas.bbox(block)
        dx, dy = x - left, -bottom
        top.insert(db.CellInstArray(block.cell_index(), db.Trans(canvas.dbu(dx), canvas.dbu(dy))))
        for port, (px, py) in block_exits(canvas, block, instance.cell.port_names()).items():
            pins.append((instance.pins[port], px + dx, py + dy))
        heights.append(height + dy)
        x = canvas.snap_up(right + dx + gap)

    # two exits per internal net
    ports = channel.port_names()
    internal = [net for net in channel.nets() if net not in ports]
    for net in internal:
        count = sum(1 for name, _, _ in pins if name == net)
        if count < 2:
            raise RoutingError(f"channel net {net} has {'one pin only' if count else 'no pin'}")

    # tracks above the blocks
    clearance = max(spacing.track_space, canvas.rule(f"{STUB}_space"))
    bottom = canvas.snap_up(max(heights) + clearance + spacing.track_width / 2)
    tracks = route_channel(canvas, top, pins, bottom, order=ports + internal)
    label_tracks(canvas, top, tracks, {net: net for net in ports})
    label_tracks(canvas, top, tracks, {net: net for net in internal}, pin=False)
    return top, tracks


# front end

def join_shaper(kit, design, first_pass):
    """the design with the shaper's own input noise and input capacitance in place of the stand-ins"""
    own = shaper.size(kit, design, {"csa": {key: value for key, value in first_pass.items() if key != "noise"}})
    spec = {**design["noise"], "shaper_noise": {row["corner"]: row["noise"] for row in own["corners"]},
            "shaper_input_ff": own["figures"]["input_cap_ff"]}
    return {**design, "noise": spec}


def size_front_end(kit, design, sized=None):
    """the csa's sizes from a second pass of its noise search, with the shaper's own figures in the design

    The shaper is sized against the first pass at its design time constant, because its noise and
    input capacitance hardly depend on either.
    """
    joined = join_shaper(kit, design, csa.entry(kit, csa.search(kit, design)))
    found = csa.search(kit, joined)
    entry = csa.entry(kit, found)
    entry["noise"]["shaper_noise_nv"] = {corner: math.sqrt(value) * 1e9
                                         for corner, value in joined["noise"]["shaper_noise"].items()}
    entry["noise"]["shaper_input_ff"] = joined["noise"]["shaper_input_ff"]
    return entry


# prediction

def size(kit, design, sized):
    """the figures that the proof holds against the schematic netlist, of the design and of its half-width copy"""
    for name in ("csa", "shaper"):
        if name not in (sized or {}):
            raise KitError(f"the channel prediction needs the {name} sizes first")
    try:
        half = int(sized["csa"]["half_width"]["fingers"]["MIN"])
    except (KeyError, TypeError, ValueError):
        raise KitError("the csa sizes give no half-width finger count") from None
    design_row = csa.schematic_prediction(kit, design, sized)
    with csa.half_width_copy(half, "channel prediction"):
        half_row = csa.schematic_prediction(kit, design, sized, fingers=half)
    return {"predicted": {"design": design_row, "half_width": half_row}}


REPORTED = [("input_current_ma", "input current (mA)", ".3f"), ("input_fingers", "input fingers", "d"),
            ("snr_4fc", "snr, 4 fC", ".2f"), ("enc_e", "enc (e)", ".0f"), ("noise_mv", "noise (mV rms)", ".3f"),
            ("amplitude_mv", "peak (mV)", ".2f"), ("peaking_ns", "peaking (ns)", ".2f"),
            ("csa_f3db_mhz", "csa -3 dB (MHz)", ".1f"), ("shaper_f3db_mhz", "shaper -3 dB (MHz)", ".1f"),
            ("shaper_gain", "shaper gain", ".3f"), ("shaper_tau_ns", "shaper tau (ns)", ".3f")]


def report(kit, entry):
    design, half = entry["predicted"]["design"], entry["predicted"]["half_width"]
    lines = [f"# channel prediction, {kit.name}", "",
             "Predicted at tt for the schematic netlist of the channel, with no wiring on the csa and shaper "
             "outputs: the csa with the shaper's own input capacitance as its load, and the shaper's own gain, "
             "input noise and poles. The half-width column has half the input fingers and the source units derived "
             "from them, with this build's feedback and shaper. The proof takes only its finger count, because the "
             "half-width copy sizes its own shaper and bias and is held against its own prediction. "
             "`kutsizer proof` holds the design column against ngspice.",
             "", "| figure | design | half width |", "|---|---|---|"]
    for key, label, form in REPORTED:
        lines.append(f"| {label} | {design[key]:{form}} | {half[key]:{form}} |")
    return "\n".join(lines) + "\n"


# summary

def summary(sizes):
    """the chosen design in a few lines, for the end of kutsizer size"""
    try:
        entry, found = sizes["csa"], sizes["csa"]["noise"]
        figures = entry["figures"]
        typical = next((row for row in sizes["bias"]["corners"] if row["corner"] == "tt"), None)
        if typical is None:
            raise KitError("the bias sizes hold no tt corner, which the summary reads the channel current at")
        parts = {"csa as biased": typical["csa"]["current_ma"],
                 "shaper": sizes["shaper"]["figures"]["supply_current_ua"] * 1e-3,
                 "bias": typical["supply_ua"] * 1e-3, "ibias": typical["currents"]["ibias"] * 1e3}
        worst = min(found["corners"], key=lambda row: row["snr_4fc"])
        rows = [("input current", f"{figures['input_current_ma']:.3f} mA"),
                ("input gm/ID", f"{figures['gm_id_in']:.1f} at tt"),
                ("input length", f"{entry['devices']['MIN']['l']:g} um"),
                ("CF", f"{figures['cf_ff']:.0f} fF"),
                ("RF", f"{figures['rf_kohm']:.1f} kOhm"),
                ("tau_s", f"{found['tau_s_ns']:.2f} ns"),
                ("channel current", f"{sum(parts.values()):.3f} mA at tt ("
                                    + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()) + ")"),
                ("worst snr", f"{worst['snr_4fc']:.2f} at {worst['corner']} against {found['snr_target']:.2f}"),
                ("current set by", found["set_by"]["text"])]
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"the sizes lack {error}, which the summary of the chosen design reads") from None
    width = max(len(name) for name, _ in rows)
    lines = [f"  {name:<{width}}  {value}" for name, value in rows]
    return [f"chosen design of {sizes.get('kit', 'the kit')}:"] + lines


BLOCK = Block(name="channel", cell=registry_cell, draw=draw_channel, size=size, report=report)
