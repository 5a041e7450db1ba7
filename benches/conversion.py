import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp_linearity  # noqa: E402
import slots  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DIGITAL = ROOT / "build" / "rtl" / "conversion_digital.vvp"

# TIMING
# Clock and auto-zero as dinramp.sizing sets them (doc/sizing.md, Timing), in clocks of the frame.
CLOCK_HZ = 49.6e6
PERIOD = 1 / CLOCK_HZ
FRAME_CLOCKS = 1240
AZ_CLOCKS = 144
SAMPLE_CLOCKS = AZ_CLOCKS + 1
RESET_CLOCKS = AZ_CLOCKS + 2
EDGE_DELAY = 1e-9

# The check run holds its last frame open 60 clocks longer, so that a full-scale decision that
# comes after the frame's end is still timed.
OVERRUN_CLOCKS = 60

# RANGE
LSB = 1.0 / 1024
VREFL = 0.05
VREFH = 1.05
TARGET_SPAN = 1024
CODES = 1024
TYPICAL_LOAD = 8.76e-12
COLUMNS = 16

# INPUTS
# Fifteen columns sit a quarter LSB apart around mid-scale, so that they decide together. One
# column holds full scale in every frame, and in the conversion run another steps to it from
# VREFL, so that the two decisions of the second frame differ only by what auto-zero left.
MID_SCALE = [VREFL + 512 * LSB + (index - 7) * LSB / 4 for index in range(15)]
LOW_INPUT = VREFL + 2.4e-3
HIGH_INPUT = VREFH - 2.4e-3
FULL_COLUMN = 3
STEP_COLUMN = 4
CHECKS = {"low": (1, LOW_INPUT, 2), "high": (2, HIGH_INPUT, 1021)}


class BenchError(Exception):
    pass


# FRAMES

def mid_frame(reference, step=None):
    """VREFL or VREFH on the reference, full scale on its column, the step column's level when
    given, and mid-scale inputs on the rest."""
    inputs = {FULL_COLUMN: VREFH}
    if step is not None:
        inputs[STEP_COLUMN] = step
    others = iter(MID_SCALE)
    for column in range(1, COLUMNS + 1):
        if column not in inputs:
            inputs[column] = next(others)
    return reference, dict(sorted(inputs.items()))


def check_frame():
    """The first conversion frame: VREFL on the reference and the step column, and the two
    checked inputs."""
    reference, inputs = mid_frame(VREFL, step=VREFL)
    for column, level, _ in CHECKS.values():
        inputs[column] = level
    return reference, inputs


FRAMES = {"conversion": [check_frame(), mid_frame(VREFH, step=VREFH)], "linearity": [mid_frame(VREFH)]}

# LARGEST STEP
# Both runs take 20 ns. At 50 ns the linearity frame moved ramp_dnl at ss by 0.008 LSB, four times a
# tenth of its margin, and the decisions of the conversion run scatter by about 10 ns at any step
# (doc/conversion.md, accuracy probes).
LARGEST_STEP = {"conversion": "20n", "linearity": "20n"}


# TRIM CODE

def units_of(coarse, fine):
    """Trimmed current in units of I_ref/8, as the trim legs add it up."""
    return 42 + coarse + fine / 42


def code_of(units):
    """Nearest trim code to a current in units, clamped to the trim range."""
    coarse = min(max(math.floor(units - 42), 0), 127)
    fine = min(max(math.floor((units - 42 - coarse) * 42 + 0.5), 0), 63)
    return coarse, fine


def calibrated(coarse, fine, span_clocks, low_clocks, delay_clocks):
    """Trim code and start offset from one short ramp at (coarse, fine): the code scales the
    current by span/1024, and the offset is the count at which the reference column would
    decide at VREFL with the new slope. low_clocks is the ramp's time from RESET falling to
    VREFL and delay_clocks the decision delay, both in clocks."""
    if not (span_clocks > 0 and low_clocks > 0 and delay_clocks >= 0):
        raise BenchError(f"calibration run out of range: span {span_clocks}, low {low_clocks}, delay {delay_clocks}")
    new_coarse, new_fine = code_of(units_of(coarse, fine) * span_clocks / TARGET_SPAN)
    ratio = units_of(coarse, fine) / units_of(new_coarse, new_fine)
    start = EDGE_DELAY / PERIOD + low_clocks * ratio + delay_clocks
    return new_coarse, new_fine, math.floor(start)


