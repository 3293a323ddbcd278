import math
import os
import re
from pathlib import Path

import pytest

from kutsizer import tables
from kutsizer.kit import KitError, load_kit
from kutsizer.spice import SpiceError, run_ngspice

from conftest import REDUCED

SG = REDUCED["sg13g2"]
BOLTZMANN = 1.380649e-23
AC_FREQ = 1.0e6
NOISE_FREQ = 1.0e5   # neither of the table's noise frequencies


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def built(reduced_tables):
    return reduced_tables("sg13g2")[1]


def table(kit, built, kind):
    return tables.load_table(kit, kind, "tt", folder=built)


# the kit's spice set-up

def test_run_folder_loads_the_osdi_files_by_absolute_path(kit, built):
    folder = built / "run" / "tt" / "nmos"
    lines = (folder / ".spiceinit").read_text().splitlines()
    osdi = [line for line in lines if line.startswith("osdi")]
    assert len(osdi) == len(kit["spice"]["osdi"])
    root = Path(os.environ["PDK_ROOT"]).absolute()
    for line, relative in zip(osdi, kit["spice"]["osdi"]):
        path = Path(re.fullmatch(r"osdi '(.+)'", line).group(1))
        assert path.is_absolute() and path.is_file() and path == root / relative
    assert not any("$" in line for line in lines)
    log = (folder / "sweep.log").read_text()
    assert "kutsizer sweep done" in log
    # psp103_nqs is loaded for the _rf cards, so ngspice has no unknown model to report
    assert "warning" not in log.lower()


def test_osdi_paths_follow_pdk_root(kit, tmp_path, monkeypatch):
    # a second PDK_ROOT that holds the kit through a link
    (tmp_path / "ihp-sg13g2").symlink_to(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    osdi = [line for line in kit.spice_init() if line.startswith("osdi")]
    assert osdi and all(line.startswith(f"osdi '{tmp_path}/") for line in osdi)


def test_spiceinit_with_pdk_variable_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"uses a \$PDK variable"):
        run_ngspice("* nothing\n.end\n", tmp_path, spiceinit=["osdi '$PDK_ROOT/$PDK/psp103.osdi'"])
    assert not (tmp_path / ".spiceinit").exists()


def test_missing_osdi_file_message(kit, monkeypatch, tmp_path):
    # the kit is there but its OSDI folder is not
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"kit sg13g2: OSDI model file .*psp103\.osdi is missing \(listed in the "
                                       r"kit's \[spice\] osdi\)"):
        kit.spice_init()


@pytest.mark.parametrize("name, line", [
    ("sky130", "xn1 dn1 gn1 sn1 bbn sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1"),
    ("sg13g2", "xn1 dn1 gn1 sn1 bbn sg13_lv_nmos w=4u l=1u ng=1"),
    ("sg13g2", "xp0 dp0 gp0 sp0 bbp sg13_lv_pmos w=4u l=0.13u ng=1"),
])
def test_instance_lines_follow_the_kit(name, line):
    kit = load_kit(name)
    plan = tables.make_plan(kit, "tt", lengths=[REDUCED[name]["lengths"][0], 1.0], vds=[0.4])
    assert line in tables.make_deck(plan).splitlines()


@pytest.mark.parametrize("name, path", [
    ("sky130", "m.xp1.msky130_fd_pr__pfet_01v8"),
    ("sg13g2", "n.xp1.nsg13_lv_pmos"),
])
def test_model_path_follows_the_kit(name, path):
    assert tables.model_path(load_kit(name), "pmos", 1) == path


# direct simulation of single devices, with terminal currents

