import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from dinramp import kit
from dinramp.primitives import Mirror, Ring, centroid_order

TEMPLATES = Path(__file__).parent / "templates" / "magic"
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
ROW_GAP = 100
CLEAR = 140               # content to ring
WIRE = 46                 # met1 width of dummy ties
NWELL_OVER_TAP = 40
DNW_TAP_TO_NWELL = 160
DNW_NWELL_HOLE = 300      # deep n-well reaches past the n-well hole edge
DNW_NWELL_OVER = 100      # n-well reaches past the deep n-well edge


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


@dataclass
class Footprint:
    box: tuple            # devices and wiring, wells left out
    diffusion: tuple
    columns: list         # met1 over each source or drain, left to right
    pads: list            # met1 over each gate contact


def read_mag(path):
    layers, current = {}, None
    for line in Path(path).read_text().splitlines():
        header = re.match(r"<< (\S+) >>", line)
        if header:
            current = header.group(1)
            continue
        if line.startswith("rect ") and current:
            x1, y1, x2, y2 = (int(value) for value in line.split()[1:5])
            layers.setdefault(current, []).append((x1, y1, x2, y2))
    return layers


def _bound(rects):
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
    return [_bound(group) for group in groups]


def footprint(mag_path):
    layers = read_mag(mag_path)
    diffusion_layers = [name for name in ("ndiff", "pdiff", "nmos", "pmos") if name in layers]
    if not diffusion_layers or "metal1" not in layers:
        raise LayoutError(f"{mag_path}: generated device has no diffusion or met1")
    diffusion = _bound([rect for name in diffusion_layers for rect in layers[name]])
    drawn = [rect for name, rects in layers.items()
             if name not in ("checkpaint", "nwell", "properties", "labels") for rect in rects]
    columns, pads = [], []
    for rect in sorted(_components(layers["metal1"])):
        centre = (rect[1] + rect[3]) / 2
        (columns if centre <= diffusion[3] else pads).append(rect)
    if len(pads) < 1 or len(columns) < 2:
        raise LayoutError(f"{mag_path}: expected gate pads above source and drain columns")
    return Footprint(_bound(drawn), diffusion, columns, pads)


# CELL PLAN

@dataclass
class Unit:
    spec: DeviceSpec
    drain: str
    source: str
    gate: str
    dummy: bool = False
    gate_stub: tuple = None   # x and bottom of the riser to the gate track


@dataclass
class Row:
    units: list


@dataclass
class Plan:
    instances: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def paint(self, layer, x1, y1, x2, y2):
        self.wires.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def _grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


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


def guard_ring(outer, tap):
    kinds = {"ptap": ("psubdiff", "psubdiffcont"), "ntap": ("nsubdiff", "nsubdiffcont")}
    fill, contact = kinds[tap]
    return {"tap": fill, "contact": contact, "outer": outer, "segments": ring_segments(outer)}


