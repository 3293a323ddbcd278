import copy
import json
import re
import shutil

import numpy as np
import pytest

from kutsizer import tables
from kutsizer.cli import main as cli_main
from kutsizer.kit import Kit, KitError, load_kit
from kutsizer.spice import SpiceError, run_ngspice

from conftest import REDUCED

# reduced sweep at tt
LENGTHS = REDUCED["sky130"]["lengths"]
VSB = REDUCED["sky130"]["vsb"]
VDS = REDUCED["sky130"]["vds"]
STEP = REDUCED["sky130"]["vgs_step"]
BOLTZMANN = 1.380649e-23
KITS = sorted(REDUCED)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def built(reduced_tables):
    return reduced_tables("sky130")[1]


@pytest.fixture(params=KITS)
def any_built(request, reduced_tables):
    """(kit, folder) of either kit's reduced tables"""
    return reduced_tables(request.param)


def table(kit, built, kind):
    return tables.load_table(kit, kind, "tt", folder=built)


# models of each kit's reduced tables: (kind, model, vdd, .lib section)
ARCHIVES = {"sky130": ("nmos", "sky130_fd_pr__nfet_01v8", 1.8, "tt"),
            "sg13g2": ("pmos", "sg13_lv_pmos", 1.2, "mos_tt")}


def test_archive_layout(any_built):
    kit, folder = any_built
    kind, model, vdd, section = ARCHIVES[kit.name]
    sweep = REDUCED[kit.name]
    with np.load(folder / f"{kind}_tt.npz", allow_pickle=False) as data:
        assert list(data["l"]) == sweep["lengths"]
        assert list(data["vsb"]) == sweep["vsb"]
        assert list(data["vds"]) == sweep["vds"]
        assert len(data["vgs"]) == round(vdd / sweep["vgs_step"]) + 1 and data["vgs"][-1] == vdd
        shape = (len(sweep["lengths"]), len(sweep["vsb"]), len(sweep["vds"]), len(data["vgs"]))
        for key in tables.STORED_KEYS:
            assert data[key].shape == shape, key
            assert np.all(np.isfinite(data[key])), key
        meta = json.loads(str(data["meta"]))
    assert meta["kit"] == kit.name and meta["corner"] == "tt" and meta["section"] == section
    assert meta["temp"] == 27 and meta["vdd"] == vdd
    assert meta["model"] == model and meta["finger_width"] == 4.0


# direct simulation of single devices

DIRECT_FREQ = 1.0e5   # neither of the table's noise frequencies


# kind, length, vgs, vds, vsb
DIRECT_POINTS = [
    ("nmos", 0.15, 0.8, 0.9, 0.0),
    ("pmos", 1.0, 1.0, 0.4, 0.0),
    ("nmos", 0.15, 1.05, 0.1, 0.8),
    ("pmos", 0.15, 0.9, 0.4, 0.4),
]
DIRECT_NAMES = ("id0", "gmint", "idup", "iddown", "idbup", "idbdown", "sout")


def direct_lines(kit, n, kind, length, vgs, vds, vsb):
    """one device on its own sources, and the control lines that step its gate and bulk one at a time"""
    model = kit.device(kind)["model"]
    s = -1 if kind == "pmos" else 1
    gate = s * (vsb + vgs)

    # source raised and bulk at 0 V, unlike the tables, which move the bulk
    circuit = [
        f"vg{n} g{n} 0 dc {gate} ac 1",
        f"vd{n} d{n} 0 dc {s * (vsb + vds)}",
        f"vs{n} src{n} 0 dc {s * vsb}",
        f"vb{n} bulk{n} 0 dc 0",
        f"vsense{n} d{n} dd{n} 0",
        f"xm{n} dd{n} g{n} src{n} bulk{n} {model} l={length} w=4 nf=1",
        f"hout{n} out{n} 0 vsense{n} 1",
    ]
    control = [
        "op",
        f"let id0_{n} = i(vsense{n})",
        f"let gmint_{n} = @m.xm{n}.m{model}[gm]",
        f"print id0_{n} gmint_{n}",
        f"alter vg{n} dc = {gate + 0.001}",
        "op",
        f"let idup_{n} = i(vsense{n})",
        f"print idup_{n}",
        f"alter vg{n} dc = {gate - 0.001}",
        "op",
        f"let iddown_{n} = i(vsense{n})",
        f"print iddown_{n}",
        f"alter vg{n} dc = {gate}",
        f"alter vb{n} dc = 0.001",
        "op",
        f"let idbup_{n} = i(vsense{n})",
        f"print idbup_{n}",
        f"alter vb{n} dc = -0.001",
        "op",
        f"let idbdown_{n} = i(vsense{n})",
        f"print idbdown_{n}",
        f"alter vb{n} dc = 0",
        f"noise v(out{n}) vg{n} lin 1 {DIRECT_FREQ} {DIRECT_FREQ}",
        f"let sout_{n} = onoise_spectrum",
        f"print sout_{n}",
    ]
    return circuit, control


