import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
NETLISTS = ROOT / "build" / "spice"
CASES = ROOT / "tests" / "cases" / "offset"
CELLS = ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")
LSB = 1.0 / 1024

# The deck's 1 ns step reads a known shift up to 0.02 LSB away from a 0.5 ns step, so 0.03 LSB
# holds and still tells a shift from its double or its opposite.
TOLERANCE_LSB = 0.03


# DECK

def deck_text(folder, vin_shift=None):
    """benches/offset.sp at tt nominal, with its includes pointing at the folder's netlists."""
    base, included = localise(DECK, "tt", {name: folder / f"{name}.spice" for name in CELLS})
    lines = []
    for line in base:
        if vin_shift is not None and re.fullmatch(r"Vin vin 0 \{vin\}\s*", line):
            lines += ["Vin vin_source 0 {vin}", f"Vtest_series vin vin_source {vin_shift}"]
        else:
            lines.append(line)
    assert sorted(included) == sorted(CELLS), f"the deck includes {sorted(included)}"
    text = "\n".join(lines)
    if vin_shift is not None:
        assert "Vtest_series" in text, "the deck has no line Vin vin 0 {vin} to put a source after"
    return text


def run(folder, vin_shift=None, cells=None):
    """One run at tt; cells maps a cell to its text, or to None to leave its netlist out."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: (NETLISTS / f"{name}.spice").read_text() for name in CELLS}
    texts.update(cells or {})
    for name, text in texts.items():
        if text is not None:
            (folder / f"{name}.spice").write_text(text)
    log = simulate(folder, "offset.sp", deck_text(folder, vin_shift), timeout=300)
    return read_figures(log, ["column_lsb"])["column_lsb"]


# TEST COPIES OF THE CELLS

def shifted_pair(millivolts):
    """pair_p_m with a source in series with every INP finger, positive at the port."""
    text = (NETLISTS / "pair_p_m.spice").read_text()
    fingers = [line for line in text.split("\n") if line.startswith("X") and line.split()[2] == "INP"]
    assert len(fingers) == 8, f"expected eight INP fingers, found {len(fingers)}"
    for line in fingers:
        words = line.split()
        words[2] = "INP_SHIFTED"
        text = text.replace(line, " ".join(words))
    return re.sub(r"^\.ends", f"Vtest_shift INP INP_SHIFTED {millivolts}m\n.ends", text, count=1, flags=re.M)


CHARGE = 1e-15


def charged_comparator():
    """The comparator with 10 nA into its signal gate for 100 ns after auto-zero, 1 fC in all."""
    text = (NETLISTS / "comparator.spice").read_text()
    source = "Itest_charge VSS g1 pwl(0 0 3.0u 0 3.001u 10n 3.1u 10n 3.101u 0)"
    charged = re.sub(r"^\.ends", f"{source}\n.ends", text, count=1, flags=re.M)
    assert charged != text, "the comparator netlist has no .ends"
    return charged


def kit_cs_farad():
    """Cs, the caparray_m TOPA units between x and g1, from the kit's MiM model at tt."""
    parameters = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
                  / "parameters_cap_nom.spice").read_text()
    area = float(re.search(r"^\.param sw_cap_mim_ca = \{(\S+?)\+", parameters, re.M)[1])
    bias_um = 1e6 * float(re.search(r"^\.param sw_cap_mim_dw = \{(\S+?)\+", parameters, re.M)[1])
    comparator = (NETLISTS / "comparator.spice").read_text()
    assert re.search(r"^Xcp x VSS g1 VSS caparray_m$", comparator, re.M), "Cs is not TOPA of Xcp from x to g1"
    array = (NETLISTS / "caparray_m.spice").read_text()
    units = re.findall(r"^XCTOPA_\d+ TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$", array, re.M)
    assert len(units) == 4, f"expected four TOPA units, found {len(units)}"
    return sum(area * (float(width) + bias_um) * (float(length) + bias_um) for width, length in units)


# RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    cases = {
        "nominal": {},
        "plus_1mv": {"vin_shift": "1m"},
        "minus_1mv": {"vin_shift": "-1m"},
        "pair_shifted": {"cells": {"pair_p_m": shifted_pair(1.175)}},
        "gate_charged": {"cells": {"comparator": charged_comparator()}},
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder / name, **options) for name, options in cases.items()}
    return {name: future.result() for name, future in futures.items()}


# KNOWN SHIFTS
# A source in series with VIN, positive at the comparator, moves the decision level by its
# own value, and the deck still subtracts the unshifted VIN.

@pytest.mark.parametrize("case,millivolts", [("plus_1mv", 1.0), ("minus_1mv", -1.0)])
def test_series_source_moves_the_figure_by_its_value(runs, case, millivolts):
    moved = runs[case] - runs["nominal"]
    assert moved == pytest.approx(millivolts * 1e-3 / LSB, abs=TOLERANCE_LSB)


# A charge Q put on the signal gate after auto-zero must be taken back through Cs alone,
# because every other capacitance of g1 goes to a node that is back at its auto-zero level
# at the decision. The decision level therefore falls by Q/Cs, 1.26 mV for 1 fC on 792 fF.
# Switch charge injection enters the figure this way.

def test_charge_on_the_signal_gate_reads_charge_over_cs(runs):
    moved = runs["gate_charged"] - runs["nominal"]
    assert moved == pytest.approx(-CHARGE / kit_cs_farad() / LSB, abs=TOLERANCE_LSB)


# PAIR OFFSET
# The pair bench gives 1.175 mV sigma for pair_p_m. Without auto-zero that sigma would reach
# the ramp divided by the gate attenuation of about 0.47, so 2.5 mV or 2.6 LSB. Auto-zero
# stores it on the gates, so one sigma in series with a side moves the figure by almost nothing.

def test_pair_offset_of_one_sigma_is_cancelled_by_auto_zero(runs):
    assert abs(runs["pair_shifted"] - runs["nominal"]) < 0.05


# BROKEN NETLISTS

@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "port_lost"])
def test_broken_comparator_netlist_fails_the_run(tmp_path, damage):
    text = (NETLISTS / "comparator.spice").read_text()
    broken = {
        "missing": None,
        "truncated": text[: len(text) // 2],
        "garbled": (CASES / "comparator_garbled.spice").read_text(),
        "port_lost": (CASES / "comparator_port_lost.spice").read_text(),
    }[damage]
    with pytest.raises(BenchFailed):
        run(tmp_path, cells={"comparator": broken})
