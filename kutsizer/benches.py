from dataclasses import dataclass, replace

from kutsizer.circuit import TERMINALS, Instance
from kutsizer.kit import build_dir
from kutsizer.sizing import read_sizes

# chip pins that the package model carries, in its subcircuit's order
PACKAGE_PINS = ("in", "avss", "avdd", "dvdd", "dvss")

# the net that the noise bench measures, labelled in the top cell
PROBE = "shaper_out"

# hit start, off any round time step
HIT_START_NS = 5.0137

# volts added in quadrature to a replica's bias, so the replica of a resistor that carries no
# current still draws some
READ_OFFSET = 1e-3

# widest factor between a replica's reading and the sized tt value
READ_FACTOR = 2.0


class BenchError(ValueError):
    pass


def hit_current(charge_fc, rise_ns, fall_ns):
    """peak of the triangular detector current that carries this charge, in A"""
    if charge_fc <= 0 or rise_ns <= 0 or fall_ns <= 0:
        raise BenchError(f"a hit needs a positive charge, rise and fall, not {charge_fc} fC, {rise_ns} ns, {fall_ns} ns")
    return 2 * charge_fc * 1e-15 / ((rise_ns + fall_ns) * 1e-9)


def node(net, path, nets):
    """deck node of a net inside the instance at path, nets mapping the parent's names"""
    if net in nets:
        return nets[net]
    return f"{path}.{net}"


# poly resistors that the kit model leaves without thermal noise

@dataclass(frozen=True)
class QuietResistor:
    path: str
    plus: str
    minus: str
    body: str
    device: object
    segments: int

    @property
    def name(self):
        return self.path.replace(".", "_")


def resistor_ohms(kit, device):
    """tt resistance, as the sizing counts it"""
    res = kit.device("res")
    return float(res["ohm_per_um"]) * device.l + float(res.get("head_ohm", 0.0))


def drawn_segments(sizes):
    """(block, device) -> the series segments that the layout draws of each poly resistor"""
    found = {}
    for block, entry in sizes.items():
        if not isinstance(entry, dict):
            continue
        for name, device in entry.get("devices", {}).items():
            if device.get("kind") == "res":
                if "segments" not in device:
                    raise BenchError(f"the sizes give no segments of {block}.{name}")
                found[(block, name)] = device["segments"]
    return found


def quiet_resistors(kit, cell, path, nets, segments=None):
    """every poly resistor whose model gives no thermal noise, in its drawn segments, or whole where
    segments is None as the schematic has it"""
    if kit.device("res").get("model_noise", True):
        return []
    found = []
    for member in cell.devices:
        if isinstance(member, Instance):
            inner = {port: node(net, path, nets) for port, net in member.pins.items()}
            found += quiet_resistors(kit, member.cell, f"{path}.{member.name}", inner, segments)
        elif member.kind == "res":
            count = 1 if segments is None else segments.get((cell.name, member.name))
            if count is None:
                raise BenchError(f"the sizes give no segments of {cell.name}.{member.name}")
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise BenchError(f"{cell.name}.{member.name} has {count!r} segments, not a positive whole number")
            pins = {terminal: node(net, path, nets) for terminal, net in member.pins.items()}
            found.append(QuietResistor(f"{path}.{member.name}", pins["p"], pins["m"], pins["b"], member, count))
    return found


def replica_groups(quiet):
    """resistors of one size and segments on the same nodes share a replica, named after the first"""
    groups = {}
    for resistor in quiet:
        key = (resistor.plus, resistor.minus, resistor.body, resistor.device.w, resistor.device.l, resistor.segments)
        groups.setdefault(key, []).append(resistor)
    return list(groups.values())


