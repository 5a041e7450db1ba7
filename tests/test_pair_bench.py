import math
import os
import re
import statistics
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate, without_dummies
from dinramp import netlist, primitives

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
CASES = ROOT / "tests" / "cases" / "pair"
FIGURES = {"pair_n_m": "n_offset_mv", "pair_p_m": "p_offset_mv"}
CELLS = tuple(FIGURES)
STUBS = {name: (CASES / f"{name}_stub.spice").read_text() for name in CELLS}

# The stubs' current difference is straight, so the crossing is interpolated exactly between
# the 20 uV steps and a known offset off the sweep grid reads within a microvolt.
TOLERANCE_MV = 0.001


# NETLISTS

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    found = [cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name in CELLS]
    assert sorted(cell.name for cell in found) == sorted(CELLS)
    return {cell.name: netlist.write(cell, folder).read_text() for cell in found}


@pytest.fixture(scope="module")
def records():
    return {cell.name: cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name in CELLS}


def side_lines(text, gate):
    lines = [line for line in text.split("\n") if line.startswith("X") and line.split()[2] == gate]
    assert len(lines) == 8, f"expected eight fingers on {gate}, found {len(lines)}"
    return lines


# MODELS

def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


# BENCH RUN

def bench_text(folder, netlists, section, seed, parameters=()):
    """The deck with the section's own includes in place of its .lib, as sign-off runs it."""
    lines, pointed = localise(DECK, section, {name: folder / f"{name}.spice" for name in CELLS}, seed)
    assert pointed == set(netlists), f"the deck includes {sorted(pointed)}, not {sorted(netlists)}"
    control = lines.index(".control")
    return "\n".join([*lines[:control], *parameters, *lines[control:]])


def run_deck(folder, text, netlists):
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell_text in netlists.items():
        if cell_text is not None:
            (folder / f"{name}.spice").write_text(cell_text)
    log = simulate(folder, "pair.sp", text, timeout=300)
    if "Doing analysis at TEMP = 27" not in log:
        raise BenchFailed("no analysis at 27 C in the log")
    return log


def run_stub(folder, netlists=None, **options):
    """Run benches/pair.sp at tt on the stub pairs. An option such as n_inp_shift=1e-3 or
    p_inn_strength=1.02 sets one side of one stub; a cell given as None is left out."""
    values = {f"stub_{kind}_{side}_{name}": 0.0 if name == "shift" else 1.0
              for kind in "np" for side in ("inp", "inn") for name in ("shift", "strength")}
    for name, value in options.items():
        assert f"stub_{name}" in values, f"the stub has no option {name}"
        values[f"stub_{name}"] = value
    netlists = dict(STUBS, **(netlists or {}))
    parameters = [f".param {name}={value:.9g}" for name, value in values.items()]
    log = run_deck(folder, bench_text(folder, netlists, "tt", None, parameters), netlists)
    return read_figures(log, FIGURES.values())


# NOMINAL PAIRS

def test_nominal_pairs_read_no_offset(tmp_path):
    figures = run_stub(tmp_path)
    assert abs(figures["n_offset_mv"]) < 0.001
    assert abs(figures["p_offset_mv"]) < 0.001


# KNOWN OFFSETS
# A source of v positive at the port leaves that side's gates v low, so the pair
# balances at INP - INN = v on the INP side and -v on the INN side.

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("gate,millivolts,expected", [("INP", 1.51, 1.51), ("INN", 1.51, -1.51),
                                                      ("INP", -0.73, -0.73), ("INN", -0.73, 0.73)])
def test_series_source_reads_its_value(tmp_path, cell, gate, millivolts, expected):
    kind = cell.split("_")[1]
    figures = run_stub(tmp_path, **{f"{kind}_{gate.lower()}_shift": millivolts * 1e-3})
    other = next(name for name in CELLS if name != cell)
    assert figures[FIGURES[cell]] == pytest.approx(expected, abs=TOLERANCE_MV)
    assert abs(figures[FIGURES[other]]) < 0.001


