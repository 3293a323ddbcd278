import pytest

from kutsizer import cli, sizing
from kutsizer.blocks import channel, csa
from kutsizer.kit import KitError, load_kit
from kutsizer.tables import OutsideTable, load_table

from conftest import ROOT

# made-up search: figures of every candidate at slow_hot, every other corner at PASSING
PASSING = {"margin": 0.1, "loss": 0.05, "peaking": 6.5, "snr": 15.0}
GRID = [0.2, 0.4, 0.6]


def made_up(monkeypatch, figures, gm_ids=(16.0,), outside=(), short=(), swingless=(), past=()):
    """the kit and design of a search whose sizing and noise model are replaced by a table of figures

    figures maps (current in mA, gm/ID) to the figures at slow_hot that differ from PASSING, and to
    the current in mA that the whole source units give as "units" where it differs from the grid's.
    A grid point in outside leaves the tables, one in short lacks headroom at tt, one in past needs
    a density past the table at fast_cold, and a current in swingless leaves the feedback without
    swing.
    """
    kit = load_kit("sky130", root=ROOT)
    design = sizing.read_design(kit)
    design["noise"] |= {"input_currents_ma": GRID, "input_gm_ids": list(gm_ids), "input_lengths": [0.15],
                        "nmos_cascode_lengths": [0.15], "pmos_cascode_lengths": [0.5], "cf_scales": [1.0],
                        "tau_s_ns": [2.0], "snr_spec": 10.0, "design_margin": 0.25, "peaking_max_ns": 7.0,
                        "charge_loss_max": 0.1}

    def figure(trial, corner, name):
        point = (trial["csa"]["input_current_ma"], trial["csa"]["input_gm_id"])
        return figures.get(point, {}).get(name, PASSING[name]) if corner == "slow_hot" else PASSING[name]

    def size_csa(kit, trial, corner="tt", fingers=None):
        point = (trial["csa"]["input_current_ma"], trial["csa"]["input_gm_id"])
        if point in outside:
            with csa.asking("MIN", corner):
                raise OutsideTable("gm/ID=40 1/V is not reached")
        if point in short:
            raise csa.NoHeadroom("MCP at tt: no headroom", "MCP", "tt", -0.03)
        return {"current_in": figures.get(point, {}).get("units", point[0]) * 1e-3, "trial": trial}

    def headroom(kit, trial, first, corner):
        if (trial["csa"]["input_current_ma"], trial["csa"]["input_gm_id"]) in past and corner == "fast_cold":
            with csa.asking("MCN", corner):
                raise OutsideTable("current density 1.219e-06 A/um lies outside the table at l=0.25")
        return {"corner": corner, "margin": {"MCN": figure(trial, corner, "margin")}, "swing": 0.5}

    def size_feedback(kit, trial, first, swing, scale=1.0):
        if trial["csa"]["input_current_ma"] in swingless:
            raise csa.NoHeadroom("the csa output has no swing (-0.010 V)", "out", None, -0.01)
        return {"scale": scale}

    def noise_stage(kit, trial, first, room, feedback):
        return {"trial": trial, "corner": room["corner"]}

    def corner_row(kit, trial, corner, stage, loss, tau):
        return {"corner": corner, "snr_4fc": figure(stage["trial"], corner, "snr"),
                "peaking_ns": figure(stage["trial"], corner, "peaking"), "charge_loss": loss}

    monkeypatch.setattr(csa, "corner_tables", lambda kit, corner: None)
    monkeypatch.setattr(csa, "size_csa", size_csa)
    monkeypatch.setattr(csa, "headroom", headroom)
    monkeypatch.setattr(csa, "size_feedback", size_feedback)
    monkeypatch.setattr(csa, "noise_stage", noise_stage)
    monkeypatch.setattr(csa, "corner_row", corner_row)
    monkeypatch.setattr(csa.noise, "csa_response", lambda stage, pulse: stage)
    monkeypatch.setattr(csa.noise, "charge_loss", lambda stage: figure(stage["trial"], stage["corner"], "loss"))
    monkeypatch.setattr(csa.noise, "shares", lambda response, tau, gain, density: dict(LEADING))
    return kit, design