def replica(kit, resistor):
    """the kit resistor in its drawn segments, biased from the real one's nodes and read through vread"""
    # views imports this module, so its instance sizes are fetched here
    from kutsizer.views import sizes as instance_sizes

    res = kit.device("res")
    terminals = [terminal for terminal in TERMINALS["res"] if terminal in res["pins"]]
    segment = replace(resistor.device, l=resistor.device.l / resistor.segments)
    parameters = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in instance_sizes(kit, segment, "netlist").items())
    name = resistor.name

    # the replica sits at the real one's m and body voltages with the magnitude of its p to m
    # voltage across, because the model's r depends on both
    lines = [
        f"eread_p_{name} read_p_{name} 0 {resistor.plus} 0 1",
        f"eread_m_{name} read_m_{name} 0 {resistor.minus} 0 1",
        f"eread_b_{name} read_b_{name} 0 {resistor.body} 0 1",
        f"bread_{name} read_top_{name} 0 v = v(read_m_{name}) + "
        f"sqrt(v(read_p_{name}, read_m_{name})^2 + {READ_OFFSET ** 2:g})",
        f"vread_{name} read_top_{name} read_0_{name} dc 0",
    ]
    for index in range(resistor.segments):
        last = index == resistor.segments - 1
        ends = {"p": f"read_{index}_{name}", "m": f"read_m_{name}" if last else f"read_{index + 1}_{name}",
                "b": f"read_b_{name}"}
        lines.append(f"xread{index}_{name} " + " ".join(ends[terminal] for terminal in terminals)
                     + f" {res['model']} {parameters}")
    return lines


def noise_injection(name, plus, minus, ohms):
    """4kT/R between two nodes: a resistor's noise current, carried across a 0 V source and copied"""
    if ohms <= 0:
        raise BenchError(f"resistor {name} has no resistance ({ohms} ohm)")
    return [
        f"rq_{name} q_{name} 0 {ohms:.6g}",
        f"vq_{name} q_{name} 0 dc 0",
        f"fq_{name} {plus} {minus} vq_{name} 1",
    ]


def resistor_noise(kit, quiet):
    """netlist lines: the replicas and a noise source across every quiet resistor, at its sized value
    until resistor_reads sets it"""
    lines = []
    for group in replica_groups(quiet):
        lines += replica(kit, group[0])
    for resistor in quiet:
        lines += noise_injection(resistor.name, resistor.plus, resistor.minus, resistor_ohms(kit, resistor.device))
    return lines


def resistor_reads(kit, quiet):
    """control lines after op: each replica's resistance into the noise sources it serves, or a stop"""
    lines = []
    for group in replica_groups(quiet):
        first = group[0]
        name = first.name
        sized = resistor_ohms(kit, first.device)
        low, high = sized / READ_FACTOR, sized * READ_FACTOR

        # ok starts at 0, so a reading that cannot be made (no op, no current) stops the run
        lines += [
            f"let ok_{name} = 0",
            f"let amps_{name} = i(vread_{name})",
            f"if amps_{name} gt 0",
            f"let ohm_{name} = v(read_top_{name}, read_m_{name}) / amps_{name}",
            f"let ok_{name} = (ohm_{name} gt {low:.6g}) and (ohm_{name} lt {high:.6g})",
            "end",
            f"if ok_{name} eq 0",
            f"echo error: the replica of {first.path} reads no resistance within {low:.6g} to {high:.6g} ohm",
            "quit 1",
            "end",
            f"echo replica of {first.path}: $&ohm_{name} ohm",
        ]
        lines += [f"alter rq_{resistor.name} = ohm_{name}" for resistor in group]
    return lines


def stimulus(port, design, vref, node=None, vdd="{vdd}"):
    """source of a channel pin other than the package's, on its board-side node unless another is given"""
    node = node or f"{port}_board"
    if port == "ibias":
        current = design.get("bias", {}).get("ibias_ua")
        if current is None:
            raise BenchError("the design gives no [bias] ibias_ua")
        return [f"iibias 0 {node} dc {float(current):.6g}u"]
    if port == "vref":
        return [f"vvref {node} 0 dc {vref:.6g}"]
    if port == "rst":
        return [f"vrst {node} 0 dc 0"]
    if port == "rstb":
        return [f"vrstb {node} 0 dc {vdd}"]
    raise BenchError(f"the bench has no stimulus for the channel port {port}")


def detector_hit(design, node):
    """the detector on a node: its capacitance, its leakage and one hit drawn out of the node"""
    detector = design["detector"]
    peak = hit_current(float(detector["hit_fc"]), float(detector["rise_ns"]), float(detector["fall_ns"]))
    start = HIT_START_NS
    rise = start + float(detector["rise_ns"])
    end = rise + float(detector["fall_ns"])
    return [
        f"cdet {node} 0 {float(detector['capacitance_pf']):.6g}p",
        f"ileak {node} 0 dc {float(detector['leakage_na']):.6g}n",
        f"ihit {node} 0 dc 0 ac 1 pwl(0 0 {start:.4f}n 0 {rise:.4f}n {peak:.6g} {end:.4f}n 0)",
    ]


