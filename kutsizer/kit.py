import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"


class KitError(Exception):
    pass


# ranges of the matching keys of a transistor; a value in V um or as a fraction falls below them
MATCHING_KEYS = {"avt_mv_um": (0.5, 50.0), "abeta_pct_um": (0.0, 10.0), "vt_beta_correlation": (-1.0, 1.0)}


def known_kits():
    return sorted(p.stem for p in KIT_DIR.glob("*.toml"))


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds the process kits")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return Path(root)


@dataclass
class Kit:
    name: str
    data: dict
    root: Path = field(default_factory=Path)
    corner_cache: tuple = field(default=None, repr=False, compare=False)

    def __getitem__(self, key):
        return self.data[key]

    def get(self, key, default=None):
        return self.data.get(key, default)

    def path(self, relative):
        """a path under PDK_ROOT, checked to exist"""
        full = pdk_root() / relative
        if not full.exists():
            raise KitError(f"kit {self.name}: {full} does not exist")
        return full

    @property
    def limits_file(self):
        return self.root / self.data["limits"]

    def corners(self):
        """the specification's corners, from the locked limits file"""
        if not self.limits_file.is_file():
            raise KitError(f"kit {self.name}: limits file {self.limits_file} is missing")

        # read once per change of the file, because the sizing search asks for the corners often
        stat = self.limits_file.stat()
        stamp = (stat.st_mtime_ns, stat.st_size)
        if self.corner_cache is None or self.corner_cache[0] != stamp:
            with open(self.limits_file, "rb") as handle:
                self.corner_cache = (stamp, tomllib.load(handle))
        corners = self.corner_cache[1].get("corner", [])
        if not corners:
            raise KitError(f"{self.limits_file} names no corner")
        return [dict(corner) for corner in corners]

    def corner(self, name):
        for corner in self.corners():
            if corner["name"] == name:
                return corner
        raise KitError(f"kit {self.name}: no corner named {name}")

    def spice(self, key):
        """a required key of the kit's [spice] table"""
        try:
            return self.data["spice"][key]
        except KeyError:
            raise KitError(f"kit {self.name}: the [spice] table has no {key}") from None

    def osdi_files(self):
        """absolute paths of the compiled Verilog-A models the kit's netlists need"""
        found = []
        for relative in self.data.get("spice", {}).get("osdi", []):
            full = pdk_root() / relative
            if not full.is_file():
                raise KitError(f"kit {self.name}: OSDI model file {full} is missing "
                               f"(listed in the kit's [spice] osdi)")
            found.append(full.absolute())
        return found

    def spice_init(self):
        """.spiceinit lines of the kit: its [spice] init lines, then one osdi line per OSDI file"""
        lines = list(self.data.get("spice", {}).get("init", []))
        for path in self.osdi_files():
            if "'" in str(path):
                raise KitError(f"kit {self.name}: OSDI path {path} holds a quote")
            lines.append(f"osdi '{path}'")
        return lines

    def library_lines(self, corner, mismatch=False):
        """.lib lines of a corner: the transistors by process, each passive by its own corner key

        With mismatch, the transistors come from the kit's section with local mismatch switched on.
        """
        if isinstance(corner, str):
            corner = self.corner(corner)
        sections = self.spice("mismatch_sections" if mismatch else "sections")
        if corner["process"] not in sections:
            what = "mismatch section" if mismatch else ".lib section"
            raise KitError(f"kit {self.name}: no {what} for process {corner['process']}")
        lines = [f'.lib "{self.path(self.spice("lib"))}" {sections[corner["process"]]}']
        for key, passive in self.data["spice"].get("passives", {}).items():
            level = corner.get(key, "typ")
            if level not in passive["sections"]:
                raise KitError(f"kit {self.name}: no {key} section for {level}")
            lines.append(f'.lib "{self.path(passive["lib"])}" {passive["sections"][level]}')
        return lines

    def device(self, kind):
        try:
            return self.data["devices"][kind]
        except KeyError:
            raise KitError(f"kit {self.name}: no device of kind {kind}") from None

    def matching(self, kind):
        """(A_VT in mV um, A_beta in % um, their correlation) of a pair of the kind's devices"""
        device = self.device(kind)
        values = []
        for key, (low, high) in MATCHING_KEYS.items():
            if key not in device:
                raise KitError(f"kit {self.name}: device {kind} has no matching data ({key}); "
                               f"run 'kutsizer matching --kit {self.name}' and enter its figures")
            value = device[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise KitError(f"kit {self.name}: device {kind} {key} = {value!r} is not a number "
                               f"from {low:g} to {high:g}")
            values.append(float(value))
        return tuple(values)

    def rule(self, name):
        try:
            return self.data["rules"][name]
        except KeyError:
            raise KitError(f"kit {self.name}: no rule {name}") from None


def load_kit(name, root=None):
    file = KIT_DIR / f"{name}.toml"
    if not file.is_file():
        raise KitError(f"unknown kit '{name}': known kits are {', '.join(known_kits())}")
    with open(file, "rb") as handle:
        data = tomllib.load(handle)
    return Kit(name=name, data=data, root=Path(root) if root else Path.cwd())


def build_dir(kit, *parts):
    folder = kit.root / "build" / kit.name
    for part in parts:
        folder = folder / part
    folder.mkdir(parents=True, exist_ok=True)
    return folder