@pytest.fixture(scope="module")
def direct_points(kit, tmp_path_factory):
    """ID, gm and gmb by finite differences, and the drain noise at DIRECT_FREQ, of every point of
    DIRECT_POINTS, each device on its own nodes in one ngspice run"""
    circuit, control = [], []
    for n, point in enumerate(DIRECT_POINTS):
        lines = direct_lines(kit, n, *point)
        circuit += lines[0]
        control += lines[1]
    deck = "\n".join(["* direct check of single devices", f'.lib "{kit.path(kit["spice"]["lib"])}" tt', ".temp 27",
                      *circuit, ".control", *control, ".endc", ".end", ""])
    text = run_ngspice(deck, tmp_path_factory.mktemp("direct"), name="direct", spiceinit=kit.spice_init())
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", text, flags=re.M))
    results = []
    for n in range(len(DIRECT_POINTS)):
        missing = [f"{name}_{n}" for name in DIRECT_NAMES if f"{name}_{n}" not in found]
        assert not missing, f"ngspice printed no {', '.join(missing)}"
        values = {name: float(found[f"{name}_{n}"]) for name in DIRECT_NAMES}
        results.append({
            "id": abs(values["id0"]),
            "gm": abs(values["idup"] - values["iddown"]) / 0.002,
            "gmb": abs(values["idbup"] - values["idbdown"]) / 0.002,
            "gm_intrinsic": abs(values["gmint"]),
            "noise": values["sout"] ** 2,   # A^2/Hz
        })
    return results


@pytest.mark.parametrize("kind, length, vgs, vds, vsb", DIRECT_POINTS)
def test_point_matches_direct_simulation(kit, built, direct_points, kind, length, vgs, vds, vsb):
    t = table(kit, built, kind)
    i, b, j, k = LENGTHS.index(length), VSB.index(vsb), VDS.index(vds), int(round(vgs / STEP))
    assert t.vgs[k] == pytest.approx(vgs)
    width = t.meta["finger_width"]
    stored = {key: t.arrays[key][i, b, j, k] for key in tables.ARRAY_KEYS}
    direct = direct_points[DIRECT_POINTS.index((kind, length, vgs, vds, vsb))]
    id_table = stored["id_w"] * width
    gm_table = stored["gm_id"] * id_table
    assert id_table == pytest.approx(direct["id"], rel=0.01)

    # the table's terminal gm includes the model's series resistances, so it is the
    # finite difference of the terminal current and a little below ngspice's @m[gm]
    assert gm_table == pytest.approx(direct["gm"], rel=0.01)
    assert 0.9 * direct["gm_intrinsic"] < gm_table <= direct["gm_intrinsic"] * 1.001
    assert stored["gmb_id"] * id_table == pytest.approx(direct["gmb"], rel=0.02)

    f, fref = DIRECT_FREQ, t.meta["flicker_fref"]
    noise_table = stored["sth_w"] * width + stored["sfl_w"] * width / f * (fref / f) ** (stored["ef"] - 1)
    assert noise_table == pytest.approx(direct["noise"], rel=0.02)


