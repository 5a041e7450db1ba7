import re
from dataclasses import dataclass, field
from pathlib import Path

from dinramp import kit

UM = 200  # internal units per micron at magscale 1 2

# DRAWING RULES (internal units)
BAND = 100                # guard-ring tap, li1 and met1 width
CUT = 34                  # licon and mcon strip width
CUT_INSET = 60            # keeps ring contacts clear of the corners
TRACK = 64                # met2 track height
TRACK_PITCH = 128
VIA1 = 52
VIA2 = 56
SPINE = 80                # met3 riser width
SPINE_PITCH = 180
RISER_MIN = 160           # met3 minimum area
SPINE_GAP = 160
UNIT_GAP = 140
TRACK_TO_DEVICE = 140
DEVICE_TO_TRACK = 140
STRAP_GAP = 2 * 60 + 100  # tap strap between rows, 0.3 um clear each side
CLEAR = 140               # content to ring
STRAP = 80                # met2 strap from a ring to the box edge
NWELL_OVER_TAP = 40

# ABUTMENT
# Boxes sit on the sky130 unithd site so that columns can later share rows with standard cells.
GRID_X = 92               # 0.46 um
GRID_Y = 544              # 2.72 um

# Every layer keeps half of the kit's spacing to a neighbour inside the box: n-well 1.27 um
# (nwell.2a), so a pfet cell's n-well stays 0.635 um in. A deep n-well keeps 4.5 um from a
# neighbour's n-well (nwell.7), so it stays 3.865 um in.
NWELL_HALO = 127
HALO = NWELL_OVER_TAP + NWELL_HALO
DNW_HALO = 773

# DEEP N-WELL (internal units)
DNW_TAP_TO_NWELL = 160
DNW_NWELL_INSIDE = 300    # n-well reaches past the deep n-well edge, inward (1.03 um rule on the ring)
DNW_NWELL_OVER = 100      # n-well reaches past the deep n-well edge, outward (0.4 um rule)
SUB_TAP_TO_NWELL = 60     # substrate ring to the n-well ring (0.13 um rule)


class LayoutError(RuntimeError):
    pass


# DEVICE FOOTPRINTS

@dataclass(frozen=True)
class DeviceSpec:
    model: str
    width: float
    length: float
    fingers: int

    @property
    def key(self):
        text = f"{self.model}_w{self.width:g}_l{self.length:g}_nf{self.fingers}"
        return re.sub(r"[^A-Za-z0-9_]", "p", text.replace("sky130_fd_pr__", ""))

    @property
    def parameters(self):
        return (f"w {self.width:g} l {self.length:g} nf {self.fingers} m 1 guard 0 topc 1 botc 0 "
                "full_metal 1 viasrc 100 viadrn 100 viagate 100")

    def drawn(self):
        """Generator device and how many of it make this unit: units whose gate contacts the
        generator would interleave are drawn as one-finger devices side by side."""
        if self.fingers > 1 and self.length < kit.INTERLEAVED_BELOW_L_UM - 1e-9:
            return DeviceSpec(self.model, self.width, self.length, 1), self.fingers
        return self, 1

    def complement(self):
        other = {"sky130_fd_pr__nfet_01v8": "sky130_fd_pr__pfet_01v8",
                 "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__nfet_01v8"}[self.model]
        return DeviceSpec(other, self.width, self.length, self.fingers)


@dataclass(frozen=True)
class MimSpec:
    """One cap_mim_m3_1 unit from Magic's generator."""
    width: float
    length: float
    model: str = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def key(self):
        return re.sub(r"[^A-Za-z0-9_]", "p", f"cap_mim_m3_1_w{self.width:g}_l{self.length:g}")

    @property
    def parameters(self):
        return f"w {self.width:g} l {self.length:g} nx 1 ny 1"

    def drawn(self):
        return self, 1

    def complement(self):
        return self

    @staticmethod
    def read(mag_path):
        return mim_footprint(mag_path)


@dataclass
class MimFootprint:
    box: tuple            # every drawn layer
    bottom: tuple         # met3 plate
    capacitor: tuple      # capm
    sheet: tuple          # met4 over the top-plate contact
    strip: tuple          # met4 over the bottom-plate contact


