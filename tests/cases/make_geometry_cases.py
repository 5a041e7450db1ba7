import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
RING_LAYERS = ("tap", "licon", "li1", "mcon", "met1", "psdm")

# DIMENSIONS, nm
DBU = 0.001
GATE_LENGTH = 150
SD_LENGTH = 425
DIFF_LENGTH = 2 * SD_LENGTH + GATE_LENGTH
FINGER_PITCH = 1300
WIDTH = 1000
CUT = 170
CUT_PITCH = 510
SD_CONTACTS = (210, 790)  # contact centres from the finger's diff edge
GATE_CONTACT = 500
TRACK_WIDTH = 230
TRACK_PITCH = 460
RING_CLEARANCE = 600
RING_WIDTH = 340
NWELL_HOLE = 800  # p-well ring to n-well hole
NTAP_INSET = 600  # n-well hole to ntap ring
SUBSTRATE_CLEARANCE = 1000  # n-well to substrate ring
UPPER_ROW = 8000  # centre of the second row, above the tracks

MIRROR = {"A": ("IN", "VSS", "X1"), "B": ("IN", "VSS", "X2")}  # gate, source, drain
DIODE = {"A": ("IN", "VSS", "IN"), "B": ("IN", "VSS", "X2")}
CASCODE = {"A": ("CAS", "X1", "Y1"), "B": ("CAS", "X2", "Y2")}
NFET = {"A": ("G", "S", "D")}
PAIR = {"A": ("INP", "S", "DP"), "B": ("INN", "S", "DN")}
PAIR_ON_RAIL = {"A": ("INP", "VSS", "DP"), "B": ("INN", "VSS", "DN")}
PAIR_WITH_TAIL = {**PAIR, "T": ("VB", "VSS", "S")}
PAIR_WITH_CASCODES = {**PAIR, "C": ("VC", "DP", "OUTP"), "E": ("VC", "DN", "OUTN")}
PAIR_PORTS = ("INP", "INN", "DP", "DN", "S", "VSS")

# Reference R of 4 units and outputs 1, 2, 3 of 4, 2 and 1 units, with their cascodes r, a, b, c
MULTI_OUTPUT = {
    "R": ("IN", "VSS", "SREF"),
    "1": ("IN", "VSS", "SOUT1"),
    "2": ("IN", "VSS", "SOUT2"),
    "3": ("IN", "VSS", "SOUT3"),
    "r": ("VCAS", "SREF", "IN"),
    "a": ("VCAS", "SOUT1", "OUT1"),
    "b": ("VCAS", "SOUT2", "OUT2"),
    "c": ("VCAS", "SOUT3", "OUT3"),
}
THREE_OUTPUTS = "R12R131R21R"
THREE_OUTPUT_PORTS = ("IN", "OUT1", "OUT2", "OUT3", "VCAS", "VSS")

# MIM ARRAYS, nm
CAP_SIZE = 4000
CAP_PITCH_X = 8000
CAP_PITCH_Y = 7000
PLATE_MARGIN = 200  # met3 plate past capm
PLATE_REACH = 1200  # met3 plate east of capm, under the contact of a dummy
SHEET_INSET = 200  # met4 sheet inside capm
TOP_CONTACT = 1000  # via3 over capm
BOTTOM_CONTACT = 400  # via3 beside capm
BOTTOM_CONTACT_X = 600  # from the capm edge
BAR = 1000  # met3 bars along the plate edges
LINE = 600  # met5 top-plate lines
LINE_OFFSETS = (-1200, 1200, 0)  # from the column centre, by top-plate net
LINE_END = 500  # past the last via4
SPLIT = {"A": "TOPA", "B": "TOPB"}
PLAIN = {"A": "TOP"}
THREE_TOPS = {"A": "TOPA", "B": "TOPB", "C": "TOPC"}
SPLIT_ROWS = ("DDDDDD", "DABABD", "DBABAD", "DDDDDD")  # from the bottom
PLAIN_ROWS = ("DDDDD", "DAAAD", "DAAAD", "DDDDD")
THREE_TOP_ROWS = ("DDDDDDDD", "DABCCBAD", "DABCCBAD", "DDDDDDDD")


