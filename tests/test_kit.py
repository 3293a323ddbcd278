import copy

import pytest

from kutsizer.kit import KitError, load_kit


def test_library_lines_follow_the_passive_corners():
    kit = load_kit("sg13g2")
    lines = kit.library_lines({"name": "x", "process": "ss", "res": "wcs", "cap": "bcs"})
    assert [line.split()[-1] for line in lines] == ["mos_ss", "res_wcs", "cap_bcs"]
    lines = kit.library_lines("tt")
    assert [line.split()[-1] for line in lines] == ["mos_tt", "res_typ", "cap_typ"]
    assert [line.split()[-1] for line in load_kit("sky130").library_lines("fast_cold")] == ["ff"]


@pytest.mark.parametrize("corner, message", [
    ({"name": "x", "process": "tt", "cap": "worst"}, "no cap section for worst"),
    ({"name": "x", "process": "xx"}, "no .lib section for process xx"),
])
def test_library_lines_of_an_unknown_corner_fail(corner, message):
    with pytest.raises(KitError, match=message):
        load_kit("sg13g2").library_lines(corner)


def test_library_lines_of_a_missing_model_file_fail():
    kit = copy.deepcopy(load_kit("sg13g2"))
    kit.data["spice"]["passives"]["res"]["lib"] = "ihp-sg13g2/libs.tech/ngspice/models/absent.lib"
    with pytest.raises(KitError, match="absent.lib does not exist"):
        kit.library_lines("tt")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")
