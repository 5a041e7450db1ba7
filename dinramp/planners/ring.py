from dinramp import layout
from dinramp.layout import BAND, CLEAR, Plan, Unit


def specs(cell):
    return [layout.device_spec(cell)]


def plan(cell, footprints, plans):
    spec = layout.device_spec(cell)
    plan = Plan()
    nets = ["D", "S", "G"]
    rows = [[Unit(spec, "D", "S", "G") for _ in range(cell.multiplier)]]
    content, tracks, rail_tracks, _ = layout.route_rows(plan, rows, footprints, cell.body, layout.spine_width(nets))
    outer = layout.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    layout.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)
    if cell.ring == "dnw":
        return layout.isolate(plan, outer)
    return layout.enclose(plan, outer, cell.ring, cell.body)
