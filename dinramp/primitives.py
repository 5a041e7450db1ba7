import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dinramp import kit

RING_KINDS = ("ptap", "ntap", "dnw")
MAX_OUTPUTS = 16
DUMMY = None


# COMMON-CENTROID ARRAY

@dataclass(frozen=True)
class Arrangement:
    rows: tuple           # each a tuple of set names, DUMMY for a filler unit
    fingers: int          # fingers of one drawn unit
    split: bool           # every unit drawn as two half units

    @property
    def columns(self):
        return len(self.rows[0])

    def dummies(self):
        """Filler units inside the grid plus one at each end of every row."""
        return sum(row.count(DUMMY) for row in self.rows) + 2 * len(self.rows)


def _choose_rows(total, odd):
    best = None
    for rows in range(1, total + 1):
        if odd and rows % 2 == 0:
            continue
        columns = math.ceil(total / rows)
        if odd and columns % 2 == 0:
            columns += 1
        if not odd and rows * columns % 2:
            columns += 1
        cost = (abs(columns - 2 * rows), rows)
        if best is None or cost < best[0]:
            best = (cost, rows, columns)
    return best[1], best[2]


def _spread(halves):
    """Interleave the sets so that each is spread evenly along the sequence."""
    length = sum(halves.values())
    placed = dict.fromkeys(halves, 0)
    sequence = []
    for step in range(1, length + 1):
        name = max(halves, key=lambda key: (halves[key] * step / length - placed[key], halves[key]))
        placed[name] += 1
        sequence.append(name)
    return sequence


def common_centroid(cell, counts, fingers):
    """Point-symmetric grid of units, so every set's centroid is the grid centre.

    Point symmetry allows one odd count, which takes the centre unit. Two or more
    odd counts are drawn as half units when the fingers divide by two.
    """
    odd = [name for name, number in counts.items() if number % 2]
    split = len(odd) > 1
    if split:
        if fingers % 2:
            raise kit.KitError(
                f"{cell}: {', '.join(odd)} have odd unit counts and {fingers} finger(s) cannot be halved, "
                "so no point-symmetric array puts every centroid on one point; "
                "give an even multiplier or an even number of fingers")
        counts = {name: 2 * number for name, number in counts.items()}
        fingers //= 2
        odd = []

    rows, columns = _choose_rows(sum(counts.values()), bool(odd))
    grid = point_symmetric(cell, rows, columns, counts)
    return Arrangement(grid, fingers, split)


