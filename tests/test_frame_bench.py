import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, charge_pulse, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "frame.sp"
NETLISTS = ROOT / "build" / "spice"
FIGURES = ("time_us", "td_ns", "supply_ua", "gate_low_margin_v", "gate_high_margin_v")


def run(folder, vin=None, extra=(), comparator=None):
    """benches/frame.sp at tt, with the section's own includes as sign-off runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = {name: NETLISTS / f"{name}.spice" for name in ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")}
    if comparator is not None:
        includes["comparator"] = comparator
    lines = []
    for line in localise(DECK, "tt", includes)[0]:
        if vin is not None and re.fullmatch(r"\.param vin=\S+\s*", line):
            lines.append(f".param vin={vin}")
        elif line.strip() == ".control":
            lines += [*extra, line]
        else:
            lines.append(line)
    log = simulate(folder, "frame.sp", "\n".join(lines), timeout=300)
    return read_figures(log, FIGURES)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frame")
    cases = {
        "nominal": {},
        "half_scale": {"vin": 0.55},
        "leak": {"extra": ["Rleak vdd_dut 0 1.8meg"]},
        "gb_down": {"extra": [charge_pulse("gb", -60e-15)]},
        "gb_up": {"extra": [charge_pulse("gb", 120e-15)]},
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder / name, **options) for name, options in cases.items()}
    return {name: future.result() for name, future in futures.items()}


# SECOND METHODS

def test_supply_current_against_the_branch_sum(runs):
    # Reference share 50 nA, the common-mode sink 0.7 uA (the tail gives what the sink takes),
    # stage 2 0.3 uA, the output stage's sink 0.1 uA until the decision, and the vbn and VCAS
    # branches 50 nA each.
    hand_ua = 0.05 + 0.70 + 0.30 + 0.10 + 0.05 + 0.05
    assert runs["nominal"]["supply_ua"] == pytest.approx(hand_ua, rel=0.15)


def test_a_known_leak_adds_its_current(runs):
    added = runs["leak"]["supply_ua"] - runs["nominal"]["supply_ua"]
    assert added == pytest.approx(1.0, abs=0.01)


def test_half_scale_decides_earlier_by_the_ramp_time(runs):
    slope_v_per_us = 49.6 / 1024
    earlier_us = runs["nominal"]["time_us"] - runs["half_scale"]["time_us"]
    assert earlier_us == pytest.approx(0.5 / slope_v_per_us, rel=0.02)


def test_nominal_frame_meets_the_rows(runs):
    figures = runs["nominal"]
    assert figures["time_us"] < 25.0
    assert figures["supply_ua"] < 2.0
    assert figures["gate_low_margin_v"] > 0 and figures["gate_high_margin_v"] > 0


# NODE RANGE
# The nominal frame has g1 lowest and ga highest. Charge on gb moves it by about 7 mV a fC,
# past g1 for -60 fC and past ga for 120 fC, so the margins must follow gb instead.

def test_gate_low_margin_follows_the_lowest_gate(runs):
    moved = runs["nominal"]["gate_low_margin_v"] - runs["gb_down"]["gate_low_margin_v"]
    assert moved > 0.05


def test_gate_high_margin_follows_the_highest_gate(runs):
    moved = runs["nominal"]["gate_high_margin_v"] - runs["gb_up"]["gate_high_margin_v"]
    assert moved > 0.05


# BROKEN INPUT

def test_missing_comparator_netlist_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run(tmp_path, comparator=tmp_path / "absent.spice")
