import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "conversion"

spec = importlib.util.spec_from_file_location("conversion_bench", ROOT / "benches" / "conversion.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ideal_levels(step=bench.LSB):
    return bench.VREFL + step * numpy.arange(bench.CODES - 1)


# TRIM CODE

def test_code_of_rounds_to_the_nearest_fine_step():
    assert bench.code_of(bench.units_of(47, 27)) == (47, 27)
    assert bench.code_of(42 + 47 + 27.4 / 42) == (47, 27)
    assert bench.code_of(42 + 47 + 27.6 / 42) == (47, 28)


def test_code_of_clamps_at_both_ends():
    assert bench.code_of(41.0) == (0, 0)
    assert bench.code_of(42 + 127 + 63 / 42 + 5) == (127, 63)


def test_slow_span_raises_the_code_and_fast_span_lowers_it():
    slow = bench.calibrated(47, 27, 1065.6, 61.0, 9.0)
    fast = bench.calibrated(47, 27, 990.0, 61.0, 9.0)
    assert bench.units_of(*slow[:2]) > bench.units_of(47, 27) > bench.units_of(*fast[:2])
    # the slope follows the units, so the new span is 1024 within half a fine step
    for code, span in ((slow, 1065.6), (fast, 990.0)):
        new_span = span * bench.units_of(47, 27) / bench.units_of(*code[:2])
        assert new_span == pytest.approx(1024, abs=1024 * 0.5 / 42 / 89)


def test_offset_against_a_hand_count():
    # At span 1024 the code stays. The reference column decides 1 ns + 61.0 + 9.0 clocks after
    # the edge that lowers RESET, so it reads 70.
    assert bench.calibrated(47, 27, 1024.0, 61.0, 9.0) == (47, 27, 70)
    # A slope 10 % faster brings VREFL 6.1 clocks sooner
    coarse, fine, offset = bench.calibrated(47, 27, 1126.4, 61.0, 9.0)
    ratio = bench.units_of(47, 27) / bench.units_of(coarse, fine)
    assert offset == math.floor(0.0496 + 61.0 * ratio + 9.0) == 64


@pytest.mark.parametrize("span,low,delay", [(0, 61, 9), (1024, 0, 9), (1024, 61, -1), (-5, 61, 9)])
def test_calibration_out_of_range_fails(span, low, delay):
    with pytest.raises(bench.BenchError):
        bench.calibrated(47, 27, span, low, delay)


# LINEARITY

def test_ideal_levels_read_zero():
    inl, dnl, missing = bench.linearity(ideal_levels())
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9) and missing == 0


@pytest.mark.parametrize("width,past", [(1.51, True), (1.49, False), (0.49, True), (0.51, False)])
def test_one_wide_or_narrow_code_lands_on_its_side_of_the_dnl_limit(width, past):
    widths = numpy.ones(bench.CODES - 2)
    widths[400] = width
    widths[600] = 2 - width
    levels = numpy.concatenate([[0.0], numpy.cumsum(widths)]) * bench.LSB
    _, dnl, missing = bench.linearity(levels)
    assert (dnl > 0.5) == past
    assert missing == 0


def test_a_code_without_width_is_missing():
    widths = numpy.ones(bench.CODES - 2)
    widths[300] = 0.0
    widths[301] = 2.0
    levels = numpy.concatenate([[0.0], numpy.cumsum(widths)]) * bench.LSB
    _, dnl, missing = bench.linearity(levels)
    assert missing == 1 and dnl == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [ideal_levels()[:-1], numpy.append(ideal_levels()[:-1], numpy.nan),
                                    ideal_levels()[::-1]])
def test_garbled_levels_fail(levels):
    with pytest.raises(bench.BenchError):
        bench.linearity(levels)


def read_case(name):
    rows = [line.split() for line in (CASES / name).read_text().split("\n")[2:] if line.strip()]
    table = numpy.array(rows, dtype=float)
    return table[:, 0], table[:, 1]


def test_inl_of_the_bowed_ramp_against_its_hand_fit():
    # The case bows by 2.0 LSB against the chord of codes 1 and 1023 (its generator says how).
    times, ramp = read_case("bowed_ramp.txt")
    levels = bench.transition_levels(times, ramp, 0.0, 0, 0.0)
    inl, dnl, missing = bench.linearity(levels)
    assert inl == pytest.approx(2.0, abs=0.01)
    # the step changes by 4 bow/1022 from end to end, so 0.0078 LSB at most
    assert dnl == pytest.approx(4 * 2.0 / 1022, abs=0.002)
    assert missing == 0


def test_transition_levels_follow_the_delay_and_offset():
    times = numpy.linspace(0, 30e-6, 3001)
    ramp = 48.4e3 * times
    plain = bench.transition_levels(times, ramp, 0.0, 60, 0.0)
    delayed = bench.transition_levels(times, ramp, 0.0, 60, 100e-9)
    later = bench.transition_levels(times, ramp, 0.0, 61, 0.0)
    assert plain[0] == pytest.approx(48.4e3 * (146 + 60 + 1) * bench.PERIOD)
    assert numpy.allclose(plain - delayed, 48.4e3 * 100e-9)
    assert numpy.allclose(later - plain, 48.4e3 * bench.PERIOD)


