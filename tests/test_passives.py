import copy
import json
import math
import shutil
from pathlib import Path

import pytest

from kutsizer import sizing, views
from kutsizer.blocks import bias, shaper
from kutsizer.circuit import TERMINALS, Device
from kutsizer.kit import KitError, load_kit, pdk_root
from kutsizer.layout import wiring
from kutsizer.layout.primitives import Canvas
from kutsizer.spice import run_ngspice

from conftest import FIGURES, case_sizes

FIXTURES = Path(__file__).parent / "fixtures"
KITS = ["sky130", "sg13g2"]
REPRESENTATIVE_UM = 20.0
FREQUENCY = 1e6


def design_sizes(kit_name, kind):
    """lengths of every resistor, or sides of every mim, that the recorded blocks use"""
    found = set()
    for name, entry in case_sizes(kit_name).items():
        for device in entry.get("devices", {}).values() if isinstance(entry, dict) else []:
            if device["kind"] == kind:
                found.add(round(float(device["l"]), 4))
    return sorted(found)


def passive_lines(kit, corner):
    """model lines that put the passives at the corner, as the specification's runs see them"""
    sections = kit["spice"].get("passive_sections")
    if sections and corner.get("res", "typ") != "typ":
        if corner["res"] != corner.get("cap"):
            raise KitError(f"kit {kit.name}: corner {corner['name']} mixes res {corner['res']} and cap {corner['cap']}")
        return [f'.lib "{kit.path(kit.spice("lib"))}" {sections[corner["res"]]}']
    return kit.library_lines(corner)


def instance(kit, index, kind, length, nodes):
    device = Device(name=f"{kind}{index}", kind=kind, pins=dict(zip(TERMINALS[kind], nodes)), w=length, l=length)
    if kind == "res":
        device.w = float(kit.device("res")["width"])
    parameters = " ".join(f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in views.sizes(kit, device, "netlist").items())
    return f"x{kind}{index} {' '.join(nodes)} {kit.device(kind)['model']} {parameters}"


def simulate(kit, sizes, corner, folder):
    """kind -> resistance (ohm) or capacitance (F) of each of its sizes at the corner, from one run"""
    lines = [f"* passives at {corner['name']}", f".temp {corner['temp']}"] + passive_lines(kit, corner)
    probes = {kind: [] for kind in sizes}
    for index, size in enumerate(sizes.get("res", [])):
        lines += [instance(kit, index, "res", size, [f"ra{index}", "0", "0"][:len(TERMINALS["res"])]),
                  f"vres{index} ra{index} 0 0.1"]
        probes["res"].append(f"-0.1/i(vres{index})")
    for index, size in enumerate(sizes.get("mim", [])):
        lines += [instance(kit, index, "mim", size, [f"ca{index}", "0"]), f"vmim{index} ca{index} 0 dc 0 ac 1"]
        probes["mim"].append(f"abs(imag(i(vmim{index})))/{2 * math.pi * FREQUENCY:.9g}")
    control = []
    if probes.get("res"):
        control += ["op"] + [f"print {probe}" for probe in probes["res"]]
    if probes.get("mim"):
        control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + [f"print {probe}" for probe in probes["mim"]]
    lines += [".control", *control, ".endc", ".end", ""]
    text = run_ngspice("\n".join(lines), folder / corner["name"], kit.spice_init(), name="passives")
    values = {}
    for kind, printed in probes.items():
        values[kind] = []
        for probe in printed:
            found = [line for line in text.splitlines() if line.split("=")[0].strip() == probe]
            if len(found) != 1:
                raise AssertionError(f"ngspice printed no single {probe} in {folder}")
            values[kind].append(float(found[0].split("=")[1].split()[0]))
    return values


@pytest.fixture(scope="module")
def corner_passives(tmp_path_factory):
    """kit name -> (sizes, corner -> values) of the kit's resistors and mims, one run a corner"""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit = load_kit(kit_name)
            sizes = {kind: sorted({REPRESENTATIVE_UM, *design_sizes(kit_name, kind)}) for kind in ("res", "mim")}
            folder = tmp_path_factory.mktemp(f"passives_{kit_name}")
            found[kit_name] = sizes, {corner["name"]: simulate(kit, sizes, corner, folder) for corner in kit.corners()}
        return found[kit_name]

    return get


