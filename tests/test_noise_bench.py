import re
import tomllib
from pathlib import Path

import pytest

from benchrun import BenchFailed, charge_pulse, load_script, localise, read_figures, simulate
from dinramp import sizing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CASES = ROOT / "tests" / "cases" / "noise"
FIGURES = ("input_lsb", "conversion_uv", "sampled_uv", "bandwidth_mhz")
HELD = ("g1", "g2", "vl", "ga", "gb")
KICKED = ("g1", "ga", "gb")

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LSB = 1.0 / 1024
SLOPE = 49.6e6 / 1024
KICK = 1e-15
STEP_V = 2e-9 * SLOPE  # the frame bench's 2 ns time step on the ramp
DECISIONS = 26
WARMUP = 2


stubs = load_script(CASES / "make_stubs.py")
STUB = CASES / "comparator_stub.spice"
LIMIT = next(spec["max"] for spec in tomllib.loads((ROOT / "signoff" / "adc_column.limits.toml").read_text())["spec"]
             if spec["name"] == "comparator_noise")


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


def echoes(comparator=None):
    """Lines that print each shift, held capacitance and share of benches/noise.sp as it is set."""
    found = {}
    for line in deck("noise.sp", comparator).split("\n"):
        held = re.fullmatch(r"set ((shift|capacitance)_\w+) = \$&\w+", line)
        share = re.fullmatch(r"alter v(share_\w+) = \$&share", line)
        if held:
            found[line] = [line, f"echo {held[1]} = ${held[1]}"]
        elif share:
            found[line] = [line, f"echo {share[1]} = $&share"]
    return found


def probes():
    return [f"{kind}_{node}" for node in HELD for kind in ("shift", "capacitance")] + \
           [f"share_{end}_{node}" for node in HELD for end in ("x", "dp", "dn")]


def run_noise(folder, comparator=None, lines_after=None, names=FIGURES):
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, "noise.sp", deck("noise.sp", comparator, lines_after=lines_after))
    return read_figures(log, names)


def failed_run(folder, comparator):
    """The log of a noise run that must fail."""
    with pytest.raises(BenchFailed):
        run_noise(folder, comparator)
    return (folder / "run.log").read_text()


def run_frame(folder, comparator, node=None):
    """benches/frame.sp with a bench current pulse of KICK into a held node after sampling."""
    folder.mkdir(parents=True, exist_ok=True)
    extra = [] if node is None else [charge_pulse(node, KICK)]
    log = simulate(folder, "frame.sp", deck("frame.sp", comparator, lines_before={".control": extra}), timeout=60)
    return read_figures(log, ["time_us"])["time_us"]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """benches/noise.sp on the comparator at tt."""
    return run_noise(tmp_path_factory.mktemp("noise"), lines_after=echoes(), names=FIGURES + ("shift_vl",))


@pytest.fixture(scope="module")
def stubbed(tmp_path_factory):
    """benches/noise.sp on the nominal stub."""
    return run_noise(tmp_path_factory.mktemp("stub"), STUB, lines_after=echoes(STUB), names=FIGURES + tuple(probes()))


@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    """benches/frame.sp on the nominal stub, plain and with each held node kicked."""
    folder = tmp_path_factory.mktemp("frames")
    return {node: run_frame(folder / (node or "plain"), STUB, node) for node in (None, "g1", "vl", "ga", "gb")}


# SECOND METHODS

def test_transient_noise_sized_from_the_noise_analysis_agrees(tmp_path, nominal):
    # White noise on RAMP of the density that gives conversion_uv over bandwidth_mhz must spread
    # the decision level of real decisions by conversion_uv. Each climb takes about 1 s to
    # simulate, so the run is cut to DECISIONS decisions after WARMUP climbs (the deck has 150
    # after 5). Their rms about the fitted line is known to 1/sqrt(2(DECISIONS - 2)), about 14 %,
    # so a factor of 1.3 either way is 1.8 sigma and a factor of 2 in power (1.41) lies outside.
    # A run of 200 decisions at the same seed gave 1.19 times conversion_uv, and its first
    # climbs lay within 1.5 sigma of the fitted line.
    density = nominal["conversion_uv"] * 1e-6 / (nominal["bandwidth_mhz"] * 1e6) ** 0.5
    params = {"density": f"{density:.6g}", "decisions": DECISIONS, "warmup": WARMUP}
    log = simulate(tmp_path, "noise_transient.sp", deck("noise_transient.sp", params=params), timeout=300)
    spread = read_figures(log, ["decision_spread_uv"])["decision_spread_uv"]
    assert 1 / 1.3 < spread / nominal["conversion_uv"] < 1.3


def test_input_noise_against_the_sizing_hand_value(nominal):
    # The window leaves out a factor of 2 in power either way.
    design = sizing.size()
    hand_lsb = design.stages["tt"].noise["total_v"] / design.chain["lsb_v"]
    assert 2 ** -0.5 < nominal["input_lsb"] / hand_lsb < 1.3


def test_sink_gate_weight_stays_below_the_frame_resolution(nominal):
    # Stage 2 rejects the common mode that vl sets, so a held charge on vl moves the decision by
    # far less than the frame bench's 2 ns step.
    assert abs(nominal["shift_vl"] * KICK) < 0.1 * STEP_V


# STUB: DECK ARITHMETIC

