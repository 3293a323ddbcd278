import copy
import math
import re

import numpy as np
import pytest

from kutsizer import matching
from kutsizer.kit import KitError, load_kit
from kutsizer.tables import kit_kinds


def kit_with(avt=5.0, abeta=1.0, correlation=0.0, kind="nmos"):
    kit = copy.deepcopy(load_kit("sky130"))
    device = kit.data["devices"][kind]
    device.update(avt_mv_um=avt, abeta_pct_um=abeta, vt_beta_correlation=correlation)
    return kit


# sizing helpers

def test_offset_of_a_pair_by_hand():
    # 4 x 1 um: sigma dVT = 5/2 = 2.5 mV, sigma dbeta = 1/2 = 0.5 %, which is 0.5 mV at gm/ID 10
    kit = kit_with()
    assert matching.offset_sigma(kit, "nmos", 4.0, 1.0, 10.0) == pytest.approx(math.sqrt(2.5e-3 ** 2 + 0.5e-3 ** 2))
    # correlation 0.5 takes 2 * 0.5 * 2.5 * 0.5 mV^2 off
    kit = kit_with(correlation=0.5)
    assert matching.offset_sigma(kit, "nmos", 4.0, 1.0, 10.0) == pytest.approx(math.sqrt(5.25) * 1e-3)
    assert matching.offset_sigma(kit_with(correlation=-0.5), "nmos", 4.0, 1.0, 10.0) == pytest.approx(
        math.sqrt(7.75) * 1e-3)


def test_mirror_error_by_hand():
    # gm/ID 10 turns 2.5 mV into 2.5 %, beside 0.5 % of beta
    assert matching.mirror_sigma(kit_with(), "nmos", 4.0, 1.0, 10.0) == pytest.approx(math.sqrt(2.5e-2 ** 2 + 0.5e-2 ** 2))
    assert matching.mirror_sigma(kit_with(correlation=1.0), "nmos", 4.0, 1.0, 10.0) == pytest.approx(2.0e-2)


def test_offset_falls_as_the_root_of_the_area():
    kit = kit_with()
    assert matching.offset_sigma(kit, "nmos", 16.0, 1.0, 15.0) == pytest.approx(
        matching.offset_sigma(kit, "nmos", 4.0, 1.0, 15.0) / 2)


@pytest.mark.parametrize("w_total, l, gm_id, passes", [
    (4.0, 1.0, 40.0, True), (4.0, 1.0, 40.01, False), (4.0, 1.0, 0.0, False), (4.0, 1.0, -1.0, False),
    (0.0, 1.0, 10.0, False), (4.0, 0.0, 10.0, False), (float("nan"), 1.0, 10.0, False), (4.0, "1", 10.0, False),
    (4.0, 1.0, True, False),
])
def test_helper_inputs_past_their_limits_fail(w_total, l, gm_id, passes):
    kit = kit_with()
    for helper in (matching.offset_sigma, matching.mirror_sigma):
        if passes:
            assert helper(kit, "nmos", w_total, l, gm_id) > 0
        else:
            with pytest.raises(ValueError, match="nmos"):
                helper(kit, "nmos", w_total, l, gm_id)


# matching data of the kits

@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_transistor_of_the_kits_has_matching_data(name):
    kit = load_kit(name)
    for kind in kit_kinds(kit):
        avt, abeta, correlation = kit.matching(kind)
        assert avt > 0 and abeta >= 0 and -1 <= correlation <= 1



# per-device vth0 sigma in V um of each kind's mismatch card
CARDS = {
    "sky130": ("sky130A/libs.tech/combined/continuous/models_global.spice", r"sw_mm_vth0_{model} = ([0-9.e+-]+)"),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
               r"sg13g2_{model}_delvto_mm *= *([0-9.e+-]+)"),
}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_avt_against_the_model_cards(name):
    # a pair differs by sqrt(2) device sigmas; the SKY130 nfet scales its draw by 4 to 18 % at the
    # fitted sizes, and the SG13G2 l draw adds to VT, so 10 % holds a slip of sqrt(2) or 2 out
    kit = load_kit(name)
    relative, pattern = CARDS[name]
    text = kit.path(relative).read_text()
    for kind in kit_kinds(kit):
        model = kit.device(kind)["model"].removeprefix("sg13_")
        found = re.search(pattern.format(model=model), text)
        assert found, f"no mismatch card of {model} in {relative}"
        card = math.sqrt(2) * float(found[1]) * 1e3
        assert kit.matching(kind)[0] == pytest.approx(card, rel=0.10), kind


