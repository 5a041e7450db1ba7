import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "frame.sp"
NETLISTS = ROOT / "build" / "spice"
STUB = ROOT / "tests" / "cases" / "frame" / "comparator_stub.spice"
FIGURES = ("time_us", "td_ns", "supply_ua", "gate_low_margin_v", "gate_high_margin_v")
GATES = ("g1", "g2", "ga", "gb", "vl")

VDD = 1.8
VIN = 1.05
SLOPE = 49.6e6 / 1024
RELEASE = 2.9e-6 + 2 / 49.6e6

# The real runs take 20 ns steps. Against the deck's 2 ns the nominal frame decides 8 ns later
# and reads 0.002 uA more, far inside the tolerances of the second methods.
REAL_STEP = "20n"


def run(folder, vin=None, extra=(), comparator=None, step=None):
    """benches/frame.sp at tt, with the section's own includes as sign-off runs it, at the given
    time step in place of the deck's own where one is given."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = {name: NETLISTS / f"{name}.spice" for name in ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")}
    if comparator is not None:
        includes["comparator"] = comparator
    lines, steps = [], 0
    for line in localise(DECK, "tt", includes)[0]:
        transient = re.fullmatch(r"tran \S+ (\S+)( 0 \S+)?\s*", line)
        if vin is not None and re.fullmatch(r"\.param vin=\S+\s*", line):
            lines.append(f".param vin={vin}")
        elif step is not None and transient:
            lines.append(f"tran {step} {transient[1]}")
            steps += 1
        elif line.strip() == ".control":
            lines += [*extra, line]
        else:
            lines.append(line)
    assert step is None or steps == 1, f"the deck has {steps} lines tran STEP STOP"
    log = simulate(folder, "frame.sp", "\n".join(lines), timeout=300)
    return read_figures(log, FIGURES)


# STUB CASES
# In case k gate k is the lowest and gate k + 2 the highest, with the other gates 50 mV apart,
# so every gate leads once each way and every two gates meet in both orders. The first two
# cases put both margins and the supply current just past and just inside their limits.

STUB_CASES = {
    # name: lowest gate (V), highest gate (V), supply (A), delay (s)
    "past": (-0.201, 2.001, 2.01e-6, 150e-9),
    "inside": (-0.199, 1.999, 1.99e-6, 300e-9),
    "middle_a": (0.10, 1.50, 1.20e-6, 100e-9),
    "middle_b": (0.25, 1.65, 0.80e-6, 200e-9),
    "middle_c": (0.40, 1.30, 0.50e-6, 250e-9),
}


def stub_parameters(name, delay=None):
    lowest, highest, supply, case_delay = STUB_CASES[name]
    delay = case_delay if delay is None else delay
    first = list(STUB_CASES).index(name)
    values = {"stub_supply": supply, "stub_delay": delay}
    for index, gate in enumerate(GATES):
        values[f"stub_{gate}_low"] = lowest + 0.05 * ((index - first) % len(GATES))
        values[f"stub_{gate}_high"] = highest - 0.05 * ((index - first - 2) % len(GATES))
    return [f".param {key}={value:.9g}" for key, value in values.items()]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frame")
    cases = {
        "nominal": {"step": REAL_STEP},
        "half_scale": {"vin": 0.55, "step": REAL_STEP},
        "leak": {"comparator": STUB, "extra": [*stub_parameters("middle_a"), "Rleak vdd_dut 0 1.8meg"]},
    }
    cases.update({name: {"comparator": STUB, "extra": stub_parameters(name)} for name in STUB_CASES})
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


def test_half_scale_decides_earlier_by_the_ramp_time(runs):
    earlier_us = runs["nominal"]["time_us"] - runs["half_scale"]["time_us"]
    assert earlier_us == pytest.approx(0.5 / SLOPE * 1e6, rel=0.02)


def test_nominal_frame_meets_the_rows(runs):
    figures = runs["nominal"]
    assert figures["time_us"] < 25.0
    assert figures["supply_ua"] < 2.0
    assert figures["gate_low_margin_v"] > 0 and figures["gate_high_margin_v"] > 0


# SUPPLY CURRENT

@pytest.mark.parametrize("name", STUB_CASES)
def test_supply_current_reads_the_stub_current(runs, name):
    assert runs[name]["supply_ua"] == pytest.approx(STUB_CASES[name][2] * 1e6, abs=1e-4)


def test_a_known_leak_adds_its_current(runs):
    added = runs["leak"]["supply_ua"] - runs["middle_a"]["supply_ua"]
    assert added == pytest.approx(1.0, abs=1e-3)


def test_current_near_limit_lands_on_its_side(runs):
    assert runs["past"]["supply_ua"] > 2.0
    assert runs["inside"]["supply_ua"] < 2.0


# DECISION
# The stub's RAMP load completes the bench's ramp capacitance, so RAMP crosses VIN at VIN over
# the slope after RESET falls, and OUT follows by the stub's delay.

@pytest.mark.parametrize("name", STUB_CASES)
def test_decision_reads_the_crossing_and_the_delay(runs, name):
    delay = STUB_CASES[name][3]
    assert runs[name]["td_ns"] == pytest.approx(delay * 1e9, abs=0.5)
    assert runs[name]["time_us"] == pytest.approx((RELEASE + VIN / SLOPE + delay) * 1e6, abs=0.002)


# NODE RANGE

@pytest.mark.parametrize("name", STUB_CASES)
def test_gate_low_margin_follows_the_lowest_gate(runs, name):
    lowest = STUB_CASES[name][0]
    assert runs[name]["gate_low_margin_v"] == pytest.approx(lowest + 0.2, abs=1e-6)


@pytest.mark.parametrize("name", STUB_CASES)
def test_gate_high_margin_follows_the_highest_gate(runs, name):
    highest = STUB_CASES[name][1]
    assert runs[name]["gate_high_margin_v"] == pytest.approx(VDD + 0.2 - highest, abs=1e-6)


def test_margins_near_zero_land_on_their_side(runs):
    assert runs["past"]["gate_low_margin_v"] < 0 and runs["past"]["gate_high_margin_v"] < 0
    assert runs["inside"]["gate_low_margin_v"] > 0 and runs["inside"]["gate_high_margin_v"] > 0


# BROKEN INPUT

def test_missing_comparator_netlist_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run(tmp_path, comparator=tmp_path / "absent.spice")


def test_comparator_that_never_decides_fails_the_run(tmp_path):
    # OUT rises only a few mV in the frame behind a 100 us delay, while RAMP still crosses VIN
    with pytest.raises(BenchFailed):
        run(tmp_path, comparator=STUB, extra=stub_parameters("middle_a", delay=100e-6))
