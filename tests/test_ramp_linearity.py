import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
HANDOVER_LIMIT = 0.1

RETURN_LINE = "Vreturn vss_ramp 0 0"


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
    """benches/ramp_bow.sp at tt: the generator alone on its linear stand-in, after calibration."""
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "ramp_bow.sp", localised("ramp_bow.sp", replace, netlists), timeout=600)
    return read_figures(log, CODE_FIGURES) | post(folder)


def run_calibration(folder, replace=None):
    """The calibration of benches/ramp_bow.sp alone: its codes, and the trim sources' levels at a
    second operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = localised("ramp_bow.sp", replace).split("\n")
    end = lines.index("print ramp_coarse_code ramp_fine_code") + 1
    levels = [f"let level{bit} = v(trim{bit})" for bit in range(13)]
    lines = lines[:end] + ["save all", "op", *levels, "print " + " ".join(f"level{bit}" for bit in range(13)), ".endc", ".end"]
    log = simulate(folder, "calibration.sp", "\n".join(lines), timeout=300)
    return read_figures(log, [*CODE_FIGURES, *(f"level{bit}" for bit in range(13))])


def run_handover(folder, replace=None, netlists=None):
    """benches/ramp_handover.sp at tt with the reference column and one signal column, for the
    deck's arithmetic. Sign-off runs all 17 columns."""
    folder.mkdir(parents=True, exist_ok=True)
    replace = dict(replace or {})
    replace.update({f"Xcolumn{index} vdd_columns 0 vin_signal ramp az sample ibn out{index} comparator": ""
                    for index in range(2, 17)})
    log = simulate(folder, "ramp_handover.sp", localised("ramp_handover.sp", replace, netlists), timeout=900)
    return read_figures(log, HANDOVER_FIGURES)


