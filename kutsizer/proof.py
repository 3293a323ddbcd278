import json
import math
from pathlib import Path

import numpy as np

from kutsizer import benches, noise
from kutsizer.circuit import POLARITY, Instance
from kutsizer.design import first_change, shown_value
from kutsizer.kit import KitError, build_dir, load_kit
from kutsizer.sizing import read_design, read_sizes
from kutsizer.spice import SpiceError, run_ngspice
from kutsizer.tables import pick, read_wrdata, setting
from kutsizer.views import sizes as instance_sizes
from kutsizer.xschem import ViewError, read_netlist

CORNER = "tt"

# limits as fractions of the simulated figure, or as shares of the noise power for the kinds in POINTS
LIMITS = {"gm": 0.05, "noise": 0.10, "bandwidth": 0.15, "half_width": 0.10, "noise_share": 0.05}
POINTS = {"noise_share"}

# band and grid of the noise model
GRID = f"dec {noise.POINTS_PER_DECADE} {noise.NOISE_LOW:g} {noise.NOISE_HIGH:g}"
RUN_NS = 60.0
DONE = "kutsizer proof done"

# the feedback pair that the csa bandwidth is referred to
FEEDBACK_CELL = "csa"
FEEDBACK_DEVICES = ("RF", "CF")
FEEDBACK_PORTS = ("in", "out", "avss")

# ngspice's integrated noise of every generator, and how closely their powers must add up to onoise_total
NOISE_SUMMARY = "proof_noise.txt"
SUMMARY_TOLERANCE = 1e-3

# the input device whose share of the output noise power is judged
INPUT_DEVICE = ("csa", "MIN")


class ProofError(ValueError):
    pass


# the channel and its transistors

def transistors(cell, path="xdut", nets=None):
    """(block.device, device, {terminal: deck node}) of every transistor below cell"""
    nets = {net: net for net in cell.port_names()} if nets is None else nets
    found = []
    for member in cell.devices:
        inner = {port: benches.node(net, path, nets) for port, net in member.pins.items()}
        if isinstance(member, Instance):
            found += [(f"{member.cell_name}.{name}" if "." not in name else name, device, pins)
                      for name, device, pins in transistors(member.cell, f"{path}.{member.name}", inner)]
        elif member.kind in POLARITY:
            found.append((member.name, member, inner))
    return found


def predictions(sizes, devices):
    """block.device -> predicted operating point at tt, or None for a switch"""
    found = {}
    for name, _, _ in devices:
        block, device = name.split(".", 1)
        table = sizes.get(block, {}).get("operating_point")
        if table is None:
            raise KitError(f"the sizes give no operating point of the {block} block: run kutsizer size again")
        if device not in table:
            raise KitError(f"the sizes give no operating point of {name}")
        record = table[device]
        found[name] = None if record.get("role") == "switch" else record
    return found


# inputs

def channel_prediction(sizes, whose, needed, hint):
    """the channel entry's predicted figures, with every part in needed"""
    predicted = (sizes.get("channel") or {}).get("predicted")
    if not isinstance(predicted, dict):
        raise KitError(f"{whose} hold no channel prediction: {hint}")
    missing = [part for part in needed if part not in predicted]
    if missing:
        raise KitError(f"{whose} hold no {missing[0]} part of the channel prediction: {hint}")
    return predicted


def channel_netlist(kit, hint):
    path = kit.root / "build" / kit.name / "views" / "channel.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing: {hint}")
    return path


def half_width_copy(kit, root=None):
    """the copy's kit, rooted in the copy, with its sizes and netlist"""
    root = Path(root) if root else kit.root / "build" / kit.name / "half_width"
    hint = f"make half-{kit.name} builds the half-width copy"
    sizes_file = root / "build" / kit.name / "sizes.json"
    if not sizes_file.is_file():
        raise KitError(f"{sizes_file} is missing: {hint}")
    copy = load_kit(kit.name, root=root)
    netlist = channel_netlist(copy, hint)
    return copy, read_sizes(copy), netlist


def check_same_design(kit, sizes, copy_sizes):
    """the copy must be sized from the design inputs of the main build"""
    change = first_change(sizes["design"], copy_sizes["design"])
    if change is not None:
        section, key, main, copied = change
        raise ProofError(f"the half-width copy was sized with [{section}] {key} = {shown_value(copied)}, the main "
                         f"build with {shown_value(main)}: make half-{kit.name} builds the copy again")


