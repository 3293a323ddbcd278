import copy
import json
import shutil

import pytest

from kutsizer import detector_range
from kutsizer.detector_range import RangeError

from conftest import CASES, ROOT

SIZES = json.loads((CASES / "range_sizes.json").read_text())
PROOF = json.loads((CASES / "range_proof.json").read_text())


def sized_copy(folder, sizes=SIZES, proof=PROOF, kit="sky130"):
    """a range copy's outputs as the size and proof steps leave them"""
    build = folder / "build" / kit
    (build / "proof").mkdir(parents=True)
    (build / "sizes.json").write_text(json.dumps(sizes))
    if proof is not None:
        (build / "proof" / "proof.json").write_text(json.dumps(proof))
    return folder


def without(record, path):
    changed = copy.deepcopy(record)
    *parents, last = path.split(".")
    held = changed
    for key in parents:
        held = held[int(key)] if isinstance(held, list) else held[key]
    del held[int(last) if isinstance(held, list) else last]
    return changed


# reading a copy

def test_row_of_a_sized_copy(tmp_path):
    row = detector_range.read_copy(sized_copy(tmp_path), "sky130", 2)
    assert row["current_ma"] == 0.345 and row["cf_ff"] == 515.2 and row["tau_ns"] == 2.0
    assert (row["snr"], row["corner"], row["input_share"], row["shaper_share"]) == (18.58, "slow_hot", 0.2, 0.68)
    assert row["gm"] == ("csa.MCN", 0.034)
    assert (row["noise"], row["csa -3 dB"], row["shaper -3 dB"], row["half-width SNR"]) == (-0.068, -0.101, 0.03,
                                                                                            0.081)
    assert row["set_by"].startswith("the peaking time, 7.01 ns")
    cells = detector_range.cells(row)
    assert len(cells) == len(detector_range.HEADER)
    assert cells[6:10] == ["18.58 (slow_hot)", "20 %", "68 %", "+3.4 % (``csa.MCN``)"]
    assert cells[11] == "-10.1 %"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_in_both_orders(tmp_path, order):
    sizes = copy.deepcopy(SIZES)
    corners = sizes["csa"]["noise"]["corners"][:2]
    sizes["csa"]["noise"]["corners"] = [corners[order[0]], corners[order[1]]]
    row = detector_range.read_copy(sized_copy(tmp_path, sizes), "sky130", 2)
    assert (row["corner"], row["snr"], row["shaper_share"]) == ("slow_hot", 18.58, 0.68)


@pytest.mark.parametrize("path, message", [
    ("csa.noise.corners.1.shares.shaper", "no key csa.noise.corners.1.shares.shaper"),
    ("csa.noise.corners.1.shares.MIN", "no key csa.noise.corners.1.shares.MIN"),
    ("csa.figures.cf_ff", "no key csa.figures.cf_ff"),
    ("csa.noise.set_by", "no key csa.noise.set_by"),
    ("csa.noise.tau_s_ns", "no key csa.noise.tau_s_ns"),
    ("design.detector.capacitance_pf", "no key design.detector.capacitance_pf"),
])
def test_sizes_without_a_key_fail(tmp_path, path, message):
    with pytest.raises(RangeError, match=message):
        detector_range.read_copy(sized_copy(tmp_path, without(SIZES, path)), "sky130", 2)


@pytest.mark.parametrize("path, message", [
    ("checks.0", "no gm check"),
    ("checks.2.rows.0", "holds 0 rows named 'csa -3 dB \\(MHz\\)'"),
    ("checks.3.rows.0.error", "no key checks.3.rows.0.error"),
    ("verdict", "no key verdict"),
])
def test_proof_without_a_key_fails(tmp_path, path, message):
    with pytest.raises(RangeError, match=message):
        detector_range.read_copy(sized_copy(tmp_path, proof=without(PROOF, path)), "sky130", 2)


def test_garbled_sizes_fail(tmp_path):
    sized_copy(tmp_path)
    (tmp_path / "build" / "sky130" / "sizes.json").write_text('{"csa": {"figures": ')
    with pytest.raises(RangeError, match="sizes.json is not valid JSON"):
        detector_range.read_copy(tmp_path, "sky130", 2)


@pytest.mark.parametrize("value", ["0.345 mA", None, float("nan")])
def test_figure_that_is_no_number_fails(tmp_path, value):
    sizes = copy.deepcopy(SIZES)
    sizes["csa"]["figures"]["input_current_ma"] = value
    with pytest.raises(RangeError, match="csa.figures.input_current_ma|figures.input_current_ma is"):
        detector_range.read_copy(sized_copy(tmp_path, sizes), "sky130", 2)


def test_sizes_of_another_capacitance_fail(tmp_path):
    with pytest.raises(RangeError, match="was sized at 2 pF, not 5 pF"):
        detector_range.read_copy(sized_copy(tmp_path), "sky130", 5)


def test_missing_proof_fails(tmp_path):
    with pytest.raises(RangeError, match="proof.json is missing"):
        detector_range.read_copy(sized_copy(tmp_path, proof=None), "sky130", 2)


