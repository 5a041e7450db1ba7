from dinramp import drawing
from dinramp.drawing import BAND, CLEAR, Plan, Unit

SIDES = {"A": ("DP", "INP"), "B": ("DN", "INN")}


def specs(cell):
    return [drawing.device_spec(cell)]


def plan(cell, footprints, plans):
    spec = drawing.device_spec(cell)
    body = cell.body
    rows = []
    for row in cell.rows():
        units = [Unit(spec, SIDES[side][0], "S", SIDES[side][1]) for side in row]
        rows.append([Unit(spec, body, body, body), *units, Unit(spec, body, body, body)])
    plan = Plan()
    nets = ["INP", "INN", "DP", "DN", "S"]
    content, tracks, rail_tracks, gaps = drawing.route_rows(plan, rows, footprints, body, drawing.spine_width(nets))
    outer = drawing.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    drawing.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)
    if cell.ring == "dnw":
        return drawing.isolate(plan, outer, gaps)
    return drawing.enclose(plan, outer, "ptap" if cell.polarity == "n" else "ntap", body, gaps)
