import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dinramp import sizing
from benchrun import BenchFailed, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
LSB = 1.0 / 1024
RAMP_FARADS = 8.8e-12

PSRR_FIGURES = ("input_db_1khz", "shift_rising_mv", "shift_falling_mv", "supply_change_rising_mv")
KICKBACK_FIGURES = ("lsb_per_column", "settled_lsb_per_column", "two_columns_lsb")
OVERDRIVES = {"0p5": 0.5, "1": 1, "2": 2, "5": 5, "10": 10, "20": 20, "50": 50, "100": 100}
DELAY_FIGURES = ("td_ns", "threshold_lsb", *(f"td_overdrive_{name}_ns" for name in OVERDRIVES))


def run(folder, deck, figures, replace=None, extra=(), comparator=None):
    """One bench at tt as sign-off runs it, with whole lines swapped and netlist lines added."""
    folder.mkdir(parents=True, exist_ok=True)
    replace = dict(replace or {})
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in ("mirror_cmp_p", "pair_p_m", "caparray_m", "comparator")}
    if comparator is not None:
        includes["comparator"] = comparator
    lines = []
    for line in localise(BENCHES / deck, "tt", includes)[0]:
        if line in replace:
            lines.append(replace.pop(line))
        elif line.strip() == ".control":
            lines += [*extra, line]
        else:
            lines.append(line)
    if replace:
        raise BenchFailed(f"{deck} has no line {next(iter(replace))!r}")
    log = simulate(folder, deck, "\n".join(lines), timeout=900)
    return read_figures(log, figures)


# CASES

def injected_shifts(rising_mv, falling_mv):
    """A steady supply on every comparator, and known input shifts on the rippled two."""
    return {
        "replace": {
            "Vrising vdd_rising 0 sin({vdd} {ripple} {ripple_frequency} 0 0 {phase})": "Vrising vdd_rising 0 {vdd}",
            "Vfalling vdd_falling 0 sin({vdd} {-ripple} {ripple_frequency} 0 0 {phase})": "Vfalling vdd_falling 0 {vdd}",
            "Xrising vdd_rising 0 vin ramp_rising az sample ibn_rising out_rising comparator":
                "Xrising vdd_rising 0 vin_rising ramp_rising az sample ibn_rising out_rising comparator",
            "Xfalling vdd_falling 0 vin ramp_falling az sample ibn_falling out_falling comparator":
                "Xfalling vdd_falling 0 vin_falling ramp_falling az sample ibn_falling out_falling comparator",
            ".param vin=1.05": ".param vin=0.3",
            "tran 2n 26.5u": "tran 2n 11u",
        },
        "extra": [f"Vshift_rising vin_rising vin {rising_mv}m", f"Vshift_falling vin_falling vin {falling_mv}m"],
    }


def injected_charge(deciding_lsb, pair_lsb):
    """Current pulses of 100 ns into both ramps just after their output edges (about 14.46 us)."""
    amps = {"deciding": deciding_lsb * LSB * RAMP_FARADS / 100e-9, "pair": pair_lsb * LSB * RAMP_FARADS / 100e-9}
    return {"extra": [f"Iinject_{ramp} 0 ramp_{ramp} pulse(0 {current:.6g} {start} 0.5n 0.5n 99.5n 1)"
                      for (ramp, current), start in zip(amps.items(), ("14.55u", "14.58u"))]}


