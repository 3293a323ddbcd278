import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kutsizer.spice import tail

FILE_VERSION = "v {xschem version=3.4.5 file_version=1.2}"
LABEL = "devices/lab_pin.sym"
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
DIRECTIONS = {"in": "in", "input": "in", "out": "out", "output": "out", "inout": "inout"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
ATTRIBUTE = re.compile(r"\s*([^\s=]+)=")

# number of brace blocks that close each record type
BLOCKS = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "E": 1, "F": 1,
          "L": 1, "B": 1, "P": 1, "A": 1, "N": 1, "T": 2, "C": 2}


class ViewError(ValueError):
    pass


def check_name(kind, name):
    if not NAME.match(str(name)):
        raise ViewError(f"{kind} name '{name}' is not a plain identifier")
    return name


def direction(value):
    try:
        return DIRECTIONS[value]
    except KeyError:
        raise ViewError(f"unknown port direction '{value}'") from None


def number(value):
    return f"{float(value):.9g}"


# file reading

def read_block(text, start):
    """returns the body of the brace block opening at start, and the index after it"""
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise ViewError("unterminated brace block")


def records(text, source=""):
    """yields (type, fields, blocks) for every record of a schematic or symbol file"""
    index = 0
    while True:
        while index < len(text) and text[index].isspace():
            index += 1
        if index >= len(text):
            return
        kind = text[index]
        if kind not in BLOCKS:
            line = text[index:].splitlines()[0]
            raise ViewError(f"{source}: cannot read record '{line[:60]}'")
        index += 1
        fields, blocks = [], []
        while len(blocks) < BLOCKS[kind]:
            while index < len(text) and text[index] in " \t":
                index += 1
            if index >= len(text):
                raise ViewError(f"{source}: record {kind} ends early")
            if text[index] == "{":
                body, index = read_block(text, index)
                blocks.append(body)
            else:
                end = index
                while end < len(text) and not text[end].isspace() and text[end] != "{":
                    end += 1
                fields.append(text[index:end])
                index = end
        yield kind, fields, blocks


def attributes(text):
    """parses name=value pairs, values bare or in double quotes"""
    found = {}
    index = 0
    while index < len(text):
        match = ATTRIBUTE.match(text, index)
        if not match:
            break
        key = match.group(1)
        index = match.end()
        if index < len(text) and text[index] == '"':
            index += 1
            value = []
            while index < len(text) and text[index] != '"':
                if text[index] == "\\" and index + 1 < len(text):
                    index += 1
                value.append(text[index])
                index += 1
            index += 1
            found[key] = "".join(value)
        else:
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            found[key] = text[index:end]
            index = end
    return found


@dataclass
class Pin:
    name: str
    x: float
    y: float
    direction: str = "inout"


@dataclass
class Symbol:
    path: Path
    properties: dict
    pins: list
    lines: list = field(default_factory=list)

    def outward(self, pin):
        """unit step pointing away from the body at a pin, taken from the lead drawn to it"""
        for x1, y1, x2, y2 in self.lines:
            for (near_x, near_y), (far_x, far_y) in (((x1, y1), (x2, y2)), ((x2, y2), (x1, y1))):
                if abs(near_x - pin.x) < 0.01 and abs(near_y - pin.y) < 0.01:
                    step = axis(pin.x - far_x, pin.y - far_y)
                    if step:
                        return step

        # no lead: point away from the middle of the pins
        middle_x = (min(other.x for other in self.pins) + max(other.x for other in self.pins)) / 2
        middle_y = (min(other.y for other in self.pins) + max(other.y for other in self.pins)) / 2
        return axis(pin.x - middle_x, pin.y - middle_y) or (-1, 0)

    def pin_names(self):
        return [pin.name for pin in self.pins]


def axis(dx, dy):
    if abs(dx) < 0.01 and abs(dy) < 0.01:
        return None
    if abs(dx) >= abs(dy):
        return (1 if dx > 0 else -1), 0
    return 0, (1 if dy > 0 else -1)


