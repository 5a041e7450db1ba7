from dataclasses import dataclass
from pathlib import Path

import jinja2

from dinramp import kit
from dinramp.primitives import Abutment, CapArray, Mirror, Pair, Ring

TEMPLATES = Path(__file__).parent / "templates" / "spice"


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: str
    length: str


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    model: str
    width: str
    length: str


@dataclass
class Instance:
    name: str
    nets: list
    cell: str


def _fingers(prefix, count, drain, gate, source, body, cell, length=None):
    model = kit.device(cell.device, cell.name)["model"]
    width, length = f"{cell.width:g}", f"{cell.length if length is None else length:g}"
    return [Transistor(f"{prefix}{index}", drain, gate, source, body, model, width, length)
            for index in range(1, count + 1)]


def mirror_devices(cell):
    rail = cell.rail
    devices = []
    for name, units in cell.counts().items():
        fingers = units * cell.fingers
        if name == "REF":
            devices += _fingers("MREF", fingers, "SREF", "IN", rail, rail, cell)
            devices += _fingers("CREF", fingers, "IN", "VCAS", "SREF", rail, cell, cell.cascode_l)
        else:
            devices += _fingers(f"M{name}_", fingers, f"S{name}", "IN", rail, rail, cell)
            devices += _fingers(f"C{name}_", fingers, name, "VCAS", f"S{name}", rail, cell, cell.cascode_l)

    # Dummies: row ends and fillers, in both tiers
    arrangement = cell.arrangement()
    dummies = arrangement.dummies() * arrangement.fingers
    if cell.cascode_l == cell.length:
        devices += _fingers("DUM", 2 * dummies, rail, rail, rail, rail, cell)
    else:
        devices += _fingers("DUM", dummies, rail, rail, rail, rail, cell)
        devices += _fingers("DUMC", dummies, rail, rail, rail, rail, cell, cell.cascode_l)
    return devices


def pair_devices(cell):
    body = cell.body
    rows = cell.rows()
    sides = {side: sum(row.count(side) for row in rows) * cell.fingers for side in "AB"}
    devices = _fingers("MP", sides["A"], "DP", "INP", "S", body, cell)
    devices += _fingers("MN", sides["B"], "DN", "INN", "S", body, cell)
    devices += _fingers("DUM", 2 * len(rows) * cell.fingers, body, body, body, body, cell)
    return devices


def capacitors(cell):
    """Top plate first, as the kit's subcircuit takes it."""
    model = "sky130_fd_pr__cap_mim_m3_1"
    width, length = f"{cell.width:g}", f"{cell.length:g}"
    units = []
    for group, count in cell.counts().items():
        units += [Capacitor(f"C{group}_{index}", group, "BOT", model, width, length)
                  for index in range(1, count + 1)]
    dummies = 2 * (cell.rows + cell.columns) + 4
    units += [Capacitor(f"CDUM{index}", "VSS", "VSS", model, width, length) for index in range(1, dummies + 1)]
    return units


def ring_devices(cell):
    return _fingers("M", cell.multiplier * cell.fingers, "D", "G", "S", cell.body, cell)


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(cell, library):
    """Subcircuit text of a cell; an assembly carries its children's subcircuits before its own."""
    cell.validate()
    try:
        template = _environment().get_template("cell.spice.j2")
    except jinja2.TemplateNotFound as error:
        raise kit.KitError(f"netlist template missing: {error}") from error
    if isinstance(cell, Mirror):
        return template.render(cell=cell, ports=cell.ports, devices=mirror_devices(cell), capacitors=[], instances=[])
    if isinstance(cell, CapArray):
        return template.render(cell=cell, ports=cell.ports, devices=[], capacitors=capacitors(cell), instances=[])
    if isinstance(cell, Pair):
        return template.render(cell=cell, ports=cell.ports, devices=pair_devices(cell), capacitors=[], instances=[])
    if isinstance(cell, Ring):
        return template.render(cell=cell, ports=cell.ports, devices=ring_devices(cell), capacitors=[], instances=[])
    if isinstance(cell, Abutment):
        children, instances, ports = [], [], []
        for position, name in enumerate(cell.cells):
            if name not in library:
                raise kit.KitError(f"{cell.name}: {name} is not in the cell list")
            child = library[name]
            children.append(render(child, library))
            nets = [cell.net(position, port) for port in child.ports]
            ports += nets
            instances.append(Instance(f"X{position}", nets, child.name))
        own = template.render(cell=cell, ports=list(dict.fromkeys(ports)), devices=[], capacitors=[], instances=instances)
        return "".join(children) + own
    raise kit.KitError(f"no netlist writer for {type(cell).__name__}")


def write(cell, folder, library=None):
    text = render(cell, library or {})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell.name}.spice"
    partial = target.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(target)
    return target