# corner factors against ngspice

@pytest.mark.parametrize("kit_name", KITS)
def test_resistor_corners_against_ngspice(kit_name, corner_passives):
    kit = load_kit(kit_name)
    sizes, values = corner_passives(kit_name)
    lengths = sizes["res"]
    ohms = {name: found["res"] for name, found in values.items()}
    for name in ohms:
        factor = sizing.passive_scale(kit, "res", name)
        for length, typical, value in zip(lengths, ohms["tt"], ohms[name]):
            assert value / typical == pytest.approx(factor, rel=0.01), f"{length} um at {name}"
    FIGURES.append(f"res {kit_name}: " + ", ".join(
        f"{name} {min(v / t for v, t in zip(ohms[name], ohms['tt'])):.4f} to "
        f"{max(v / t for v, t in zip(ohms[name], ohms['tt'])):.4f}" for name in ohms if name != "tt")
        + f" over {lengths} um")


@pytest.mark.parametrize("kit_name", KITS)
def test_mim_corners_against_ngspice(kit_name, corner_passives):
    kit = load_kit(kit_name)
    sizes, values = corner_passives(kit_name)
    sides = sizes["mim"]
    farads = {name: found["mim"] for name, found in values.items()}
    for side, value in zip(sides, farads["tt"]):
        assert value == pytest.approx(sizing.mim_farad(kit.device("mim"), side), rel=0.01), f"{side} um at tt"
    for name in farads:
        for side, typical, value in zip(sides, farads["tt"], farads[name]):
            factor = shaper.mim_at(kit, side, name) / shaper.mim_at(kit, side, "tt")
            assert value / typical == pytest.approx(factor, rel=0.01), f"{side} um at {name}"
    FIGURES.append(f"mim {kit_name}: " + ", ".join(
        f"{name} {min(v / t for v, t in zip(farads[name], farads['tt'])):.4f} to "
        f"{max(v / t for v, t in zip(farads[name], farads['tt'])):.4f}" for name in farads if name != "tt")
        + f" over {sides} um")


def test_a_swapped_resistor_corner_is_caught(tmp_path):
    kit = load_kit("sg13g2")
    kit.data = copy.deepcopy(kit.data)
    scale = kit.data["devices"]["res"]["corner_scale"]
    scale["slow_hot"], scale["fast_cold"] = scale["fast_cold"], scale["slow_hot"]
    ohms = {corner["name"]: simulate(kit, {"res": [REPRESENTATIVE_UM]}, corner, tmp_path)["res"]
            for corner in kit.corners()}
    misses = [name for name in ohms
              if abs(ohms[name][0] / ohms["tt"][0] / sizing.passive_scale(kit, "res", name) - 1) > 0.01]
    assert misses == ["slow_hot", "fast_cold"]


def test_mim_without_a_corner_growth_fails():
    kit = load_kit("sky130")
    kit.data = copy.deepcopy(kit.data)
    del kit.data["devices"]["mim"]["corner_grow_um"]["fast_cold"]
    with pytest.raises(KitError, match="the mim device gives no corner_grow_um at fast_cold"):
        shaper.mim_at(kit, 8.0, "fast_cold")
    assert shaper.mim_at(kit, 8.0, "tt") == pytest.approx(2.0 * 8.15 ** 2 * 1e-15)


def test_passive_lines_refuse_mixed_sky130_corners():
    kit = load_kit("sky130")
    with pytest.raises(KitError, match="mixes res high and cap low"):
        passive_lines(kit, {"name": "x", "process": "ss", "res": "high", "cap": "low"})


# the bias block reads the kit's resistor corners

def test_bias_fails_where_the_csa_leaves_saturation(sized_kit, sized):
    # a far lower resistance at fast_cold takes n1 and vcp down there alone
    kit = copy.copy(sized_kit)
    kit.data = copy.deepcopy(sized_kit.data)
    kit.data["devices"]["res"]["corner_scale"]["fast_cold"] = {"sky130": 0.3, "sg13g2": 0.5}[kit.name]
    with pytest.raises(ValueError, match=r"^M[A-Z]+ is out of saturation at fast_cold: -\d+ mV below"):
        bias.size(kit, sizing.read_design(kit), sized)


