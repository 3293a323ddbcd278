import json
import math
from pathlib import Path

import numpy as np

from kutsizer import benches, noise
from kutsizer.circuit import POLARITY, Instance
from kutsizer.kit import KitError, build_dir
from kutsizer.sizing import read_design, read_sizes
from kutsizer.spice import SpiceError, run_ngspice
from kutsizer.tables import pick, read_wrdata, setting
from kutsizer.views import sizes as instance_sizes

CORNER = "tt"

# the limits of the proof, as fractions of the simulated figure
LIMITS = {"gm": 0.05, "noise": 0.10, "bandwidth": 0.15, "half_width": 0.10}

# the band of the noise integral and the ac grid, as the model takes them
GRID = f"dec {noise.POINTS_PER_DECADE} {noise.NOISE_LOW:g} {noise.NOISE_HIGH:g}"
RUN_NS = 60.0
DONE = "kutsizer proof done"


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
    quiet = benches.quiet_resistors(kit, channel, "xdut", {net: net for net in channel.port_names()})
    lines += benches.resistor_noise(kit, quiet)
    probe, csa_out = f"v({benches.PROBE})", "v(xdut.csa_out)"

    # source stepping alone (gminsteps=0) lands the sky130 schematic in a state with the shaper's
    # sources hundreds of volts below avss, so the default gmin stepping is kept and the result checked
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        *benches.resistor_reads(kit, quiet),
        "wrdata proof_op.dat " + " ".join(f"v({node})" for node in nodes),
        f"ac {GRID}",
        f"wrdata proof_ac.dat {csa_out} {probe}",
        f"noise {probe} ihit {GRID}",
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
    freq = float(setting(kit, "table_ac_freq"))
    currents = " ".join(f"i(vd{n})" for n in range(len(devices)))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "op", f"wrdata devices_op.dat {currents}",
              f"ac lin 1 {freq:g} {freq:g}", f"wrdata devices_ac.dat {currents}", f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading ngspice

def finished(text, folder):
    if DONE not in text:
        raise SpiceError(f"ngspice stopped before the end of the proof run in {folder}")


def printed(text, name):
    """the value of a 'name = number' line that ngspice printed, exactly once"""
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


def node_voltages(path, nodes):
    header, data = read_wrdata(path)
    if len(data) != 1:
        raise ProofError(f"{path}: {len(data)} operating point rows, expected one")
    return {node: float(pick(header, data, f"v({node})", path)[0][0]) for node in nodes}


# widest excursion of a node past the rails, and of the shaper output from vref, at a working point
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
    """frequencies, csa transimpedance and shaper gain from the ac run"""
    header, data = read_wrdata(path)
    freqs = data[:, 0]
    parts = {}
    for name in ("v(xdut.csa_out)", f"v({benches.PROBE})"):
        real, imag = pick(header, data, name, path, parts=2)
        parts[name] = real + 1j * imag
    csa = parts["v(xdut.csa_out)"]
    if np.any(np.abs(csa) <= 0):
        raise ProofError(f"{path}: the csa output has no response at some frequency")
    return freqs, csa, parts[f"v({benches.PROBE})"] / csa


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


# comparison

def error(predicted, simulated):
    if not simulated > 0 or not math.isfinite(predicted):
        raise ProofError(f"a simulated figure of {simulated!r} cannot be compared")
    return predicted / simulated - 1


def worst(rows):
    """the row with the largest error magnitude"""
    if not rows:
        raise ProofError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error"]))


def judge(kind, rows):
    """the verdict of one kind of figure against its limit, naming the worst"""
    if kind not in LIMITS:
        raise ProofError(f"the proof has no limit for {kind}")
    top = worst(rows)
    return {"kind": kind, "limit": LIMITS[kind], "rows": rows, "worst": top["name"], "error": top["error"],
            "met": abs(top["error"]) <= LIMITS[kind]}


