import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from dinramp import kit, planners
from dinramp.drawing import LayoutError, footprint, unique

TEMPLATES = Path(__file__).parent / "templates" / "magic"


# MAGIC

def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def template(name):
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
    script.write_text(template("probe.tcl.j2").render(devices=specs))
    log = run_magic(script, folder)
    names = dict(re.findall(r"^PROBE (\S+) (\S+)$", log, flags=re.M))
    footprints = {}
    for spec in specs:
        if spec.key not in names:
            raise LayoutError(f"magic did not generate {spec.key}:\n{log[-2000:]}")
        reader = getattr(spec, "read", footprint)
        footprints[spec] = reader(folder / f"{names[spec.key]}.mag")
    return footprints


def write(cells, build):
    build = Path(build)
    for cell in cells:
        cell.validate()
    for name in ("cell.tcl.j2", "ring.tcl.j2", "probe.tcl.j2"):
        template(name)

    ordered = planners.build_order(cells)
    drawn = unique(base.drawn()[0] for cell in ordered for base in planners.specs_of(cell))
    specs = unique(spec for base in drawn for spec in (base, base.complement()))
    build.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="layout-", dir=build))
    try:
        footprints = probe(specs, scratch)
        plans, written = {}, []
        for cell in ordered:
            plan = planners.plan(cell, footprints, plans)
            plans[cell.name] = plan
            text = template("cell.tcl.j2").render(
                cell=cell.name, devices=unique(spec.drawn()[0] for spec in planners.specs_of(cell)),
                instances=plan.instances,
                children=plan.children, wells=plan.wells, rings=plan.rings, wires=plan.wires,
                ports=plan.ports, box=plan.box, gds=f"{cell.name}.gds")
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
    return [build / "gds" / f"{cell.name}.gds" for cell in cells]
