import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dinramp import sizing
from benchrun import BenchFailed, load_script, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CASES = ROOT / "tests" / "cases"
LSB = 1.0 / 1024
RAMP_FARADS = 8.8e-12
CLOCK_S = 1 / 49.6e6
SLOPE = 49.6e6 / 1024  # V/s

PSRR_FIGURES = ("input_db_1khz", "decision_level_mv", "shift_rising_mv", "shift_falling_mv",
                "supply_change_rising_mv", "supply_change_falling_mv")
KICKBACK_FIGURES = ("lsb_per_column", "settled_lsb_per_column", "two_columns_lsb")
OVERDRIVES = {"0p5": 0.5, "1": 1, "2": 2, "5": 5, "10": 10, "20": 20, "50": 50, "100": 100}
DELAY_FIGURES = ("td_ns", "threshold_lsb", *(f"td_overdrive_{name}_ns" for name in OVERDRIVES))


stubs = load_script(CASES / "make_comparator_stubs.py")
STUBS = {f"{stub.folder}/{stub.name}": stub for stub in stubs.STUBS}


# DECKS

def deck_lines(deck, comparator, replace=None, extra=(), params=None, stops=None, step=None,
               overdrives=None, bisections=None):
    """A bench at tt as sign-off runs it, with whole lines swapped, lines added before .control,
    .param values and tran stops changed, every tran at one step, and the overdrive table and
    bisection cut down. Every edit must find its line."""
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in ("mirror_cmp_p", "pair_p_m", "caparray_m")}
    includes["comparator"] = comparator
    swaps = {re.escape(line.strip()): new for line, new in (replace or {}).items()}
    swaps.update({rf"\.param {name}=\S+": f".param {name}={value}" for name, value in (params or {}).items()})
    stops = dict(stops or {})
    if overdrives:
        swaps[r"set names = \(.*\)"] = f"set names = ( {' '.join(f'td_overdrive_{name}_ns' for name in overdrives)} )"
        swaps[r"foreach overdrive .*"] = f"foreach overdrive {' '.join(str(OVERDRIVES[name]) for name in overdrives)}"
    if bisections:
        swaps[r"repeat \d+"] = f"repeat {bisections}"
    lines = []
    for line in localise(BENCHES / deck, "tt", includes)[0]:
        words = line.strip()
        swap = next((pattern for pattern in swaps if re.fullmatch(pattern, words)), None)
        tran = re.fullmatch(r"tran (\S+) (\S+)", words)
        if swap:
            lines.append(swaps.pop(swap))
        elif tran and (step or tran[2] in stops):
            lines.append(f"tran {step or tran[1]} {stops.pop(tran[2], tran[2])}")
        elif words == ".control":
            lines += [*extra, line]
        else:
            lines.append(line)
    missing = [*swaps, *(f"tran stop {stop}" for stop in stops)]
    if missing:
        raise BenchFailed(f"{deck} has no line for {missing[0]!r}")
    return lines


def run(folder, deck, figures, comparator=NETLISTS / "comparator.spice", **edits):
    folder.mkdir(parents=True, exist_ok=True)
    log = simulate(folder, deck, "\n".join(deck_lines(deck, comparator, **edits)), timeout=300)
    return read_figures(log, figures)


# REAL RUNS
# The comparator netlist at tt on decks cut short. Auto-zero starts from the operating point,
# which is found with AZ closed, so 0.3 us of it is enough, and VIN at 0.15 V decides 3.4 us
# after release. At 10 ns steps these runs read 0.00211 LSB a column (0.00210 on the whole
# kickback bench) and a delay of 179 ns at the slope (178 ns on the whole delay bench). Each
# tran stops 0.1 us to 0.4 us after the last edge that its deck measures.
AUTO_ZERO_S = 0.3e-6
VIN_SHORT = 0.15
SHORT = {"taz": f"{AUTO_ZERO_S * 1e6:g}u", "vin": f"{VIN_SHORT:g}"}
RELEASE_S = AUTO_ZERO_S + 2 * CLOCK_S