def direct_run(kit, kind, length, vgs, vds, vsb, folder):
    """ID from the op, gm, gds, gmb and cgg from AC solutions at AC_FREQ, drain noise at NOISE_FREQ"""
    model = kit.device(kind)["model"]
    sizes = tables.instance_sizes(kit, kind, length, kit.device(kind)["finger_width"])
    section = kit["spice"]["sections"]["tt"]
    s = -1 if kind == "pmos" else 1
    lib = kit.path(kit["spice"]["lib"])

    # source raised and bulk at 0 V, unlike the tables, which move the bulk
    deck = f"""* direct check of one {kind}
.lib "{lib}" {section}
.temp 27
vg g 0 dc {s * (vsb + vgs)} ac 1
vd d 0 dc {s * (vsb + vds)} ac 0
vs src 0 dc {s * vsb}
vb bulk 0 dc 0 ac 0
vsense d dd 0
xm dd g src bulk {model} {sizes}
hout out 0 vsense 1
.control
op
let id0 = i(vsense)
print id0
ac lin 1 {AC_FREQ} {AC_FREQ}
let gmac = real(i(vsense))
let cggac = -imag(i(vg)) / (2 * pi * {AC_FREQ})
print gmac cggac
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 {AC_FREQ} {AC_FREQ}
let gdsac = real(i(vsense))
print gdsac
alter @vd[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 {AC_FREQ} {AC_FREQ}
let gmbac = real(i(vsense))
print gmbac
alter @vb[acmag] = 0
alter @vg[acmag] = 1
noise v(out) vg lin 1 {NOISE_FREQ} {NOISE_FREQ}
let sout = onoise_spectrum
print sout
.endc
.end
"""
    text = run_ngspice(deck, folder, name="direct", spiceinit=kit.spice_init())
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", text, flags=re.M))
    names = ("id0", "gmac", "cggac", "gdsac", "gmbac", "sout")
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    values = {name: float(found[name]) for name in names}
    return {
        "id": abs(values["id0"]),
        "gm": abs(values["gmac"]),
        "cgg": values["cggac"],
        "gds": abs(values["gdsac"]),
        "gmb": abs(values["gmbac"]),
        "noise": values["sout"] ** 2,   # A^2/Hz
    }


@pytest.mark.parametrize("name, kind, length, vgs, vds, vsb", [
    ("sg13g2", "nmos", 0.13, 0.6, 0.3, 0.0),
    ("sg13g2", "pmos", 0.13, 0.7, 0.3, 0.4),
    ("sg13g2", "nmos", 1.0, 0.45, 0.6, 0.8),
    ("sg13g2", "pmos", 1.0, 0.5, 0.1, 0.0),
    ("sg13g2", "nmos", 0.13, 0.3, 0.6, 0.0),
    ("sky130", "pmos", 1.0, 1.0, 0.4, 0.4),
])
def test_point_matches_direct_op_and_ac(reduced_tables, tmp_path, name, kind, length, vgs, vds, vsb):
    kit, built = reduced_tables(name)
    sweep = REDUCED[name]
    t = tables.load_table(kit, kind, "tt", folder=built)
    i, b, j = sweep["lengths"].index(length), sweep["vsb"].index(vsb), sweep["vds"].index(vds)
    k = int(round(vgs / sweep["vgs_step"]))
    assert t.vgs[k] == pytest.approx(vgs)
    width = t.meta["finger_width"]
    stored = {key: t.arrays[key][i, b, j, k] for key in tables.ARRAY_KEYS}
    direct = direct_run(kit, kind, length, vgs, vds, vsb, tmp_path)

    id_table = stored["id_w"] * width
    assert id_table == pytest.approx(direct["id"], rel=0.01)
    assert stored["gm_id"] * id_table == pytest.approx(direct["gm"], rel=0.01)
    assert stored["gds_id"] * id_table == pytest.approx(direct["gds"], rel=0.02)
    assert stored["gmb_id"] * id_table == pytest.approx(direct["gmb"], rel=0.02)
    assert stored["cgg_w"] * width == pytest.approx(direct["cgg"], rel=0.02)

    f, fref = NOISE_FREQ, t.meta["flicker_fref"]
    noise_table = stored["sth_w"] * width + stored["sfl_w"] * width / f * (fref / f) ** (stored["ef"] - 1)
    assert noise_table == pytest.approx(direct["noise"], rel=0.02)


# model sanity

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", SG["lengths"])
def test_noise_near_long_channel_estimate(kit, built, kind, length):
    t = table(kit, built, kind)
    point = t.lookup(gm_id=8, l=length, vds=0.6)
    gm_w = point["gm_id"] * point["id_w"]
    gamma = point["sth_w"] / (4 * BOLTZMANN * (27 + 273.15) * gm_w)
    assert gamma == pytest.approx(point["gamma"], rel=0.02)
    assert 0.5 < gamma < 2.5

    # the PSP cards have ef = 1, so the fit gives 1
    assert point["sfl_w"] > 0 and point["ef"] == pytest.approx(1.0, abs=0.01)
    corner = point["sfl_w"] / point["sth_w"]
    assert corner > 1e3


def test_gm_id_span_at_shortest_length(kit, built):
    t = table(kit, built, "nmos")
    low, high = t.gm_id_span(l=0.13, vds=0.3)
    assert low < 4 and 24 < high < 35
    point = t.lookup(gm_id=15, l=0.13, vds=0.3)
    assert point["gm_id"] == 15 and 0 < point["vgs"] < 1.2
    # weak inversion: a slope factor of 1.2 to 1.6
    assert 1.2 < 1 / (high * BOLTZMANN * 300.15 / 1.602176634e-19) < 1.6
    assert math.isfinite(point["ft"]) and point["ft"] > 1e9
