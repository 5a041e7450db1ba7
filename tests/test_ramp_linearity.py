import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CASES = Path(__file__).resolve().parent / "cases" / "ramp"
CELLS = ("mirror_ramp_p", "mirror_fine_p", "mirror_p_m", "caparray_l", "ring_dnw_reset", "ramp",
         "mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")
LSB = 1.0 / 1024

LINEARITY_FIGURES = ("ramp_inl_lsb", "ramp_dnl_lsb", "ramp_slope_v_per_us")
CODE_FIGURES = ("ramp_coarse_code", "ramp_fine_code")
HANDOVER_FIGURES = ("start_reference_low_lsb", "start_reference_high_lsb", "handover_settle_lsb",
                    "handover_difference_lsb")

# Rows of our own
INL_LIMIT = 0.5
DNL_LIMIT = 0.1
BOW_LIMIT = 0.1
HANDOVER_LIMIT = 0.1

RETURN_LINE = "Vreturn vss_ramp 0 0"

# STUBS
# tests/cases/ramp/make_ramp_stubs.py writes the stand-ins for the generator and the comparator.
# The stub ramp's current is u (42 + coarse + fine / 42) into its own Cramp and the columns'
# stand-in, and its output conductance bows the ramp by a set figure.
STUBS = {"ramp": CASES / "ramp_stub.spice", "comparator": CASES / "comparator_stub.spice"}
STUB_TEXT = STUBS["ramp"].read_text()
STUB_UNIT = float(re.search(r"^Btrimmed VDD IBN I = (\S+)\*v\(units,VSS\)$", STUB_TEXT, re.M)[1])
STUB_FARAD = float(re.search(r"^Cramp RAMP VSS (\S+)p$", STUB_TEXT, re.M)[1]) * 1e-12 + 6.7e-12
STUB_PEDESTAL_LSB = float(re.search(r"^Breset RAMP VSS I = \(v\(RAMP,VSS\) - ([^)\s]+)\)", STUB_TEXT, re.M)[1]) / LSB


def stubs(ramp="ramp_stub", **netlists):
    return STUBS | {"ramp": CASES / f"{ramp}.spice"} | netlists


def localised(deck, replace=None, netlists=None):
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in CELLS} | dict(netlists or {})
    replace = dict(replace or {})
    lines = []
    for line in localise(BENCHES / deck, "tt", includes)[0]:
        lines.append(replace.pop(line, line))
    if replace:
        raise BenchFailed(f"{deck} has no line {next(iter(replace))!r}")
    return "\n".join(lines)


