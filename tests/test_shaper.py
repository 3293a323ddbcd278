import copy
import math
import re

import pytest

from kutsizer import sizing, tables, views
from kutsizer.blocks import REGISTRY, csa, shaper
from kutsizer.circuit import TERMINALS, Device
from kutsizer.kit import KitError, load_kit
from kutsizer.layout.place import build_row
from kutsizer.layout.primitives import Canvas
from kutsizer.spice import run_ngspice

from conftest import FIGURES, case_sizes, listed_misses

# ngspice gives the sky130 high-resistance poly no thermal noise, so its share is left out there
SPICE_RESISTOR_NOISE = {"sky130": False, "sg13g2": True}


# record and cell

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_record_matches_its_cell(kit_name):
    block = REGISTRY["shaper"]
    cell = block.cell(case_sizes(kit_name))
    assert [(port.name, port.direction) for port in cell.ports] == block.ports
    assert [device.name for device in cell.devices] == [name for name, _, _ in block.devices]
    grouped = [name for group in block.groups for name in group["devices"]]
    assert sorted(grouped) == sorted(device.name for device in cell.devices)
    assert "ref" not in cell.port_names() and "ref" in cell.nets()


def test_registry_sizes_the_shaper_after_the_csa():
    names = list(REGISTRY)
    assert names.index("csa") < names.index("shaper") < names.index("channel")


def test_missing_shaper_sizes_fail():
    with pytest.raises(KitError, match="the sizes hold no shaper devices"):
        shaper.shaper_cell({"kit": "sky130"})


def test_sizes_without_a_device_fail():
    sizes = case_sizes("sg13g2")
    del sizes["shaper"]["devices"]["MRC"]
    with pytest.raises(KitError, match="the sizes give no MRC for the shaper"):
        shaper.shaper_cell(sizes)


def test_pair_of_the_wrong_polarity_fails():
    sizes = case_sizes("sky130")
    sizes["shaper"]["devices"]["M1"]["kind"] = "nmos"
    with pytest.raises(ValueError, match="sizes give M1 as nmos, the shaper needs pmos"):
        shaper.shaper_cell(sizes)


# hand calculations

def test_load_for_gain_by_hand():
    # 1 mS, no body effect and no drain conductance: r2 = 2 * 4.5 / (2 mS - 4.5 * 1 mS / 8)
    r2 = shaper.load_for_gain(4.5, 1e-3, 1e-3, 0.0, 8)
    assert r2 == pytest.approx(9 / 1.4375e-3, rel=1e-9)
    assert 2 * 1e-3 / (2 + 1e-3 * r2 / 8) * r2 == pytest.approx(4.5, rel=1e-9)


def test_load_for_gain_with_drain_conductance_by_hand():
    conductance = 20e-6
    r2 = shaper.load_for_gain(4.5, 1e-3, 1.2e-3, conductance, 8)
    r_out = r2 / (1 + r2 * conductance)
    assert 2 * 1e-3 / (2 + 1.2e-3 * r2 / 8) * r_out == pytest.approx(4.5, rel=1e-9)
    assert r2 > shaper.load_for_gain(4.5, 1e-3, 1.2e-3, 0.0, 8)


def test_gain_out_of_reach_fails():
    with pytest.raises(ValueError, match="no load resistance gives a gain of 4.5 with rs at 1/2 of it"):
        shaper.load_for_gain(4.5, 1e-3, 1e-3, 0.0, 2)
    with pytest.raises(ValueError, match=r"and 300\.0 uS on out"):
        shaper.load_for_gain(4.5, 1e-3, 1e-3, 300e-6, 8)


def test_output_conductance_by_hand():
    # 10 uS of M2 through a source network of 2 + 1 mS * 1 kOhm, twice, beside 5 uS of the mirror
    assert shaper.output_conductance(5e-6, 10e-6, 1e-3, 1e3) == pytest.approx(5e-6 + 20e-6 / 3, rel=1e-12)


