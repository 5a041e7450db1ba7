import argparse
import gzip
import math
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations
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
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABELS = {
    "li1": ((67, 5),),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5),),
    "met3": ((70, 5),),
    "met4": ((71, 5),),
    "met5": ((72, 5),),
}
CONDUCTORS = ("sd", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4", "met5")
CUTS = (  # cut, conductors below, conductor above
    ("licon", ("sd", "tap", "poly"), "li1"),
    ("mcon", ("li1",), "met1"),
    ("via", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3", ("met3",), "met4"),
    ("mimcc", ("capm",), "met4"),
    ("via4", ("met4",), "met5"),
)
NEEDED = ("diff", "poly", "tap", "licon", "li1", "mcon", "met1")
MIM_NEEDED = ("capm", "met3", "via3", "met4")
SIDES = ("left", "bottom", "right", "top")

# LIMITS
CENTROID_LIMIT_NM = 5.0
CENTROID_SLACK_NM = 1e-6  # float rounding right at the limit
RING_MARGIN_NM = 50  # li1 and met1 may overhang the tap ring by this much
NWELL_OVER_DNWELL_OUTSIDE_NM = 400  # nwell.5a, 7
NWELL_OVER_DNWELL_INSIDE_NM = 1030  # nwell.5a, 7
GRID_TOLERANCE = 0.25  # of the pitch, a MiM unit centre from its grid line


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    id: int
    name: str


@dataclass(frozen=True)
class Port:
    name: str
    metal: str
    x: int  # database units
    y: int


@dataclass
class Finger:
    gate: Net
    sd: tuple[Net, Net]
    area: float  # nm2
    x: float  # gate centroid, nm
    y: float

    @property
    def dummy(self) -> bool:
        return self.gate == self.sd[0] == self.sd[1]

    @property
    def device(self) -> frozenset:
        return frozenset(self.sd)


@dataclass
class Unit:
    top: Net
    bottom: Net
    area: float  # nm2
    x: float  # capm centroid, nm
    y: float
    column: int = 0
    row: int = 0

    @property
    def dummy(self) -> bool:
        return self.top == self.bottom


@dataclass
class Group:
    nets: frozenset
    fingers: int
    area: float  # nm2
    x: float  # area-weighted centroid, nm
    y: float
    label: str = ""


@dataclass
class MatchedSet:
    gate: Net | None  # None for a differential pair
    groups: list[Group]
    offset: float = 0.0  # worst centroid distance between two groups, nm
    dx: float = 0.0
    dy: float = 0.0
    pair: tuple[Group, Group] | None = None
    source: Net | None = None  # shared source of a differential pair

    @property
    def matched(self) -> bool:
        return len(self.groups) > 1

    @property
    def passed(self) -> bool:
        return self.offset <= CENTROID_LIMIT_NM + CENTROID_SLACK_NM

    def problem(self) -> str:
        first, second = self.pair
        if self.source:
            anchor = f"of the pair on source {self.source.name}"
        elif self.gate:
            anchor = f"on gate {self.gate.name}"
        else:
            anchor = "of the MiM array"
        return (
            f"centroid offset {self.offset:.2f} nm (dx {self.dx:.2f}, dy {self.dy:.2f}) "
            f"between {first.label} and {second.label} {anchor}, "
            f"limit {CENTROID_LIMIT_NM:g} nm"
        )


@dataclass
class GuardRing:
    box: tuple[float, float, float, float]  # outer left, bottom, right, top, nm
    problems: list[str] = field(default_factory=list)
    tap: str = ""  # ptap or ntap
    annulus: db.Region = field(default=None, repr=False)
    hull: db.Region = field(default=None, repr=False)
    hole: db.Region = field(default=None, repr=False)

    @property
    def where(self) -> str:
        left, bottom, right, top = self.box
        return f"({microns(left)}, {microns(bottom)})-({microns(right)}, {microns(top)}) um"


@dataclass
class Finding:
    cell: str
    problems: list[str] = field(default_factory=list)
    fingers: list[Finger] = field(default_factory=list)
    sets: list[MatchedSet] = field(default_factory=list)
    pairs: list[MatchedSet] = field(default_factory=list)
    rings: list[GuardRing] = field(default_factory=list)
    wells: int = 0  # isolated p-wells
    units: list[Unit] = field(default_factory=list)
    grid: tuple[int, int] = (0, 0)  # columns, rows of MiM unit positions

    @property
    def passed(self) -> bool:
        return not self.problems

    def line(self) -> str:
        if self.problems:
            return f"FAIL {self.cell}: " + "; ".join(self.problems)
        if self.units:
            return self.array_line()
        dummies = sum(finger.dummy for finger in self.fingers)
        matched = [entry for entry in self.sets if entry.matched]
        worst = max((entry.offset for entry in matched + self.pairs), default=0.0)
        wells = f", {count(self.wells, 'isolated p-well')}" if self.wells else ""
        return (
            f"PASS {self.cell}: {count(len(self.fingers), 'finger')}, {count(dummies, 'dummy', 'dummies')}, "
            f"{count(len(matched), 'matched set')}, {count(len(self.pairs), 'matched pair')}, "
            f"worst centroid offset {worst:.2f} nm, {count(len(self.rings), 'guard ring')}{wells}"
        )

    def array_line(self) -> str:
        dummies = sum(unit.dummy for unit in self.units)
        groups = sum(len(entry.groups) for entry in self.sets)
        worst = max((entry.offset for entry in self.sets), default=0.0)
        columns, rows = self.grid
        return (
            f"PASS {self.cell}: {count(len(self.units), 'MiM unit')} on a {columns} by {rows} grid, "
            f"{count(dummies, 'dummy', 'dummies')}, {count(groups, 'top-plate group')}, "
            f"worst centroid offset {worst:.2f} nm"
        )


def count(number: int, noun: str, plural: str | None = None) -> str:
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def microns(value: float) -> str:
    return f"{round(value / 1000, 3) + 0.0:.3f}"


def where(x: float, y: float) -> str:
    return f"({microns(x)}, {microns(y)}) um"


def span(box: db.Box, scale: float) -> str:
    return f"({microns(box.left * scale)}, {microns(box.bottom * scale)})-({microns(box.right * scale)}, {microns(box.top * scale)}) um"


# READING
def load_top(path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.exists():
        raise CheckError("file not found")
    if not path.is_file():
        raise CheckError("not a file")

    # Look for the GDS HEADER record before reading. KLayout guesses the format from the content and would
    # take some text files for another stream format.
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except (OSError, EOFError) as error:
        raise CheckError(f"cannot read file: {error}") from None
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise CheckError("not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise CheckError(f"cannot read GDS: {reason}") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat_region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_ports(layout: db.Layout, cell: db.Cell) -> list[Port]:
    ports = []
    for metal, pairs in LABELS.items():
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                ports.append(Port(text.string, metal, text.x, text.y))
    return ports


def schematic_ports(directory, name: str) -> list[str]:
    path = Path(directory) / f"{name}.spice"
    if not path.is_file():
        raise CheckError(f"schematic {path} not found")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read schematic {path}: {error}") from None

    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    headers = []
    for card in cards:
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            headers.append(words[2:])
    if not headers:
        raise CheckError(f"schematic {path} has no .subckt {name} line")
    if len(headers) > 1:
        raise CheckError(f"schematic {path} has {len(headers)} .subckt {name} lines")

    ports = headers[0]
    if not ports:
        raise CheckError(f"schematic {path}: .subckt {name} lists no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CheckError(f"schematic {path}: .subckt {name} repeats port {', '.join(repeated)}")
    return ports


def schematic_problems(ports: list[Port], expected: list[str]) -> list[str]:
    labelled = {port.name for port in ports}
    problems = [f"port {name} of the schematic has no label" for name in expected if name not in labelled]
    problems += [f"label {name} is not a port of the schematic" for name in sorted(labelled - set(expected))]
    return problems


# CONNECTIVITY
class Nets:
    def __init__(self, layout: db.Layout, cell: db.Cell, regions: dict, ports: list[Port]):
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.layers = {}
        for name in CONDUCTORS + tuple(cut for cut, _, _ in CUTS):
            self.layers[name] = regions[name].dup()
            self.extractor.register(self.layers[name], name)

        # Wells stay out of the stack so that two taps sharing a well keep separate nets.
        for name in CONDUCTORS:
            self.extractor.connect(self.layers[name])
        for cut, lowers, upper in CUTS:
            self.extractor.connect(self.layers[cut])
            for lower in lowers:
                self.extractor.connect(self.layers[cut], self.layers[lower])
            self.extractor.connect(self.layers[cut], self.layers[upper])

        for metal in LABELS:
            texts = db.Texts()
            for port in ports:
                if port.metal == metal:
                    texts.insert(db.Text(port.name, port.x, port.y))
            self.extractor.register(texts, f"{metal}_label")
            self.extractor.connect(self.layers[metal], texts)

        self.extractor.extract_netlist()

    def probe(self, layer: str, point: db.Point) -> Net | None:
        net = self.extractor.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return Net(net.cluster_id, net.expanded_name())


def port_problems(nets: Nets, ports: list[Port], scale: float) -> list[str]:
    problems = []
    names_on_net = defaultdict(set)
    nets_of_name = defaultdict(set)
    for port in ports:
        net = nets.probe(port.metal, db.Point(port.x, port.y))
        if net is None:
            problems.append(
                f"label {port.name} at {where(port.x * scale, port.y * scale)} touches no {port.metal}"
            )
            continue
        names_on_net[net.id].add(port.name)
        nets_of_name[port.name].add(net.id)

    for name, ids in sorted(nets_of_name.items()):
        if len(ids) > 1:
            problems.append(f"port {name} is split over {len(ids)} nets")
    for names in names_on_net.values():
        if len(names) > 1:
            problems.append(f"ports {', '.join(sorted(names))} are shorted")
    return problems


# TRANSISTORS
def centroid(polygon) -> tuple[float, float, float]:
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    twice_area = moment_x = moment_y = 0
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            twice_area += cross
            moment_x += (start.x + end.x) * cross
            moment_y += (start.y + end.y) * cross
    return abs(twice_area) / 2, moment_x / (3 * twice_area), moment_y / (3 * twice_area)


def inner_point(polygon) -> db.Point:
    piece = db.Polygon(polygon.decompose_trapezoids()[0])
    _, x, y = centroid(piece)
    return db.Point(round(x), round(y))


def find_fingers(nets: Nets, gates: db.Region, scale: float) -> tuple[list[Finger], list[str]]:
    fingers, problems = [], []
    for polygon in gates.each():
        area, x, y = centroid(polygon)
        spot = where(x * scale, y * scale)
        gate = nets.probe("poly", inner_point(polygon))
        if gate is None:
            problems.append(f"gate at {spot} has no poly net")
            continue

        # Probe one database unit beyond the gate edges: left and right for vertical poly, below and above for horizontal.
        box = polygon.bbox()
        middle = box.center()
        across = (
            (db.Point(box.left - 1, middle.y), db.Point(box.right + 1, middle.y)),
            (db.Point(middle.x, box.bottom - 1), db.Point(middle.x, box.top + 1)),
        )
        sides = None
        for first, second in across:
            found = (nets.probe("sd", first), nets.probe("sd", second))
            if None not in found:
                sides = found
                break
        if sides is None:
            problems.append(f"gate at {spot} has no source/drain on two opposite sides")
            continue

        fingers.append(Finger(gate, sides, area * scale * scale, x * scale, y * scale))
    return fingers, problems


# MATCHED SETS
def labelled(net: Net) -> bool:
    return not net.name.startswith("$")


def shown(net: Net, neighbours: dict, besides=frozenset()) -> str:
    beside = sorted(neighbours[net] - {other.name for other in besides})
    return net.name if labelled(net) or not beside else f"{net.name}({','.join(beside)})"


def group_label(nets: frozenset, neighbours: dict) -> str:
    return "{" + ",".join(sorted(shown(net, neighbours, nets) for net in nets)) + "}"


def find_neighbours(fingers: list[Finger]) -> dict:
    # Show an unlabelled net with the labelled nets one channel away, because the drains of a mirror's bottom
    # devices are internal and would otherwise read as bare cluster numbers.
    neighbours = defaultdict(set)
    for finger in fingers:
        if finger.dummy:
            continue
        for net, other in (finger.sd, finger.sd[::-1]):
            if not labelled(net) and labelled(other):
                neighbours[net].add(other.name)
    return neighbours


def make_group(key, parts: list[Finger], label: str) -> Group:
    area = sum(part.area for part in parts)
    x = sum(part.area * part.x for part in parts) / area
    y = sum(part.area * part.y for part in parts) / area
    return Group(key, len(parts), area, x, y, label)


def measure(entry: MatchedSet) -> MatchedSet:
    entry.groups.sort(key=lambda group: group.label)
    for first, second in combinations(entry.groups, 2):
        dx, dy = second.x - first.x, second.y - first.y
        distance = math.hypot(dx, dy)
        if entry.pair is None or distance > entry.offset:
            entry.offset, entry.dx, entry.dy, entry.pair = distance, dx, dy, (first, second)
    return entry


def matched_sets(fingers: list[Finger]) -> list[MatchedSet]:
    by_gate = defaultdict(list)
    for finger in fingers:
        if not finger.dummy:
            by_gate[finger.gate].append(finger)
    neighbours = find_neighbours(fingers)

    found = []
    for gate, members in by_gate.items():
        by_device = defaultdict(list)
        for finger in members:
            by_device[finger.device].append(finger)
        groups = [make_group(device, parts, group_label(device, neighbours)) for device, parts in by_device.items()]
        found.append(measure(MatchedSet(gate, groups)))

    found.sort(key=lambda entry: entry.gate.name)
    return found


# DIFFERENTIAL PAIRS
def tapped_nets(nets: Nets, taps: db.Region) -> set[int]:
    tapped = set()
    for polygon in taps.merged().each():
        net = nets.probe("tap", inner_point(polygon))
        if net is not None:
            tapped.add(net.id)
    return tapped


def matched_pairs(fingers: list[Finger], tapped: set[int]) -> list[MatchedSet]:
    # Leave out every device with a tapped terminal. Devices on a tapped rail share it without being matched,
    # and a device from the shared net to a rail is a tail or the lower device of a cascode.
    by_source = defaultdict(list)
    for finger in fingers:
        if finger.dummy or any(net.id in tapped for net in finger.sd):
            continue
        for source, drain in dict.fromkeys((finger.sd, finger.sd[::-1])):
            by_source[source].append((finger, drain))
    neighbours = find_neighbours(fingers)

    found = []
    for source, members in by_source.items():
        if len({finger.gate for finger, _ in members}) < 2:
            continue
        by_side = defaultdict(list)
        for finger, drain in members:
            by_side[finger.gate, drain].append(finger)
        groups = []
        for (gate, drain), parts in by_side.items():
            label = f"gate {shown(gate, neighbours)} drain {shown(drain, neighbours, {source})}"
            groups.append(make_group(frozenset((source, drain)), parts, label))
        found.append(measure(MatchedSet(None, groups, source=source)))

    found.sort(key=lambda entry: entry.source.name)
    return found


# GUARD RINGS
def hull_of(polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def ring_sides(outer: db.Box, inner: db.Box) -> dict:
    return {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }


def closed_over(layer: db.Region, band: db.Region, hole: db.Region) -> bool:
    for polygon in (layer & band).each():
        if polygon.holes() and (hole - hull_of(polygon)).is_empty():
            return True
    return False


def tap_kind(tap: db.Region, regions: dict) -> str:
    for kind, implant, other in (("ptap", "psdm", "nsdm"), ("ntap", "nsdm", "psdm")):
        if (tap - regions[implant]).is_empty() and (tap & regions[other]).is_empty():
            return kind
    return ""


def check_ring(polygon, regions: dict, gates: db.Region, scale: float) -> tuple[GuardRing, db.Region, db.Region]:
    outer = polygon.bbox()
    ring = GuardRing(tuple(value * scale for value in (outer.left, outer.bottom, outer.right, outer.top)))
    tap = db.Region(polygon)
    hull = hull_of(polygon)
    hole = hull - tap
    band = tap.sized(round(RING_MARGIN_NM / scale))

    # Tap type by implant, so an ntap ring that has lost its n-well is still an ntap ring.
    ring.tap, ring.annulus, ring.hull, ring.hole = tap_kind(tap, regions), tap, hull, hole
    if not ring.tap:
        ring.problems.append(f"guard ring at {ring.where} is not wholly under one of psdm or nsdm")

    for name in ("li1", "met1"):
        if not closed_over(regions[name], band, hole):
            ring.problems.append(f"guard ring not closed in {name} at {ring.where}")

    for side, strip in ring_sides(outer, hole.bbox()).items():
        strip = db.Region(strip)
        for cut, over in (("licon", tap), ("mcon", band)):
            if (regions[cut] & over & strip).is_empty():
                ring.problems.append(f"guard ring at {ring.where} has no {cut} on its {side} side")

    for gate in gates.overlapping(hull).not_inside(hole).each():
        _, x, y = centroid(gate)
        ring.problems.append(f"gate at {where(x * scale, y * scale)} is on guard ring {ring.where}, not in its hole")
    return ring, hull, hole


def check_rings(regions: dict, gates: db.Region, scale: float) -> tuple[list[GuardRing], list[str]]:
    taps = list(regions["tap"].merged().each())
    annuli = [polygon for polygon in taps if polygon.holes()]

    # A tap polygon without a hole whose bounding box holds a gate is taken for a ring left open.
    problems = []
    for polygon in taps:
        if not polygon.holes() and not gates.inside(db.Region(polygon.bbox())).is_empty():
            problems.append(f"guard ring not closed in tap at {span(polygon.bbox(), scale)}")
    if not annuli:
        return [], ["no closed guard ring: " + ("; ".join(problems) or "no tap annulus")]

    rings, hulls, holes = [], [], []
    for polygon in annuli:
        ring, hull, hole = check_ring(polygon, regions, gates, scale)
        rings.append(ring)
        hulls.append(hull)
        holes.append(hole)
    problems += [problem for ring in rings for problem in ring.problems]

    outermost_hulls, outermost_holes = db.Region(), db.Region()
    for index, hull in enumerate(hulls):
        enclosed = any(
            other != index and (hull - hulls[other]).is_empty() for other in range(len(hulls))
        )
        if not enclosed:
            outermost_hulls += hull
            outermost_holes += holes[index]

    outside = gates.not_overlapping(outermost_hulls)
    if not outside.is_empty():
        spots = []
        for gate in outside.each():
            _, x, y = centroid(gate)
            spots.append(where(x * scale, y * scale))
        shown = ", ".join(sorted(spots)[:3]) + (", ..." if len(spots) > 3 else "")
        problems.append(f"{count(len(spots), 'gate')} outside the guard ring: {shown}")
    return rings, problems


# ISOLATED P-WELLS
def check_wells(regions: dict, rings: list[GuardRing], scale: float) -> tuple[int, list[str]]:
    deep = regions["dnwell"].merged()
    nwell = regions["nwell"].merged()
    ptaps = [ring for ring in rings if ring.tap == "ptap"]
    ntaps = [ring for ring in rings if ring.tap == "ntap"]
    problems = []

    # isolated p-well pattern
    wells = 0
    for ring in ptaps:
        around = [other for other in ntaps if (ring.hull - other.hole).is_empty()]
        if not around:
            continue
        wells += 1
        if not (ring.hull - deep).is_empty():
            problems.append(
                f"no deep n-well encloses ptap ring {ring.where} in the hole of ntap ring {around[0].where}"
            )

    # ptap rings across the edge
    for ring in ptaps:
        if not (ring.annulus & deep).is_empty() and not (ring.annulus - deep).is_empty():
            problems.append(f"ptap ring {ring.where} straddles the deep n-well edge")

    # deep n-well contents
    for polygon in deep.each():
        region = db.Region(polygon)
        if not any((ring.hull - region).is_empty() for ring in ptaps):
            problems.append(f"deep n-well at {span(polygon.bbox(), scale)} holds no ptap ring")

    # n-well over the deep n-well edge
    outside = round(NWELL_OVER_DNWELL_OUTSIDE_NM / scale)
    inside = round(NWELL_OVER_DNWELL_INSIDE_NM / scale)
    for side, band, limit in (
        ("outside", deep.sized(outside) - deep, NWELL_OVER_DNWELL_OUTSIDE_NM),
        ("inside", deep - deep.sized(-inside), NWELL_OVER_DNWELL_INSIDE_NM),
    ):
        missing = band - nwell
        if not missing.is_empty():
            spot = span(missing.bbox(), scale)
            problems.append(f"n-well overlap of deep n-well under {limit / 1000:g} um {side} at {spot} (nwell.5a, 7)")
    return wells, problems


# MIM ARRAYS
@dataclass
class Axis:
    origin: float  # centre of the first line, nm
    pitch: float
    lines: int  # grid positions from the first line to the last
    index: dict  # unit centre to grid position


def listed(spots: list[str]) -> str:
    return ", ".join(spots[:3]) + (", ..." if len(spots) > 3 else "")


def find_units(nets: Nets, capacitors: db.Region, scale: float) -> tuple[list[Unit], list[str]]:
    units, bare = [], []
    for polygon in capacitors.each():
        area, x, y = centroid(polygon)
        point = inner_point(polygon)
        bottom = nets.probe("met3", point)
        if bottom is None:
            bare.append((y * scale, x * scale))
            continue
        units.append(Unit(nets.probe("capm", point), bottom, area * scale * scale, x * scale, y * scale))
    units.sort(key=lambda unit: (unit.y, unit.x))

    problems = []
    if bare:
        spots = [where(x, y) for y, x in sorted(bare)]
        problems.append(f"{count(len(spots), 'MiM unit')} without a met3 bottom plate at {listed(spots)}")
    return units, problems


def plate_problems(units: list[Unit]) -> list[str]:
    problems = []
    floating = [where(unit.x, unit.y) for unit in units if not (labelled(unit.top) and labelled(unit.bottom))]
    if floating:
        problems.append(f"{count(len(floating), 'MiM unit')} with a plate on no port at {listed(floating)}")

    dummy_nets = sorted({unit.top.name for unit in units if unit.dummy})
    if len(dummy_nets) > 1:
        problems.append(f"dummies on {len(dummy_nets)} nets ({', '.join(dummy_nets)}), expected one")
    if all(unit.dummy for unit in units):
        problems.append("no MiM unit besides the dummies")
    return problems


def grid_axis(centres: list[float], size: float, axis: str, lines: str) -> tuple[Axis, list[str]]:
    # Centres less than half a unit apart share a grid line. The pitch is the smallest step between lines, and
    # every line must lie within a quarter pitch of a whole number of pitches from the first.
    found = []
    for value in sorted(centres):
        if not found or value - found[-1][-1] > size / 2:
            found.append([])
        found[-1].append(value)
    means = [sum(line) / len(line) for line in found]
    pitch = min((second - first for first, second in zip(means, means[1:])), default=0.0)

    index, off = {}, []
    for line, mean in zip(found, means):
        place = round((mean - means[0]) / pitch) if pitch else 0
        if abs(mean - means[0] - place * pitch) > GRID_TOLERANCE * pitch + CENTROID_SLACK_NM:
            off.append(microns(mean))
        index.update((value, place) for value in line)

    problems = []
    if off:
        problems.append(
            f"MiM unit {lines} at {axis} = {', '.join(off)} um lie off the {microns(pitch)} um pitch "
            f"from the first at {microns(means[0])} um"
        )
    return Axis(means[0], pitch, max(index.values()) + 1, index), problems


def check_dummies(units: list[Unit], width: float, height: float) -> tuple[tuple[int, int], list[str]]:
    columns, problems = grid_axis([unit.x for unit in units], width, "x", "columns")
    rows, more = grid_axis([unit.y for unit in units], height, "y", "rows")
    problems += more
    grid = (columns.lines, rows.lines)
    if problems:
        return grid, problems

    held = set()
    for unit in units:
        unit.column, unit.row = columns.index[unit.x], rows.index[unit.y]
        held.add((unit.column, unit.row))

    def outer(column: int, row: int) -> bool:
        return column in (0, columns.lines - 1) or row in (0, rows.lines - 1)

    # empty positions
    holes, gaps = [], []
    for column in range(columns.lines):
        for row in range(rows.lines):
            if (column, row) not in held:
                spot = where(columns.origin + column * columns.pitch, rows.origin + row * rows.pitch)
                (holes if outer(column, row) else gaps).append(spot)
    if holes:
        problems.append(f"{count(len(holes), 'hole')} in the dummy ring at {listed(holes)}")
    if gaps:
        problems.append(f"{count(len(gaps), 'hole')} inside the dummy ring at {listed(gaps)}")

    # units in the wrong place
    live = [where(unit.x, unit.y) for unit in units if outer(unit.column, unit.row) and not unit.dummy]
    if live:
        problems.append(f"{count(len(live), 'non-dummy unit')} on the dummy ring at {listed(live)}")
    inside = [where(unit.x, unit.y) for unit in units if not outer(unit.column, unit.row) and unit.dummy]
    if inside:
        problems.append(f"{count(len(inside), 'dummy', 'dummies')} inside the dummy ring at {listed(inside)}")
    return grid, problems


def array_set(units: list[Unit]) -> MatchedSet:
    by_top = defaultdict(list)
    for unit in units:
        if not unit.dummy:
            by_top[unit.top].append(unit)
    groups = [make_group(frozenset((top,)), parts, top.name) for top, parts in by_top.items()]
    return measure(MatchedSet(None, groups))


def missing_layers(finding: Finding, regions: dict, names) -> bool:
    for name in names:
        if regions[name].is_empty():
            layer, datatype = LAYERS[name]
            finding.problems.append(f"no shapes on {name} {layer}/{datatype}")
    return bool(finding.problems)


def check_array(finding: Finding, layout: db.Layout, cell: db.Cell, regions: dict, expected, scale: float) -> Finding:
    if missing_layers(finding, regions, MIM_NEEDED):
        return finding

    nets = connect(finding, layout, cell, regions, expected, scale)
    if nets is None:
        return finding

    capacitors = regions["capm"].merged()
    finding.units, problems = find_units(nets, capacitors, scale)
    finding.problems += problems
    if not finding.units:
        return finding
    finding.problems += plate_problems(finding.units)

    width = min(polygon.bbox().width() for polygon in capacitors.each()) * scale
    height = min(polygon.bbox().height() for polygon in capacitors.each()) * scale
    finding.grid, problems = check_dummies(finding.units, width, height)
    finding.problems += problems

    finding.sets = [array_set(finding.units)]
    finding.problems += [entry.problem() for entry in finding.sets if not entry.passed]
    return finding


# CELL CHECK
def connect(finding: Finding, layout: db.Layout, cell: db.Cell, regions: dict, expected, scale: float) -> Nets | None:
    ports = read_ports(layout, cell)
    if expected is not None:
        finding.problems += schematic_problems(ports, expected)
    if not ports:
        finding.problems.append("no labelled ports in the top cell")
        return None

    # Magic writes the MiM top-plate contact as via3 over capm. Split via3 there, so that the contact joins capm
    # to met4 and leaves the met3 bottom plate under it alone.
    regions["sd"] = regions["diff"] - regions["poly"]
    regions["mimcc"] = regions["via3"] & regions["capm"]
    regions["via3"] = regions["via3"] - regions["capm"]
    nets = Nets(layout, cell, regions, ports)
    finding.problems += port_problems(nets, ports, scale)
    return nets


def check_cell(layout: db.Layout, cell: db.Cell, expected: list[str] | None = None) -> Finding:
    finding = Finding(cell.name)
    scale = layout.dbu * 1000  # nm per database unit

    regions = {name: flat_region(layout, cell, name) for name in LAYERS}
    gates = (regions["poly"] & regions["diff"]).merged()
    if gates.is_empty() and not regions["capm"].is_empty():
        return check_array(finding, layout, cell, regions, expected, scale)

    if missing_layers(finding, regions, NEEDED):
        return finding

    nets = connect(finding, layout, cell, regions, expected, scale)
    if nets is None:
        return finding

    if gates.is_empty():
        finding.problems.append("no transistor gates (poly AND diff is empty)")
        return finding

    finding.fingers, problems = find_fingers(nets, gates, scale)
    finding.problems += problems

    finding.sets = matched_sets(finding.fingers)
    finding.pairs = matched_pairs(finding.fingers, tapped_nets(nets, regions["tap"]))
    finding.problems += [entry.problem() for entry in finding.sets + finding.pairs if not entry.passed]

    finding.rings, problems = check_rings(regions, gates, scale)
    finding.problems += problems

    finding.wells, problems = check_wells(regions, finding.rings, scale)
    finding.problems += problems
    return finding


def check_gds(path, schematics=None) -> list[Finding]:
    expected, problems = None, []
    if schematics is not None:
        try:
            expected = schematic_ports(schematics, Path(path).stem)
        except CheckError as error:
            problems.append(str(error))
        except Exception as error:
            problems.append(f"schematic check crashed: {type(error).__name__}: {error}")

    try:
        layout, top = load_top(path)
        finding = check_cell(layout, top, expected)
    except CheckError as error:
        finding = Finding(str(path), [str(error)])
    except Exception as error:
        finding = Finding(str(path), [f"check crashed: {type(error).__name__}: {error}"])
    finding.problems[:0] = problems
    return [finding]


# COMMAND LINE
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m dinramp.geometry",
        description="Check matched sets, guard rings and MiM dummy rings of SKY130 analog primitives in GDS.",
    )
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, top cell checked")
    parser.add_argument(
        "--schematics",
        type=Path,
        metavar="DIR",
        help="compare the labels of NAME.gds with the ports of .subckt NAME in DIR/NAME.spice",
    )
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        for finding in check_gds(path, arguments.schematics):
            print(finding.line())
            failed |= not finding.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