def known_input_shifts(rising_mv, falling_mv):
    """A steady supply on every comparator, and known input shifts on the two rippled ones."""
    return {
        "replace": {
            "Vrising vdd_rising 0 sin({vdd} {ripple} {ripple_frequency} 0 0 {phase})": "Vrising vdd_rising 0 {vdd}",
            "Vfalling vdd_falling 0 sin({vdd} {-ripple} {ripple_frequency} 0 0 {phase})": "Vfalling vdd_falling 0 {vdd}",
            "Xrising vdd_rising 0 vin ramp_rising az sample ibn_rising out_rising comparator":
                "Xrising vdd_rising 0 vin_rising ramp_rising az sample ibn_rising out_rising comparator",
            "Xfalling vdd_falling 0 vin ramp_falling az sample ibn_falling out_falling comparator":
                "Xfalling vdd_falling 0 vin_falling ramp_falling az sample ibn_falling out_falling comparator",
        },
        "extra": [f"Vshift_rising vin_rising vin {rising_mv}m", f"Vshift_falling vin_falling vin {falling_mv}m"],
    }


def known_charge(deciding_lsb, pair_lsb):
    """Current pulses of 100 ns into both ramps 255 ns and 285 ns after they cross VIN, just
    after the output edges, which come about 190 ns after the crossing."""
    crossing = RELEASE_S + VIN_SHORT / SLOPE
    pulses = {"deciding": (deciding_lsb, crossing + 255e-9), "pair": (pair_lsb, crossing + 285e-9)}
    return [f"Iinject_{ramp} 0 ramp_{ramp} pulse(0 {lsb * LSB * RAMP_FARADS / 100e-9:.6g} {start:.9g} 0.5n 0.5n 99.5n 1)"
            for ramp, (lsb, start) in pulses.items()]


SHIFTS_MV = (5.0, -2.5)
DELAY_SHORT = {**SHORT, "dwell": "1u", "window": "1.5u"}
REAL = {
    # 5 ns steps hold each level to about 0.02 mV
    "psrr_shift": ("psrr.sp", PSRR_FIGURES, dict(params=SHORT, stops={"26.5u": "4u"}, step="5n",
                                                 **known_input_shifts(*SHIFTS_MV))),
    # The two-column miss is measured at the bench's own VIN.
    "kickback": ("kickback.sp", KICKBACK_FIGURES,
                 dict(params={"taz": SHORT["taz"]}, stops={"16u": "12.4u"}, step="10n")),
    "kickback_charge": ("kickback.sp", KICKBACK_FIGURES, dict(params=SHORT, stops={"16u": "4.2u"}, step="20n",
                                                              extra=known_charge(1.0, 2.0))),
    "delay": ("delay.sp", ("td_ns", "threshold_lsb", "td_overdrive_0p5_ns", "td_overdrive_100_ns"),
              dict(params=DELAY_SHORT, stops={"16u": "4u"}, step="10n", overdrives=("0p5", "100"))),
    # Four bisections leave the loaded threshold within 2.5 LSB, which moves the 100 LSB step's delay by 0.5 ns.
    "delay_loaded": ("delay.sp", ("td_overdrive_100_ns",),
                     dict(params=DELAY_SHORT, stops={"16u": "4u"}, step="10n", overdrives=("100",), bisections=4,
                          extra=["Cstage_two xdut.d3 0 50f"])),
}

# STUB RUNS
# The whole decks, with the comparator replaced by a stub of tests/cases.
FIGURES = {"psrr": PSRR_FIGURES, "kickback": KICKBACK_FIGURES, "delay": DELAY_FIGURES}
STUB_RUNS = ("psrr/rising_worse", "psrr/falling_worse", "kickback/rise_past_row", "kickback/fall_inside_row",
             "delay/inside_bracket")
FAILING = ("psrr/undecided", "psrr/garbled", "kickback/undecided", "kickback/garbled",
           "delay/undecided", "delay/garbled", "delay/above_bracket", "delay/below_bracket")


def stub_run(folder, case):
    bench = case.split("/")[0]
    return run(folder, f"{bench}.sp", FIGURES[bench], comparator=CASES / f"{case}.spice")


@pytest.fixture(scope="module")
def futures(tmp_path_factory):
    """Every run of the file at once; the failing ones are read inside their tests."""
    folder = tmp_path_factory.mktemp("psrr_kickback_delay")
    # Two runs at once on one core take a third longer than one after the other.
    with ThreadPoolExecutor(max_workers=min(2, len(os.sched_getaffinity(0)))) as pool:
        submitted = {name: pool.submit(run, folder / name, deck, figures, **edits)
                     for name, (deck, figures, edits) in REAL.items()}
        submitted.update({case: pool.submit(stub_run, folder / case.replace("/", "_"), case)
                          for case in (*STUB_RUNS, *FAILING)})
    return submitted


