import copy
import math
import re

import pytest

from kutsizer import benches
from kutsizer.circuit import Cell, Device, Instance, Port
from kutsizer.kit import load_kit
from kutsizer.spice import run_ngspice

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


def subcircuits(ohms, csa_level=0.9):
    """the stand-in's netlist: a noiseless resistor (a B source) where the cell has a poly resistor"""
    return "\n".join([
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
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=1.0)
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
    figures = run(benches.noise_deck(noisy, DESIGN, stand_in(length), vref=1.0), subcircuits(1.0e6), tmp_path)
    assert figures["noise_mv"] < 3.0


def test_hit_carries_its_charge():
    peak = benches.hit_current(4.0, 0.2, 1.3)
    assert peak * 1.5e-9 / 2 == pytest.approx(4e-15, rel=1e-12)
    with pytest.raises(benches.BenchError, match="positive charge"):
        benches.hit_current(0.0, 0.2, 1.3)


def test_hit_is_drawn_from_the_input_off_the_grid():
    deck = benches.noise_deck(load_kit("sky130"), DESIGN, stand_in(), vref=1.0)
    line = next(line for line in deck.splitlines() if line.startswith("ihit"))
    assert line.startswith("ihit in_board 0 ")
    times = [float(value[:-1]) for value in re.findall(r"(\d+\.\d+n)", line)]
    assert all(abs(t * 1000 - round(t * 1000)) > 1e-6 or t == 0 for t in times[:1])
    assert times == pytest.approx([5.0137, 5.2137, 6.5137])


def test_quiet_resistors_follow_the_kit():
    cell = stand_in(10.0)
    quiet = benches.quiet_resistors(load_kit("sky130"), cell, "xdut", {net: f"{net}_chip" for net in PORTS})
    assert [(plus, minus) for _, plus, minus, _ in quiet] == [("in_chip", "avss_chip")]
    assert quiet[0][3] == pytest.approx(10.0 * load_kit("sky130").device("res")["ohm_per_um"])
    assert benches.quiet_resistors(load_kit("sg13g2"), cell, "xdut", {}) == []


def test_inner_nets_take_the_instance_path():
    amplifier = stand_in().devices[0].cell
    inner = Cell("channel", [Port("in"), Port("avss")],
                 [Instance("xamp", amplifier, {"a": "in", "c": "csa_out", "y": "shaper_out", "vss": "avss"}),
                  Device("RB", "res", {"p": "shaper_out", "m": "mid", "b": "avss"}, w=0.35, l=2.0)])
    quiet = benches.quiet_resistors(load_kit("sky130"), inner, "xdut", {"in": "in_chip", "avss": "avss_chip"})
    assert [(plus, minus) for _, plus, minus, _ in quiet] == [("in_chip", "avss_chip"),
                                                              ("xdut.shaper_out", "xdut.mid")]


def test_unknown_port_fails():
    cell = stand_in()
    cell.ports.append(Port("tick"))
    with pytest.raises(benches.BenchError, match="no stimulus for the channel port tick"):
        benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0)


def test_channel_without_probe_fails():
    cell = Cell("channel", [Port(name) for name in PORTS],
                [Device("RA", "res", {"p": "in", "m": "avss", "b": "avss"}, w=0.35, l=1.0)])
    with pytest.raises(benches.BenchError, match="no net shaper_out"):
        benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0)


def test_missing_bias_current_fails():
    with pytest.raises(benches.BenchError, match="no \\[bias\\] ibias_ua"):
        benches.noise_deck(load_kit("sky130"), {"detector": DESIGN["detector"]}, stand_in(), vref=1.0)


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
    deck = benches.noise_deck(load_kit("sky130"), DESIGN, cell, vref=1.0)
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
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=vref)
    figures = run(deck, subcircuits(1.0e6, csa_level), tmp_path, names=("op_ok", "snr_4fc"))
    assert figures["op_ok"] == (1.0 if passes else 0.0)
    assert (figures["snr_4fc"] > 20) == passes


def test_supply_current_against_hand_calculation(tmp_path):
    # 1.8 V over the stand-in's 1.8 kOhm load, and the 10 uA into ibias
    kit = load_kit("sky130")
    length = 1.0e6 / float(kit.device("res")["ohm_per_um"])
    deck = benches.noise_deck(kit, DESIGN, stand_in(length), vref=1.0)
    figures = run(deck, subcircuits(1.0e6), tmp_path, names=("idd_ma",))
    assert figures["idd_ma"] == pytest.approx(1.0 + 0.01, rel=1e-3)
