import json
from pathlib import Path

import klayout.db as db
import pytest

from kutsizer.blocks.channel import channel_cell, draw_channel
from kutsizer.blocks.csa import csa_cell, draw_csa
from kutsizer.circuit import Cell, Device, Instance, Port
from kutsizer.kit import load_kit
from kutsizer.layout.place import STUB, TRACK, RoutingError, block_exits, build_row, route_block, route_channel
from kutsizer.layout.primitives import Canvas

CASES = Path(__file__).parent / "cases"
KITS = ["sky130", "sg13g2"]

CSA_PORTS = ["in", "csa_out", "vbp", "vcp", "vcn", "rst", "rstb", "avdd", "avss"]

# csa, then an amplifier that reads its output, then a buffer after the amplifier
NETS = {"csa": {"out": "csa_out"}, "amp": {"in": "csa_out", "out": "amp_out"},
        "buf": {"in": "amp_out", "out": "buf_out"}}


@pytest.fixture(params=KITS)
def kit(request, tmp_path):
    return load_kit(request.param, root=tmp_path)


def sizes(kit):
    return json.loads((CASES / f"csa_sizes_{kit.name}.json").read_text())


def small_cell(name, gate):
    """an nmos and a pmos on one output, the pmos gate on its own net"""
    return Cell(
        name=name,
        ports=[Port("in", "input"), Port("out", "output"), Port(gate, "input"), Port("avdd", "inout"),
               Port("avss", "inout")],
        devices=[
            Device("MN", "nmos", {"d": "out", "g": "in", "s": "avss", "b": "avss"}, w=1.0, l=0.5, nf=2),
            Device("MP", "pmos", {"d": "out", "g": gate, "s": "avdd", "b": "avdd"}, w=1.0, l=0.5, nf=2),
        ],
    )


SMALL_GROUPS = [
    {"name": "n", "devices": ["MN"], "rings": [{"kind": "p", "net": "avss"}]},
    {"name": "p", "devices": ["MP"], "rings": [{"kind": "n", "net": "avdd", "filled": True}]},
]


def draw_small(canvas, cell):
    top = canvas.layout.create_cell(cell.name)
    pins = build_row(canvas, top, cell, SMALL_GROUPS)
    return top, route_block(canvas, top, cell, pins)


def three_blocks(kit):
    """the csa with two small cells after it, drawn; the amplifier shares vbp with the csa"""
    canvas = Canvas(kit)
    csa = csa_cell(sizes(kit))
    amp, buf = small_cell("amp", "vbp"), small_cell("buf", "vbn")
    drawn = {"csa": draw_csa(canvas, csa, sizes(kit), {})}
    for cell in (amp, buf):
        drawn[cell.name] = draw_small(canvas, cell)
    channel = channel_cell([csa, amp, buf], nets=NETS)
    top, tracks = draw_channel(canvas, channel, sizes(kit), drawn)
    return canvas, channel, top, tracks


def top_region(canvas, cell, role):
    region = db.Region(cell.shapes(canvas.layers[role]))
    region.merge()
    return region


def texts(canvas, cell, role):
    return {shape.text_string: shape.text.trans.disp for shape in cell.shapes(canvas.layers[role]).each()
            if shape.is_text()}


def spot(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


# ports of the channel

def test_csa_alone_keeps_its_ports(kit):
    channel = channel_cell([csa_cell(sizes(kit))])
    assert channel.port_names() == CSA_PORTS
    assert [port.direction for port in channel.ports][:3] == ["inout", "output", "input"]


def test_read_output_becomes_internal(kit):
    channel = channel_cell([csa_cell(sizes(kit)), small_cell("amp", "vbp"), small_cell("buf", "vbn")], nets=NETS)
    assert "csa_out" not in channel.port_names() and "amp_out" not in channel.port_names()
    assert {"csa_out", "amp_out"} <= set(channel.nets())
    ways = {port.name: port.direction for port in channel.ports}
    assert ways["buf_out"] == "output" and ways["vbp"] == "input" and ways["vbn"] == "input"
    assert ways["avdd"] == "inout"


def test_listed_port_stays_a_port_though_read_inside():
    amp, buf = small_cell("amp", "vbp"), small_cell("buf", "vbn")
    nets = {"amp": {"out": "hit"}, "buf": {"in": "hit"}}
    assert "hit" in channel_cell([amp, buf], nets=nets).port_names()


def test_two_drivers_on_one_net_fail():
    amp, buf = small_cell("amp", "vbp"), small_cell("buf", "vbn")
    with pytest.raises(ValueError, match="channel net out is driven by amp.out and buf.out"):
        channel_cell([amp, buf], nets={})


def test_net_map_naming_no_port_fails():
    with pytest.raises(ValueError, match="names amp.inp, which is no port of amp"):
        channel_cell([small_cell("amp", "vbp")], nets={"amp": {"inp": "csa_out"}})


# exits of a block

def test_exits_a_pin_pitch_apart_route(kit):
    canvas = Canvas(kit)
    pins = [("a", 0.0, 0.0), ("b", canvas.pin_pitch, 0.0)]
    right = canvas.pin_pitch
    exits = {"a": right + canvas.pin_pitch, "b": right + 2 * canvas.pin_pitch}
    tracks = route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0, exits=exits)
    assert tracks["a"][2] == pytest.approx(exits["a"] + canvas.pad / 2)
    assert tracks["b"][2] == pytest.approx(exits["b"] + canvas.pad / 2)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_exits_just_inside_the_pin_pitch_collide(kit, order):
    canvas = Canvas(kit)
    pins = [("a", 0.0, 0.0), ("b", canvas.pin_pitch, 0.0)]
    first = 2 * canvas.pin_pitch
    exits = {order[0]: first, order[1]: first + canvas.pin_pitch - 0.005}
    with pytest.raises(RoutingError, match="exit of . and exit of . collide"):
        route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0, exits=exits)


