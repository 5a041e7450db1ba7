from dinramp import kit
from dinramp.planners import abutment, caparray, mirror, pair, ring

PLANNERS = {"mirror": mirror, "pair": pair, "caparray": caparray, "ring": ring, "abutment": abutment}


def _module(cell):
    if cell.kind not in PLANNERS:
        raise kit.KitError(f"{cell.name}: no layout planner for {cell.kind}")
    return PLANNERS[cell.kind]


def specs_of(cell):
    return _module(cell).specs(cell)


def plan(cell, footprints, plans):
    return _module(cell).plan(cell, footprints, plans)


def build_order(cells):
    """Primitives first, so that an assembly finds its children drawn."""
    return sorted(cells, key=lambda cell: cell.kind == "abutment")
