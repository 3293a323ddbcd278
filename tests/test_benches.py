import copy
import math
import re

import pytest

from kutsizer import benches
from kutsizer.circuit import Cell, Device, Instance, Port
from kutsizer.kit import load_kit
from kutsizer.spice import SpiceError, run_ngspice

from conftest import ROOT

BOLTZMANN = 1.380649e-23
PORTS = ["in", "vref", "ibias", "rst", "rstb", "avdd", "avss"]
DESIGN = {
    "detector": {"capacitance_pf": 5.0, "leakage_na": 1.0, "rise_ns": 0.2, "fall_ns": 1.3, "hit_fc": 4.0},
    "bias": {"ibias_ua": 10.0},
}


def stand_in(resistor_um=None):
    """a channel of ideal parts: in loaded by 1 Mohm, csa_out following in, shaper_out at -1000 times in
    through a 1 ns pole"""
    amplifier = Cell("amp", [Port("a"), Port("c"), Port("y"), Port("vss")],
                     [Device("RA", "res", {"p": "a", "m": "vss", "b": "vss"}, w=0.35, l=resistor_um or 1.0)])
    members = [Instance("xamp", amplifier, {"a": "in", "c": "csa_out", "y": "shaper_out", "vss": "avss"})]
    return Cell("channel", [Port(name) for name in PORTS], members)


# the stand-in's resistor is drawn whole
WHOLE = {("amp", "RA"): 1}


def stand_in_model(factor=1.0, body=None):
    """a plain resistor under the sky130 model's name, factor times the sized value, for the replicas"""
    ohm_per_um = load_kit("sky130").device("res")["ohm_per_um"]
    return [".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1",
            body or f"rbody r0 r1 {{{factor:.9g} * {ohm_per_um:g} * l}}", ".ends"]


def subcircuits(ohms, csa_level=0.9):
    """the stand-in's netlist: a noiseless resistor (a B source) where the cell has a poly resistor"""
    return "\n".join(stand_in_model() + [
        ".subckt amp a c y vss",
        f"bra a vss i = v(a, vss) / {ohms:.6g}",
        f"vlevel c follow {csa_level:.6g}",
        "efollow follow vss a vss 1",
        "ebuf buf vss a vss 1",
        "bfilter buf mid i = v(buf, mid) / 1k",
        "cfilter mid vss 1p",
        "ey y vss mid vss -1000",
        ".ends",
        ".subckt channel " + " ".join(PORTS),
        "xamp in csa_out shaper_out avss amp",
        "rbig vref avss 1meg",
        "rload avdd avss 1.8k",
        "ribias ibias avss 10k",
        "rreset rst rstb 1meg",
        ".ends",
    ])


def run(deck, extra, folder, names=("snr_4fc", "enc_fc", "noise_mv", "amplitude_mv")):
    text = deck.replace(".control", f'.param vdd = 1.8\n.include "{ROOT / "signoff" / "package.spice"}"\n'
                        + extra + "\n.control", 1)
    output = run_ngspice(text, folder, name="noise", spiceinit=["set ngbehavior=hsa"])
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", output, flags=re.M))
    return {name: float(found[name]) for name in names}


def test_figures_against_hand_calculation(tmp_path):
    # kT/C of the detector and Q/C, both times 1000; the 1 Mohm pole at 32 kHz leaves 2 %
    # of the noise power below the 1 kHz start, and the package wires add about 0.1 %
    kit = load_kit("sky130")
    resistor = 1.0e6
    length = (resistor - float(kit.device("res").get("head_ohm", 0.0))) / float(kit.device("res")["ohm_per_um"])
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=1.0, segments=WHOLE)
    figures = run(deck, subcircuits(resistor), tmp_path)
    capacitance = 5e-12
    noise = 1000 * math.sqrt(BOLTZMANN * 300.15 / capacitance) * math.sqrt(1 - 2 / math.pi * math.atan(1e3 * 2 * math.pi * resistor * capacitance))
    amplitude = 1000 * 4e-15 / capacitance
    assert figures["noise_mv"] == pytest.approx(noise * 1e3, rel=0.03)
    assert figures["amplitude_mv"] == pytest.approx(amplitude * 1e3, rel=0.03)
    assert figures["snr_4fc"] == pytest.approx(amplitude / noise, rel=0.04)
    assert figures["enc_fc"] == pytest.approx(4.0 * noise / amplitude, rel=0.04)


