import numpy as np
import pytest

from kutsizer import tables

from conftest import FIGURES, SIZED_LENGTHS, listed_misses

LIMITS = {"id": 0.02, "gm": 0.02, "cgg": 0.05, "cdd": 0.05}
COUNT = 20
CORNERS = ("tt", "slow_hot", "fast_cold")
# swept finger counts of the shift and counts between them, up to the size of a csa input device
FINGERS = (1, 3, 4, 16, 24, 66)
VSB_MAX = 0.4
# under this density leakage sets the drain current, and no device of the design is biased there
FLOOR = 1e-9
# the curves reach nine in ten draws or more (the sky130 pmos at tt the fewest), so the cap only runs out
# on a table that has lost part of its range
DRAWS = 5 * COUNT
SEEDS = {("sky130", "nmos"): 130, ("sky130", "pmos"): 131, ("sg13g2", "nmos"): 1320, ("sg13g2", "pmos"): 1321}


def seed(kit, kind, corner):
    return SEEDS[(kit.name, kind)] * 10 + CORNERS.index(corner)


def bias_points(kit, kind, corner, count=2 * COUNT):
    """random points off the grid: VGS 0.35 to 1.5 V, VDS 0.15 to 1.6 V, both at most vdd, VSB up to 0.4 V and
    a drawn finger count"""
    vdd = float(kit.corner(corner)["vdd"])
    rng = np.random.default_rng(seed(kit, kind, corner))
    return [{"l": float(rng.choice(SIZED_LENGTHS[kit.name])), "vgs": float(rng.uniform(0.35, min(1.5, vdd))),
             "vds": float(rng.uniform(0.15, min(1.6, vdd))), "vsb": float(rng.uniform(0.0, VSB_MAX)),
             "fingers": int(rng.choice(FINGERS))} for _ in range(count)]


def gm_id_points(table, vdd, lengths, seed_, draws=DRAWS):
    """random gm/ID of 5 to 20 at random L, VDS, VSB and finger count, each where the curve reaches it"""
    rng = np.random.default_rng(seed_)
    points = []
    for _ in range(draws):
        length = float(rng.choice(lengths))
        vds = float(rng.uniform(0.15, min(1.6, vdd)))
        vsb = float(rng.uniform(0.0, VSB_MAX))
        fingers = int(rng.choice(FINGERS))
        gm_id = float(rng.uniform(5.0, 20.0))
        low, high = table.gm_id_span(l=length, vds=vds, vsb=vsb)
        if low <= gm_id <= high:
            point = table.lookup(gm_id=gm_id, l=length, vds=vds, vsb=vsb, fingers=fingers)
            points.append(({"l": length, "vgs": point["vgs"], "vds": vds, "vsb": vsb, "fingers": fingers}, point))
        if len(points) == COUNT:
            return points
    raise AssertionError(f"only {len(points)} of {COUNT} gm/ID points lie where the curves reach them after "
                         f"{draws} draws")


def above_floor(points, simulated, count=COUNT):
    """the first count drawn points whose simulated density lies at the floor or above"""
    kept = [(point, result) for point, result in zip(points, simulated) if result["id"] / result["w"] >= FLOOR]
    if len(kept) < count:
        raise AssertionError(f"only {len(kept)} of {len(points)} drawn points conduct {FLOOR:g} A/um or more, "
                             f"{count} are needed")
    return kept[:count]


def errors(predicted, simulated):
    """relative errors of a table point against a simulated device of its own finger count; cdd only for one
    finger, because wider devices share their drains"""
    width, fingers = simulated["w"], simulated["fingers"]
    current = predicted["id_w"] * width
    found = {"id": current / simulated["id"] - 1,
             "gm": predicted["gm_id"] * current / simulated["gm"] - 1,
             "cgg": tables.capacitance(predicted, "cgg", width, fingers) / simulated["cgg"] - 1}
    if fingers == 1:
        found["cdd"] = predicted["cdd_w"] * width / simulated["cdd"] - 1
    return found