CASES = {
    "delay": ("delay.sp", DELAY_FIGURES, {}),
    "delay_loaded": ("delay.sp", DELAY_FIGURES, {"extra": ["Cstage_two xdut.d3 0 50f"]}),
    "psrr": ("psrr.sp", PSRR_FIGURES, {}),
    "kickback": ("kickback.sp", KICKBACK_FIGURES, {}),
    "kickback_charge": ("kickback.sp", KICKBACK_FIGURES, injected_charge(1.0, 2.0)),
    "psrr_rising_larger": ("psrr.sp", ("input_db_1khz",), injected_shifts(1.0, -0.5)),
    "psrr_falling_larger": ("psrr.sp", ("input_db_1khz",), injected_shifts(0.5, -1.0)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr_kickback_delay")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder / name, deck, figures, **options)
                   for name, (deck, figures, options) in CASES.items()}
    return {name: future.result() for name, future in futures.items()}


# PSRR

@pytest.mark.parametrize("case", ["psrr_rising_larger", "psrr_falling_larger"])
def test_psrr_reads_a_known_input_shift(runs, case):
    # 1 mV against the 50 mV ripple amplitude, whichever comparator carries it
    assert runs[case]["input_db_1khz"] == pytest.approx(20 * math.log10(50 / 1.0), abs=0.3)


def test_ripple_is_at_its_steepest_over_the_frame(runs):
    # A full-scale decision comes 21.9 us after sampling (24.83 us less 2.92 us at tt).
    hand_mv = 50 * math.sin(2 * math.pi * 1e3 * 21.9e-6)
    assert runs["psrr"]["supply_change_rising_mv"] == pytest.approx(hand_mv, rel=0.01)


def test_decision_level_moves_against_each_supply_step(runs):
    # Stage 2 rejects stage 1's common mode, so the residual shift is small and its sense is the
    # circuit's own; a linear response still moves the two steps' levels in opposite senses.
    figures = runs["psrr"]
    assert figures["shift_rising_mv"] * figures["shift_falling_mv"] < 0


def test_psrr_meets_the_stretch_row(runs):
    assert runs["psrr"]["input_db_1khz"] >= 40


# KICKBACK

def test_kickback_reads_a_known_charge(runs):
    figures = runs["kickback_charge"]
    assert figures["lsb_per_column"] == pytest.approx(1.0, rel=0.05)
    assert figures["two_columns_lsb"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: with 0.00210 LSB a column at tt, two deciding columns read "
                                       "1.66 times one, because the kick is near the resolution of the ramp's own "
                                       "trend fit")
def test_two_columns_kick_twice_as_far(runs):
    figures = runs["kickback"]
    assert figures["two_columns_lsb"] / figures["lsb_per_column"] == pytest.approx(2.0, rel=0.1)


def test_kickback_meets_its_row(runs):
    assert runs["kickback"]["lsb_per_column"] <= 0.02


# DELAY

def test_delay_falls_as_overdrive_grows(runs):
    delays = [runs["delay"][f"td_overdrive_{name}_ns"] for name in OVERDRIVES]
    assert all(later < earlier for earlier, later in zip(delays, delays[1:]))


def mim_femtofarads(side_um):
    return 2.0 * (side_um + 0.15) ** 2


@pytest.mark.xfail(strict=True, reason="listed miss: stage 1's R C by hand is 68 ns against 116 ns fitted from the "
                                       "delay table, because the stage-2 output node, which integrates the stage-2 "
                                       "current, now sets the delay; no hand value of that stage is written yet")
def test_delay_follows_the_stage_one_time_constant(runs):
    # Stage 1 is taken as the slowest stage. A signal current I from the pair moves DP by I
    # times the load resistor, because vr is quiet for a differential signal, so C dV/I is R
    # times the capacitance on DP: Cmp, the resistor's end and C2 in series with the stage-2 gate.
    load_ohms = 2000 * (130 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    stage_two_gate_fF = 8.4 * 2 * 1
    c2_in_series_fF = 1 / (1 / mim_femtofarads(16) + 1 / stage_two_gate_fF)
    load_end_fF = 0.106 * 0.294 * (130 + 2.08) * 0.5
    dp_fF = mim_femtofarads(5) + load_end_fF + c2_in_series_fF
    hand_ns = load_ohms * dp_fF * 1e-6

    # A single pole reaches the threshold after tau ln((U + OD)/OD), U being the underdrive.
    figures = runs["delay"]
    underdrive = 100 + figures["threshold_lsb"]
    spread = math.log((underdrive + 0.5) / 0.5) - math.log((underdrive + 100) / 100)
    fitted_ns = (figures["td_overdrive_0p5_ns"] - figures["td_overdrive_100_ns"]) / spread
    assert hand_ns == pytest.approx(fitted_ns, rel=0.3)


def test_delay_follows_the_stage_two_charge_time(runs):
    # Stage 2's output d3 is the slowest node. After a large step it rests near VSS and must
    # climb to its auto-zero level, VDD less the pfet diode's source-gate voltage, on the
    # stage-2 tail current alone, so 50 fF more on d3 adds C dV/I to the delay.
    diode = sizing.Kit().point("tt", "stage_two_p_load", 0.15e-6)
    hand_ns = 50e-15 * (1.8 - diode.gate_source_v) / 0.3e-6 * 1e9
    added_ns = runs["delay_loaded"]["td_overdrive_100_ns"] - runs["delay"]["td_overdrive_100_ns"]
    assert added_ns == pytest.approx(hand_ns, rel=0.2)


def test_delay_at_the_slope_is_near_the_frame_bench(runs):
    # benches/frame.sp decides at full scale, this bench at mid-scale.
    rows = (ROOT / "tests" / "cases" / "sizing" / "comparator_delay.csv").read_text().split("\n")
    frame_ns = next(float(row.split(",")[1]) * 1e9 for row in rows if row.startswith("tt,"))
    assert runs["delay"]["td_ns"] == pytest.approx(frame_ns, rel=0.1)


# BROKEN INPUT

@pytest.mark.parametrize("deck", ["psrr.sp", "kickback.sp", "delay.sp"])
def test_missing_comparator_netlist_fails_the_run(tmp_path, deck):
    with pytest.raises(BenchFailed):
        run(tmp_path, deck, ("never",), comparator=tmp_path / "absent.spice")