# noise sanity

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", LENGTHS)
def test_thermal_noise_near_long_channel_estimate(kit, built, kind, length):
    # a wrong width, square or unit would put gamma far from one, and BSIM4 tnoimod=1
    # with rnoia 0.94 gives about 2 for the nfet and 1 for the pfet
    t = table(kit, built, kind)
    point = t.lookup(gm_id=8, l=length, vds=0.9)
    gm_w = point["gm_id"] * point["id_w"]
    gamma = point["sth_w"] / (4 * BOLTZMANN * (27 + 273.15) * gm_w)
    assert gamma == pytest.approx(point["gamma"], rel=0.02)
    assert 0.5 < gamma < 2.5

    # flicker corner above 1 kHz for these small devices
    assert point["sfl_w"] > 0 and 0.7 < point["ef"] < 1.3
    corner = (point["sfl_w"] / point["sth_w"] * t.meta["flicker_fref"] ** (point["ef"] - 1)) ** (1 / point["ef"])
    assert corner > 1e3


# body effect

# gate bias, length and vds of the body-effect case on each kit
BODY_BIAS = {"sky130": (1.0, 0.15, 0.4), "sg13g2": (0.7, 0.13, 0.3)}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_body_bias_raises_threshold(any_built, kind):
    kit, folder = any_built
    t = tables.load_table(kit, kind, "tt", folder=folder)
    vgs, length, vds = BODY_BIAS[kit.name]
    points = [t.at_vgs(vgs=vgs, l=length, vds=vds, vsb=vsb) for vsb in REDUCED[kit.name]["vsb"]]
    assert points[0]["vth"] < points[1]["vth"] < points[2]["vth"]
    assert points[0]["id_w"] > points[1]["id_w"] > points[2]["id_w"]
    for point in points:
        assert 0.05 * point["gm_id"] < point["gmb_id"] < 0.5 * point["gm_id"]


# lookup

@pytest.mark.parametrize("b", [0, 2])
def test_lookup_at_table_point_returns_stored_values(kit, built, b):
    t = table(kit, built, "nmos")
    i, j = 0, 2
    k = int(t.branch(i, b, j)[5])
    stored = {key: t.arrays[key][i, b, j, k] for key in tables.ARRAY_KEYS}
    by_gm_id = t.lookup(gm_id=stored["gm_id"], l=LENGTHS[i], vds=VDS[j], vsb=VSB[b])
    by_vgs = t.at_vgs(vgs=t.vgs[k], l=LENGTHS[i], vds=VDS[j], vsb=VSB[b])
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


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_lookup_between_vsb_points_is_linear(kit, built, kind):
    t = table(kit, built, kind)
    low = t.at_vgs(vgs=1.0, l=0.5, vds=0.4, vsb=0.4)
    high = t.at_vgs(vgs=1.0, l=0.5, vds=0.4, vsb=0.8)
    mid = t.at_vgs(vgs=1.0, l=0.5, vds=0.4, vsb=0.6)
    for key in ("vth", "gm_id", "gmb_id", "cgg_w"):
        assert mid[key] == pytest.approx((low[key] + high[key]) / 2, rel=1e-9), key
    assert t.lookup(gm_id=10, l=0.5, vds=0.4) == t.lookup(gm_id=10, l=0.5, vds=0.4, vsb=0.0)
    span = t.gm_id_span(l=0.5, vds=0.4, vsb=0.6)
    assert 0 < span[0] < 10 < span[1]


@pytest.mark.parametrize("request_, message", [
    ({"gm_id": 10, "l": 0.1, "vds": 0.4}, "l=0.1 is outside"),
    ({"gm_id": 10, "l": 1.5, "vds": 0.4}, "l=1.5 is outside"),
    ({"gm_id": 10, "l": 0.5, "vds": 0.05}, "vds=0.05 is outside"),
    ({"gm_id": 10, "l": 0.5, "vds": 1.8}, "vds=1.8 is outside"),
    ({"gm_id": 10, "l": 0.5, "vds": 0.4, "vsb": -0.1}, "vsb=-0.1 is outside"),
    ({"gm_id": 10, "l": 0.5, "vds": 0.4, "vsb": 0.9}, "vsb=0.9 is outside"),
    ({"gm_id": 60, "l": 0.5, "vds": 0.4}, "gm/ID=60 1/V is not reached"),
    ({"gm_id": 0.2, "l": 0.5, "vds": 0.4}, "gm/ID=0.2 1/V is not reached"),
    ({"gm_id": -3, "l": 0.5, "vds": 0.4}, "must be a positive number"),
    ({"gm_id": float("nan"), "l": 0.5, "vds": 0.4}, "must be a positive number"),
])
def test_lookup_outside_range_fails(kit, built, request_, message):
    t = table(kit, built, "nmos")
    with pytest.raises(ValueError, match=message):
        t.lookup(**request_)