def test_deck_without_the_resistor_noise_reads_far_less(tmp_path):
    kit = load_kit("sky130")
    data = copy.deepcopy(kit.data)
    data["devices"]["res"]["model_noise"] = True
    noisy = type(kit)(name=kit.name, data=data, root=kit.root)
    length = 1.0e6 / float(kit.device("res")["ohm_per_um"])
    figures = run(benches.noise_deck(noisy, DESIGN, stand_in(length), vref=1.0, segments=WHOLE), subcircuits(1.0e6), tmp_path)
    assert figures["noise_mv"] < 3.0


def test_hit_carries_its_charge():
    peak = benches.hit_current(4.0, 0.2, 1.3)
    assert peak * 1.5e-9 / 2 == pytest.approx(4e-15, rel=1e-12)
    with pytest.raises(benches.BenchError, match="positive charge"):
        benches.hit_current(0.0, 0.2, 1.3)


def test_hit_is_drawn_from_the_input_off_the_grid():
    deck = benches.noise_deck(load_kit("sky130"), DESIGN, stand_in(), vref=1.0, segments=WHOLE)
    line = next(line for line in deck.splitlines() if line.startswith("ihit"))
    assert line.startswith("ihit in_board 0 ")
    times = [float(value[:-1]) for value in re.findall(r"(\d+\.\d+n)", line)]
    assert all(abs(t * 1000 - round(t * 1000)) > 1e-6 or t == 0 for t in times[:1])
    assert times == pytest.approx([5.0137, 5.2137, 6.5137])


def test_quiet_resistors_follow_the_kit():
    cell = stand_in(10.0)
    quiet = benches.quiet_resistors(load_kit("sky130"), cell, "xdut", {net: f"{net}_chip" for net in PORTS}, WHOLE)
    assert [(item.plus, item.minus, item.body, item.segments) for item in quiet] == [
        ("in_chip", "avss_chip", "avss_chip", 1)]
    assert benches.resistor_ohms(load_kit("sky130"), quiet[0].device) == pytest.approx(
        10.0 * load_kit("sky130").device("res")["ohm_per_um"])
    assert benches.quiet_resistors(load_kit("sg13g2"), cell, "xdut", {}) == []


def test_inner_nets_take_the_instance_path():
    amplifier = stand_in().devices[0].cell
    inner = Cell("channel", [Port("in"), Port("avss")],
                 [Instance("xamp", amplifier, {"a": "in", "c": "csa_out", "y": "shaper_out", "vss": "avss"}),
                  Device("RB", "res", {"p": "shaper_out", "m": "mid", "b": "avss"}, w=0.35, l=2.0)])
    quiet = benches.quiet_resistors(load_kit("sky130"), inner, "xdut", {"in": "in_chip", "avss": "avss_chip"},
                                    {("amp", "RA"): 2, ("channel", "RB"): 4})
    assert [(item.plus, item.minus, item.segments) for item in quiet] == [("in_chip", "avss_chip", 2),
                                                                          ("xdut.shaper_out", "xdut.mid", 4)]


def test_unknown_port_fails():
    cell = stand_in()
    cell.ports.append(Port("tick"))
    with pytest.raises(benches.BenchError, match="no stimulus for the channel port tick"):
        benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0, segments=WHOLE)


def test_channel_without_probe_fails():
    cell = Cell("channel", [Port(name) for name in PORTS],
                [Device("RA", "res", {"p": "in", "m": "avss", "b": "avss"}, w=0.35, l=1.0)])
    with pytest.raises(benches.BenchError, match="no net shaper_out"):
        benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0, segments=WHOLE)


def test_missing_bias_current_fails():
    with pytest.raises(benches.BenchError, match="no \\[bias\\] ibias_ua"):
        benches.noise_deck(load_kit("sky130"), {"detector": DESIGN["detector"]}, stand_in(), vref=1.0,
                           segments=WHOLE)


