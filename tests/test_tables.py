"""gm/ID tables: a reduced sweep (tt, two lengths, two VDS, 50 mV VGS steps) checked
against a separate ngspice run of single devices, plus the failure paths."""

import json
import re
import shutil

import numpy as np
import pytest

from kutsizer import tables
from kutsizer.cli import main as cli_main
from kutsizer.kit import KitError, load_kit
from kutsizer.spice import SpiceError, run_ngspice

LENGTHS = [0.15, 1.0]
VDS = [0.4, 0.9]
STEP = 0.05
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    paths = tables.build(kit, corners=["tt"], lengths=LENGTHS, vds=VDS, vgs_step=STEP, out_dir=folder)
    assert sorted(p.name for p in paths) == ["nmos_tt.npz", "pmos_tt.npz"]
    return folder


def table(kit, built, kind):
    return tables.load_table(kit, kind, "tt", folder=built)


def test_archive_layout(kit, built):
    with np.load(built / "nmos_tt.npz", allow_pickle=False) as data:
        assert list(data["l"]) == LENGTHS
        assert list(data["vds"]) == VDS
        assert len(data["vgs"]) == round(1.8 / STEP) + 1
        shape = (len(LENGTHS), len(VDS), len(data["vgs"]))
        for key in tables.STORED_KEYS:
            assert data[key].shape == shape, key
            assert np.all(np.isfinite(data[key])), key
        meta = json.loads(str(data["meta"]))
    assert meta["kit"] == "sky130" and meta["corner"] == "tt" and meta["temp"] == 27
    assert meta["model"] == "sky130_fd_pr__nfet_01v8" and meta["finger_width"] == 4.0


# ------------------------------------------------------------ a separate simulation

DIRECT_FREQ = 1.0e5   # neither of the table's noise frequencies


def direct_run(kit, kind, length, vgs, vds, folder):
    """one device, written out by hand: ID at the bias, ID at VGS +- 1 mV, and the
    drain current noise (0 V sense source, CCVS of 1 ohm) at DIRECT_FREQ"""
    model = kit.device(kind)["model"]
    s = -1 if kind == "pmos" else 1
    lib = kit.path(kit["spice"]["lib"])
    deck = f"""* direct check of one {kind}
.lib "{lib}" tt
.temp 27
vg g 0 dc {s * vgs} ac 1
vd d 0 dc {s * vds}
vsense d dd 0
xm dd g 0 0 {model} l={length} w=4 nf=1
hout out 0 vsense 1
.control
op
let id0 = i(vsense)
let gmint = @m.xm.m{model}[gm]
print id0 gmint
alter vg dc = {s * vgs + 0.001}
op
let idup = i(vsense)
print idup
alter vg dc = {s * vgs - 0.001}
op
let iddown = i(vsense)
print iddown
alter vg dc = {s * vgs}
noise v(out) vg lin 1 {DIRECT_FREQ} {DIRECT_FREQ}
let sout = onoise_spectrum
print sout
.endc
.end
"""
    text = run_ngspice(deck, folder, name="direct", spiceinit=kit["spice"]["init"])
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", text, flags=re.M))
    values = {name: float(found[name]) for name in ("id0", "gmint", "idup", "iddown", "sout")}
    return {
        "id": abs(values["id0"]),
        "gm": abs(values["idup"] - values["iddown"]) / 0.002,
        "gm_intrinsic": abs(values["gmint"]),
        "noise": values["sout"] ** 2,   # A^2/Hz
    }