def test_corner_frequency_of_one_pole():
    assert shaper.corner_frequency(2e-9, 0.0) == pytest.approx(1 / (2 * math.pi * 2e-9), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_pole_lowers_the_corner_frequency(order):
    frequencies = [shaper.corner_frequency(2e-9, tau) for tau in (0.0, 0.3e-9)[::order]]
    assert min(frequencies) == shaper.corner_frequency(2e-9, 0.3e-9) < 1 / (2 * math.pi * 2e-9)


def test_replica_ratio_of_both_kits():
    assert shaper.replica_ratio(23, 34, 0.02) == (2, 3)
    assert shaper.replica_ratio(45, 70, 0.02) == (7, 11)


def test_replica_ratio_just_past_the_match():
    # one finger and one unit lie 1.96 % from 51 units over 50 fingers
    assert shaper.replica_ratio(50, 51, 0.0197) == (1, 1)
    assert shaper.replica_ratio(50, 51, 0.0195)[0] > 1


def test_replica_takes_its_least_size():
    # 1 finger and 1 unit would match 51 units over 50 fingers; the least size asks for 4 and 4
    assert shaper.replica_ratio(50, 51, 0.0197, least=4) == (4, 4)
    assert shaper.replica_ratio(50, 51, 0.0197, least=3) == (3, 3)
    # a csa with fewer fingers than the least size is copied whole
    assert shaper.replica_ratio(2, 3, 0.02, least=4) == (2, 3)


# limits of the sizing

def made_up_corner(name, gain=4.5, margin=0.05):
    return {"corner": name, "gain": gain, "margin": {"MT": margin, "M1": 0.2}}


@pytest.mark.parametrize("gain", [3.99, 5.01])
def test_gain_just_outside_the_range_fails(gain):
    corners = [made_up_corner("tt"), made_up_corner("slow_hot", gain=gain)]
    with pytest.raises(ValueError, match=f"the shaper gain is {gain:.2f} at slow_hot, outside 4 to 5"):
        shaper.check(corners, 4.0, 5.0)


def test_gain_at_the_range_ends_passes():
    shaper.check([made_up_corner("tt", gain=4.0), made_up_corner("fast_cold", gain=5.0)], 4.0, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_no_headroom_fails_at_the_worst_corner(order):
    corners = [made_up_corner("slow_hot", margin=-0.002), made_up_corner("fast_cold", margin=-0.001)][::order]
    with pytest.raises(ValueError, match="the shaper has no headroom for MT at slow_hot: -2 mV"):
        shaper.check(corners, 4.0, 5.0)


def test_design_gain_outside_the_range_fails():
    kit = load_kit("sky130")
    design = sizing.read_design(kit)
    design["shaper"]["gain"] = 5.01
    with pytest.raises(ValueError, match="the shaper gain 5.01 lies outside 4 to 5"):
        shaper.size(kit, design, {})


def test_shaper_without_a_sized_csa_fails():
    kit = load_kit("sg13g2")
    with pytest.raises(KitError, match="the shaper is sized after the csa"):
        shaper.size(kit, sizing.read_design(kit), {"kit": "sg13g2"})


def test_csa_sizes_without_corners_fail(sized_kit, sized):
    broken = copy.deepcopy(sized["csa"])
    del broken["corners"][1]["bias"]["vcn"]
    with pytest.raises(KitError, match="the csa sizes lack bias/vcn"):
        shaper.csa_facts(broken)


def test_resistor_unit_too_short_fails():
    kit = load_kit("sky130")
    with pytest.raises(ValueError, match="too short for 2 segments"):
        shaper.resistor_unit(kit, 3000.0)


def test_passive_without_a_corner_scale_fails():
    kit = load_kit("sky130")
    kit.data = copy.deepcopy(kit.data)
    del kit.data["devices"]["mim"]["corner_scale"]["slow_hot"]
    with pytest.raises(KitError, match="the mim device gives no corner_scale at slow_hot"):
        sizing.passive_scale(kit, "mim", "slow_hot")
    assert sizing.passive_scale(kit, "mim", "tt") == 1.0


# the sized shaper against ngspice

def subcircuit(kit, cell):
    lines = [f".subckt {cell.name} {' '.join(cell.port_names())}"]
    for device in cell.devices:
        nets = " ".join(device.pins[terminal] for terminal in TERMINALS[device.kind])
        parameters = " ".join(f"{key}={value:.9g}" for key, value in views.sizes(kit, device, "netlist").items())
        lines.append(f"x{device.name} {nets} {kit.device(device.kind)['model']} {parameters}")
    return lines + [".ends"]


def bench(kit, sized):
    """the csa feeds one shaper for the baseline, and a source at the csa's dc level feeds a copy"""
    typical = next(room for room in sized["csa"]["corners"] if room["corner"] == "tt")
    need = sized["shaper"]["bias_needs"][0]
    diode = Device("MB", need["kind"], {"d": "vbt", "g": "vbt", "s": "vdd", "b": "vdd"}, w=need["w"], l=need["l"])
    bias = typical["bias"]
    lines = ["* sized shaper at tt", f".temp {kit.corner('tt')['temp']}"] + kit.library_lines("tt")
    lines += subcircuit(kit, csa.csa_cell(sized)) + subcircuit(kit, shaper.shaper_cell(sized))
    lines += [
        f"vdd vdd 0 {typical['vdd']}", f"vbp vbp 0 {bias['vbp']}", f"vcp vcp 0 {bias['vcp']}",
        f"vcn vcn 0 {bias['vcn']}", f"vref vref 0 {sized['shaper']['figures']['vref']}",
        f"xmb vbt vbt vdd vdd {kit.device(need['kind'])['model']} "
        + " ".join(f"{key}={value:.9g}" for key, value in views.sizes(kit, diode, "netlist").items()),
        f"ib vbt 0 {need['unit_current']}", "cbt vbt 0 1u",
        "xc det csa_out vbp vcp vcn 0 vdd vdd 0 csa", "cdet det 0 5p",
        "xs csa_out vref out vbp vbt vcn vdd 0 shaper",
        f"vin in2 0 dc {typical['v_in']} ac 1", "xs2 in2 vref out2 vbp vbt vcn vdd 0 shaper",
        ".control", "op", "let baseline = v(out) - v(vref)", "print baseline",
        "ac dec 40 1e5 1e10", "meas ac gain find vm(out2) at=1e5", "let half = gain / sqrt(2)",
        "meas ac corner when vm(out2)=half fall=1",
        "noise v(out2) vin lin 1 2e8 2e8 1", "setplot noise1", "print inoise_spectrum",
        ".endc", ".end", ""]
    return "\n".join(lines)


def measured(text, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.e]+)", text, re.M)
    if not found:
        raise AssertionError(f"no {name} in the ngspice output")
    return float(found.group(1))


def test_sized_shaper_against_ngspice(sized_kit, sized, tmp_path):
    text = run_ngspice(bench(sized_kit, sized), tmp_path, sized_kit.spice_init(), name="shaper")
    typical = next(entry for entry in sized["shaper"]["corners"] if entry["corner"] == "tt")
    assert measured(text, "gain") == pytest.approx(typical["gain"], rel=0.10)
    schematic = sized["shaper"]["figures"]["schematic_f3db_mhz"] * 1e6

    # the tables hold no drain junction capacitance, which weighs most at the shortest time constant
    error = schematic / measured(text, "corner") - 1
    missed = abs(error) > 0.15
    listed = f"shaper_f3db_{sized_kit.name}" in listed_misses("shaper_f3db_")
    assert missed == listed, (f"the -3 dB frequency is {error:+.1%} off the prediction, and signoff/pending "
                              f"{'lists' if listed else 'does not list'} kutsizer:miss:shaper_f3db_{sized_kit.name}")
    # the small-signal network holds ref on the replica alone, and so counts the feedback through
    # M2's gate-drain capacitance that the one-pole estimate leaves out
    network = sized["shaper"]["figures"]["schematic_network_f3db_mhz"] * 1e6
    FIGURES.append(f"shaper -3 dB {sized_kit.name} tt: network {network * 1e-6:.1f} MHz, one pole "
                   f"{schematic * 1e-6:.1f} MHz, ngspice {measured(text, 'corner') * 1e-6:.1f} MHz")
    assert network == pytest.approx(measured(text, "corner"), rel=0.15)
    assert sized["shaper"]["figures"]["network_gain"] == pytest.approx(measured(text, "gain"), rel=0.03)

    baseline = measured(text, "baseline")
    assert abs(baseline) < 5e-3 and baseline == pytest.approx(typical["baseline"], abs=3e-3)

    parts = typical["noise_parts"]
    shares = [key for key in parts if SPICE_RESISTOR_NOISE[sized_kit.name] or key not in ("rs", "r2")]
    noise = measured(text, "inoise_spectrum")
    assert noise == pytest.approx(math.sqrt(sum(parts[key] for key in shares)), rel=0.10)


# the low-threshold kind

def test_lvt_kind_sweeps_under_its_own_names():
    kit = load_kit("sky130")
    plan = tables.make_plan(kit, "tt", kinds=("pmos_lvt",), lengths={"pmos_lvt": [0.35]})
    deck = tables.make_deck(plan)
    assert "xpl0 dpl0 gpl0 spl0 bbpl sky130_fd_pr__pfet_01v8_lvt" in deck
    assert tables.kit_kinds(kit) == ("nmos", "pmos", "pmos_lvt")
    assert tables.kit_kinds(load_kit("sg13g2")) == ("nmos", "pmos")


def test_lvt_transistor_lies_under_its_implant():
    kit = load_kit("sky130")
    canvas = Canvas(kit)
    part = shaper_part(canvas, "pmos_lvt")
    implant = region(canvas, part.cell, "lvt_implant")
    active = region(canvas, part.cell, "active")
    grown = active.sized(round(kit.rule("lvt_implant_gate_enclosure") / canvas.layout.dbu))
    assert implant.count() == 1 and (grown - implant).is_empty()
    assert region(canvas, shaper_part(canvas, "pmos").cell, "lvt_implant").is_empty()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_neighbouring_resistors_keep_their_covers_apart(kit_name):
    kit = load_kit(kit_name)
    canvas = Canvas(kit)
    top = canvas.layout.create_cell("t")
    group = {"name": "r", "devices": ["RS0", "RS1", "RS2"], "rings": []}
    build_row(canvas, top, shaper.shaper_cell(case_sizes(kit_name)), [group])
    roles = [role for role in list(kit["resistor"]["cover"]) + ["salicide_block"] if canvas.has(role)]
    space = round(kit.rule("res_cover_space") / canvas.layout.dbu)
    for role in roles:
        covers = region(canvas, top, role)
        assert covers.count() >= 3 and covers.space_check(space).is_empty(), role


def shaper_part(canvas, kind):
    from kutsizer.layout.primitives import mos
    return mos(canvas, kind, 4.0, 0.5, 2)


def region(canvas, cell, role):
    import klayout.db as db
    return db.Region(cell.begin_shapes_rec(canvas.layers[role])).merged()