def judge(name, kit, kind, pairs, figures=FIGURES):
    """misses must be exactly the listed ones, and the worst figures go to the summary"""
    worst = {key: 0.0 for key in LIMITS}
    missed = set()
    lines = []
    for n, (bias, predicted, simulated) in enumerate(pairs):
        error = errors(predicted, simulated)
        for key, value in error.items():
            if abs(value) > abs(worst[key]):
                worst[key] = value
        if any(abs(value) > LIMITS[key] for key, value in error.items()):
            label = f"{name}_{n:02d}"
            missed.add(label)
            lines.append(f"{label} at L={bias['l']:g} VGS={bias['vgs']:.3f} VDS={bias['vds']:.3f} "
                         f"VSB={bias.get('vsb', 0.0):.3f} {simulated['fingers']} fingers: "
                         + ", ".join(f"{key} {value:+.2%}" for key, value in error.items()))
    figures.append(f"table points {kit.name} {kind} {name.split('_', 3)[-1]}: worst "
                   + ", ".join(f"{key} {worst[key]:+.2%}" for key in LIMITS)
                   + f" over {len(pairs)} points, {len(missed)} missed")
    listed = listed_misses(f"{name}_")
    assert missed == listed, ("points past the limits that signoff/pending does not list, or listed points "
                              "that now pass: " + "; ".join(lines) + f" (listed: {sorted(listed)})")


# one point run for both tests of a kit, kind and corner
RUNS = {}


def point_run(kit, kind, corner, folder):
    key = (str(kit.root), kind, corner)
    if key not in RUNS:
        table = tables.load_table(kit, kind, corner)
        drawn = bias_points(kit, kind, corner)
        by_gm_id = gm_id_points(table, float(kit.corner(corner)["vdd"]), SIZED_LENGTHS[kit.name],
                                seed(kit, kind, corner) + 7)
        simulated = tables.simulate_points(kit, corner, kind, drawn + [bias for bias, _ in by_gm_id], folder)
        kept = above_floor(drawn, simulated[:len(drawn)])
        RUNS[key] = {"vgs": [(bias, table.at_vgs(**bias), result) for bias, result in kept],
                     "gmid": [(bias, point, result) for (bias, point), result in zip(by_gm_id, simulated[len(drawn):])]}
    return RUNS[key]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", tables.KINDS)
