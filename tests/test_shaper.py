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
    sizes = case_sizes(kit_name)
    cell = block.cell(sizes)
    stack = 2 if "MH5" in sizes["shaper"]["devices"] else 1
    assert [(port.name, port.direction) for port in cell.ports] == block.ports
    assert [device.name for device in cell.devices] == [name for name, _, _ in shaper.shaper_members(stack)]
    names = {device.name for device in cell.devices}
    grouped = [name for group in block.groups for name in group["devices"] if name in names]
    assert sorted(grouped) == sorted(names)
    assert "ref" not in cell.port_names() and "ref" in cell.nets()


def test_registry_sizes_the_shaper_after_the_csa():
    names = list(REGISTRY)
    assert names.index("csa") < names.index("shaper") < names.index("channel")


def test_missing_shaper_sizes_fail():
    with pytest.raises(KitError, match="the sizes hold no shaper devices"):
        shaper.shaper_cell({"kit": "sky130"})


def test_sizes_without_a_device_fail():
    sizes = case_sizes("sg13g2")
    del sizes["shaper"]["devices"]["MH4"]
    with pytest.raises(KitError, match="the sizes give no MH4 for the shaper"):
        shaper.shaper_cell(sizes)


def test_pair_of_the_wrong_polarity_fails():
    sizes = case_sizes("sky130")
    sizes["shaper"]["devices"]["M1"]["kind"] = "nmos"
    with pytest.raises(ValueError, match="sizes give M1 as nmos, the shaper needs pmos"):
        shaper.shaper_cell(sizes)


# hand calculations

def test_load_for_gain_by_hand():
    # 1 mS and no drain conductance: r2 = 4.5 / 1 mS
    assert shaper.load_for_gain(4.5, 1e-3, 0.0) == pytest.approx(4500.0, rel=1e-12)


def test_load_for_gain_with_drain_conductance_by_hand():
    conductance = 20e-6
    r2 = shaper.load_for_gain(4.5, 1e-3, conductance)
    assert 1e-3 * r2 / (1 + r2 * conductance) == pytest.approx(4.5, rel=1e-12)
    assert r2 > shaper.load_for_gain(4.5, 1e-3, 0.0)


@pytest.mark.parametrize("conductance, passes", [(221e-6, True), (223e-6, False)])
def test_gain_just_out_of_reach_fails(conductance, passes):
    # 4.5 * 222.2 uS takes the whole 1 mS
    if passes:
        assert shaper.load_for_gain(4.5, 1e-3, conductance) > 0
    else:
        with pytest.raises(ValueError, match=r"no load resistance gives a gain of 4.5 with 1.000 mS and 223.0 uS"):
            shaper.load_for_gain(4.5, 1e-3, conductance)


