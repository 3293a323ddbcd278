import math

import numpy as np
import pytest

from kutsizer import noise, sizing, views
from kutsizer.blocks import csa
from kutsizer.kit import KitError, load_kit
from kutsizer.spice import run_ngspice
from kutsizer.tables import OutsideTable, Table, capacitance, load_table

from conftest import FIGURES, project_copy

KELVIN = 300.0
DELTA = {"rise": 0.0, "fall": 0.0}


def buffered_pole(ohm, farad):
    """R||C at in, seen through an inverting unity buffer at out, so a charge drawn from in rises at out"""
    network = noise.Network(["in", "out"])
    network.resistor("in", "gnd", ohm)
    network.capacitor("in", "gnd", farad)
    network.transconductance("out", "gnd", "in", "gnd", 1.0)
    network.resistor("out", "gnd", 1.0)
    return network


def pole_band(tau, power=1):
    """integral over the noise band of 1 / (1 + (2 pi f tau)^2)^power, in closed form"""
    low, high = (2 * math.pi * f * tau for f in (noise.NOISE_LOW, noise.NOISE_HIGH))
    if power == 1:
        area = math.atan(high) - math.atan(low)
    else:
        area = sum(sign * (x / (2 * (1 + x * x)) + math.atan(x) / 2) for x, sign in ((high, 1), (low, -1)))
    return area / (2 * math.pi * tau)


# hand calculations

def test_white_noise_through_one_pole_against_hand_calculation():
    # S R^2 / (4 tau) over the whole band, here the closed form between 1 kHz and 10 GHz
    density, ohm, farad = 4e-24, 10e3, 1e-12
    network = noise.Network(["in"])
    network.resistor("in", "gnd", ohm)
    network.capacitor("in", "gnd", farad)
    network.current_noise("in", "gnd", noise.white(density), "source")
    freqs = noise.log_grid()
    power = noise.integrate(freqs, network.noise_density("in", freqs)["source"])
    tau = ohm * farad
    assert power == pytest.approx(density * ohm ** 2 * pole_band(tau), rel=2e-3)
    assert pole_band(tau) == pytest.approx(1 / (4 * tau), rel=0.02)


def test_cr_rc_of_equal_time_constants_against_hand_calculation():
    # a delta charge into R||C and a shaper pole of the same tau peaks at Q/C G/e at t = tau, and parallel
    # white noise S gives rms^2 = S R^2 G^2 / (8 tau), so enc^2 = e^2 S tau / 8
    charge, ohm, farad, gain, density = 4e-15, 2e3, 1e-12, 4.5, 1e-23
    tau = ohm * farad
    network = buffered_pole(ohm, farad)
    network.current_noise("in", "gnd", noise.white(density), "parallel")
    response = noise.Response(network, DELTA, record=40 * tau)
    row = noise.figures(response, tau, gain, 0.0, charge)

    peak = charge / farad * gain / math.e
    rms = math.sqrt(density * ohm ** 2 * gain ** 2 * pole_band(tau, power=2))
    assert row["amplitude_mv"] == pytest.approx(peak * 1e3, rel=1e-3)
    assert row["peaking_ns"] == pytest.approx(tau * 1e9, abs=0.005)
    assert row["noise_mv"] == pytest.approx(rms * 1e3, rel=2e-3)
    assert row["snr"] == pytest.approx(peak / rms, rel=3e-3)
    assert row["enc_fc"] == pytest.approx(math.e * math.sqrt(density * tau / 8) * 1e15, rel=0.01)


def test_shaper_noise_against_hand_calculation():
    # the shaper's own white input noise e^2 gives G^2 e^2 / (4 tau) at its output
    tau, gain, shaper = 1e-9, 4.0, (10e-9) ** 2
    network = buffered_pole(1e3, 1e-12)
    network.current_noise("in", "gnd", noise.white(0.0), "none")
    response = noise.Response(network, DELTA, record=100e-9)
    rms, _ = response.shaped(tau, gain, shaper)
    assert rms ** 2 == pytest.approx(gain ** 2 * shaper * pole_band(tau), rel=2e-3)