# shares of a noise budget that the input device leads
LEADING = {"MIN": 0.6, "RF": 0.2, "shaper": 0.2}


# the limit that set the current

@pytest.mark.parametrize("lowest, below, text", [
    ({"peaking": 7.3}, {"snr": 12.31}, "the snr, 12.31 against 12.50 at 0.400 mA (slow_hot)"),
    ({"snr": 11.0}, {"peaking": 7.3}, "the peaking time, 7.30 ns against 7.00 ns at 0.400 mA (slow_hot)"),
])
def test_limit_that_set_the_current(monkeypatch, lowest, below, text):
    kit, design = made_up(monkeypatch, {(0.2, 16.0): lowest, (0.4, 16.0): below})
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.6
    assert found["set_by"]["text"] == text
    assert found["set_by"]["current_ma"] == 0.4


@pytest.mark.parametrize("first, second", [(12.31, 12.2), (12.2, 12.31)])
def test_limit_that_set_the_current_keeps_the_best_figure_in_both_orders(monkeypatch, first, second):
    kit, design = made_up(monkeypatch, {(0.4, 16.0): {"snr": first}, (0.4, 18.0): {"snr": second},
                                        (0.2, 16.0): {"snr": 12.45}, (0.2, 18.0): {"snr": 12.45}},
                          gm_ids=(16.0, 18.0))
    found = csa.search(kit, design)
    assert found["set_by"]["text"] == "the snr, 12.31 against 12.50 at 0.400 mA (slow_hot)"


@pytest.mark.parametrize("first, second", [({"peaking": 7.01}, {"snr": 9.0}), ({"snr": 9.0}, {"peaking": 7.01})])
def test_limit_met_later_in_the_search_sets_the_current_in_both_orders(monkeypatch, first, second):
    kit, design = made_up(monkeypatch, {(0.4, 16.0): first, (0.4, 18.0): second}, gm_ids=(16.0, 18.0))
    design["noise"]["input_currents_ma"] = [0.4, 0.6]
    found = csa.search(kit, design)
    assert found["set_by"]["text"] == "the snr, 9.00 against 12.50 at 0.400 mA (slow_hot)"


@pytest.mark.parametrize("rounded", [{"units": 0.65}, {"units": 0.6, "snr": 14.5}])
def test_whole_source_units_set_the_current(monkeypatch, rounded):
    # a candidate of 0.4 mA that carries more than the chosen 0.6 mA is never reached, and one that
    # carries as much passes but loses on its snr
    kit, design = made_up(monkeypatch, {(0.4, 16.0): {"snr": 12.0}, (0.4, 18.0): rounded, (0.6, 16.0): {"snr": 16.0},
                                        (0.6, 18.0): {"snr": 16.0}, (0.2, 16.0): {"snr": 12.0},
                                        (0.2, 18.0): {"snr": 12.0}}, gm_ids=(16.0, 18.0))
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.6
    assert found["set_by"] == {"limit": "units", "current_ma": 0.4,
                               "text": "the whole source units, which give candidates of 0.400 mA no less current "
                                       "than the chosen one"}


def test_lowest_current_of_the_grid_sets_itself(monkeypatch):
    kit, design = made_up(monkeypatch, {})
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.2
    assert found["set_by"] == {"limit": "grid", "text": "the lowest current of the grid, 0.200 mA"}


def test_grid_point_below_that_leaves_the_tables_sets_the_current(monkeypatch):
    kit, design = made_up(monkeypatch, {}, outside={(0.2, 16.0)})
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.4
    assert found["set_by"]["text"] == "the tables at 0.200 mA (MIN at tt: gm/ID=40 1/V is not reached)"


