import copy
import re
from fractions import Fraction
from pathlib import Path

import pytest

from kutsizer import sizing, views
from kutsizer.blocks import REGISTRY, bias
from kutsizer.blocks.csa import csa_cell
from kutsizer.kit import KitError, load_kit
from kutsizer.spice import run_ngspice

from conftest import case_sizes, project_copy

CASES = Path(__file__).parent / "cases"


def case(kit_name):
    return case_sizes(kit_name)


# the record and its cell

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_bias_record_matches_its_cell(kit_name):
    sizes = case(kit_name)
    cell = bias.BLOCK.cell(sizes)
    names = [device.name for device in cell.devices]
    needs = [{"net": net, "kind": "pmos", "reuse": False} for net, _ in sizes["bias"]["ports"][7:]]
    members, ports = bias.topology("drop" if "RCP" in names else "tie", "MREFC" in names, needs)
    assert [(port.name, port.direction) for port in cell.ports] == [tuple(port) for port in ports]
    assert [port for port in ports[:len(bias.BLOCK.ports)]] == list(bias.BLOCK.ports)
    assert names == [name for name, _, _ in members]
    assert {device.name: device.pins for device in cell.devices} == {name: pins for name, _, pins in members}
    recorded = {name for name, _, _, _ in bias.BLOCK.devices}
    assert set(names) - recorded == {name for name in names if re.fullmatch(r"M(NN|NC|DP|PN|DN)\d+", name)}
    grouped = [name for group in bias.bias_groups(cell) for name in group["devices"]]
    assert sorted(grouped) == sorted(names)


def test_unknown_vcp_mode_fails():
    with pytest.raises(KitError, match="vcp mode 'bogus' is unknown"):
        bias.topology("bogus", False, [])


# unit ratios

def test_unit_ratio_from_the_csa_figures():
    unit, ratio = bias.unit_ratio({"unit_current_ua": 15.0, "ibias_ratio": [3, 2]}, {}, 10e-6)
    assert unit == pytest.approx(15e-6) and ratio == Fraction(3, 2)
    with pytest.raises(ValueError, match="14.9 uA is not 3/2 of ibias"):
        bias.unit_ratio({"unit_current_ua": 14.9, "ibias_ratio": [3, 2]}, {}, 10e-6)
    with pytest.raises(ValueError, match="ratio 5/5 needs whole numbers with q from 1 to 4"):
        bias.unit_ratio({"unit_current_ua": 10.0, "ibias_ratio": [5, 5]}, {}, 10e-6)


def test_unit_ratio_until_the_csa_gives_one():
    unit, ratio = bias.unit_ratio({"cascode_current_ua": 43.61}, {"MSC": {"nf": 3}}, 10e-6)
    assert unit == pytest.approx(14.537e-6, rel=1e-4) and ratio == Fraction(3, 2)
    assert bias.unit_ratio({"cascode_current_ua": 49.7}, {"MSC": {"nf": 7}}, 10e-6)[1] == Fraction(3, 4)
    with pytest.raises(KitError, match="give no cascode_current_ua"):
        bias.unit_ratio({}, {"MSC": {"nf": 3}}, 10e-6)


def test_sized_mirror_ratios_are_exact(sized_kit, sized):
    entry = sized["bias"]
    devices, figures = entry["devices"], entry["figures"]
    p, q = figures["ibias_ratio"]
    assert 1 <= q <= 4
    assert devices["MREF"]["nf"] == q
    units = devices["MBP"]["nf"]
    assert Fraction(devices["MNP"]["nf"], devices["MREF"]["nf"]) == Fraction(p, q) * units
    if "MNQ" in devices:
        assert Fraction(devices["MNQ"]["nf"], devices["MREF"]["nf"]) == Fraction(p, q) * devices["MBQ"]["nf"]
    assert figures["mirror_unit_ua"] == pytest.approx(figures["ibias_ua"] * p / q, rel=1e-12)
    for name in ("MBP", "MPC"):
        assert (devices[name]["l"], devices[name]["w"]) == (sized["csa"]["devices"]["MSB"]["l"],
                                                            sized["csa"]["devices"]["MSB"]["w"])


