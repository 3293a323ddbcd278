import json
import os

import numpy as np
import pytest

from kutsizer import tables
from kutsizer.kit import load_kit
from kutsizer.spice import SpiceError, run_ngspice

from conftest import REDUCED
from test_tables import damaged_copy, kit_with_spice


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


# axes

@pytest.mark.parametrize("step", [0.0049, 0.0501])
def test_vgs_step_just_outside_fails(step):
    with pytest.raises(ValueError, match="outside 5 to 50 mV"):
        tables.vgs_axis(1.8, step)


@pytest.mark.parametrize("step, count", [(0.005, 361), (0.05, 37)])
def test_vgs_step_at_its_bounds(step, count):
    axis = tables.vgs_axis(1.8, step)
    assert len(axis) == count and axis[0] == 0 and axis[-1] == 1.8


@pytest.mark.parametrize("fixed", [[], [0.0], [1.8001], [-0.1, 0.0]])
def test_empty_vds_axis_fails(fixed):
    with pytest.raises(ValueError, match="no VDS point"):
        tables.vds_axis(1.8, fixed, [])


def test_vds_axis_keeps_the_supply():
    assert list(tables.vds_axis(1.8, [1.8, 0.0001], [1.0])) == [0.0001, 1.8]


@pytest.mark.parametrize("vsb, message", [
    ([0.0, 1.8], "not below vdd"),
    ([0.0001, 0.4], "must start at 0 V"),
])
def test_vsb_axis_just_outside_fails(vsb, message):
    with pytest.raises(ValueError, match=message):
        tables.vsb_axis(1.8, vsb)


@pytest.mark.parametrize("freqs", [[1.0e3, 1.0e3], [1.0e3], [0.0, 1.0e3], [1.0e3, 1.0e8, 1.0e9], [1.0e8, 1.0e3]])
def test_bad_noise_frequencies_fail(kit, freqs):
    with pytest.raises(ValueError, match="two rising frequencies"):
        tables.make_plan(kit_with_spice(kit, table_noise_freqs=freqs), "tt", lengths=[0.15])


def test_noise_frequencies_barely_apart_pass(kit):
    plan = tables.make_plan(kit_with_spice(kit, table_noise_freqs=[1.0e3, 1.001e3]), "tt", lengths=[0.15])
    assert plan["noise_freqs"] == [1.0e3, 1.001e3]


# stored archives

def synthetic_table(folder, curves, kit_name="sky130", kind="nmos", corner="tt", vds=(0.2, 0.4)):
    """an archive whose gm/ID falls linearly over VGS 0 to 1 V from each curve's (high, low)"""
    vgs = np.linspace(0.0, 1.0, 11)
    lengths = np.array([0.2, 0.4][:len(curves)])
    shape = (len(lengths), 1, len(vds), len(vgs))
    arrays = {key: np.ones(shape) for key in tables.STORED_KEYS}
    for i, (high, low) in enumerate(curves):
        arrays["gm_id"][i] = np.linspace(high, low, len(vgs))
    arrays["id_w"] = np.broadcast_to(np.exp(vgs), shape).copy()
    meta = {"kit": kit_name, "kind": kind, "corner": corner, "temp": 27.0}
    path = tables.table_path(folder, kind, corner)
    np.savez_compressed(path, l=lengths, vsb=np.array([0.0]), vds=np.array(vds), vgs=vgs,
                        meta=np.array(json.dumps(meta)), fingers=np.array([1.0, 2.0]),
                        vth_shift=np.zeros((len(lengths), 2)), shift_spread=np.zeros((len(lengths), 2)), **arrays)
    return path


def test_gm_id_span_in_both_orders(tmp_path):
    first = tables.Table(synthetic_table(tmp_path, [(20.0, 2.0), (25.0, 3.0)]))
    second = tables.Table(synthetic_table(tmp_path, [(25.0, 3.0), (20.0, 2.0)]))
    assert first.gm_id_span(l=0.3, vds=0.3) == (3.0, 20.0)
    assert second.gm_id_span(l=0.3, vds=0.3) == (3.0, 20.0)
    assert first.lookup(gm_id=20.0, l=0.3, vds=0.3)["gm_id"] == 20.0
    with pytest.raises(ValueError, match="is not reached"):
        second.lookup(gm_id=20.0001, l=0.3, vds=0.3)


def test_gamma_undefined_where_gm_is_not_positive(tmp_path):
    table = tables.Table(synthetic_table(tmp_path, [(2.0, -1.0), (2.0, -1.0)]))
    assert np.isnan(table.at_vgs(vgs=0.9, l=0.3, vds=0.3)["gamma"])
    assert table.at_vgs(vgs=0.5, l=0.3, vds=0.3)["gamma"] > 0


