from kutsizer import benches
from kutsizer.circuit import Instance
from kutsizer.kit import KitError, build_dir
from kutsizer.sizing import read_design, read_sizes
from kutsizer.xschem import (LABEL, PORT_SYMBOLS, Sheet, ViewError, Xschem, check_name, direction,
                             read_netlist, read_symbol, write_symbol)

TOLERANCE = 1e-6
COLUMNS = 5
QUANTITIES = ("width", "length", "total_width", "fingers")


# instance attributes

def symbol_terminals(kit, kind):
    """device terminal -> symbol pin, and terminal -> attribute that names its net"""
    spec = kit.device(kind)
    pins = spec.get("pins")
    if not pins:
        raise ViewError(f"kit {kit.name}: device kind {kind} names no symbol pins")
    return dict(pins), dict(spec.get("body", {}))


def model_attribute(kit, kind, symbol):
    """the model attribute that makes the symbol print the kit model"""
    model = kit.device(kind)["model"]
    template = symbol.properties.get("format", "")
    if kit["xschem"]["lvs_netlist"]:
        template = symbol.properties.get("lvs_format") or template
    for token in template.split():
        if "@model" in token:
            prefix = token.split("@model")[0]
            if not model.startswith(prefix):
                raise ViewError(f"{symbol.path.name} prints models as {token}, which cannot give {model}")
            return model[len(prefix):]
    raise ViewError(f"{symbol.path.name} has no @model in its format")


def quantity(kit, device, name):
    """a size of the device in the symbol's unit"""
    if name == "fingers":
        return device.nf
    value = {"width": device.w, "length": device.l, "total_width": device.total_width}.get(name)
    if value is None:
        raise ViewError(f"kit {kit.name}: unknown size quantity '{name}' for {device.kind}")
    if value <= 0:
        raise ViewError(f"device {device.name}: bad {name} {value}")
    return value * float(kit.device(device.kind).get("scale", 1.0))


def sizes(kit, device, key):
    """parameter -> value from the kit's attributes or netlist table"""
    table = kit.device(device.kind).get(key)
    if not table:
        raise ViewError(f"kit {kit.name}: device kind {device.kind} has no {key} table")
    return {name: quantity(kit, device, value) if isinstance(value, str) else value
            for name, value in table.items()}


def device_values(kit, device, symbol):
    width = kit.device(device.kind).get("width")
    if device.kind == "res" and width and abs(device.w - width) > TOLERANCE:
        raise ViewError(f"device {device.name}: width {device.w} differs from the model's {width}")
    values = {"name": device.name}
    values.update(sizes(kit, device, "attributes"))
    _, body = symbol_terminals(kit, device.kind)
    for terminal, attribute in body.items():
        values[attribute] = device.pins[terminal]
    values["model"] = model_attribute(kit, device.kind, symbol)
    return values


# schematics

