import copy
import json
import os
import stat
from pathlib import Path

import pytest

from kutsizer import views
from kutsizer.blocks import REGISTRY
from kutsizer.blocks.channel import registry_cell
from kutsizer.circuit import Cell, Device, Port
from kutsizer.kit import build_dir, load_kit
from kutsizer.xschem import ViewError, Xschem, read_netlist

from conftest import case_sizes, project_copy


CASES = Path(__file__).parent / "cases"


@pytest.fixture
def kit(tmp_path):
    return load_kit("sky130", root=tmp_path)


def pair_cell():
    return Cell(
        name="pair",
        ports=[Port("a", "in"), Port("y", "out"), Port("vdd", "inout"), Port("vss", "inout")],
        devices=[
            Device("MN", "nmos", {"d": "y", "g": "a", "s": "vss", "b": "vss"}, w=1.5, l=0.18, nf=3),
            Device("RL", "res", {"p": "vdd", "m": "y", "b": "vss"}, w=0.35, l=12.5),
        ],
    )


def test_small_cell_netlist(kit):
    paths = views.write_views(kit, [], pair_cell())
    text = paths["pair"].read_text()
    pair = read_netlist(text)["pair"]
    assert pair.ports == ["a", "y", "vdd", "vss"]

    transistor = pair.element("XMN")
    assert transistor.model == "sky130_fd_pr__nfet_01v8"
    assert transistor.nets == ["y", "a", "vss", "vss"]
    assert float(transistor.parameters["W"]) == pytest.approx(4.5)
    assert float(transistor.parameters["L"]) == pytest.approx(0.18)
    assert transistor.parameters["nf"] == "3"

    # the resistor symbol lists its minus pin first
    resistor = pair.element("XRL")
    assert resistor.model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert resistor.nets == ["y", "vdd", "vss"]
    assert float(resistor.parameters["L"]) == pytest.approx(12.5)

    folder = paths["pair"].parent
    assert (folder / "pair.sch").is_file() and (folder / "pair.sym").is_file()


@pytest.mark.parametrize("kit_name, capacitor_model", [
    ("sky130", "sky130_fd_pr__cap_mim_m3_1"), ("sg13g2", "cap_cmim")])
def test_channel_holds_csa(tmp_path, kit_name, capacitor_model):
    kit = project_copy(tmp_path, kit_name)
    folder = build_dir(kit)
    (folder / "sizes.json").write_text(json.dumps(case_sizes(kit_name)))
    paths = views.run(kit, REGISTRY)
    channel = read_netlist(paths["channel"].read_text())
    expected = registry_cell(case_sizes(kit_name))
    assert channel["channel"].ports == expected.port_names()
    assert {"in", "vref", "ibias", "rst", "rstb", "avdd", "avss", "shaper_out"} <= set(expected.port_names())
    assert "csa_out" not in expected.port_names() and "csa_out" in expected.nets()
    assert (folder / "benches" / "noise.sp").is_file()
    assert not {"vbp", "vcp", "vcn"} & set(expected.port_names())
    instance = channel["channel"].element("xcsa")
    assert instance.model == "csa" and instance.nets[1] == "csa_out" and not instance.parameters
    assert len(channel["csa"].elements) == 9
    capacitor = channel["csa"].element("XCF")
    assert capacitor.nets == ["in", "out"] and capacitor.model == capacitor_model


def test_sg13g2_sizes_in_metres_and_body_net(tmp_path):
    kit = project_copy(tmp_path, "sg13g2")
    (build_dir(kit) / "sizes.json").write_text(json.dumps(case_sizes("sg13g2")))
    csa = read_netlist(views.run(kit, REGISTRY)["csa"].read_text())["csa"]
    size = case_sizes("sg13g2")["csa"]["devices"]["MIN"]
    transistor = csa.element("XMIN")
    assert transistor.model == "sg13_lv_nmos"
    assert float(transistor.parameters["w"]) == pytest.approx(size["w"] * size["nf"] * 1e-6)
    assert float(transistor.parameters["l"]) == pytest.approx(size["l"] * 1e-6)
    assert transistor.parameters["ng"] == str(size["nf"])

    # rhigh takes its body net from an attribute, after the two pins
    resistor = csa.element("XRF")
    assert resistor.nets == ["out", "in", "avss"]
    assert float(resistor.parameters["w"]) == pytest.approx(0.5e-6)
    assert float(resistor.parameters["l"]) == pytest.approx(case_sizes("sg13g2")["csa"]["devices"]["RF"]["l"] * 1e-6)
    assert resistor.parameters["b"] == "0"


def test_unknown_kind_fails(kit):
    cell = pair_cell()
    cell.devices[1].kind = "diode"
    with pytest.raises(ViewError, match="kind diode"):
        views.write_views(kit, [], cell)


def test_missing_symbol_fails(kit):
    broken = copy.deepcopy(kit)
    broken.data["devices"]["nmos"]["symbol"] = "sky130_fd_pr/nfet_absent.sym"
    with pytest.raises(ViewError, match="nfet_absent.sym is not found in XSCHEM_LIBRARY_PATH"):
        views.write_views(broken, [], pair_cell())


