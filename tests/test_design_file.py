import json
import math
import re
import tomllib

import pytest

from kutsizer import cli, design, proof, sizing, views
from kutsizer.blocks import REGISTRY
from kutsizer.kit import KitError, build_dir
from kutsizer.layout import cells
from kutsizer.sizing import junction

from conftest import ROOT, case_sizes, project_copy

KITS = ["sky130", "sg13g2"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def toml_text(table, path=""):
    """TOML of a table: its plain keys under its header, then each sub-table under its own"""
    plain = [f"{key} = {toml_value(value)}\n" for key, value in table.items() if not isinstance(value, dict)]
    text = (f"[{path}]\n" if path else "") + "".join(plain)
    for key, value in table.items():
        if isinstance(value, dict):
            text += "\n" + toml_text(value, f"{path}.{key}" if path else key)
    return text


def project_design():
    with open(ROOT / "design" / "channel.toml", "rb") as handle:
        return tomllib.load(handle)


def written(tmp_path, change, kit_name="sky130"):
    """a project copy whose design file is the project's own after change(data)"""
    kit = project_copy(tmp_path, kit_name)
    data = project_design()
    change(data)
    (tmp_path / "design" / "channel.toml").write_text(toml_text(data))
    return kit


def refused(kit, message):
    with pytest.raises(KitError, match=message):
        sizing.read_design(kit)


def setter(section, key, value):
    def change(data):
        data[section][key] = value
    return change


def test_written_file_reads_as_the_project_file(tmp_path):
    for kit_name in KITS:
        kit = written(tmp_path / kit_name, lambda data: None, kit_name)
        assert sizing.read_design(kit) == sizing.read_design(project_copy(tmp_path / f"{kit_name}_own", kit_name))


# values of the kits

def test_kit_values_override_common_ones(tmp_path):
    sky130 = sizing.read_design(project_copy(tmp_path / "sky130", "sky130"))
    sg13g2 = sizing.read_design(project_copy(tmp_path / "sg13g2", "sg13g2"))
    assert (sky130["csa"]["input_length"], sg13g2["csa"]["input_length"]) == (0.15, 0.25)
    assert (sky130["shaper"]["holder_kind"], sg13g2["shaper"]["holder_kind"]) == ("pmos_lvt", "pmos")
    assert (sky130["shaper"]["vref"], sg13g2["shaper"]["vref"]) == (0.6, 0.48)
    assert (sky130["noise"]["tau_s_ns"], sg13g2["noise"]["tau_s_ns"]) == ([2.0, 2.5, 3.0], [1.25, 1.5, 2.0, 2.5, 3.0])
    assert "kits" not in sky130


def test_whole_numbers_read_as_numbers(tmp_path):
    kit = written(tmp_path, setter("detector", "capacitance_pf", 5))
    value = sizing.read_design(kit)["detector"]["capacitance_pf"]
    assert value == 5.0 and isinstance(value, float)


# type

@pytest.mark.parametrize("section, key, value, message", [
    ("detector", "capacitance_pf", "5 pF", r'\[detector\] capacitance_pf = "5 pF" must be a number'),
    ("detector", "capacitance_pf", True, r"\[detector\] capacitance_pf = true must be a number"),
    ("detector", "leakage_na", [1.0], r"\[detector\] leakage_na = \[1.0\] must be a number"),
    ("detector", "leakage_na", math.inf, r"\[detector\] leakage_na = inf must be a finite number"),
    ("detector", "rise_ns", math.nan, r"\[detector\] rise_ns = nan must be a finite number"),
    ("shaper", "tail_units", 28.0, r"\[shaper\] tail_units = 28.0 must be a whole number"),
    ("noise", "ratio_denominator_max", "4", r'\[noise\] ratio_denominator_max = "4" must be a number'),
    ("bias", "cascode", "false", r'\[bias\] cascode = "false" must be true or false'),
    ("bias", "cascode", 0, r"\[bias\] cascode = 0 must be true or false"),
    ("bias", "vcp", "tied", r'\[bias\] vcp = "tied" must be one of tie, drop'),
    ("shaper", "pair_kind", "nmos", r'\[shaper\] pair_kind = "nmos" must be one of pmos$'),
    ("review", "rate_start", "", r'\[review\] rate_start = "" must be a text that is not empty'),
    ("review", "pair_edges", 1, r"\[review\] pair_edges = 1 must be a text"),
    ("noise", "input_gm_ids", 16.0, r"\[noise\] input_gm_ids = 16.0 must be a list of numbers"),
    ("noise", "input_gm_ids", [], r"\[noise\] input_gm_ids = \[\] must be a list of numbers that is not empty"),
    ("noise", "cf_scales", [1.0, "1.25"], r'\[noise\] cf_scales = .* item 2 \("1.25"\) must be a number'),
    ("shaper", "gain_range", [4.0], r"\[shaper\] gain_range = \[4.0\] must hold exactly 2 numbers"),
])
def test_wrong_type_fails(tmp_path, section, key, value, message):
    refused(written(tmp_path, setter(section, key, value)), r"channel.toml: " + message)


def test_pair_kind_of_another_kit_fails(tmp_path):
    def change(data):
        data["shaper"]["pair_kind"] = "pmos_lvt"
        data["kits"]["sky130"]["shaper"].pop("pair_kind")
    refused(written(tmp_path, change, "sg13g2"), r'\[shaper\] pair_kind = "pmos_lvt" must be one of pmos$')


# sign and range

@pytest.mark.parametrize("value, message", [
    (-1, r"\[detector\] capacitance_pf = -1 must be at least 1 \(the detector range that the tool sizes\)"),
    (0, r"\[detector\] capacitance_pf = 0 must be at least 1"),
    (0.99, r"\[detector\] capacitance_pf = 0.99 must be at least 1"),
    (15.01, r"\[detector\] capacitance_pf = 15.01 must be at most 15"),
])
def test_detector_outside_its_range_fails(tmp_path, value, message):
    refused(written(tmp_path, setter("detector", "capacitance_pf", value)), message)


@pytest.mark.parametrize("value", [1, 1.0, 2.0, 10.0, 15.0])
def test_detector_inside_its_range_passes(tmp_path, value):
    kit = written(tmp_path, setter("detector", "capacitance_pf", value))
    assert sizing.read_design(kit)["detector"]["capacitance_pf"] == value


@pytest.mark.parametrize("section, key, value, message", [
    ("detector", "leakage_na", -0.001, "must be at least 0"),
    ("detector", "hit_fc", 0.0, "must be above 0"),
    ("detector", "rise_ns", 0.009, r"must be at least 0.01 \(the noise bench writes the hit's corners to 0.1 ps\)"),
    ("csa", "cascode_share", 1.0, "must be below 1"),
    ("noise", "ratio_denominator_max", 5, r"must be at most 4 \(the bias block mirrors ratios of ibias"),
    ("noise", "ratio_denominator_max", 0, "must be at least 1"),
    ("noise", "input_currents_ma", [0.1, 2.001], r"item 2 \(2.001\) must be at most 2 \(the supply_current row"),
    ("csa", "input_length", 0.149, r"must be at least 0.15 \(the shortest nmos length of the sky130 tables\)"),
    ("csa", "source_length", 1.001, r"must be at most 1 \(the longest pmos length of the sky130 tables\)"),
    ("csa", "input_vds", 0.049, r"must be at least 0.05 \(the least drain voltage of the sky130 tables\)"),
    ("csa", "input_vds", 1.8, r"must be below 1.8 \(the sky130 supply\)"),
    ("csa", "input_gm_id", 26.01, "must be at most 26"),
    ("csa", "input_gm_id", 3.99, "must be at least 4"),
])
def test_value_just_past_a_range_end_fails(tmp_path, section, key, value, message):
    refused(written(tmp_path, setter(section, key, value)), rf"\[{section}\] {key} = .* {message}")


def test_pair_length_follows_the_pair_kind(tmp_path):
    # the sky130 low-threshold pfet has no table under 0.35 um, the plain pfet has one at 0.15 um
    kit = written(tmp_path, lambda data: data["kits"]["sky130"]["shaper"].update(pair_length=0.34,
                                                                              pair_kind="pmos_lvt"))
    refused(kit, r"\[kits.sky130.shaper\] pair_length = 0.34 must be at least 0.35 \(the shortest pmos_lvt length")
    kit = written(tmp_path / "plain", lambda data: data["kits"]["sky130"]["shaper"].update(pair_length=0.34))
    assert sizing.read_design(kit)["shaper"]["pair_length"] == 0.34


def test_holder_length_follows_the_holder_kind(tmp_path):
    kit = written(tmp_path, lambda data: data["kits"]["sky130"]["shaper"].update(holder_length=0.34))
    refused(kit, r"\[kits.sky130.shaper\] holder_length = 0.34 must be at least 0.35 \(the shortest pmos_lvt")
    kit = written(tmp_path / "plain", lambda data: data["kits"]["sky130"]["shaper"].update(holder_length=0.34,
                                                                                        holder_kind="pmos"))
    assert sizing.read_design(kit)["shaper"]["holder_length"] == 0.34


def just_past(bound, kit, section):
    limit, _ = bound.resolve(kit, section)
    step = max(abs(limit) * 1e-3, 1e-3)
    return {"above": limit, "at least": limit - step, "at most": limit + step, "below": limit}[bound.word]


def bound_cases():
    for section, rules in design.DESIGN_KEYS.items():
        for key, rule in rules.items():
            inner = rule.item if rule.kind == "grid" else rule
            for index, bound in enumerate(inner.bounds if inner else ()):
                for kit_name in KITS:
                    yield pytest.param(kit_name, section, key, index, id=f"{kit_name}-{section}-{key}-{bound.word}")


@pytest.mark.parametrize("kit_name, section, key, index", list(bound_cases()))
def test_every_bound_refuses_a_value_just_past_it(tmp_path, kit_name, section, key, index):
    rule = design.DESIGN_KEYS[section][key]
    inner = rule.item if rule.kind == "grid" else rule
    bound = inner.bounds[index]
    kit = project_copy(tmp_path / "read", kit_name)
    merged = sizing.read_design(kit)[section]
    value = just_past(bound, kit, merged)
    if inner.kind == "whole":
        value = int(math.floor(value) if bound.word in ("above", "at least") else math.ceil(value))
    written_value = [value + step for step in range(rule.size or 1)] if rule.kind == "grid" else value

    def change(data):
        own = data.get("kits", {}).get(kit_name, {}).get(section, {})
        (own if key in own else data[section])[key] = written_value
    refused(written(tmp_path, change, kit_name), rf"\] {key} = .* must be {bound.word} ")


# layout of the file

@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("detector"), r"channel.toml has no \[detector\] section"),
    (lambda data: data["detector"].pop("leakage_na"), r"channel.toml: \[detector\] gives no leakage_na"),
    (lambda data: data["review"].pop("split_supplies"), r"\[review\] gives no split_supplies"),
    (lambda data: data["detector"].update(capacitance_fp=5.0), r"\[detector\] has an unknown key capacitance_fp"),
    (lambda data: data.update(detektor={"capacitance_pf": 5.0}), r"unknown section \[detektor\]"),
    (lambda data: data.update(detector=5.0), r"\[detector\] must be a table of keys"),
    (lambda data: data.update(kits=5.0), r"\[kits\] must be a table of kits"),
])
def test_bad_layout_fails(tmp_path, change, message):
    refused(written(tmp_path, change), message)