@pytest.mark.parametrize("name, expected", [("sky130", False), ("sg13g2", True)])
def test_resistor_noise_flag_against_ngspice(name, expected, tmp_path):
    # one resistor into 1 pF: kT/C if the model gives thermal noise
    kit = load_kit(name)
    res = kit.device("res")
    sizes = {"sky130": "l=20 m=1", "sg13g2": "w=0.5e-6 l=20e-6 b=0 m=1"}[name]
    deck = "\n".join([f"* resistor noise, {name}"] + kit.library_lines("tt") + [
        "v1 a 0 dc 0 ac 1", f"xr1 a b 0 {res['model']} {sizes}", "c1 b 0 1p",
        ".control", "noise v(b) v1 dec 20 1k 100g", "print noise2.onoise_total", ".endc", ".end", ""])
    text = run_ngspice(deck, tmp_path, name="resistor", spiceinit=kit.spice_init())
    value = float(re.search(r"onoise_total\s+=\s+(\S+)", text).group(1))
    full = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert (value > 0.9 * full) == expected
    assert bool(res["model_noise"]) == expected


def test_output_port_is_probed_at_the_pad():
    amplifier = stand_in().devices[0].cell
    cell = Cell("channel", [Port(name) for name in PORTS] + [Port("shaper_out", "output")],
                [Instance("xamp", amplifier, {"a": "in", "c": "csa_out", "y": "shaper_out", "vss": "avss"})])
    deck = benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0, segments=WHOLE)
    assert "noise v(shaper_out_chip) ihit" in deck
    assert "xbw_shaper_out" not in deck and "shaper_out_board" not in deck
    assert deck.splitlines()[[line.startswith("xdut ") for line in deck.splitlines()].index(True)].split()[-2] == "shaper_out_chip"


# the shaper output sits 1.000 V above avss and csa_out 1 mV below the level source, from the leakage

@pytest.mark.parametrize("vref, csa_level, passes", [
    (0.9011, 0.9, True), (0.8989, 0.9, False), (1.0989, 0.9, True), (1.1011, 0.9, False),
    (1.0, 0.0511, True), (1.0, 0.0489, False), (1.0, 1.7489, True), (1.0, 1.7511, False),
])
def test_operating_point_check_just_past_its_limits(tmp_path, vref, csa_level, passes):
    kit = load_kit("sky130")
    length = 1.0e6 / float(kit.device("res")["ohm_per_um"])
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=vref, segments=WHOLE)
    figures = run(deck, subcircuits(1.0e6, csa_level), tmp_path, names=("op_ok", "snr_4fc"))
    assert figures["op_ok"] == (1.0 if passes else 0.0)
    assert (figures["snr_4fc"] > 20) == passes


def test_supply_current_against_hand_calculation(tmp_path):
    # 1.8 V over the stand-in's 1.8 kOhm load, and the 10 uA into ibias
    kit = load_kit("sky130")
    length = 1.0e6 / float(kit.device("res")["ohm_per_um"])
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=1.0, segments=WHOLE)
    figures = run(deck, subcircuits(1.0e6), tmp_path, names=("idd_ma",))
    assert figures["idd_ma"] == pytest.approx(1.0 + 0.01, rel=1e-3)


# the replicas that read each poly resistor at the deck's own corner

# lib sections with the corner's res and cap parameters; their tt transistors leave the resistor
# model alone, which reads only the res parameters and the temperature
RES_SECTIONS = {"tt": "tt", "slow_hot": "hh", "fast_cold": "ll"}

# a plain op of a 20 um body at 0.1 V (issue 14, item 6)
PLAIN_KOHM = {"tt": 147.3, "slow_hot": 169.4, "fast_cold": 125.2}


def resistor_cell(length, name="R1"):
    device = Device(name, "res", {"p": "a", "m": "b", "b": "vss"}, w=0.35, l=length)
    return Cell("top", [Port("a"), Port("b"), Port("vss")], [device])


def replica_run(kit, header, quiet, circuit, folder, control=()):
    """the written replica and noise lines around a circuit; returns ngspice's output"""
    deck = "\n".join(["* replica reading", *header, *circuit, *benches.resistor_noise(kit, quiet),
                      ".control", "op", *benches.resistor_reads(kit, quiet), *control, ".endc", ".end", ""])
    return run_ngspice(deck, folder, name="replica", spiceinit=kit.spice_init())


def printed_value(text, name):
    found = re.findall(rf"^{re.escape(name)}\s+=\s+(\S+)", text, flags=re.M | re.I)
    assert len(found) == 1, text[-2000:]
    return float(found[0])


def corner_header(kit, corner):
    return [f'.lib "{kit.path(kit.spice("lib"))}" {RES_SECTIONS[corner]}', f".temp {kit.corner(corner)['temp']}"]


