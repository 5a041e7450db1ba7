import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, charge_pulse, localise, read_figures, simulate
from dinramp import sizing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CASES = ROOT / "tests" / "cases" / "noise"
FIGURES = ("input_lsb", "conversion_uv", "sampled_uv", "bandwidth_mhz")
HELD = ("g1", "vl", "ga", "gb")
KICKED = ("g1", "ga", "gb")

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LSB = 1.0 / 1024
SLOPE = 49.6e6 / 1024
KICK = 1e-15


def deck(name, comparator=None, params=None, lines_before=None, lines_after=None):
    """A bench at tt with the section's own includes, as sign-off runs it."""
    params = params or {}
    lines_before = lines_before or {}
    lines_after = lines_after or {}
    cells = ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in cells}
    if comparator is not None:
        includes["comparator"] = comparator
    text = []
    for line in localise(BENCHES / name, "tt", includes)[0]:
        param = re.fullmatch(r"\.param (\w+)=\S+\s*", line)
        text += lines_before.get(line, [])
        if param and param[1] in params:
            text.append(f".param {param[1]}={params[param[1]]}")
        else:
            text.append(line)
        text += lines_after.get(line, [])
    return "\n".join(text)


def run_noise(folder, comparator=None, lines_after=None, names=FIGURES):
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "noise.sp", deck("noise.sp", comparator, lines_after=lines_after))
    return read_figures(log, names)


def run_transient(folder, density):
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "noise_transient.sp", deck("noise_transient.sp", params={"density": density}),
                   timeout=600)
    return read_figures(log, ["decision_spread_uv"])["decision_spread_uv"]


def run_frame(folder, node=None):
    """benches/frame.sp with a bench current pulse of KICK into a held node after sampling."""
    folder.mkdir(parents=True, exist_ok=True)
    extra = [] if node is None else [charge_pulse(node, KICK)]
    text = deck("frame.sp", lines_before={".control": extra})
    log = simulate(folder, "frame.sp", text, timeout=300)
    return read_figures(log, ["time_us"])["time_us"]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    shifts = {line: [line, f"echo shift_{line.split()[1][6:]} = ${line.split()[1]}"]
              for line in deck("noise.sp").split("\n") if re.fullmatch(r"set shift_\w+ = \$&shift", line)}
    names = FIGURES + tuple(f"shift_{node}" for node in HELD)
    return run_noise(folder, lines_after=shifts, names=names)


@pytest.fixture(scope="module")
def transients(tmp_path_factory, nominal):
    """The transient check and the held-charge frames, run side by side."""
    folder = tmp_path_factory.mktemp("transient")
    density = nominal["conversion_uv"] * 1e-6 / (nominal["bandwidth_mhz"] * 1e6) ** 0.5
    with ThreadPoolExecutor(max_workers=3) as pool:
        spread = pool.submit(run_transient, folder / "spread", f"{density:.6g}")
        frames = {node: pool.submit(run_frame, folder / f"frame_{node or 'plain'}", node)
                  for node in (None, *HELD)}
        return spread.result(), {node: future.result() for node, future in frames.items()}


# SECOND METHODS

def test_transient_noise_sized_from_the_noise_analysis_agrees(nominal, transients):
    # White noise on RAMP of the density that gives conversion_uv over bandwidth_mhz must spread
    # the decision level of real decisions by conversion_uv. 150 decisions resolve it to about 6 %.
    spread, _ = transients
    assert spread / nominal["conversion_uv"] == pytest.approx(1.0, abs=0.2)


@pytest.mark.parametrize("node", KICKED)
def test_held_charge_moves_the_decision_by_the_deck_weight(nominal, transients, node):
    # A charge on a node held through the ramp shifts the decision level by the deck's
    # shift per charge, in size and sign. The frame bench measures it with a 1 fC pulse.
    _, frames = transients
    moved_v = (frames[node] - frames[None]) * 1e-6 * SLOPE
    expected_v = -nominal[f"shift_{node}"] * KICK
    assert moved_v == pytest.approx(expected_v, rel=0.1)


def test_sink_gate_charge_stays_below_the_frame_resolution(nominal, transients):
    # Stage 2 rejects the common mode that vl sets, so its weight moves the decision by far less
    # than the frame bench's 2 ns step resolves, and the frame must not move by more than that.
    _, frames = transients
    step_v = 2e-9 * SLOPE
    assert abs(nominal["shift_vl"] * KICK) < 0.1 * step_v
    assert abs(frames["vl"] - frames[None]) * 1e-6 * SLOPE <= step_v


def test_known_input_noise_adds_its_hand_amount(tmp_path, nominal):
    # A bench resistor's open-circuit noise, 4kTR, in series with RAMP adds 4kTR times the
    # noise bandwidth, because its path to d3 is the ramp's own.
    resistance = 1e6
    known = ["Eknown ramp ramp_source known 0 1", f"Rknown known 0 {resistance:g}"]
    text = deck("noise.sp").replace("Vramp ramp 0 dc {vin} ac 1", "Vramp ramp_source 0 dc {vin} ac 1")
    text = text.replace("\nXdut ", "\n" + "\n".join(known) + "\nXdut ")
    assert "ramp_source" in text and "Rknown" in text
    log = simulate(tmp_path, "noise.sp", text)
    figures = read_figures(log, FIGURES)
    added_v2 = (figures["conversion_uv"] ** 2 - nominal["conversion_uv"] ** 2) * 1e-12
    hand_v2 = 4 * BOLTZMANN * KELVIN * resistance * nominal["bandwidth_mhz"] * 1e6
    assert added_v2 == pytest.approx(hand_v2, rel=0.02)
    assert figures["sampled_uv"] == pytest.approx(nominal["sampled_uv"], rel=1e-3)
    added_lsb2 = figures["input_lsb"] ** 2 - nominal["input_lsb"] ** 2
    assert added_lsb2 == pytest.approx(hand_v2 / LSB ** 2, rel=0.02)


def test_input_noise_against_the_sizing_hand_value(nominal):
    design = sizing.size()
    hand_lsb = design.stages["tt"].noise["total_v"] / design.chain["lsb_v"]
    assert nominal["input_lsb"] / hand_lsb == pytest.approx(1.0, abs=0.3)


# BROKEN INPUT

def test_missing_comparator_netlist_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run_noise(tmp_path, comparator=tmp_path / "absent.spice")


def test_truncated_comparator_netlist_fails_the_run(tmp_path):
    with pytest.raises(BenchFailed):
        run_noise(tmp_path, comparator=CASES / "comparator_truncated.spice")


def test_comparator_without_a_held_node_fails_the_run(tmp_path):
    # With a stage-2 gate renamed, xdut.gb is a node of the bench elements alone.
    renamed = tmp_path / "comparator.spice"
    text = (NETLISTS / "comparator.spice").read_text()
    renamed.write_text(re.sub(r"\bgb\b", "gate_b", text))
    assert renamed.read_text() != text
    with pytest.raises(BenchFailed):
        run_noise(tmp_path / "run", comparator=renamed)