# overrides

@pytest.mark.parametrize("kit_name, change, message", [
    ("sky130", lambda data: data["kits"]["sky130"]["shaper"].update(pair_lenght=0.5),
     r"\[kits.sky130.shaper\] has an unknown key pair_lenght"),
    ("sky130", lambda data: data["kits"]["sky130"].update(shaperr={"gain": 4.0}),
     r"unknown section \[kits.sky130.shaperr\]"),
    ("sky130", lambda data: data["kits"].update(nokit={"csa": {"input_length": 1.0}}),
     r"\[kits.nokit\] names no kit \(known kits are sg13g2, sky130\)"),
    ("sky130", lambda data: data["kits"]["sky130"]["shaper"].update(pair_kind="nmos"),
     r'\[kits.sky130.shaper\] pair_kind = "nmos" must be one of pmos, pmos_lvt'),
    ("sky130", lambda data: data["kits"]["sky130"].update(csa=0.15), r"\[kits.sky130.csa\] must be a table of keys"),
    ("sky130", lambda data: data["kits"].update(sky130=1), r"\[kits.sky130\] must be a table of sections"),
    ("sg13g2", lambda data: data["kits"]["sg13g2"]["csa"].update(input_vds=1.2),
     r"\[kits.sg13g2.csa\] input_vds = 1.2 must be below 1.2 \(the sg13g2 supply\)"),
    ("sg13g2", lambda data: data["kits"]["sg13g2"]["noise"].update(input_lengths=[0.5, 0.25]),
     r"\[kits.sg13g2.noise\] input_lengths = \[0.5, 0.25\] must rise, but item 2 \(0.25\) is not above item 1"),
])
def test_bad_override_fails(tmp_path, kit_name, change, message):
    refused(written(tmp_path, change, kit_name), message)