def rewrite(path, change):
    with np.load(path, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    change(arrays)
    np.savez_compressed(path, **arrays)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda a: a.update(cgd_w=a["cgd_w"][:, :, :1]), "cgd_w has shape"),
    (lambda a: a.update(vds=np.array([0.2, 0.2])), "axis vds is not strictly rising"),
    (lambda a: a.update(l=np.array([0.4, 0.2])), "axis l is not strictly rising"),
    (lambda a: a["ft"].__setitem__((0, 0, 0, 3), np.nan), "ft holds values that are not finite"),
    (lambda a: a.pop("sth_w"), "missing arrays sth_w"),
    (lambda a: a.update(fingers=np.array([2.0, 4.0])), "the finger shift must rise from one finger"),
    (lambda a: a.update(fingers=np.array([1.0, 1.0])), "the finger shift must rise from one finger"),
    (lambda a: a.update(vth_shift=a["vth_shift"][:1]), "the finger shift must rise from one finger"),
    (lambda a: a["vth_shift"].__setitem__((1, 0), 1e-6), "with no shift there"),
    (lambda a: a["vth_shift"].__setitem__((1, 1), np.inf), "the finger shift must rise from one finger"),
])
def test_damaged_archive_fails(tmp_path, change, message):
    path = rewrite(synthetic_table(tmp_path, [(20.0, 2.0), (25.0, 3.0)]), change)
    with pytest.raises(ValueError, match=message):
        tables.Table(path)


@pytest.mark.parametrize("stored, asked, message", [
    (("sg13g2", "nmos", "tt"), ("sky130", "nmos", "tt"), "holds kit sg13g2, nmos, corner tt, not sky130, nmos, tt"),
    (("sky130", "pmos", "tt"), ("sky130", "nmos", "tt"), "holds kit sky130, pmos, corner tt, not sky130, nmos, tt"),
    (("sky130", "nmos", "slow_hot"), ("sky130", "nmos", "tt"), "corner slow_hot, not sky130, nmos, tt"),
])
def test_load_table_mismatch_fails(tmp_path, stored, asked, message):
    kit_name, kind, corner = stored
    path = synthetic_table(tmp_path, [(20.0, 2.0)], kit_name=kit_name, kind=kind, corner=corner)
    path.rename(tables.table_path(tmp_path, asked[1], asked[2]))
    with pytest.raises(ValueError, match=message):
        tables.load_table(load_kit(asked[0]), asked[1], asked[2], folder=tmp_path)


def test_load_table_of_matching_archive(tmp_path):
    synthetic_table(tmp_path, [(20.0, 2.0)])
    assert tables.load_table(load_kit("sky130"), "nmos", "tt", folder=tmp_path).meta["corner"] == "tt"


# lookup just outside the grid

@pytest.fixture(scope="module")
def reduced_nmos(reduced_tables):
    kit, folder = reduced_tables("sky130")
    return tables.load_table(kit, "nmos", "tt", folder=folder)


@pytest.mark.parametrize("name, value", [
    ("l", 0.1499), ("l", 1.0001), ("vds", 0.0999), ("vds", 0.9001), ("vsb", -0.0001), ("vsb", 0.8001),
])
def test_lookup_just_outside_grid_fails(reduced_nmos, name, value):
    request = {"l": 0.5, "vds": 0.4, "vsb": 0.0, name: value}
    with pytest.raises(ValueError, match=f"{name}={value} is outside the table's range"):
        reduced_nmos.lookup(gm_id=10, **request)
    with pytest.raises(ValueError, match=f"{name}={value} is outside the table's range"):
        reduced_nmos.at_vgs(vgs=0.9, **request)


def test_lookup_at_the_grid_edges_passes(reduced_nmos):
    for request in ({"l": 0.15, "vds": 0.1, "vsb": 0.0}, {"l": 1.0, "vds": 0.9, "vsb": 0.8}):
        assert reduced_nmos.at_vgs(vgs=1.8, **request)["id_w"] > 0


def test_gm_id_just_outside_span_fails(reduced_nmos):
    low, high = reduced_nmos.gm_id_span(l=0.5, vds=0.4)
    for gm_id in (high * 1.0001, low * 0.9999):
        with pytest.raises(ValueError, match="is not reached"):
            reduced_nmos.lookup(gm_id=gm_id, l=0.5, vds=0.4)
    for gm_id in (high, low):
        assert reduced_nmos.lookup(gm_id=gm_id, l=0.5, vds=0.4)["gm_id"] == gm_id


def test_at_vgs_just_above_supply_fails(reduced_nmos):
    with pytest.raises(ValueError, match="vgs=1.8001 is outside"):
        reduced_nmos.at_vgs(vgs=1.8001, l=0.5, vds=0.4)