@dataclass(frozen=True)
class FingerSpec:
    device: str
    gate: str
    left: str
    right: str
    shift: int = 0  # nm along the row
    lift: int = 0  # nm across the row
    width: int = WIDTH
    row: int = 0  # 0 below the tracks, 1 above them and mirrored


@dataclass(frozen=True)
class Isolation:
    inside: int = 1500  # n-well over deep n-well, nm
    outside: int = 500
    deep: bool = True
    straddle: bool = False  # deep n-well edge through the middle of the p-well ring
    ntap_implant: str | None = "nsdm"


@dataclass(frozen=True)
class UnitSpec:
    group: str  # D for a dummy, else a key of the top-plate names
    shift: int = 0  # nm in x
    lift: int = 0  # nm in y
    size: int = CAP_SIZE
    plate: bool = True


# ROWS
def row(pattern: str, devices=MIRROR, widths=None) -> list[FingerSpec]:
    fingers = []
    for index, device in enumerate(pattern):
        gate, source, drain = devices[device]
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        width = widths[index] if widths else WIDTH
        fingers.append(FingerSpec(device, gate, left, right, width=width))
    return fingers


def with_dummies(fingers: list[FingerSpec], net: str = "VSS") -> list[FingerSpec]:
    dummy = FingerSpec("D", net, net, net, row=fingers[0].row)
    return [dummy, *fingers, dummy]


def pair_rows(lower: str = "ABBA", upper: str = "BAAB", devices=PAIR) -> list[FingerSpec]:
    fingers = []
    for number, pattern in enumerate((lower, upper)):
        fingers += with_dummies([replace(finger, row=number) for finger in row(pattern, devices)])
    return fingers


def remove_finger(fingers: list[FingerSpec], index: int) -> list[FingerSpec]:
    return fingers[:index] + fingers[index + 1 :]


def shift_device(fingers: list[FingerSpec], device: str, shift: int, lift: int = 0) -> list[FingerSpec]:
    return [
        replace(finger, shift=finger.shift + shift, lift=finger.lift + lift) if finger.device == device else finger
        for finger in fingers
    ]


def three_outputs() -> list[FingerSpec]:
    cascodes = THREE_OUTPUTS.translate(str.maketrans("R123", "rabc"))
    return with_dummies(row(THREE_OUTPUTS + cascodes, MULTI_OUTPUT))


def shift_finger(fingers: list[FingerSpec], index: int, shift: int = 0, lift: int = 0) -> list[FingerSpec]:
    moved = list(fingers)
    moved[index] = replace(moved[index], shift=moved[index].shift + shift, lift=moved[index].lift + lift)
    return moved


def finger_x(index: int, finger: FingerSpec) -> int:
    return index * FINGER_PITCH + finger.shift


def columns(fingers: list[FingerSpec]) -> list[int]:
    placed = {}
    found = []
    for finger in fingers:
        found.append(placed.get(finger.row, 0))
        placed[finger.row] = found[-1] + 1
    return found


def gate_centres(fingers: list[FingerSpec]) -> list[tuple[float, float]]:
    centres = []
    for column, finger in zip(columns(fingers), fingers):
        base = UPPER_ROW if finger.row else 0
        centres.append((finger_x(column, finger) + SD_LENGTH + GATE_LENGTH / 2, base + finger.lift))
    return centres


# MIM GRIDS
def unit_grid(rows=SPLIT_ROWS) -> dict:
    return {
        (column, number): UnitSpec(group)
        for number, pattern in enumerate(rows)
        for column, group in enumerate(pattern)
        if group != "."
    }


def swap_units(units: dict, first: tuple, second: tuple) -> dict:
    moved = dict(units)
    moved[first] = replace(units[first], group=units[second].group)
    moved[second] = replace(units[second], group=units[first].group)
    return moved


def change_unit(units: dict, position: tuple, **changes) -> dict:
    moved = dict(units)
    moved[position] = replace(units[position], **changes)
    return moved


def shift_units(units: dict, chosen, shift: int = 0, lift: int = 0) -> dict:
    return {
        position: replace(unit, shift=unit.shift + shift, lift=unit.lift + lift) if chosen(position, unit) else unit
        for position, unit in units.items()
    }


def remove_units(units: dict, chosen) -> dict:
    return {position: unit for position, unit in units.items() if not chosen(position, unit)}