def point_symmetric(cell, rows, columns, counts):
    """Fill a rows by columns grid so that every cell's twin through the centre holds the
    same set; fillers (DUMMY) go to the row ends."""
    cells = rows * columns
    odd = [name for name, number in counts.items() if number % 2]
    if sum(counts.values()) > cells or len(odd) > cells % 2:
        raise kit.KitError(f"{cell}: {dict(counts)} has no point-symmetric place in {rows} by {columns} units")
    half = cells // 2
    halves = {name: number // 2 for name, number in counts.items()}
    sequence = [DUMMY] * (half - sum(halves.values())) + _spread(halves)

    grid = [[DUMMY] * columns for _ in range(rows)]
    for index, name in enumerate(sequence):
        row, column = divmod(index, columns)
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    if cells % 2:
        grid[rows // 2][columns // 2] = odd[0] if odd else DUMMY
    return tuple(tuple(row) for row in grid)


# MIRROR

@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    width: float
    length: float
    fingers: int
    multiplier: int = 1
    reference: int = 1
    outputs: tuple = (1,)
    cascode_length: float = None     # the cascode tier's L where it differs from the mirror's

    kind = "mirror"

    def __post_init__(self):
        if isinstance(self.outputs, list):
            object.__setattr__(self, "outputs", tuple(self.outputs))

    def validate(self):
        kit.check_size(self.name, self.device, self.width, self.length)
        if self.cascode_length is not None:
            kit.check_size(f"{self.name} cascode", self.device, self.width, self.cascode_length)
        kit.check_count(f"{self.name}: fingers", self.fingers, kit.MAX_FINGERS)
        kit.check_count(f"{self.name}: multiplier", self.multiplier)
        kit.check_count(f"{self.name}: reference", self.reference)
        if not isinstance(self.outputs, tuple) or not 1 <= len(self.outputs) <= MAX_OUTPUTS:
            raise kit.KitError(f"{self.name}: outputs = {self.outputs!r} must list 1 to {MAX_OUTPUTS} unit counts")
        for index, count in enumerate(self.outputs, start=1):
            kit.check_count(f"{self.name}: OUT{index}", count)
        for name, count in self.counts().items():
            kit.check_count(f"{self.name}: {name} units with the multiplier", count, kit.MAX_UNITS)
        self.arrangement()

    def counts(self):
        counts = {"REF": self.multiplier * self.reference}
        for index, count in enumerate(self.outputs, start=1):
            counts[f"OUT{index}"] = self.multiplier * count
        return counts

    def arrangement(self):
        return common_centroid(self.name, self.counts(), self.fingers)

    @property
    def polarity(self):
        return kit.device(self.device, self.name)["polarity"]

    @property
    def cascode_l(self):
        return self.length if self.cascode_length is None else self.cascode_length

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def output_ports(self):
        return [f"OUT{index}" for index in range(1, len(self.outputs) + 1)]

    @property
    def ports(self):
        return ["IN", *self.output_ports, "VCAS", self.rail]


# DIFFERENTIAL PAIR

def cross_coupled(units):
    """Two rows, the second the first with A and B swapped (ABBA over BAAB), so both sides
    have half their units in each row and one centroid whatever the order within a row."""
    pattern = "ABBA" * (units // 2) + "AB" * (units % 2)
    swap = {"A": "B", "B": "A"}
    return (tuple(pattern), tuple(swap[side] for side in pattern))


@dataclass(frozen=True)
class Pair:
    name: str
    device: str
    width: float
    length: float
    fingers: int
    multiplier: int = 1
    ring: str = ""

    kind = "pair"

    def validate(self):
        kit.check_size(self.name, self.device, self.width, self.length)
        kit.check_count(f"{self.name}: fingers", self.fingers, kit.MAX_FINGERS)
        kit.check_count(f"{self.name}: multiplier", self.multiplier, kit.MAX_UNITS // 2)
        wanted = {"": None, "dnw": "nfet_01v8"}
        if self.ring not in wanted:
            raise kit.KitError(f"{self.name}: unknown ring option '{self.ring}', expected dnw or none")
        if wanted[self.ring] and self.device != wanted[self.ring]:
            raise kit.KitError(f"{self.name}: a deep n-well pair holds a {wanted[self.ring]}, not a {self.device}")

    def rows(self):
        return cross_coupled(self.multiplier)

    @property
    def polarity(self):
        return kit.device(self.device, self.name)["polarity"]

    @property
    def body(self):
        if self.ring == "dnw":
            return "VPW"
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def ports(self):
        ports = ["INP", "INN", "DP", "DN", "S", self.body]
        return ports + ["VNW", "SUB"] if self.ring == "dnw" else ports


# MIM UNIT ARRAY

@dataclass(frozen=True)
class CapArray:
    """cap_mim_m3_1 units on one grid with a ring of dummy units on VSS. A split array has
    two groups on TOPA and TOPB in common centroid, and every array shares one BOT."""
    name: str
    width: float
    length: float
    rows: int
    columns: int
    split: bool = False
    device: str = "cap_mim_m3_1"

    kind = "caparray"

    def validate(self):
        kit.check_mim(self.name, self.width, self.length)
        kit.check_count(f"{self.name}: rows", self.rows, 16)
        kit.check_count(f"{self.name}: columns", self.columns, 16)
        if self.device != "cap_mim_m3_1":
            raise kit.KitError(f"{self.name}: unknown capacitor '{self.device}', the library draws cap_mim_m3_1")
        self.grid()

    def groups(self):
        return ("TOPA", "TOPB") if self.split else ("TOP",)

    def grid(self):
        """Inner grid of group names; a split array is point-symmetric, so both centroids
        sit at the array centre."""
        if not self.split:
            return tuple(("TOP",) * self.columns for _ in range(self.rows))
        units = self.rows * self.columns
        if units % 4:
            raise kit.KitError(f"{self.name}: a split array of {self.rows} by {self.columns} units has no "
                               "point-symmetric split; give it a multiple of 4 units")
        grid = point_symmetric(self.name, self.rows, self.columns, {"TOPA": units // 2, "TOPB": units // 2})
        return grid

    def counts(self):
        grid = self.grid()
        return {group: sum(row.count(group) for row in grid) for group in self.groups()}

    @property
    def ports(self):
        return [*self.groups(), "BOT", "VSS"]


# GUARD RING

@dataclass(frozen=True)
class Ring:
    name: str
    ring: str
    device: str
    width: float
    length: float
    fingers: int
    multiplier: int = 1

    kind = "ring"

    def validate(self):
        if self.ring not in RING_KINDS:
            raise kit.KitError(f"{self.name}: unknown ring '{self.ring}', expected one of {', '.join(RING_KINDS)}")
        kit.check_size(self.name, self.device, self.width, self.length)
        kit.check_count(f"{self.name}: fingers", self.fingers, kit.MAX_FINGERS)
        kit.check_count(f"{self.name}: multiplier", self.multiplier, kit.MAX_FINGERS)
        wanted = "pfet_01v8" if self.ring == "ntap" else "nfet_01v8"
        if self.device != wanted:
            raise kit.KitError(f"{self.name}: a {self.ring} ring holds a {wanted}, not a {self.device}")

    @property
    def polarity(self):
        return kit.device(self.device, self.name)["polarity"]

    @property
    def body(self):
        return {"ptap": "VSS", "ntap": "VDD", "dnw": "VPW"}[self.ring]

    @property
    def ports(self):
        if self.ring == "ptap":
            return ["D", "G", "S", "VSS"]
        if self.ring == "ntap":
            return ["D", "G", "S", "VDD"]
        return ["D", "G", "S", "VPW", "VNW", "SUB"]


# ABUTMENT

@dataclass(frozen=True)
class Abutment:
    """Cells placed side by side by their abutment boxes, for the abutment check."""
    name: str
    cells: tuple
    joins: dict = field(default_factory=dict)   # port of a placed cell -> net of this cell

    kind = "abutment"

    def __post_init__(self):
        if isinstance(self.cells, list):
            object.__setattr__(self, "cells", tuple(self.cells))

    def validate(self):
        if len(self.cells) < 2:
            raise kit.KitError(f"{self.name}: an abutment cell places at least two cells")

    def net(self, position, port):
        return self.joins.get(f"{position}.{port}", f"X{position}_{port}")


# CELL LIST

KINDS = {"mirror": Mirror, "pair": Pair, "caparray": CapArray, "ring": Ring, "abutment": Abutment}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"{path}: no such cell list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise kit.KitError(f"{path}: {error}") from error
    unknown = set(data) - set(KINDS)
    if unknown:
        raise kit.KitError(f"{path}: unknown table {', '.join(sorted(unknown))}")
    cells = []
    for kind, maker in KINDS.items():
        for entry in data.get(kind, []):
            try:
                cells.append(maker(**entry))
            except TypeError as error:
                raise kit.KitError(f"{path}: {entry.get('name', kind)}: {error}") from error
    if not cells:
        raise kit.KitError(f"{path}: lists no cell")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise kit.KitError(f"{path}: a cell name is used twice")
    by_name = {cell.name: cell for cell in cells}
    for cell in cells:
        cell.validate()
        if isinstance(cell, Abutment):
            missing = [name for name in cell.cells if name not in by_name or isinstance(by_name[name], Abutment)]
            if missing:
                raise kit.KitError(f"{path}: {cell.name} places {', '.join(missing)}, not a primitive of the list")
    return cells
