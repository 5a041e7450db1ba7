import re
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate
from dinramp import netlist, primitives

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror_multi.sp"
CELL = "mirror_multi_n_m"
FIGURES = ("out1_copy_error_pct", "out2_copy_error_pct", "out3_copy_error_pct")
VDD = 1.8
INPUT_CURRENT = 0.4e-6
SWEEP = (0.3, 1.15)

# The cell's own error is under 0.1 % and common to the three outputs. A swapped
# ratio or a factor of 2 lands tens of percent from every hand value below.
TOLERANCE_PCT = 0.2


@pytest.fixture(scope="module")
def cell_text(tmp_path_factory):
    [cell] = [cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name == CELL]
    assert cell.counts() == {"REF": 4, "OUT1": 4, "OUT2": 2, "OUT3": 1} and cell.fingers == 2
    return netlist.write(cell, tmp_path_factory.mktemp("cell")).read_text()


def run(folder, text, stimuli=()):
    folder.mkdir(parents=True, exist_ok=True)
    if text is not None:
        (folder / f"{CELL}.spice").write_text(text)
    lines = []
    for line in localise(DECK, "tt", {CELL: folder / f"{CELL}.spice"})[0]:
        lines += [*stimuli, line] if line.strip() == ".control" else [line]
    log = simulate(folder, "mirror_multi.sp", "\n".join(lines))
    if log.count("Doing analysis at TEMP = 27") != 1:
        raise BenchFailed("expected one sweep at 27 C in the log")
    return read_figures(log, FIGURES)


def fingers_of(text, output):
    return re.findall(rf"^XM{output}_\d+ .*$", text, re.M)


def test_outputs_share_the_cell_error_and_meet_the_limit(cell_text, tmp_path):
    figures = run(tmp_path, cell_text)
    assert max(figures.values()) < 1.0
    assert figures["out1_copy_error_pct"] == pytest.approx(figures["out3_copy_error_pct"], abs=0.01)


# KNOWN RATIOS
# OUT3 has two fingers against the reference's eight: one finger less copies 1/8, not 1/4.
# OUT2 has four: a fifth copies 5/8, not 1/2.

def test_missing_out3_finger_reads_half_its_current(cell_text, tmp_path):
    fingers = fingers_of(cell_text, "OUT3")
    assert len(fingers) == 2
    figures = run(tmp_path, cell_text.replace(fingers[-1] + "\n", ""))
    assert figures["out3_copy_error_pct"] == pytest.approx(50.0, abs=1.0)
    assert figures["out1_copy_error_pct"] < 1.0 and figures["out2_copy_error_pct"] < 1.0


def test_fifth_out2_finger_reads_five_quarters(cell_text, tmp_path):
    fingers = fingers_of(cell_text, "OUT2")
    assert len(fingers) == 4
    extra = fingers[-1].replace("XMOUT2_4 ", "XMOUT2_5 ", 1)
    figures = run(tmp_path, cell_text.replace(fingers[-1], fingers[-1] + "\n" + extra))
    assert figures["out2_copy_error_pct"] == pytest.approx(25.0, rel=0.02)
    assert figures["out1_copy_error_pct"] < 1.0 and figures["out3_copy_error_pct"] < 1.0


# LIMIT EDGES
# At 0.4 uA the nfet current grows about 1.05 times as fast as W, so OUT1 fingers 1.2 %
# wider read past 1 % and 0.8 % wider read inside it.

@pytest.mark.parametrize("gain,outside", [(1.012, True), (1.008, False)], ids=["1.2pct", "0.8pct"])
def test_out1_error_near_limit_lands_on_its_side(cell_text, tmp_path, gain, outside):
    widened = re.sub(r"^(XMOUT1_\d+ .* )W=(\S+)", lambda match: f"{match[1]}W={float(match[2]) * gain:g}",
                     cell_text, flags=re.M)
    figures = run(tmp_path, widened)
    assert (figures["out1_copy_error_pct"] > 1.0) is outside


# WORST POINT
# A resistor from OUT3 to a rail adds V/R, so the worst point sits at the end the rail picks.

@pytest.mark.parametrize("rail,end", [("0", SWEEP[1]), ("vdd", SWEEP[0])], ids=["ground_high_end", "supply_low_end"])
def test_worst_point_follows_the_leak(cell_text, tmp_path, rail, end):
    percent = 5.0
    across = abs({"0": 0.0, "vdd": VDD}[rail] - end)
    resistance = across / (percent / 100 * 0.25 * INPUT_CURRENT)
    figures = run(tmp_path, cell_text, [f"Rleak out3 {rail} {resistance:.6g}"])
    assert figures["out3_copy_error_pct"] == pytest.approx(percent, abs=TOLERANCE_PCT)


# BROKEN INPUT

@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_broken_netlist_fails_the_run(cell_text, tmp_path, damage):
    broken = {"missing": None, "truncated": cell_text[: len(cell_text) // 2]}[damage]
    with pytest.raises(BenchFailed):
        run(tmp_path, broken)