def unit_centre(position: tuple, unit: UnitSpec = UnitSpec("D")) -> tuple[int, int]:
    column, number = position
    return column * CAP_PITCH_X + unit.shift, number * CAP_PITCH_Y + unit.lift


# DRAWING
def square(x: int, y: int, size: int = CUT) -> db.Box:
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def finger_cell(layout: db.Layout, layers: dict, width: int) -> db.Cell:
    name = f"nfet_w{width}"
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    half = width // 2
    gate_left = SD_LENGTH
    gate_right = SD_LENGTH + GATE_LENGTH
    gate_y = half + 335

    cell.shapes(layers["diff"]).insert(db.Box(0, -half, DIFF_LENGTH, half))
    cell.shapes(layers["nsdm"]).insert(db.Box(-125, -half - 125, DIFF_LENGTH + 125, half + 125))
    cell.shapes(layers["poly"]).insert(db.Box(gate_left, -half - 130, gate_right, half + 200))
    cell.shapes(layers["poly"]).insert(db.Box(GATE_CONTACT - 135, half + 200, GATE_CONTACT + 135, half + 470))

    # gate contact
    cell.shapes(layers["licon"]).insert(square(GATE_CONTACT, gate_y))
    cell.shapes(layers["li1"]).insert(square(GATE_CONTACT, gate_y, 250))
    cell.shapes(layers["mcon"]).insert(square(GATE_CONTACT, gate_y))
    cell.shapes(layers["met1"]).insert(square(GATE_CONTACT, gate_y, 250))

    # source and drain contacts
    for x in SD_CONTACTS:
        cell.shapes(layers["licon"]).insert(square(x, 0))
        cell.shapes(layers["li1"]).insert(db.Box(x - 125, -half + 40, x + 125, half - 40))
        cell.shapes(layers["mcon"]).insert(square(x, 0))
        cell.shapes(layers["met1"]).insert(square(x, 0, 250))
    return cell