def read_symbol(path):
    path = Path(path)
    properties = {}
    pins = []
    lines = []
    for kind, fields, blocks in records(path.read_text(), str(path)):
        if kind == "K":
            properties = attributes(blocks[0])
        elif kind == "L" and len(fields) >= 5:
            lines.append(tuple(float(value) for value in fields[1:5]))
        elif kind == "B" and fields and fields[0] == "5":
            box = [float(value) for value in fields[1:5]]
            pin_attributes = attributes(blocks[0])
            if "name" not in pin_attributes:
                raise ViewError(f"{path}: pin box without a name")
            pins.append((pin_attributes, Pin(
                name=pin_attributes["name"],
                x=(box[0] + box[2]) / 2,
                y=(box[1] + box[3]) / 2,
                direction=pin_attributes.get("dir", "inout"),
            )))
    if not pins:
        raise ViewError(f"{path}: symbol has no pins")

    # netlist pin order follows sim_pinnumber where the symbol sets it
    if any("sim_pinnumber" in pin_attributes for pin_attributes, _ in pins):
        pins.sort(key=lambda item: float(item[0].get("sim_pinnumber", 1e9)))
    return Symbol(path=path, properties=properties, pins=[pin for _, pin in pins], lines=lines)


# file writing

def attribute_text(values):
    parts = []
    for key, value in values.items():
        value = number(value) if isinstance(value, float) else str(value)
        if not value or re.search(r'[\s{}"\\]', value):
            raise ViewError(f"attribute {key}={value!r} cannot be written unquoted")
        parts.append(f"{key}={value}")
    return " ".join(parts)


class Sheet:
    """a schematic being drawn, written out by save()"""

    def __init__(self):
        self.wires = []
        self.components = []
        self.labels = 0

    def place(self, reference, x, y, values, rotation=0, flip=0):
        self.components.append(
            f"C {{{reference}}} {number(x)} {number(y)} {rotation} {flip} {{{attribute_text(values)}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.place(LABEL, x, y, {"name": f"l{self.labels}", "lab": net}, flip=flip)

    def connect(self, symbol, x, y, nets, stub=20):
        """wires every pin of a symbol placed at x, y (unrotated) to a stub with a net label"""
        for pin in symbol.pins:
            if pin.name not in nets:
                raise ViewError(f"pin {pin.name} of {symbol.path.name} is not connected")
            start_x, start_y = x + pin.x, y + pin.y
            step_x, step_y = symbol.outward(pin)
            end_x, end_y = start_x + stub * step_x, start_y + stub * step_y
            net = nets[pin.name]
            self.wire(start_x, start_y, end_x, end_y, net)
            self.label(end_x, end_y, net, flip=0 if step_x < 0 else 1)

    def save(self, path):
        lines = [FILE_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines += self.wires + self.components
        Path(path).write_text("\n".join(lines) + "\n")


def write_symbol(path, ports, pitch=20, half_width=80, lead=20):
    """a box symbol for a subcircuit, pins in the given order, inputs on the left"""
    left = [name for name, way in ports if direction(way) == "in"]
    right = [name for name, way in ports if direction(way) != "in"]
    rows = max(len(left), len(right), 1)
    bottom = pitch * rows
    lines = [
        FILE_VERSION, "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 {-half_width} 0 {half_width} 0 {{}}",
        f"L 4 {-half_width} {bottom} {half_width} {bottom} {{}}",
        f"L 4 {-half_width} 0 {-half_width} {bottom} {{}}",
        f"L 4 {half_width} 0 {half_width} {bottom} {{}}",
    ]
    graphics = []
    for name, way in ports:
        way = direction(way)
        side = left if way == "in" else right
        y = pitch * side.index(name) + pitch // 2
        sign = -1 if way == "in" else 1
        x = sign * (half_width + lead)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={way}}}")
        graphics.append(f"L 4 {sign * half_width} {y} {x} {y} {{}}")
        graphics.append(f"T {{{name}}} {sign * (half_width - 5)} {y - 6} 0 {0 if sign < 0 else 1} 0.2 0.2 {{}}")
    graphics.append(f"T {{@symname}} {-half_width} -25 0 0 0.3 0.3 {{}}")
    graphics.append(f"T {{@name}} {half_width} -20 0 1 0.2 0.2 {{}}")
    Path(path).write_text("\n".join(lines + graphics) + "\n")


# netlist reading

@dataclass
class Element:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        return None


TOKEN = re.compile(r"""(?:[^\s'"]+|'[^']*'|"[^"]*")+""")


