import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
FIT = BENCHES / "ramp_fit.dat"
GENERATOR = BENCHES / "make_ramp_fit.py"
TABLE = ROOT / "tests" / "cases" / "ramp" / "trim_table.csv"
DELAYS = ROOT / "tests" / "cases" / "sizing" / "comparator_delay.csv"
DESIGN = sorted(RTL.glob("*.v"))
MODEL = [BENCHES / "ramp_model.v", BENCHES / "column_harness.v"]

RESULT = re.compile(r"RESULT (\w+) (PASS|FAIL)((?: [\w.]+=\S+)*)")
FINISH = re.compile(r"\S+\.v:\d+: \$finish called at \d+ \(1fs\)")
# The model's slope within the fit's worst residual to the table, 1.46 % at ff and 85 C.
FIT_AGREEMENT = 0.015


class RtlFailed(Exception):
    pass


# RUNS

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def parse(text):
    """RESULT lines as name -> (status, figures). Any other line, or none, is an error."""
    results = {}
    for line in text.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        match = RESULT.fullmatch(line)
        if match is None:
            raise RtlFailed(f"unparsed line: {line!r}")
        name, status, figures = match[1], match[2], match[3]
        if name in results:
            raise RtlFailed(f"{name} reported twice")
        results[name] = (status, dict(word.split("=", 1) for word in figures.split()))
    if not results:
        raise RtlFailed("no RESULT line")
    return results


def build(folder, top, sources):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    done = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or done.stdout.strip() or done.stderr.strip():
        raise RtlFailed(f"iverilog on {top}: {done.stdout}{done.stderr}")
    return image


def simulate(image, *plusargs, data=FIT, timeout=900):
    arguments = [tool("vvp"), "-n", str(image)]
    if data is not None:
        arguments.append(f"+trimdata={data}")
    try:
        done = subprocess.run([*arguments, *plusargs], capture_output=True, text=True, timeout=timeout,
                              cwd=image.parent)
    except subprocess.TimeoutExpired:
        raise RtlFailed(f"{image.name} ran past {timeout} s") from None
    if done.returncode != 0 or done.stderr.strip():
        raise RtlFailed(f"vvp {image.name} returned {done.returncode}: {done.stderr}")
    return parse(done.stdout)


def passed(results, name):
    status, figures = results[name]
    assert status == "PASS", f"{name}: {figures}"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    built = {}

    def image(top, model=True):
        if top not in built:
            built[top] = build(folder, top, [*DESIGN, *(MODEL if model else []), BENCHES / f"{top}.v"])
        return built[top]
    return image


# HARNESS

def test_parser_rejects_a_stray_line():
    with pytest.raises(RtlFailed, match="unparsed"):
        parse("RESULT phase_order PASS a=1\nWARNING: something\n")


def test_parser_rejects_a_run_without_result():
    with pytest.raises(RtlFailed, match="no RESULT"):
        parse("tests/rtl/tb.v:3: $finish called at 0 (1fs)\n")


def test_parser_rejects_a_garbled_result():
    with pytest.raises(RtlFailed, match="unparsed"):
        parse("RESULT phase_order PASSED a=1\n")


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        tool("iverilog")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.v"
    source.write_text("module broken; wire a = ; endmodule\n")
    with pytest.raises(RtlFailed, match="iverilog"):
        build(tmp_path, "broken", [source])


# COUNTER, LATCH AND REFERENCE COUNT

@pytest.fixture(scope="module")
def units(images):
    return simulate(images("tb_units", model=False), data=None)


@pytest.mark.parametrize("case", ["counter_offset", "counter_saturation", "latch_first_edge",
                                  "latch_no_decision", "reference_frame_end", "reference_saturation"])
def test_units(units, case):
    passed(units, case)


# SEQUENCER

@pytest.fixture(scope="module")
def sequencer(images):
    return simulate(images("tb_sequencer", model=False), data=None)


@pytest.mark.parametrize("case", ["powerup_ratio", "powerup_clip", "powerup_undecided", "track_span_limit",
                                  "track_offset_limit", "track_carry", "track_undecided", "track_off"])
def test_sequencer(sequencer, case):
    passed(sequencer, case)


def test_phase_order(images):
    passed(simulate(images("tb_phases", model=False), data=None), "phase_order")


def test_first_pair_waits_for_the_bias(images):
    passed(simulate(images("tb_settle", model=False), data=None), "powerup_settle")


# CALIBRATION AGAINST THE RAMP MODEL