@pytest.fixture(scope="module")
def runs(futures):
    return {name: futures[name].result() for name in (*REAL, *STUB_RUNS)}


def test_committed_stubs_match_their_generator():
    for stub in stubs.STUBS:
        assert stub.path.read_text() == stub.text(), f"{stub.path} differs from {stubs.SCRIPT}"
    for folder in ("psrr", "kickback", "delay"):
        first = next(stub for stub in stubs.STUBS if stub.folder == folder)
        assert (CASES / folder / "garbled.spice").read_text() == stubs.garbled(first)


# PSRR

def test_psrr_reads_a_known_input_shift(runs):
    # Steady supplies, VIN 5 mV up on the rising comparator and 2.5 mV down on the falling one
    figures = runs["psrr_shift"]
    assert figures["shift_rising_mv"] == pytest.approx(SHIFTS_MV[0], rel=0.02)
    assert figures["shift_falling_mv"] == pytest.approx(SHIFTS_MV[1], rel=0.02)
    assert figures["input_db_1khz"] == pytest.approx(20 * math.log10(50 / SHIFTS_MV[0]), abs=0.2)


def test_stub_decides_a_pole_after_the_crossing(runs):
    stub = STUBS["psrr/rising_worse"]
    assert runs["psrr/rising_worse"]["decision_level_mv"] == pytest.approx(SLOPE * stub.delay_s * 1e3, rel=0.01)


@pytest.mark.parametrize("case", ["psrr/rising_worse", "psrr/falling_worse"])
def test_ripple_is_at_its_steepest_over_the_frame(runs, case):
    # The stub decides 21.7 us after sampling: a clock to release, 1.05 V of ramp and its pole.
    after_sampling = CLOCK_S + 1.05 / SLOPE + STUBS[case].delay_s
    hand_mv = 50 * math.sin(2 * math.pi * 1e3 * after_sampling)
    figures = runs[case]
    assert figures["supply_change_rising_mv"] == pytest.approx(hand_mv, rel=0.005)
    assert figures["supply_change_falling_mv"] == pytest.approx(-hand_mv, rel=0.005)


@pytest.mark.parametrize("case", ["psrr/rising_worse", "psrr/falling_worse"])
def test_decision_level_moves_against_each_supply_step(runs, case):
    # The stub's level rises with a rising supply and with a falling one by their own gains.
    stub, figures = STUBS[case], runs[case]
    assert figures["shift_rising_mv"] == pytest.approx(stub.supply_up * figures["supply_change_rising_mv"], rel=0.01)
    assert figures["shift_falling_mv"] == pytest.approx(stub.supply_down * figures["supply_change_falling_mv"], rel=0.01)
    assert figures["shift_rising_mv"] * figures["shift_falling_mv"] < 0


@pytest.mark.parametrize("case,worse_mv", [("psrr/rising_worse", "shift_rising_mv"),
                                           ("psrr/falling_worse", "shift_falling_mv")])
def test_psrr_takes_the_worse_supply(runs, case, worse_mv):
    figures = runs[case]
    assert figures["input_db_1khz"] == pytest.approx(20 * math.log10(50 / abs(figures[worse_mv])), abs=0.01)


@pytest.mark.parametrize("case,stub_db,meets", [("psrr/rising_worse", 39.9, False), ("psrr/falling_worse", 40.1, True)])
def test_psrr_reads_either_side_of_the_stretch_row(runs, case, stub_db, meets):
    figures = runs[case]
    assert figures["input_db_1khz"] == pytest.approx(stub_db, abs=0.03)
    assert (figures["input_db_1khz"] >= 40) is meets


# KICKBACK

def test_kickback_reads_a_known_charge(runs):
    figures = runs["kickback_charge"]
    assert figures["lsb_per_column"] == pytest.approx(1.0, rel=0.05)
    assert figures["two_columns_lsb"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: with 0.00211 LSB a column at tt on the shortened run, two "
                                       "deciding columns read 1.65 times one, because the kick is near the "
                                       "resolution of the ramp's own trend fit")