@pytest.mark.parametrize("kind, length, vgs, vds", [("nmos", 0.15, 0.8, 0.9), ("pmos", 1.0, 1.0, 0.4)])
def test_point_matches_direct_simulation(kit, built, tmp_path, kind, length, vgs, vds):
    t = table(kit, built, kind)
    i, j, k = LENGTHS.index(length), VDS.index(vds), int(round(vgs / STEP))
    assert t.vgs[k] == pytest.approx(vgs)
    width = t.meta["finger_width"]
    stored = {key: t.arrays[key][i, j, k] for key in tables.ARRAY_KEYS}
    direct = direct_run(kit, kind, length, vgs, vds, tmp_path)
    id_table = stored["id_w"] * width
    gm_table = stored["gm_id"] * id_table
    assert id_table == pytest.approx(direct["id"], rel=0.01)
    # the table holds the terminal gm (with the model's series resistances), which is
    # the finite difference of the terminal current, a little below ngspice's @m[gm]
    assert gm_table == pytest.approx(direct["gm"], rel=0.01)
    assert 0.9 * direct["gm_intrinsic"] < gm_table <= direct["gm_intrinsic"] * 1.001
    f, fref = DIRECT_FREQ, t.meta["flicker_fref"]
    noise_table = stored["sth_w"] * width + stored["sfl_w"] * width / f * (fref / f) ** (stored["ef"] - 1)
    assert noise_table == pytest.approx(direct["noise"], rel=0.02)


# ------------------------------------------------------------ noise sanity

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", LENGTHS)
def test_thermal_noise_near_long_channel_estimate(kit, built, kind, length):
    """sth = 4 k T gamma gm in strong inversion with gamma of order one.  The sky130
    models (BSIM4 tnoimod=1, rnoia 0.94) give gamma near 2 for the nfet and near 1 for
    the pfet at gm/ID = 8; a wrong width, square or unit would be far outside."""
    t = table(kit, built, kind)
    point = t.lookup(gm_id=8, l=length, vds=0.9)
    gm_w = point["gm_id"] * point["id_w"]
    gamma = point["sth_w"] / (4 * BOLTZMANN * (27 + 273.15) * gm_w)
    assert gamma == pytest.approx(point["gamma"], rel=0.02)
    assert 0.5 < gamma < 2.5
    # flicker: positive, and its corner frequency above 1 kHz for these small devices
    assert point["sfl_w"] > 0 and 0.7 < point["ef"] < 1.3
    corner = (point["sfl_w"] / point["sth_w"] * t.meta["flicker_fref"] ** (point["ef"] - 1)) ** (1 / point["ef"])
    assert corner > 1e3


# ------------------------------------------------------------ lookup

def test_lookup_at_table_point_returns_stored_values(kit, built):
    t = table(kit, built, "nmos")
    i, j = 0, 1
    k = int(t.branch(i, j)[5])
    stored = {key: t.arrays[key][i, j, k] for key in tables.ARRAY_KEYS}
    by_gm_id = t.lookup(gm_id=stored["gm_id"], l=LENGTHS[i], vds=VDS[j])
    by_vgs = t.at_vgs(vgs=t.vgs[k], l=LENGTHS[i], vds=VDS[j])
    for key in tables.LOOKUP_KEYS:
        assert key in by_gm_id and key in by_vgs
        assert by_gm_id[key] == pytest.approx(stored[key], rel=1e-9, abs=1e-30), key
        assert by_vgs[key] == pytest.approx(stored[key], rel=1e-9, abs=1e-30), key


def test_lookup_between_points_lies_between(kit, built):
    t = table(kit, built, "pmos")
    low = t.lookup(gm_id=10, l=0.15, vds=0.4)
    high = t.lookup(gm_id=10, l=1.0, vds=0.4)
    mid = t.lookup(gm_id=10, l=0.5, vds=0.4)
    assert min(low["id_w"], high["id_w"]) <= mid["id_w"] <= max(low["id_w"], high["id_w"])
    assert mid["gm_id"] == 10


@pytest.mark.parametrize("request_", [
    {"gm_id": 10, "l": 0.1, "vds": 0.4},
    {"gm_id": 10, "l": 1.5, "vds": 0.4},
    {"gm_id": 10, "l": 0.5, "vds": 0.2},
    {"gm_id": 10, "l": 0.5, "vds": 1.8},
    {"gm_id": 60, "l": 0.5, "vds": 0.4},
    {"gm_id": 0.2, "l": 0.5, "vds": 0.4},
    {"gm_id": -3, "l": 0.5, "vds": 0.4},
    {"gm_id": float("nan"), "l": 0.5, "vds": 0.4},
])
def test_lookup_outside_range_fails(kit, built, request_):
    t = table(kit, built, "nmos")
    with pytest.raises(ValueError):
        t.lookup(**request_)