def test_whole_units_just_past_the_tolerance():
    assert bias.whole_units(5e-6, 15e-6, "vbs") == (3, 1)
    assert bias.whole_units(7.5e-6 * 1.0195, 7.5e-6, "vbs") == (1, 1)
    with pytest.raises(ValueError, match="nearest 1 units on 1 fingers, 2.1 % off"):
        bias.whole_units(7.5e-6 * 1.021, 7.5e-6, "vbs")


# needs of other blocks

REFERENCE = {"l": 1.0, "unit": 2.5e-6}
WIDTHS = {"nmos": 4.0, "pmos": 4.0}


def test_need_equal_to_the_reference_reuses_vbn():
    (need,) = bias.check_needs([{"net": "vbn", "kind": "nmos", "l": 1.0, "w": 4.0, "unit_current": 2.5e-6}],
                               REFERENCE, WIDTHS)
    assert need["reuse"]


@pytest.mark.parametrize("need, message", [
    ({"net": "vbn", "kind": "nmos", "l": 0.5, "w": 4.0, "unit_current": 2.5e-6}, "must equal the reference diode"),
    ({"net": "vbs", "kind": "pmos", "w": 4.0, "unit_current": 2.5e-6}, "lacks net, kind, l, w or unit_current"),
    ({"net": "vbs", "kind": "pmos", "l": "long", "w": 4.0, "unit_current": 2.5e-6}, "lacks net, kind"),
    ({"net": "vbs", "kind": "diode", "l": 1.0, "w": 4.0, "unit_current": 2.5e-6}, "not an nmos or a pmos"),
    ({"net": "vbs", "kind": "pmos", "l": 1.0, "w": 2.0, "unit_current": 2.5e-6}, "the tables hold 4 um"),
    ({"net": "vcn", "kind": "pmos", "l": 1.0, "w": 4.0, "unit_current": 2.5e-6}, "already drives"),
    ({"net": "vbs", "kind": "pmos", "l": 1.0, "w": 4.0, "unit_current": 0.0}, "asks for 0.0 A a finger"),
])
def test_bad_need_fails(need, message):
    with pytest.raises(KitError, match=message):
        bias.check_needs([need], REFERENCE, WIDTHS)


def test_needs_of_other_blocks(sized_kit, sized):
    design = sizing.read_design(sized_kit)
    figures = sized["bias"]["figures"]
    unit = figures["mirror_unit_ua"] * 1e-6
    reference = figures["ibias_ua"] * 1e-6 / figures["ibias_ratio"][1]
    mirror_length = float(design["bias"]["mirror_length"])
    needs = [
        {"net": "vbn", "kind": "nmos", "l": mirror_length, "w": 4.0, "unit_current": reference},
        {"net": "vbs", "kind": "pmos", "l": 1.0, "w": 4.0, "unit_current": 2 * reference},
        {"net": "vbt", "kind": "nmos", "l": 1.0, "w": 4.0, "unit_current": unit / 2},
    ]
    entry = bias.size(sized_kit, design, {**sized, "shaper": {"bias_needs": needs}})
    ports = [name for name, _ in entry["ports"]]
    assert ports == [name for name, _ in bias.BIAS_PORTS] + ["vbs", "vbt"]
    devices = entry["devices"]
    assert (devices["MNN2"]["nf"], devices["MDP2"]["nf"]) == (2, 1)
    assert (devices["MPN3"]["nf"], devices["MDN3"]["nf"]) == (1, 2)
    assert not any(name.endswith("1") for name in devices if name[:3] in ("MNN", "MNC", "MDP", "MPN", "MDN"))
    for room in entry["corners"]:
        assert room["currents"]["vbs"] == pytest.approx(2 * reference, rel=0.1)
        assert room["currents"]["vbt"] == pytest.approx(unit, rel=0.1)
        assert room["margin"]["MNN2"] > 0 and room["margin"]["MPN3"] > 0


