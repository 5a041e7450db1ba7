import argparse
import sys
from pathlib import Path

from dinramp import kit, layout, netlist, primitives
from dinramp.drawing import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dinramp.build")
    parser.add_argument("--cells", default="cells/primitives.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--only", nargs="*", help="cell names to build")
    arguments = parser.parse_args(argv)

    try:
        cells = primitives.load(arguments.cells)
        library = {cell.name: cell for cell in cells}
        if arguments.only:
            unknown = set(arguments.only) - {cell.name for cell in cells}
            if unknown:
                raise kit.KitError(f"not in {arguments.cells}: {', '.join(sorted(unknown))}")
            wanted = set(arguments.only)
            for cell in cells:
                if cell.name in wanted and cell.kind == "abutment":
                    wanted |= set(cell.cells)
            cells = [cell for cell in cells if cell.name in wanted]
        build = Path(arguments.build)
        gds = layout.write(cells, build)
        for cell in cells:
            netlist.write(cell, build / "spice", library)
    except (kit.KitError, LayoutError) as error:
        print(f"dinramp.build: {error}", file=sys.stderr)
        return 1
    for path in gds:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
