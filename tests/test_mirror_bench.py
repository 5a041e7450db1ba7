import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from dinramp import netlist, primitives

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases" / "mirror"
FIGURES = ("n_copy_error_pct", "p_copy_error_pct", "n_copy_error_signed_pct")
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|aborted|interrupted|could not|unable to open|"
                    r"too (few|many) parameters|unknown subckt|no such|timestep too small", re.I | re.M)
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n"

# The mirror's own systematic error at tt is about 0.04 %, well inside this; a
# factor of 2 or a swapped sign lands at least 0.98 % from the hand value.
TOLERANCE_PCT = 0.2


class BenchFailed(Exception):
    pass


# NETLISTS

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    wanted = ("mirror_n_m", "mirror_p_m")
    found = [cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name in wanted]
    assert sorted(cell.name for cell in found) == sorted(wanted)
    return {cell.name: netlist.write(cell, folder).read_text() for cell in found}


@pytest.fixture(scope="module")
def finger_width():
    widths = {cell.width for cell in primitives.load(ROOT / "cells" / "primitives.toml")
              if cell.name in ("mirror_n_m", "mirror_p_m")}
    assert len(widths) == 1
    return widths.pop()


def widen(text, prefix, width):
    pattern = re.compile(rf"^(X{prefix}\d+ .* )W=\S+", re.M)
    result, count = pattern.subn(rf"\g<1>W={width:g}", text)
    assert count == 4, f"expected four {prefix} fingers, found {count}"
    return result


def add_finger(text, prefix):
    last = re.findall(rf"^X{prefix}\d+ .*$", text, re.M)
    assert len(last) == 4, f"expected four {prefix} fingers, found {len(last)}"
    return text.replace(last[-1], f"{last[-1]}\n{last[-1].replace(f'X{prefix}4 ', f'X{prefix}5 ', 1)}")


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


# BENCH RUN

def run_bench(folder, netlists):
    """Run benches/mirror.sp at tt on the given cell texts; a cell given as None is left out."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.items():
        if text is not None:
            (folder / f"{name}.spice").write_text(text)

    # Swap the deck's .lib for the section's own includes, as sign-off does:
    # ngspice reads a .lib section about ten times slower.
    lines, pointed = [], set()
    for line in DECK.read_text().split("\n"):
        include = re.fullmatch(r"\.include\s+\S*/(mirror_[np]_m)\.spice\s*", line)
        if re.match(r"\.lib\s", line):
            lines += [*model_cards("tt"), ".temp 27"]
        elif include:
            lines.append(f".include {folder / include[1]}.spice")
            pointed.add(include[1])
        else:
            lines.append(line)
    assert pointed == set(netlists), f"the deck includes {sorted(pointed)}, not {sorted(netlists)}"
    deck = folder / "mirror.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(SPICE_INIT)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchFailed(f"ngspice failed (exit {done.returncode}), see {folder / 'run.log'}")
    if "Doing analysis at TEMP = 27" not in log:
        raise BenchFailed("no operating point at 27 C in the log")

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        figures.setdefault(name, []).append(value)
    result = {}
    for name in FIGURES:
        values = figures.get(name, [])
        if len(values) != 1:
            raise BenchFailed(f"{name} printed {len(values)} times")
        try:
            result[name] = float(values[0])
        except ValueError:
            raise BenchFailed(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(result[name]):
            raise BenchFailed(f"{name} = {values[0]}")
    return result


# NOMINAL CELLS

def test_nominal_mirrors_meet_the_limit(cells, tmp_path):
    figures = run_bench(tmp_path, cells)
    assert figures["n_copy_error_pct"] < 1.0
    assert figures["p_copy_error_pct"] < 1.0
    assert figures["n_copy_error_pct"] == pytest.approx(abs(figures["n_copy_error_signed_pct"]), abs=1e-9)


# KNOWN RATIOS
# Every nfet finger of one side 2 % wider: the output gains 1.02 or 1/1.02 over the input.

@pytest.mark.parametrize("prefix,gain", [("MOUT1_", 1.02), ("MREF", 1 / 1.02)], ids=["output", "reference"])
def test_widened_nfet_side_moves_the_signed_figure_by_hand_value(cells, finger_width, tmp_path, prefix, gain):
    widened = dict(cells, mirror_n_m=widen(cells["mirror_n_m"], prefix, 1.02 * finger_width))
    figures = run_bench(tmp_path, widened)
    expected = 100 * (gain - 1)
    assert figures["n_copy_error_signed_pct"] == pytest.approx(expected, abs=TOLERANCE_PCT)
    assert figures["n_copy_error_pct"] == pytest.approx(abs(expected), abs=TOLERANCE_PCT)
    assert figures["p_copy_error_pct"] < 0.1


@pytest.mark.xfail(strict=True, reason="the kit's pfet_01v8 current is far from proportional to W "
                   "(2 % wider output fingers at W=2.5 um give 1.06 %, and W=5 um carries 1.27 times "
                   "the current of W=2.5 um at tt), so ratios are drawn as repeated units")
def test_widened_pfet_output_moves_the_figure_by_hand_value(cells, finger_width, tmp_path):
    widened = dict(cells, mirror_p_m=widen(cells["mirror_p_m"], "MOUT1_", 1.02 * finger_width))
    figures = run_bench(tmp_path, widened)
    assert figures["p_copy_error_pct"] == pytest.approx(2.0, abs=TOLERANCE_PCT)


# A fifth output finger of the same size copies 5/4 in both cells, whatever the
# width law of the model.

def test_fifth_output_finger_copies_five_quarters(cells, tmp_path):
    grown = {name: add_finger(text, "MOUT1_") for name, text in cells.items()}
    figures = run_bench(tmp_path, grown)
    assert figures["n_copy_error_signed_pct"] == pytest.approx(25.0, rel=0.02)
    assert figures["p_copy_error_pct"] == pytest.approx(25.0, rel=0.02)


# LIMIT EDGES

@pytest.mark.parametrize("gain,outside", [(1.012, True), (1.008, False)], ids=["1.2pct", "0.8pct"])
def test_output_error_near_limit_lands_on_its_side(cells, finger_width, tmp_path, gain, outside):
    widened = dict(cells, mirror_n_m=widen(cells["mirror_n_m"], "MOUT1_", gain * finger_width))
    figures = run_bench(tmp_path, widened)
    assert (figures["n_copy_error_pct"] > 1.0) is outside


# BROKEN NETLISTS

@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_broken_netlist_fails_the_run(cells, tmp_path, damage):
    text = cells["mirror_n_m"]
    broken = {
        "missing": None,
        "truncated": text[: len(text) // 2],
        "garbled": (CASES / "mirror_n_m_garbled.spice").read_text(),
    }[damage]
    with pytest.raises(BenchFailed):
        run_bench(tmp_path, dict(cells, mirror_n_m=broken))
