from dinramp import kit, layout
from dinramp.layout import (BAND, CLEAR, DNW_HALO, DNW_NWELL_INSIDE, DNW_NWELL_OVER, DNW_TAP_TO_NWELL, HALO,
                            NWELL_OVER_TAP, SUB_TAP_TO_NWELL, DeviceSpec, Plan, Unit)


def _spec(cell):
    return DeviceSpec(kit.device(cell.device, cell.name)["model"], cell.width, cell.length, cell.fingers)


def specs(cell):
    return [_spec(cell)]


def plan(cell, footprints, plans):
    spec = _spec(cell)
    plan = Plan()
    nets = ["D", "S", "G"]
    rows = [[Unit(spec, "D", "S", "G") for _ in range(cell.multiplier)]]
    content, tracks, rail_tracks, gaps = layout.route_rows(plan, rows, footprints, cell.body, layout.spine_width(nets))
    outer = layout.grow((0, content[1], content[2], content[3]), CLEAR + BAND)
    layout.draw_spines(plan, nets, tracks, rail_tracks, outer, cell.ports)

    if cell.ring in ("ptap", "ntap"):
        plan.rings.append(layout.guard_ring(outer, cell.ring))
        use = "ground" if cell.body == "VSS" else "power"
        layout.ring_port(plan, outer, cell.body, outer[2] - 4 * BAND, use)
        if cell.ring == "ntap":
            plan.wells.append(("nwell", layout.grow(outer, NWELL_OVER_TAP)))
        return layout.finish(plan, outer, HALO)
    return _isolated(plan, outer)


def _isolated(plan, outer):
    """Isolated p-well: ptap ring inside an n-well ring over the deep n-well edge, and a
    substrate ring outside, so that LVS tells VPW from the substrate."""
    plan.rings.append(layout.guard_ring(outer, "ptap"))
    hole = layout.grow(outer, DNW_TAP_TO_NWELL)
    deep = layout.grow(hole, DNW_NWELL_INSIDE)
    well_outer = layout.grow(deep, DNW_NWELL_OVER)
    tap_outer = layout.grow(hole, (DNW_NWELL_INSIDE + DNW_NWELL_OVER + BAND) // 2)
    plan.wells.append(("dnwell", deep))
    x1, y1, x2, y2 = well_outer
    hx1, hy1, hx2, hy2 = hole
    for rect in ((x1, y1, x2, hy1), (x1, hy2, x2, y2), (x1, hy1, hx1, hy2), (hx2, hy1, x2, hy2)):
        plan.wells.append(("nwell", rect))
    plan.rings.append(layout.guard_ring(tap_outer, "ntap"))
    substrate = layout.grow(well_outer, SUB_TAP_TO_NWELL + BAND)
    plan.rings.append(layout.guard_ring(substrate, "ptap"))

    east = outer[2]
    layout.ring_port(plan, outer, "VPW", east - 4 * BAND, "ground")
    layout.ring_port(plan, tap_outer, "VNW", east - 6 * BAND, "power")
    layout.ring_port(plan, substrate, "SUB", east - 8 * BAND, "ground")
    drawn = layout.grow(deep, DNW_HALO - layout.HALO)
    return layout.finish(plan, layout.bound([drawn, substrate]), layout.HALO)
