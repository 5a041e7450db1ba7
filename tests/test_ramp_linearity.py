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


def run_linearity(folder, netlists=None):
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, "ramp_linearity.sp", localised("ramp_linearity.sp", netlists=netlists), timeout=1200)
    return post(folder)


def run_handover(folder, replace=None, netlists=None):
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "ramp_handover.sp", localised("ramp_handover.sp", replace, netlists), timeout=1200)
    return read_figures(log, HANDOVER_FIGURES)


def ground_offset(both_lsb=0.0, high_frame_lsb=0.0, low_frame_lsb=0.0):
    """The ramp generator's VSS moved against the columns' VSS, in LSB, in both frames or one."""
    volts = (f"{both_lsb * LSB:.6g} + {high_frame_lsb * LSB:.6g}*(vreference > 0.5)"
             f" + {low_frame_lsb * LSB:.6g}*(vreference < 0.5)")
    return {RETURN_LINE: f"Vreturn vss_ramp 0 {{{volts}}}"}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The linearity run and the nominal hand-over frames side by side, because both are long."""
    folder = tmp_path_factory.mktemp("ramp_benches")
    with ThreadPoolExecutor(max_workers=2) as pool:
        linearity = pool.submit(run_linearity, folder / "linearity")
        nominal = pool.submit(run_handover, folder / "handover_nominal")
        return {"linearity": linearity.result(), "handover_nominal": nominal.result()}


@pytest.fixture(scope="module")
def linearity(benches):
    return benches["linearity"]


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


# LINEARITY AT TT

@pytest.mark.xfail(strict=True, reason="listed miss: the ramp's INL under 17 comparator columns reads 3.4 LSB at tt "
                                       "against 0.5 LSB, a bow that the generator on a linear 6.8 pF load does not "
                                       "show (0.03 LSB), so it comes from the columns' input networks (P2)")
def test_ramp_inl_meets_its_row(linearity):
    assert linearity["ramp_inl_lsb"] <= INL_LIMIT


def test_ramp_dnl_meets_its_row(linearity):
    assert linearity["ramp_dnl_lsb"] <= DNL_LIMIT


def test_slope_against_the_trimmed_current(linearity):
    # u about 4.7 nA, I_t = u (42 + 42 + 28/42), into 8.9 pF
    hand_v_per_us = 4.7e-9 * (42 + 42 + 28 / 42) / 8.9e-12 * 1e-6
    assert linearity["ramp_slope_v_per_us"] == pytest.approx(hand_v_per_us, rel=0.05)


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
        run_linearity(tmp_path, netlists={"ramp": tmp_path / "absent.spice"})


# HAND-OVER AT TT

def test_handover_settles_to_its_row(handover):
    assert handover["nominal"]["handover_settle_lsb"] <= HANDOVER_LIMIT


def test_handover_difference_meets_its_row(handover):
    assert handover["nominal"]["handover_difference_lsb"] <= HANDOVER_LIMIT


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