def test_xschem_not_found(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(ViewError, match="xschem is not on PATH"):
        views.write_views(kit, [], pair_cell())


def fake_xschem(folder, monkeypatch, netlist):
    """an xschem on PATH that writes the given netlist for any schematic"""
    body = folder / "netlist.txt"
    body.write_text(netlist)
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "xschem"
    fake.write_text(
        "#!/bin/sh\n"
        "while [ $# -gt 1 ]; do\n"
        '  if [ "$1" = -o ]; then out="$2"; fi\n'
        "  shift\n"
        "done\n"
        f'cp "{body}" "$out/$(basename "$1" .sch).spice"\n'
    )
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", os.pathsep.join([str(bin_folder), os.environ["PATH"]]))
    schematic = folder / "pair.sch"
    schematic.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    return schematic


def test_garbled_netlist_detected(kit, tmp_path, monkeypatch):
    schematic = fake_xschem(tmp_path, monkeypatch, "** no subcircuit\nXM1 a b c d sky130_fd_pr__nfet_01v8\n")
    xschem = Xschem(kit.path(kit["xschem"]["rc"]), tmp_path / "work")
    with pytest.raises(ViewError, match="no .subckt pair"):
        xschem.netlist(schematic, tmp_path)
    with pytest.raises(ViewError, match="cannot read line 'XM1"):
        read_netlist((tmp_path / "pair.spice").read_text())
    with pytest.raises(ViewError, match="no .subckt found"):
        read_netlist("** pair\n.end\n")


@pytest.mark.parametrize("marker, good", [("IS MISS", True), ("IS MISSING", False)])
def test_missing_symbol_marker_in_netlist(kit, tmp_path, monkeypatch, marker, good):
    text = f".subckt pair a y vdd vss\n* devices/absent.sym {marker}\n.ends\n"
    schematic = fake_xschem(tmp_path, monkeypatch, text)
    xschem = Xschem(kit.path(kit["xschem"]["rc"]), tmp_path / "work")
    if good:
        assert xschem.netlist(schematic, tmp_path).read_text() == text
    else:
        with pytest.raises(ViewError, match="could not resolve a symbol in pair.sch: .*absent.sym IS MISSING"):
            xschem.netlist(schematic, tmp_path)


def pair_netlist(width):
    return "\n".join([
        ".subckt pair a y vdd vss",
        f"XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.18 W={width} nf=3 m=1",
        "XRL y vdd vss sky130_fd_pr__res_xhigh_po_0p35 L=12.5 mult=1 m=1",
        ".ends", ""])


@pytest.mark.parametrize("width, good", [(4.5, True), (4.5 * (1 + 2e-6), False), (4.5 * (1 - 2e-6), False)])
def test_netlist_width_tolerance(kit, width, good):
    checker = views.Views(kit, build_dir(kit, "views"))
    cell = pair_cell()
    checker.write(cell)
    subcircuit = read_netlist(pair_netlist(f"{width:.9g}"))["pair"]
    if good:
        checker.check(subcircuit, cell)
    else:
        with pytest.raises(ViewError, match="W="):
            checker.check(subcircuit, cell)


@pytest.mark.parametrize("length, good", [(0.13e-6, True), (0.13e-6 * (1 + 2e-6), False), (0.13e-6 * (1 - 2e-6), False)])
def test_sg13g2_netlist_length_tolerance(tmp_path, length, good):
    kit = load_kit("sg13g2", root=tmp_path)
    checker = views.Views(kit, build_dir(kit, "views"))
    cell = Cell(name="one", ports=[Port("a", "in"), Port("y", "out"), Port("vss", "inout")],
                devices=[Device("MN", "nmos", {"d": "y", "g": "a", "s": "vss", "b": "vss"}, w=2.0, l=0.13, nf=2)])
    checker.write(cell)
    text = f".subckt one a y vss\nXMN y a vss vss sg13_lv_nmos w=4e-06 l={length:.9g} ng=2 m=1\n.ends\n"
    subcircuit = read_netlist(text)["one"]
    if good:
        checker.check(subcircuit, cell)
    else:
        with pytest.raises(ViewError, match="has l="):
            checker.check(subcircuit, cell)


def test_unknown_size_quantity_fails(kit):
    broken = copy.deepcopy(kit)
    broken.data["devices"]["nmos"]["attributes"]["W"] = "girth"
    with pytest.raises(ViewError, match="unknown size quantity 'girth'"):
        views.write_views(broken, [], pair_cell())


def test_kind_without_symbol_pins_fails(kit):
    broken = copy.deepcopy(kit)
    del broken.data["devices"]["nmos"]["pins"]
    with pytest.raises(ViewError, match="names no symbol pins"):
        views.write_views(broken, [], pair_cell())


@pytest.mark.parametrize("width, good", [(0.35, True), (0.35 + 2e-6, False), (0.35 - 2e-6, False)])
def test_resistor_width_must_be_the_models(kit, width, good):
    cell = pair_cell()
    cell.devices[1].w = width
    if good:
        views.write_views(kit, [], cell)
    else:
        with pytest.raises(ViewError, match="differs from the model's 0.35"):
            views.write_views(kit, [], cell)
