import math
import re

import pytest

from kutsizer import sizing, views
from kutsizer.blocks import REGISTRY, csa
from kutsizer.circuit import Device
from kutsizer.kit import KitError
from kutsizer.spice import run_ngspice

from conftest import project_copy


ANALYSES = {"op": "op", "ac": "ac lin 1 1e6 1e6"}


def spice_values(kit, folder, lines, probes, corner="tt"):
    """name -> value of each probe, given as (analysis, expression), from one ngspice run"""
    temp = f".temp {kit.corner(corner)['temp']}"
    control = []
    for analysis, command in ANALYSES.items():
        printed = [expression for kind, expression in probes.values() if kind == analysis]
        if printed:
            control += [command] + [f"print {expression}" for expression in printed]
    deck = "\n".join([f"* {', '.join(probes)}", temp] + kit.library_lines(corner) + lines + [
        ".control", *control, ".endc", ".end", ""])
    text = run_ngspice(deck, folder, name="check", spiceinit=kit.spice_init())
    values = {}
    for name, (_, expression) in probes.items():
        found = re.findall(rf"^\s*{re.escape(expression)}\s*=\s*(.+)$", text, flags=re.M)
        if len(found) != 1:
            raise AssertionError(f"ngspice printed {len(found)} values of {expression}, not one")
        values[name] = complex(*(float(part) for part in found[0].split(",")))
    return values


def element(kit, name, nets, size):
    """an instance line of one sized device, written as the schematic netlist writes it"""
    pins = {"nmos": "dgsb", "pmos": "dgsb", "res": "pmb", "mim": ("top", "bottom")}[size["kind"]]
    device = Device(name, size["kind"], dict(zip(pins, nets)), w=float(size["w"]), l=float(size["l"]),
                    nf=int(size.get("nf", 1)))
    parameters = " ".join(f"{key}={value:.9g}" for key, value in views.sizes(kit, device, "netlist").items())
    return f"x{name} {' '.join(nets)} {kit.device(size['kind'])['model']} {parameters}"


def chosen_design(kit, sized):
    """the design file with the csa values that the noise search chose"""
    choice = dict(sized["csa"]["noise"]["choice"])
    choice.pop("cf_scale")
    return csa.with_csa(sizing.read_design(kit), **choice)


def test_sources_follow_the_input_fingers(sized_kit, sized):
    design = chosen_design(sized_kit, sized)
    first = csa.size_csa(sized_kit, design)
    design["csa"]["input_current_ma"] /= 2
    half = csa.size_csa(sized_kit, design)
    ratio = half["fingers_in"] / first["fingers_in"]
    assert ratio == pytest.approx(0.5, abs=0.05)
    assert half["units_sb"] / first["units_sb"] == pytest.approx(ratio, rel=0.1)
    units = sized["csa"]["devices"]
    assert units["MSB"]["nf"] == first["units_sb"] and units["MIN"]["nf"] == first["fingers_in"]


@pytest.fixture(scope="module")
def device_checks(sized_kit, sized, tmp_path_factory):
    """the input pair's gm, CF, RF and the reset switch of the sized csa, side by side in one tt run"""
    devices = sized["csa"]["devices"]
    figures = sized["csa"]["figures"]
    vdd = sized_kit.corner("tt")["vdd"]
    level = figures["out_dc"]
    lines = [
        element(sized_kit, "min", ["gm_d", "gm_g", "0", "0"], devices["MIN"]),
        f"vgm gm_g 0 dc {figures['out_dc']} ac 1", f"vdgm gm_d 0 dc {figures['n1']}",
        element(sized_kit, "cf", ["cf_a", "0"], devices["CF"]), "vcf cf_a 0 dc 0 ac 1",
        element(sized_kit, "rf", ["rf_a", "0", "0"], devices["RF"]), "vrf rf_a 0 dc 0.1",
        element(sized_kit, "mrs", ["rs_d", "rs_g", "rs_s", "0"], devices["MRS"]),
        f"vgrs rs_g 0 {vdd}", f"vsrs rs_s 0 {level}", f"vdrs rs_d 0 {level + 0.1}",
    ]
    probes = {"input_gm": ("ac", "vdgm#branch"), "feedback_capacitor": ("ac", "vcf#branch"),
              "feedback_resistor": ("op", "vrf#branch"), "reset": ("op", "vdrs#branch")}
    return spice_values(sized_kit, tmp_path_factory.mktemp(f"devices_{sized_kit.name}"), lines, probes)


def test_input_gm_against_ngspice(sized, device_checks):
    # gm from the drain current that a 1 V gate signal drives, as the models' own gm can be off
    current = device_checks["input_gm"]
    assert abs(current.real) * 1e3 == pytest.approx(sized["csa"]["figures"]["gm_in_ms"], rel=0.05)


