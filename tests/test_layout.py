import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from kutsizer.blocks import REGISTRY
from kutsizer.blocks.channel import registry_cell
from kutsizer.kit import Kit, KitError, build_dir, load_kit
from kutsizer.layout import cells
from kutsizer.layout.place import TRACK, RoutingError, Spacing, route_channel
from kutsizer.layout.primitives import Canvas, isolated_well, mim_cap, mos, poly_resistor, ring, tap

from conftest import case_sizes, project_copy

CASES = Path(__file__).parent / "cases"
KITS = ["sky130", "sg13g2"]


@pytest.fixture(params=KITS)
def kit(request, tmp_path):
    return project_copy(tmp_path, request.param)


@pytest.fixture
def sg13g2(tmp_path):
    return load_kit("sg13g2", root=tmp_path)


def region(canvas, cell, role):
    return db.Region(cell.begin_shapes_rec(canvas.layers[role]))


def garbled(kit, change):
    data = copy.deepcopy(kit.data)
    change(data)
    return Kit(name="nokit", data=data, root=kit.root)


def test_mos_fingers_and_width(kit):
    canvas = Canvas(kit)
    length = kit.device("nmos")["min_length"]
    part = mos(canvas, "nmos", 2.0, length, 5)
    gates = region(canvas, part.cell, "poly") & region(canvas, part.cell, "active")
    gates.merge()
    assert gates.count() == 5
    for polygon in gates.each():
        box = polygon.bbox()
        assert box.width() == round(length * 1000) and box.height() == 2000
    assert sorted(pin.terminal for pin in part.pins) == ["d", "g", "s"]


def test_mos_pins_a_pin_pitch_apart(kit):
    canvas = Canvas(kit)
    for nf in (1, 2, 7):
        part = mos(canvas, "pmos", 1.0, 1.0, nf)
        xs = sorted(pin.x for pin in part.pins)
        assert min(b - a for a, b in zip(xs, xs[1:])) >= canvas.pin_pitch - 1e-9


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_source_cut_lies_on_its_strap(kit, kind):
    # with one finger the source pin sits past the source column
    for nf in (1, 2):
        canvas = Canvas(kit)
        part = mos(canvas, kind, 4.0, 1.0, nf)
        cuts = region(canvas, part.cell, "cut1")
        strap = region(canvas, part.cell, "local")
        assert (cuts - strap).is_empty(), nf


def test_mos_without_fingers_fails(kit):
    with pytest.raises(ValueError, match="at least one finger"):
        mos(Canvas(kit), "nmos", 1.0, 0.5, 0)


def test_resistor_mark_is_the_extracted_length(kit):
    canvas = Canvas(kit)
    part = poly_resistor(canvas, 20.0, segments=2)
    marks = region(canvas, part.cell, "res_mark")
    lengths = sorted(polygon.bbox().height() * 0.001 for polygon in marks.each())
    assert lengths == pytest.approx([10.0, 10.0], abs=0.003)
    width = kit.device("res")["width"]
    assert all(polygon.bbox().width() == round(width * 1000) for polygon in marks.each())


def test_resistor_just_too_short_fails(kit):
    shortest = 2 * kit.device("res")["min_segment"]
    poly_resistor(Canvas(kit), shortest, segments=2)
    with pytest.raises(ValueError, match="too short"):
        poly_resistor(Canvas(kit), shortest - 0.01, segments=2)


@pytest.mark.parametrize("segments", [3, 0])
def test_resistor_odd_segments_fail(kit, segments):
    with pytest.raises(ValueError, match="even"):
        poly_resistor(Canvas(kit), 20.0, segments=segments)


def test_resistor_without_body_layers_fails(kit):
    bad = garbled(kit, lambda data: data["resistor"].update(body=[]))
    with pytest.raises(KitError, match="no body layers"):
        poly_resistor(Canvas(bad), 20.0)


def test_rhigh_cover_and_contact_space(sg13g2):
    canvas = Canvas(sg13g2)
    part = poly_resistor(canvas, 20.0, segments=2)
    marks = region(canvas, part.cell, "res_mark")
    # Rhi.b, and the layers that Magic leaves out
    assert (region(canvas, part.cell, "p_implant") ^ region(canvas, part.cell, "res_n_implant")).is_empty()
    for role in ("p_implant", "extraction_block", "salicide_block"):
        assert (marks - region(canvas, part.cell, role)).is_empty()
    # nothing of the body on GatPoly, and SalBlock exactly 0.2 um from each contact (Rhi.d)
    assert (region(canvas, part.cell, "poly") & marks).is_empty()
    contacts = region(canvas, part.cell, "contact")
    block = region(canvas, part.cell, "salicide_block")
    assert contacts.separation_check(block, 200).is_empty()
    assert not contacts.separation_check(block, 205).is_empty()