REPLICA_BIASES = [(1.0, 0.6), (0.9, 0.9), (0.6, 1.0)]


@pytest.fixture(scope="module")
def corner_readings(tmp_path_factory):
    """corner -> ngspice's output of one run that holds a 20 um body on each of REPLICA_BIASES, each with
    its own replica, and beside them the plain op of another at 0.1 V"""
    kit = load_kit("sky130")
    model = kit.device("res")["model"]
    outputs = {}

    def read(corner):
        if corner not in outputs:
            quiet = []
            circuit = ["vplain plain 0 dc 0.1", f"xplain plain 0 0 {model} L=20 m=1"]
            for index, (plus, minus) in enumerate(REPLICA_BIASES):
                nets = {"a": f"a{index}", "b": f"b{index}", "vss": "0"}
                quiet += benches.quiet_resistors(kit, resistor_cell(20.0, f"R{index}"), "xdut", nets)
                circuit += [f"va{index} a{index} 0 dc {plus}", f"vb{index} b{index} 0 dc {minus}",
                            f"xr{index} a{index} b{index} 0 {model} L=20 m=1"]
            control = ["let plain_ohm = -0.1 / i(vplain)", "print plain_ohm"]
            control += [f"print @rq_xdut_R{index}[resistance]" for index in range(len(REPLICA_BIASES))]
            outputs[corner] = replica_run(kit, corner_header(kit, corner), quiet, circuit,
                                          tmp_path_factory.mktemp(f"replica_{corner}"), control)
        return outputs[corner]

    return read


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("plus, minus", REPLICA_BIASES)
def test_replica_reads_the_corner_resistance(corner_readings, corner, plus, minus):
    text = corner_readings(corner)
    plain = printed_value(text, "plain_ohm")
    assert plain == pytest.approx(PLAIN_KOHM[corner] * 1e3, rel=1e-3)
    index = REPLICA_BIASES.index((plus, minus))
    assert printed_value(text, f"@rq_xdut_r{index}[resistance]") == pytest.approx(plain, rel=1e-3)


def test_segmented_replica_reads_the_drawn_resistor(tmp_path):
    # the layout draws 3.9 um as two segments of 1.95 um, each with its own heads, which the whole
    # body does not have
    kit = load_kit("sky130")
    model = kit.device("res")["model"]
    nets = {"a": "a", "b": "b", "vss": "0"}
    drawn = benches.quiet_resistors(kit, resistor_cell(3.9), "xdut", nets, {("top", "R1"): 2})
    whole = benches.quiet_resistors(kit, resistor_cell(3.9, "R2"), "xdut", nets)
    circuit = ["va a 0 dc 1.0", "vb b 0 dc 0.8", f"xr1 a mid 0 {model} L=1.95 m=1", f"xr2 mid b 0 {model} L=1.95 m=1",
               "vplain plain 0 dc 0.2", f"xp1 plain pmid 0 {model} L=1.95 m=1", f"xp2 pmid 0 0 {model} L=1.95 m=1",
               "vwhole whole 0 dc 0.2", f"xw1 whole 0 0 {model} L=3.9 m=1"]
    text = replica_run(kit, corner_header(kit, "fast_cold"), drawn + whole, circuit, tmp_path,
                       ["let plain_ohm = -0.2 / i(vplain)", "let whole_ohm = -0.2 / i(vwhole)",
                        "print plain_ohm", "print whole_ohm",
                        "print @rq_xdut_R1[resistance]", "print @rq_xdut_R2[resistance]"])
    plain, whole_ohm = printed_value(text, "plain_ohm"), printed_value(text, "whole_ohm")
    assert whole_ohm / plain - 1 > 5e-3
    assert printed_value(text, "@rq_xdut_r1[resistance]") == pytest.approx(plain, rel=1e-3)
    assert printed_value(text, "@rq_xdut_r2[resistance]") == pytest.approx(whole_ohm, rel=1e-3)