def test_density_past_the_table_in_the_headroom_check_counts_as_tables(monkeypatch):
    kit, design = made_up(monkeypatch, {}, past={(0.2, 16.0)})
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.4
    assert (found["tally"]["dropped"]["tables"], found["tally"]["dropped"]["headroom"]) == (1, 0)
    assert found["set_by"]["text"] == ("the tables at 0.200 mA (MCN at fast_cold: current density 1.219e-06 A/um "
                                       "lies outside the table at l=0.25)")


# limits just past

@pytest.mark.parametrize("name, passes, fails", [("snr", 12.5, 12.49), ("peaking", 7.0, 7.01),
                                                 ("loss", 0.0999, 0.1), ("margin", 0.001, 0.0)])
def test_each_limit_just_past(monkeypatch, name, passes, fails):
    kit, design = made_up(monkeypatch, {(0.2, 16.0): {name: fails}, (0.4, 16.0): {name: passes}})
    found = csa.search(kit, design)
    assert found["design"]["csa"]["input_current_ma"] == 0.4
    assert found["set_by"]["current_ma"] == 0.2


# what a failed search names

@pytest.mark.parametrize("figures, closest", [
    ({(0.2, 16.0): {"snr": 10.0}, (0.4, 16.0): {"snr": 11.0}, (0.6, 16.0): {"snr": 10.5}},
     "the snr, 11.00 against 12.50 at 0.400 mA (slow_hot)"),
    ({(0.2, 16.0): {"peaking": 7.5}, (0.4, 16.0): {"peaking": 7.2}, (0.6, 16.0): {"peaking": 7.3}},
     "the peaking time, 7.20 ns against 7.00 ns at 0.400 mA (slow_hot)"),
    ({(0.2, 16.0): {"loss": 0.15}, (0.4, 16.0): {"loss": 0.12}, (0.6, 16.0): {"loss": 0.2}},
     "the charge loss, 0.120 against 0.100 at 0.400 mA (slow_hot)"),
    ({(0.2, 16.0): {"margin": -0.05}, (0.4, 16.0): {"margin": -0.02}, (0.6, 16.0): {"margin": -0.04}},
     "the headroom, a margin of -20 mV against 0 mV at 0.400 mA (MCN at slow_hot)"),
    ({(0.2, 16.0): {"snr": 8.0}, (0.4, 16.0): {"peaking": 7.01}, (0.6, 16.0): {"margin": -0.001}},
     "the snr, 8.00 against 12.50 at 0.200 mA (slow_hot)"),
])
def test_failed_search_names_the_closest_limit(monkeypatch, figures, closest):
    kit, design = made_up(monkeypatch, figures)
    with pytest.raises(ValueError) as failure:
        csa.search(kit, design)
    assert str(failure.value) == (f"no candidate of the noise search passes every limit: the closest was {closest}, "
                                  f"the grid ends at 0.600 mA (first pass, stand-in shaper)")


def test_failed_search_names_the_output_swing(monkeypatch):
    kit, design = made_up(monkeypatch, {}, swingless=set(GRID))
    with pytest.raises(ValueError, match="the closest was the output swing, -10 mV against 0 mV at 0.200 mA "
                                         "\\(tt\\), the grid ends at 0.600 mA \\(first pass, stand-in shaper\\)$"):
        csa.search(kit, design)


def test_failed_second_pass_says_so(monkeypatch):
    kit, design = made_up(monkeypatch, {(current, 16.0): {"snr": 11.0} for current in GRID})
    joined = csa.joined(design, {"shaper_noise_nv": {"tt": 12.0, "slow_hot": 14.0, "fast_cold": 10.0},
                                 "shaper_input_ff": 120.0})
    with pytest.raises(ValueError, match="the grid ends at 0.600 mA \\(second pass, joined shaper\\)$"):
        csa.search(kit, joined)