def test_feedback_capacitor_against_ngspice(sized, device_checks):
    farad = abs(device_checks["feedback_capacitor"].imag) / (2 * math.pi * 1e6)
    assert farad * 1e15 == pytest.approx(sized["csa"]["figures"]["cf_ff"], rel=0.02)


def test_feedback_resistor_against_ngspice(sized, device_checks):
    ohm = 0.1 / abs(device_checks["feedback_resistor"].real)
    assert ohm / 1e3 == pytest.approx(sized["csa"]["figures"]["rf_kohm"], rel=0.03)


def test_reset_resistance_against_ngspice(sized, device_checks):
    ohm = 0.1 / abs(device_checks["reset"].real)
    assert ohm == pytest.approx(sized["csa"]["figures"]["reset_ron_ohm"], rel=0.1)


def test_worst_swing_in_both_orders():
    low = {"corner": "slow_hot", "swing": 0.30}
    high = {"corner": "fast_cold", "swing": 0.80}
    assert sizing.worst_swing([low, high])["corner"] == "slow_hot"
    assert sizing.worst_swing([high, low])["corner"] == "slow_hot"


def test_worst_swing_of_nothing_fails():
    with pytest.raises(ValueError, match="no corner to judge the swing at"):
        sizing.worst_swing([])


def test_least_margin_in_both_orders():
    tight = {"corner": "slow_hot", "margin": {"MIN": 0.09, "MCP": 0.03}}
    loose = {"corner": "fast_cold", "margin": {"MIN": 0.2, "MCP": 0.04}}
    assert sizing.least_margin([tight, loose]) == ("slow_hot", "MCP", 0.03)
    assert sizing.least_margin([loose, tight]) == ("slow_hot", "MCP", 0.03)
    swapped = {"corner": "slow_hot", "margin": {"MCP": 0.03, "MIN": 0.09}}
    assert sizing.least_margin([swapped])[1] == "MCP"


def test_headroom_just_past_zero_fails():
    assert sizing.check_headroom([{"corner": "tt", "margin": {"MCN": 0.001}}])[1] == "MCN"
    with pytest.raises(ValueError, match="MCN is out of saturation at slow_hot"):
        sizing.check_headroom([{"corner": "tt", "margin": {"MCN": 0.05}},
                               {"corner": "slow_hot", "margin": {"MCN": -0.001}}])
    with pytest.raises(ValueError, match="MSC is out of saturation"):
        sizing.check_headroom([{"corner": "tt", "margin": {"MSC": 0.0}}])


def test_headroom_of_nothing_fails():
    with pytest.raises(ValueError, match="no headroom to judge"):
        sizing.least_margin([])


def test_cascode_without_voltage_fails(sized_kit, sized):
    design = sizing.read_design(sized_kit)
    first = csa.size_csa(sized_kit, design)
    first["n1"] = first["v_in"] + 0.05
    with pytest.raises(ValueError, match="MCN has no drain-source voltage"):
        csa.headroom(sized_kit, design, first, "tt")


def test_cascode_room_just_past_limit():
    assert csa.cascode_room(0.801, 0.8, "tt") == pytest.approx(0.001)
    with pytest.raises(ValueError, match="no headroom"):
        csa.cascode_room(0.799, 0.8, "tt")


def test_no_swing_fails(sized_kit, sized):
    design = sizing.read_design(sized_kit)
    first = csa.size_csa(sized_kit, design)
    with pytest.raises(ValueError, match="no swing"):
        csa.size_feedback(sized_kit, design, first, -0.001)


def test_current_density_outside_table_fails(sized_kit):
    from kutsizer.tables import load_table
    table = load_table(sized_kit, "nmos", "tt")
    with pytest.raises(ValueError, match="outside the table"):
        sizing.at_current(table, 1.0, 0.15, 0.4)


def test_current_density_just_past_the_table_fails(sized_kit):
    from kutsizer.tables import load_table
    table = load_table(sized_kit, "nmos", "tt")
    densities = [table.lookup(gm_id=gm_id, l=0.5, vds=0.4)["id_w"] for gm_id in table.gm_id_span(l=0.5, vds=0.4)]
    low, high = min(densities), max(densities)
    for inside in (low * 1.001, high * 0.999):
        assert sizing.at_current(table, inside, 0.5, 0.4)["id_w"] == pytest.approx(inside, rel=0.01)
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(ValueError, match="outside the table at l=0.5"):
            sizing.at_current(table, outside, 0.5, 0.4)


def test_missing_design_fails(tmp_path):
    kit = project_copy(tmp_path)
    (tmp_path / "design" / "channel.toml").unlink()
    with pytest.raises(KitError, match="missing"):
        sizing.read_design(kit)