# margins

def test_margin_just_past_zero_names_device_and_corner():
    hot = {"corner": "slow_hot", "margin": {"MIN": 0.08, "MPC": -0.001}}
    cold = {"corner": "fast_cold", "margin": {"MNPC": 0.002, "MCN": 0.05}}
    for rooms in ([hot, cold], [cold, hot]):
        with pytest.raises(ValueError, match="MPC is out of saturation at slow_hot"):
            sizing.check_headroom(rooms)
    hot["margin"]["MPC"] = 0.001
    for rooms in ([hot, cold], [cold, hot]):
        assert sizing.check_headroom(rooms) == ("slow_hot", "MPC", 0.001)


def test_table_edge_names_the_device(sized_kit):
    from kutsizer.tables import load_table
    table = load_table(sized_kit, "nmos", "tt")
    with pytest.raises(ValueError, match="MCB has a source-bulk voltage of 0.900 V, outside the table"):
        bias.gate_voltage(table, 1e-6, 1.0, vsb=0.9, what="MCB")
    with pytest.raises(ValueError, match="MNP has a drain-source voltage of 0.010 V, outside the table"):
        bias.drain_current(table, 0.5, 1.0, 0.01, what="MNP")


def test_margins_hold_at_every_corner(sized):
    entry = sized["bias"]
    assert {room["corner"] for room in entry["corners"]} == {"tt", "slow_hot", "fast_cold"}
    for room in entry["corners"]:
        assert min(room["margin"].values()) > 0
        assert set(bias.CSA_DEVICES) <= set(room["margin"])
    assert entry["figures"]["least_margin_v"] == min(v for room in entry["corners"] for v in room["margin"].values())


# missing and garbled inputs

def test_missing_bias_sizes_fail():
    with pytest.raises(KitError, match="the sizes hold no bias devices"):
        bias.bias_cell({"kit": "sky130", "csa": {}})
    sizes = case("sky130")
    del sizes["bias"]["devices"]["MBP"]["pins"]
    with pytest.raises(KitError, match="no terminals for the bias device MBP"):
        bias.bias_cell(sizes)


def test_missing_csa_sizes_fail(sized_kit, sized):
    design = sizing.read_design(sized_kit)
    with pytest.raises(KitError, match="needs the csa sizes"):
        bias.size(sized_kit, design, {"kit": sized_kit.name})
    broken = copy.deepcopy(sized)
    del broken["csa"]["devices"]["MCP"]
    with pytest.raises(KitError, match="the csa sizes give no MCP"):
        bias.size(sized_kit, design, broken)
    broken = copy.deepcopy(sized)
    broken["csa"]["corners"] = [room for room in broken["csa"]["corners"] if room["corner"] != "tt"]
    with pytest.raises(KitError, match="hold no tt corner"):
        bias.size(sized_kit, design, broken)


@pytest.mark.parametrize("change, message", [
    (lambda design: design.pop("bias"), "no \\[bias\\] section"),
    (lambda design: design["bias"].update(vcp="bogus"), "vcp is 'bogus'"),
    (lambda design: design["bias"].pop("filter_pf"), "design \\[bias\\] gives no filter_pf"),
])
def test_bad_bias_design_fails(sized_kit, sized, change, message):
    design = sizing.read_design(sized_kit)
    change(design)
    with pytest.raises(KitError, match=message):
        bias.size(sized_kit, design, sized)


# helpers

def test_resistor_just_past_its_least_length():
    kit = load_kit("sky130")
    res = kit.device("res")
    least = 2 * float(res["min_segment"])
    assert bias.resistor_length(kit, bias.resistor_ohm(kit, least), "RCN") == (pytest.approx(least), 2)
    with pytest.raises(ValueError, match="RCN of 14.38 kOhm is shorter than 2 segments of 1.0 um"):
        bias.resistor_length(kit, bias.resistor_ohm(kit, least - float(res["size_step"])), "RCN")