def test_search_with_every_grid_point_outside_names_the_closest(monkeypatch):
    kit, design = made_up(monkeypatch, {}, outside={(0.2, 16.0), (0.4, 16.0)}, short={(0.6, 16.0)})
    with pytest.raises(ValueError) as failure:
        csa.search(kit, design)
    assert str(failure.value) == ("no candidate of the noise search lies inside the tables with headroom: 2 outside "
                                  "the tables, 1 without headroom, the closest was the headroom, a margin of -30 mV "
                                  "against 0 mV at 0.600 mA (MCP at tt), the grid ends at 0.600 mA (first pass, "
                                  "stand-in shaper)")


def test_closest_of_no_mark_fails():
    with pytest.raises(ValueError, match="no limit turned a choice away"):
        csa.closest({})


# the gm/ID scan follows the table

def test_scan_reaches_past_26_within_the_table(sized_kit):
    table = load_table(sized_kit, "nmos", "fast_cold")
    low, high = table.gm_id_span(l=0.25, vds=0.2)
    assert high > 27.0
    density = table.lookup(gm_id=27.0, l=0.25, vds=0.2)["id_w"]
    assert sizing.at_current(table, density, 0.25, 0.2)["gm_id"] == pytest.approx(27.0, abs=0.01)

    # the least density of the table is at the top of its span
    least = table.lookup(gm_id=high, l=0.25, vds=0.2)["id_w"]
    assert sizing.at_current(table, least * 1.001, 0.25, 0.2)["gm_id"] == pytest.approx(high, abs=0.01)
    with pytest.raises(OutsideTable, match="lies outside the table at l=0.25 vds=0.200 vsb=0.000"):
        sizing.at_current(table, least * 0.999, 0.25, 0.2)


def test_scan_covers_the_span(sized_kit):
    table = load_table(sized_kit, "nmos", "tt")
    low, high = table.gm_id_span(l=0.5, vds=0.4)
    scan = sizing.gm_id_scan(table, 0.5, 0.4)
    assert scan[0] == low and scan[-1] == high
    assert max(scan[1:] - scan[:-1]) <= sizing.SCAN_STEP + 1e-9
    assert high - scan[-2] < 0.01


# the half-width copy

def test_half_width_failure_names_the_copy_device_and_corner(sized_kit):
    table = load_table(sized_kit, "nmos", "fast_cold")
    with pytest.raises(ValueError) as failure:
        with csa.half_width_copy(33, "headroom check"):
            with csa.asking("MCN", "fast_cold"):
                sizing.at_current(table, 1e3, 0.25, 0.2)
    assert str(failure.value).startswith("the half-width copy (33 input fingers) fails its headroom check, MCN at "
                                         "fast_cold: current density 1.000e+03 A/um lies outside the table at l=0.25")


def test_half_width_sizing_past_the_tables_names_the_copy(sized_kit, sized):
    design = sizing.read_design(sized_kit)
    first = csa.size_csa(sized_kit, design)
    design["csa"]["input_vds"] = 0.75 * float(sized_kit["vdd"])
    with pytest.raises(ValueError, match=f"the half-width copy \\({first['fingers_in'] // 2} input fingers\\) fails "
                                         f"its sizing, MCN at tt: v(ds|sb)=.* is outside the table's range"):
        csa.half_width_rows(sized_kit, design, first, [], None, 2e-9)


def test_half_width_failure_without_a_device_is_raised_unchanged():
    with pytest.raises(OutsideTable, match="^l=5 is outside$"):
        with csa.half_width_copy(10, "sizing"):
            raise OutsideTable("l=5 is outside")


# the summary of kutsizer size