def test_bad_override_of_the_other_kit_fails(tmp_path):
    kit = written(tmp_path, lambda data: data["kits"]["sg13g2"]["csa"].update(input_vds=-0.2), "sky130")
    refused(kit, r"\[kits.sg13g2.csa\] input_vds = -0.2 must be at least 0.05 \(the least drain voltage of the "
                 r"sg13g2 tables\)")


# grids

@pytest.mark.parametrize("value, message", [
    ([0.15, 0.15], r"must rise, but item 2 \(0.15\) is not above item 1 \(0.15\)"),
    ([0.25, 0.15], r"must rise, but item 2 \(0.15\) is not above item 1 \(0.25\)"),
])
def test_grid_that_does_not_rise_fails(tmp_path, value, message):
    refused(written(tmp_path, setter("noise", "nmos_cascode_lengths", value)), message)


def test_gain_range_that_falls_fails(tmp_path):
    refused(written(tmp_path, setter("shaper", "gain_range", [5.0, 4.0])), r"gain_range = \[5.0, 4.0\] must rise")


# relations between keys

@pytest.mark.parametrize("section, key, value, message", [
    ("detector", "hit_fc", 120.001, r"\[detector\] hit_fc = 120.001 must be at most \[detector\] max_fc = 120.0"),
    ("detector", "pair_fc", 120.001, r"\[detector\] pair_fc = 120.001 must be at most \[detector\] max_fc"),
    ("noise", "ibias_ua", 10.001, r"\[noise\] ibias_ua = 10.001 must be equal to \[bias\] ibias_ua = 10.0"),
    ("noise", "ibias_ua", 9.999, r"\[noise\] ibias_ua = 9.999 must be equal to \[bias\] ibias_ua = 10.0"),
    ("shaper", "gain", 5.001, r"\[shaper\] gain = 5.001 must be within \[shaper\] gain_range = \[4.0, 5.0\]"),
    ("shaper", "gain", 3.999, r"\[shaper\] gain = 3.999 must be within \[shaper\] gain_range"),
])
def test_relation_just_broken_fails(tmp_path, section, key, value, message):
    refused(written(tmp_path, setter(section, key, value)), message)