def test_solve_without_a_root_fails():
    assert bias.solve(lambda x: x - 0.3, 0.0, 1.0, "x") == pytest.approx(0.3)
    with pytest.raises(ValueError, match="x has no solution between 0 and 0.2"):
        bias.solve(lambda x: x - 0.3, 0.0, 0.2, "x")


def test_settle_gives_up_by_count():
    assert bias.settle(lambda nodes: (0.5 * nodes[0] + 0.1,), (0.0,), "x")[0] == pytest.approx(0.2, abs=1e-4)
    with pytest.raises(ValueError, match="the loop did not settle in 60 steps"):
        bias.settle(lambda nodes: (1.0 - nodes[0],), (0.0,), "the loop")


def test_report_has_every_corner(sized_kit, sized):
    text = bias.report(sized_kit, sized["bias"])
    for corner in ("tt", "slow_hot", "fast_cold"):
        assert sum(line.startswith(f"| {corner} |") for line in text.splitlines()) == 3
    assert "| MBP | pmos |" in text


# against ngspice

def operating_point(kit, sizes, folder, corner="tt"):
    """the bias netlist driving the csa netlist, with 10 uA into ibias"""
    cell = bias.bias_cell(sizes)
    netlists = views.write_views(kit, [csa_cell(sizes)], cell)
    vdd = kit.corner(corner)["vdd"]
    nets = {"avdd": "vddb", "avss": "0"}
    pins = " ".join(nets.get(port, port) for port in cell.port_names())
    probes = {"out": "v(out)", "n1": "v(xcsa.n1)", "n2": "v(xcsa.n2)", "csa": "i(vddc)", "bias": "i(vddb)",
              "vbp": "v(vbp)", "vcp": "v(vcp)", "vcn": "v(vcn)", "vbn": "v(vbn)"}
    deck = "\n".join(["* bias block driving the csa", f".temp {kit.corner(corner)['temp']}"]
                     + kit.library_lines(corner) + [
        f".include {netlists['csa']}", f".include {netlists['bias']}",
        f"xbias {pins} bias", "xcsa in out vbp vcp vcn 0 vddc vddc 0 csa",
        f"vddc vddc 0 {vdd}", f"vddb vddb 0 {vdd}", "iib 0 ibias 10u",
        ".control", "op", "print " + " ".join(probes.values()), ".endc", ".end", ""])
    text = run_ngspice(deck, folder, name="op", spiceinit=kit.spice_init())
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        for name, expression in probes.items():
            if len(parts) == 2 and parts[0].strip() == expression:
                values[name] = float(parts[1])
    missing = set(probes) - set(values)
    if missing:
        raise AssertionError(f"ngspice printed no {sorted(missing)}")
    return values


def test_bias_against_ngspice_at_tt(sized_kit, sized, tmp_path):
    from conftest import FIGURES
    simulated = operating_point(sized_kit, sized, tmp_path)
    (room,) = [room for room in sized["bias"]["corners"] if room["corner"] == "tt"]
    assert -simulated["csa"] * 1e3 == pytest.approx(room["csa"]["current_ma"], rel=0.05)
    assert -simulated["bias"] * 1e6 == pytest.approx(room["supply_ua"], rel=0.05)
    predicted = {"out": room["csa"]["v_in"], "n1": room["csa"]["n1"], "n2": room["csa"]["n2"], **room["gates"]}
    for name in ("out", "n1", "n2", "vbp", "vcp", "vcn", "vbn"):
        assert simulated[name] == pytest.approx(predicted[name], abs=0.03), name
    FIGURES.append(f"bias {sized_kit.name} tt: csa {-simulated['csa'] * 1e3:.4f} mA against "
                   f"{room['csa']['current_ma']:.4f} predicted, worst node "
                   f"{max(abs(simulated[n] - predicted[n]) for n in ('out', 'n1', 'n2', 'vbp', 'vcp', 'vcn', 'vbn')) * 1e3:.1f} mV")
