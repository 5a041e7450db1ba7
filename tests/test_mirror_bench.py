import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate, without_dummies
from dinramp import netlist, primitives

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases" / "mirror"
STUBS = {name: (CASES / f"{name}_stub.spice").read_text() for name in ("mirror_n_m", "mirror_p_m")}
FIGURES = ("n_copy_error_pct", "p_copy_error_pct", "n_copy_error_signed_pct", "p_copy_error_signed_pct")

VDD = 1.8
INPUT_CURRENT = 0.4e-6
SWEEPS = {"n": (0.3, 1.15), "p": (0.0, 1.15)}
MIDDLE = {polarity: sum(ends) / 2 for polarity, ends in SWEEPS.items()}

# The mirror's own systematic error at tt is at most 0.09 % over the sweeps. A
# factor of 2, a swapped sign or the wrong end of a sweep lands at least 0.5 %
# from every hand value below.
TOLERANCE_PCT = 0.2

# The stubs copy exactly, so their figures are the hand values to the printed digits
STUB_TOLERANCE_PCT = 1e-4

SAMPLES = 40


# NETLISTS

def mirror_cells():
    wanted = ("mirror_n_m", "mirror_p_m")
    found = {cell.name: cell for cell in primitives.load(ROOT / "cells" / "primitives.toml") if cell.name in wanted}
    assert sorted(found) == sorted(wanted)
    return found


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {name: netlist.write(cell, folder).read_text() for name, cell in mirror_cells().items()}


@pytest.fixture(scope="module")
def finger_width():
    widths = {cell.width for cell in mirror_cells().values()}
    assert len(widths) == 1
    return widths.pop()


def widen(text, prefix, width):
    pattern = re.compile(rf"^(X{prefix}\d+ .* )W=\S+", re.M)
    result, count = pattern.subn(rf"\g<1>W={width:g}", text)
    assert count == 4, f"expected four {prefix} fingers, found {count}"
    return result


def add_finger(text, prefix):
    last = re.findall(rf"^X{prefix}\d+ .*$", text, re.M)
    assert len(last) == 4, f"expected four {prefix} fingers, found {len(last)}"
    return text.replace(last[-1], f"{last[-1]}\n{last[-1].replace(f'X{prefix}4 ', f'X{prefix}5 ', 1)}")


# LEAKAGE STIMULI
# A resistor from the output to a rail adds a current that moves linearly over the
# sweep, so the worst point sits at the end that the rail picks.

def leak(polarity, rail, percent, at):
    """Bench resistor that shifts the signed error by percent at output voltage at."""
    across = abs({"0": 0.0, "vdd": VDD}[rail] - at)
    resistance = across / (percent / 100 * INPUT_CURRENT)
    return f"Rleak_{polarity} {polarity}_output {rail} {resistance:.6g}", resistance


def leak_error(polarity, rail, resistance, at):
    sign = 1 if (polarity, rail) in (("n", "0"), ("p", "vdd")) else -1
    return sign * 100 * abs({"0": 0.0, "vdd": VDD}[rail] - at) / (resistance * INPUT_CURRENT)


# BENCH RUN