@pytest.mark.parametrize("key", ["avt_mv_um", "abeta_pct_um", "vt_beta_correlation"])
def test_missing_matching_data_fails_with_kit_and_device(key):
    kit = kit_with(kind="pmos")
    del kit.data["devices"]["pmos"][key]
    with pytest.raises(KitError, match=f"kit sky130: device pmos has no matching data \\({key}\\)"):
        matching.offset_sigma(kit, "pmos", 4.0, 1.0, 15.0)


@pytest.mark.parametrize("key, value, passes", [
    ("avt_mv_um", 0.5, True), ("avt_mv_um", 0.49, False), ("avt_mv_um", 50.0, True), ("avt_mv_um", 50.01, False),
    ("abeta_pct_um", 0.0, True), ("abeta_pct_um", -0.01, False), ("abeta_pct_um", 10.0, True),
    ("abeta_pct_um", 10.01, False),
    ("vt_beta_correlation", 1.0, True), ("vt_beta_correlation", 1.01, False), ("vt_beta_correlation", -1.0, True),
    ("vt_beta_correlation", -1.01, False),
    ("avt_mv_um", "5 mV um", False), ("avt_mv_um", float("nan"), False), ("abeta_pct_um", True, False),
    ("avt_mv_um", [5.0], False),
])
def test_matching_data_past_its_limits_or_garbled_fails(key, value, passes):
    kit = kit_with()
    kit.data["devices"]["nmos"][key] = value
    if passes:
        assert kit.matching("nmos")
    else:
        with pytest.raises(KitError, match=f"kit sky130: device nmos {key} = "):
            kit.matching("nmos")


def test_matching_data_of_an_unknown_device_fails():
    with pytest.raises(KitError, match="no device of kind pmos_lvt"):
        load_kit("sg13g2").matching("pmos_lvt")


def test_mismatch_library_sections():
    assert load_kit("sky130").library_lines("tt", mismatch=True)[0].endswith(" tt_mm")
    lines = load_kit("sg13g2").library_lines("slow_hot", mismatch=True)
    assert [line.split()[-1] for line in lines] == ["mos_ss_mismatch", "res_wcs", "cap_wcs"]
    with pytest.raises(KitError, match="no mismatch section for process xx"):
        load_kit("sg13g2").library_lines({"name": "x", "process": "xx"}, mismatch=True)


# readings of the sweeps

def ekv_curves(vt_steps, beta_steps, vgs, slope=1.3, thermal=0.02585, vt=0.45):
    """pair currents of an EKV-like device, device a shifted by the given VT and log beta steps"""
    def current(vt_shift, beta):
        x = (vgs[:, None] - vt - vt_shift[None, :]) / (2 * slope * thermal)
        return 1e-6 * np.exp(beta)[None, :] * np.logaddexp(0, x) ** 2

    vt_steps, beta_steps = np.asarray(vt_steps, dtype=float), np.asarray(beta_steps, dtype=float)
    return current(vt_steps / 2, beta_steps / 2), current(-vt_steps / 2, -beta_steps / 2)


def test_decomposition_returns_the_steps_of_a_known_device():
    vgs = np.round(np.arange(0.0, 1.2001, 0.002), 9)
    vt_steps = np.array([3e-3, -2e-3, 0.0, 1e-3])
    beta_steps = np.array([0.0, 0.01, -0.02, 0.005])
    found = matching.readings(vgs, *ekv_curves(vt_steps, beta_steps, vgs), (15.0, 5.0))
    moderate, strong = found[15.0], found[5.0]
    assert moderate["gm_id"] == pytest.approx(15.0, abs=0.01)
    assert strong["gm_id"] == pytest.approx(5.0, abs=0.01)

    # gate step dVT - dbeta/g1 by hand
    assert moderate["gate_step"] == pytest.approx(vt_steps - beta_steps / 15.0, abs=3e-5)
    vt_found, beta_found = matching.decompose(moderate, strong)
    assert vt_found == pytest.approx(vt_steps, abs=1e-4)
    assert beta_found == pytest.approx(beta_steps, abs=1e-3)


