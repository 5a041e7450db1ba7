import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted|could not|unable to open|"
                    r"too (few|many) parameters|unknown subckt|no such|timestep too small|out of interval",
                    re.I | re.M)
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchFailed(Exception):
    pass


# SCRIPTS

def load_script(path):
    """A generator script beside its cases, loaded as a module."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# MODELS

def model_cards(section):
    """The cards of a section of the combined library, with its includes as whole paths."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return list(_section_cards(library, section))


def _section_cards(library, section):
    body = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if body is None:
        raise BenchFailed(f"{library} has no section {section}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section_cards(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


# DECKS

def localise(deck, section, includes, seed=None):
    """The deck's lines with its .lib swapped for the section's own includes at 27 C, as
    sign-off runs it, and each .include of a cell NAME pointed at includes[NAME]. Returns the
    lines and the names that were pointed."""
    lines, pointed = [], set()
    for line in Path(deck).read_text().split("\n"):
        include = re.fullmatch(r"\.include\s+\S*/(\w+)\.spice\s*", line)
        if re.match(r"\.lib\s", line):
            lines += [*model_cards(section), ".temp 27"]
            if seed is not None:
                lines.append(f".option seed={seed}")
        elif include and include[1] in includes:
            lines.append(f".include {includes[include[1]]}")
            pointed.add(include[1])
        else:
            lines.append(line)
    return lines, pointed


def without_dummies(text):
    """A cell's netlist without its dummies (XDUM), which sit on the rails and carry no current."""
    kept = [line for line in text.split("\n") if not line.startswith("XDUM")]
    if len(kept) == len(text.split("\n")):
        raise BenchFailed("the cell has no dummies")
    return "\n".join(kept)


# STIMULI

def charge_pulse(node, charge, name="Ikick"):
    """A 10 ns bench current pulse into xdut.NODE that leaves CHARGE on it 100 ns after sampling
    at the 49.6 MHz clock."""
    start = 2.9e-6 + 2 / 49.6e6 + 100e-9
    current = charge / 10e-9
    return (f"{name} 0 xdut.{node} pwl(0 0 {start:.9g} 0 {start + 0.5e-9:.9g} {current:.6g} "
            f"{start + 10e-9:.9g} {current:.6g} {start + 10.5e-9:.9g} 0)")


# RUN

def simulate(folder, name, text, timeout=60):
    """Run one deck with one ngspice thread; any error, or a crash, fails the run."""
    deck = folder / name
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchFailed(f"ngspice failed (exit {done.returncode}), see {folder / 'run.log'}")
    return log


def read_figures(log, names):
    printed = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log, re.M):
        printed.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise BenchFailed(f"{name} printed {len(values)} times")
        try:
            result[name] = float(values[0])
        except ValueError:
            raise BenchFailed(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(result[name]):
            raise BenchFailed(f"{name} = {values[0]}")
    return result
