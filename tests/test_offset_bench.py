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
STUB = CASES / "comparator_stub.spice"
CELLS = ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")
LSB = 1.0 / 1024
CLOCK = 1 / 49.6e6

# The deck's 1 ns step reads a known shift up to 0.02 LSB away from a 0.5 ns step, so 0.03 LSB
# holds and still tells a shift from its double or its opposite.
TOLERANCE_LSB = 0.03

# The real runs take 3 ns steps. Against the deck's 1 ns the known shift and the charge read
# under 0.001 LSB apart and the pair's shift 0.011 LSB apart.
REAL_STEP = "3n"

# The stub's tanh edge and RC leave its figure within 0.0005 LSB of the hand value
STUB_TOLERANCE_LSB = 0.002


# DECK

def deck_text(folder, vin_shift=None, step=None, parameters=()):
    """benches/offset.sp at tt nominal, with its includes pointing at the folder's netlists, and
    the given parameters and largest time step where they are given."""
    base, included = localise(DECK, "tt", {name: folder / f"{name}.spice" for name in CELLS})
    lines, transients = [], 0
    for line in base:
        transient = re.fullmatch(r"\.tran (\S+) (\S+)( 0 \S+)?\s*", line)
        if vin_shift is not None and re.fullmatch(r"Vin vin 0 \{vin\}\s*", line):
            lines += ["Vin vin_source 0 {vin}", f"Vtest_series vin vin_source {vin_shift}"]
        elif transient:
            lines += [*parameters, line if step is None else f".tran {transient[1]} {transient[2]} 0 {step}"]
            transients += 1
        else:
            lines.append(line)
    assert sorted(included) == sorted(CELLS), f"the deck includes {sorted(included)}"
    assert transients == 1, f"the deck has {transients} lines .tran STEP STOP"
    text = "\n".join(lines)
    if vin_shift is not None:
        assert "Vtest_series" in text, "the deck has no line Vin vin 0 {vin} to put a source after"
    return text


def run(folder, vin_shift=None, cells=None, step=None, parameters=()):
    """One run at tt; cells maps a cell to its text, or to None to leave its netlist out."""
    folder.mkdir(parents=True, exist_ok=True)
    texts = {name: (NETLISTS / f"{name}.spice").read_text() for name in CELLS}
    texts.update(cells or {})
    for name, text in texts.items():
        if text is not None:
            (folder / f"{name}.spice").write_text(text)
    log = simulate(folder, "offset.sp", deck_text(folder, vin_shift, step, parameters), timeout=300)
    return read_figures(log, ["column_lsb"])["column_lsb"]


def stub(offset_lsb=0.0, late=0.0):
    """The stub comparator's options: its offset in LSB, and its delay past the deck's typical one."""
    parameters = [f".param stub_offset={offset_lsb * LSB:.9g}", f".param stub_delay={{delay_typical+{late:.9g}}}"]
    return {"cells": {"comparator": STUB.read_text()}, "parameters": parameters}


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

STUB_OFFSETS = {"past": 1.01, "inside": 0.99, "negative_inside": -0.99, "negative_past": -1.01}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    cases = {
        "nominal": {"step": REAL_STEP},
        "plus_1mv": {"vin_shift": "1m", "step": REAL_STEP},
        "pair_shifted": {"cells": {"pair_p_m": shifted_pair(1.175)}, "step": REAL_STEP},
        "gate_charged": {"cells": {"comparator": charged_comparator()}, "step": REAL_STEP},
        "stub": stub(),
        "stub_plus_1mv": {**stub(), "vin_shift": "1m"},
        "stub_minus_1mv": {**stub(), "vin_shift": "-1m"},
        "stub_late": stub(late=CLOCK),
    }
    cases.update({f"stub_{name}": stub(offset) for name, offset in STUB_OFFSETS.items()})
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder / name, **options) for name, options in cases.items()}
    return {name: future.result() for name, future in futures.items()}


# KNOWN SHIFTS
# A source in series with VIN, positive at the comparator, moves the decision level by its
# own value, and the deck still subtracts the unshifted VIN.

def test_series_source_moves_the_figure_by_its_value(runs):
    moved = runs["plus_1mv"] - runs["nominal"]
    assert moved == pytest.approx(1e-3 / LSB, abs=TOLERANCE_LSB)


@pytest.mark.parametrize("case,millivolts", [("stub_plus_1mv", 1.0), ("stub_minus_1mv", -1.0)])
def test_series_source_moves_the_stub_figure_by_its_value(runs, case, millivolts):
    moved = runs[case] - runs["stub"]
    assert moved == pytest.approx(millivolts * 1e-3 / LSB, abs=STUB_TOLERANCE_LSB)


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


# STUB FIGURES
# The stub's OUT also rises once during auto-zero, which the figure must skip.

def test_stub_at_the_typical_delay_reads_zero(runs):
    assert runs["stub"] == pytest.approx(0.0, abs=STUB_TOLERANCE_LSB)


def test_one_clock_of_extra_delay_reads_one_lsb(runs):
    # The slope is one LSB a clock
    assert runs["stub_late"] - runs["stub"] == pytest.approx(1.0, abs=STUB_TOLERANCE_LSB)


@pytest.mark.parametrize("name", STUB_OFFSETS)
def test_offset_near_limit_lands_on_its_side(runs, name):
    offset = STUB_OFFSETS[name]
    assert runs[f"stub_{name}"] == pytest.approx(offset, abs=STUB_TOLERANCE_LSB)
    assert (abs(runs[f"stub_{name}"]) > 1.0) is name.endswith("past")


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