def check_fingers(copy_sizes, expected):
    """the copy's input fingers against the main sizing's half-width count"""
    try:
        fingers = int(copy_sizes["csa"]["devices"]["MIN"]["nf"])
    except (KeyError, TypeError, ValueError):
        raise KitError("the half-width copy's sizes give no input finger count (csa MIN nf)") from None
    if fingers != int(expected):
        raise ProofError(f"the half-width copy has {fingers} input fingers, the prediction {int(expected)}")
    return fingers


def sized_feedback(sizes):
    """(RF in kOhm, CF in fF) of the sizing"""
    try:
        figures = sizes["csa"]["figures"]
        return float(figures["rf_kohm"]), float(figures["cf_ff"])
    except (KeyError, TypeError, ValueError):
        raise KitError("the sizes give no csa rf_kohm and cf_ff: run kutsizer size again") from None


# decks

def stimulus(kit, design, sizes, channel):
    """sources of the channel's pins at tt, with the detector and one hit on in"""
    vdd = float(kit.corner(CORNER)["vdd"])
    vref = float(sizes["shaper"]["figures"]["vref"])
    lines = []
    outputs = {port.name for port in channel.ports if port.direction in ("out", "output")}
    for port in channel.port_names():
        if port == "avdd":
            lines.append(f"vavdd avdd 0 dc {vdd:.6g}")
        elif port == "avss":
            lines.append("vavss avss 0 dc 0")
        elif port != "in" and port not in outputs:
            lines += benches.stimulus(port, design, vref, node=port, vdd=f"{vdd:.6g}")
    return lines + benches.detector_hit(design, "in")


def feedback_pair(netlist):
    """the csa's own RF and CF lines from the netlist, as a subcircuit on in, out and avss"""
    path = Path(netlist)
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    try:
        subcircuits = read_netlist(path.read_text(), path.name)
    except ViewError as error:
        raise ProofError(str(error)) from None
    if FEEDBACK_CELL not in subcircuits:
        raise ProofError(f"{path} holds no .subckt {FEEDBACK_CELL}, whose RF and CF the proof copies")

    found = {}
    for element in subcircuits[FEEDBACK_CELL].elements:
        for name in FEEDBACK_DEVICES:
            if element.name.upper() in (name, "X" + name):
                found[name] = element
    for name in FEEDBACK_DEVICES:
        if name not in found:
            raise ProofError(f"{path}: .subckt {FEEDBACK_CELL} holds no {name}")
        stray = sorted(set(found[name].nets) - set(FEEDBACK_PORTS))
        if stray:
            raise ProofError(f"{path}: {found[name].name} connects {', '.join(stray)}, "
                             f"so it cannot be placed alone on {', '.join(FEEDBACK_PORTS)}")

    lines = [f".subckt feedback_alone {' '.join(FEEDBACK_PORTS)}"]
    for name in FEEDBACK_DEVICES:
        element = found[name]
        lines.append(" ".join([element.name, *element.nets, element.model]
                              + [f"{key}={value}" for key, value in element.parameters.items()]))
    return lines + [".ends"]


def channel_quiet(kit, channel):
    """the poly resistors of the channel that get their thermal noise from an explicit source"""
    return benches.quiet_resistors(kit, channel, "xdut", {net: net for net in channel.port_names()})