def test_garbled_design_fails(tmp_path):
    kit = project_copy(tmp_path)
    (tmp_path / "design" / "channel.toml").write_text("[csa\ninput_current_ma = \n")
    with pytest.raises(KitError, match="not valid TOML"):
        sizing.read_design(kit)


def test_missing_tables_fail(tmp_path):
    kit = project_copy(tmp_path)
    with pytest.raises(ValueError, match="no table .*nmos_tt.npz: run 'kutsizer tables --kit sky130' first"):
        sizing.run(kit, REGISTRY)


def csa_operating_point(kit, sizes, folder, corner, bias):
    netlist = views.write_views(kit, [], csa.csa_cell(sizes))["csa"]
    vdd = kit.corner(corner)["vdd"]
    lines = [f".include {netlist}", "xcsa in out vbp vcp vcn 0 vdd vdd 0 csa", f"vdd vdd 0 {vdd}",
             f"vbp vbp 0 {bias['vbp']}", f"vcp vcp 0 {bias['vcp']}", f"vcn vcn 0 {bias['vcn']}"]
    probes = {"out": ("op", "v(out)"), "n1": ("op", "v(xcsa.n1)"), "n2": ("op", "v(xcsa.n2)"), "idd": ("op", "i(vdd)")}
    return {name: value.real for name, value in spice_values(kit, folder, lines, probes, corner=corner).items()}


def test_csa_operating_point_against_ngspice(sized_kit, sized, tmp_path):
    figures = sized["csa"]["figures"]
    simulated = csa_operating_point(sized_kit, sized, tmp_path, "tt", figures)
    assert simulated["out"] == pytest.approx(figures["out_dc"], abs=0.01)
    assert -simulated["idd"] * 1e3 == pytest.approx(figures["input_current_ma"], rel=0.03)
    assert simulated["n1"] == pytest.approx(figures["n1"], abs=0.02)
    assert simulated["n2"] == pytest.approx(figures["n2"], abs=0.03)


def test_slow_hot_headroom_against_ngspice(sized_kit, sized, tmp_path):
    # the node voltages behind every margin, with the bias that the headroom step says holds the currents
    (room,) = [room for room in sized["csa"]["corners"] if room["corner"] == "slow_hot"]
    simulated = csa_operating_point(sized_kit, sized, tmp_path, "slow_hot", room["bias"])
    assert -simulated["idd"] * 1e3 == pytest.approx(sized["csa"]["figures"]["input_current_ma"], rel=0.03)
    assert simulated["out"] == pytest.approx(room["v_in"], abs=0.015)
    assert simulated["n1"] == pytest.approx(room["n1"], abs=0.02)
    assert simulated["n2"] == pytest.approx(room["n2"], abs=0.03)
    voltages = {"MIN": simulated["n1"], "MCN": simulated["out"] - simulated["n1"],
                "MCP": simulated["n2"] - simulated["out"], "MSC": room["vdd"] - simulated["n2"],
                "MSB": room["vdd"] - simulated["n1"]}
    for name, value in voltages.items():
        assert value == pytest.approx(room["vds"][name], abs=0.035), name


def test_mim_side_with_perimeter_against_hand_calculation():
    # 1.5 fF/um2 and 0.04 fF/um: 500 fF gives s = (-0.16 + sqrt(0.16^2 + 4 * 1.5 * 500)) / 3 = 18.204 um
    mim = {"density_ff_um2": 1.5, "perimeter_ff_um": 0.04, "min_side": 1.14, "size_step": 0.05}
    assert sizing.mim_side(mim, 500e-15) == pytest.approx(18.2)
    assert sizing.mim_farad(mim, 18.2) * 1e15 == pytest.approx(1.5 * 18.2 ** 2 + 0.16 * 18.2)
    assert sizing.mim_side(mim, 1e-15) == 1.14


def test_mim_side_with_grown_edges_against_hand_calculation():
    # sky130 form: 2 fF/um2 over (s + 0.15)^2, so 500 fF gives s = sqrt(250) - 0.15 = 15.66 um
    mim = {"density_ff_um2": 2.0, "grow_um": 0.15, "min_side": 2.0, "size_step": 0.05}
    assert sizing.mim_side(mim, 500e-15) == pytest.approx(15.65)
    assert sizing.mim_farad(mim, 15.65) * 1e15 == pytest.approx(2.0 * 15.8 ** 2)


def test_mim_without_size_step_fails():
    with pytest.raises(KitError, match="gives no size_step"):
        sizing.mim_side({"density_ff_um2": 2.0, "min_side": 2.0}, 500e-15)
