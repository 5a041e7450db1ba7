from dinramp import drawing
from dinramp.drawing import BAND, CLEAR, Plan, Unit


def specs(cell):
    return [drawing.device_spec(cell)]


def plan(cell, footprints, plans):
    spec = drawing.device_spec(cell)
    plan = Plan()
    nets = ["D", "S", "G"]
    rows = [[Unit(spec, "D", "S", "G") for _ in range(cell.multiplier)]]
    content, tracks, rail_tracks, _ = drawing.route_rows(plan, rows, footprints, cell.body, drawing.spine_width(nets))
    outer = drawing.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    drawing.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)
    if cell.ring == "dnw":
        return drawing.isolate(plan, outer)
    return drawing.enclose(plan, outer, cell.ring, cell.body)
