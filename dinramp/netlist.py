from dataclasses import dataclass
from pathlib import Path

import jinja2

from dinramp import kit
from dinramp.primitives import Mirror, Ring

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


def _fingers(prefix, count, drain, gate, source, body, cell):
    model = kit.device(cell.device)["model"]
    width, length = f"{cell.width:g}", f"{cell.length:g}"
    return [Transistor(f"{prefix}{index}", drain, gate, source, body, model, width, length)
            for index in range(1, count + 1)]


def mirror_devices(cell):
    rail = cell.rail
    per_unit = cell.fingers
    reference = cell.multiplier * per_unit
    output = cell.multiplier * cell.ratio * per_unit
    devices = []
    devices += _fingers("MREF", reference, "SREF", "IN", rail, rail, cell)
    devices += _fingers("MOUT", output, "SOUT", "IN", rail, rail, cell)
    devices += _fingers("CREF", reference, "IN", "VCAS", "SREF", rail, cell)
    devices += _fingers("COUT", output, "OUT", "VCAS", "SOUT", rail, cell)

    # Dummies: one unit at each end of both rows
    devices += _fingers("DUM", 4 * per_unit, rail, rail, rail, rail, cell)
    return devices


def ring_devices(cell):
    body = {"ptap": "VSS", "ntap": "VDD", "dnw": "VPW"}[cell.ring]
    return _fingers("M", cell.multiplier * cell.fingers, "D", "G", "S", body, cell)


def write(cell, folder):
    cell.validate()
    if isinstance(cell, Mirror):
        devices = mirror_devices(cell)
    elif isinstance(cell, Ring):
        devices = ring_devices(cell)
    else:
        raise kit.KitError(f"no netlist writer for {type(cell).__name__}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        template = environment.get_template("cell.spice.j2")
    except jinja2.TemplateNotFound as error:
        raise kit.KitError(f"netlist template missing: {error}") from error
    text = template.render(cell=cell, ports=cell.ports, devices=devices)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell.name}.spice"
    partial = target.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(target)
    return target
