import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from kutsizer import blocks
from kutsizer.kit import KitError, build_dir, load_kit
from kutsizer.layout import cells
from kutsizer.layout.place import STUB_PITCH, RoutingError, route_channel
from kutsizer.layout.primitives import Canvas, mim_cap, mos, poly_resistor, tap

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def kit(tmp_path):
    return load_kit("sky130", root=tmp_path)


def region(canvas, cell, name):
    return db.Region(cell.begin_shapes_rec(canvas.layers[name]))


def test_mos_fingers_and_width(kit):
    canvas = Canvas(kit)
    part = mos(canvas, "nmos", 2.0, 0.15, 5)
    gates = region(canvas, part.cell, "poly") & region(canvas, part.cell, "diff")
    gates.merge()
    assert gates.count() == 5
    for polygon in gates.each():
        box = polygon.bbox()
        assert box.width() == 150 and box.height() == 2000
    assert sorted(pin.terminal for pin in part.pins) == ["d", "g", "s"]


def test_resistor_length_counts_the_kit_ends(kit):
    canvas = Canvas(kit)
    part = poly_resistor(canvas, 20.0, segments=2)
    bodies = region(canvas, part.cell, "polyres")
    lengths = sorted(polygon.bbox().height() * 0.001 for polygon in bodies.each())
    # drawn body plus 0.08 um into each head, and the kit counts 0.16 um more
    assert lengths == pytest.approx([10.0 - 0.16 + 0.16] * 2, abs=0.006)


def test_resistor_too_short_fails(kit):
    with pytest.raises(ValueError, match="too short"):
        poly_resistor(Canvas(kit), 2.0, segments=2)


def test_resistor_odd_segments_fail(kit):
    with pytest.raises(ValueError, match="even"):
        poly_resistor(Canvas(kit), 20.0, segments=3)


def test_mim_plate_area(kit):
    canvas = Canvas(kit)
    part = mim_cap(canvas, 6.0, 4.0)
    plate = region(canvas, part.cell, "capm")
    assert plate.area() == 6000 * 4000
    assert {pin.terminal for pin in part.pins} == {"top", "bottom"}


def test_stubs_just_inside_pitch_collide(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    pins = [("a", 0.0, 0.0), ("b", STUB_PITCH - 0.005, 0.0)]
    with pytest.raises(RoutingError, match="collide"):
        route_channel(canvas, cell, pins, 2.0)
    pins = [("b", STUB_PITCH - 0.005, 0.0), ("a", 0.0, 0.0)]
    with pytest.raises(RoutingError, match="collide"):
        route_channel(canvas, cell, pins, 2.0)


def test_stubs_at_pitch_route(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    tracks = route_channel(canvas, cell, [("a", 0.0, 0.0), ("b", STUB_PITCH, 0.0), ("a", 5.0, 0.0)], 2.0)
    assert tracks["a"][1] != tracks["b"][1]


def test_net_without_pin_fails(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    with pytest.raises(RoutingError, match="no pin"):
        route_channel(canvas, cell, [("a", 0.0, 0.0)], 2.0, order=["a", "b"])


def test_layout_labels_every_port(kit):
    shutil.copy(CASES / "csa_sizes_sky130.json", build_dir(kit) / "sizes.json")
    cells.run(kit)
    layout = db.Layout()
    layout.read(str(build_dir(kit, "gds") / "channel.gds"))
    top = layout.top_cell()
    assert top.name == "channel"
    labels = {shape.text_string for shape in top.shapes(layout.layer(70, 5)).each() if shape.is_text()}
    sizes = json.loads((CASES / "csa_sizes_sky130.json").read_text())
    channel = blocks.channel_cell(blocks.csa_cell(sizes))
    assert labels == set(channel.port_names())


def test_missing_sizes_fail(kit):
    with pytest.raises(KitError, match="missing"):
        cells.run(kit)


def test_garbled_sizes_fail(kit):
    (build_dir(kit) / "sizes.json").write_text('{"kit": "sky130", "csa": {"devices": ')
    with pytest.raises(KitError, match="not valid JSON"):
        cells.run(kit)


def test_via_stack_cuts_and_pads(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    canvas.via_stack(cell, 1.0, 1.0, "met1", "met4")
    for cut in ("via1", "via2", "via3"):
        assert region(canvas, cell, cut).count() == 1
    assert region(canvas, cell, "mcon").is_empty()
    assert region(canvas, cell, "met3").area() * 1e-6 >= kit.rule("met3_area")


@pytest.mark.parametrize("bottom, top", [("met2", "met2"), ("met3", "met1"), ("met1", "nolayer")])
def test_via_stack_bad_order_fails(kit, bottom, top):
    canvas = Canvas(kit)
    with pytest.raises(ValueError, match="no via stack"):
        canvas.via_stack(canvas.layout.create_cell("t"), 0, 0, bottom, top)


def test_taps_carry_their_implant_and_well(kit):
    canvas = Canvas(kit)
    ptap = tap(canvas, "p", 3.0)
    ntap = tap(canvas, "n", 3.0)
    assert not region(canvas, ptap.cell, "psdm").is_empty() and region(canvas, ptap.cell, "nwell").is_empty()
    assert not region(canvas, ntap.cell, "nsdm").is_empty() and not region(canvas, ntap.cell, "nwell").is_empty()
    assert region(canvas, ptap.cell, "licon").count() == region(canvas, ptap.cell, "mcon").count() > 4


def test_sizes_without_a_device_fail(kit):
    sizes = json.loads((CASES / "csa_sizes_sky130.json").read_text())
    del sizes["csa"]["devices"]["MDU"]
    (build_dir(kit) / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(KitError, match="no MDU"):
        cells.run(kit)