def channel_deck(kit, design, sizes, channel, netlist, nodes):
    """the schematic channel at tt: .op with the transistor nodes, .ac, .noise at shaper_out and one hit"""
    for port in ("in", "avdd", "avss", benches.PROBE):
        if port not in channel.port_names():
            raise ProofError(f"the channel has no port {port}")
    if "csa_out" not in channel.nets():
        raise ProofError("the channel has no net csa_out")
    corner = kit.corner(CORNER)
    lines = [f"* kutsizer proof: {kit.name} channel schematic at {CORNER}", f".temp {corner['temp']}"]
    lines += kit.library_lines(corner)
    lines += [f".include {netlist}", ""] + stimulus(kit, design, sizes, channel)
    lines.append("xdut " + " ".join(channel.port_names()) + f" {channel.name}")
    quiet = channel_quiet(kit, channel)
    lines += benches.resistor_noise(kit, quiet)

    lines += ["", "* RF and CF alone, 1 V ac across them"] + feedback_pair(netlist) + [
        "vfeedback_dc feedback_dc 0 dc 0",
        "vfeedback_in feedback_in feedback_dc dc 0",
        "vfeedback_out feedback_out feedback_dc dc 0 ac 1",
        "xfeedback feedback_in feedback_out avss feedback_alone",
        "",
    ]
    probe, csa_out = f"v({benches.PROBE})", "v(xdut.csa_out)"

    # The operating point comes from source stepping alone, which ramps the supplies as a power-up
    # does; gmin stepping and a plain first iteration can land a channel in a false state.
    # The poly models take r from their node voltages, so the copy of RF and CF is moved to the dc
    # voltage of in before the ac run. A low-pass from in would do the same, but its farad capacitor
    # stalls the sg13g2 transient.
    lines += [
        ".options noopiter gminsteps=0",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        *benches.resistor_reads(kit, quiet),
        "wrdata proof_op.dat " + " ".join(f"v({node})" for node in nodes),
        "alter vfeedback_dc dc = v(in)",
        f"ac {GRID}",
        f"wrdata proof_ac.dat {csa_out} {probe} i(vfeedback_in)",
        f"noise {probe} ihit {GRID} 1",
        f"print all > {NOISE_SUMMARY}",
        "print onoise_total",
        f"tran 5p {RUN_NS:g}n",
        f"let amplitude = vecmax({probe}) - {probe}[0]",
        "print amplitude",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_deck(kit, devices, voltages):
    """each transistor alone on sources at its nodes' voltages, for id and gm from the terminal currents"""
    corner = kit.corner(CORNER)
    lines = [f"* kutsizer proof: {kit.name} transistors at their channel operating points",
             f".temp {corner['temp']}"] + kit.library_lines(corner)
    for n, (name, device, pins) in enumerate(devices):
        nodes = {}
        for terminal in ("d", "g", "s", "b"):
            node = pins[terminal].lower()
            if node not in voltages:
                raise ProofError(f"the operating point gives no voltage at {node}, the {terminal} of {name}")
            nodes[terminal] = node
        parameters = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                              for key, value in instance_sizes(kit, device, "netlist").items())
        lines += [
            f"vd{n} d{n} 0 dc {voltages[nodes['d']]:.9g}",
            f"vg{n} g{n} 0 dc {voltages[nodes['g']]:.9g} ac 1",
            f"vs{n} s{n} 0 dc {voltages[nodes['s']]:.9g}",
            f"vb{n} b{n} 0 dc {voltages[nodes['b']]:.9g}",
            f"x{n} d{n} g{n} s{n} b{n} {kit.device(device.kind)['model']} {parameters}",
        ]
    frequency = float(setting(kit, "table_ac_freq"))
    currents = " ".join(f"i(vd{n})" for n in range(len(devices)))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "op", f"wrdata devices_op.dat {currents}",
              f"ac lin 1 {frequency:g} {frequency:g}", f"wrdata devices_ac.dat {currents}", f"echo {DONE}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading ngspice

def finished(text, folder):
    if DONE not in text:
        raise SpiceError(f"ngspice stopped before the end of the proof run in {folder}")


def printed(text, name):
    """the value of a 'name = number' line that ngspice printed exactly once"""
    found = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            try:
                found.append(float(parts[1].split()[0]))
            except (ValueError, IndexError):
                raise ProofError(f"ngspice printed {name} as {parts[1].strip()!r}, not a number") from None
    if len(found) != 1:
        raise ProofError(f"ngspice printed {name} {len(found)} times, expected once")
    if not math.isfinite(found[0]):
        raise ProofError(f"ngspice printed {name} = {found[0]}")
    return found[0]


def pulse_and_noise(text, folder):
    """(rms noise in V, peak in V) that the channel run printed"""
    rms = printed(text, "onoise_total")
    amplitude = printed(text, "amplitude")
    if not rms > 0 or not amplitude > 0:
        raise ProofError(f"{folder}: no usable noise ({rms:g} V) or pulse ({amplitude:g} V)")
    return rms, amplitude


def node_voltages(path, nodes):
    header, data = read_wrdata(path)
    if len(data) != 1:
        raise ProofError(f"{path}: {len(data)} operating point rows, expected one")
    return {node: float(pick(header, data, f"v({node})", path)[0][0]) for node in nodes}