def test_failed_sizing_keeps_its_message(tmp_path):
    (tmp_path / "size.log").write_text("tables: ...\nkutsizer size: no candidate of the noise search passes every "
                                       "limit: the closest was the snr, 10.91 against 12.50\n")
    row = detector_range.read_copy(tmp_path, "sg13g2", 10)
    assert row["failed"].startswith("no candidate of the noise search passes every limit")
    cells = detector_range.cells(row)
    assert cells[:3] == ["SG13G2", "10", "fails"] and cells[-1] == row["failed"]
    assert len(cells) == len(detector_range.HEADER)
    with pytest.raises(RangeError, match="sg13g2 at 10 pF: the size step failed: no candidate"):
        detector_range.judged(row)


def test_failed_sizing_without_its_message_fails(tmp_path):
    with pytest.raises(RangeError, match="size.log is missing"):
        detector_range.read_copy(tmp_path, "sky130", 2)
    (tmp_path / "size.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(RangeError, match="holds neither sizes nor the message"):
        detector_range.read_copy(tmp_path, "sky130", 2)


@pytest.mark.parametrize("verdict, passes", [("PASS", True), ("OPEN", True), ("FAIL", False)])
def test_check_of_a_copy_by_its_verdict(tmp_path, verdict, passes):
    row = detector_range.read_copy(sized_copy(tmp_path, proof={**PROOF, "verdict": verdict}), "sky130", 2)
    if passes:
        assert detector_range.judged(row).endswith(f"PROOF {verdict}")
    else:
        with pytest.raises(RangeError, match="sky130 at 2 pF: PROOF FAIL"):
            detector_range.judged(row)


def test_copy_list_item_without_its_parts_fails():
    with pytest.raises(RangeError, match="is not KIT:PF:FOLDER"):
        detector_range.copies(["sky130:2"])
    with pytest.raises(RangeError, match="gives no capacitance in pF"):
        detector_range.copies(["sky130:two:build/range/sky130-2"])


# the document

def test_table_goes_between_the_markers(tmp_path):
    doc = tmp_path / "noise.rst"
    doc.write_text(f"Before\n\n{detector_range.START}\nold rows\n{detector_range.END}\n\nAfter\n")
    rows = [detector_range.read_copy(sized_copy(tmp_path / "a"), "sky130", 2)]
    detector_range.replace_table(doc, detector_range.table(rows, "make range", "abc1234"))
    text = doc.read_text()
    assert text.startswith("Before\n\n.. detector range table start\n") and text.endswith("table end\n\nAfter\n")
    assert "old rows" not in text and "Generated by ``make range`` at commit abc1234." in text
    assert "   * - SKY130\n     - 2\n     - 0.345\n" in text

    # a second run replaces its own table
    detector_range.replace_table(doc, detector_range.table(rows, "make range", "def5678"))
    assert doc.read_text().count("Generated by") == 1 and "def5678" in doc.read_text()


@pytest.mark.parametrize("text", ["no markers\n", f"{detector_range.END}\n{detector_range.START}\n",
                                  f"{detector_range.START}\n{detector_range.START}\n{detector_range.END}\n"])
def test_document_without_its_markers_fails(tmp_path, text):
    doc = tmp_path / "noise.rst"
    doc.write_text(text)
    with pytest.raises(RangeError, match="must hold one"):
        detector_range.replace_table(doc, "table")


# copies

def project(folder, design=None):
    """a project root with the parts that a range copy takes and the tables of sky130"""
    for name in detector_range.COPIED:
        source = ROOT / name
        if source.is_dir():
            (folder / name).mkdir(parents=True)
        else:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, folder / name)
    (folder / "design" / "channel.toml").write_text(design or (ROOT / "design" / "channel.toml").read_text())
    (folder / "build" / "sky130" / "tables").mkdir(parents=True)
    return folder


def test_copy_changes_the_detector_alone(tmp_path):
    root = project(tmp_path / "root")
    made = detector_range.make_copy(root, "sky130", 2, tmp_path / "copy")
    before = (root / "design" / "channel.toml").read_text().splitlines()
    after = (made / "design" / "channel.toml").read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and changed == [("capacitance_pf = 5.0", "capacitance_pf = 2")]
    assert (made / "build" / "sky130" / "tables").resolve() == (root / "build" / "sky130" / "tables").resolve()


def test_copy_without_tables_fails(tmp_path):
    root = project(tmp_path / "root")
    with pytest.raises(RangeError, match="build/sg13g2/tables is missing: run make sg13g2 first"):
        detector_range.make_copy(root, "sg13g2", 2, tmp_path / "copy")


def test_copy_of_a_design_with_two_detector_lines_fails(tmp_path):
    text = (ROOT / "design" / "channel.toml").read_text() + "\n[kits.sky130.detector]\ncapacitance_pf = 4.0\n"
    root = project(tmp_path / "root", text)
    with pytest.raises(RangeError, match="gives capacitance_pf 2 times"):
        detector_range.make_copy(root, "sky130", 2, tmp_path / "copy")
