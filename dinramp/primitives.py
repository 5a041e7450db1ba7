import tomllib
from dataclasses import dataclass
from pathlib import Path

from dinramp import kit

RING_KINDS = ("ptap", "ntap", "dnw")


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    width: float
    length: float
    fingers: int
    multiplier: int
    ratio: int

    kind = "mirror"

    def validate(self):
        kit.check_size(self.device, self.width, self.length)
        kit.check_count(f"{self.name}: fingers", self.fingers)
        kit.check_count(f"{self.name}: multiplier", self.multiplier)
        kit.check_count(f"{self.name}: ratio", self.ratio)
        centroid_order(self.multiplier, self.multiplier * self.ratio)

    @property
    def polarity(self):
        return kit.device(self.device)["polarity"]

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def ports(self):
        return ["IN", "OUT", "VCAS", self.rail]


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
        kit.check_size(self.device, self.width, self.length)
        kit.check_count(f"{self.name}: fingers", self.fingers)
        kit.check_count(f"{self.name}: multiplier", self.multiplier)
        wanted = "pfet_01v8" if self.ring == "ntap" else "nfet_01v8"
        if self.device != wanted:
            raise kit.KitError(f"{self.name}: a {self.ring} ring holds a {wanted}, not a {self.device}")

    @property
    def polarity(self):
        return kit.device(self.device)["polarity"]

    @property
    def ports(self):
        if self.ring == "ptap":
            return ["D", "G", "S", "VSS"]
        if self.ring == "ntap":
            return ["D", "G", "S", "VDD"]
        return ["D", "G", "S", "VPW", "VNW"]


def centroid_order(count_a, count_b):
    """Palindromic row of A and B units, so both centroids sit at the row centre."""
    if count_a % 2 and count_b % 2:
        raise kit.KitError(
            f"{count_a} A and {count_b} B units have no common-centroid row: one count must be even")
    centre = []
    if count_a % 2:
        centre = ["A"]
    elif count_b % 2:
        centre = ["B"]
    half_a, half_b = count_a // 2, count_b // 2
    half = []
    placed_a = placed_b = 0
    for _ in range(half_a + half_b):
        # Spread the scarcer device evenly through the half row
        if placed_b * max(half_a, 1) <= placed_a * max(half_b, 1) and placed_b < half_b or placed_a >= half_a:
            half.append("B")
            placed_b += 1
        else:
            half.append("A")
            placed_a += 1
    return half + centre + half[::-1]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"{path}: no such cell list")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise kit.KitError(f"{path}: {error}") from error
    cells = []
    for entry in data.get("mirror", []):
        cells.append(Mirror(**entry))
    for entry in data.get("ring", []):
        cells.append(Ring(**entry))
    if not cells:
        raise kit.KitError(f"{path}: lists no cell")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise kit.KitError(f"{path}: a cell name is used twice")
    for cell in cells:
        cell.validate()
    return cells