def test_decomposition_turns_sign_with_the_devices_swapped():
    vgs = np.round(np.arange(0.0, 1.2001, 0.002), 9)
    current_a, current_b = ekv_curves([2e-3, -1e-3], [0.01, 0.0], vgs)
    ahead = matching.decompose(*matching.readings(vgs, current_a, current_b, (15.0, 5.0)).values())
    behind = matching.decompose(*matching.readings(vgs, current_b, current_a, (15.0, 5.0)).values())
    assert ahead[0] == pytest.approx(-behind[0], abs=1e-6)
    assert ahead[1] == pytest.approx(-behind[1], abs=1e-6)
    assert ahead[0][0] > 0


def test_decomposition_of_densities_in_the_wrong_order_fails():
    moderate = {"gm_id": 5.0, "gate_step": np.zeros(2), "current_ratio": np.zeros(2)}
    strong = {"gm_id": 15.0, "gate_step": np.zeros(2), "current_ratio": np.zeros(2)}
    with pytest.raises(matching.MatchingError, match="must fall in this order"):
        matching.decompose(moderate, strong)


def test_a_density_the_curve_never_reaches_fails():
    vgs = np.round(np.arange(0.0, 1.2001, 0.002), 9)
    current_a, current_b = ekv_curves([0.0], [0.0], vgs)
    with pytest.raises(matching.MatchingError, match="gm/ID peaks at .* below 40"):
        matching.readings(vgs, current_a, current_b, (40.0,))

    # the sweep ends before the curve falls to 2
    with pytest.raises(matching.MatchingError, match="gm/ID stays above 2 up to 0.6 V"):
        matching.readings(vgs[:301], current_a[:301], current_b[:301], (2.0,))


def test_crossing_is_read_above_the_peak_of_either_side():
    vgs = np.linspace(0.0, 1.0, 11)
    rising = np.array([5.0, 10, 20, 30, 25, 20, 15, 10, 5, 2, 1])
    assert matching.crossing(vgs, rising, 15.0, "x") == pytest.approx(0.6)
    # a second, lower hump after the first crossing does not move it
    humped = np.array([5.0, 10, 20, 30, 25, 20, 12, 18, 5, 2, 1])
    assert matching.crossing(vgs, humped, 15.0, "x") == pytest.approx(0.5 + 5 / 8 * 0.1)


def test_a_device_that_leaves_the_window_fails():
    vgs = np.round(np.arange(0.0, 1.2001, 0.002), 9)
    current_a, current_b = ekv_curves([0.4], [0.0], vgs)
    with pytest.raises(matching.MatchingError, match="leaves the window"):
        matching.readings(vgs, current_a, current_b, (15.0,))


def test_a_current_that_falls_inside_the_window_fails():
    vgs = np.round(np.arange(0.0, 1.2001, 0.002), 9)
    current_a, current_b = ekv_curves([0.0, 0.0], [0.0, 0.0], vgs)
    bias = matching.readings(vgs, current_a, current_b, (15.0,))[15.0]["vgs"]
    near = int(np.argmin(np.abs(vgs - bias)))
    current_b[near + 5, 1] = current_b[near - 5, 1]
    with pytest.raises(matching.MatchingError, match="sample 1 device b: the current does not rise steadily"):
        matching.readings(vgs, current_a, current_b, (15.0,))


# fit

def row(avt, abeta=1.0, correlation=0.0, samples=200):
    return {"avt_mv_um": avt, "abeta_pct_um": abeta, "vt_beta_correlation": correlation, "samples": samples}


def test_fit_by_hand():
    result = matching.fit([row(3.0, 1.0, 0.5), row(4.0, 1.0, -0.5)])
    assert result["avt_mv_um"] == pytest.approx(math.sqrt(12.5))
    assert result["avt_mv_um_error"] == pytest.approx(math.sqrt(12.5) / math.sqrt(2 * 2 * 199))
    assert result["avt_mv_um_spread"] == pytest.approx(1.0)
    # covariances 1.5 and -2 average to -0.25
    assert result["vt_beta_correlation"] == pytest.approx(-0.25 / math.sqrt(12.5))