def mim_footprint(mag_path):
    layers = read_mag(mag_path)
    for name in ("metal3", "mimcap", "metal4"):
        if name not in layers:
            raise LayoutError(f"{mag_path}: generated capacitor has no {name}")
    capacitor = bound(layers["mimcap"])
    pieces = _components(layers["metal4"])
    centre = ((capacitor[0] + capacitor[2]) // 2, (capacitor[1] + capacitor[3]) // 2)
    sheets = [piece for piece in pieces if _touch(piece, centre + centre)]
    strips = [piece for piece in pieces if piece not in sheets]
    if len(sheets) != 1 or len(strips) != 1:
        raise LayoutError(f"{mag_path}: expected one met4 top sheet and one bottom strip, found {len(pieces)} pieces")
    drawn = [rect for name, rects in layers.items() if name not in ("properties", "labels") for rect in rects]
    return MimFootprint(bound(drawn), bound(layers["metal3"]), capacitor, sheets[0], strips[0])


@dataclass
class Footprint:
    box: tuple            # devices and wiring, wells left out
    diffusion: tuple
    columns: list         # met1 over each source or drain, left to right
    pads: list            # met1 over each gate contact


def read_mag(path):
    """Rectangles by layer, in internal units at magscale 1 2 whatever the file's own scale."""
    numerator, denominator = 1, 1
    layers, current = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale "):
            numerator, denominator = (int(value) for value in line.split()[1:3])
            continue
        header = re.match(r"<< (\S+) >>", line)
        if header:
            current = header.group(1)
            continue
        if line.startswith("rect ") and current:
            values = [int(value) for value in line.split()[1:5]]
            scaled = [value * 2 * numerator for value in values]
            if any(value % denominator for value in scaled):
                raise LayoutError(f"{path}: {line} is off the 5 nm grid")
            layers.setdefault(current, []).append(tuple(value // denominator for value in scaled))
    return layers


def bound(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _components(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(_touch(rect, other) for other in group)]
        merged = [rect]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    return [bound(group) for group in groups]


def footprint(mag_path):
    layers = read_mag(mag_path)
    diffusion_layers = [name for name in ("ndiff", "pdiff", "nmos", "pmos") if name in layers]
    if not diffusion_layers or "metal1" not in layers:
        raise LayoutError(f"{mag_path}: generated device has no diffusion or met1")
    diffusion = bound([rect for name in diffusion_layers for rect in layers[name]])
    drawn = [rect for name, rects in layers.items()
             if name not in ("checkpaint", "nwell", "properties", "labels") for rect in rects]
    columns, pads = [], []
    for rect in sorted(_components(layers["metal1"])):
        centre = (rect[1] + rect[3]) / 2
        (columns if centre <= diffusion[3] else pads).append(rect)
    if len(pads) < 1 or len(columns) < 2:
        raise LayoutError(f"{mag_path}: expected gate pads above source and drain columns")
    return Footprint(bound(drawn), diffusion, columns, pads)


def device_spec(cell, fingers=None, length=None):
    model = kit.device(cell.device, cell.name)["model"]
    return DeviceSpec(model, cell.width, cell.length if length is None else length, fingers or cell.fingers)


def slot(footprints, spec):
    """Width and height kept for one unit, the same for an nfet and a pfet of one size."""
    boxes = [footprints[spec].box, footprints[spec.complement()].box]
    return (max(box[2] - box[0] for box in boxes), max(box[3] - box[1] for box in boxes))


# CELL PLAN

@dataclass
class Unit:
    spec: DeviceSpec
    drain: str
    source: str
    gate: str


@dataclass
class Plan:
    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    risers: dict = field(default_factory=dict)   # port net -> (x1, x2, top) of its met3 riser
    box: tuple = None
    children: list = field(default_factory=list)

    def paint(self, layer, x1, y1, x2, y2):
        self.wires.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def port(self, name, layer, rect, use="signal"):
        self.ports.append({"name": name, "layer": layer, "use": use, "rect": tuple(rect)})


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def via1(plan, x, y):
    plan.paint("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def via2(plan, x, y):
    plan.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def unique(items):
    return list(dict.fromkeys(items))


# GUARD RINGS

def ring_segments(outer):
    x1, y1, x2, y2 = outer
    middle = BAND // 2
    half = CUT // 2
    bands = {
        "south": ((x1, y1, x2, y1 + BAND), (x1 + BAND + CUT_INSET, y1 + middle - half, x2 - BAND - CUT_INSET, y1 + middle + half)),
        "north": ((x1, y2 - BAND, x2, y2), (x1 + BAND + CUT_INSET, y2 - middle - half, x2 - BAND - CUT_INSET, y2 - middle + half)),
        "west": ((x1, y1, x1 + BAND, y2), (x1 + middle - half, y1 + BAND + CUT_INSET, x1 + middle + half, y2 - BAND - CUT_INSET)),
        "east": ((x2 - BAND, y1, x2, y2), (x2 - middle - half, y1 + BAND + CUT_INSET, x2 - middle + half, y2 - BAND - CUT_INSET)),
    }
    return [{"side": side, "band": band, "cut": cut}
            for side, (band, cut) in bands.items()]


def guard_ring(outer, tap, gaps=()):
    """Closed ring of tap, li1 and met1; a strap across each gap between rows keeps every
    diffusion within the kit's 15 um of a tap (LU.2, LU.3)."""
    kinds = {"ptap": ("psubdiff", "psubdiffcont"), "ntap": ("nsubdiff", "nsubdiffcont")}
    fill, contact = kinds[tap]
    segments = ring_segments(outer)
    x1, _, x2, _ = outer
    half = CUT // 2
    for low, high in gaps:
        middle = (low + high) // 2
        band = (x1, middle - BAND // 2, x2, middle + BAND // 2)
        cut = (x1 + BAND + CUT_INSET, middle - half, x2 - BAND - CUT_INSET, middle + half)
        segments.append({"side": "strap", "band": band, "cut": cut})
    return {"tap": fill, "contact": contact, "outer": outer, "segments": segments}


def ring_port(plan, outer, name, x, use):
    """A met2 strap from the ring's north band to the box edge, where the port is labelled."""
    top = outer[3]
    plan.paint("metal2", x - STRAP // 2, top - BAND // 2 - VIA1 // 2 - 10, x + STRAP // 2, top)
    via1(plan, x, top - BAND // 2)
    plan.risers[name] = ("metal2", x - STRAP // 2, x + STRAP // 2, top)
    plan.ports.append({"name": name, "layer": "metal2", "use": use, "rect": None})


def enclose(plan, outer, tap, rail, gaps=()):
    """Guard ring of one tap type around the content, the rail on it, and the box."""
    plan.rings.append(guard_ring(outer, tap, gaps))
    ring_port(plan, outer, rail, outer[2] - 4 * BAND, "ground" if tap == "ptap" else "power")
    if tap == "ntap":
        plan.wells.append(("nwell", grow(outer, NWELL_OVER_TAP)))
    return finish(plan, outer, HALO)


def isolate(plan, outer, gaps=()):
    """Isolated p-well: ptap ring (VPW) inside an n-well ring (VNW) over the deep n-well
    edge, and a substrate ring (SUB) outside, so that LVS tells VPW from the substrate."""
    plan.rings.append(guard_ring(outer, "ptap", gaps))
    hole = grow(outer, DNW_TAP_TO_NWELL)
    deep = grow(hole, DNW_NWELL_INSIDE)
    well_outer = grow(deep, DNW_NWELL_OVER)
    tap_outer = grow(hole, (DNW_NWELL_INSIDE + DNW_NWELL_OVER + BAND) // 2)
    plan.wells.append(("dnwell", deep))
    x1, y1, x2, y2 = well_outer
    hx1, hy1, hx2, hy2 = hole
    for rect in ((x1, y1, x2, hy1), (x1, hy2, x2, y2), (x1, hy1, hx1, hy2), (hx2, hy1, x2, hy2)):
        plan.wells.append(("nwell", rect))
    plan.rings.append(guard_ring(tap_outer, "ntap"))
    substrate = grow(well_outer, SUB_TAP_TO_NWELL + BAND)
    plan.rings.append(guard_ring(substrate, "ptap"))

    east = outer[2]
    ring_port(plan, outer, "VPW", east - 4 * BAND, "ground")
    ring_port(plan, tap_outer, "VNW", east - 6 * BAND, "power")
    ring_port(plan, substrate, "SUB", east - 8 * BAND, "ground")
    return finish(plan, bound([grow(deep, DNW_HALO - HALO), substrate]), HALO)


# DEVICE ROWS
# Sources and drains drop on met1 to met2 tracks below their row, gates rise to met2
# tracks above it. Each signal net meets its met3 riser in a spine west of the units,
# and rail tracks run east to the ring. Dummies are routed as units on the rail.

def _place_row(plan, units, slots, footprints, left, bottom, sd_y, row_vias):
    pad_top = bottom
    stubs = []
    x = left
    for unit in units:
        drawn = footprints[unit.spec]
        width, _ = slots[unit.spec]
        origin_x = x + (width - (drawn.box[2] - drawn.box[0])) // 2 - drawn.box[0]
        origin_y = bottom - drawn.box[1]
        plan.instances.append({"key": unit.spec.key, "x": origin_x, "y": origin_y})
        columns = [(c[0] + origin_x, c[1] + origin_y, c[2] + origin_x, c[3] + origin_y) for c in drawn.columns]
        pads = [(p[0] + origin_x, p[1] + origin_y, p[2] + origin_x, p[3] + origin_y) for p in drawn.pads]
        pad_top = max(pad_top, max(p[3] for p in pads))
        for index, column in enumerate(columns):
            net = unit.drain if index % 2 == 0 else unit.source
            middle = (column[0] + column[2]) // 2
            y = sd_y[net]
            plan.paint("metal1", middle - VIA1 // 2, y - VIA1 // 2 - 10, middle + VIA1 // 2, column[1] + 10)
            via1(plan, middle, y)
            row_vias[net].append(middle)
        plan.paint("metal1", pads[0][0], min(p[1] for p in pads), pads[-1][2], max(p[3] for p in pads))
        stubs.append(((pads[0][0] + pads[-1][2]) // 2, min(p[1] for p in pads)))
        x += width + UNIT_GAP
    return stubs, pad_top, x - UNIT_GAP


def route_rows(plan, rows, footprints, rail, left):
    """Place rows of units from y = 0 upward; returns the content box, the tracks and the
    gaps between rows, where tap straps go.

    Every row gets the same number of tracks, so rows sit at one pitch and a
    point-symmetric arrangement keeps its centroid."""
    rows = [[Unit(unit.spec.drawn()[0], unit.drain, unit.source, unit.gate)
             for unit in units for _ in range(unit.spec.drawn()[1])] for units in rows]
    slots = {spec: slot(footprints, spec) for spec in unique(u.spec for row in rows for u in row)}
    sd_count = max(len(unique(net for unit in units for net in (unit.source, unit.drain))) for units in rows)
    gate_count = max(len(unique(unit.gate for unit in units)) for units in rows)
    tracks = {}           # net -> [(y, via x list)]
    rail_tracks = []      # (y, leftmost via x)
    gaps = []
    cursor = 0
    right = left
    for number, units in enumerate(rows):
        if number:
            gaps.append((cursor, cursor + STRAP_GAP))
            cursor += STRAP_GAP
        sd_nets = unique(net for unit in units for net in (unit.source, unit.drain))
        gate_nets = unique(unit.gate for unit in units)
        sd_y = {net: cursor + index * TRACK_PITCH + TRACK // 2 for index, net in enumerate(sd_nets)}
        cursor += sd_count * TRACK_PITCH - (TRACK_PITCH - TRACK) + TRACK_TO_DEVICE

        row_vias = {net: [] for net in sd_nets}
        height = max(slots[unit.spec][1] for unit in units)
        stubs, pad_top, row_right = _place_row(plan, units, slots, footprints, left, cursor, sd_y, row_vias)
        right = max(right, row_right)
        if pad_top > cursor + height:
            raise LayoutError(f"gate pads of {units[0].spec.key} reach above the unit's slot")

        cursor += height + DEVICE_TO_TRACK
        gate_y = {net: cursor + index * TRACK_PITCH + TRACK // 2 for index, net in enumerate(gate_nets)}
        for unit, (middle, bottom) in zip(units, stubs):
            y = gate_y[unit.gate]
            plan.paint("metal1", middle - VIA1 // 2, bottom, middle + VIA1 // 2, y + VIA1 // 2 + 10)
            via1(plan, middle, y)
        for net in gate_nets:
            row_vias[net] = row_vias.get(net, []) + [m for unit, (m, _) in zip(units, stubs) if unit.gate == net]
        cursor += gate_count * TRACK_PITCH - (TRACK_PITCH - TRACK)

        for net, y in list(sd_y.items()) + list(gate_y.items()):
            if net == rail:
                rail_tracks.append((y, min(row_vias[net])))
            else:
                tracks.setdefault(net, []).append((y, row_vias[net]))
    return (left, 0, right, cursor), tracks, rail_tracks, gaps


def spine_width(nets):
    return len(nets) * SPINE_PITCH - (SPINE_PITCH - SPINE) + SPINE_GAP if nets else 0


def draw_spines(plan, nets, tracks, rail_tracks, outer, ports):
    """met3 risers west of the units, one per net, and rail tracks to the east ring."""
    east_middle = outer[2] - BAND // 2
    for index, net in enumerate(nets):
        column = index * SPINE_PITCH
        riser_middle = column + SPINE // 2
        entries = tracks[net]
        for y, xs in entries:
            plan.paint("metal2", column, y - TRACK // 2, max(xs) + VIA1, y + TRACK // 2)
            via2(plan, riser_middle, y)
        low = min(y for y, _ in entries)
        high = max(y for y, _ in entries)
        top = high + VIA2 // 2 + 20
        bottom = min(low - VIA2 // 2 - 20, top - RISER_MIN)
        plan.paint("metal3", column, bottom, column + SPINE, top)
        if net in ports:
            plan.risers[net] = ("metal3", column, column + SPINE, top)
            plan.ports.append({"name": net, "layer": "metal3", "use": "signal", "rect": None})
    for y, first in rail_tracks:
        plan.paint("metal2", first - VIA1, y - TRACK // 2, east_middle + VIA1, y + TRACK // 2)
        via1(plan, east_middle, y)


# ABUTMENT BOX

def _snap_up(value, grid):
    return -(-value // grid) * grid


def finish(plan, drawn, halo):
    """Grow the drawing by the halo onto the site grid, take ports to the top edge and
    move the origin to the box's lower-left corner."""
    x1, y1, x2, y2 = grow(drawn, halo)
    width = _snap_up(x2 - x1, GRID_X)
    height = _snap_up(y2 - y1, GRID_Y)
    x1 -= (width - (x2 - x1)) // 2
    y1 -= (height - (y2 - y1)) // 2
    top = y1 + height

    for port in plan.ports:
        if port["rect"] is not None:
            continue
        layer, left, right, start = plan.risers[port["name"]]
        plan.paint(layer, left, start - 1, right, top)
        port["rect"] = (left, top - (right - left), right, top)
    shift(plan, -x1, -y1)
    plan.box = (0, 0, width, height)
    return plan


def shift(plan, dx, dy):
    move = lambda rect: (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)  # noqa: E731
    plan.wires = [(layer, move(rect)) for layer, rect in plan.wires]
    plan.wells = [(layer, move(rect)) for layer, rect in plan.wells]
    for place in plan.instances + plan.children:
        place["x"] += dx
        place["y"] += dy
    for ring in plan.rings:
        ring["outer"] = move(ring["outer"])
        ring["segments"] = [dict(segment, band=move(segment["band"]), cut=move(segment["cut"]))
                            for segment in ring["segments"]]
    for port in plan.ports:
        port["rect"] = move(port["rect"])