# LIMIT EDGES
# The sigma is judged by sign-off, so these only show that the figure resolves the
# 2.0 mV limit on the right side.

@pytest.mark.parametrize("millivolts,outside", [(2.01, True), (1.99, False)], ids=["2.01mV", "1.99mV"])
def test_offset_near_limit_lands_on_its_side(tmp_path, millivolts, outside):
    figures = run_stub(tmp_path, n_inp_shift=millivolts * 1e-3)
    assert (figures["n_offset_mv"] > 2.0) is outside


# WIDENED SIDES
# A side 2 % wider, here a stub side 2 % stronger, carries more current at equal gates, so the
# pair balances with that side's gate lower for the nfet and higher for the pfet. The stub
# carries 0.4 uA a side at 40 mV of overdrive, so the stronger side balances at 40 mV / 1.02,
# 0.784 mV from the other.

@pytest.mark.parametrize("cell,gate,sign", [("pair_n_m", "INP", -1), ("pair_n_m", "INN", 1),
                                            ("pair_p_m", "INP", 1), ("pair_p_m", "INN", -1)])
def test_widened_side_moves_the_offset_its_way(tmp_path, cell, gate, sign):
    figures = run_stub(tmp_path, **{f"{cell.split('_')[1]}_{gate.lower()}_strength": 1.02})
    assert figures[FIGURES[cell]] == pytest.approx(sign * 40 * (1 - 1 / 1.02), abs=TOLERANCE_MV)


# BROKEN NETLISTS