def test_corner_frequency_of_one_pole():
    assert shaper.corner_frequency(2e-9, 0.0) == pytest.approx(1 / (2 * math.pi * 2e-9), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_pole_lowers_the_corner_frequency(order):
    frequencies = [shaper.corner_frequency(2e-9, tau) for tau in (0.0, 0.3e-9)[::order]]
    assert min(frequencies) == shaper.corner_frequency(2e-9, 0.3e-9) < 1 / (2 * math.pi * 2e-9)


def test_white_equivalent_of_a_falling_density_by_hand():
    # S0 (f0/f)^2 from f1 up through a pole of tau: with 2 pi f tau << 1 over most of the power the
    # integral is S0 f0^2 / f1, and 4 tau times that is the white density of equal power
    tau, floor = 1e-9, 1e5
    found = shaper.white_equivalent(lambda f: 1e-16 * (1e6 / f) ** 2, tau, floor)
    assert found == pytest.approx(4 * tau * 1e-16 * 1e12 / floor, rel=0.02)


def test_white_equivalent_falls_with_its_floor():
    density = (lambda f: 1e-16 * (1e6 / f) ** 2)
    assert shaper.white_equivalent(density, 2e-9, 2e5) < shaper.white_equivalent(density, 2e-9, 1e5)


def test_train_shift_by_hand(sized_kit, sized):
    # the holder's loop takes the mean out, so 70 MHz of hits sink out by the rate times Q RF gain
    entry = next(row for row in sized["shaper"]["corners"] if row["corner"] == "tt")
    rf = sized["csa"]["figures"]["rf_kohm"] * 1e3
    charge = float(sizing.read_design(sized_kit)["detector"]["hit_fc"]) * 1e-15
    assert entry["train_shift"] == pytest.approx(-70e6 * charge * rf * entry["gain"], rel=1e-9)


def test_holder_stack_of_three_fails():
    with pytest.raises(KitError, match="the holder stack is 1 or 2 diodes, not 3"):
        shaper.shaper_members(3)


def test_stacked_holder_cascodes_its_output():
    pins = {name: terminals for name, _, terminals in shaper.shaper_members(2)}
    assert pins["MH4"]["d"] == pins["MH6"]["s"] == "hn" and pins["MH6"]["d"] == "ref"
    assert pins["MH3"]["g"] == pins["MH4"]["g"] == "hm" and pins["MH5"]["d"] == pins["MH6"]["g"] == "hd"
    assert pins["RB"]["m"] == "hb" and "MHC" in pins


def test_single_resistor_by_hand():
    kit = load_kit("sky130")
    res = kit.device("res")
    length, segments, ohm = shaper.single_resistor(kit, 1e6)
    assert length == pytest.approx(round(1e6 / res["ohm_per_um"] / 0.05) * 0.05)
    assert segments == 2 * math.ceil(length / res["max_segment"]) and ohm == pytest.approx(res["ohm_per_um"] * length)
    with pytest.raises(ValueError, match="too short"):
        shaper.single_resistor(kit, 7000.0)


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
    del broken["corners"][1]["v_in"]
    with pytest.raises(KitError, match="the csa sizes lack v_in"):
        shaper.csa_facts(broken)


@pytest.mark.parametrize("tail, passes", [(2, True), (3, False)])
def test_copy_of_the_mirror_gate_needs_whole_fingers(sized_kit, sized, tail, passes):
    # the copy takes twice the mirror's fingers over the tail's, 32 / 2 or 32 / 3 on sky130
    design = sizing.read_design(sized_kit)
    design["shaper"] = {**design["shaper"], "holder_tail_fingers": tail, "holder_mirror_fingers": 16}
    if passes:
        try:
            shaper.size(sized_kit, design, {"csa": sized["csa"]})
        except ValueError as error:
            assert "whole" not in str(error) and "divides" not in str(error)
    else:
        with pytest.raises(ValueError, match="takes 32 / 3 fingers: give the tail a number of fingers that divides"):
            shaper.size(sized_kit, design, {"csa": sized["csa"]})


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
    bias = typical["bias"]
    lines = ["* sized shaper at tt", f".temp {kit.corner('tt')['temp']}"] + kit.library_lines("tt")
    lines += subcircuit(kit, csa.csa_cell(sized)) + subcircuit(kit, shaper.shaper_cell(sized))
    for need in sized["shaper"]["bias_needs"]:
        net = need["net"]
        diode = Device(f"MB{net}", need["kind"], {"d": net, "g": net, "s": "vdd", "b": "vdd"}, w=need["w"],
                       l=need["l"])
        lines += [f"xmb{net} {net} {net} vdd vdd {kit.device(need['kind'])['model']} "
                  + " ".join(f"{key}={value:.9g}" for key, value in views.sizes(kit, diode, "netlist").items()),
                  f"ib{net} {net} 0 {need['unit_current']}", f"c{net} {net} 0 1u"]
    lines += [
        f"vdd vdd 0 {typical['vdd']}", f"vbp vbp 0 {bias['vbp']}", f"vcp vcp 0 {bias['vcp']}",
        f"vcn vcn 0 {bias['vcn']}", f"vref vref 0 {sized['shaper']['figures']['vref']}",
        "xc det csa_out vbp vcp vcn 0 vdd vdd 0 csa", "cdet det 0 5p",
        "xs csa_out vref out vbt vbh vdd 0 shaper",
        f"vin in2 0 dc {typical['v_in']} ac 1", "xs2 in2 vref out2 vbt vbh vdd 0 shaper",
        ".options noopiter gminsteps=0",
        ".control", "op", "let baseline = v(out) - v(vref)", "print baseline",
        "ac dec 40 1e5 1e10", "meas ac gain find vm(out2) at=1e7", "meas ac most max vm(out2)",
        # the corner is read below the largest gain, as the proof reads it
        "let half = most / sqrt(2)",
        "meas ac corner when vm(out2)=half fall=last", "meas ac low when vm(out2)=half rise=1",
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
    # the small-signal network counts the feedback through M2's gate-drain capacitance that the
    # one-pole estimate leaves out
    network = sized["shaper"]["figures"]["schematic_network_f3db_mhz"] * 1e6
    FIGURES.append(f"shaper -3 dB {sized_kit.name} tt: network {network * 1e-6:.1f} MHz, one pole "
                   f"{schematic * 1e-6:.1f} MHz, ngspice {measured(text, 'corner') * 1e-6:.1f} MHz")
    assert network == pytest.approx(measured(text, "corner"), rel=0.15)
    assert sized["shaper"]["figures"]["network_gain"] == pytest.approx(measured(text, "gain"), rel=0.03)

    # the holder's mirror pole near the loop's corner lifts the response a little below the band
    assert measured(text, "most") < 1.1 * measured(text, "gain")

    # two first-order high-passes, the holder's loop and cc with rb: |H| = 1/sqrt(2) where
    # f^4 = (f^2 + a^2)(f^2 + b^2) / 2
    a = typical["loop_hz"]
    b = typical["coupling_hz"]
    low = math.sqrt((a * a + b * b + math.sqrt((a * a + b * b) ** 2 + 4 * a * a * b * b)) / 2)
    FIGURES.append(f"shaper lower -3 dB {sized_kit.name} tt: {low * 1e-3:.0f} kHz from the loop and cc, "
                   f"ngspice {measured(text, 'low') * 1e-3:.0f} kHz")
    assert measured(text, "low") == pytest.approx(low, rel=0.3)

    # the holder returns out to vref, less its own offset
    baseline = measured(text, "baseline")
    assert abs(baseline) < 1e-3 and baseline == pytest.approx(typical["baseline"], abs=0.5e-3)

    # the holder's and rb's parts fall with frequency and are gone at 200 MHz
    parts = typical["noise_parts"]
    shares = [key for key in ("pair", "mirror", "r2") if SPICE_RESISTOR_NOISE[sized_kit.name] or key != "r2"]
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
    group = {"name": "r", "devices": ["RL0", "RL1", "RL2"], "rings": []}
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
