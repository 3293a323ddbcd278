import math
import shutil

import numpy as np
import pytest

from kutsizer import tables

from conftest import project_copy

THERMAL = 0.0259 * 1.4


def exponential(vgs, shift=0.0, floor=0.0):
    """a subthreshold curve that turns square law above 0.5 V, shifted right by shift"""
    v = np.asarray(vgs) - shift
    weak = 1e-12 * np.exp(v / THERMAL)
    strong = 1e-12 * math.exp(0.5 / THERMAL) * (1 + (v - 0.5) / (2 * THERMAL)) ** 2
    return np.where(v < 0.5, weak, strong) + floor


@pytest.mark.parametrize("shift", [0.0025, -0.0031])
def test_shift_of_a_shifted_curve_in_both_senses(shift):
    vgs = np.round(np.arange(0.0, 1.8001, tables.SHIFT_VGS_STEP), 9)
    found, spread = tables.finger_shift(vgs, exponential(vgs), exponential(vgs, shift), "made-up")
    assert found == pytest.approx(shift, rel=0.01)
    assert spread < 0.1 * abs(shift)


def test_shift_of_a_leaking_unit_fails():
    vgs = np.round(np.arange(0.0, 0.2001, tables.SHIFT_VGS_STEP), 9)
    with pytest.raises(ValueError, match="made-up: the unit conducts above 1e-09 A/um with a gm/ID of at least 5 at "
                                         "only 0 sweep points"):
        tables.finger_shift(vgs, exponential(vgs), exponential(vgs, 0.002), "made-up")


def test_shift_of_a_device_off_the_unit_curve_fails():
    vgs = np.round(np.arange(0.0, 1.8001, tables.SHIFT_VGS_STEP), 9)
    with pytest.raises(ValueError, match="the wide device's density leaves the unit's curve"):
        tables.finger_shift(vgs, exponential(vgs), 1e6 * exponential(vgs), "made-up")


def made_up_table():
    table = tables.Table.__new__(tables.Table)
    table.l = np.array([0.15, 0.5])
    table.fingers = np.array([1.0, 2.0, 4.0])
    table.vth_shift = np.array([[0.0, -1.0e-3, -1.5e-3], [0.0, -2.0e-3, -3.0e-3]])
    return table