def test_at_vgs_outside_range_fails(kit, built):
    t = table(kit, built, "nmos")
    with pytest.raises(ValueError, match="vgs"):
        t.at_vgs(vgs=2.0, l=0.5, vds=0.4)
    with pytest.raises(ValueError, match="vsb"):
        t.at_vgs(vgs=1.0, l=0.5, vds=0.4, vsb=1.0)
    with pytest.raises(ValueError, match="vsb"):
        t.gm_id_span(l=0.5, vds=0.4, vsb=-0.2)


def test_missing_table_fails(kit, tmp_path):
    with pytest.raises(ValueError, match="kutsizer tables"):
        tables.load_table(kit, "nmos", "tt", folder=tmp_path)


def test_table_without_vsb_axis_fails(kit, built, tmp_path):
    with np.load(built / "nmos_tt.npz", allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files if key != "vsb"}
    for key in tables.STORED_KEYS:
        arrays[key] = arrays[key][:, 0]
    np.savez_compressed(tmp_path / "nmos_tt.npz", **arrays)
    with pytest.raises(ValueError, match="vsb"):
        tables.load_table(kit, "nmos", "tt", folder=tmp_path)


# kit errors

def test_unknown_kit_fails(tmp_path, capsys):
    message = "unknown kit 'nokit': known kits are sg13g2, sky130"
    with pytest.raises(KitError, match=message):
        tables.build("nokit", out_dir=tmp_path)
    with pytest.raises(KitError, match=message):
        tables.load_table("nokit", "nmos", "tt")
    assert cli_main(["tables", "--kit", "nokit"]) == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(KitError, match="no corner"):
        tables.build(kit, corners=["typical"], out_dir=tmp_path)


@pytest.mark.parametrize("vsb", [[0.4, 0.8], [0.0, 1.9], []])
def test_bad_vsb_points_fail(kit, tmp_path, vsb):
    with pytest.raises(ValueError, match="VSB"):
        tables.build(kit, corners=["tt"], lengths=[0.15], vds=[0.4], vsb=vsb, out_dir=tmp_path)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", KITS)
def test_missing_pdk_root_fails(name, tmp_path, monkeypatch):
    kit = load_kit(name)
    length = REDUCED[name]["lengths"][0]
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        tables.build(kit, corners=["tt"], lengths=[length], vds=[0.4], out_dir=tmp_path)
    # a folder without the kit
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        tables.build(kit, corners=["tt"], lengths=[length], vds=[0.4], out_dir=tmp_path)
    assert not list(tmp_path.glob("*.npz"))
    assert not (tmp_path / "run").exists()


def kit_with_spice(kit, **changes):
    """a copy of the kit with changed [spice] keys, a value of None removes the key"""
    data = copy.deepcopy(kit.data)
    for key, value in changes.items():
        if value is None:
            data["spice"].pop(key, None)
        else:
            data["spice"][key] = value
    return Kit(name=kit.name, data=data, root=kit.root)


@pytest.mark.parametrize("name", KITS)
def test_missing_osdi_file_fails(name, tmp_path):
    kit = load_kit(name)
    osdi = kit["spice"].get("osdi", []) + ["ihp-sg13g2/libs.tech/ngspice/osdi/nosuch.osdi"]
    broken = kit_with_spice(kit, osdi=osdi)
    with pytest.raises(KitError, match=r"OSDI model file .*nosuch\.osdi is missing"):
        tables.build(broken, corners=["tt"], lengths=[REDUCED[name]["lengths"][0]], vds=[0.4],
                     out_dir=tmp_path)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("key", ["model_path", "instance_sizes", "noise_total", "noise_part", "noise_flicker"])