def run_bench(folder, netlists, stimuli=(), probes=None, section="tt", seed=None, parameters=None):
    """Run benches/mirror.sp at 27 C on the given cell texts; a cell given as None is left out."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.items():
        if text is not None:
            (folder / f"{name}.spice").write_text(text)
    probes = probes or {}
    parameters = parameters or {}

    # ngspice reads a .lib section about ten times slower than the section's own includes
    cells = {name: folder / f"{name}.spice" for name in ("mirror_n_m", "mirror_p_m")}
    base, pointed = localise(DECK, section, cells, seed)
    lines = []
    for line in base:
        parameter = re.fullmatch(r"\.param\s+(\w+)=\S+\s*", line)
        if parameter and parameter[1] in parameters:
            lines.append(f".param {parameter[1]}={parameters[parameter[1]]}")
        elif line.strip() == ".control":
            lines += [*stimuli, line]
        elif line.strip() == "op":
            lines.append(line)
            lines += [f"let {name} = {expression}" for name, expression in probes.items()]
            lines += [f"print {name}" for name in probes]
        else:
            lines.append(line)
    assert pointed == set(netlists), f"the deck includes {sorted(pointed)}, not {sorted(netlists)}"
    log = simulate(folder, "mirror.sp", "\n".join(lines))
    if log.count("Doing analysis at TEMP = 27") != 3:
        raise BenchFailed("expected an operating point and two sweeps at 27 C in the log")
    return read_figures(log, (*FIGURES, *probes))


def run_stub(folder, n_gain=1.0, p_gain=1.0, stimuli=(), parameters=None):
    """Run benches/mirror.sp on the stub mirrors, which copy at the given gains."""
    gains = [f".param stub_n_gain={n_gain:.9g}", f".param stub_p_gain={p_gain:.9g}"]
    return run_bench(folder, STUBS, stimuli=[*gains, *stimuli], parameters=parameters)


# DECK STIMULUS

def test_deck_sweeps_the_ramp_range_at_the_bench_current():
    text = DECK.read_text()
    assert re.search(r"^\.param input_current=0\.4u\s*$", text, re.M)
    for polarity, (low, high) in SWEEPS.items():
        sweep = re.findall(rf"^dc voutput_{polarity} (\S+) (\S+) (\S+)\s*$", text, re.M)
        assert len(sweep) == 1
        start, stop, step = map(float, sweep[0])
        assert (start, stop) == (low, high)
        source = re.findall(rf"^Voutput_{polarity} {polarity}_output 0 (\S+)\s*$", text, re.M)
        assert len(source) == 1 and float(source[0]) == pytest.approx(MIDDLE[polarity])

        # The signed point must be a sweep point, so the worst figure bounds it
        steps = (MIDDLE[polarity] - start) / step
        assert steps == pytest.approx(round(steps), abs=1e-9)


# NOMINAL CELLS

def test_nominal_mirrors_meet_the_limit(monte_carlo):
    figures, _ = monte_carlo
    for polarity in SWEEPS:
        worst = figures[f"{polarity}_copy_error_pct"]
        signed = figures[f"{polarity}_copy_error_signed_pct"]
        assert worst < 1.0
        assert worst >= abs(signed) - 1e-9


# KNOWN RATIOS
# Every nfet finger of one side 2 % wider: the output gains 1.02 or 1/1.02 over the
# input, at mid-sweep and, within the cell's own error, at the worst end.

WIDENED = [("MOUT1_", 1.02), ("MREF", 1 / 1.02)]


@pytest.fixture(scope="module")
def changed(cells, finger_width, tmp_path_factory):
    """Real runs of the cells with wider fingers on one side, or a fifth output finger."""
    folder = tmp_path_factory.mktemp("changed")
    cases = {
        "n_MOUT1_": dict(cells, mirror_n_m=widen(cells["mirror_n_m"], "MOUT1_", 1.02 * finger_width)),
        "n_MREF": dict(cells, mirror_n_m=widen(cells["mirror_n_m"], "MREF", 1.02 * finger_width)),
        "p_MOUT1_": dict(cells, mirror_p_m=widen(cells["mirror_p_m"], "MOUT1_", 1.02 * finger_width)),
        "fifth": {name: add_finger(text, "MOUT1_") for name, text in cells.items()},
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_bench, folder / name, netlists) for name, netlists in cases.items()}
    return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("prefix,gain", WIDENED, ids=["output", "reference"])
def test_widened_nfet_side_moves_the_signed_figure_by_hand_value(changed, prefix, gain):
    figures = changed[f"n_{prefix}"]
    assert figures["n_copy_error_signed_pct"] == pytest.approx(100 * (gain - 1), abs=TOLERANCE_PCT)
    assert figures["p_copy_error_pct"] < 0.1


@pytest.mark.parametrize("prefix,gain", [
    pytest.param(*WIDENED[0], id="output", marks=pytest.mark.xfail(
        strict=True, reason="at 0.4 uA the nfet_01v8 current rises about 2.1 % for 2 % more W, and "
        "the high end of the sweep adds the cell's own 0.09 %, so the worst point reads 2.21 %")),
    pytest.param(*WIDENED[1], id="reference"),
])
def test_widened_nfet_side_moves_the_worst_figure_by_hand_value(changed, prefix, gain):
    figures = changed[f"n_{prefix}"]
    assert figures["n_copy_error_pct"] == pytest.approx(abs(100 * (gain - 1)), abs=TOLERANCE_PCT)


@pytest.mark.xfail(strict=True, reason="the kit's pfet_01v8 current is far from proportional to W "
                   "(2 % wider output fingers at W=2.5 um give 0.93 % at 0.4 uA and tt), so ratios "
                   "are drawn as repeated units")
def test_widened_pfet_output_moves_the_figure_by_hand_value(changed):
    figures = changed["p_MOUT1_"]
    assert figures["p_copy_error_signed_pct"] == pytest.approx(2.0, abs=TOLERANCE_PCT)
    assert figures["p_copy_error_pct"] == pytest.approx(2.0, abs=TOLERANCE_PCT)


# A fifth output finger of the same size copies 5/4 in both cells, whatever the
# width law of the model.

def test_fifth_output_finger_copies_five_quarters(changed):
    figures = changed["fifth"]
    for polarity in SWEEPS:
        assert figures[f"{polarity}_copy_error_signed_pct"] == pytest.approx(25.0, rel=0.02)
        assert figures[f"{polarity}_copy_error_pct"] == pytest.approx(25.0, rel=0.02)


# STUB GAINS

@pytest.mark.parametrize("n_gain,p_gain", [(1.02, 1 / 1.02), (1 / 1.02, 1.02)], ids=["n_high", "p_high"])
def test_stub_gain_reads_its_hand_value(tmp_path, n_gain, p_gain):
    figures = run_stub(tmp_path, n_gain, p_gain)
    for polarity, gain in (("n", n_gain), ("p", p_gain)):
        assert figures[f"{polarity}_copy_error_signed_pct"] == pytest.approx(100 * (gain - 1), abs=STUB_TOLERANCE_PCT)
        assert figures[f"{polarity}_copy_error_pct"] == pytest.approx(100 * abs(gain - 1), abs=STUB_TOLERANCE_PCT)


# WORST POINT OF THE SWEEP

@pytest.mark.parametrize("polarity,rail,worst_at", [
    ("n", "0", 1.15), ("n", "vdd", 0.3), ("p", "0", 1.15), ("p", "vdd", 0.0),
], ids=["n_high_end", "n_low_end", "p_high_end", "p_low_end"])
def test_worst_point_is_the_larger_end(tmp_path, polarity, rail, worst_at):
    stimulus, resistance = leak(polarity, rail, 1.5, worst_at)
    other_end = next(end for end in SWEEPS[polarity] if end != worst_at)
    assert abs(leak_error(polarity, rail, resistance, other_end)) < 1.5 - 4 * TOLERANCE_PCT

    figures = run_stub(tmp_path, stimuli=[stimulus])
    middle = leak_error(polarity, rail, resistance, MIDDLE[polarity])
    assert figures[f"{polarity}_copy_error_pct"] == pytest.approx(1.5, abs=STUB_TOLERANCE_PCT)
    assert figures[f"{polarity}_copy_error_signed_pct"] == pytest.approx(middle, abs=STUB_TOLERANCE_PCT)
    other = "p" if polarity == "n" else "n"
    assert figures[f"{other}_copy_error_pct"] < STUB_TOLERANCE_PCT


# LIMIT EDGES
# One stub run a side of the limit, with the nfet stub's gain off by 1.01 % or 0.99 % and a
# leak of 1.1 % or 0.9 % at the low end of the pfet sweep.

@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edges")
    return {
        "past": run_stub(folder / "past", n_gain=1.0101, stimuli=[leak("p", "vdd", 1.1, 0.0)[0]]),
        "inside": run_stub(folder / "inside", n_gain=0.9901, stimuli=[leak("p", "vdd", 0.9, 0.0)[0]]),
    }


@pytest.mark.parametrize("side", ["past", "inside"])
def test_nfet_error_near_limit_lands_on_its_side(edges, side):
    assert (edges[side]["n_copy_error_pct"] > 1.0) is (side == "past")


@pytest.mark.parametrize("side", ["past", "inside"])
def test_pfet_error_near_limit_lands_on_its_side(edges, side):
    assert (edges[side]["p_copy_error_pct"] > 1.0) is (side == "past")


# BROKEN INPUTS

@pytest.mark.parametrize("cell,damage", [
    ("mirror_n_m", "missing"), ("mirror_n_m", "truncated"), ("mirror_n_m", "garbled"),
    ("mirror_p_m", "missing"), ("mirror_p_m", "truncated"),
])
def test_broken_netlist_fails_the_run(cells, tmp_path, cell, damage):
    text = cells[cell]
    broken = {
        "missing": None,
        "truncated": text[: len(text) // 2],
        "garbled": (CASES / "mirror_n_m_garbled.spice").read_text(),
    }[damage]
    with pytest.raises(BenchFailed):
        run_bench(tmp_path, dict(cells, **{cell: broken}))


def test_zero_input_current_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run_stub(tmp_path, parameters={"input_current": "0"})


@pytest.mark.parametrize("log", [
    "n_copy_error_pct = 0.1\np_copy_error_pct = 0.1\nn_copy_error_signed_pct = 0.1\n",
    "n_copy_error_pct = 0.1\np_copy_error_pct = 0.1\nn_copy_error_signed_pct = 0.1\np_copy_error_signed_pct = 0.1.2\n",
    "n_copy_error_pct = nan\np_copy_error_pct = 0.1\nn_copy_error_signed_pct = 0.1\np_copy_error_signed_pct = 0.1\n",
], ids=["missing", "garbled", "nan"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchFailed):
        read_figures(log, FIGURES)


# PELGROM HAND VALUE
# The kit draws one Gaussian threshold shift per device instance, A/sqrt(W*L) with W
# and L in um, and scales it for the nfet by the geometry factor in its delvto line.

def finger_sigma_vth(device, width, length):
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    constants = (folder / "models_global.spice").read_text()
    found = re.findall(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", constants, re.M)
    if len(found) != 1:
        raise BenchFailed(f"no mismatch constant for {device} in models_global.spice")
    constant = float(found[0])

    models = (folder / "models_fet.spice").read_text()
    block = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s+d g s b\b(.*?)^\.ends", models, re.S | re.M)
    if block is None:
        raise BenchFailed(f"no subcircuit {device} in models_fet.spice")
    term = (f"sw_mm_vth0_sky130_fd_pr__{device}*mismatch_factor*MC_MM_SWITCH"
            f"*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
    delvto = re.findall(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", block[1], re.M)
    if len(delvto) != 1:
        raise BenchFailed(f"{device}: expected one delvto line")
    if delvto[0].endswith(f"+{term}"):
        scale = 1.0
    elif delvto[0].startswith("swx_vth*") and re.search(rf"^\+\s*swx_vth\s*=.*\+{re.escape(term)}\+", block[1], re.M):
        factors = delvto[0][len("swx_vth*"):]
        if not re.fullmatch(r"[0-9.*/+()wl]+", factors):
            raise BenchFailed(f"{device}: unexpected delvto scaling {factors}")
        scale = eval(factors, {"__builtins__": {}}, {"w": width, "l": length})
    else:
        raise BenchFailed(f"{device}: mismatch term not found where expected in delvto")
    return constant * scale / math.sqrt(width * length)


def gm_over_id(polarity):
    device = f"@m.xmirror_{polarity}.xmref1.msky130_fd_pr__{polarity}fet_01v8"
    return f"{device}[gm] / abs({device}[id])"


def replicated_bench(folder, netlists, copies, seed):
    """benches/mirror.sp at tt with mismatch on and its two mirrors repeated on the shared cascode
    bias, so one operating point holds every sample of the signed figures."""
    cells = {name: folder / f"{name}.spice" for name in netlists}
    base, pointed = localise(DECK, "tt_mm", cells, seed)
    assert pointed == set(netlists), f"the deck includes {sorted(pointed)}, not {sorted(netlists)}"
    control = base.index(".control")
    mirror_line = re.compile(r"^(Iinput|Vinput|Xmirror|Voutput)_[np]\s")
    private = re.compile(r"\b(Iinput_[np]|Vinput_[np]|Xmirror_[np]|Voutput_[np]|[np]_feed|[np]_input|[np]_output"
                         r"|[np]_copy_error_signed_pct)\b", re.I)
    mirrors = [line for line in base[:control] if mirror_line.match(line)]
    assert len(mirrors) == 8, f"expected eight mirror lines in the deck, found {len(mirrors)}"
    signed = [line for line in base[control:] if re.match(r"let [np]_copy_error_signed_pct = ", line)]
    assert len(signed) == 2, f"expected two signed figures in the deck, found {len(signed)}"

    lines = [line for line in base[:control] if not mirror_line.match(line)]
    for copy in range(copies):
        lines += [private.sub(rf"\g<1>_{copy}", line) for line in mirrors]
    lines += [".control", *(line for line in base[control:] if line.startswith("set ")), "op"]
    for copy in range(copies):
        lines += [private.sub(rf"\g<1>_{copy}", line) for line in signed]
        lines += [f"print {polarity}_copy_error_signed_pct_{copy}" for polarity in SWEEPS]
    lines += [".endc", ".end"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def monte_carlo(cells, tmp_path_factory):
    """The real cells at tt with gm/Id probes, and the signed figures of 40 mismatch samples."""
    folder = tmp_path_factory.mktemp("monte_carlo")
    nominal = run_bench(folder / "nominal", cells, probes={f"gm_id_{p}": gm_over_id(p) for p in SWEEPS})

    # The dummies, on the rails with no current, are left out of the copies to save their setup time
    samples = folder / "samples"
    samples.mkdir()
    active = {name: without_dummies(text) for name, text in cells.items()}
    for name, text in active.items():
        (samples / f"{name}.spice").write_text(text)
    log = simulate(samples, "mirror.sp", replicated_bench(samples, active, SAMPLES, seed=1), timeout=300)
    names = [f"{polarity}_copy_error_signed_pct_{copy}" for copy in range(SAMPLES) for polarity in SWEEPS]
    figures = read_figures(log, names)
    return nominal, {polarity: [figures[f"{polarity}_copy_error_signed_pct_{copy}"] for copy in range(SAMPLES)]
                     for polarity in SWEEPS}


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_mismatch_sigma_agrees_with_pelgrom_hand_value(monte_carlo, polarity):
    nominal, samples = monte_carlo
    cell = mirror_cells()[f"mirror_{polarity}_m"]
    counts = cell.counts()
    reference = cell.fingers * counts["REF"]
    output = cell.fingers * counts["OUT1"]
    sigma_vth = finger_sigma_vth(f"{polarity}fet_01v8", cell.width, cell.length)
    hand = 100 * nominal[f"gm_id_{polarity}"] * sigma_vth * math.sqrt(1 / reference + 1 / output)

    # Forty samples read a sigma to about 11 %, so the band is three of those and a factor
    # of 2 still falls outside. Twenty seeds failed the pfet case at 0.67 once the netlist's
    # device order changed, an estimate spread rather than a model fault.
    simulated = statistics.stdev(samples[polarity])
    assert min(samples[polarity]) < 0 < max(samples[polarity])
    assert 1 / 1.35 < simulated / hand < 1.35, f"simulated {simulated:.3f} %, hand {hand:.3f} %"