@pytest.mark.parametrize("section, key, value", [
    ("detector", "hit_fc", 120.0), ("detector", "pair_fc", 120.0), ("shaper", "gain", 5.0), ("shaper", "gain", 4.0),
])
def test_relation_at_its_end_passes(tmp_path, section, key, value):
    assert sizing.read_design(written(tmp_path, setter(section, key, value)))[section][key] == value


# the drain junction

def test_junction_just_under_the_tolerance():
    cgd = 0.3e-15
    inside = {"cdd_w": cgd * (1 - 0.0099), "cgd_w": cgd}
    assert junction(inside, 4.0, 1) == 0.0
    past = {"cdd_w": cgd * (1 - 0.0101), "cgd_w": cgd, "vgs": 0.9}
    with pytest.raises(ValueError, match=r"the table point at vgs 0.900 V gives cdd 0.297 fF/um under cgd 0.3 fF/um, "
                                         r"which leaves no drain junction"):
        junction(past, 4.0, 1)


def test_junction_far_under_cgd_fails():
    with pytest.raises(ValueError, match="which leaves no drain junction"):
        junction({"cdd_w": 0.2e-15, "cgd_w": 0.3e-15}, 4.0, 1)


# sizes made from another design file

@pytest.fixture
def stale(tmp_path):
    """a project copy whose sizes were made at 5 pF, and whose design file now gives 10 pF"""
    kit = project_copy(tmp_path)
    (build_dir(kit) / "sizes.json").write_text(json.dumps(case_sizes(kit.name)))
    file = tmp_path / "design" / "channel.toml"
    file.write_text(file.read_text().replace("capacitance_pf = 5.0", "capacitance_pf = 10.0", 1))
    return kit