def test_exit_just_inside_the_row_fails(kit):
    canvas = Canvas(kit)
    pins = [("a", 0.0, 0.0), ("b", canvas.pin_pitch, 0.0)]
    route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0, exits={"a": 2 * canvas.pin_pitch})
    with pytest.raises(RoutingError, match="exit of a at x=.* is not a pin pitch right of every pin"):
        route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0, exits={"a": 2 * canvas.pin_pitch - 0.005})


def test_exit_of_a_net_without_pins_fails(kit):
    canvas = Canvas(kit)
    with pytest.raises(RoutingError, match="exit of c, which has no pin in the row"):
        route_channel(canvas, canvas.layout.create_cell("t"), [("a", 0.0, 0.0)], 2.0, exits={"c": 5.0})


def test_extension_keeps_the_row_clear(kit):
    # b starts right of a's pin and would share its track without a's exit
    canvas = Canvas(kit)
    pins = [("a", 0.0, 0.0), ("b", 10.0, 0.0), ("b", 11.0, 0.0)]
    shared = route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0)
    assert shared["a"][1] == shared["b"][1]
    apart = route_channel(canvas, canvas.layout.create_cell("t"), pins, 2.0, exits={"a": 12.0})
    assert apart["a"][1] != apart["b"][1]


def test_csa_ports_leave_at_labelled_exits(kit):
    canvas = Canvas(kit)
    cell = csa_cell(sizes(kit))
    block, tracks = draw_csa(canvas, cell, sizes(kit), {})
    exits = block_exits(canvas, block, cell.port_names())
    assert list(exits) == cell.port_names()
    xs = [x for x, _ in exits.values()]
    assert xs == sorted(xs) and min(b - a for a, b in zip(xs, xs[1:])) >= canvas.pin_pitch - 1e-9
    for port, (x, y) in exits.items():
        assert y == pytest.approx(tracks[port][1])
        assert tracks[port][2] == pytest.approx(x + canvas.pad / 2)
    # every device stub lies left of the first exit
    stubs = [track[0] for net, track in tracks.items() if net not in exits]
    assert all(start < xs[0] for start in stubs)


def test_block_port_without_exit_fails(kit):
    canvas = Canvas(kit)
    cell = small_cell("amp", "vbp")
    block, _ = draw_small(canvas, cell)
    with pytest.raises(RoutingError, match="block amp: port vbn has no exit"):
        block_exits(canvas, block, cell.port_names() + ["vbn"])


def test_exit_label_off_the_metal_fails(kit):
    canvas = Canvas(kit)
    cell = small_cell("amp", "vbp")
    block, tracks = draw_small(canvas, cell)
    x1, y, _ = tracks["in"]
    canvas.label(block, f"{STUB}_label", "stray", x1 - 5.0, y)
    with pytest.raises(RoutingError, match="block amp: exit of stray lies on no route2 metal"):
        block_exits(canvas, block, ["stray"])


def test_second_exit_label_fails(kit):
    canvas = Canvas(kit)
    cell = small_cell("amp", "vbp")
    block, tracks = draw_small(canvas, cell)
    x1, y, _ = tracks["out"]
    canvas.label(block, f"{STUB}_label", "in", x1, y)
    with pytest.raises(RoutingError, match="block amp: port in has 2 exits"):
        block_exits(canvas, block, cell.port_names())


