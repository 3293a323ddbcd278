import json
from pathlib import Path

import pytest

from kutsizer.blocks import REGISTRY
from kutsizer.circuit import Block, Instance

from conftest import case_sizes

CASES = Path(__file__).parent / "cases"


def test_every_instance_is_built_before_its_parent():
    sizes = case_sizes("sky130")
    built = []
    for name, block in REGISTRY.items():
        cell = block.cell(sizes)
        assert cell.name == name
        for member in cell.devices:
            if isinstance(member, Instance):
                assert member.cell_name in built
        built.append(name)
    assert built[-1] == "channel"


def test_csa_record_matches_its_cell():
    block = REGISTRY["csa"]
    cell = block.cell(json.loads((CASES / "csa_sizes_sg13g2.json").read_text()))
    assert [(port.name, port.direction) for port in cell.ports] == block.ports
    assert [device.name for device in cell.devices] == [name for name, _, _ in block.devices]
    grouped = [name for group in block.groups for name in group["devices"]]
    assert sorted(grouped) == sorted(device.name for device in cell.devices)


@pytest.mark.parametrize("size, report", [(lambda kit, design, sized: {}, None), (None, lambda kit, entry: "")])
def test_sizing_step_without_its_report_fails(size, report):
    with pytest.raises(ValueError, match="block half: a sizing step and its report come together"):
        Block(name="half", cell=None, draw=None, size=size, report=report)