SLOW_DIES = [
    ("slow_die_061", "ss", 0.61, 27, "table"),
    ("slow_die_051", "ss", 0.51, 27, "table"),
    ("slow_die_061_cold", "ss", 0.61, -40, "table"),
    ("slow_die_061_of_nominal", "ss", 0.61, -40, "nominal"),
    ("slow_die_051_of_nominal", "ss", 0.51, -40, "nominal"),
]
SLOW_DIE_MISSES = {
    "slow_die_051": (
        "listed miss: 0.51 times the table's slope at ss and 27 C is 0.488 of the nominal slope, below the trim's "
        "0.5; the top code (127, 63) gives 0.978 of nominal, and the model span stays at 1041.8 counts while the "
        "measured span reads 1031.8 after 324 frames"),
    "slow_die_061_cold": (
        "listed miss: 0.61 times the table's slope at ss and -40 C is 0.45 of the nominal slope, below the trim's "
        "0.5; at the top code VREFH does not decide, the model span is 1129.4 counts and the measured span reads "
        "1027.4 after 324 frames"),
}


@pytest.mark.parametrize("name, process, die, temperature, scale", [
    pytest.param(*case, id=case[0], marks=[pytest.mark.xfail(strict=True, reason=SLOW_DIE_MISSES[case[0]])]
                 if case[0] in SLOW_DIE_MISSES else []) for case in SLOW_DIES])
def test_slow_die_calibrates(images, name, process, die, temperature, scale):
    arguments = [f"+case={name}", f"+process={process}", f"+die={die}", f"+temp={temperature}", "+frames=324"]
    if scale == "nominal":
        arguments.append("+of_nominal")
    passed(simulate(images("tb_calibration"), *arguments), name)


def test_temperature_step(images):
    passed(simulate(images("tb_temperature_step"), timeout=1200), "temperature_step")


def test_cold_step_steps_up_while_vrefh_runs_out(images):
    passed(simulate(images("tb_cold_step")), "cold_step_tracking")


@pytest.mark.parametrize("name, start, end", [("frozen_85_read_27", 85, 27), ("frozen_27_read_85", 27, 85)])
def test_frozen_trim(images, name, start, end):
    passed(simulate(images("tb_frozen_trim"), f"+case={name}", f"+from={start}", f"+to={end}"), name)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the 12-frame bias wait the model's noise draws fall 12 frames later and the offset moves 5 "
    "times in 200 windows against 4; wait lengths of 0 to 20 frames gave 2 to 5 moves with the same seed"))
def test_offset_half_count(images):
    passed(simulate(images("tb_offset_half")), "offset_half_count")


# RAMP MODEL AND ITS DATA

def table_slope(process, temperature, coarse, fine):
    for line in TABLE.read_text().splitlines()[2:]:
        row = line.split(",")
        if row[:4] == [process, str(temperature), str(coarse), str(fine)]:
            return float(row[4])
    raise KeyError((process, temperature, coarse, fine))


def test_model_slope_against_table(images):
    status, figures = simulate(images("tb_ramp_data"))["ramp_data"]
    assert status == "PASS"
    hot = table_slope("tt", 85, 64, 32)
    warm = table_slope("tt", 27, 64, 32)
    expected = {
        "tt_m40_127_63": table_slope("tt", -40, 127, 63),
        "ss_27_64_0": table_slope("ss", 27, 64, 0),
        "ff_85_0_0": table_slope("ff", 85, 0, 0),
        "tt_56_64_32": warm + (hot - warm) * (56 - 27) / (85 - 27),
        "ss_27_127_63_die_0.61": 0.61 * table_slope("ss", 27, 127, 63),
    }
    for name, slope in expected.items():
        assert abs(float(figures[name]) / slope - 1) <= FIT_AGREEMENT, f"{name}: {figures[name]} against {slope}"
    for line in DELAYS.read_text().splitlines()[2:]:
        corner, delay, _ = line.split(",")
        assert float(figures[f"delay_{corner}"]) == pytest.approx(float(delay), rel=1e-4)


@pytest.mark.parametrize("temperature, status", [(85, "PASS"), (85.5, "FAIL"), (-40, "PASS"), (-40.5, "FAIL")])
def test_model_stops_outside_the_table(images, temperature, status):
    results = simulate(images("tb_ramp_data"), f"+temp={temperature}")
    if status == "PASS":
        passed(results, "ramp_point")
    else:
        assert results == {"ramp_model": ("FAIL", {"reason": "operating_point"})}