def read_netlist(text, source="netlist"):
    """the subcircuits of a SPICE netlist written by xschem, every line accounted for"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ViewError(f"{source}: continuation line before any statement")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subcircuits = {}
    current = None
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = TOKEN.findall(stripped)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise ViewError(f"{source}: misplaced line '{stripped}'")
            current = Subcircuit(name=tokens[1], ports=tokens[2:])
        elif keyword == ".ends":
            if current is None:
                raise ViewError(f"{source}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end":
            continue
        elif current is not None and not keyword.startswith("."):
            positional = [token for token in tokens if "=" not in token]
            named = [token for token in tokens if "=" in token]
            if len(positional) < 3 or tokens[:len(positional)] != positional:
                raise ViewError(f"{source}: cannot read line '{stripped}'")
            parameters = dict(token.split("=", 1) for token in named)
            current.elements.append(Element(
                name=positional[0], nets=positional[1:-1], model=positional[-1], parameters=parameters))
        else:
            raise ViewError(f"{source}: cannot read line '{stripped}'")
    if current is not None:
        raise ViewError(f"{source}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise ViewError(f"{source}: no .subckt found")
    return subcircuits


# running xschem

class Xschem:
    def __init__(self, rcfile, workdir, library=(), environment=None):
        found = shutil.which("xschem")
        if not found:
            raise ViewError("xschem is not on PATH")
        self.binary = found
        self.rcfile = Path(rcfile)
        if not self.rcfile.is_file():
            raise ViewError(f"xschemrc {self.rcfile} does not exist")
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.library = [Path(folder).resolve() for folder in library]
        self.environment = dict(os.environ, **(environment or {}))

        # xschem wants a writable HOME holding .xschem, which CI does not give
        home = os.environ.get("HOME", "")
        if not home or not (Path(home) / ".xschem").is_dir():
            (self.workdir / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
            self.environment["HOME"] = str(self.workdir / "home")
        self._search_path = None

    def settings(self):
        # the kit's rc opens a TCP port for bespice, which clashes between runs
        steps = ["set undo_type memory", "set bespice_listen_port {}"]
        if self.library:
            folders = " ".join(f"{{{folder}}}" for folder in self.library)
            steps.append(f"set XSCHEM_LIBRARY_PATH [join [list {folders} $XSCHEM_LIBRARY_PATH] :]")
        return steps

    def run(self, arguments, cwd, extra=()):
        command = [self.binary, "-x", "-q", "-r", "--rcfile", str(self.rcfile),
                   "--tcl", "; ".join(self.settings() + list(extra)), *arguments]
        return subprocess.run(command, cwd=cwd, env=self.environment, capture_output=True, text=True)

    def search_path(self):
        if self._search_path is None:
            marker = "XSCHEM_LIBRARY_PATH="
            result = self.run([], cwd=self.workdir,
                              extra=[f'puts "{marker}$XSCHEM_LIBRARY_PATH"'])
            output = result.stdout + result.stderr
            lines = [line for line in result.stdout.splitlines() if line.startswith(marker)]
            if result.returncode != 0 or not lines:
                raise ViewError(f"xschem did not report its library path (exit {result.returncode}): {tail(output)}")
            self._search_path = [Path(part) for part in lines[0][len(marker):].split(":") if part]
        return self._search_path

    def find_symbol(self, reference):
        for folder in self.search_path():
            candidate = folder / reference
            if candidate.is_file():
                return candidate
        raise ViewError(f"symbol {reference} is not found in XSCHEM_LIBRARY_PATH "
                        f"({':'.join(str(folder) for folder in self.search_path())})")

    def netlist(self, schematic, folder, extra=()):
        """writes folder/NAME.spice from NAME.sch and returns its path"""
        schematic = Path(schematic).resolve()
        folder = Path(folder).resolve()
        output = folder / f"{schematic.stem}.spice"
        if output.exists():
            output.unlink()
        result = self.run(["-n", "-s", "-o", str(folder), str(schematic)], cwd=folder, extra=list(extra))
        log = result.stdout + result.stderr
        (folder / f"{schematic.stem}.xschem.log").write_text(log)

        if result.returncode != 0:
            raise ViewError(f"xschem failed on {schematic.name} (exit {result.returncode}): {tail(log)}")
        if not output.is_file():
            raise ViewError(f"xschem wrote no netlist {output.name}: {tail(log)}")
        text = output.read_text()
        if not re.search(rf"^\.subckt\s+{re.escape(schematic.stem)}\b", text, re.MULTILINE | re.IGNORECASE):
            raise ViewError(f"{output.name} has no .subckt {schematic.stem} line: {tail(log)}")
        missing = [line for line in text.splitlines() if "IS MISSING" in line]
        missing += [line for line in log.splitlines() if "symbol not found" in line.lower()]
        if missing:
            raise ViewError(f"xschem could not resolve a symbol in {schematic.name}: {missing[0].strip()}")
        return output