def test_parallel_resistors_share_a_replica():
    kit = load_kit("sky130")
    devices = [Device(f"R{index}", "res", {"p": "a", "m": "b", "b": "vss"}, w=0.35, l=3.9) for index in range(3)]
    devices.append(Device("R3", "res", {"p": "a", "m": "c", "b": "vss"}, w=0.35, l=3.9))
    cell = Cell("top", [Port("a"), Port("b"), Port("c"), Port("vss")], devices)
    quiet = benches.quiet_resistors(kit, cell, "xdut", {net: net for net in ("a", "b", "c", "vss")})
    reads = benches.resistor_reads(kit, quiet)
    assert [line for line in reads if line.startswith("alter")] == [
        "alter rq_xdut_R0 = ohm_xdut_R0", "alter rq_xdut_R1 = ohm_xdut_R0", "alter rq_xdut_R2 = ohm_xdut_R0",
        "alter rq_xdut_R3 = ohm_xdut_R3"]


# the sized 10 um value is 73.76 kOhm, and a reading must lie within a factor of 2 of it

@pytest.mark.parametrize("factor, passes", [(1.99, True), (2.01, False), (0.501, True), (0.499, False),
                                            (-1.0, False)])
def test_replica_reading_just_past_its_limits(tmp_path, factor, passes):
    kit = load_kit("sky130")
    quiet = benches.quiet_resistors(kit, resistor_cell(10.0), "xdut", {"a": "a", "b": "b", "vss": "0"})
    circuit = stand_in_model(factor) + ["va a 0 dc 0.5", "vb b 0 dc 0.2", f"xr1 a b 0 {kit.device('res')['model']} L=10"]
    control = ["print @rq_xdut_R1[resistance]"]
    sized = 10.0 * kit.device("res")["ohm_per_um"]
    if passes:
        text = replica_run(kit, [], quiet, circuit, tmp_path, control)
        assert printed_value(text, "@rq_xdut_r1[resistance]") == pytest.approx(factor * sized, rel=1e-6)
    else:
        with pytest.raises(SpiceError, match="the replica of xdut.R1 reads no resistance within 36880 to 147520 ohm"):
            replica_run(kit, [], quiet, circuit, tmp_path, control)


def test_replica_that_draws_no_current_stops_the_run(tmp_path):
    # a model that is open at DC leaves the reading a division by zero
    kit = load_kit("sky130")
    quiet = benches.quiet_resistors(kit, resistor_cell(10.0), "xdut", {"a": "a", "b": "b", "vss": "0"})
    circuit = stand_in_model(body="cbody r0 r1 1p") + ["va a 0 dc 0.5", "vb b 0 dc 0.2", "rr1 a b 10k"]
    with pytest.raises(SpiceError, match="the replica of xdut.R1 reads no resistance within"):
        replica_run(kit, [], quiet, circuit, tmp_path, ["echo noise would run here"])


def test_unknown_resistor_model_fails(tmp_path):
    kit = load_kit("sky130")
    data = copy.deepcopy(kit.data)
    data["devices"]["res"]["model"] = "nokit_res"
    garbled = type(kit)(name=kit.name, data=data, root=kit.root)
    quiet = benches.quiet_resistors(garbled, resistor_cell(10.0), "xdut", {"a": "a", "b": "b", "vss": "0"})
    with pytest.raises(SpiceError, match="nokit_res"):
        replica_run(garbled, corner_header(kit, "tt"), quiet, ["va a 0 dc 0.5", "rr1 a 0 10k"], tmp_path)


@pytest.mark.parametrize("segments, message", [
    ({}, "the sizes give no segments of amp.RA"),
    ({("amp", "RA"): 0}, "amp.RA has 0 segments"),
    ({("amp", "RA"): 1.5}, "amp.RA has 1.5 segments"),
    ({("amp", "RA"): "2"}, "amp.RA has '2' segments"),
])
def test_missing_or_garbled_segments_fail(segments, message):
    with pytest.raises(benches.BenchError, match=re.escape(message)):
        benches.noise_deck(load_kit("sky130"), DESIGN, stand_in(), vref=1.0, segments=segments)


def test_drawn_segments_from_the_sizes():
    sizes = {"kit": "sky130", "csa": {"devices": {"RF": {"kind": "res", "l": 5.1, "segments": 2},
                                                  "M1": {"kind": "nmos", "w": 4.0, "l": 0.5}}},
             "bias": {"devices": {"RBN": {"kind": "res", "l": 67.8, "segments": 4}}}}
    assert benches.drawn_segments(sizes) == {("csa", "RF"): 2, ("bias", "RBN"): 4}
    del sizes["bias"]["devices"]["RBN"]["segments"]
    with pytest.raises(benches.BenchError, match="the sizes give no segments of bias.RBN"):
        benches.drawn_segments(sizes)