def pending_rows(kit, file):
    """kinds of the proof that signoff/pending lists as open for this kit"""
    file = Path(file)
    if not file.is_file():
        raise ProofError(f"{file} is missing")
    prefix = f"{kit.name}:proof:"
    return {line.split()[0][len(prefix):] for line in file.read_text().splitlines()
            if line.startswith(prefix) and line.split()}


def verdicts(checks, listed):
    """(verdict lines, failed lines): a met kind must not be listed, a missed one must be"""
    lines, failed = [], []
    for check in checks:
        kind, off = check["kind"], f"{check['worst']} is {check['error']:+.1%} off"
        if check["met"] and kind in listed:
            line, bad = f"{kind}: met, but signoff/pending still lists it; remove the row", True
        elif not check["met"] and kind not in listed:
            line, bad = f"{kind}: FAILED, {off}, past {check['limit']:.0%}", True
        elif not check["met"]:
            line, bad = f"{kind}: open (listed), {off}, past {check['limit']:.0%}", False
        else:
            line, bad = (f"{kind}: met, worst {check['worst']} at {check['error']:+.1%} within "
                         f"{check['limit']:.0%}"), False
        lines.append(line)
        if bad:
            failed.append(line)
    for kind in sorted(listed - {check["kind"] for check in checks}):
        lines.append(f"{kind}: signoff/pending lists a proof row that the proof does not make")
        failed.append(lines[-1])
    return lines, failed


# runs