# widest excursion of a node past the rails at a working point
RAIL_LIMIT = 0.1


def check_operating_point(voltages, vdd, vref, baseline):
    """fails where a node lies past a rail or the shaper output far from vref"""
    for node, value in voltages.items():
        if not -RAIL_LIMIT <= value <= vdd + RAIL_LIMIT:
            raise ProofError(f"the operating point puts {node} at {value:.3f} V, past the rails of 0 and {vdd:g} V")
    if abs(baseline - vref) > benches.BASELINE_LIMIT:
        raise ProofError(f"the operating point puts {benches.PROBE} at {baseline:.3f} V, more than "
                         f"{benches.BASELINE_LIMIT:g} V from vref at {vref:.3f} V")


def ac_response(path):
    """frequencies, csa transimpedance, shaper gain and the admittance of RF and CF alone"""
    header, data = read_wrdata(path)
    frequencies = data[:, 0]
    parts = {}
    for name in ("v(xdut.csa_out)", f"v({benches.PROBE})", "i(vfeedback_in)"):
        real, imaginary = pick(header, data, name, path, parts=2)
        parts[name] = real + 1j * imaginary
    csa, feedback = parts["v(xdut.csa_out)"], parts["i(vfeedback_in)"]
    if np.any(np.abs(csa) <= 0):
        raise ProofError(f"{path}: the csa output has no response at some frequency")
    if np.any(np.abs(feedback) <= 0):
        raise ProofError(f"{path}: RF and CF alone carry no current at some frequency")
    return frequencies, csa, parts[f"v({benches.PROBE})"] / csa, feedback


def feedback_values(frequency, admittance):
    """(RF in kOhm, CF in fF) from the admittance of RF and CF alone at one frequency"""
    conductance, susceptance = admittance.real, admittance.imag
    if not conductance > 0 or not susceptance > 0:
        raise ProofError(f"RF and CF alone read {conductance:.4g} S and {susceptance:.4g} S at {frequency:g} Hz, "
                         f"not a resistor parallel to a capacitor")
    return 1e-3 / conductance, susceptance / (2 * math.pi * frequency) * 1e15


def device_figures(folder, count):
    """(id, gm) of each transistor of the device run, from its drain source"""
    op_path, ac_path = Path(folder) / "devices_op.dat", Path(folder) / "devices_ac.dat"
    op_header, op = read_wrdata(op_path)
    ac_header, ac = read_wrdata(ac_path)
    if len(op) != 1 or len(ac) != 1:
        raise ProofError(f"{folder}: the device run wrote {len(op)} op and {len(ac)} ac rows, expected one each")
    found = []
    for n in range(count):
        drain = pick(op_header, op, f"i(vd{n})", op_path)[0][0]
        real, _ = (part[0] for part in pick(ac_header, ac, f"i(vd{n})", ac_path, parts=2))
        found.append({"id": abs(float(drain)), "gm": abs(float(real))})
    return found