def test_two_columns_kick_twice_as_far(runs):
    figures = runs["kickback"]
    assert figures["two_columns_lsb"] / figures["lsb_per_column"] == pytest.approx(2.0, rel=0.1)


def test_kickback_meets_its_row(runs):
    assert runs["kickback"]["lsb_per_column"] <= 0.02


@pytest.mark.parametrize("case,greater,meets", [("kickback/rise_past_row", "rise", False),
                                                ("kickback/fall_inside_row", "fall", True)])
def test_kickback_takes_the_greater_of_rise_and_fall(runs, case, greater, meets):
    # The stub kicks its ramp up at the decision and down past where it started 69 ns later.
    stub, figures = STUBS[case], runs[case]
    excursions = {"rise": stub.first_kick_lsb, "fall": stub.first_kick_lsb + stub.second_kick_lsb}
    assert figures["lsb_per_column"] == pytest.approx(abs(excursions[greater]), abs=2e-4)
    assert figures["settled_lsb_per_column"] == pytest.approx(excursions["fall"], abs=2e-4)
    assert figures["two_columns_lsb"] == pytest.approx(2 * abs(excursions[greater]), abs=4e-4)
    assert (figures["lsb_per_column"] <= 0.02) is meets


# DELAY

def test_delay_falls_as_overdrive_grows(runs):
    # A single pole of time constant tau, stepped from U below its level to OD above it,
    # decides tau ln((U + OD)/OD) later.
    stub, figures = STUBS["delay/inside_bracket"], runs["delay/inside_bracket"]
    delays = []
    for name, overdrive in OVERDRIVES.items():
        above = figures["threshold_lsb"] + overdrive - stub.offset_lsb
        hand_ns = stub.delay_s * 1e9 * math.log((100 + figures["threshold_lsb"] + overdrive) / above)
        delays.append(figures[f"td_overdrive_{name}_ns"])
        assert delays[-1] == pytest.approx(hand_ns, rel=0.01), name
    assert all(later < earlier for earlier, later in zip(delays, delays[1:]))


def test_delay_bisection_finds_the_stub_threshold(runs):
    stub, figures = STUBS["delay/inside_bracket"], runs["delay/inside_bracket"]
    assert stub.offset_lsb < figures["threshold_lsb"] <= stub.offset_lsb + 40 / 1024
    # At the slope the stub decides its pole after the ramp reaches its level.
    assert figures["td_ns"] == pytest.approx((stub.delay_s + stub.offset_lsb * LSB / SLOPE) * 1e9, rel=0.01)


def mim_femtofarads(side_um):
    return 2.0 * (side_um + 0.15) ** 2


@pytest.mark.xfail(strict=True, reason="listed miss: stage 1's R C by hand is 68 ns against 112 ns fitted from the "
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
    # benches/frame.sp decides at full scale, this run at 0.15 V.
    rows = (CASES / "sizing" / "comparator_delay.csv").read_text().split("\n")
    frame_ns = next(float(row.split(",")[1]) * 1e9 for row in rows if row.startswith("tt,"))
    assert runs["delay"]["td_ns"] == pytest.approx(frame_ns, rel=0.1)


# BROKEN INPUT

@pytest.mark.parametrize("case", FAILING)
def test_broken_or_undecided_stub_fails_the_run(futures, case):
    # An undecided stub leaves a measurement empty; a level outside the bisection's bracket
    # leaves the delay table unprinted.
    with pytest.raises(BenchFailed):
        futures[case].result()


@pytest.mark.parametrize("deck", ["psrr.sp", "kickback.sp", "delay.sp"])
def test_missing_comparator_netlist_fails_the_run(tmp_path, deck):
    with pytest.raises(BenchFailed):
        run(tmp_path, deck, ("never",), comparator=tmp_path / "absent.spice")


@pytest.mark.parametrize("edit", [{"params": {"absent": "1"}}, {"stops": {"99u": "1u"}},
                                  {"replace": {"Vabsent a 0 1": "Vabsent a 0 2"}}])
def test_an_edit_that_finds_no_line_fails(edit):
    with pytest.raises(BenchFailed):
        deck_lines("kickback.sp", NETLISTS / "comparator.spice", **edit)