# DECKS

TRIM_NETS = [f"trim{k}" for k in range(12, -1, -1)]
INPUT_NETS = [f"vin{k}" for k in range(1, COLUMNS + 1)]
OUTPUT_NETS = [f"out{k}" for k in range(1, COLUMNS + 1)]


def converter_deck(title, vdd, sources, digital, control, *, parameters=(), spaced=False):
    """The converter on its supply. Each section is a label and its lines: parameters stand before
    the supply, sources between the supply and the converter, and digital after the converter.
    spaced puts a blank line between sections."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    converter = (f"Xconverter vdd 0 reset az sample {' '.join(TRIM_NETS)} vref {' '.join(INPUT_NETS)} "
                 f"ramp ibn outref {' '.join(OUTPUT_NETS)} converter")
    sections = [*parameters, ("SUPPLY", ["Vsupply vdd 0 {vdd}"]), *sources, ("CONVERTER", [converter]), *digital]

    lines = [title, f".include {header}", f".include {netlist}", "", ".option klu", f".param vdd={vdd}", ""]
    for index, (label, body) in enumerate(sections):
        if spaced and index:
            lines.append("")
        lines += [f"* {label}", *body]
    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def bits_bridge(vdd, analog, digital):
    return [f"Abits [{' '.join(analog)}] [{' '.join(digital)}] bits",
            f".model bits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12"]


def transient(clocks, largest_step="20n"):
    return f"tran {PERIOD:.6e} {clocks * PERIOD:.6e} 0 {largest_step}"


def deck(title, frames, coarse, fine, vdd, control, offset=None):
    typical_load = [".param cap_scale={sw_cap_mim_ca/2e-15*((10e-6+sw_cap_mim_dw)/10.15e-6)**2}",
                    f".param c_typical={{{TYPICAL_LOAD}*cap_scale}}",
                    ".csparam c_typical=c_typical",
                    ".csparam vdd=vdd"]

    bits = [(coarse >> (6 - index)) & 1 for index in range(7)] + [(fine >> (5 - index)) & 1 for index in range(6)]
    trim = [f"V{net} {net} 0 {vdd * bit}" for net, bit in zip(TRIM_NETS, bits)]
    controls = [f"V{name} {name} 0 pwl({control_points(len(frames), clocks, vdd, offset is not None)})"
                for name, clocks in (("az", AZ_CLOCKS), ("sample", SAMPLE_CLOCKS), ("reset", RESET_CLOCKS))]

    inputs = [f"Vreference vref 0 pwl({input_points([reference for reference, _ in frames])})"]
    for column in range(1, COLUMNS + 1):
        inputs.append(f"Vin{column} vin{column} 0 pwl({input_points([levels[column] for _, levels in frames])})")

    digital = []
    if offset is not None:
        latched = ["dreset", "dref", *(f"d{k}" for k in range(1, COLUMNS + 1))]
        digital.append(("COUNTER AND LATCHES", [
            *bits_bridge(vdd, ["reset", "outref", *OUTPUT_NETS], latched),
            f"Adigital [{' '.join(latched)}] [dcounting] digital",
            f'.model digital d_cosim simulation="ivlng" sim_args=["{DIGITAL}" "+offset={offset}"]']))

    return converter_deck(title, vdd, [("TRIM CODE", trim), ("CONTROL", controls), ("INPUTS", inputs)], digital,
                          control, parameters=[("TYPICAL LOAD", typical_load)])


def control_points(frames, clocks, vdd, closed):
    """A control line high from each frame's start until its phase ends, and high again at the
    end of the last frame when closed, so that the latches print it."""
    points = []
    for frame in range(frames):
        start = frame * FRAME_CLOCKS * PERIOD
        fall = start + clocks * PERIOD + EDGE_DELAY
        points += [(start + EDGE_DELAY / 2 if frame else 0, vdd), (fall, vdd), (fall + 1e-9, 0.0)]
        if frame < frames - 1:
            points.append((start + FRAME_CLOCKS * PERIOD, 0.0))
    if closed:
        end = (frames * FRAME_CLOCKS + OVERRUN_CLOCKS) * PERIOD
        points += [(end, 0.0), (end + EDGE_DELAY, vdd)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def input_points(levels):
    # Each input steps 1 ns into its frame, while the column is still in auto-zero.
    points = []
    for frame, level in enumerate(levels):
        start = frame * FRAME_CLOCKS * PERIOD
        length = FRAME_CLOCKS + (OVERRUN_CLOCKS if frame == len(levels) - 1 else 0)
        points += [(start + 1e-9 if frame else 0, level), (start + length * PERIOD, level)]
    return " ".join(f"{time:.6e} {level:.7g}" for time, level in points)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = re.findall(r"^\s*(?:Error|error)\b.*$", output, re.M)
    if done.returncode != 0 or errors:
        # Exit and first error
        ended = f"killed by signal {-done.returncode}" if done.returncode < 0 else f"exit {done.returncode}"
        first = f", first error: {errors[0].strip()[:200]}" if errors else ""
        raise BenchError(f"ngspice failed on {path} ({ended}{first}); see {log}")
    return output


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


# CALIBRATION RUN

TRIMMED = [f"@m.xconverter.xramp.xib{k}.msky130_fd_pr__nfet_01v8[id]" for k in range(1, 9)]
START_CODE = (64, 0)


def calibration_control(vdd):
    """The code that the operating point gives for one LSB a clock on the typical load, and
    one ramp at it. The span runs from the reference column's decision at VREFL to the full-scale
    column's at VREFH, as the counts do on the chip, and the offset from the ramp's own
    crossing of VREFL."""
    reset_fall = RESET_CLOCKS * PERIOD + EDGE_DELAY
    lines = [f"save {' '.join(TRIMMED)}", "op", f"let trimmed = {' + '.join(TRIMMED)}",
             f"let units = {units_of(*START_CODE)}*{LSB}*{CLOCK_HZ}*c_typical/trimmed",
             "let coarse = floor(units - 42)",
             "if coarse lt 0", "  let coarse = 0", "end", "if coarse gt 127", "  let coarse = 127", "end",
             "let fine = floor((units - 42 - coarse)*42 + 0.5)",
             "if fine lt 0", "  let fine = 0", "end", "if fine gt 63", "  let fine = 63", "end",
             "let bit = 0", "while bit < 6",
             "  let level = vdd*(floor(fine/2^bit) - 2*floor(fine/2^(bit+1)))",
             "  alter vtrim$&bit dc = level", "  let bit = bit + 1", "end",
             "while bit < 13",
             "  let level = vdd*(floor(coarse/2^(bit-6)) - 2*floor(coarse/2^(bit-5)))",
             "  alter vtrim$&bit dc = level", "  let bit = bit + 1", "end",
             "let operating_coarse = coarse", "let operating_fine = fine",
             "print operating_coarse operating_fine",
             f"save v(ramp) v(outref) v(out{FULL_COLUMN})",
             transient(RESET_CLOCKS + 1.15 * TARGET_SPAN),
             f"meas tran cross_low when v(ramp)={VREFL} rise=1 td={reset_fall:.6e}",
             f"meas tran decide_low when v(outref)={vdd / 2} rise=1 td={reset_fall:.6e}",
             f"meas tran decide_high when v(out{FULL_COLUMN})={vdd / 2} rise=1 td={reset_fall:.6e}",
             f"let low_clocks = (cross_low - {reset_fall:.9e})/{PERIOD:.9e}",
             f"let span_clocks = (decide_high - decide_low)/{PERIOD:.9e}",
             f"let delay_clocks = (decide_low - cross_low)/{PERIOD:.9e}",
             "print low_clocks span_clocks delay_clocks"]
    return lines


# CHECK RUN

def check_control(frames, largest_step):
    vectors = "v(ramp) v(outref) " + " ".join(f"v(out{k})" for k in range(1, COLUMNS + 1))
    return [f"save {vectors}", transient(frames * FRAME_CLOCKS + OVERRUN_CLOCKS + 3, largest_step),
            "set wr_singlescale", "set wr_vecnames", f"wrdata check.txt {vectors}"]


def read_waves(path):
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    names = rows[0].split()
    expected = ["time", "v(ramp)", "v(outref)", *[f"v(out{k})" for k in range(1, COLUMNS + 1)]]
    if names != expected:
        raise BenchError(f"{path}: columns {names}, not {expected}")
    try:
        table = numpy.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 100:
        raise BenchError(f"{path}: not a table of {len(names)} columns")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: times do not rise or values are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_frames(output, count):
    frames = []
    for line in output.split("\n"):
        if line.startswith("frame "):
            found = re.fullmatch(r"frame (\d+) reference (\d+) codes((?: \d+){%d})\s*" % COLUMNS, line)
            if not found:
                raise BenchError(f"garbled frame line: {line!r}")
            codes = [int(word) for word in found[3].split()]
            frames.append((int(found[2]), dict(zip(range(1, COLUMNS + 1), codes))))
    if len(frames) != count:
        raise BenchError(f"the latches printed {len(frames)} frames, not {count}")
    return frames


def first_rise(times, values, level, start, stop):
    """First time in [start, stop) at which values rise through level, interpolated."""
    inside = numpy.nonzero((times >= start) & (times < stop))[0]
    for index in inside[1:]:
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def transition_levels(times, ramp, start, offset, delay):
    """Input level of each code transition 1 to 1023 in a frame starting at start: the ramp at
    the clock edge that moves the counter onto the code, less the decision delay."""
    edges = start + (RESET_CLOCKS + offset + numpy.arange(1, CODES)) * PERIOD - delay
    if edges[-1] > times[-1] or edges[0] < times[0]:
        raise BenchError("the transition edges run past the recorded ramp")
    return numpy.interp(edges, times, ramp)


def linearity(levels):
    """Largest |INL| (end-point fit) and |DNL| in LSB, and the missing codes, from the
    transition levels of codes 1 to 1023."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not numpy.all(numpy.isfinite(levels)):
        raise BenchError(f"expected {CODES - 1} finite transition levels")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise BenchError("the transition levels fall")
    inl = (levels - levels[0]) / step - numpy.arange(len(levels))
    widths = numpy.diff(levels) / step
    dnl = widths - 1
    missing = int(numpy.sum(widths <= 0))
    return float(numpy.max(numpy.abs(inl))), float(numpy.max(numpy.abs(dnl))), missing


