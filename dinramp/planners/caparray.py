from dinramp import drawing
from dinramp.drawing import HALO, MimSpec, Plan

# DRAWING RULES (internal units)
# A MiM cap keeps 1.34 um from met3 that is not its own plate (capm.11). The generator's
# plate reaches 0.2 um past the cap, so plates side by side keep 1.2 um apart, and the
# channel between rows is wide enough for the bottom-plate exit to pass two dummies.
MIM_TO_METAL3 = 268
PLATE_OVER_MIM = 40
PLATE_GAP = 240           # met3 plates side by side, 1.2 um
TRACK = 60                # met4 track, 0.3 um
CLEAR = 64                # met4 spacing, 0.32 um
FINGER = 100              # met3 bottom-plate exit
CHANNEL = 2 * (MIM_TO_METAL3 - PLATE_OVER_MIM) + FINGER + 4
VIA4 = 236                # Magic's via4 contact holds the 0.8 um cut and its met4 enclosure
PAD = VIA4
SPINE = 320               # met5 minimum width is 1.6 um
MET5_OVER_VIA4 = 30       # 0.15 um past the via4 contact (met5.3 less via4.4)
SPINE_GAP = 200
STUB = 100                # met3 riser of BOT and VSS


def specs(cell):
    return [MimSpec(cell.width, cell.length)]


def _shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def plan(cell, footprints, plans):
    """Inner units inside a ring of dummies, all at one pitch. Inner bottom plates form one
    met3 sheet, which leaves west through a break in the dummy ring. TOP and TOPA plates
    rise to a met4 track at the foot of the channel above their row and meet a met5 spine
    on the west. TOPB plates drop to a track at the head of the channel below and meet a
    spine on the east, so neither group's stubs cross the other's track."""
    unit = footprints[MimSpec(cell.width, cell.length)]
    width = unit.box[2] - unit.box[0]
    height = unit.box[3] - unit.box[1]
    pitch_x = width + PLATE_GAP
    pitch_y = height + CHANNEL
    columns, rows = cell.columns + 2, cell.rows + 2
    grid = cell.grid()
    up = grid[0][0] if not cell.split else "TOPA"
    plan = Plan()

    # UNITS
    parts = {}
    for row in range(rows):
        for column in range(columns):
            dx, dy = column * pitch_x - unit.box[0], row * pitch_y - unit.box[1]
            plan.instances.append({"key": MimSpec(cell.width, cell.length).key, "x": dx, "y": dy})
            parts[column, row] = {name: _shift(getattr(unit, name), dx, dy)
                                  for name in ("bottom", "sheet", "strip")}

    def group(column, row):
        inner = 1 <= column <= cell.columns and 1 <= row <= cell.rows
        return grid[row - 1][column - 1] if inner else None

    def channel(index):
        """Channel between grid rows index and index + 1."""
        low = index * pitch_y + height
        return low, low + CHANNEL

    # BOTTOM PLATES
    first, last = parts[1, 1]["bottom"], parts[cell.columns, cell.rows]["bottom"]
    plan.paint("metal3", first[0], first[1], last[2], last[3])
    exit_row = cell.rows // 2
    low, high = channel(exit_row)
    finger = (low + high - FINGER) // 2
    west_edge = -SPINE_GAP - SPINE - SPINE_GAP - STUB
    plan.paint("metal3", west_edge, finger, first[0] + STUB, finger + FINGER)
    if exit_row == 0:
        plan.paint("metal3", first[0], finger, first[0] + STUB, first[1])
    plan.risers["BOT"] = ("metal3", west_edge, west_edge + STUB, finger)
    plan.ports.append({"name": "BOT", "layer": "metal3", "use": "signal", "rect": None})

    # DUMMY RING
    corner_low, corner_high = parts[0, 0]["bottom"], parts[columns - 1, rows - 1]["bottom"]
    left, right = parts[0, 0]["bottom"], parts[columns - 1, 0]["bottom"]
    plan.paint("metal3", corner_low[0], corner_low[1], corner_high[2], corner_low[3])
    plan.paint("metal3", corner_low[0], parts[0, rows - 1]["bottom"][1], corner_high[2], corner_high[3])
    plan.paint("metal3", right[0], corner_low[1], right[2], corner_high[3])
    plan.paint("metal3", left[0], corner_low[1], left[2], parts[0, exit_row]["bottom"][3])
    plan.paint("metal3", left[0], parts[0, exit_row + 1]["bottom"][1], left[2], corner_high[3])
    for (column, row), piece in parts.items():
        if group(column, row) is None:
            sheet, strip = piece["sheet"], piece["strip"]
            plan.paint("metal4", sheet[2] - 1, sheet[1], strip[0] + 1, sheet[3])
    top_left = parts[0, rows - 1]["bottom"]
    plan.risers["VSS"] = ("metal3", top_left[0], top_left[0] + STUB, top_left[3] - 1)
    plan.ports.append({"name": "VSS", "layer": "metal3", "use": "ground", "rect": None})

    # TOP PLATES
    inner_left, inner_right = parts[1, 1]["bottom"][0], parts[cell.columns, 1]["bottom"][2]
    east_edge = parts[columns - 1, 0]["bottom"][2] + SPINE_GAP
    spines = {up: -SPINE_GAP - SPINE, "TOPB": east_edge}
    tracks = {}
    for row in range(1, cell.rows + 1):
        for column in range(1, cell.columns + 1):
            name, sheet = group(column, row), parts[column, row]["sheet"]
            middle = (sheet[0] + sheet[2]) // 2
            if name == up:
                low, _ = channel(row)
                y = low + CLEAR + TRACK // 2
                plan.paint("metal4", middle - TRACK // 2, sheet[3] - 1, middle + TRACK // 2, y + TRACK // 2)
            else:
                _, high = channel(row - 1)
                y = high - CLEAR - TRACK // 2
                plan.paint("metal4", middle - TRACK // 2, y - TRACK // 2, middle + TRACK // 2, sheet[1] + 1)
            tracks.setdefault(name, set()).add(y)
    # Both spines start at the lowest track of either group, so that the halves carry the
    # same length of met5.
    bottom = min(min(levels) for levels in tracks.values()) - PAD // 2 - MET5_OVER_VIA4
    for name, levels in tracks.items():
        spine = spines[name]
        centre = spine + SPINE // 2
        for y in levels:
            if name == up:
                plan.paint("metal4", centre, y - TRACK // 2, inner_right, y + TRACK // 2)
            else:
                plan.paint("metal4", inner_left, y - TRACK // 2, centre, y + TRACK // 2)
            plan.paint("metal4", centre - PAD // 2, y - PAD // 2, centre + PAD // 2, y + PAD // 2)
            plan.paint("via4", centre - VIA4 // 2, y - VIA4 // 2, centre + VIA4 // 2, y + VIA4 // 2)
        plan.paint("metal5", spine, bottom, spine + SPINE, bottom + SPINE)
        plan.risers[name] = ("metal5", spine, spine + SPINE, bottom + 1)
        plan.ports.append({"name": name, "layer": "metal5", "use": "signal", "rect": None})

    drawn = (west_edge, 0, (east_edge + SPINE) if "TOPB" in tracks else corner_high[2], rows * pitch_y - CHANNEL)
    return drawing.finish(plan, drawn, HALO)
