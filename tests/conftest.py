import fcntl
import json
import shutil
from pathlib import Path

import pytest

from kutsizer import sizing, tables
from kutsizer.blocks import REGISTRY
from kutsizer.kit import load_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case_sizes(kit_name):
    """the sizes of every block's case for the kit, as one sizes.json holds them

    The cases record no design inputs, so they take those of the project's design file, which every
    project copy carries.
    """
    sizes = {"kit": kit_name, "design": sizing.read_design(load_kit(kit_name, root=ROOT))}
    for path in sorted(CASES.glob(f"*_sizes_{kit_name}.json")):
        sizes.update({key: value for key, value in json.loads(path.read_text()).items() if key != "note"})
    return sizes


def project_copy(folder, kit_name="sky130"):
    """a project root with the limits and design files, for steps that read them"""
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "design").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "signoff" / f"channel_{kit_name}.limits.toml", folder / "signoff")
    shutil.copy(ROOT / "design" / "channel.toml", folder / "design")
    return load_kit(kit_name, root=folder)


# the lengths that each kit's csa, its noise search and the shaper use
SIZED_LENGTHS = {"sky130": [0.15, 0.25, 0.5, 1.0], "sg13g2": [0.13, 0.25, 0.5, 1.0]}


def project_tables(name, lock_folder):
    """build/KIT/tables of the project, swept as 'kutsizer tables --kit KIT' does where any table is missing"""
    kit = load_kit(name, root=ROOT)
    folder = ROOT / "build" / name / "tables"

    # the workers of one run share the lock's folder, so only the first one sweeps
    with open(lock_folder / f"tables_{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not all(tables.table_path(folder, kind, corner["name"]).is_file()
                   for kind in tables.kit_kinds(kit) for corner in kit.corners()):
            tables.build(kit)
    return folder


@pytest.fixture(scope="session", params=sorted(SIZED_LENGTHS))
def sized_kit(request, tmp_path_factory):
    """a project copy that reads the project's own tables of every corner"""
    name = request.param
    folder = tmp_path_factory.mktemp(f"sized_{name}")
    kit = project_copy(folder, name)
    source = project_tables(name, tmp_path_factory.getbasetemp().parent)
    (folder / "build" / name).mkdir(parents=True)
    (folder / "build" / name / "tables").symlink_to(source, target_is_directory=True)
    return kit


@pytest.fixture(scope="session")
def sized(sized_kit):
    """the sizes of every block on the sized kit's tables"""
    return sizing.run(sized_kit, REGISTRY)


# reduced sweeps at tt that the table tests of both kits share
REDUCED = {
    "sky130": {"lengths": [0.15, 1.0], "vsb": [0.0, 0.4, 0.8], "vds": [0.1, 0.4, 0.9], "vgs_step": 0.05},
    "sg13g2": {"lengths": [0.13, 1.0], "vsb": [0.0, 0.4, 0.8], "vds": [0.1, 0.3, 0.6], "vgs_step": 0.05},
}


@pytest.fixture(scope="session")
def reduced_tables(tmp_path_factory):
    """kit name -> (kit, folder) of the kit's reduced tt tables, each built once a session on first use"""
    built = {}

    def get(name):
        if name not in built:
            kit = load_kit(name)
            folder = tmp_path_factory.mktemp(f"tables_{name}")
            paths = tables.build(kit, corners=["tt"], out_dir=folder, **REDUCED[name])
            assert sorted(p.name for p in paths) == ["nmos_tt.npz", "pmos_tt.npz"]
            built[name] = (kit, folder)
        return built[name]

    return get


# the tests of each costly fixture, and of each of its kits, go to one worker, which makes it once
SHARED_FIXTURES = ("sized_kit", "reduced_tables", "corner_readings", "corner_passives")


def pytest_collection_modifyitems(config, items):
    if not config.pluginmanager.hasplugin("xdist"):
        return
    for item in items:
        name = next((name for name in SHARED_FIXTURES if name in item.fixturenames), None)
        if name:
            params = getattr(item, "callspec", None)
            kit = params.params.get(name) if params else None
            item.add_marker(pytest.mark.xdist_group(f"{name}_{kit}" if kit else name))


def listed_misses(prefix):
    """names of the kutsizer:miss rows of signoff/pending that start with prefix"""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    names = [row.split()[0][len("kutsizer:miss:"):] for row in rows if row.startswith("kutsizer:miss:")]
    return {name for name in names if name.startswith(prefix)}


# figures that tests hand to the summary at the end of the run
FIGURES = []


def pytest_sessionfinish(session):
    if hasattr(session.config, "workeroutput"):
        session.config.workeroutput["figures"] = list(FIGURES)


@pytest.hookimpl(optionalhook=True)
def pytest_testnodedown(node, error):
    FIGURES.extend(getattr(node, "workeroutput", {}).get("figures", []))


def pytest_terminal_summary(terminalreporter):
    # sorted, as the workers finish in any order
    if FIGURES:
        terminalreporter.section("figures")
        for line in sorted(FIGURES):
            terminalreporter.write_line(line)