STALE = (r"sizes.json: the sizes were made with \[detector\] capacitance_pf = 5.0, the design file now gives 10.0: "
         r"run kutsizer size --kit sky130 again")


@pytest.mark.parametrize("step", [
    lambda kit: views.run(kit, REGISTRY),
    lambda kit: cells.run(kit, REGISTRY),
    lambda kit: proof.run(kit, REGISTRY),
], ids=["views", "layout", "proof"])
def test_stale_sizes_are_refused(stale, step):
    with pytest.raises(KitError, match=STALE):
        step(stale)
    assert not (build_dir(stale) / "views").exists() and not (build_dir(stale) / "gds").exists()


@pytest.mark.parametrize("command", ["views", "layout", "proof"])
def test_command_line_refuses_stale_sizes(stale, command, monkeypatch, capsys):
    monkeypatch.chdir(stale.root)
    assert cli.main([command, "--kit", "sky130"]) == 1
    error = capsys.readouterr().err
    assert re.search(STALE, error) and "Traceback" not in error


def test_changed_override_is_named_by_its_section(tmp_path):
    kit = project_copy(tmp_path)
    (build_dir(kit) / "sizes.json").write_text(json.dumps(case_sizes(kit.name)))
    file = tmp_path / "design" / "channel.toml"
    file.write_text(file.read_text().replace("vref = 0.6", "vref = 0.61", 1))
    with pytest.raises(KitError, match=r"made with \[shaper\] vref = 0.6, the design file now gives 0.61"):
        sizing.read_sizes(kit)


@pytest.mark.parametrize("spoil, message", [
    (lambda sizes: sizes.pop("design"), "records no design inputs: run kutsizer size --kit sky130 again"),
    (lambda sizes: sizes.update(design=[1, 2]), "records no design inputs"),
    (lambda sizes: sizes["design"].update(detector=5.0), "records no design inputs"),
    (lambda sizes: sizes["design"]["detector"].pop("leakage_na"),
     r"made without \[detector\] leakage_na, which the design file now gives as 1.0"),
    (lambda sizes: sizes["design"]["detector"].update(area_mm2=1.0),
     r"made with \[detector\] area_mm2 = 1.0, which the design file no longer gives"),
    (lambda sizes: sizes["design"].pop("review"), r"made without \[review\] rate_start"),
])
def test_sizes_with_a_bad_record_are_refused(tmp_path, spoil, message):
    kit = project_copy(tmp_path)
    sizes = case_sizes(kit.name)
    spoil(sizes)
    (build_dir(kit) / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(KitError, match=message):
        sizing.read_sizes(kit)


def test_sizes_of_the_present_design_are_read(tmp_path):
    kit = project_copy(tmp_path)
    (build_dir(kit) / "sizes.json").write_text(json.dumps(case_sizes(kit.name)))
    assert sizing.read_sizes(kit)["design"]["detector"]["capacitance_pf"] == 5.0


@pytest.mark.parametrize("spoil, error, message", [
    (lambda tmp_path: None, ValueError, "no table .*nmos_tt.npz"),
    (lambda tmp_path: (tmp_path / "design" / "channel.toml").write_text(
        (tmp_path / "design" / "channel.toml").read_text().replace("capacitance_pf = 5.0", "capacitance_pf = -1")),
     KitError, r"\[detector\] capacitance_pf = -1 must be at least 1"),
], ids=["missing_tables", "bad_design"])
def test_failed_size_leaves_no_sizes(tmp_path, spoil, error, message):
    kit = project_copy(tmp_path)
    for name in ("sizes.json", "sizing.md"):
        (build_dir(kit) / name).write_text("from an earlier run\n")
    spoil(tmp_path)
    with pytest.raises(error, match=message):
        sizing.run(kit, REGISTRY)
    assert not (build_dir(kit) / "sizes.json").exists() and not (build_dir(kit) / "sizing.md").exists()