def noise_summary(path):
    """(onoise_total in V, [(source, rms in V)]) of the integrated noise that ngspice printed

    A source is a device or one of its generators, named as ngspice names it below onoise_total.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name} in {path.parent}")
    totals, sources = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.strip().rpartition(" = ")
        kind = name[:len("onoise_total")]
        rest = name[len("onoise_total"):]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or kind not in ("inoise_total", "onoise_total") or (rest and (rest[0] not in "._" or
                                                                                   len(rest) < 2)):
            raise ProofError(f"{path}: line {number} is no integrated noise figure: {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise ProofError(f"{path}: line {number} gives {name} as {text!r}, not a finite figure of at least 0")
        if kind == "onoise_total":
            if rest:
                sources.append((rest[1:], value))
            else:
                totals.append(value)
    if len(totals) != 1:
        raise ProofError(f"{path} gives onoise_total {len(totals)} times, expected once")
    if not totals[0] > 0:
        raise ProofError(f"{path} gives no output noise (onoise_total = {totals[0]:g} V)")
    if not sources:
        raise ProofError(f"{path} gives no noise source: the noise run needs a points-per-summary argument")
    return totals[0], sources


def device_powers(total, sources, path="the noise summary"):
    """device -> integrated output noise power (V^2), from the generators below each device

    ngspice prints each device and then each of its generators as device_generator or
    device.generator. The generators are added, not the device's own line, because ngspice 45 prints
    a device line of some OSDI devices (sg13g2) well over the sum of its generators, while the
    generators of every device add up to onoise_total.
    """
    names = {name for name, _ in sources}

    def parent(name):
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] in "._" and name[:cut] in names:
                return name[:cut]
        return None

    parents = {name: parent(name) for name in names}
    inner = set(parents.values())
    powers = {}
    for name, value in sources:
        if name in inner:
            continue
        device = name
        while parents[device] is not None:
            device = parents[device]
        powers[device] = powers.get(device, 0.0) + value ** 2

    # a source left out or counted twice shows here
    added = sum(powers.values())
    if abs(added / total ** 2 - 1) > SUMMARY_TOLERANCE:
        raise ProofError(f"{path}: the noise sources add up to {math.sqrt(added) * 1e3:.6g} mV rms, onoise_total "
                         f"is {total * 1e3:.6g} mV, more than {SUMMARY_TOLERANCE:.1%} apart in power")
    return powers


def source_path(device, quiet):
    """the lower-case instance path of a device in the noise summary, ending with its element

    The explicit noise source of a poly resistor stands for that resistor.
    """
    replaced = {f"rq_{resistor.name}".lower(): resistor.path.lower() for resistor in quiet}
    if device.lower() in replaced:
        return tuple(replaced[device.lower()].split("."))
    parts = device.lower().split(".")
    return tuple(parts[1:]) if len(parts) > 1 else (parts[0],)


def cell_device(cell, element):
    """the device of a cell that a netlist element or instance name stands for, or None"""
    for device in cell.devices:
        if element in (device.name.lower(), "x" + device.name.lower()):
            return device
    return None


def share_group(channel, path, device):
    """the group of a noise source: the input device, the rest of its block by device kind, other blocks by
    name, and the bench outside the channel as the rest"""
    if path[0] != "xdut":
        return "rest"
    blocks = {member.name.lower(): member for member in channel.devices if isinstance(member, Instance)}
    if len(path) < 3 or path[1] not in blocks:
        raise ProofError(f"the noise summary names {device}, which lies in no block of the channel")
    block = blocks[path[1]]
    cell_name, input_name = INPUT_DEVICE
    if block.cell_name != cell_name:
        return block.cell_name
    member = cell_device(block.cell, path[2])
    if member is None:
        raise ProofError(f"the noise summary names {device}, which the {cell_name} cell does not hold")
    return predicted_group(block.cell, member.name)


def predicted_group(cell, name):
    """the group of a source of the input device's block, by its device name"""
    if name == INPUT_DEVICE[1]:
        return name
    member = next((device for device in cell.devices if device.name == name), None)
    if member is None:
        return "rest"
    if member.kind in POLARITY:
        return f"other {cell.name} transistors"
    return name if name == FEEDBACK_DEVICES[0] else "rest"


def input_block(channel):
    cell_name, _ = INPUT_DEVICE
    for member in channel.devices:
        if isinstance(member, Instance) and member.cell_name == cell_name:
            return member
    raise ProofError(f"the channel holds no {cell_name} block, whose input device's noise share the proof judges")


def simulated_shares(path, channel, quiet):
    """(share of the input device, {group: share}) of the output noise power in the noise summary"""
    total, sources = noise_summary(path)
    powers = device_powers(total, sources, path)
    block = input_block(channel)
    cell_name, input_name = INPUT_DEVICE
    groups = {}
    for device, power in powers.items():
        group = share_group(channel, source_path(device, quiet), device)
        groups[group] = groups.get(group, 0.0) + power
    if groups.get(input_name, 0.0) <= 0:
        raise ProofError(f"{path} gives no noise of {cell_name} {input_name} (xdut.{block.name.lower()}."
                         f"x{input_name.lower()})")
    added = sum(powers.values())
    return groups[input_name] / added, {group: power / added for group, power in groups.items()}