def test_fit_spread_in_both_orders():
    rows = [row(3.0), row(5.0), row(4.0)]
    assert matching.fit(rows)["avt_mv_um_spread"] == matching.fit(rows[::-1])["avt_mv_um_spread"] == 2.0


@pytest.mark.parametrize("rows, message", [
    ([], "no size to fit"),
    ([row(3.0, samples=200), row(4.0, samples=100)], "different sample counts"),
])
def test_fit_without_even_sizes_fails(rows, message):
    with pytest.raises(matching.MatchingError, match=message):
        matching.fit(rows)


# deck and output

def test_deck_draws_mismatch_at_a_fixed_seed_of_each_size():
    kit = load_kit("sg13g2")
    plan = matching.make_plan(kit, "nmos", 4, 1.0, samples=3)
    deck = matching.make_deck(plan)
    assert "mos_tt_mismatch" in deck and f".option seed={plan['seed']}" in deck
    assert deck.count(" sg13_lv_nmos w=16u l=1u ng=4") == 6
    seeds = {matching.run_seed(kit, kind, fingers, length) for kind in ("nmos", "pmos")
             for fingers, length in matching.FIT_SIZES + (matching.CHECK_SIZE,)}
    assert len(seeds) == 2 * (len(matching.FIT_SIZES) + 1)
    assert matching.make_plan(kit, "nmos", 4, 1.0, samples=3)["seed"] == plan["seed"]


@pytest.mark.parametrize("fingers, length, samples, message", [
    (1, 0.35, 200, "nmos has no length 0.35 um"), (0, 1.0, 200, "at least one finger"),
    (1.5, 1.0, 200, "at least one finger"), (1, 1.0, 1, "at least two samples"),
])
def test_a_plan_off_the_kit_fails(fingers, length, samples, message):
    with pytest.raises((KitError, ValueError), match=message):
        matching.make_plan(load_kit("sg13g2"), "nmos", fingers, length, samples)


def write_pairs(path, plan, rows=None, drop=None):
    names = [f"i(v{side}{n})" for n in range(plan["samples"]) for side in "ab" if f"i(v{side}{n})" != drop]
    vgs = np.round(np.arange(0.0, plan["vdd"] + 1e-9, matching.VGS_STEP), 9)[:rows]
    lines = ["v-sweep " + " ".join(names)]
    lines += [f"{v:.6e} " + " ".join("1e-06" for _ in names) for v in vgs]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("rows, drop, message", [
    (-1, None, "rows up to"), (None, "i(vb1)", "no column i\\(vb1\\)"),
])
def test_cut_or_incomplete_output_fails(tmp_path, rows, drop, message):
    plan = matching.make_plan(load_kit("sg13g2"), "nmos", 1, 1.0, samples=2)
    write_pairs(tmp_path / "pairs.dat", plan, rows, drop)
    with pytest.raises(ValueError, match=message):
        matching.read_pairs(tmp_path / "pairs.dat", plan)


def test_garbled_output_fails(tmp_path):
    plan = matching.make_plan(load_kit("sg13g2"), "nmos", 1, 1.0, samples=2)
    write_pairs(tmp_path / "pairs.dat", plan)
    text = (tmp_path / "pairs.dat").read_text().replace("1e-06", "1e-0x6", 1)
    (tmp_path / "pairs.dat").write_text(text)
    with pytest.raises(ValueError, match="not a number"):
        matching.read_pairs(tmp_path / "pairs.dat", plan)


def test_small_run_draws_mismatch_and_a_plain_section_fails(tmp_path):
    kit = load_kit("sg13g2")
    plan, found = matching.measure(kit, "nmos", 1, 1.0, tmp_path / "drawn", samples=4)
    figures = matching.pelgrom(plan, found)
    assert figures["samples"] == 4
    assert 0.5 < figures["avt_mv_um"] < 50

    # the plain tt section draws nothing, so every pair reads alike
    plain = copy.deepcopy(kit)
    plain.data["spice"]["mismatch_sections"]["tt"] = plain.data["spice"]["sections"]["tt"]
    with pytest.raises(matching.MatchingError, match="no mismatch was drawn"):
        matching.measure(plain, "nmos", 1, 1.0, tmp_path / "plain", samples=4)
