import re
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate
from dinramp import netlist, primitives

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "caparray.sp"
CASES = ROOT / "tests" / "cases" / "caparray"
CELL = "caparray_m"
FIGURES = ("c_topa_ff", "c_topb_ff", "c_bot_ff", "ratio_error_pct")
LIMIT_PCT = 0.5

# KIT MODEL
# The combined library's sky130_fd_pr__cap_mim_m3_1 (continuous/models_capacitors.spice) is
# sw_cap_mim_ca * (W + dw) * (L + dw) with dw = sw_cap_mim_dw, so the perimeter enters as
# ca * dw * (W + L), with ca * dw * dw besides. The values are those of
# continuous/parameters_cap_{nom,high,low}.spice.
CAP_CORNERS = {"tt": (2.0, 0.15), "hh": (2.23, 0.245), "ll": (1.78, 0.055)}

# Leaving out the width bias moves a half by 3 %, and the kit's older area and perimeter model
# (libs.ref, 2.0 fF/um2 and 0.19 fF/um) by 0.3 %, so 0.1 % tells each of them from this one.
HAND_TOLERANCE = 0.001


def unit_ff(width, length, section="tt"):
    area_ff_per_um2, bias_um = CAP_CORNERS[section]
    return area_ff_per_um2 * (width + bias_um) * (length + bias_um)


# NETLISTS

@pytest.fixture(scope="module")
def cell():
    [found] = [cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name == CELL]
    assert found.counts() == {"TOPA": 4, "TOPB": 4}
    return found


@pytest.fixture(scope="module")
def cell_text(cell, tmp_path_factory):
    return netlist.write(cell, tmp_path_factory.mktemp("cell")).read_text()


def units_of(text, group):
    return re.findall(rf"^XC{group}_\d+ .*$", text, re.M)


def run(folder, text, section="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / f"{CELL}.spice").write_text(text)
    lines, _ = localise(DECK, section, {CELL: folder / f"{CELL}.spice"})
    log = simulate(folder, "caparray.sp", "\n".join([*lines[:1], ".param vdd=1.8", *lines[1:]]))
    if log.count("Doing analysis at TEMP = 27") != 1:
        raise BenchFailed("expected one AC run at 27 C in the log")
    return read_figures(log, FIGURES)


# HAND VALUE
# At tt one unit is 2.0 * (9.8 + 0.15) * (9.8 + 0.15) = 198.005 fF, 192.08 fF of area and
# 5.925 fF from the width bias, so a half of four units is 792.02 fF.

@pytest.mark.parametrize("section", list(CAP_CORNERS))
def test_half_matches_the_kit_model_by_hand(cell, cell_text, tmp_path, section):
    half = 4 * unit_ff(cell.width, cell.length, section)
    figures = run(tmp_path, cell_text, section)
    assert figures["c_topa_ff"] == pytest.approx(half, rel=HAND_TOLERANCE)
    assert figures["c_topb_ff"] == pytest.approx(half, rel=HAND_TOLERANCE)
    assert figures["c_bot_ff"] == pytest.approx(2 * half, rel=HAND_TOLERANCE)


def test_hand_value_at_tt_is_792_ff(cell):
    assert 4 * unit_ff(cell.width, cell.length) == pytest.approx(792.02, abs=0.005)


def test_nominal_halves_match(cell_text, tmp_path):
    assert run(tmp_path, cell_text)["ratio_error_pct"] < 0.001


# KNOWN RATIOS
# Three TOPB units against four TOPA units read 4/3 - 1, three TOPA units against four
# TOPB units read 1 - 3/4.

@pytest.mark.parametrize("group,expected", [("TOPB", 100 / 3), ("TOPA", 25.0)], ids=["topb_short", "topa_short"])
def test_missing_unit_reads_its_ratio(cell_text, tmp_path, group, expected):
    units = units_of(cell_text, group)
    assert len(units) == 4
    figures = run(tmp_path, cell_text.replace(units[-1] + "\n", ""))
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=0.01)


# LIMIT EDGES
# One unit of a half grows by four times the growth wanted for the half, which the model
# gives by W + dw growing in the same proportion.

@pytest.mark.parametrize("group", ["TOPA", "TOPB"])
@pytest.mark.parametrize("growth,outside", [(0.006, True), (0.004, False)], ids=["0.6pct", "0.4pct"])
def test_error_near_limit_lands_on_its_side(cell, cell_text, tmp_path, group, growth, outside):
    bias_um = CAP_CORNERS["tt"][1]
    width = (cell.width + bias_um) * (1 + 4 * growth) - bias_um
    unit = units_of(cell_text, group)[0]
    figures = run(tmp_path, cell_text.replace(unit, re.sub(r"W=\S+", f"W={width:.6f}", unit)))
    expected = 100 * growth if group == "TOPA" else 100 * (1 - 1 / (1 + growth))
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=0.002)
    assert (figures["ratio_error_pct"] > LIMIT_PCT) is outside


# PARASITICS
# A netlist in the form of an extraction holds wiring capacitance to the other half, BOT, VSS
# and the substrate, which is tied to ground through a milliohm. Each half must read its four
# units and every wiring capacitor on its top plate.

def test_extracted_wiring_adds_to_each_half(cell, tmp_path):
    text = (CASES / "caparray_m_wiring.spice").read_text()
    wiring = [(words[1], words[2], float(words[3].rstrip("f")))
              for words in (line.split() for line in text.split("\n")) if words and words[0].startswith("Cw")]
    assert any("untied_substrate" in (low, high) for low, high, _ in wiring)
    units = 4 * unit_ff(cell.width, cell.length)

    def node_ff(node, plates):
        return plates * units + sum(value for low, high, value in wiring if node in (low, high))

    figures = run(tmp_path, text)
    assert figures["c_topa_ff"] == pytest.approx(node_ff("TOPA", 1), abs=0.01)
    assert figures["c_topb_ff"] == pytest.approx(node_ff("TOPB", 1), abs=0.01)
    assert figures["c_bot_ff"] == pytest.approx(node_ff("BOT", 2), abs=0.01)
    expected = 100 * abs(node_ff("TOPA", 1) / node_ff("TOPB", 1) - 1)
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=0.001)


# BROKEN INPUT

@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "empty_half"])
def test_broken_netlist_fails_the_run(cell_text, tmp_path, damage):
    empty_half = cell_text
    for unit in units_of(cell_text, "TOPB"):
        empty_half = empty_half.replace(unit + "\n", "")
    broken = {
        "missing": None,
        "truncated": cell_text[: len(cell_text) // 2],
        "garbled": (CASES / "caparray_m_garbled.spice").read_text(),
        "empty_half": empty_half,
    }[damage]
    with pytest.raises(BenchFailed):
        run(tmp_path, broken)