def test_summary_lines(sized):
    typical = next(row for row in sized["bias"]["corners"] if row["corner"] == "tt")
    total = (typical["csa"]["current_ma"] + sized["shaper"]["figures"]["supply_current_ua"] / 1e3
             + typical["supply_ua"] / 1e3 + typical["currents"]["ibias"] * 1e3)
    worst = min(sized["csa"]["noise"]["corners"], key=lambda row: row["snr_4fc"])
    lines = channel.summary(sized)
    figures = sized["csa"]["figures"]
    assert lines[0] == f"chosen design of {sized['kit']}:"
    assert [line.split("  ")[1] for line in lines[1:]] == ["input current", "input gm/ID", "input length", "CF", "RF",
                                                           "tau_s", "channel current", "worst snr", "current set by"]
    assert lines[1].endswith(f"{figures['input_current_ma']:.3f} mA")
    assert lines[3].endswith(f"{sized['csa']['devices']['MIN']['l']:g} um")
    assert lines[4].endswith(f"{figures['cf_ff']:.0f} fF")
    assert f"  {total:.3f} mA at tt (csa as biased " in lines[7]
    assert lines[8].endswith(f"{worst['snr_4fc']:.2f} at {worst['corner']} against 12.50")
    assert lines[9].endswith(sized["csa"]["noise"]["set_by"]["text"])


def test_summary_without_the_bias_fails(sized):
    with pytest.raises(KitError, match="the sizes lack 'bias', which the summary of the chosen design reads"):
        channel.summary({key: value for key, value in sized.items() if key != "bias"})


def test_size_step_prints_the_summary(monkeypatch, capsys, sized):
    monkeypatch.setattr(sizing, "run", lambda kit, registry: sized)
    assert cli.main(["size", "--kit", sized["kit"]]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == channel.summary(sized)


# the noise budget

def budget_row(corner, input_share, shaper_share, other=0.1):
    rest = (1 - input_share - shaper_share - other) / 2
    return {"corner": corner, "shares": {"MIN": input_share, "shaper": shaper_share, "RF": other, "MSB": rest,
                                         "MSC": rest}}


@pytest.mark.parametrize("shaper_share, passes", [(0.249, True), (0.251, False)])
def test_budget_shaper_share_just_past(shaper_share, passes):
    margin, corner = csa.budget_margin([budget_row("tt", 0.5, shaper_share)], 0.25)
    assert (margin >= 0) == passes and corner == "tt"


@pytest.mark.parametrize("input_share, passes", [(0.241, True), (0.239, False)])
def test_budget_input_device_must_lead(input_share, passes):
    # the shaper takes 0.24 and the input device must carry more
    margin, _ = csa.budget_margin([budget_row("tt", input_share, 0.24, other=0.2)], 0.25)
    assert (margin >= 0) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_budget_takes_the_worst_corner_in_both_orders(order):
    rows = [budget_row("slow_hot", 0.5, 0.24), budget_row("fast_cold", 0.5, 0.20)][::order]
    margin, corner = csa.budget_margin(rows, 0.25)
    assert corner == "slow_hot" and margin == pytest.approx(0.01)


def test_budget_without_the_input_device_fails():
    row = budget_row("tt", 0.5, 0.2)
    del row["shares"]["MIN"]
    with pytest.raises(ValueError, match="the noise shares at tt lack the input device or the shaper"):
        csa.budget_margin([row], 0.25)
    with pytest.raises(ValueError, match="no corner"):
        csa.budget_margin([], 0.25)


def test_failed_budget_names_the_noise_budget(monkeypatch):
    kit, design = made_up(monkeypatch, {})
    monkeypatch.setattr(csa.noise, "shares", lambda response, tau, gain, density: {"MIN": 0.3, "RF": 0.3,
                                                                                   "shaper": 0.4})
    joined = csa.joined(design, {"shaper_noise_nv": {"tt": 12.0, "slow_hot": 14.0, "fast_cold": 10.0},
                                 "shaper_input_ff": 120.0})
    with pytest.raises(ValueError, match=r"the closest was the noise budget, a margin of -15.0 points against 0"):
        csa.search(kit, joined)
    # the first pass holds a stand-in for the shaper's noise and does not judge the budget
    assert csa.search(kit, design)["first"]["current_in"] > 0
