import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from dinramp import kit, primitives

TEMPLATES = Path(__file__).parent / "templates" / "xschem"
PITCH = 20          # pin spacing, on xschem's default snap
HALF_WIDTH = 80
STUB = 20


@dataclass
class Pin:
    name: str
    x: int
    y: int
    edge: int        # where the stub meets the box
    label: int
    flip: int        # 1 right-justifies the label


@dataclass
class Box:
    half_width: int
    top: int
    bottom: int


def place_pins(ports):
    """First half of the ports down the left side, the rest down the right, in port order,
    so that xschem's pin list follows the subcircuit's."""
    left = (len(ports) + 1) // 2
    pins = []
    for index, name in enumerate(ports):
        side, row = (-1, index) if index < left else (1, index - left)
        edge = side * HALF_WIDTH
        pins.append(Pin(name, edge + side * STUB, row * PITCH, edge, edge - side * 5, 1 if side > 0 else 0))
    return pins, Box(HALF_WIDTH, -PITCH, left * PITCH)


def primitive_cells(cells):
    """Assemblies such as the abutment cell get no symbol, because their ports come from
    their children and are only joined in the netlist writer."""
    return [cell for cell in cells if cell.kind != "abutment"]


def render(cell):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        template = environment.get_template("cell.sym.j2")
    except jinja2.TemplateNotFound as error:
        raise kit.KitError(f"symbol template missing: {error}") from error
    pins, box = place_pins(cell.ports)
    return template.render(pins=pins, box=box)


def write(cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in primitive_cells(cells):
        target = folder / f"{cell.name}.sym"
        partial = target.with_suffix(".sym.part")
        partial.write_text(render(cell))
        partial.replace(target)
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dinramp.symbols")
    parser.add_argument("--cells", default="cells/primitives.toml")
    parser.add_argument("--out", default="xschem/symbols")
    arguments = parser.parse_args(argv)

    try:
        written = write(primitives.load(arguments.cells), arguments.out)
    except kit.KitError as error:
        print(f"dinramp.symbols: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