def frame_slope(times, ramp, frame):
    """Mean slope of a frame's ramp between its crossings of VREFL and VREFH, in V/s."""
    start = frame * FRAME_CLOCKS * PERIOD
    low = first_rise(times, ramp, VREFL, start + RESET_CLOCKS * PERIOD, start + (FRAME_CLOCKS + OVERRUN_CLOCKS) * PERIOD)
    high = first_rise(times, ramp, VREFH, start + RESET_CLOCKS * PERIOD, start + (FRAME_CLOCKS + OVERRUN_CLOCKS) * PERIOD)
    if low is None or high is None:
        raise BenchError(f"the ramp of frame {frame + 1} does not cross VREFL and VREFH")
    return (VREFH - VREFL) / (high - low)


def hand_count(times, ramp, level, offset, delay):
    """Code of an input in the first frame from the ramp's mean slope between VREFL and VREFH,
    its crossing of VREFL, the decision delay, the offset and the clock."""
    fall = RESET_CLOCKS * PERIOD
    slope = frame_slope(times, ramp, 0)
    low = first_rise(times, ramp, VREFL, fall, FRAME_CLOCKS * PERIOD)
    decision = low + (level - VREFL) / slope + delay
    return math.floor((decision - fall) / PERIOD) - offset


def decisions(waves, frame, vdd, last):
    start = frame * FRAME_CLOCKS * PERIOD
    fall = start + RESET_CLOCKS * PERIOD
    stop = start + (FRAME_CLOCKS + (OVERRUN_CLOCKS if last else 0)) * PERIOD
    found = {"reference": first_rise(waves["time"], waves["v(outref)"], vdd / 2, fall, stop)}
    for column in range(1, COLUMNS + 1):
        found[column] = first_rise(waves["time"], waves[f"v(out{column})"], vdd / 2, fall, stop)
    return found