# ngspice output scans

def fake_ngspice(folder, monkeypatch, output):
    binary = folder / "bin" / "ngspice"
    binary.parent.mkdir(parents=True)
    binary.write_text("#!/bin/sh\ncat <<'END'\n" + output + "\nEND\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xbad", "  error on line 3", "doAnalyses: Fatal: matrix"])
def test_ngspice_error_line_fails(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, f"Circuit: x\n{line}\ndone")
    with pytest.raises(SpiceError, match="reported an error"):
        run_ngspice("* x\n.end\n", tmp_path / "run", spiceinit=[])


@pytest.mark.parametrize("line", ["no errors found", "Note: error tolerance reltol=1e-3", "terror"])
def test_ngspice_line_naming_errors_passes(tmp_path, monkeypatch, line):
    fake_ngspice(tmp_path, monkeypatch, f"Circuit: x\n{line}\ndone")
    assert line in run_ngspice("* x\n.end\n", tmp_path / "run", spiceinit=[])


@pytest.mark.parametrize("text", ["", "kutsizer sweep don", "Kutsizer Sweep Done"])
def test_sweep_without_its_sentinel_fails(kit, tmp_path, monkeypatch, text):
    monkeypatch.setattr(tables, "run_ngspice", lambda *args, **kwargs: text)
    plan = tables.make_plan(kit, "tt", lengths=[0.15], vds=[0.4])
    with pytest.raises(SpiceError, match="stopped before the end of the sweep"):
        tables.run_corner(kit, plan, tmp_path)


def test_sweep_with_its_sentinel_goes_on_to_parse(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda *args, **kwargs: "kutsizer sweep done\n")
    plan = tables.make_plan(kit, "tt", lengths=[0.15], vds=[0.4])
    with pytest.raises(SpiceError, match="wrote no op.dat"):
        tables.run_corner(kit, plan, tmp_path)


# damaged noise

def zero_column(text, suffix, row):
    lines = text.splitlines(keepends=True)
    header = lines[0].split()
    fields = lines[row].split()
    for index, name in enumerate(header):
        if name.endswith(suffix):
            fields[index] = "0"
    lines[row] = " ".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("name", sorted(REDUCED))
def test_zero_flicker_noise_fails(reduced_tables, tmp_path, name):
    kit, built = reduced_tables(name)
    flicker = kit["spice"]["noise_flicker"][0]
    folder, plan = damaged_copy(built, tmp_path, "noise.dat", lambda text: zero_column(text, flicker, 4))
    with pytest.raises(ValueError, match="the flicker noise of .* is not positive in 1 of"):
        tables.parse_run(folder, plan)


# direct points

def test_points_at_grid_match_the_sweep(reduced_tables, tmp_path):
    kit, built = reduced_tables("sg13g2")
    table = tables.load_table(kit, "pmos", "tt", folder=built)
    sweep = REDUCED["sg13g2"]
    points = [{"l": 0.13, "vgs": 0.7, "vds": 0.3, "vsb": 0.0}, {"l": 1.0, "vgs": 0.45, "vds": 0.6, "vsb": 0.4}]
    results = tables.simulate_points(kit, "tt", "pmos", points, tmp_path)
    for point, result in zip(points, results):
        i, b, j = sweep["lengths"].index(point["l"]), sweep["vsb"].index(point["vsb"]), sweep["vds"].index(point["vds"])
        k = int(round(point["vgs"] / sweep["vgs_step"]))
        stored = {key: table.arrays[key][i, b, j, k] for key in tables.STORED_KEYS}
        width = result["w"]
        assert result["id"] == pytest.approx(stored["id_w"] * width, rel=1e-3)
        assert result["gm"] == pytest.approx(stored["gm_id"] * stored["id_w"] * width, rel=1e-3)
        assert result["cgg"] == pytest.approx(stored["cgg_w"] * width, rel=1e-3)
        assert result["cdd"] == pytest.approx(stored["cdd_w"] * width, rel=1e-3)


def test_points_of_nothing_fail(kit, tmp_path):
    with pytest.raises(ValueError, match="no bias point"):
        tables.simulate_points(kit, "tt", "nmos", [], tmp_path)
    with pytest.raises(ValueError, match="unknown device kind"):
        tables.simulate_points(kit, "tt", "nfet", [{"l": 0.15, "vgs": 1, "vds": 1, "vsb": 0}], tmp_path)


def test_points_without_their_sentinel_fail(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda *args, **kwargs: "kutsizer points don")
    with pytest.raises(SpiceError, match="stopped before the end of the point run"):
        tables.simulate_points(kit, "tt", "nmos", [{"l": 0.15, "vgs": 1, "vds": 1, "vsb": 0}], tmp_path)