def test_at_vgs_outside_range_fails(kit, built):
    t = table(kit, built, "nmos")
    with pytest.raises(ValueError, match="vgs"):
        t.at_vgs(vgs=2.0, l=0.5, vds=0.4)


def test_missing_table_fails(kit, tmp_path):
    with pytest.raises(ValueError, match="kutsizer tables"):
        tables.load_table(kit, "nmos", "tt", folder=tmp_path)


# ------------------------------------------------------------ kit errors

def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        tables.build("nokit", out_dir=tmp_path)
    with pytest.raises(KitError, match="nokit"):
        tables.load_table("nokit", "nmos", "tt")
    assert cli_main(["tables", "--kit", "nokit"]) == 1


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(KitError, match="no corner"):
        tables.build(kit, corners=["typical"], out_dir=tmp_path)


def test_missing_pdk_root_fails(kit, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        tables.build(kit, corners=["tt"], lengths=[0.15], vds=[0.4], out_dir=tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))   # a folder without the kit
    with pytest.raises(KitError, match="does not exist"):
        tables.build(kit, corners=["tt"], lengths=[0.15], vds=[0.4], out_dir=tmp_path)
    assert not list(tmp_path.glob("*.npz"))


# ------------------------------------------------------------ damaged sweep output

def damaged_copy(built, tmp_path, name, change):
    source = built / "run" / "tt"
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    plan = json.loads((folder / "plan.json").read_text())
    path = folder / name
    path.write_text(change(path.read_text()))
    return folder, plan


def replace_field(text, line_index, field_index, new):
    lines = text.splitlines(keepends=True)
    fields = lines[line_index].split()
    fields[field_index] = new
    lines[line_index] = " ".join(fields) + "\n"
    return "".join(lines)


def drop_field(text, line_index):
    lines = text.splitlines(keepends=True)
    lines[line_index] = " ".join(lines[line_index].split()[:-1]) + "\n"
    return "".join(lines)


def swap_lines(text, a, b):
    lines = text.splitlines(keepends=True)
    lines[a], lines[b] = lines[b], lines[a]
    return "".join(lines)


DAMAGES = {
    "garbled field": ("op.dat", lambda t: replace_field(t, 7, 3, "1.2e-0x5")),
    "missing rows": ("noise.dat", lambda t: "".join(t.splitlines(keepends=True)[:-6])),
    "cut mid-line": ("ac_g.dat", lambda t: t[: len(t) - 40]),
    "wrong column count": ("ac_d.dat", lambda t: drop_field(t, 11)),
    "not a number": ("noise.dat", lambda t: replace_field(t, 5, 6, "nan")),
    "rows out of order": ("ac_s.dat", lambda t: swap_lines(t, 1, 3)),
    "empty file": ("op.dat", lambda t: ""),
}


def test_undamaged_output_parses(built):
    plan = json.loads((built / "run" / "tt" / "plan.json").read_text())
    arrays = tables.parse_run(built / "run" / "tt", plan)
    assert set(arrays) == {"nmos", "pmos"}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_output_fails(built, tmp_path, damage):
    name, change = DAMAGES[damage]
    folder, plan = damaged_copy(built, tmp_path, name, change)
    with pytest.raises((ValueError, SpiceError)):
        tables.parse_run(folder, plan)


def test_missing_output_file_fails(built, tmp_path):
    folder, plan = damaged_copy(built, tmp_path, "op.dat", lambda t: t)
    (folder / "noise.dat").unlink()
    with pytest.raises(SpiceError, match="noise.dat"):
        tables.parse_run(folder, plan)


def test_failed_ngspice_run_gives_no_table(kit, tmp_path, monkeypatch):
    """a deck ngspice rejects must raise, and leave no archive behind"""
    monkeypatch.setattr(tables, "make_deck", lambda plan: "* broken\nxbad 1 2 nosuchmodel\n.op\n.end\n")
    with pytest.raises(SpiceError):
        tables.build(kit, corners=["tt"], lengths=[0.15], vds=[0.4], out_dir=tmp_path)
    assert not list(tmp_path.glob("*.npz"))