def test_random_bias_points_match_ngspice(sized_kit, kind, corner, tmp_path):
    pairs = point_run(sized_kit, kind, corner, tmp_path)["vgs"]
    judge(f"table_{sized_kit.name}_{kind}_{corner}_vgs", sized_kit, kind, pairs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", tables.KINDS)
def test_random_gm_id_points_match_ngspice(sized_kit, kind, corner, tmp_path):
    pairs = point_run(sized_kit, kind, corner, tmp_path)["gmid"]
    judge(f"table_{sized_kit.name}_{kind}_{corner}_gmid", sized_kit, kind, pairs)


def made_up(id_error=0.0, gm_error=0.0, cgg_error=0.0, cdd_error=0.0, fingers=1):
    simulated = {"id": 1.0, "gm": 1.0, "cgg": 1.0, "cdd": 1.0, "w": 1.0, "fingers": fingers}
    predicted = {"id_w": 1.0 + id_error, "gm_id": (1.0 + gm_error) / (1.0 + id_error), "cgg_w": 1.0 + cgg_error,
                 "cgg_e": 0.0, "cdd_w": 1.0 + cdd_error}
    return ({"l": 1.0, "vgs": 1.0, "vds": 1.0}, predicted, simulated)


class MadeUpKit:
    name = "nokit"


class LateTable:
    """a table whose curves reach every gm/ID from the given call of gm_id_span on, and none before"""

    def __init__(self, first):
        self.first = first
        self.calls = 0

    def gm_id_span(self, l, vds, vsb):
        self.calls += 1
        return (0.0, 100.0) if self.calls >= self.first else (0.0, 0.0)

    def lookup(self, gm_id, l, vds, vsb, fingers):
        return {"vgs": 0.5, "gm_id": gm_id}


@pytest.mark.parametrize("first, found", [(DRAWS - COUNT + 1, True), (DRAWS - COUNT + 2, False)])
def test_gm_id_draws_stop_at_the_cap(first, found):
    table = LateTable(first)
    if found:
        assert len(gm_id_points(table, 1.8, [0.15, 1.0], 1)) == COUNT and table.calls == DRAWS
        return
    with pytest.raises(AssertionError, match=f"only {COUNT - 1} of {COUNT} gm/ID points lie where the curves reach "
                                             f"them after {DRAWS} draws"):
        gm_id_points(table, 1.8, [0.15, 1.0], 1)
    assert table.calls == DRAWS


@pytest.mark.parametrize("errors_", [{"id_error": 0.0201}, {"id_error": -0.0201}, {"gm_error": 0.0201},
                                     {"gm_error": -0.0201}, {"cgg_error": 0.0501}, {"cgg_error": -0.0501},
                                     {"cdd_error": 0.0501}, {"cdd_error": -0.0501}])
def test_point_just_past_a_limit_is_a_miss(errors_):
    pairs = [made_up(), made_up(**errors_)]
    with pytest.raises(AssertionError, match=r"table_nokit_nmos_check_01 at L=1"):
        judge("table_nokit_nmos_check", MadeUpKit, "nmos", pairs, figures=[])


@pytest.mark.parametrize("order", [1, -1])
def test_points_just_inside_the_limits_pass(order):
    figures = []
    pairs = [made_up(id_error=0.0199, gm_error=-0.015, cdd_error=0.03), made_up(cgg_error=-0.0499),
             made_up(gm_error=0.0199, cdd_error=-0.0499)]
    judge("table_nokit_nmos_check", MadeUpKit, "nmos", pairs[::order], figures=figures)
    assert figures == ["table points nokit nmos check: worst id +1.99%, gm +1.99%, cgg -4.99%, cdd -4.99% over 3 "
                       "points, 0 missed"]


# the part of the gate capacitances that comes once a device, on wide devices

WIDE = {"sky130": {"nmos": (66, 0.25, 0.7, 0.6), "pmos": (19, 0.5, 0.9, 0.6)},
        "sg13g2": {"nmos": (67, 0.25, 0.36, 0.2), "pmos": (19, 0.25, 0.49, 0.43)}}


@pytest.mark.parametrize("kind", tables.KINDS)
def test_wide_device_capacitances_match_ngspice(sized_kit, kind, tmp_path):
    fingers, length, vgs, vds = WIDE[sized_kit.name][kind]
    table = tables.load_table(sized_kit, kind, "tt")
    point = table.at_vgs(vgs=vgs, l=length, vds=vds)
    (simulated,) = tables.simulate_points(sized_kit, "tt", kind, [{"l": length, "vgs": vgs, "vds": vds, "vsb": 0.0}],
                                          tmp_path, fingers=fingers)
    width = simulated["w"]
    for key in ("cgg", "cgd"):
        predicted = tables.capacitance(point, key, width, fingers)
        FIGURES.append(f"wide {sized_kit.name} {kind} {fingers} fingers: {key} {predicted * 1e15:.1f} fF against "
                       f"{simulated[key] * 1e15:.1f} fF, {point[key + '_w'] * width * 1e15:.1f} fF without the "
                       f"device part")
        assert predicted == pytest.approx(simulated[key], rel=0.05)


def test_capacitance_by_hand():
    point = {"cgd_w": 0.5e-15, "cgd_e": 0.4e-15}
    assert tables.capacitance(point, "cgd", 4.0, 1) == pytest.approx(2.0e-15)
    assert tables.capacitance(point, "cgd", 76.0, 19) == pytest.approx(38e-15 - 18 * 0.4e-15)
    with pytest.raises(ValueError, match="no capacitance cdd"):
        tables.capacitance(point, "cdd", 4.0, 1)
    with pytest.raises(ValueError, match="no capacitance of 0 fingers"):
        tables.capacitance(point, "cgd", 4.0, 0)


def test_floor_keeps_points_in_draw_order():
    points = [{"n": n} for n in range(4)]
    simulated = [{"id": FLOOR * 0.999, "w": 1.0}, {"id": FLOOR * 2.0, "w": 2.0}, {"id": FLOOR * 1.001, "w": 1.0},
                 {"id": 1e-3, "w": 1.0}]
    kept = above_floor(points, simulated, count=2)
    assert [point["n"] for point, _ in kept] == [1, 2]
    with pytest.raises(AssertionError, match="only 3 of 4 drawn points conduct 1e-09 A/um or more, 4 are needed"):
        above_floor(points, simulated, count=4)


def test_wide_points_judge_no_drain_capacitance():
    (_, predicted, simulated) = made_up(cdd_error=0.5, fingers=4)
    assert set(errors(predicted, simulated)) == {"id", "gm", "cgg"}
    judge("table_nokit_nmos_check", MadeUpKit, "nmos", [made_up(cdd_error=0.5, fingers=4)], figures=[])
    with pytest.raises(AssertionError, match="table_nokit_nmos_check_00 at L=1 .* 4 fingers: id \\+0.00%, gm "
                                             "\\+0.00%, cgg -5.01%"):
        judge("table_nokit_nmos_check", MadeUpKit, "nmos", [made_up(cgg_error=-0.0501, fingers=4)], figures=[])