def _via1(plan, x, y):
    plan.paint("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def _via2(plan, x, y):
    plan.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def _unique(items):
    return list(dict.fromkeys(items))


def plan_cell(rows, footprints, rail, ports):
    plan = Plan()
    spine_nets = []
    for row in rows:
        for unit in row.units:
            if not unit.dummy:
                spine_nets += [net for net in (unit.drain, unit.source, unit.gate) if net != rail]
    spine_nets = _unique(spine_nets)
    spine_x = {net: index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    units_left = len(spine_nets) * SPINE_PITCH - (SPINE_PITCH - SPINE) + SPINE_GAP

    tracks = {}           # net -> list of (y, via x list)
    rail_tracks = []
    dummy_ties = []       # (side, y1, y2, inner x)
    content_right = units_left
    cursor = 0
    for row in rows:
        active = [unit for unit in row.units if not unit.dummy]
        sd_nets = _unique(net for unit in active for net in (unit.source, unit.drain))
        gate_nets = _unique(unit.gate for unit in active)
        sd_y = {net: cursor + index * TRACK_PITCH + TRACK // 2 for index, net in enumerate(sd_nets)}
        cursor += len(sd_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK) + TRACK_TO_DEVICE

        row_bottom = cursor
        height = max(footprints[unit.spec].box[3] - footprints[unit.spec].box[1] for unit in row.units)
        x = units_left
        row_vias = {net: [] for net in sd_nets + gate_nets}
        pad_top = row_bottom
        for position, unit in enumerate(row.units):
            drawn = footprints[unit.spec]
            origin_x = x - drawn.box[0]
            origin_y = row_bottom - drawn.box[1]
            plan.instances.append({"key": unit.spec.key, "x": origin_x, "y": origin_y})
            columns = [(c[0] + origin_x, c[1] + origin_y, c[2] + origin_x, c[3] + origin_y) for c in drawn.columns]
            pads = [(p[0] + origin_x, p[1] + origin_y, p[2] + origin_x, p[3] + origin_y) for p in drawn.pads]
            pad_top = max(pad_top, max(p[3] for p in pads))
            if unit.dummy:
                side = "west" if position == 0 else "east"
                low = min(c[1] for c in columns)
                for column in columns:
                    middle = (column[0] + column[2]) // 2
                    plan.paint("metal1", middle - WIRE // 2, low - 80, middle + WIRE // 2, column[1] + 5)
                inner = max(c[2] for c in columns) if side == "west" else min(c[0] for c in columns)
                outer = min(c[0] for c in columns) if side == "west" else max(c[2] for c in columns)
                dummy_ties.append((side, low - 80, low - 80 + WIRE, inner, outer))
                pad_low = min(p[1] for p in pads)
                pad_high = max(p[3] for p in pads)
                inner = max(p[2] for p in pads) if side == "west" else min(p[0] for p in pads)
                outer = min(p[0] for p in pads) if side == "west" else max(p[2] for p in pads)
                dummy_ties.append((side, pad_low, pad_high, inner, outer))
            else:
                for index, column in enumerate(columns):
                    net = unit.drain if index % 2 == 0 else unit.source
                    middle = (column[0] + column[2]) // 2
                    y = sd_y[net]
                    plan.paint("metal1", middle - VIA1 // 2, y - VIA1 // 2 - 10, middle + VIA1 // 2, column[1] + 10)
                    _via1(plan, middle, y)
                    row_vias[net].append(middle)
                plan.paint("metal1", pads[0][0], min(p[1] for p in pads), pads[-1][2], max(p[3] for p in pads))
                unit_middle = (pads[0][0] + pads[-1][2]) // 2
                unit.gate_stub = (unit_middle, min(p[1] for p in pads))
            x += drawn.box[2] - drawn.box[0] + UNIT_GAP
        content_right = max(content_right, x - UNIT_GAP)

        cursor = max(row_bottom + height, pad_top) + DEVICE_TO_TRACK
        gate_y = {net: cursor + index * TRACK_PITCH + TRACK // 2 for index, net in enumerate(gate_nets)}
        for unit in active:
            middle, bottom = unit.gate_stub
            y = gate_y[unit.gate]
            plan.paint("metal1", middle - VIA1 // 2, bottom, middle + VIA1 // 2, y + VIA1 // 2 + 10)
            _via1(plan, middle, y)
        row_vias.update({net: [unit.gate_stub[0] for unit in active if unit.gate == net] for net in gate_nets})
        cursor += len(gate_nets) * TRACK_PITCH - (TRACK_PITCH - TRACK)

        for net, y in list(sd_y.items()) + list(gate_y.items()):
            xs = row_vias[net]
            if net == rail:
                rail_tracks.append((y, min(xs)))
            else:
                tracks.setdefault(net, []).append((y, xs))
        cursor += ROW_GAP
    content_top = cursor - ROW_GAP

    # Ring around the content
    outer = (-CLEAR - BAND, -CLEAR - BAND, content_right + CLEAR + BAND, content_top + CLEAR + BAND)
    west_middle = outer[0] + BAND // 2
    east_middle = outer[2] - BAND // 2

    # Tracks and risers
    for net, entries in tracks.items():
        column = spine_x[net]
        riser_middle = column + SPINE // 2
        for y, xs in entries:
            plan.paint("metal2", column, y - TRACK // 2, max(xs) + VIA1, y + TRACK // 2)
            _via2(plan, riser_middle, y)
        low = min(y for y, _ in entries)
        high = max(y for y, _ in entries)
        top = high + TRACK if net in ports else high + VIA2 // 2 + 20
        bottom = min(low - VIA2 // 2 - 20, top - RISER_MIN)
        plan.paint("metal3", column, bottom, column + SPINE, top)
        if net in ports:
            plan.ports.append({"name": net, "layer": "metal3", "use": "signal",
                               "rect": (column, top - SPINE, column + SPINE, top)})
    for y, first in rail_tracks:
        plan.paint("metal2", first - VIA1, y - TRACK // 2, east_middle + VIA1, y + TRACK // 2)
        _via1(plan, east_middle, y)

    # Dummy ties to the ring
    for side, y1, y2, inner, outer_edge in dummy_ties:
        if side == "west":
            plan.paint("metal1", west_middle, y1, inner, y2)
        else:
            plan.paint("metal1", inner, y1, east_middle, y2)
    return plan, outer


def _rows_for(cell):
    spec = DeviceSpec(kit.device(cell.device)["model"], cell.width, cell.length, cell.fingers)
    if isinstance(cell, Ring):
        units = [Unit(spec, "D", "S", "G") for _ in range(cell.multiplier)]
        return [Row(units)], {"ptap": "VSS", "ntap": "VDD", "dnw": "VPW"}[cell.ring]
    rail = cell.rail
    order = centroid_order(cell.multiplier, cell.multiplier * cell.ratio)
    bottom = [Unit(spec, "SREF", rail, "IN") if kind == "A" else Unit(spec, "SOUT", rail, "IN") for kind in order]
    top = [Unit(spec, "IN", "SREF", "VCAS") if kind == "A" else Unit(spec, "OUT", "SOUT", "VCAS") for kind in order]

    def with_dummies(units):
        return [Unit(spec, rail, rail, rail, dummy=True), *units, Unit(spec, rail, rail, rail, dummy=True)]

    return [Row(with_dummies(bottom)), Row(with_dummies(top))], rail


def _label_on(ring_outer, name, use):
    x1, y1, x2, y2 = ring_outer
    middle = (x1 + x2) // 2
    return {"name": name, "layer": "metal1", "use": use,
            "rect": (middle - BAND // 2, y2 - BAND, middle + BAND // 2, y2)}


def plan_for(cell, footprints):
    rows, rail = _rows_for(cell)
    plan, outer = plan_cell(rows, footprints, rail, cell.ports)
    if isinstance(cell, Mirror):
        tap = "ptap" if cell.polarity == "n" else "ntap"
        plan.rings.append(guard_ring(outer, tap))
        plan.ports.append(_label_on(outer, rail, "ground" if rail == "VSS" else "power"))
        if tap == "ntap":
            plan.wells.append(("nwell", _grow(outer, NWELL_OVER_TAP)))
        return plan
    if cell.ring in ("ptap", "ntap"):
        plan.rings.append(guard_ring(outer, cell.ring))
        plan.ports.append(_label_on(outer, rail, "ground" if rail == "VSS" else "power"))
        if cell.ring == "ntap":
            plan.wells.append(("nwell", _grow(outer, NWELL_OVER_TAP)))
        return plan

    # Isolated p-well: ptap ring inside an n-well ring over deep n-well
    plan.rings.append(guard_ring(outer, "ptap"))
    plan.ports.append(_label_on(outer, "VPW", "ground"))
    hole = _grow(outer, DNW_TAP_TO_NWELL)
    deep = _grow(hole, DNW_NWELL_HOLE)
    well_outer = _grow(deep, DNW_NWELL_OVER)
    tap_outer = _grow(hole, (DNW_NWELL_HOLE + DNW_NWELL_OVER + BAND) // 2)
    plan.wells.append(("dnwell", deep))
    x1, y1, x2, y2 = well_outer
    hx1, hy1, hx2, hy2 = hole
    for rect in ((x1, y1, x2, hy1), (x1, hy2, x2, y2), (x1, hy1, hx1, hy2), (hx2, hy1, x2, hy2)):
        plan.wells.append(("nwell", rect))
    plan.rings.append(guard_ring(tap_outer, "ntap"))
    plan.ports.append(_label_on(tap_outer, "VNW", "power"))
    return plan


# MAGIC

def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def _template(name):
    try:
        return _environment().get_template(name)
    except jinja2.TemplateNotFound as error:
        raise kit.KitError(f"layout template missing: {error}") from error


def magicrc():
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise LayoutError(f"magic start-up file not found at {path} (set PDK_ROOT)")
    return path


def run_magic(script, folder, timeout=600):
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=timeout,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / (script.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {script.name} (exit {result.returncode}):\n{log[-2000:]}")
    return log


def probe(specs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "probe.tcl"
    script.write_text(_template("probe.tcl.j2").render(devices=specs))
    log = run_magic(script, folder)
    names = dict(re.findall(r"^PROBE (\S+) (\S+)$", log, flags=re.M))
    footprints = {}
    for spec in specs:
        if spec.key not in names:
            raise LayoutError(f"magic did not generate {spec.key}:\n{log[-2000:]}")
        footprints[spec] = footprint(folder / f"{names[spec.key]}.mag")
    return footprints


def specs_of(cell):
    rows, _ = _rows_for(cell)
    return _unique(unit.spec for row in rows for unit in row.units)


def write(cells, build):
    build = Path(build)
    for cell in cells:
        cell.validate()
    _template("cell.tcl.j2")
    _template("ring.tcl.j2")
    _template("probe.tcl.j2")

    specs = _unique(spec for cell in cells for spec in specs_of(cell))
    build.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="layout-", dir=build))
    try:
        footprints = probe(specs, scratch)
        written = []
        for cell in cells:
            plan = plan_for(cell, footprints)
            text = _template("cell.tcl.j2").render(
                cell=cell.name, devices=specs_of(cell), instances=plan.instances, wells=plan.wells,
                rings=plan.rings, wires=plan.wires, ports=plan.ports, gds=f"{cell.name}.gds")
            script = scratch / f"{cell.name}.tcl"
            script.write_text(text)
            run_magic(script, scratch)
            if not (scratch / f"{cell.name}.gds").is_file():
                raise LayoutError(f"magic wrote no GDS for {cell.name}")
            written.append(cell.name)

        # Publish only once every cell is drawn
        for sub in ("gds", "mag", "tcl"):
            (build / sub).mkdir(parents=True, exist_ok=True)
        for name in written:
            shutil.move(str(scratch / f"{name}.gds"), build / "gds" / f"{name}.gds")
            shutil.move(str(scratch / f"{name}.tcl"), build / "tcl" / f"{name}.tcl")
        for mag in scratch.glob("*.mag"):
            shutil.move(str(mag), build / "mag" / mag.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return [build / "gds" / f"{name}.gds" for name in written]