@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "side_cut"])
def test_broken_netlist_fails_the_run(tmp_path, damage):
    text = STUBS["pair_n_m"]
    broken = {
        "missing": None,
        "truncated": text[: len(text) // 2],
        "garbled": (CASES / "pair_n_m_garbled.spice").read_text(),
        "side_cut": (CASES / "pair_n_m_side_cut.spice").read_text(),
    }[damage]
    with pytest.raises(BenchFailed):
        run_stub(tmp_path, {"pair_n_m": broken})


# PELGROM ESTIMATE
# Each finger of nfet_01v8 and pfet_01v8 draws its own threshold shift, sw_mm_vth0
# times a unit gaussian over sqrt(W L), and the nfet scales it by a small geometry
# factor. A side of n fingers averages n draws, and the offset is the difference of
# two sides, so sigma = sqrt(2 / n) times the sigma of one finger.

def kit_finger_sigma(device, width, length):
    """Sigma in volts of one finger's threshold shift, evaluated from the kit's own expressions."""
    constants = (kit_folder() / "continuous" / "models_global.spice").read_text()
    models = (kit_folder() / "continuous" / "models_fet.spice").read_text()
    model = f"sky130_fd_pr__{device}"
    found = re.search(rf"^\+ sw_mm_vth0_{model} = (\S+)", constants, re.M)
    block = re.search(rf"^\.subckt\s+{model}\s+d g s b\b(.*?)^\.ends", models, re.S | re.M)
    if found is None or block is None:
        raise LookupError(f"no mismatch parameter or subcircuit for {model} in {kit_folder()}")
    expressions = dict(re.findall(r"^\+\s*(swx_vth|delvto)\s*=\s*\{(.+)\}\s*$", block[1], re.M))
    if "delvto" not in expressions:
        raise LookupError(f"no delvto expression in {model}")

    class Names(dict):
        def __missing__(self, key):
            if key.startswith("sw_") and not key.startswith("sw_mm_"):
                return 0.0
            raise KeyError(key)

    def shift(draw):
        names = Names(l=length, w=width, mult=1, mismatch_factor=1, MC_MM_SWITCH=1, sqrt=math.sqrt,
                      AGAUSS=lambda mean, deviation, sigmas: mean + draw * deviation / sigmas)
        names[f"sw_mm_vth0_{model}"] = float(found[1])
        if "swx_vth" in expressions:
            names["swx_vth"] = eval(expressions["swx_vth"], {"__builtins__": {}}, names)
        return eval(expressions["delvto"], {"__builtins__": {}}, names)

    return shift(1.0) - shift(0.0)


def pelgrom_offset_mv(record, cell_text):
    fingers = len(side_lines(cell_text, "INP"))
    return 1000 * math.sqrt(2 / fingers) * kit_finger_sigma(record.device, record.width, record.length)


# The nfet finger is 3.356 mV um / sqrt(4 um x 1.5 um) = 1.370 mV times its geometry
# factor 1.0707, so 1.467 mV. The pfet finger is 5.856 mV um / sqrt(6 um2) = 2.391 mV
# with no factor. Eight fingers a side give sqrt(2 / 8) of that.

def test_pelgrom_arithmetic_from_the_kit(cells, records):
    assert pelgrom_offset_mv(records["pair_n_m"], cells["pair_n_m"]) == pytest.approx(0.7335, rel=0.002)
    assert pelgrom_offset_mv(records["pair_p_m"], cells["pair_p_m"]) == pytest.approx(1.1954, rel=0.002)


def replicated_bench(folder, netlists, copies, seed):
    """The deck at tt with mismatch on, with its two pairs repeated so one run holds every sample."""
    head, tail = bench_text(folder, netlists, "tt_mm", seed).split("\n.control", 1)
    pair_line = re.compile(r"^(Itail_[np]|Xpair_[np]|Vdrain_[np][np])\s")
    private = re.compile(r"\b(Itail_[np]|Xpair_[np]|Vdrain_[np][np]|[np]_source|[np]_dp|[np]_dn)\b")
    lines = [line for line in head.split("\n") if not pair_line.match(line)]
    pairs = [line for line in head.split("\n") if pair_line.match(line)]
    assert len(pairs) == 8, f"expected eight pair lines in the deck, found {len(pairs)}"
    for copy in range(copies):
        lines += [private.sub(rf"\g<1>_{copy}", line) for line in pairs]

    # Steps of 2 mV from -8 mV to 8 mV, more than 6 sigma of either pair. The crossings move
    # by under 0.1 uV from the 20 uV step, and an offset outside the sweep fails its measure.
    assert re.search(r"^dc Vdifferential \S+ \S+ \S+$", tail, re.M), "the deck has no dc sweep of Vdifferential"
    lines += [".control", "dc Vdifferential -8 8 2"]
    for copy in range(copies):
        for kind in "np":
            lines.append(f"let {kind}_difference_{copy} = i(vdrain_{kind}p_{copy}) - i(vdrain_{kind}n_{copy})")
            lines.append(f"meas dc {kind}_offset_mv_{copy} when {kind}_difference_{copy}=0")
    lines += [".endc", ".end"]
    return "\n".join(lines)


# Forty samples leave the sigma about 11 % uncertain, so the band of 0.7 to 1.3 is
# wide enough to hold and still catches a factor of sqrt(2). The dummies, on the body rail
# with no current, are left out of the copies to save their setup time.

def test_mismatch_sigma_agrees_with_pelgrom(cells, records, tmp_path):
    copies = 40
    active = {name: without_dummies(text) for name, text in cells.items()}
    text = replicated_bench(tmp_path, active, copies, seed=1)
    log = run_deck(tmp_path, text, active)
    for kind in "np":
        names = [f"{kind}_offset_mv_{copy}" for copy in range(copies)]
        offsets = list(read_figures(log, names).values())
        assert min(offsets) < 0 < max(offsets)
        estimate = pelgrom_offset_mv(records[f"pair_{kind}_m"], cells[f"pair_{kind}_m"])
        assert 0.7 < statistics.stdev(offsets) / estimate < 1.3