def test_transition_levels_past_the_recorded_ramp_fail():
    times = numpy.linspace(0, 20e-6, 2001)
    with pytest.raises(bench.BenchError):
        bench.transition_levels(times, 48.4e3 * times, 0.0, 60, 0.0)


# LATCHED FRAMES

FRAME_LINE = "frame 1 reference 1090 codes " + " ".join(str(code) for code in range(500, 516))


def test_frame_lines_are_read():
    frames = bench.read_frames("noise\n" + FRAME_LINE + "\nmore\n", 1)
    assert frames[0][0] == 1090 and frames[0][1][1] == 500 and frames[0][1][16] == 515


@pytest.mark.parametrize("output,count", [(FRAME_LINE.replace("1090", "x"), 1), (FRAME_LINE.rsplit(" ", 1)[0], 1),
                                          (FRAME_LINE, 2), ("", 1)])
def test_garbled_or_missing_frames_fail(output, count):
    with pytest.raises(bench.BenchError):
        bench.read_frames(output, count)


def test_first_rise_interpolates_and_keeps_to_its_window():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 0.0, 1.0, 0.0, 1.0])
    assert bench.first_rise(times, values, 0.5, 0.0, 4.5) == pytest.approx(1.5)
    assert bench.first_rise(times, values, 0.5, 2.5, 4.5) == pytest.approx(3.5)
    assert bench.first_rise(times, values, 2.0, 0.0, 4.5) is None


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_waves(tmp_path / "check.txt")


def test_wave_file_with_other_columns_fails(tmp_path):
    (tmp_path / "check.txt").write_text("time v(ramp)\n" + "0 0\n" * 200)
    with pytest.raises(bench.BenchError):
        bench.read_waves(tmp_path / "check.txt")


# COMMAND

def test_unknown_mode_is_refused(capsys):
    assert bench.main(["sweep"]) == 2


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["linearity"]) == 1


def test_killed_ngspice_names_the_signal(tmp_path, monkeypatch):
    def killed(command, cwd, stdout, stderr):
        stdout.write("Circuit: conversion bench\n")
        return bench.subprocess.CompletedProcess(command, -9)
    monkeypatch.setattr(bench.subprocess, "run", killed)
    with pytest.raises(bench.BenchError, match="killed by signal 9"):
        bench.simulate(tmp_path, "check", "* deck\n.end\n")


def test_ngspice_error_line_is_named(tmp_path):
    deck = "error deck\nV1 a 0 1\nM1 a a 0 0 nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match=r"\(exit 1, first error: Error on line 3"):
        bench.simulate(tmp_path, "check", deck)


def test_hand_count_of_a_straight_ramp():
    # 48.4 mV/us from RESET falling, with 170 ns of delay: VREFL decides 59.67 clocks after the
    # edge, so the offset is 59, and 52.4 mV decides 62.1 clocks after it, which reads 3.
    times = numpy.linspace(0, 25e-6, 25001)
    fall = bench.RESET_CLOCKS * bench.PERIOD
    ramp = numpy.maximum(times - fall, 0) * 48.4e3
    clocks = (0.0524 / 48.4e3 + 170e-9) / bench.PERIOD
    assert math.floor((0.05 / 48.4e3 + 170e-9) / bench.PERIOD) == 59
    assert bench.hand_count(times, ramp, 0.0524, 59, 170e-9) == math.floor(clocks) - 59 == 3


def test_hand_count_without_a_full_ramp_fails():
    times = numpy.linspace(0, 25e-6, 25001)
    with pytest.raises(bench.BenchError):
        bench.hand_count(times, numpy.full_like(times, 0.5), 0.0524, 59, 170e-9)


def test_committed_bowed_ramp_matches_its_generator(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(CASES / "make_bowed_ramp.py"), str(tmp_path / "ramp.txt")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ramp.txt").read_text() == (CASES / "bowed_ramp.txt").read_text()


# FRAMES

def test_linearity_frame_holds_fifteen_mid_scale_columns():
    reference, inputs = bench.FRAMES["linearity"][0]
    mid = [column for column, level in inputs.items() if abs(level - 0.55) < 2 * bench.LSB]
    assert reference == bench.VREFH and len(mid) == 15 and inputs[bench.FULL_COLUMN] == bench.VREFH


def test_conversion_frames_step_one_column_beside_a_steady_one():
    (first_reference, first), (second_reference, second) = bench.FRAMES["conversion"]
    assert (first_reference, second_reference) == (bench.VREFL, bench.VREFH)
    assert (first[bench.STEP_COLUMN], second[bench.STEP_COLUMN]) == (bench.VREFL, bench.VREFH)
    assert first[bench.FULL_COLUMN] == second[bench.FULL_COLUMN] == bench.VREFH
    assert first[1] == pytest.approx(0.0524) and first[2] == pytest.approx(1.0476)
    assert sorted(first) == sorted(second) == list(range(1, bench.COLUMNS + 1))


def test_frame_slope_of_a_straight_ramp():
    times = numpy.linspace(0, 26e-6, 26001)
    ramp = numpy.maximum(times - bench.RESET_CLOCKS * bench.PERIOD, 0) * 48.4e3
    assert bench.frame_slope(times, ramp, 0) == pytest.approx(48.4e3, rel=1e-4)