def test_mim_plate_area(kit):
    canvas = Canvas(kit)
    part = mim_cap(canvas, 6.0, 4.0)
    assert region(canvas, part.cell, "mim").area() == 6000 * 4000
    assert not region(canvas, part.cell, "mim_cut").is_empty()
    assert {pin.terminal for pin in part.pins} == {"top", "bottom"}


def test_mim_plate_lies_on_its_metals(kit):
    canvas = Canvas(kit)
    part = mim_cap(canvas, 6.0, 4.0)
    plate = region(canvas, part.cell, "mim")
    assert (plate - region(canvas, part.cell, kit["stack"]["mim_bottom"])).is_empty()
    cuts = region(canvas, part.cell, "mim_cut") & plate
    assert not cuts.is_empty() and (cuts - region(canvas, part.cell, kit["stack"]["mim_top"])).is_empty()


def test_mim_just_under_its_side_fails(kit):
    side = max(kit.device("mim")["min_side"], kit.rule("mim_width"))
    mim_cap(Canvas(kit), 6.0, side)
    with pytest.raises(ValueError, match="least side"):
        mim_cap(Canvas(kit), 6.0, side - 0.005)


def test_stubs_just_inside_pitch_collide(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    pins = [("a", 0.0, 0.0), ("b", canvas.pin_pitch - 0.005, 0.0)]
    with pytest.raises(RoutingError, match="collide"):
        route_channel(canvas, cell, pins, 2.0)
    with pytest.raises(RoutingError, match="collide"):
        route_channel(canvas, cell, list(reversed(pins)), 2.0)


def test_stubs_at_pitch_route(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    pins = [("a", 0.0, 0.0), ("b", canvas.pin_pitch, 0.0), ("a", 5.0, 0.0)]
    tracks = route_channel(canvas, cell, pins, 2.0)
    assert tracks["a"][1] != tracks["b"][1]


@pytest.mark.parametrize("offset, shared", [(0.0, True), (-0.005, False)])
def test_tracks_shared_only_at_the_space_rule(kit, offset, shared):
    canvas = Canvas(kit)
    spacing = Spacing(canvas)
    end = -canvas.pad / 2 + spacing.track_length
    b = end + spacing.track_space + canvas.pad / 2 + offset
    for pins in ([("a", 0.0, 0.0), ("b", b, 0.0)], [("b", b, 0.0), ("a", 0.0, 0.0)]):
        tracks = route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0)
        assert (tracks["a"][1] == tracks["b"][1]) == shared


def test_net_without_pin_fails(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    with pytest.raises(RoutingError, match="no pin"):
        route_channel(canvas, cell, [("a", 0.0, 0.0)], 2.0, order=["a", "b"])


def test_layout_labels_every_port(kit):
    (build_dir(kit) / "sizes.json").write_text(json.dumps(case_sizes(kit.name)))
    cells.run(kit, REGISTRY)
    layout = db.Layout()
    layout.read(str(build_dir(kit, "gds") / "channel.gds"))
    top = layout.top_cell()
    assert top.name == "channel"
    number, datatype = kit["layers"][f"{TRACK}_label"]
    labels = {shape.text_string for shape in top.shapes(layout.layer(number, datatype)).each() if shape.is_text()}
    channel = registry_cell(case_sizes(kit.name))
    assert labels == set(channel.port_names()) | set(channel.nets()) and "csa_out" in labels


def test_missing_sizes_fail(kit):
    with pytest.raises(KitError, match="missing"):
        cells.run(kit, REGISTRY)


def test_garbled_sizes_fail(kit):
    (build_dir(kit) / "sizes.json").write_text('{"kit": "sky130", "csa": {"devices": ')
    with pytest.raises(KitError, match="not valid JSON"):
        cells.run(kit, REGISTRY)


def test_sizes_without_a_device_fail(kit):
    sizes = case_sizes(kit.name)
    del sizes["csa"]["devices"]["MDU"]
    (build_dir(kit) / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(KitError, match="no MDU"):
        cells.run(kit, REGISTRY)


def test_via_stack_cuts_and_pads(kit):
    canvas = Canvas(kit)
    cell = canvas.layout.create_cell("t")
    canvas.via_stack(cell, 1.0, 1.0, "route1", "route4")
    for cut in ("cut2", "cut3", "cut4"):
        assert region(canvas, cell, cut).count() == 1
    assert region(canvas, cell, "cut1").is_empty()
    assert region(canvas, cell, "route3").area() * 1e-6 >= kit.rule("route3_area")


@pytest.mark.parametrize("bottom, top", [("route2", "route2"), ("route3", "route1"), ("route1", "nolayer")])
def test_via_stack_bad_order_fails(kit, bottom, top):
    canvas = Canvas(kit)
    with pytest.raises(ValueError, match="no via stack"):
        canvas.via_stack(canvas.layout.create_cell("t"), 0, 0, bottom, top)


def test_taps_carry_their_implant_and_well(kit):
    canvas = Canvas(kit)
    ptap = tap(canvas, "p", 3.0)
    ntap = tap(canvas, "n", 3.0)
    assert region(canvas, ptap.cell, "well").is_empty() and not region(canvas, ntap.cell, "well").is_empty()
    if canvas.has("p_implant"):
        assert not region(canvas, ptap.cell, "p_implant").is_empty()
        assert region(canvas, ntap.cell, "p_implant").is_empty()
    if canvas.has("n_implant"):
        assert not region(canvas, ntap.cell, "n_implant").is_empty()
    assert region(canvas, ptap.cell, "contact").count() == region(canvas, ptap.cell, "cut1").count() > 4


def test_nmos_skips_the_roles_a_kit_lacks(sg13g2):
    canvas = Canvas(sg13g2)
    part = mos(canvas, "nmos", 2.0, 0.13, 2)
    assert not canvas.has("n_implant")
    assert region(canvas, part.cell, "p_implant").is_empty()
    assert region(canvas, part.cell, "res_n_implant").is_empty()


def test_ring_is_closed(kit):
    canvas = Canvas(kit)
    guard = ring(canvas, "p", (0.0, 0.0, 4.0, 3.0))
    taps = region(canvas, guard.cell, "tap")
    taps.merge()
    assert taps.count() == 1 and next(taps.each()).holes() == 1


def test_ring_around_nothing_fails(kit):
    with pytest.raises(ValueError, match="area inside"):
        ring(Canvas(kit), "n", (1.0, 0.0, 1.0, 3.0))


def test_isolated_well_layers(kit):
    canvas = Canvas(kit)
    inner = (0.0, 0.0, 6.0, 4.0)
    part = isolated_well(canvas, inner)
    isolation = region(canvas, part.cell, "isolation")
    well = region(canvas, part.cell, "well")
    well.merge()
    assert isolation.count() == 1 and well.count() == 1
    assert next(well.each()).holes() == 1

    # every active inside the well ring sits on the isolation, far enough from its edge
    hole = db.Region(db.Polygon(list(next(well.each()).each_point_hole(0))))
    actives = region(canvas, part.cell, "tap") & hole
    assert not actives.is_empty() and (actives - isolation).is_empty()
    reach = round(kit.rule("isolation_active_enclosure") * 1000)
    if reach:
        assert isolation.enclosing_check(actives, reach).is_empty()
    inside = round(kit.rule("isolation_well_inside") * 1000)
    assert (well & isolation).width_check(inside).is_empty()
    assert {pin.terminal for pin in part.pins} == {"pwell", "nwell"}


def test_isolated_well_around_nothing_fails(kit):
    with pytest.raises(ValueError, match="area inside"):
        isolated_well(Canvas(kit), (2.0, 0.0, 1.0, 3.0))


def test_layer_not_a_pair_fails(kit):
    bad = garbled(kit, lambda data: data["layers"].update(poly=[5]))
    with pytest.raises(KitError, match=r"layer poly must be \[number, datatype\]"):
        Canvas(bad)


def test_missing_rule_fails(kit):
    bad = garbled(kit, lambda data: data["rules"].pop("contact_size"))
    with pytest.raises(KitError, match="no rule contact_size"):
        mos(Canvas(bad), "nmos", 1.0, 0.5, 1)


def test_rule_not_a_number_fails(kit):
    bad = garbled(kit, lambda data: data["rules"].update(grid="fine"))
    with pytest.raises(KitError, match="grid is not a number"):
        Canvas(bad)


def test_stack_without_its_layer_fails(kit):
    bad = garbled(kit, lambda data: data["layers"].pop("route3"))
    with pytest.raises(KitError, match="names route3, which has no layer"):
        Canvas(bad)


def test_missing_role_that_is_not_optional_fails(kit):
    bad = garbled(kit, lambda data: data["layers"].pop("contact"))
    with pytest.raises(KitError, match="no layer for the role contact"):
        tap(Canvas(bad), "p", 3.0)