def simulate_channel(kit, design, sizes, channel, netlist, folder):
    """simulated figures of one channel netlist, with the node voltages of its transistors"""
    devices = transistors(channel)
    nodes = sorted({node.lower() for _, _, pins in devices for node in pins.values()} | {benches.PROBE})
    text = run_ngspice(channel_deck(kit, design, sizes, channel, netlist, nodes), folder,
                       kit.spice_init(), name="channel")
    finished(text, folder)
    freqs, csa, shaper = ac_response(Path(folder) / "proof_ac.dat")
    rf = float(sizes["csa"]["figures"]["rf_kohm"]) * 1e3
    cf = float(sizes["csa"]["figures"]["cf_ff"]) * 1e-15
    ideal = 1 / np.abs(1 / rf + 2j * math.pi * freqs * cf)
    rms = printed(text, "onoise_total")
    amplitude = printed(text, "amplitude")
    if not rms > 0 or not amplitude > 0:
        raise ProofError(f"{folder}: no usable noise ({rms:g} V) or pulse ({amplitude:g} V)")
    voltages = node_voltages(Path(folder) / "proof_op.dat", nodes)
    check_operating_point(voltages, float(kit.corner(CORNER)["vdd"]), float(sizes["shaper"]["figures"]["vref"]),
                          voltages[benches.PROBE])
    return {
        "noise_mv": rms * 1e3, "amplitude_mv": amplitude * 1e3, "snr_4fc": amplitude / rms,
        "csa_f3db_mhz": noise.minus_3db(freqs, np.abs(csa) / ideal) * 1e-6,
        "shaper_f3db_mhz": noise.minus_3db(freqs, np.abs(shaper)) * 1e-6,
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


def run(kit, registry, half_width=None, pending=Path("signoff") / "pending"):
    design = read_design(kit)
    sizes = read_sizes(kit)
    if "channel" not in sizes or "predicted" not in sizes["channel"]:
        raise KitError("the sizes hold no channel prediction: run kutsizer size again")
    predicted = sizes["channel"]["predicted"]
    channel = registry["channel"].cell(sizes)
    netlist = build_dir(kit, "views") / "channel.spice"
    if not netlist.is_file():
        raise KitError(f"{netlist} is missing: run kutsizer views --kit {kit.name} first")
    folder = build_dir(kit, "proof")

    simulated, devices = simulate_channel(kit, design, sizes, channel, netlist, folder / "channel")
    rows, switches = gm_rows(kit, sizes, devices, simulated.pop("voltages"), folder / "devices")
    expected = predicted["design"]
    checks = [
        judge("gm", rows),
        judge("noise", [figure_row("rms noise at shaper_out (mV)", expected["noise_mv"], simulated["noise_mv"])]),
        judge("bandwidth", [figure_row("csa -3 dB (MHz)", expected["csa_f3db_mhz"], simulated["csa_f3db_mhz"]),
                            figure_row("shaper -3 dB (MHz)", expected["shaper_f3db_mhz"],
                                       simulated["shaper_f3db_mhz"])]),
    ]
    info = [figure_row("peak of a 4 fC hit (mV)", expected["amplitude_mv"], simulated["amplitude_mv"]),
            figure_row("snr, 4 fC", expected["snr_4fc"], simulated["snr_4fc"])]

    # the half-width copy, built by its own patched sizing
    root = Path(half_width) if half_width else build_dir(kit) / "half_width"
    copy = root / "build" / kit.name
    for needed in ("sizes.json", "views/channel.spice"):
        if not (copy / needed).is_file():
            raise KitError(f"{copy / needed} is missing: make half-{kit.name} builds the half-width copy")
    half_sizes = json.loads((copy / "sizes.json").read_text())
    half_channel = registry["channel"].cell(half_sizes)
    half, _ = simulate_channel(kit, design, half_sizes, half_channel, copy / "views" / "channel.spice",
                               folder / "half_width")
    fingers = int(half_sizes["csa"]["devices"]["MIN"]["nf"])
    if fingers != predicted["half_width"]["input_fingers"]:
        raise ProofError(f"the half-width copy has {fingers} input fingers, the prediction "
                         f"{predicted['half_width']['input_fingers']}")
    checks.append(judge("half_width", [figure_row("snr of the half-width copy, 4 fC",
                                                  predicted["half_width"]["snr_4fc"], half["snr_4fc"])]))
    info += [figure_row("half-width noise (mV)", predicted["half_width"]["noise_mv"], half["noise_mv"]),
             figure_row("half-width peak (mV)", predicted["half_width"]["amplitude_mv"], half["amplitude_mv"])]

    lines, failed = verdicts(checks, pending_rows(kit, pending))
    result = {"kit": kit.name, "corner": CORNER, "checks": checks, "info": info, "switches": switches,
              "passed": not failed, "verdicts": lines, "failed": failed}
    (folder / "proof.json").write_text(json.dumps(result, indent=1) + "\n")
    text = report(kit, result)
    (folder / "proof.md").write_text(text)
    print(text)
    return result


UNITS = {"gm": ("mS", 1e3)}


def report(kit, result):
    lines = [f"# proof, {kit.name}", "",
             f"The schematic netlist of the channel in ngspice at {result['corner']} against the sizing report. "
             "The gm of each transistor comes from its terminal currents, alone on sources at the voltages of "
             "its nodes in the channel's operating point.", ""]
    for check in result["checks"]:
        unit, scale = UNITS.get(check["kind"], ("", 1.0))
        lines += [f"## {check['kind']} (limit {check['limit']:.0%})", "",
                  f"| figure | predicted{' (' + unit + ')' if unit else ''} | simulated | error |",
                  "|---|---|---|---|"]
        for row in check["rows"]:
            lines.append(f"| {row['name']} | {row['predicted'] * scale:.4g} | {row['simulated'] * scale:.4g} | "
                         f"{row['error']:+.1%} |")
        lines.append("")
    lines += ["## not judged", "", "| figure | predicted | simulated | error |", "|---|---|---|---|"]
    for row in result["info"]:
        lines.append(f"| {row['name']} | {row['predicted']:.4g} | {row['simulated']:.4g} | {row['error']:+.1%} |")
    if result["switches"]:
        lines += ["", "Switches, with no gm prediction: " + ", ".join(result["switches"]) + "."]
    lines += ["", "## verdict", ""] + [f"- {line}" for line in result["verdicts"]]
    lines += ["", "PROOF PASS" if result["passed"] else "PROOF FAIL"]
    return "\n".join(lines) + "\n"