def analyse(mode, output, waves, offset, vdd):
    frames = FRAMES[mode]
    latched = read_frames(output, len(frames))
    figures = {}
    last = len(frames) - 1
    start = last * FRAME_CLOCKS * PERIOD
    fall = start + RESET_CLOCKS * PERIOD
    times, ramp = waves["time"], waves["v(ramp)"]
    decided = decisions(waves, last, vdd, True)

    # Decision delay of the mid-scale columns
    _, inputs = frames[last]
    delays = []
    mid_columns = [column for column in inputs if column not in (FULL_COLUMN, STEP_COLUMN)]
    for column in mid_columns:
        crossing = first_rise(times, ramp, inputs[column], fall, start + (FRAME_CLOCKS + OVERRUN_CLOCKS) * PERIOD)
        if crossing is None or decided[column] is None:
            raise BenchError(f"column {column} did not decide in the last frame")
        delays.append(decided[column] - crossing)
    delay = float(numpy.mean(delays))
    figures["td_ns"] = delay * 1e9

    # Transition levels and linearity
    levels = transition_levels(times, ramp, start, offset, delay)
    figures["inl_lsb"], figures["dnl_lsb"], figures["missing_codes"] = linearity(levels)
    disagreement = 0
    for column in mid_columns:
        predicted = int(numpy.sum(levels <= inputs[column]))
        disagreement = max(disagreement, abs(latched[last][1][column] - predicted))
    figures["latch_disagreement_codes"] = disagreement

    # Ramp alone at the clock edges
    edges = fall + numpy.arange(0, FRAME_CLOCKS + OVERRUN_CLOCKS - RESET_CLOCKS) * PERIOD
    try:
        ramp_inl, ramp_dnl, _ = ramp_linearity.linearity(list(edges), list(numpy.interp(edges, times, ramp)))
    except ramp_linearity.BadSamples as error:
        raise BenchError(f"ramp at the clock edges: {error}") from None
    figures["ramp_inl_lsb"], figures["ramp_dnl_lsb"] = ramp_inl, ramp_dnl

    # Full scale
    if decided[FULL_COLUMN] is None:
        raise BenchError(f"the full-scale column did not decide within the frame and {OVERRUN_CLOCKS} clocks")
    figures["time_us"] = (decided[FULL_COLUMN] - start) * 1e6

    # Checked codes and step
    if mode == "conversion":
        first_codes = latched[0][1]
        for name, (column, _, expected) in CHECKS.items():
            figures[f"code_{name}"] = first_codes[column]
            figures[f"code_{name}_error_codes"] = abs(first_codes[column] - expected)
        figures["code_low_hand"] = hand_count(times, ramp, LOW_INPUT, offset, delay)
        figures["code_low_hand_error_codes"] = abs(first_codes[CHECKS["low"][0]] - figures["code_low_hand"])
        figures["step_code_first"] = first_codes[STEP_COLUMN]
        figures["step_code_second"] = latched[1][1][STEP_COLUMN]
        if decided[STEP_COLUMN] is None:
            raise BenchError("the step column did not decide in the second frame")
        figures["step_settle_lsb"] = abs(decided[STEP_COLUMN] - decided[FULL_COLUMN]) * frame_slope(times, ramp, last) / LSB
        figures["span_counts"] = latched[1][0] - latched[0][0]
    return figures