def test_noise_shares_against_hand_calculation():
    ohm, farad, gain, density, shaper = 2e3, 1e-12, 4.5, 1e-23, (10e-9) ** 2
    tau = ohm * farad
    network = buffered_pole(ohm, farad)
    network.current_noise("in", "gnd", noise.white(density), "parallel")
    parts = noise.shares(noise.Response(network, DELTA, record=40 * tau), tau, gain, shaper)
    parallel = density * ohm ** 2 * pole_band(tau, power=2)
    own = shaper * pole_band(tau)
    assert parts["parallel"] == pytest.approx(parallel / (parallel + own), rel=3e-3)
    assert parts["shaper"] == pytest.approx(own / (parallel + own), rel=3e-3)


@pytest.mark.parametrize("first, second", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_swapped_time_constants_against_hand_calculation(first, second):
    # R||C of tau1 and a shaper of tau2 peak at tau1 tau2 ln(tau1 / tau2) / (tau1 - tau2) in either
    # order, at Q/C G tau1 / (tau1 - tau2) (exp(-t/tau1) - exp(-t/tau2))
    charge, farad, gain = 4e-15, 1e-12, 1.0
    network = buffered_pole(first / farad, farad)
    network.current_noise("in", "gnd", noise.white(1e-24), "parallel")
    response = noise.Response(network, DELTA, record=80e-9)
    row = noise.figures(response, second, gain, 0.0, charge)
    when = first * second * math.log(first / second) / (first - second)
    height = charge / farad * gain * first / (first - second) * (math.exp(-when / first) - math.exp(-when / second))
    assert when == pytest.approx(4e-9 * math.log(4) / 3)
    assert row["peaking_ns"] == pytest.approx(when * 1e9, abs=0.005)
    assert row["amplitude_mv"] == pytest.approx(height * 1e3, rel=1e-3)


@pytest.mark.parametrize("rise, fall, half", [(0.2e-9, 1.3e-9, 0.513e-9), (1.3e-9, 0.2e-9, 0.987e-9)])
def test_detector_edges_against_hand_calculation(rise, fall, half):
    # a slow R||C integrates the triangle, and half its charge has arrived at 1.5 - sqrt(0.5 * 1.3 * 1.5) ns
    # for the short rise and at sqrt(0.5 * 1.3 * 1.5) ns for the short fall
    charge, farad = 4e-15, 1e-12
    network = buffered_pole(1e-6 / farad, farad)
    network.current_noise("in", "gnd", noise.white(1e-24), "parallel")
    response = noise.Response(network, {"rise": rise, "fall": fall}, record=10e-6)
    _, wave = response.shaped(1e-12, 1.0, 0.0)
    wave = wave * charge
    crossing = np.interp(0.5 * charge / farad, wave[:400], response.times[:400])
    assert crossing == pytest.approx(half, abs=0.01e-9)


def test_triangle_keeps_its_charge():
    freqs = np.array([0.0, 1e3, 1e6, 1e8])
    spectrum = noise.triangle_spectrum(freqs, 4e-15, 0.2e-9, 1.3e-9)
    assert np.abs(spectrum[:3]) == pytest.approx([4e-15] * 3, rel=1e-4)
    assert abs(spectrum[3]) < 4e-15


@pytest.mark.parametrize("rise, fall", [(0.0, 1.3e-9), (0.2e-9, -1e-9)])
def test_detector_with_one_edge_fails(rise, fall):
    with pytest.raises(ValueError, match="two edges above 0 s or none"):
        noise.triangle_spectrum([1e6], 4e-15, rise, fall)


def test_charge_loss_against_hand_calculation():
    # gain A = gm / G: the step is A Q / (Cin + Cf (1 + A)), so the loss is (Cin + Cf) / (Cin + Cf (1 + A))
    gm, conductance, inside, feedback = 10e-3, 0.1e-3, 5e-12, 0.5e-12
    network = noise.Network(["in", "out"])
    network.capacitor("in", "gnd", inside)
    network.capacitor("in", "out", feedback)
    network.transconductance("out", "gnd", "in", "gnd", gm)
    network.resistor("out", "gnd", 1 / conductance)
    gain = gm / conductance
    loss = 1 - noise.charge_gain(network) * feedback
    assert loss == pytest.approx((inside + feedback) / (inside + feedback * (1 + gain)), rel=1e-4)
    assert loss == pytest.approx(0.0991, abs=1e-4)


def test_integration_of_a_garbled_density_fails():
    freqs = noise.log_grid()
    with pytest.raises(ValueError, match="not finite"):
        noise.integrate(freqs, np.full(len(freqs), np.nan))
    with pytest.raises(ValueError, match="does not match its grid"):
        noise.integrate(freqs, np.ones(len(freqs) - 1))
    with pytest.raises(ValueError, match="must rise strictly"):
        noise.integrate(freqs[::-1], np.ones(len(freqs)))


# picks

def test_worst_snr_in_both_orders():
    low = {"corner": "slow_hot", "snr_4fc": 12.4}
    high = {"corner": "fast_cold", "snr_4fc": 15.0}
    assert csa.worst_snr([low, high])["corner"] == "slow_hot"
    assert csa.worst_snr([high, low])["corner"] == "slow_hot"


def test_worst_snr_of_nothing_fails():
    with pytest.raises(ValueError, match="no corner to judge the snr at"):
        csa.worst_snr([])


@pytest.mark.parametrize("ratio, expected", [
    (1.5, (3, 2)), (1.4, (4, 3)), (2 ** 0.5 * 0.9999, (4, 3)), (2 ** 0.5 * 1.0001, (3, 2)), (0.71, (3, 4)),
    (0.1, (1, 4)), (3.0, (3, 1)),
])
def test_unit_ratio(ratio, expected):
    # 4/3 and 3/2 meet at sqrt(2) on a log scale
    assert csa.unit_ratio(ratio * 10e-6, 10e-6, 4) == expected


def test_unit_ratio_of_no_current_fails():
    with pytest.raises(ValueError, match="no unit ratio"):
        csa.unit_ratio(0.0, 10e-6, 4)


@pytest.mark.parametrize("area, fingers, expected", [(False, 10, 12.0), (True, 10, 6.0), (True, 9, 6.0 * 10 / 9),
                                                      (False, 1, 12.0), (True, 1, 12.0)])
def test_drain_capacitance_against_hand_calculation(area, fingers, expected):
    # (cdd_w - cgd_w) W = 0.3 fF/um x 40 um, by the whole width without drain area, by ceil(n/2) drains with it
    kit = load_kit("sky130")
    kit.data["devices"]["nmos"]["drain_area"] = area
    point = {"cdd_w": 0.5e-15, "cgd_w": 0.2e-15}
    assert sizing.drain_capacitance(kit, "nmos", point, 40.0, fingers) * 1e15 == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", [None, "false", 0])
def test_drain_capacitance_without_its_kit_key_fails(value):
    kit = load_kit("sky130")
    if value is None:
        del kit.data["devices"]["pmos"]["drain_area"]
    else:
        kit.data["devices"]["pmos"]["drain_area"] = value
    with pytest.raises(KitError, match="device kind pmos does not say whether its instances carry drain area"):
        sizing.drain_capacitance(kit, "pmos", {"cdd_w": 0.5e-15, "cgd_w": 0.2e-15}, 40.0, 10)


# the sized csa

def chosen(kit, sized):
    """the design, the tt sizing, the corner rooms and the feedback of the search's choice"""
    choice = dict(sized["csa"]["noise"]["choice"])
    scale = choice.pop("cf_scale")
    design = csa.joined(csa.with_csa(sizing.read_design(kit), **choice), sized["csa"]["noise"])
    first = csa.size_csa(kit, design)
    rooms = [csa.headroom(kit, design, first, corner["name"]) for corner in kit.corners()]
    feedback = csa.size_feedback(kit, design, first, sizing.worst_swing(rooms)["swing"], scale)
    return design, first, rooms, feedback


def test_halving_the_input_current_lowers_the_snr(sized_kit, sized):
    design, first, rooms, feedback = chosen(sized_kit, sized)
    tau = sized["csa"]["noise"]["tau_s_ns"] * 1e-9
    full = csa.predict(sized_kit, design, first, rooms, feedback, tau)
    lowered = csa.with_csa(design, input_current_ma=design["csa"]["input_current_ma"] / 2)
    half = csa.size_csa(sized_kit, lowered)
    assert half["current_in"] / first["current_in"] == pytest.approx(0.5, rel=0.1)
    half_rooms = [csa.headroom(sized_kit, lowered, half, room["corner"]) for room in rooms]
    rows = csa.predict(sized_kit, lowered, half, half_rooms, feedback, tau)
    for before, after in zip(full, rows):
        assert after["snr_4fc"] < 0.97 * before["snr_4fc"], before["corner"]
    for before, after in zip(full, sized["csa"]["half_width"]["corners"]):
        assert after["snr_4fc"] < before["snr_4fc"], before["corner"]


def test_csa_network_nodes_against_hand_sums(sized_kit, sized):
    # n1 holds the input device's cgd and both drains there, and vbp the source gates and the bias filter
    design, first, rooms, feedback = chosen(sized_kit, sized)
    stage = csa.noise_stage(sized_kit, design, first, rooms[0], feedback)
    network = noise.csa_network(stage)
    devices = stage["devices"]

    def part(name, key):
        device = devices[name]
        return capacitance(device["point"], key, device["width"], device["fingers"])

    # the sky130 drains grow with the width, the sg13g2 ones go by shared drains
    drain_area = sized_kit.device("nmos")["drain_area"]
    for name in ("MIN", "MSB"):
        device = devices[name]
        shared = math.ceil(device["fingers"] / 2) / device["fingers"] if drain_area else 1.0
        own = (device["point"]["cdd_w"] - device["point"]["cgd_w"]) * device["width"] * shared
        assert device["drain"] == pytest.approx(own, rel=1e-12) and own > 0

    n1, vbp = network.index("n1"), network.index("vbp")
    at_n1 = (part("MIN", "cgd") + devices["MIN"]["drain"] + part("MCN", "cgs") + part("MSB", "cgd")
             + devices["MSB"]["drain"])
    assert network.capacitance[n1, n1] == pytest.approx(at_n1, rel=1e-12)
    filter_farad = float(design["bias"]["filter_pf"]) * 1e-12
    assert stage["vbp_line"]["farad"] == filter_farad
    at_vbp = filter_farad + part("MSB", "cgg") + part("MSC", "cgg")
    assert network.capacitance[vbp, vbp] == pytest.approx(at_vbp, rel=1e-12)
    assert network.conductance[vbp, vbp] == pytest.approx(1e-3 / float(design["bias"]["filter_kohm"]), rel=1e-12)


def test_grids_are_fine_enough(sized_kit, sized):
    # doubling the noise points, halving the time step or doubling the record moves nothing that matters
    design, first, rooms, feedback = chosen(sized_kit, sized)
    tau = sized["csa"]["noise"]["tau_s_ns"] * 1e-9
    stage = csa.noise_stage(sized_kit, design, first, rooms[0], feedback)
    pulse = csa.detector_pulse(design)
    network = noise.csa_network(stage)
    record = noise.RECORD_FALLS * stage["rf"] * stage["cf"]
    base = noise.Response(network, pulse, record)
    dense = noise.Response(network, pulse, record, per_decade=2 * noise.POINTS_PER_DECADE)
    fine = noise.Response(network, pulse, record, step=noise.TIME_STEP / 2)
    long = noise.Response(network, pulse, 2 * record)
    density = (design["noise"]["shaper_noise_nv"] * 1e-9) ** 2
    rows = {name: noise.figures(response, tau, 4.5, density, 4e-15)
            for name, response in (("base", base), ("dense", dense), ("fine", fine), ("long", long))}
    assert rows["dense"]["noise_mv"] == pytest.approx(rows["base"]["noise_mv"], rel=0.005)
    for name in ("fine", "long"):
        assert rows[name]["amplitude_mv"] == pytest.approx(rows["base"]["amplitude_mv"], rel=0.002)
        assert rows[name]["peaking_ns"] == pytest.approx(rows["base"]["peaking_ns"], abs=0.01)


def small_search(kit, sized):
    """the design with only the search's choice and one longer shaper time constant as candidates, with
    the shaper's own noise and load, as the search's second pass has them"""
    design = csa.joined(sizing.read_design(kit), sized["csa"]["noise"])
    choice = sized["csa"]["noise"]["choice"]
    design["noise"] = {**design["noise"], "input_currents_ma": [choice["input_current_ma"]],
                       "input_gm_ids": [choice["input_gm_id"]], "input_lengths": [choice["input_length"]],
                       "cf_scales": [choice["cf_scale"]], "tau_s_ns": [sized["csa"]["noise"]["tau_s_ns"], 3.0]}
    return design


def test_search_just_past_its_target_fails(sized_kit, sized):
    design = small_search(sized_kit, sized)
    design["noise"]["snr_spec"] = 1000.0
    with pytest.raises(ValueError, match="passes every limit: the closest was the snr, .* against 1250.00") as failure:
        csa.search(sized_kit, design)
    reached = float(str(failure.value).split("the closest was the snr, ")[1].split()[0])

    design["noise"]["snr_spec"] = reached * 1.002 / 1.25
    with pytest.raises(ValueError, match="no candidate of the noise search passes every limit: the closest was the snr"):
        csa.search(sized_kit, design)
    design["noise"]["snr_spec"] = reached * 0.998 / 1.25
    found = csa.search(sized_kit, design)
    assert csa.worst_snr(found["rows"])["snr_4fc"] == pytest.approx(reached, abs=0.006)


@pytest.mark.parametrize("key, value", [("input_lengths", 5.0), ("input_gm_ids", 40.0)])
def test_grid_point_outside_the_tables_is_counted(sized_kit, sized, key, value):
    design = small_search(sized_kit, sized)
    inside = csa.search(sized_kit, design)
    design["noise"][key] = design["noise"][key] + [value]
    found = csa.search(sized_kit, design)
    dropped = inside["tally"]["dropped"]
    assert found["tally"]["candidates"] == inside["tally"]["candidates"] == 1
    assert found["tally"]["dropped"] == {**dropped, "tables": dropped["tables"] + 1}
    assert found["design"]["csa"] == inside["design"]["csa"]

    entry = csa.entry(sized_kit, found)
    entry["noise"] |= {"shaper_noise_nv": {"tt": 10.0}, "shaper_input_ff": 100.0}
    assert f"| choices that leave the tables | {dropped['tables'] + 1} |" in csa.report(sized_kit, entry)


def test_grid_wholly_outside_the_tables_fails(sized_kit, sized):
    design = small_search(sized_kit, sized)
    design["noise"]["input_lengths"] = [5.0, 6.0]
    with pytest.raises(ValueError, match="lies inside the tables with headroom: 2 outside the tables, 0 without"):
        csa.search(sized_kit, design)


def test_unexpected_error_of_the_search_is_raised(sized_kit, sized):
    # no bias current leaves no unit ratio, which the search once took for a point outside the tables
    design = small_search(sized_kit, sized)
    design["noise"]["ibias_ua"] = 0.0
    with pytest.raises(ValueError, match="no unit ratio of .* A to 0 A"):
        csa.search(sized_kit, design)


def test_search_past_the_peaking_time_fails(sized_kit, sized):
    design = small_search(sized_kit, sized)
    design["noise"]["peaking_max_ns"] = 1.0
    with pytest.raises(ValueError, match="the closest was the peaking time, [0-9.]+ ns against 1.00 ns at "):
        csa.search(sized_kit, design)


def test_search_without_tables_fails(tmp_path):
    kit = project_copy(tmp_path)
    with pytest.raises(ValueError, match="no table .*nmos_tt.npz"):
        csa.search(kit, sizing.read_design(kit))


def test_garbled_table_fails(tmp_path, sized_kit):
    source = load_table(sized_kit, "nmos", "tt").path
    cut = tmp_path / "nmos_tt.npz"
    cut.write_bytes(source.read_bytes()[:300])
    with pytest.raises(ValueError, match="is not a readable table"):
        Table(cut)


@pytest.mark.parametrize("key, value, message", [
    ("sth_w", float("nan"), "MIN gives sth_w = nan"),
    ("sfl_w", -1e-20, "MIN gives sfl_w = -1e-20"),
    ("ef", float("inf"), "MIN gives ef = inf"),
    ("gds_id", None, "point of MIN has no gds_id"),
])
def test_garbled_table_point_fails(sized_kit, sized, key, value, message):
    design, first, rooms, feedback = chosen(sized_kit, sized)
    stage = csa.noise_stage(sized_kit, design, first, rooms[0], feedback)
    point = dict(stage["devices"]["MIN"]["point"])
    if value is None:
        del point[key]
    else:
        point[key] = value
    stage["devices"]["MIN"] = {**stage["devices"]["MIN"], "point": point}
    with pytest.raises(ValueError, match=message):
        noise.csa_response(stage, csa.detector_pulse(design))


def test_current_outside_the_table_is_its_own_error(sized_kit):
    table = load_table(sized_kit, "nmos", "tt")
    with pytest.raises(OutsideTable, match="current density 1.000e\\+03 A/um lies outside the table at l=0.5"):
        sizing.at_current(table, 1e3, 0.5, 0.4)
    with pytest.raises(OutsideTable, match="l=5.0 is outside the table's range"):
        table.lookup(gm_id=10.0, l=5.0, vds=0.4)


def test_densities_match_lookup(sized_kit):
    table = load_table(sized_kit, "nmos", "slow_hot")
    scan = np.arange(1.0, 45.0, 0.25)
    for l, vds, vsb in ((0.15, 0.25, 0.0), (0.2, 0.47, 0.25), (0.5, 0.81, 0.33)):
        found = table.densities(scan, l, vds, vsb)
        for gm_id, density in zip(scan, found):
            try:
                expected = table.lookup(gm_id=float(gm_id), l=l, vds=vds, vsb=vsb)["id_w"]
            except ValueError:
                assert math.isnan(density)
                continue
            assert density == pytest.approx(expected, rel=1e-12)


# the model against ngspice

RUN_LENGTH = 60e-9
HIT_DELAY = 2.0137e-9


def check_deck(kit, netlist, sized, corner="tt"):
    """the sized csa with an ideal detector, bias, load and one-pole shaper, for .noise and one hit

    vbp reaches the sources through the bias block's filter, as in the model.

    The shaper's own noise is the thermal noise of a resistor in series with its input, and where the
    kit's resistor model gives no thermal noise, a noise-only copy of RF is placed across it: a resistor
    across a 0 V source whose current a CCCS drives from in to out.
    """
    entry = sized["csa"]
    design = csa.joined(sizing.read_design(kit), entry["noise"])
    (room,) = [room for room in entry["corners"] if room["corner"] == corner]
    spec = kit.corner(corner)
    kelvin = float(spec["temp"]) + 273.15
    shaper_ohm = design["noise"]["shaper_noise"][corner] / (4 * noise.BOLTZMANN * kelvin)
    tau = entry["noise"]["tau_s_ns"] * 1e-9
    detector = design["detector"]
    rise, fall = detector["rise_ns"] * 1e-9, detector["fall_ns"] * 1e-9
    top = 2 * detector["hit_fc"] * 1e-15 / (rise + fall)
    model_noise = kit.device("res").get("model_noise")
    if model_noise is None:
        raise ValueError(f"kit {kit.name}: the resistor table does not say whether its model gives noise")
    bias = room["bias"]
    lines = [f"* kutsizer noise model check: kit {kit.name}, corner {corner}", f".temp {spec['temp']}"]
    lines += kit.library_lines(corner)
    lines += [
        f".include {netlist}",
        "xcsa in out vbp vcp vcn 0 vdd vdd 0 csa",
        f"vdd vdd 0 {spec['vdd']}",
        f"vbp vbias 0 {bias['vbp']:.6f}", f"vcp vcp 0 {bias['vcp']:.6f}", f"vcn vcn 0 {bias['vcn']:.6f}",
        # the bias block's vbp filter, without noise as in the model
        f"rfilter vbias vbp {design['bias']['filter_kohm']}k noisy=0", f"cfilter vbp vdd {design['bias']['filter_pf']}p",
        f"cdet in 0 {detector['capacitance_pf']}p",
        f"cload out 0 {design['noise']['shaper_input_ff'] + design['noise']['wiring_ff']}f",
        f"idet in 0 dc 0 ac 1 pwl(0 0 {HIT_DELAY:.6g} 0 {HIT_DELAY + rise:.6g} {top:.6g} "
        f"{HIT_DELAY + rise + fall:.6g} 0)",
        f"rshn out sctl {shaper_ohm:.6g}",
        f"eshape sin 0 sctl 0 {entry['noise']['shaper_gain']}",
        "rshape sin sh 1k noisy=0",
        f"cshape sh 0 {tau / 1e3:.6g}",
    ]
    if not model_noise:
        lines += [f"rcopy copy 0 {entry['figures']['rf_kohm']:.6g}k", "vcopy copy 0 0", "fcopy in out vcopy 1"]
    lines += [
        ".control", "op",
        f"noise v(sh) idet dec {noise.POINTS_PER_DECADE} {noise.NOISE_LOW:g} {noise.NOISE_HIGH:g}",
        "print onoise_total",
        f"tran 5p {HIT_DELAY + RUN_LENGTH:.6g} 0 10p",
        f"meas tran base find v(sh) at={HIT_DELAY:.6g}",
        f"meas tran top max v(sh) from={HIT_DELAY:.6g} to={HIT_DELAY + RUN_LENGTH:.6g}",
        "echo kutsizer check done", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def spice_figures(text):
    """rms noise, pulse height and peak time from the check deck's output"""
    if "kutsizer check done" not in text:
        raise ValueError("the check deck stopped before its end")
    found = {}
    for line in text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("onoise_total", "base", "top"):
            found[parts[0]] = float(parts[2])
            # a max measure also prints its time
            if parts[0] == "top" and len(parts) >= 6 and parts[3] == "at":
                found["when"] = float(parts[5])
    missing = {"onoise_total", "base", "top", "when"} - set(found)
    if missing:
        raise ValueError(f"the check deck printed no {', '.join(sorted(missing))}")
    return {"noise_mv": found["onoise_total"] * 1e3, "amplitude_mv": (found["top"] - found["base"]) * 1e3,
            "peaking_ns": (found["when"] - HIT_DELAY) * 1e9}


def test_model_against_ngspice_at_tt(sized_kit, sized, tmp_path):
    netlist = views.write_views(sized_kit, [], csa.csa_cell(sized))["csa"]
    text = run_ngspice(check_deck(sized_kit, netlist, sized), tmp_path, name="check",
                       spiceinit=sized_kit.spice_init())
    simulated = spice_figures(text)
    (row,) = [row for row in sized["csa"]["noise"]["corners"] if row["corner"] == "tt"]

    # the csa's own part, without the shaper noise, which reaches the output of both alike
    entry = sized["csa"]["noise"]
    shaper = (entry["shaper_noise_nv"]["tt"] * 1e-6 * entry["shaper_gain"]) ** 2 * pole_band(
        entry["tau_s_ns"] * 1e-9)
    own = row["noise_mv"] * math.sqrt(1 - row["shares"]["shaper"])
    own_simulated = math.sqrt(simulated["noise_mv"] ** 2 - shaper)
    FIGURES.append(f"noise model {sized_kit.name} tt: rms {row['noise_mv']:.3f} mV against "
                   f"{simulated['noise_mv']:.3f} mV (csa alone {own:.3f} against {own_simulated:.3f}), peak "
                   f"{row['amplitude_mv']:.2f} mV against {simulated['amplitude_mv']:.2f} mV, at "
                   f"{row['peaking_ns']:.2f} ns against {simulated['peaking_ns']:.2f} ns")
    assert row["noise_mv"] == pytest.approx(simulated["noise_mv"], rel=0.1)
    assert own == pytest.approx(own_simulated, rel=0.1)
    assert row["amplitude_mv"] == pytest.approx(simulated["amplitude_mv"], rel=0.1)
    assert row["peaking_ns"] == pytest.approx(simulated["peaking_ns"], abs=0.5)


def test_check_output_without_its_figures_fails():
    with pytest.raises(ValueError, match="stopped before its end"):
        spice_figures("onoise_total = 1e-3\n")
    with pytest.raises(ValueError, match="printed no top, when"):
        spice_figures("onoise_total = 1e-3\nbase = 1.0\nkutsizer check done\n")


def test_joined_shaper_noise_by_corner():
    kit = load_kit("sky130")
    stand_in = {"noise": {"shaper_noise_nv": 10.0}}
    assert csa.shaper_density(kit, stand_in, "tt") == pytest.approx(1e-16)
    joined = csa.joined(stand_in, {"shaper_noise_nv": {"tt": 20.0}, "shaper_input_ff": 120.0})
    assert csa.shaper_density(kit, joined, "tt") == pytest.approx(4e-16)
    assert joined["noise"]["shaper_input_ff"] == 120.0
    with pytest.raises(KitError, match="the joined shaper noise has no corner slow_hot"):
        csa.shaper_density(kit, joined, "slow_hot")