def predicted_shares(sizes, channel):
    """(share of the input device, {group: share}) of the sizing's noise model at tt"""
    cell_name, input_name = INPUT_DEVICE
    try:
        rows = sizes[cell_name]["noise"]["corners"]
    except (KeyError, TypeError):
        raise KitError(f"the sizes give no {cell_name} noise corners: run kutsizer size again") from None
    row = next((row for row in rows if isinstance(row, dict) and row.get("corner") == CORNER), None)
    shares = (row or {}).get("shares")
    if not isinstance(shares, dict) or input_name not in shares:
        raise KitError(f"the sizes give no {CORNER} noise share of {cell_name} {input_name}: run kutsizer size again")
    block = input_block(channel)
    others = {member.cell_name for member in channel.devices if isinstance(member, Instance)} - {cell_name}
    groups = {}
    for name, value in shares.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise KitError(f"the sizes give the {CORNER} noise share of {name} as {value!r}")
        group = name if name in others else predicted_group(block.cell, name)
        groups[group] = groups.get(group, 0.0) + float(value)
    if abs(sum(groups.values()) - 1) > 1e-6:
        raise KitError(f"the {CORNER} noise shares of the sizes add up to {sum(groups.values()):.6g}, not 1")
    return float(shares[input_name]), groups


# comparison

def error(predicted, simulated):
    """predicted over simulated, less one"""
    if not math.isfinite(predicted):
        raise ProofError(f"a predicted figure of {predicted!r} cannot be compared")
    if not simulated > 0 or not math.isfinite(simulated):
        raise ProofError(f"a simulated figure of {simulated!r} cannot be compared")
    return predicted / simulated - 1


def share_row(name, predicted, simulated):
    """a row of two shares of the noise power, whose error is their difference"""
    for which, value in (("predicted", predicted), ("simulated", simulated)):
        if not (isinstance(value, (int, float)) and 0 <= value <= 1):
            raise ProofError(f"a {which} share of {value!r} cannot be compared")
    return {"name": name, "predicted": predicted, "simulated": simulated, "error": predicted - simulated}


def off(kind, value):
    """an error as the report gives it: in points for shares, in percent otherwise"""
    return f"{100 * value:+.1f} points" if kind in POINTS else f"{value:+.1%}"


def bound(kind, limit):
    return f"{100 * limit:g} points" if kind in POINTS else f"{limit:.0%}"


def worst(rows):
    """the row of the largest error magnitude"""
    if not rows:
        raise ProofError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error"]))


def judge(kind, rows):
    """one kind of figure against its limit, with its worst row"""
    if kind not in LIMITS:
        raise ProofError(f"the proof has no limit for {kind}")
    top = worst(rows)
    return {"kind": kind, "limit": LIMITS[kind], "rows": rows, "worst": top["name"], "error": top["error"],
            "met": abs(top["error"]) <= LIMITS[kind]}


def pending_rows(kit, file):
    """kinds that signoff/pending lists as open proof rows of this kit"""
    file = Path(file)
    if not file.is_file():
        raise ProofError(f"{file} is missing")
    prefix = f"{kit.name}:proof:"
    return {line.split()[0][len(prefix):] for line in file.read_text().splitlines()
            if line.startswith(prefix) and line.split()}


def verdicts(checks, listed):
    """(lines, failed, opened) of the checks against the listed kinds

    A missed kind must be listed, and a met one must not be.
    """
    lines, failed, opened = [], [], []
    for check in checks:
        kind = check["kind"]
        error, limit = off(kind, check["error"]), bound(kind, check["limit"])
        if check["met"] and kind in listed:
            line, bucket = f"{kind}: met, but signoff/pending still lists it (remove the row)", failed
        elif not check["met"] and kind not in listed:
            line, bucket = f"{kind}: FAILED, {check['worst']} is {error} off, past {limit}", failed
        elif not check["met"]:
            line, bucket = f"{kind}: open (listed), {check['worst']} is {error} off, past {limit}", opened
        else:
            line, bucket = f"{kind}: met, worst {check['worst']} at {error} within {limit}", None
        lines.append(line)
        if bucket is not None:
            bucket.append(line)
    for kind in sorted(listed - {check["kind"] for check in checks}):
        lines.append(f"{kind}: signoff/pending lists a proof row that the proof does not make")
        failed.append(lines[-1])
    return lines, failed, opened


def verdict(failed, opened):
    """PASS when every limit is met, OPEN when every miss is listed, FAIL otherwise"""
    if failed:
        return "FAIL"
    return "OPEN" if opened else "PASS"


# runs