# CALIBRATED CHECK

def calibrated_check(mode, folder, vdd):
    """One calibration ramp at the start code, then the check run at the code and start offset
    that it gives."""
    # Calibration run
    calibration = simulate(folder, "calibration",
                           deck("conversion bench: calibration ramp", [mid_frame(VREFL)], *START_CODE, vdd,
                                calibration_control(vdd)))
    coarse, fine = int(printed(calibration, "operating_coarse")), int(printed(calibration, "operating_fine"))
    span, low, delay = (printed(calibration, name) for name in ("span_clocks", "low_clocks", "delay_clocks"))
    coarse, fine, offset = calibrated(coarse, fine, span, low, delay)
    print(f"calibration_span_clocks = {span:.6g}")
    print(f"trim_coarse = {coarse}")
    print(f"trim_fine = {fine}")
    print(f"start_offset = {offset}")

    # Check run
    frames = FRAMES[mode]
    output = simulate(folder, "check", deck(f"conversion bench: {mode} check", frames, coarse, fine, vdd,
                                             check_control(len(frames), LARGEST_STEP[mode]), offset=offset))
    return analyse(mode, output, read_waves(folder / "check.txt"), offset, vdd)


# MAIN

def main(arguments):
    if len(arguments) != 1 or arguments[0] not in FRAMES:
        print(f"usage: conversion.py {'|'.join(FRAMES)}", file=sys.stderr)
        return 2
    mode = arguments[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not DIGITAL.is_file():
            raise BenchError(f"{DIGITAL} is not built (make rtl)")
        with slots.converter_slot():
            figures = calibrated_check(mode, folder, vdd)
    except (BenchError, KeyError, ValueError, slots.SlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
