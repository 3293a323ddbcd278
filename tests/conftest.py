import shutil
from pathlib import Path

import pytest

from kutsizer import tables
from kutsizer.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent


def project_copy(folder, kit_name="sky130"):
    """a project root with the limits and design files, for steps that read them"""
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "design").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "signoff" / f"channel_{kit_name}.limits.toml", folder / "signoff")
    shutil.copy(ROOT / "design" / "channel.toml", folder / "design")
    return load_kit(kit_name, root=folder)


@pytest.fixture(scope="session")
def sized_kit(tmp_path_factory):
    """sky130 tables of every corner over the lengths the design uses"""
    kit = project_copy(tmp_path_factory.mktemp("sized"))
    tables.build(kit, lengths=[0.15, 0.5, 1.0])
    return kit