def test_missing_spice_name_fails(key, tmp_path):
    broken = kit_with_spice(load_kit("sg13g2"), **{key: None})
    with pytest.raises(KitError, match=f"no {key}"):
        tables.build(broken, corners=["tt"], lengths=[0.13], vds=[0.4], out_dir=tmp_path)


def test_bad_spice_template_fails(tmp_path):
    broken = kit_with_spice(load_kit("sg13g2"), instance_sizes="w={width}u l={l}u ng=1")
    with pytest.raises(KitError, match="instance_sizes template"):
        tables.build(broken, corners=["tt"], lengths=[0.13], vds=[0.4], out_dir=tmp_path)


# damaged sweep output

def damaged_copy(built, tmp_path, name, change, kind="nmos"):
    source = built / "run" / "tt" / kind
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


def drop_noise_part(text, part):
    """the noise file without the columns of one noise part name"""
    lines = text.splitlines(keepends=True)
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if not name.endswith(part)]
    return "".join(" ".join(line.split()[i] for i in keep) + "\n" for line in lines)


# file, change, message
DAMAGES = {
    "garbled field": ("op.dat", lambda t: replace_field(t, 7, 3, "1.2e-0x5"), "is not a number"),
    "missing rows": ("noise.dat", lambda t: "".join(t.splitlines(keepends=True)[:-6]),
                     "rows where the sweep has"),
    "cut mid-line": ("ac_g.dat", lambda t: t[: len(t) - 40], r"cut off \(truncated output\)"),
    "wrong column count": ("ac_d.dat", lambda t: drop_field(t, 11), "fields where the header names"),
    "not a number": ("noise.dat", lambda t: replace_field(t, 5, 6, "nan"), "not finite"),
    "rows out of order": ("ac_s.dat", lambda t: swap_lines(t, 1, 3), "rows missing or out of order"),
    "wrong bulk bias": ("op.dat", lambda t: replace_field(t, 9, 1, "0.3"), r"vsb=0\.3, .* expected vsb=0,"),
    "empty file": ("op.dat", lambda t: "", "no data rows"),
    "no flicker noise": ("noise.dat", None, "no noise contributions"),
}


def test_undamaged_output_parses(any_built):
    kit, built = any_built
    for kind in ("nmos", "pmos"):
        folder = built / "run" / "tt" / kind
        arrays = tables.parse_run(folder, json.loads((folder / "plan.json").read_text()))
        assert set(arrays) == {kind}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_output_fails(any_built, tmp_path, damage):
    kit, built = any_built
    name, change, message = DAMAGES[damage]
    if change is None:
        flicker = kit["spice"]["noise_flicker"][0]
        change = lambda t: drop_noise_part(t, flicker)   # noqa: E731
    folder, plan = damaged_copy(built, tmp_path, name, change)
    with pytest.raises((ValueError, SpiceError), match=message):
        tables.parse_run(folder, plan)


def test_missing_output_file_fails(any_built, tmp_path):
    kit, built = any_built
    folder, plan = damaged_copy(built, tmp_path, "op.dat", lambda t: t)
    (folder / "noise.dat").unlink()
    with pytest.raises(SpiceError, match="wrote no noise.dat"):
        tables.parse_run(folder, plan)


@pytest.mark.parametrize("name", KITS)
def test_failed_ngspice_run_gives_no_table(name, tmp_path, monkeypatch):
    """a deck ngspice rejects raises and leaves no archive"""
    kit = load_kit(name)
    monkeypatch.setattr(tables, "make_deck", lambda plan: "* broken\nxbad 1 2 nosuchmodel\n.op\n.end\n")
    with pytest.raises(SpiceError, match="corner tt: ngspice"):
        tables.build(kit, corners=["tt"], lengths=[REDUCED[name]["lengths"][0]], vds=[0.4], out_dir=tmp_path)
    assert not list(tmp_path.glob("*.npz"))