def garble(text, kind):
    lines = text.split("\n")
    if kind == "header":
        lines[0] = lines[0].replace("make_ramp_fit.py", "make_other.py")
    elif kind == "value":
        lines[5] = lines[5].replace("e-04", "e-0x4")
    elif kind == "word":
        lines[3] = "tt 85 slope"
    elif kind == "truncated":
        lines = lines[:7]
    elif kind == "process":
        lines[4] = lines[4].replace("ss", "nokit")
    elif kind == "temperature":
        lines[2] = lines[2].replace(" 27 ", " 28 ")
    elif kind == "delay":
        lines[11] = "delay ss 2.3602e-05"
    elif kind == "delay_process":
        lines[10] = lines[10].replace(" tt ", " nokit ")
    elif kind == "delay_missing":
        lines = lines[:10] + lines[13:]
    return "\n".join(lines)


@pytest.mark.parametrize("kind, reason", [
    ("missing", "trim_data_missing"), ("header", "trim_data_header"), ("value", "trim_data_factor"),
    ("word", "trim_data_garbled"), ("truncated", "trim_data_garbled"), ("process", "trim_data_process"),
    ("temperature", "trim_data_temperature"), ("delay", "trim_data_delay"), ("delay_process", "trim_data_process"),
    ("delay_missing", "trim_data_garbled"), ("no_plusarg", "no_trimdata_plusarg")])
def test_model_refuses_bad_trim_data(images, tmp_path, kind, reason):
    data = tmp_path / "ramp_fit.dat"
    if kind not in ("missing", "no_plusarg"):
        data.write_text(garble(FIT.read_text(), kind))
    results = simulate(images("tb_ramp_data"), data=None if kind == "no_plusarg" else data)
    assert results == {"ramp_model": ("FAIL", {"reason": reason})}


def test_model_reads_the_committed_data(images, tmp_path):
    data = tmp_path / "ramp_fit.dat"
    data.write_text(garble(FIT.read_text(), "none"))
    passed(simulate(images("tb_ramp_data"), data=data), "ramp_data")


def run_generator(table, output, delays=DELAYS):
    return subprocess.run([sys.executable, str(GENERATOR), "--table", str(table), "--delays", str(delays),
                           "--output", str(output)], capture_output=True, text=True, timeout=60)


def test_fit_file_is_current(tmp_path):
    done = run_generator(TABLE, tmp_path / "ramp_fit.dat")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ramp_fit.dat").read_text() == FIT.read_text()


@pytest.mark.parametrize("kind", ["missing", "header", "columns", "slope", "group", "process"])
def test_fit_refuses_bad_table(tmp_path, kind):
    lines = TABLE.read_text().split("\n")
    if kind == "header":
        lines[0] = "process,temp_c,coarse,fine,slope_v_per_us"
    elif kind == "columns":
        lines[1] = "process,temp_c,coarse,fine,slope"
    elif kind == "slope":
        lines[10] = lines[10].rsplit(",", 1)[0] + ",fast"
    elif kind == "group":
        lines = [line for line in lines if not line.startswith("ff,85,")]
    elif kind == "process":
        lines[10] = lines[10].replace("tt,", "nokit,", 1)
    table = tmp_path / "trim_table.csv"
    if kind != "missing":
        table.write_text("\n".join(lines))
    output = tmp_path / "ramp_fit.dat"
    done = run_generator(table, output)
    assert done.returncode == 1 and "make_ramp_fit:" in done.stderr
    assert not output.exists()


@pytest.mark.parametrize("kind", ["missing", "header", "columns", "delay", "corner", "repeated", "short"])
def test_fit_refuses_bad_delays(tmp_path, kind):
    lines = DELAYS.read_text().split("\n")
    if kind == "header":
        lines[0] = "corner,decision_s,netlist"
    elif kind == "columns":
        lines[1] = "corner,delay_s,netlist"
    elif kind == "delay":
        lines[3] = "ss,slow,schematic"
    elif kind == "corner":
        lines[3] = lines[3].replace("ss,", "nokit,")
    elif kind == "repeated":
        lines[3] = lines[2]
    elif kind == "short":
        lines = lines[:4]
    delays = tmp_path / "comparator_delay.csv"
    if kind != "missing":
        delays.write_text("\n".join(lines))
    output = tmp_path / "ramp_fit.dat"
    done = run_generator(TABLE, output, delays)
    assert done.returncode == 1 and "make_ramp_fit:" in done.stderr
    assert not output.exists()