def simulate_channel(kit, design, sizes, channel, netlist, folder, shares=False):
    """the simulated figures of one channel netlist, with the node voltages of its transistors, and the
    noise shares by source group if asked"""
    devices = transistors(channel)
    nodes = sorted({node.lower() for _, _, pins in devices for node in pins.values()} | {benches.PROBE})
    text = run_ngspice(channel_deck(kit, design, sizes, channel, netlist, nodes), folder,
                       kit.spice_init(), name="channel")
    finished(text, folder)
    frequencies, csa, shaper, feedback = ac_response(Path(folder) / "proof_ac.dat")
    rms, amplitude = pulse_and_noise(text, folder)
    rf_kohm, cf_ff = feedback_values(frequencies[0], feedback[0])
    voltages = node_voltages(Path(folder) / "proof_op.dat", nodes)
    check_operating_point(voltages, float(kit.corner(CORNER)["vdd"]), float(sizes["shaper"]["figures"]["vref"]),
                          voltages[benches.PROBE])
    found = {}
    if shares:
        found["input_share"], found["shares"] = simulated_shares(Path(folder) / NOISE_SUMMARY, channel,
                                                                 channel_quiet(kit, channel))
    return found | {
        "noise_mv": rms * 1e3, "amplitude_mv": amplitude * 1e3, "snr_4fc": amplitude / rms,
        "csa_f3db_mhz": noise.minus_3db(frequencies, np.abs(csa * feedback)) * 1e-6,
        "shaper_f3db_mhz": noise.upper_3db(frequencies, np.abs(shaper)) * 1e-6,
        "rf_kohm": rf_kohm, "cf_ff": cf_ff,
        "voltages": voltages,
    }, devices


def gm_rows(kit, sizes, devices, voltages, folder):
    predicted = predictions(sizes, devices)
    compared = [entry for entry in devices if predicted[entry[0]] is not None]
    text = run_ngspice(device_deck(kit, compared, voltages), folder, kit.spice_init(), name="devices")
    finished(text, folder)
    rows = []
    for (name, _, _), simulated in zip(compared, device_figures(folder, len(compared))):
        record = predicted[name]
        rows.append({"name": name, "predicted": record["gm"], "simulated": simulated["gm"],
                     "error": error(record["gm"], simulated["gm"]), "id_predicted": record["id"],
                     "id_simulated": simulated["id"]})
    switches = sorted(name for name, record in predicted.items() if record is None)
    return rows, switches


def figure_row(name, predicted, simulated):
    return {"name": name, "predicted": predicted, "simulated": simulated, "error": error(predicted, simulated)}