# widest distance of the shaper output from vref at the operating point, and of the csa output from
# either rail, that the bench takes for a channel at its working point
BASELINE_LIMIT = 0.1
RAIL_LIMIT = 0.05


def noise_deck(kit, design, channel, vref, segments):
    """the noise testbench of the extracted channel: .op, .noise at the shaper output and one hit"""
    detector = design["detector"]
    ports = channel.port_names()
    outputs = {port.name for port in channel.ports if port.direction in ("out", "output")}
    for required in ("in", "avdd", "avss"):
        if required not in ports:
            raise BenchError(f"the channel has no port {required}")
    if PROBE not in channel.nets() and PROBE not in ports:
        raise BenchError(f"the channel has no net {PROBE} to measure")

    charge = float(detector["hit_fc"])
    lines = [
        f"* kutsizer noise bench, {kit.name} channel, {charge:g} fC hit",
        "",
        "* package: every chip pin reaches the board through it",
        "xpkg " + " ".join(f"{pin}_chip {pin}_board" for pin in PACKAGE_PINS) + " package",
    ]
    # an output that nothing reads yet is probed at the pad, with no wire
    chip = {}
    for port in ports:
        chip[port] = f"{port}_chip"
        if port not in PACKAGE_PINS and port not in outputs:
            lines.append(f"xbw_{port} {port}_chip {port}_board bondwire")
    lines += ["", "* supplies and references",
              "vavdd avdd_board 0 dc {vdd}", "vavss avss_board 0 dc 0",
              "vdvdd dvdd_board 0 dc {vdd}", "vdvss dvss_board 0 dc 0"]
    for port in ports:
        if port not in PACKAGE_PINS and port not in outputs:
            lines += stimulus(port, design, vref)
    lines += [
        "",
        "* detector at the board side of the input wire",
        *detector_hit(design, "in_board"),
        "",
        "xdut " + " ".join(chip[port] for port in ports) + f" {channel.name}",
    ]
    quiet = quiet_resistors(kit, channel, "xdut", {net: chip[net] for net in ports}, segments)
    if quiet:
        lines += ["", "* thermal noise of the poly resistors, which the kit model leaves out",
                  *resistor_noise(kit, quiet)]
    ibias_ma = float(design.get("bias", {}).get("ibias_ua", 0.0)) * 1e-3 if "ibias" in ports else 0.0
    probe = f"v({chip[PROBE]})" if PROBE in ports else f"v(xdut.{PROBE})"
    csa_out = f"v({chip['csa_out']})" if "csa_out" in ports else "v(xdut.csa_out)"

    # gmin stepping can land the operating point in a second, unphysical solution with the csa input
    # below avss and nodes above the supply (seen on an intermediate extracted sky130 channel at
    # fast_cold), and so can the first plain iteration (seen on a sky130 mismatch sample). Source
    # stepping alone ramps the supplies as a power-up does and finds the working point.
    lines += ["", ".options noopiter gminsteps=0"]
    lines += [
        "",
        ".control",
        "op",
        *resistor_reads(kit, quiet),
        f"let op_ok = ({csa_out} gt {RAIL_LIMIT}) and ({csa_out} lt v(avdd_board) - {RAIL_LIMIT})"
        f" and (abs({probe} - v(vref_chip)) lt {BASELINE_LIMIT})",
        "print op_ok",
        f"let idd_ma = -1000 * (i(vavdd) + i(vdvdd)) + {ibias_ma:.6g}",
        "print idd_ma",
        f"let baseline_mv = 1000 * ({probe} - v(vref_chip))",
        "print baseline_mv",
        "noise " + probe + " ihit dec 40 1k 10g",
        "tran 5p 60n",
        f"let amplitude = vecmax({probe}) - {probe}[0]",
        "let noise_rms = noise2.onoise_total",
        "let snr_4fc = op1.op_ok * amplitude / noise_rms",
        f"let enc_fc = {charge:g} * noise_rms / amplitude",
        "let noise_mv = 1000 * noise_rms",
        "let amplitude_mv = 1000 * amplitude",
        "print snr_4fc enc_fc noise_mv amplitude_mv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write(kit, design, channel, vref):
    folder = build_dir(kit, "benches")
    path = folder / "noise.sp"
    path.write_text(noise_deck(kit, design, channel, vref, drawn_segments(read_sizes(kit))))
    return path