def ring_sides(outer: db.Box, inner: db.Box) -> dict:
    return {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def cut_centres(side: str, box: db.Box) -> list[tuple[int, int]]:
    if side in ("left", "right"):
        middle = box.center().x
        return [(middle, y) for y in range(box.bottom + CUT_PITCH // 2, box.top - CUT // 2, CUT_PITCH)]
    middle = box.center().y
    return [(x, middle) for x in range(box.left + CUT_PITCH // 2, box.right - CUT // 2, CUT_PITCH)]


def ring_cell(
    layout: db.Layout,
    layers: dict,
    name: str,
    inner: db.Box,
    open_side=None,
    open_layers=RING_LAYERS,
    bare=None,
    implant="psdm",
) -> db.Cell:
    cell = layout.create_cell(name)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    for side, box in ring_sides(outer, inner).items():
        missing = set(open_layers) if side == open_side else set()
        missing |= {cut for cut, bare_side in (bare or {}).items() if bare_side == side}
        for name in ("tap", "li1", "met1"):
            if name not in missing:
                cell.shapes(layers[name]).insert(box)
        if implant and "psdm" not in missing:
            cell.shapes(layers[implant]).insert(box.enlarged(125, 125))
        for cut in ("licon", "mcon"):
            if cut not in missing:
                for x, y in cut_centres(side, box):
                    cell.shapes(layers[cut]).insert(square(x, y))
    return cell


def ring_label(cell: db.Cell, layers: dict, inner: db.Box, name: str):
    cell.shapes(layers["met1_label"]).insert(db.Text(name, inner.center().x, inner.top + RING_WIDTH // 2))


def draw_isolation(layout: db.Layout, cell: db.Cell, layers: dict, inner: db.Box, isolation: Isolation, label):
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    hole = outer.enlarged(NWELL_HOLE, NWELL_HOLE)
    deep = hole.enlarged(isolation.inside, isolation.inside)
    well = deep.enlarged(isolation.outside, isolation.outside)

    # n-well ring over the deep n-well edge
    for box in (
        db.Box(well.left, well.bottom, hole.left, well.top),
        db.Box(hole.right, well.bottom, well.right, well.top),
        db.Box(hole.left, well.bottom, hole.right, hole.bottom),
        db.Box(hole.left, hole.top, hole.right, well.top),
    ):
        cell.shapes(layers["nwell"]).insert(box)
    if isolation.straddle:
        deep = inner.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
    if isolation.deep:
        cell.shapes(layers["dnwell"]).insert(deep)

    ntap_inner = hole.enlarged(NTAP_INSET, NTAP_INSET)
    ntap = ring_cell(layout, layers, "ntap_ring", ntap_inner, implant=isolation.ntap_implant)
    cell.insert(db.CellInstArray(ntap.cell_index(), db.Trans()))
    label(ntap_inner, "VNW")

    substrate_inner = well.enlarged(SUBSTRATE_CLEARANCE, SUBSTRATE_CLEARANCE)
    substrate = ring_cell(layout, layers, "substrate_ring", substrate_inner)
    cell.insert(db.CellInstArray(substrate.cell_index(), db.Trans()))
    label(substrate_inner, "SUB")


def draw_case(
    path,
    fingers: list[FingerSpec],
    *,
    top: str = "mirror",
    ring: bool = True,
    open_side: str | None = None,
    open_layers=RING_LAYERS,
    bare: dict | None = None,
    outside: bool = False,
    labels: bool = True,
    ports=None,  # nets to label, all when None
    isolation: Isolation | None = None,
    stray_label: bool = False,
    extra_labels=(),  # (name, track net, or None for a lone met2 pad)
    drop=(),
    spare_top: bool = False,
    second_ring: bool = False,
    second_open_side: str | None = None,
    dbu: float = DBU,
) -> Path:
    layout = db.Layout()
    layout.dbu = DBU
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    cell = layout.create_cell(top)

    # fingers and their stubs
    nets = []
    for finger in fingers:
        for net in (finger.gate, finger.left, finger.right):
            if net not in nets:
                nets.append(net)
    lower = [finger for finger in fingers if finger.row == 0]
    track_base = max(finger.lift + finger.width // 2 for finger in lower) + 1000
    track_y = {net: track_base + index * TRACK_PITCH for index, net in enumerate(nets)}
    reach = {net: [] for net in nets}

    for column, finger in zip(columns(fingers), fingers):
        x = finger_x(column, finger)
        device = finger_cell(layout, layers, finger.width)
        if finger.row:
            y = UPPER_ROW + finger.lift
            gate_y = y - finger.width // 2 - 335
            if gate_y - 400 < track_y[nets[-1]] + 115:
                raise ValueError("second row overlaps the tracks")
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.M0, x, y)))
        else:
            y = finger.lift
            gate_y = y + finger.width // 2 + 335
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
        stubs = (
            (x + SD_CONTACTS[0], y, finger.left),
            (x + GATE_CONTACT, gate_y, finger.gate),
            (x + SD_CONTACTS[1], y, finger.right),
        )
        for stub_x, stub_y, net in stubs:
            centre = track_y[net]
            reach[net].append(stub_x)
            if finger.row == 0:
                cell.shapes(layers["met1"]).insert(db.Box(stub_x - 85, stub_y - 85, stub_x + 85, centre + 115))
                cell.shapes(layers["via"]).insert(square(stub_x, centre, 150))
                continue

            # The second row comes down to the tracks on met3, clear of the met1 stubs of the first row below it.
            cell.shapes(layers["via"]).insert(square(stub_x, stub_y, 150))
            cell.shapes(layers["met2"]).insert(square(stub_x, stub_y, 250))
            cell.shapes(layers["via2"]).insert(square(stub_x, stub_y, 150))
            cell.shapes(layers["met3"]).insert(db.Box(stub_x - 85, centre - 115, stub_x + 85, stub_y + 85))
            cell.shapes(layers["via2"]).insert(square(stub_x, centre, 150))

    # tracks
    for net in nets:
        left, right = min(reach[net]) - 200, max(reach[net]) + 200
        centre = track_y[net]
        cell.shapes(layers["met2"]).insert(db.Box(left, centre - 115, right, centre + 115))
        if labels and (ports is None or net in ports):
            cell.shapes(layers["met2_label"]).insert(db.Text(net, left + 100, centre))

    def label(ring_inner: db.Box, name: str):
        if labels and (ports is None or name in ports):
            ring_label(cell, layers, ring_inner, name)

    # guard ring
    inner = cell.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    if ring:
        guard = ring_cell(layout, layers, "ptap_ring", inner, open_side, open_layers, bare)
        cell.insert(db.CellInstArray(guard.cell_index(), db.Trans()))
        if "VSS" in track_y:
            tie_x = outer.left + RING_WIDTH // 2
            centre = track_y["VSS"]
            cell.shapes(layers["met2"]).insert(db.Box(tie_x - 115, centre - 115, min(reach["VSS"]), centre + 115))
            cell.shapes(layers["via"]).insert(square(tie_x, centre, 150))
        if isolation:
            label(inner, "VPW")
    if isolation:
        draw_isolation(layout, cell, layers, inner, isolation, label)

    # extras
    if outside:
        device = finger_cell(layout, layers, WIDTH)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(outer.right + 1000, 0)))
    for name, net in extra_labels:
        if net is None:
            pad = square(outer.right + 1000, outer.top, 400)
            cell.shapes(layers["met2"]).insert(pad)
            cell.shapes(layers["met2_label"]).insert(db.Text(name, pad.center().x, pad.center().y))
        else:
            cell.shapes(layers["met2_label"]).insert(db.Text(name, max(reach[net]), track_y[net]))
    if stray_label:
        cell.shapes(layers["met2_label"]).insert(db.Text("STRAY", outer.left - 2000, 0))
    if second_ring:
        around = cell.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
        guard = ring_cell(layout, layers, "ptap_ring_outer", around, second_open_side)
        cell.insert(db.CellInstArray(guard.cell_index(), db.Trans()))
    if spare_top:
        spare = layout.create_cell("spare")
        spare.shapes(layers["met1"]).insert(db.Box(0, 0, 500, 500))
    for name in drop:
        layout.clear_layer(layers[name])
    if dbu != DBU:
        layout.transform(db.ICplxTrans(DBU / dbu))
        layout.dbu = dbu

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_unit(cell: db.Cell, layers: dict, unit: UnitSpec, x: int, y: int, line_x: int | None):
    half = unit.size // 2
    if unit.plate:
        cell.shapes(layers["met3"]).insert(
            db.Box(x - half - PLATE_MARGIN, y - half - PLATE_MARGIN, x + half + PLATE_REACH, y + half + PLATE_MARGIN)
        )
    cell.shapes(layers["capm"]).insert(db.Box(x - half, y - half, x + half, y + half))
    sheet = half - SHEET_INSET
    cell.shapes(layers["met4"]).insert(db.Box(x - sheet, y - sheet, x + sheet, y + sheet))
    cell.shapes(layers["via3"]).insert(square(x, y, TOP_CONTACT))

    # A dummy ties its met4 sheet to a via3 on its own plate, beside the capm.
    if unit.group == "D":
        contact = x + half + BOTTOM_CONTACT_X
        cell.shapes(layers["met4"]).insert(db.Box(x, y - BOTTOM_CONTACT // 2, contact, y + BOTTOM_CONTACT // 2))
        cell.shapes(layers["met4"]).insert(square(contact, y, BOTTOM_CONTACT + 200))
        cell.shapes(layers["via3"]).insert(square(contact, y, BOTTOM_CONTACT))
    else:
        cell.shapes(layers["via4"]).insert(square(line_x, y, LINE))


def draw_array(path, units: dict, *, top: str = "mimarray", names=SPLIT, ports=None, drop=()) -> Path:
    layout = db.Layout()
    layout.dbu = DBU
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    cell = layout.create_cell(top)
    last_column = max(column for column, _ in units)
    last_row = max(number for _, number in units)
    order = list(names)
    if not set(order) >= {unit.group for unit in units.values()} - {"D"} or len(order) > len(LINE_OFFSETS):
        raise ValueError("unit groups and top-plate names disagree")

    def x_of(column: int) -> int:
        return column * CAP_PITCH_X

    def y_of(number: int) -> int:
        return number * CAP_PITCH_Y

    def label(layer: str, name: str, x: int, y: int):
        if ports is None or name in ports:
            cell.shapes(layers[layer]).insert(db.Text(name, x, y))

    # met3 ring and bars
    # The ring is as wide as the plates, so that a ring unit moved off the grid stays on VSS. Inner plates meet
    # bars along their lower and left edges, which leave the capm centres clear.
    west = -CAP_SIZE // 2 - PLATE_MARGIN
    east = CAP_SIZE // 2 + PLATE_REACH
    for number in (0, last_row):
        cell.shapes(layers["met3"]).insert(
            db.Box(x_of(0) + west, y_of(number) + west, x_of(last_column) + east, y_of(number) - west)
        )
    for column in (0, last_column):
        cell.shapes(layers["met3"]).insert(
            db.Box(x_of(column) + west, y_of(0) + west, x_of(column) + east, y_of(last_row) - west)
        )
    for number in range(1, last_row):
        low = y_of(number) + west
        cell.shapes(layers["met3"]).insert(db.Box(x_of(1) + west, low, x_of(last_column - 1) + east, low + BAR))
    left = x_of(1) + west
    cell.shapes(layers["met3"]).insert(db.Box(left, y_of(1) + west, left + BAR, y_of(last_row - 1) + west + BAR))
    label("met3_label", "VSS", x_of(0), y_of(0) + west + BAR // 2)
    label("met3_label", "BOT", x_of(1), y_of(1) + west + BAR // 2)

    # units
    for (column, number), unit in units.items():
        x, y = unit_centre((column, number), unit)
        line_x = None if unit.group == "D" else x_of(column) + LINE_OFFSETS[order.index(unit.group)]
        draw_unit(cell, layers, unit, x, y, line_x)

    # top-plate lines and buses
    # The first net leaves by a met5 bus above the array, the second by one below it, and the third by a met4 bus
    # between the array and the first net's bus.
    first_via, last_via = y_of(1), y_of(last_row - 1)
    buses = (
        ("met5", y_of(last_row) + CAP_PITCH_Y, first_via - LINE_END),
        ("met5", y_of(0) - CAP_PITCH_Y, last_via + LINE_END),
        ("met4", y_of(last_row) + CAP_PITCH_Y // 2, first_via - LINE_END),
    )
    for index, name in enumerate(order):
        metal, bus, end = buses[index]
        offset = LINE_OFFSETS[index]
        for column in range(1, last_column):
            middle = x_of(column) + offset
            cell.shapes(layers["met5"]).insert(
                db.Box(middle - LINE // 2, min(bus, end) - LINE // 2, middle + LINE // 2, max(bus, end) + LINE // 2)
            )
            if metal == "met4":
                cell.shapes(layers["via4"]).insert(square(middle, bus, LINE))
        left, right = x_of(1) + offset - LINE // 2, x_of(last_column - 1) + offset + LINE // 2
        cell.shapes(layers[metal]).insert(db.Box(left, bus - LINE // 2, right, bus + LINE // 2))
        label(f"{metal}_label", names[name], left + LINE // 2, bus)

    for name in drop:
        layout.clear_layer(layers[name])

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def draw_isolated(path, isolation: Isolation = Isolation(), **options) -> Path:
    return draw_case(path, row("A", NFET), top="ring_dnw", isolation=isolation, **options)


def draw_empty(path) -> Path:
    layout = db.Layout()
    layout.dbu = DBU
    path = Path(path)
    layout.write(str(path))
    return path


def draw_garbled(path) -> Path:
    path = Path(path)
    path.write_text("this is not a GDS stream\n")
    return path


def draw_truncated(path) -> Path:
    path = Path(path)
    draw_case(path, row("ABBA"))
    stream = path.read_bytes()
    path.write_bytes(stream[: len(stream) // 2])
    return path


# CASES
CASES = {
    "mirror_abba": lambda path: draw_case(path, row("ABBA")),
    "mirror_abba_dummies": lambda path: draw_case(path, with_dummies(row("ABBA"))),
    "mirror_diode": lambda path: draw_case(path, row("ABBA", DIODE)),
    "mirror_aabb": lambda path: draw_case(path, row("AABB")),
    "mirror_abba_limit": lambda path: draw_case(path, shift_finger(row("ABBA"), 2, 10)),
    "mirror_abba8_inside": lambda path: draw_case(path, shift_finger(row("ABBAABBA"), 5, 15)),
    "mirror_abba8_past": lambda path: draw_case(path, shift_finger(row("ABBAABBA"), 5, 25)),
    "cascode_abba": lambda path: draw_case(path, row("ABBA", CASCODE), top="cascode"),
    "ratio_bab": lambda path: draw_case(path, row("BAB"), top="ratio"),
    "ratio_bab_shifted": lambda path: draw_case(path, shift_finger(row("BAB"), 2, 20), top="ratio"),
    "ring_open": lambda path: draw_case(path, row("ABBA"), open_side="top"),
    "ring_open_li1": lambda path: draw_case(path, row("ABBA"), open_side="top", open_layers=("li1",)),
    "ring_open_met1": lambda path: draw_case(path, row("ABBA"), open_side="right", open_layers=("met1",)),
    "ring_bare_licon": lambda path: draw_case(path, row("ABBA"), bare={"licon": "left"}),
    "ring_missing": lambda path: draw_case(path, row("ABBA"), ring=False),
    "device_outside": lambda path: draw_case(path, row("ABBA"), outside=True),
    "nested_rings": lambda path: draw_case(path, row("ABBA"), second_ring=True),
    "nested_rings_between": lambda path: draw_case(path, row("ABBA"), outside=True, second_ring=True),
    "nested_rings_open": lambda path: draw_case(path, row("ABBA"), second_ring=True, second_open_side="bottom"),
    "no_poly": lambda path: draw_case(path, row("ABBA"), drop=("poly",)),
    "no_diff": lambda path: draw_case(path, row("ABBA"), drop=("diff",)),
    "no_labels": lambda path: draw_case(path, row("ABBA"), labels=False),
    "stray_label": lambda path: draw_case(path, row("ABBA"), stray_label=True),
    "ports_shorted": lambda path: draw_case(path, row("ABBA"), extra_labels=(("X9", "VSS"),)),
    "port_split": lambda path: draw_case(path, row("ABBA"), extra_labels=(("VSS", None),)),
    "two_tops": lambda path: draw_case(path, row("ABBA"), spare_top=True),
    "mirror3": lambda path: draw_case(path, three_outputs(), top="mirror3", ports=THREE_OUTPUT_PORTS),
    "pair": lambda path: draw_case(path, pair_rows(), top="pair", ports=PAIR_PORTS),
    "pair_on_rail": lambda path: draw_case(path, pair_rows("AABB", "AABB", PAIR_ON_RAIL), top="pair_on_rail"),
    "pair_split": lambda path: draw_case(path, pair_rows("AABB", "AABB"), top="pair_split"),
    "pair_with_tail": lambda path: draw_case(path, pair_rows("ABBATT", "BAAB", PAIR_WITH_TAIL), top="pair_with_tail"),
    "ring_dnw": lambda path: draw_isolated(path),
    "ring_dnw_no_dnwell": lambda path: draw_isolated(path, Isolation(deep=False)),
    "ring_dnw_straddle": lambda path: draw_isolated(path, Isolation(straddle=True)),
    "ring_dnw_no_pwell_ring": lambda path: draw_isolated(path, ring=False),
    "ring_dnw_no_implant": lambda path: draw_isolated(path, Isolation(ntap_implant=None)),
    "mimarray": lambda path: draw_array(path, unit_grid()),
    "mimarray_plain": lambda path: draw_array(path, unit_grid(PLAIN_ROWS), top="mimarray_plain", names=PLAIN),
    "mimarray_hole": lambda path: draw_array(path, remove_units(unit_grid(), lambda position, _: position == (3, 0))),
    "mimarray_inner_dummy": lambda path: draw_array(path, change_unit(unit_grid(), (2, 1), group="D")),
    "mimarray_no_plate": lambda path: draw_array(path, change_unit(unit_grid(), (2, 1), plate=False)),
    "mimarray_no_met4": lambda path: draw_array(path, unit_grid(), drop=("met4",)),
    "mimarray_no_capm": lambda path: draw_array(path, unit_grid(), drop=("capm",)),
    "mimarray_no_via4": lambda path: draw_array(path, unit_grid(), drop=("via4",)),
    "mimarray_no_labels": lambda path: draw_array(path, unit_grid(), ports=()),
    "no_top": draw_empty,
    "garbled": draw_garbled,
    "truncated": draw_truncated,
}


def make_cases(directory) -> dict[str, Path]:
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    return {name: draw(directory / f"{name}.gds") for name, draw in CASES.items()}


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent / "geometry"
    for path in make_cases(target).values():
        print(path)