@pytest.mark.parametrize("length, fingers, expected", [
    (0.15, 1, 0.0), (0.15, 3, -1.0e-3 - 0.5e-3 * (1 / 2 - 1 / 3) / (1 / 2 - 1 / 4)),
    (0.15, 8, -1.5e-3 - 2.0e-3 * (1 / 4 - 1 / 8)), (0.325, 2, -1.5e-3), (0.5, 4, -3.0e-3),
])
def test_shift_by_hand(length, fingers, expected):
    assert made_up_table().shift(length, fingers) == pytest.approx(expected, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("fingers", [0.999, 0, math.nan])
def test_shift_of_less_than_one_finger_fails(fingers):
    with pytest.raises(ValueError, match="at least one finger"):
        made_up_table().shift(0.15, fingers)


def test_shift_outside_the_lengths_fails():
    with pytest.raises(tables.OutsideTable, match="l=0.1 is outside"):
        made_up_table().shift(0.1, 2)


def test_lookups_move_by_the_shift(reduced_tables, tmp_path):
    kit, folder = reduced_tables("sky130")
    table = tables.Table(tables.table_path(folder, "nmos", "tt"))
    table.vth_shift = np.zeros_like(table.vth_shift)
    table.vth_shift[:, -1] = -0.004
    plain = table.lookup(gm_id=15.0, l=0.15, vds=0.4)
    wide = table.lookup(gm_id=15.0, l=0.15, vds=0.4, fingers=table.fingers[-1])
    assert wide["vgs"] == pytest.approx(plain["vgs"] - 0.004, abs=1e-12)
    assert wide["id_w"] == plain["id_w"]
    moved = table.at_vgs(vgs=0.6 - 0.004, l=0.15, vds=0.4, fingers=table.fingers[-1])
    held = table.at_vgs(vgs=0.6, l=0.15, vds=0.4)
    assert moved["id_w"] == pytest.approx(held["id_w"], rel=1e-9)
    assert moved["vgs"] == pytest.approx(0.596, abs=1e-12)


def test_kit_tables_of_another_axis_fail(reduced_tables, tmp_path):
    _, folder = reduced_tables("sky130")
    kit = project_copy(tmp_path, "sky130")
    own = tmp_path / "build" / "sky130" / "tables"
    own.mkdir(parents=True)
    shutil.copy(tables.table_path(folder, "nmos", "tt"), own)
    with pytest.raises(ValueError, match=r"was swept at vsb \[0, 0.4, 0.8\], the kit now gives \[0, 0.1, 0.2, 0.3, "
                                         r"0.4, 0.6, 0.8\]: run 'kutsizer tables --kit sky130' again"):
        tables.load_table(kit, "nmos", "tt")
    assert tables.load_table(kit, "nmos", "tt", folder=own).vsb.tolist() == [0.0, 0.4, 0.8]


def test_table_without_the_shift_fails(reduced_tables, tmp_path):
    _, folder = reduced_tables("sky130")
    with np.load(tables.table_path(folder, "nmos", "tt")) as data:
        kept = {key: data[key] for key in data.files if key not in tables.SHIFT_KEYS}
    path = tmp_path / "nmos_tt.npz"
    np.savez(path, **kept)
    with pytest.raises(ValueError, match="missing arrays fingers, vth_shift, shift_spread"):
        tables.Table(path)


def test_truncated_shift_sweep_fails(reduced_tables, tmp_path):
    kit, folder = reduced_tables("sky130")
    plan = tables.make_plan(kit, "tt", ("nmos",), lengths=[0.15], vds=[0.4], vsb=[0.0], vgs_step=0.05)
    run = folder / "run" / "tt" / "nmos"
    lines = (run / "shift_nmos.dat").read_text().splitlines(keepends=True)
    (tmp_path / "shift_nmos.dat").write_text("".join(lines[:-3]))
    with pytest.raises(ValueError, match="rows up to .* where the sweep has 361 up to 1.8 V"):
        tables.parse_shift(tmp_path, plan)


def steep(count, rate=30.0, scale=1e-6):
    vgs = np.arange(count) * tables.SHIFT_VGS_STEP
    return vgs, scale * np.exp(rate * vgs)


@pytest.mark.parametrize("count, passes", [(tables.SHIFT_POINTS, True), (tables.SHIFT_POINTS - 1, False)])
def test_shift_needs_its_count_of_points(count, passes):
    vgs, unit = steep(count)
    if passes:
        assert tables.finger_shift(vgs, unit, unit, "made-up") == (0.0, 0.0)
        return
    with pytest.raises(ValueError, match=f"at only {count} sweep points"):
        tables.finger_shift(vgs, unit, unit, "made-up")


@pytest.mark.parametrize("scale, rate, passes", [(1.0e-9, 30.0, True), (0.999e-9, 30.0, False),
                                                 (1e-6, 5.01, True), (1e-6, 4.99, False)])
def test_shift_floor_and_slope_just_past(scale, rate, passes):
    vgs, unit = steep(tables.SHIFT_POINTS, rate, scale)
    if passes:
        assert tables.finger_shift(vgs, unit, unit, "made-up")[0] == 0.0
        return
    with pytest.raises(ValueError, match="sweep points"):
        tables.finger_shift(vgs, unit, unit, "made-up")


def test_shift_of_a_broken_steep_part_fails():
    vgs, unit = steep(2 * tables.SHIFT_POINTS)
    unit[tables.SHIFT_POINTS] = 1e-12
    with pytest.raises(ValueError, match="the unit's steep part holds only 4 sweep points in a row"):
        tables.finger_shift(vgs, unit, unit, "made-up")


class HeldTable:
    def __init__(self, plan, kind, **changes):
        device = plan["devices"][kind]
        self.meta = {"corner": plan["corner"], "kind": kind}
        self.vsb, self.vds, self.vgs = (np.array(plan[name]) for name in ("vsb", "vds", "vgs"))
        self.fingers, self.l = np.array(device["fingers"]), np.array(device["lengths"])
        for name, value in changes.items():
            setattr(self, name, np.array(value))


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"l": [0.15, 0.2]}, "holds the length 0.2 um, which the kit no longer gives"),
    ({"vds": [0.1, 0.4]}, r"was swept at vds \[0.1, 0.4\], the kit now gives 0.05 to 1.8 in 20 points"),
    ({"fingers": [1, 2, 4]}, r"was swept at fingers \[1, 2, 4\]"),
])
def test_kit_plan_check(tmp_path, changes, message):
    kit = project_copy(tmp_path, "sky130")
    table = HeldTable(tables.make_plan(kit, "tt", ("nmos",)), "nmos", **changes)
    if message is None:
        tables.check_plan(kit, table, "made-up.npz")
        return
    with pytest.raises(ValueError, match=message):
        tables.check_plan(kit, table, "made-up.npz")


def test_point_run_of_part_of_a_finger_fails(tmp_path):
    kit = project_copy(tmp_path, "sky130")
    with pytest.raises(ValueError, match="whole count of at least one finger, not 1.5"):
        tables.simulate_points(kit, "tt", "nmos", [{"l": 0.15, "vgs": 1, "vds": 1, "vsb": 0, "fingers": 1.5}],
                               tmp_path)


def test_shift_sweep_without_its_sentinel_fails(tmp_path, monkeypatch):
    kit = project_copy(tmp_path, "sky130")
    plan = tables.make_plan(kit, "tt", ("nmos",), lengths=[0.15], vds=[0.4], vsb=[0.0])
    monkeypatch.setattr(tables, "run_ngspice", lambda *args, **kwargs: "kutsizer sweep done")
    monkeypatch.setattr(tables, "parse_run", lambda folder, plan: {"nmos": {}})
    with pytest.raises(tables.SpiceError, match="stopped before the end of the finger shift sweep"):
        tables.run_corner(kit, plan, tmp_path / "run")