def post(folder):
    """benches/ramp_linearity.py on the samples in folder, as sign-off runs it."""
    done = subprocess.run([sys.executable, "benches/ramp_linearity.py"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)
    if done.returncode != 0:
        raise BenchFailed(f"the post script failed: {done.stderr.strip()}")
    return read_figures(done.stdout, LINEARITY_FIGURES)


def post_on_case(folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{name}.txt", folder / "ramp_samples.txt")
    return post(folder)


def run_bow(folder, replace=None, netlists=None):
    """benches/ramp_bow.sp at tt after its calibration, with the netlists given in place of the cells'."""
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "ramp_bow.sp", localised("ramp_bow.sp", replace, netlists), timeout=600)
    return read_figures(log, CODE_FIGURES) | post(folder)


def run_calibration(folder, replace=None):
    """The calibration of benches/ramp_bow.sp alone on the stub: its codes, and the trim sources'
    levels at a second operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = localised("ramp_bow.sp", replace, stubs()).split("\n")
    end = lines.index("print ramp_coarse_code ramp_fine_code") + 1
    levels = [f"let level{bit} = v(trim{bit})" for bit in range(13)]
    lines = lines[:end] + ["save all", "op", *levels, "print " + " ".join(f"level{bit}" for bit in range(13)), ".endc", ".end"]
    log = simulate(folder, "calibration.sp", "\n".join(lines), timeout=300)
    return read_figures(log, [*CODE_FIGURES, *(f"level{bit}" for bit in range(13))])


def run_handover(folder, replace=None, netlists=None):
    """benches/ramp_handover.sp at tt on the stubs, with all 17 columns."""
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "ramp_handover.sp", localised("ramp_handover.sp", replace, stubs(**(netlists or {}))),
                   timeout=60)
    return read_figures(log, HANDOVER_FIGURES)


def ground_offset(low_frame_lsb, high_frame_lsb):
    """The ramp generator's VSS moved against the columns' VSS, in LSB, in each frame. The frame
    is told by the reference column's input, which the deck alters between frames."""
    low, high = (value * LSB for value in (low_frame_lsb, high_frame_lsb))
    return {RETURN_LINE: f"Breturn vss_ramp 0 V=(v(vin_reference) > 0.5 ? {high:.6g} : {low:.6g})"}


# STUB BOW EITHER SIDE OF THE LIMIT

@pytest.fixture(scope="module")
def bow(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp_bow")
    return {case: run_bow(folder / case, netlists=stubs(f"ramp_stub_bow_{case}")) for case in ("past", "inside")}


def test_bow_bench_just_past_the_limit(bow):
    # A bow of 0.105 and of -0.095 LSB. The fit's end points lie about a step inside 0.05 V and
    # 1.05 V, which takes about 0.2 % off the hand figure.
    assert bow["past"]["ramp_inl_lsb"] == pytest.approx(0.105, rel=0.01)
    assert bow["past"]["ramp_inl_lsb"] > BOW_LIMIT
    assert bow["inside"]["ramp_inl_lsb"] == pytest.approx(0.095, rel=0.01)
    assert bow["inside"]["ramp_inl_lsb"] < BOW_LIMIT


# CALIBRATED SLOPE
# The stub's unit current is known, so the slope follows from the code the deck sets. The slope
# of the generator itself is checked against a hand figure in tests/test_ramp_trim.py.

@pytest.mark.parametrize("case", ["past", "inside"])
def test_slope_against_the_calibrated_current(bow, case):
    figures = bow[case]
    units = 42 + figures["ramp_coarse_code"] + figures["ramp_fine_code"] / 42
    assert figures["ramp_slope_v_per_us"] == pytest.approx(STUB_UNIT * units / STUB_FARAD * 1e-6, rel=1e-3)


def test_calibration_brings_the_slope_near_one_lsb_a_clock(bow):
    # A fine step is 1/42 of a unit in about 90 units
    assert bow["past"]["ramp_slope_v_per_us"] == pytest.approx(LSB * 49.6e6 * 1e-6, rel=1e-3)


TYPICAL_LINE = ".param c_typical={8.76p*cap_scale}"


@pytest.mark.parametrize("scale,coarse,fine", [(3.0, 127, 63), (1 / 3, 0, 0)])
def test_calibration_stops_at_the_ends_of_the_trim_range(tmp_path, scale, coarse, fine):
    figures = run_calibration(tmp_path, {TYPICAL_LINE: f".param c_typical={{{8.76 * scale:.6g}p*cap_scale}}"})
    assert figures["ramp_coarse_code"] == coarse
    assert figures["ramp_fine_code"] == fine


def test_calibration_sets_each_trim_bit(tmp_path):
    figures = run_calibration(tmp_path)
    code = (int(figures["ramp_coarse_code"]) << 6) | int(figures["ramp_fine_code"])
    assert 0 < code < 2 ** 13
    for bit in range(13):
        assert figures[f"level{bit}"] == pytest.approx(1.8 * ((code >> bit) & 1), abs=1e-6), f"TRIM{bit}"


# ARITHMETIC ON SYNTHETIC RAMPS
# 10 mV steps, made by tests/cases/make_ramp_cases.py

@pytest.mark.parametrize("name", ["bow_up", "bow_down"])
def test_bow_of_either_sign_reads_its_peak(tmp_path, name):
    figures = post_on_case(tmp_path, name)
    assert figures["ramp_inl_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ramp_slope_v_per_us"] == pytest.approx(0.01 * 49.6, rel=1e-6)


def test_bow_just_past_the_limit(tmp_path):
    assert post_on_case(tmp_path / "past", "bow_past_limit")["ramp_inl_lsb"] > INL_LIMIT
    assert post_on_case(tmp_path / "inside", "bow_inside_limit")["ramp_inl_lsb"] < INL_LIMIT


def test_step_just_past_the_limit(tmp_path):
    assert post_on_case(tmp_path / "past", "step_past_limit")["ramp_dnl_lsb"] == pytest.approx(0.105, abs=1e-6)
    assert post_on_case(tmp_path / "inside", "step_inside_limit")["ramp_dnl_lsb"] == pytest.approx(0.095, abs=1e-6)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_inl_takes_the_larger_bump(tmp_path, order):
    assert post_on_case(tmp_path, f"bumps_{order}")["ramp_inl_lsb"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_dnl_takes_the_larger_step(tmp_path, order):
    assert post_on_case(tmp_path, f"steps_{order}")["ramp_dnl_lsb"] == pytest.approx(0.08, abs=1e-6)


@pytest.mark.parametrize("name", ["garbled", "short"])
def test_broken_samples_fail(tmp_path, name):
    with pytest.raises(BenchFailed):
        post_on_case(tmp_path, name)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(BenchFailed):
        post(tmp_path)


def test_missing_ramp_netlist_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run_bow(tmp_path, netlists={"ramp": tmp_path / "absent.spice"})


# HAND-OVER ARITHMETIC ON THE STUBS
# The stub ramp is held at its pedestal above its own VSS, which each case moves against the
# columns' VSS to place the start levels (low frame, high frame, in LSB). Sign-off judges
# handover_settle and handover_difference on the generator at every corner.

HANDOVER_CASES = {
    "settle_past_low_larger": (0.105, 0.04),
    "settle_past_high_larger": (-0.04, -0.105),
    "settle_inside": (0.03, 0.095),
    "difference_past_rising": (-0.05, 0.055),
    "difference_past_falling": (0.055, -0.05),
    "difference_inside": (0.05, -0.045),
}


@pytest.fixture(scope="module")
def handover(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp_handover")
    return {name: run_handover(folder / name, ground_offset(*(level - STUB_PEDESTAL_LSB for level in levels)))
            for name, levels in HANDOVER_CASES.items()}


def assert_row(value, expected):
    assert value == pytest.approx(expected, abs=1e-4)
    assert (value > HANDOVER_LIMIT) is (expected > HANDOVER_LIMIT)


@pytest.mark.parametrize("name,settle", [
    ("settle_past_low_larger", 0.105), ("settle_past_high_larger", 0.105), ("settle_inside", 0.095)])
def test_settle_just_past_the_limit(handover, name, settle):
    assert_row(handover[name]["handover_settle_lsb"], settle)


@pytest.mark.parametrize("name,difference", [
    ("difference_past_rising", 0.105), ("difference_past_falling", 0.105), ("difference_inside", 0.095)])
def test_difference_just_past_the_limit_with_the_frames_swapped(handover, name, difference):
    assert_row(handover[name]["handover_difference_lsb"], difference)


def test_settle_takes_the_larger_frame_in_both_orders(handover):
    orders = set()
    for name, (low, high) in HANDOVER_CASES.items():
        figures = handover[name]
        assert figures["handover_settle_lsb"] == pytest.approx(max(abs(low), abs(high)), abs=1e-4), name
        orders.add(abs(low) > abs(high))
    assert orders == {True, False}


def test_start_level_follows_the_ramp_ground(handover):
    for name, (low, high) in HANDOVER_CASES.items():
        assert handover[name]["start_reference_low_lsb"] == pytest.approx(low, abs=1e-4), name
        assert handover[name]["start_reference_high_lsb"] == pytest.approx(high, abs=1e-4), name


def test_missing_comparator_netlist_fails_the_handover(tmp_path):
    with pytest.raises(BenchFailed):
        run_handover(tmp_path, netlists={"comparator": tmp_path / "absent.spice"})
