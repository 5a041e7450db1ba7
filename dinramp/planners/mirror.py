from dinramp import drawing
from dinramp.drawing import BAND, CLEAR, Plan, Unit

SOURCES = {"REF": "SREF"}


def _spec(cell, length=None):
    return drawing.device_spec(cell, cell.arrangement().fingers, length)


def specs(cell):
    return drawing.unique([_spec(cell), _spec(cell, cell.cascode_l)])


def _tiers(cell):
    """Bottom devices under their cascodes, both tiers in the same common-centroid order."""
    spec, upper = _spec(cell), _spec(cell, cell.cascode_l)
    rail = cell.rail
    drains = {"REF": "IN", **{name: name for name in cell.output_ports}}
    bottom, cascode = [], []
    for row in cell.arrangement().rows:
        low, high = [Unit(spec, rail, rail, rail)], [Unit(upper, rail, rail, rail)]
        for name in row:
            if name is None:
                low.append(Unit(spec, rail, rail, rail))
                high.append(Unit(upper, rail, rail, rail))
                continue
            middle = SOURCES.get(name, f"S{name}")
            low.append(Unit(spec, middle, rail, "IN"))
            high.append(Unit(upper, drains[name], middle, "VCAS"))
        low.append(Unit(spec, rail, rail, rail))
        high.append(Unit(upper, rail, rail, rail))
        bottom.append(low)
        cascode.append(high)
    return bottom + cascode


def plan(cell, footprints, plans):
    rows = _tiers(cell)
    rail = cell.rail
    plan = Plan()
    nets = drawing.unique(net for row in rows for unit in row
                          for net in (unit.drain, unit.source, unit.gate) if net != rail)
    content, tracks, rail_tracks, gaps = drawing.route_rows(plan, rows, footprints, rail, drawing.spine_width(nets))
    outer = drawing.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    drawing.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)

    return drawing.enclose(plan, outer, "ptap" if cell.polarity == "n" else "ntap", rail, gaps)
