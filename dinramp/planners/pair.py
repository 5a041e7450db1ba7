from dinramp import layout
from dinramp.layout import BAND, CLEAR, Plan, Unit

SIDES = {"A": ("DP", "INP"), "B": ("DN", "INN")}


def specs(cell):
    return [layout.device_spec(cell)]


def plan(cell, footprints, plans):
    spec = layout.device_spec(cell)
    body = cell.body
    rows = []
    for row in cell.rows():
        units = [Unit(spec, SIDES[side][0], "S", SIDES[side][1]) for side in row]
        rows.append([Unit(spec, body, body, body), *units, Unit(spec, body, body, body)])
    plan = Plan()
    nets = ["INP", "INN", "DP", "DN", "S"]
    content, tracks, rail_tracks, gaps = layout.route_rows(plan, rows, footprints, body, layout.spine_width(nets))
    outer = layout.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    layout.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)
    if cell.ring == "dnw":
        return layout.isolate(plan, outer, gaps)
    return layout.enclose(plan, outer, "ptap" if cell.polarity == "n" else "ntap", body, gaps)