@pytest.mark.parametrize("node", HELD)
def test_deck_reads_the_stub_shift_capacitance_and_shares(stubbed, node):
    # The bench's hold resistors on g1 and g2 move the deck's ramp gain by about 0.1 %.
    stub = stubs.STUBS["comparator_stub"]
    assert stubbed[f"shift_{node}"] == pytest.approx(stub.shift(node), rel=3e-3)
    assert stubbed[f"capacitance_{node}"] == pytest.approx(stub.capacitance(node), rel=1e-3)
    for end, coupling in zip(("x", "dp", "dn"), stub.shares(node)):
        assert stubbed[f"share_{end}_{node}"] == pytest.approx(coupling / stub.capacitance(node), rel=1e-3, abs=1e-6)


def test_deck_figures_match_the_stub_hand_values(stubbed):
    stub = stubs.STUBS["comparator_stub"]
    assert stubbed["bandwidth_mhz"] == pytest.approx(stub.bandwidth_hz() * 1e-6, rel=2e-3)
    assert stubbed["conversion_uv"] == pytest.approx(stub.conversion_v2() ** 0.5 * 1e6, rel=2e-3)
    assert stubbed["sampled_uv"] == pytest.approx(stub.sampled_v2() ** 0.5 * 1e6, rel=2e-3)
    assert stubbed["input_lsb"] == pytest.approx(stub.input_lsb(), rel=2e-3)


@pytest.mark.parametrize("name", ["comparator_stub_ramp_noise_past", "comparator_stub_held_noise_past",
                                  "comparator_stub_held_noise_inside"])
def test_input_noise_near_the_limit_is_summed_in_power(tmp_path, name):
    # Conversion and stored noise, and the stored noise of g1 and gb, each larger in one case
    stub = stubs.STUBS[name]
    figures = run_noise(tmp_path, CASES / f"{name}.spice")
    assert figures["conversion_uv"] == pytest.approx(stub.conversion_v2() ** 0.5 * 1e6, rel=2e-3)
    assert figures["sampled_uv"] == pytest.approx(stub.sampled_v2() ** 0.5 * 1e6, rel=2e-3)
    assert figures["input_lsb"] == pytest.approx(stub.input_lsb(), rel=2e-3)
    assert abs(stub.input_lsb() - LIMIT) > 0.005
    assert (figures["input_lsb"] > LIMIT) == (stub.input_lsb() > LIMIT) == name.endswith("_past")


def test_known_input_noise_adds_its_hand_amount(tmp_path, stubbed):
    # A bench resistor's open-circuit noise, 4kTR, in series with RAMP adds 4kTR times the
    # noise bandwidth, because its path to d3 is the ramp's own.
    resistance = 1e6
    known = ["Eknown ramp ramp_source known 0 1", f"Rknown known 0 {resistance:g}"]
    text = deck("noise.sp", STUB).replace("Vramp ramp 0 dc {vin} ac 1", "Vramp ramp_source 0 dc {vin} ac 1")
    text = text.replace("\nXdut ", "\n" + "\n".join(known) + "\nXdut ")
    assert "ramp_source" in text and "Rknown" in text
    figures = read_figures(simulate(tmp_path, "noise.sp", text), FIGURES)
    added_v2 = (figures["conversion_uv"] ** 2 - stubbed["conversion_uv"] ** 2) * 1e-12
    hand_v2 = 4 * BOLTZMANN * KELVIN * resistance * stubbed["bandwidth_mhz"] * 1e6
    assert added_v2 == pytest.approx(hand_v2, rel=2e-3)
    assert figures["sampled_uv"] == pytest.approx(stubbed["sampled_uv"], rel=1e-3)
    added_lsb2 = figures["input_lsb"] ** 2 - stubbed["input_lsb"] ** 2
    assert added_lsb2 == pytest.approx(hand_v2 / LSB ** 2, rel=2e-3)


# STUB: HELD CHARGE IN THE FRAME

@pytest.mark.parametrize("node", KICKED)
def test_held_charge_moves_the_decision_by_the_deck_weight(stubbed, frames, node):
    # A charge on a node held through the ramp shifts the decision level by the deck's
    # shift per charge, in size and sign. The frame bench measures it with a 1 fC pulse.
    moved_v = (frames[node] - frames[None]) * 1e-6 * SLOPE
    expected_v = -stubbed[f"shift_{node}"] * KICK
    assert moved_v == pytest.approx(expected_v, rel=0.01)


def test_sink_gate_charge_stays_below_the_frame_resolution(stubbed, frames):
    # A weight far below the frame bench's 2 ns step must not move the frame by more than that.
    assert abs(stubbed["shift_vl"] * KICK) < 0.1 * STEP_V
    assert abs(frames["vl"] - frames[None]) * 1e-6 * SLOPE <= STEP_V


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
    text = STUB.read_text()
    renamed.write_text(re.sub(r"\bgb\b", "gate_b", text))
    assert renamed.read_text() != text
    assert "has no capacitance" in failed_run(tmp_path / "run", renamed)


def test_held_capacitance_just_below_the_deck_limit_fails_the_run(tmp_path):
    assert stubs.STUBS["comparator_stub_gb_small"].capacitance("gb") == pytest.approx(9.5e-15)
    assert "has no capacitance" in failed_run(tmp_path, CASES / "comparator_stub_gb_small.spice")


def test_gain_just_below_the_deck_limit_fails_the_run(tmp_path):
    assert stubs.STUBS["comparator_stub_gain_low"].gain == pytest.approx(9.8)
    assert "with a gain of only" in failed_run(tmp_path, CASES / "comparator_stub_gain_low.spice")


def test_committed_stubs_match_their_generator(tmp_path):
    stubs.main(tmp_path)
    for name in stubs.STUBS:
        assert (tmp_path / f"{name}.spice").read_text() == (CASES / f"{name}.spice").read_text()