class Views:
    def __init__(self, kit, folder):
        self.kit = kit
        self.folder = folder
        # the kit's xschemrc picks its paths from PDK
        self.xschem = Xschem(kit.path(kit["xschem"]["rc"]), build_dir(kit) / "xschem", library=[folder],
                             environment={"PDK": kit["pdk"]})
        self.symbols = {}
        self.cells = {}

    def symbol(self, reference):
        if reference not in self.symbols:
            self.symbols[reference] = read_symbol(self.xschem.find_symbol(reference))
        return self.symbols[reference]

    def device_symbol(self, device):
        if device.kind not in self.kit["devices"]:
            raise ViewError(f"device {device.name}: kind {device.kind} has no schematic view")
        reference = self.kit.device(device.kind).get("symbol")
        if not reference:
            raise ViewError(f"kit {self.kit.name}: device kind {device.kind} names no symbol")
        symbol = self.symbol(reference)
        pins, _ = symbol_terminals(self.kit, device.kind)
        expected = sorted(pins.values())
        if sorted(symbol.pin_names()) != expected:
            raise ViewError(f"{reference} has pins {symbol.pin_names()}, expected {expected}")
        return symbol

    def member(self, cell, member):
        """symbol reference, symbol, attributes and pin nets of a device or subcell instance"""
        check_name("instance", member.name)
        for net in member.pins.values():
            check_name("net", net)
        if isinstance(member, Instance):
            child = self.cells.get(member.cell_name)
            if child is None:
                raise ViewError(f"cell {cell.name}: instance {member.name} uses {member.cell_name}, "
                                f"which is not written before it")
            if set(member.pins) != set(child.port_names()):
                raise ViewError(f"cell {cell.name}: instance {member.name} connects {sorted(member.pins)}, "
                                f"but {child.name} has ports {child.port_names()}")
            reference = f"{child.name}.sym"
            return reference, self.symbol(reference), {"name": member.name}, dict(member.pins)
        symbol = self.device_symbol(member)
        pins, body = symbol_terminals(self.kit, member.kind)
        extra = set(member.pins) - set(pins) - set(body)
        if extra:
            raise ViewError(f"cell {cell.name}: device {member.name} has unknown terminals {sorted(extra)}")
        nets = {pins[terminal]: net for terminal, net in member.pins.items() if terminal in pins}
        return self.kit.device(member.kind)["symbol"], symbol, device_values(self.kit, member, symbol), nets

    def write(self, cell):
        check_name("cell", cell.name)
        if cell.name in self.cells:
            raise ViewError(f"cell {cell.name} is given twice")
        names = [member.name for member in cell.devices]
        if len(set(names)) != len(names):
            raise ViewError(f"cell {cell.name}: device names repeat")
        if len(set(cell.port_names())) != len(cell.ports):
            raise ViewError(f"cell {cell.name}: port names repeat")
        for port in cell.ports:
            check_name("port", port.name)
        members = [self.member(cell, member) for member in cell.devices]

        # ports in declared order, which xschem keeps on the .subckt line
        sheet = Sheet()
        self.symbol(LABEL)
        for index, port in enumerate(cell.ports, start=1):
            reference = PORT_SYMBOLS[direction(port.direction)]
            self.symbol(reference)
            sheet.place(reference, 0, 40 * index, {"name": f"p{index}", "lab": port.name})

        # devices on a grid wide and tall enough for the largest symbol
        width = max([max(pin.x for pin in symbol.pins) - min(pin.x for pin in symbol.pins)
                     for _, symbol, _, _ in members] + [0]) + 240
        height = max([max(pin.y for pin in symbol.pins) - min(pin.y for pin in symbol.pins)
                      for _, symbol, _, _ in members] + [0]) + 140
        for index, (reference, symbol, values, nets) in enumerate(members):
            x = 300 + width * (index % COLUMNS) - min(pin.x for pin in symbol.pins)
            y = 40 + height * (index // COLUMNS) - min(pin.y for pin in symbol.pins)
            sheet.place(reference, x, y, values)
            sheet.connect(symbol, x, y, nets)

        write_symbol(self.folder / f"{cell.name}.sym", [(port.name, port.direction) for port in cell.ports])
        sheet.save(self.folder / f"{cell.name}.sch")
        self.cells[cell.name] = cell

    # netlist checks

    def check(self, subcircuit, cell):
        if subcircuit.ports != cell.port_names():
            raise ViewError(f".subckt {cell.name} has ports {subcircuit.ports}, expected {cell.port_names()}")
        expected = {}
        for member in cell.devices:
            if isinstance(member, Instance):
                expected[member.name] = member
            else:
                prefix = "X" if self.kit.device(member.kind).get("subckt") else ""
                expected[prefix + member.name] = member
        found = [element.name for element in subcircuit.elements]
        if sorted(found) != sorted(expected):
            raise ViewError(f".subckt {cell.name} holds {sorted(found)}, expected {sorted(expected)}")
        for element in subcircuit.elements:
            member = expected[element.name]
            if isinstance(member, Instance):
                self.check_instance(cell, element, member)
            else:
                self.check_device(cell, element, member)

    def check_instance(self, cell, element, member):
        child = self.cells[member.cell_name]
        nets = [member.pins[port] for port in child.port_names()]
        where = f".subckt {cell.name}: {element.name}"
        if element.model != child.name or element.nets != nets:
            raise ViewError(f"{where} reads {element.nets} {element.model}, expected {nets} {child.name}")
        if element.parameters:
            raise ViewError(f"{where} carries parameters {element.parameters}")

    def check_device(self, cell, element, device):
        where = f".subckt {cell.name}: {element.name}"
        model = self.kit.device(device.kind)["model"]
        if element.model != model:
            raise ViewError(f"{where} uses model {element.model}, expected {model}")
        symbol = self.device_symbol(device)
        pins, body = symbol_terminals(self.kit, device.kind)
        pin_terminal = {pin: terminal for terminal, pin in pins.items()}
        nets = [device.pins[pin_terminal[pin]] for pin in symbol.pin_names()]
        nets += [device.pins[terminal] for terminal in body]
        if element.nets != nets:
            raise ViewError(f"{where} connects {element.nets}, expected {nets}")

        for key, value in sizes(self.kit, device, "netlist").items():
            text = element.parameters.get(key)
            try:
                found = float(text)
            except (TypeError, ValueError):
                raise ViewError(f"{where} has {key}={text}, expected {value:g}") from None
            if abs(found - value) > TOLERANCE * max(abs(value), 1e-30):
                raise ViewError(f"{where} has {key}={text}, expected {value:g}")


def write_views(kit, cells, top):
    """writes CELL.sch, CELL.sym and CELL.spice for every cell and the top, and checks the netlists"""
    folder = build_dir(kit, "views")
    views = Views(kit, folder)
    ordered = list(cells) + [top]
    for cell in ordered:
        views.write(cell)

    # one xschem run at a time, as runs started together can fail
    netlists = {}
    mode = 1 if kit["xschem"]["lvs_netlist"] else 0
    settings = [f"set lvs_netlist {mode}", "set top_is_subckt 1"]
    for cell in ordered:
        path = views.xschem.netlist(folder / f"{cell.name}.sch", folder, extra=settings)
        subcircuits = read_netlist(path.read_text(), path.name)
        for name, subcircuit in subcircuits.items():
            if name not in views.cells:
                raise ViewError(f"{path.name} holds an unknown .subckt {name}")
            views.check(subcircuit, views.cells[name])
            for member in views.cells[name].devices:
                if isinstance(member, Instance) and member.cell_name not in subcircuits:
                    raise ViewError(f"{path.name} lacks .subckt {member.cell_name}")
        netlists[cell.name] = path
    return netlists


def run(kit, registry):
    sizes = read_sizes(kit)
    *cells, top = [block.cell(sizes) for block in registry.values()]
    netlists = write_views(kit, cells, top)
    for name, path in netlists.items():
        print(f"{name}: {path}")
    try:
        vref = float(sizes["shaper"]["figures"]["vref"])
    except (KeyError, TypeError):
        raise KitError("the sizes give no shaper vref for the noise bench") from None
    bench = benches.write(kit, read_design(kit), top, vref)
    print(f"noise bench: {bench}")
    return netlists