def test_exit_blocked_above_fails(kit):
    canvas = Canvas(kit)
    cell = small_cell("amp", "vbp")
    block, _ = draw_small(canvas, cell)
    x, y = block_exits(canvas, block, cell.port_names())["in"]
    canvas.square(block, STUB, x, y + 3 * canvas.pad, canvas.pad)
    with pytest.raises(RoutingError, match="block amp: exit of in is blocked on route2 above it"):
        block_exits(canvas, block, cell.port_names())


def test_exits_just_inside_the_pin_pitch_fail_when_read(kit):
    canvas = Canvas(kit)
    block = canvas.layout.create_cell("pads")
    for name, x in (("a", 0.0), ("b", canvas.pin_pitch), ("c", 2 * canvas.pin_pitch - 0.005)):
        canvas.square(block, STUB, x, 0.0, canvas.pad)
        canvas.label(block, f"{STUB}_label", name, x, 0.0)
    assert set(block_exits(canvas, block, ["a", "b"])) == {"a", "b"}
    for ports in (["a", "b", "c"], ["c", "b", "a"]):
        with pytest.raises(RoutingError, match="block pads: exits of b and c are 0.* apart, under the pin pitch"):
            block_exits(canvas, block, ports)


# the channel layout

def test_channel_net_with_one_pin_fails(kit):
    canvas = Canvas(kit)
    amp = small_cell("amp", "vbp")
    drawn = {"amp": draw_small(canvas, amp)}
    pins = {port: port for port in amp.port_names()}
    pins["out"] = "dangling"
    channel = Cell("channel", [Port(name) for name in amp.port_names() if name != "out"], [Instance("xamp", amp, pins)])
    with pytest.raises(RoutingError, match="channel net dangling has one pin only"):
        draw_channel(canvas, channel, {}, drawn)


def test_channel_of_three_blocks_routes(kit):
    canvas, channel, top, tracks = three_blocks(kit)
    nets = channel.nets()
    ports = channel.port_names()
    assert {"csa_out", "amp_out"} == set(nets) - set(ports)

    # blocks in registry order with their bottoms aligned, and the tracks above them all
    instances = sorted(top.each_inst(), key=lambda inst: inst.dbbox().left)
    assert [inst.cell.name for inst in instances] == ["csa", "amp", "buf"]
    assert len({inst.dbbox().bottom for inst in instances}) == 1
    assert all(a.dbbox().right < b.dbbox().left for a, b in zip(instances, instances[1:]))
    lowest = min(y for _, y, _ in tracks.values())
    assert lowest > max(inst.dbbox().top for inst in instances)

    # every net is one track of its own, and every track carries its label
    metal = top_region(canvas, top, TRACK)
    assert metal.count() == len(nets)
    labels = texts(canvas, top, f"{TRACK}_label")
    assert set(labels) == set(nets)
    owner = {}
    for net, point in labels.items():
        (polygon,) = list(metal.interacting(spot(point)).each())
        owner[net] = polygon
    assert len({str(polygon) for polygon in owner.values()}) == len(nets)

    # pin shapes on the ports only
    pin_shapes = top_region(canvas, top, f"{TRACK}_pin")
    for net, point in labels.items():
        assert pin_shapes.interacting(spot(point)).is_empty() == (net not in ports)

    # each exit rises on its own stub to one cut on the track of its channel net
    stubs = top_region(canvas, top, STUB)
    cut = canvas.cuts[canvas.metals.index(STUB)]
    cuts = db.Region(top.shapes(canvas.layers[cut]))
    exits = 0
    for inst in instances:
        instance = next(member for member in channel.devices if member.cell_name == inst.cell.name)
        for port, (x, y) in block_exits(canvas, inst.cell, instance.cell.port_names()).items():
            point = inst.trans * db.Point(canvas.dbu(x), canvas.dbu(y))
            (stub,) = list(stubs.interacting(spot(point)).each())
            landing = cuts.interacting(db.Region(stub))
            assert landing.count() == 1
            (track,) = list(metal.interacting(landing).each())
            assert str(track) == str(owner[instance.pins[port]])
            exits += 1
    assert stubs.count() == exits == sum(len(member.pins) for member in channel.devices)


def test_channel_nets_joined_across_blocks(kit):
    canvas, channel, top, tracks = three_blocks(kit)
    metal = top_region(canvas, top, TRACK)
    cut = canvas.cuts[canvas.metals.index(STUB)]
    cuts = db.Region(top.shapes(canvas.layers[cut]))
    for net, joined in (("csa_out", 2), ("amp_out", 2), ("vbp", 2), ("avss", 3), ("buf_out", 1)):
        x1, y, _ = tracks[net]
        (track,) = list(metal.interacting(spot(db.Point(canvas.dbu(x1 + canvas.pad / 2), canvas.dbu(y)))).each())
        assert cuts.interacting(db.Region(track)).count() == joined