def ground_offset(both_lsb=0.0, high_frame_lsb=0.0, low_frame_lsb=0.0):
    """The ramp generator's VSS moved against the columns' VSS, in LSB, in both frames or one.
    The frame is told by the reference column's input, which the deck alters between frames."""
    both, high, low = (value * LSB for value in (both_lsb, high_frame_lsb, low_frame_lsb))
    return {RETURN_LINE: f"Breturn vss_ramp 0 V={both:.6g} + (v(vin_reference) > 0.5 ? {high:.6g} : {low:.6g})"}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The calibrated bow run and the nominal hand-over frames side by side."""
    folder = tmp_path_factory.mktemp("ramp_benches")
    with ThreadPoolExecutor(max_workers=2) as pool:
        bow = pool.submit(run_bow, folder / "bow")
        nominal = pool.submit(run_handover, folder / "handover_nominal")
        return {"bow": bow.result(), "handover_nominal": nominal.result()}


@pytest.fixture(scope="module")
def bow(benches):
    return benches["bow"]


@pytest.fixture(scope="module")
def handover(tmp_path_factory, benches):
    """The nominal pair of frames, and two offset pairs placed from it just past each limit."""
    folder = tmp_path_factory.mktemp("ramp_handover")
    nominal = benches["handover_nominal"]
    low, high = nominal["start_reference_low_lsb"], nominal["start_reference_high_lsb"]
    larger = max(low, high, key=abs)
    # The low frame is moved to the other side of the high frame, so that the frames swap order
    side = -1.0 if low > high else 1.0
    shifts = {"settle_past": math.copysign(0.115, larger) - larger, "difference_past": high + side * 0.105 - low}
    cases = {
        # Both frames move, so that the larger level sits near 0.115 LSB. The level follows the
        # ramp generator's VSS to about 1 % of the shift, which the aim leaves room for.
        "settle_past": ground_offset(both_lsb=shifts["settle_past"]),
        # The low frame alone moves, to 0.105 LSB from the high frame on its other side
        "difference_past": ground_offset(low_frame_lsb=shifts["difference_past"]),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_handover, folder / name, replace) for name, replace in cases.items()}
    return {"nominal": nominal, "shifts": shifts} | {name: future.result() for name, future in futures.items()}


# CALIBRATED SLOPE AT TT
# Sign-off judges ramp_inl, ramp_dnl and ramp_bow at every corner; here the calibration and the
# slope are checked against a hand figure.

def test_slope_against_the_calibrated_current(bow):
    # u = I_ref / 8, about 4.7 nA at tt; the stand-in 6.7 pF, caparray_l 2.06 pF and about 10 fF
    # of drains
    units = 42 + bow["ramp_coarse_code"] + bow["ramp_fine_code"] / 42
    hand_v_per_us = 4.7e-9 * units / (6.7e-12 + 2.06e-12 + 10e-15) * 1e-6
    assert bow["ramp_slope_v_per_us"] == pytest.approx(hand_v_per_us, rel=0.05)


def test_calibration_brings_the_slope_near_one_lsb_a_clock(bow):
    assert bow["ramp_slope_v_per_us"] == pytest.approx(LSB * 49.6e6 * 1e-6, rel=0.05)


TYPICAL_LINE = ".param c_typical={8.76p*cap_scale}"


@pytest.mark.parametrize("scale,coarse,fine", [(3.0, 127, 63), (1 / 3, 0, None)])
def test_calibration_stops_at_the_ends_of_the_trim_range(tmp_path, scale, coarse, fine):
    figures = run_calibration(tmp_path, {TYPICAL_LINE: f".param c_typical={{{8.76 * scale:.6g}p*cap_scale}}"})
    assert figures["ramp_coarse_code"] == coarse
    if fine is not None:
        assert figures["ramp_fine_code"] == fine
    assert 0 <= figures["ramp_fine_code"] <= 63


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


# HAND-OVER ARITHMETIC AT TT
# Sign-off judges handover_settle and handover_difference with all 17 columns at every corner.

def test_settle_just_past_the_limit(handover):
    figures = handover["settle_past"]
    assert figures["handover_settle_lsb"] == pytest.approx(0.115, abs=0.01)
    assert figures["handover_settle_lsb"] > HANDOVER_LIMIT


def test_difference_just_past_the_limit_with_the_frames_swapped(handover):
    figures, nominal = handover["difference_past"], handover["nominal"]
    swapped = figures["start_reference_low_lsb"] > figures["start_reference_high_lsb"]
    assert swapped != (nominal["start_reference_low_lsb"] > nominal["start_reference_high_lsb"])
    assert figures["handover_difference_lsb"] == pytest.approx(0.105, abs=0.005)
    assert figures["handover_difference_lsb"] > HANDOVER_LIMIT


def test_settle_takes_the_larger_frame_in_both_orders(handover):
    for name in ("nominal", "difference_past"):
        figures = handover[name]
        larger = max(abs(figures["start_reference_low_lsb"]), abs(figures["start_reference_high_lsb"]))
        assert figures["handover_settle_lsb"] == pytest.approx(larger, rel=1e-9)
    orders = {handover[name]["start_reference_low_lsb"] > handover[name]["start_reference_high_lsb"]
              for name in ("nominal", "difference_past")}
    assert orders == {True, False}


def test_start_level_follows_the_ramp_ground(handover):
    nominal, shifts = handover["nominal"], handover["shifts"]
    for frame in ("low", "high"):
        moved = handover["settle_past"][f"start_reference_{frame}_lsb"] - nominal[f"start_reference_{frame}_lsb"]
        assert moved == pytest.approx(shifts["settle_past"], rel=0.02)
    moved = handover["difference_past"]["start_reference_low_lsb"] - nominal["start_reference_low_lsb"]
    assert moved == pytest.approx(shifts["difference_past"], rel=0.02)


def test_missing_comparator_netlist_fails_the_handover(tmp_path):
    with pytest.raises(BenchFailed):
        run_handover(tmp_path, netlists={"comparator": tmp_path / "absent.spice"})