def test_bias_without_a_resistor_corner_fails(sized_kit, sized):
    kit = copy.copy(sized_kit)
    kit.data = copy.deepcopy(sized_kit.data)
    del kit.data["devices"]["res"]["corner_scale"]["slow_hot"]
    with pytest.raises(KitError, match="the res device gives no corner_scale at slow_hot"):
        bias.size(kit, sizing.read_design(kit), sized)


# wiring on the shaper's out against Magic's extraction

def drawn(kit_name):
    kit = load_kit(kit_name)
    sizes = json.loads((FIXTURES / f"shaper_drawn_{kit_name}.json").read_text())
    canvas = Canvas(kit)
    top, _ = shaper.draw_shaper(canvas, shaper.shaper_cell(sizes), sizes, {})
    return kit, canvas, top


@pytest.mark.parametrize("kit_name", KITS)
def test_out_wiring_against_extraction(kit_name):
    # 10 % of the wiring is 2.5 % of the capacitance on out, about the size step of C2 on either kit
    kit, canvas, top = drawn(kit_name)
    estimate = wiring.net_capacitance(canvas, top, "out")
    extracted = json.loads((FIXTURES / "shaper_extracted_wiring.json").read_text())[kit_name]["out_ff"] * 1e-15
    FIGURES.append(f"out wiring {kit_name}: {estimate * 1e15:.2f} fF estimated, {extracted * 1e15:.2f} fF extracted")
    assert estimate == pytest.approx(extracted, rel=0.10)


def test_wiring_of_an_unlabelled_net_fails():
    _, canvas, top = drawn("sky130")
    with pytest.raises(KitError, match="cell shaper has no net labelled nowhere"):
        wiring.net_capacitance(canvas, top, "nowhere")


def test_wiring_without_a_wiring_table_fails():
    kit = load_kit("sg13g2")
    kit.data = {key: value for key, value in kit.data.items() if key != "wiring"}
    with pytest.raises(KitError, match="kit sg13g2 has no \\[wiring\\] table"):
        wiring.technology(kit)


def copied_tech(tmp_path, monkeypatch, kit_name, change):
    kit = load_kit(kit_name)
    relative = kit["wiring"]["tech"]
    target = tmp_path / relative
    target.parent.mkdir(parents=True)
    target.write_text(change((pdk_root() / relative).read_text()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kit


def test_wiring_of_a_garbled_technology_fails(tmp_path, monkeypatch):
    kit = copied_tech(tmp_path, monkeypatch, "sg13g2", lambda text: text.replace(
        "defaultperimeter   allm2 metal2 34.798", "defaultperimeter   allm2 metal2 thirty"))
    with pytest.raises(KitError, match="line \\d+: cannot read 'defaultperimeter   allm2 metal2 thirty'"):
        wiring.technology(kit)


def test_wiring_of_a_technology_without_a_figure_fails(tmp_path, monkeypatch):
    kit = copied_tech(tmp_path, monkeypatch, "sg13g2", lambda text: text.replace(
        "defaultperimeter   allm2 metal2 34.798", ""))
    with pytest.raises(KitError, match="gives no perimeter figure for route1"):
        wiring.technology(kit)


def test_wiring_of_a_missing_technology_fails(tmp_path, monkeypatch):
    kit = load_kit("sky130")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="Magic technology file .*sky130A.tech is missing"):
        wiring.technology(kit)


def test_shaper_wiring_that_never_settles_fails(sized_kit, sized, monkeypatch):
    drawings = []

    def growing(kit, devices):
        drawings.append(devices["C2"]["w"])
        return 7e-15 * len(drawings)

    monkeypatch.setattr(shaper, "drawn_wiring", growing)
    with pytest.raises(ValueError, match="the wiring on the shaper's out does not settle in 6 drawings"):
        shaper.size(sized_kit, sizing.read_design(sized_kit), {"csa": sized["csa"]})
    assert len(drawings) == shaper.WIRING_PASSES