def run(kit, registry, half_width=None, pending=None):
    # every input before the first ngspice run
    design = read_design(kit)
    sizes = read_sizes(kit)
    predicted = channel_prediction(sizes, "the sizes", ("design", "half_width"),
                                   f"run kutsizer size --kit {kit.name} again")
    sized_rf, sized_cf = sized_feedback(sizes)
    netlist = channel_netlist(kit, f"run kutsizer views --kit {kit.name} first")
    copy, copy_sizes, copy_netlist = half_width_copy(kit, half_width)
    copy_predicted = channel_prediction(copy_sizes, "the half-width copy's sizes", ("design",),
                                        f"make half-{kit.name} builds the half-width copy")
    check_same_design(kit, sizes, copy_sizes)
    check_fingers(copy_sizes, predicted["half_width"]["input_fingers"])
    listed = pending_rows(kit, pending or kit.root / "signoff" / "pending")
    folder = build_dir(kit, "proof")

    channel = registry["channel"].cell(sizes)
    input_share, share_groups = predicted_shares(sizes, channel)

    # the design
    simulated, devices = simulate_channel(kit, design, sizes, channel, netlist, folder / "channel", shares=True)
    rows, switches = gm_rows(kit, sizes, devices, simulated.pop("voltages"), folder / "devices")
    expected = predicted["design"]
    checks = [
        judge("gm", rows),
        judge("noise", [figure_row("rms noise at shaper_out (mV)", expected["noise_mv"], simulated["noise_mv"])]),
        judge("bandwidth", [figure_row("csa -3 dB (MHz)", expected["csa_f3db_mhz"], simulated["csa_f3db_mhz"]),
                            figure_row("shaper -3 dB (MHz)", expected["shaper_f3db_mhz"],
                                       simulated["shaper_f3db_mhz"])]),
        judge("noise_share", [share_row(f"{' '.join(INPUT_DEVICE)} share of the noise power", input_share,
                                        simulated["input_share"])]),
    ]
    groups = list(share_groups) + [group for group in simulated["shares"] if group not in share_groups]
    groups.sort(key=lambda group: group == "rest")
    shares = [share_row(group, share_groups.get(group, 0.0), simulated["shares"].get(group, 0.0))
              for group in groups]
    low = f"{noise.NOISE_LOW * 1e-3:g} kHz"
    unjudged = [figure_row("peak of a 4 fC hit (mV)", expected["amplitude_mv"], simulated["amplitude_mv"]),
                figure_row("snr, 4 fC", expected["snr_4fc"], simulated["snr_4fc"]),
                figure_row(f"RF at {low} (kOhm)", sized_rf, simulated["rf_kohm"]),
                figure_row(f"CF at {low} (fF)", sized_cf, simulated["cf_ff"])]

    # the half-width copy against its own sizing
    copy_channel = registry["channel"].cell(copy_sizes)
    half, _ = simulate_channel(copy, read_design(copy), copy_sizes, copy_channel, copy_netlist,
                               folder / "half_width")
    own = copy_predicted["design"]
    checks.append(judge("half_width", [figure_row("snr of the half-width copy, 4 fC", own["snr_4fc"],
                                                  half["snr_4fc"])]))
    unjudged += [figure_row("half-width noise (mV)", own["noise_mv"], half["noise_mv"]),
                 figure_row("half-width peak (mV)", own["amplitude_mv"], half["amplitude_mv"])]

    lines, failed, opened = verdicts(checks, listed)
    result = {"kit": kit.name, "corner": CORNER, "checks": checks, "unjudged": unjudged, "shares": shares,
              "switches": switches,
              "verdict": verdict(failed, opened), "verdicts": lines, "failed": failed, "open": opened}
    (folder / "proof.json").write_text(json.dumps(result, indent=1) + "\n")
    text = report(kit, result)
    (folder / "proof.md").write_text(text)
    print(text)
    return result


UNITS = {"gm": ("mS", 1e3), "noise_share": ("%", 100.0)}


def report(kit, result):
    lines = [f"# proof, {kit.name}", "",
             f"The schematic netlist of the channel in ngspice at {result['corner']} against the sizing report. "
             "The gm of each transistor comes from its terminal currents, alone on sources at the voltages of "
             "its nodes in the channel's operating point. The csa bandwidth is referred to the kit's RF and CF "
             "alone in the same deck. The half-width copy is held against its own sizing.", ""]
    for check in result["checks"]:
        unit, scale = UNITS.get(check["kind"], ("", 1.0))
        lines += [f"## {check['kind']} (limit {bound(check['kind'], check['limit'])})", "",
                  f"| figure | predicted{' (' + unit + ')' if unit else ''} | simulated | error |",
                  "|---|---|---|---|"]
        for row in check["rows"]:
            lines.append(f"| {row['name']} | {row['predicted'] * scale:.4g} | {row['simulated'] * scale:.4g} | "
                         f"{off(check['kind'], row['error'])} |")
        lines.append("")
    lines += ["## not judged", "", "| figure | predicted | simulated | error |", "|---|---|---|---|"]
    for row in result["unjudged"]:
        lines.append(f"| {row['name']} | {row['predicted']:.4g} | {row['simulated']:.4g} | {row['error']:+.1%} |")
    if result.get("shares"):
        lines += ["", "## noise shares by group, not judged", "",
                  "Shares of the output noise power at the shaper output, the prediction from the sizing's noise "
                  "model with its one-pole shaper, the simulation from ngspice's noise generators of each device.", "",
                  "| group | predicted (%) | simulated (%) | difference |", "|---|---|---|---|"]
        for row in result["shares"]:
            lines.append(f"| {row['name']} | {100 * row['predicted']:.1f} | {100 * row['simulated']:.1f} | "
                         f"{off('noise_share', row['error'])} |")
    if result["switches"]:
        lines += ["", "Switches, with no gm prediction: " + ", ".join(result["switches"]) + "."]
    lines += ["", "## verdict", ""] + [f"- {line}" for line in result["verdicts"]]
    lines += ["", f"PROOF {result['verdict']}"]
    return "\n".join(lines) + "\n"
