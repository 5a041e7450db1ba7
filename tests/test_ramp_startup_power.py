import re
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate
from cases.startup.make_startup_stubs import FOLDER as STUBS_FOLDER, KICK, RISE, STUBS, netlist

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CELLS = ("mirror_ramp_p", "mirror_fine_p", "mirror_p_m", "caparray_l", "ring_dnw_reset", "ramp")

STARTUP_FIGURES = ("startup_ramp_us", "startup_ramp_from_rise_us", "startup_forced_us", "startup_leak_ppm",
                   "startup_sense_na")
POWER_FIGURES = ("ramp_uw", "ibn_columns_ua")
FIGURES = {"ramp_startup.sp": STARTUP_FIGURES, "ramp_power.sp": POWER_FIGURES}

STARTUP_LIMIT_US = 100.0
LEAK_LIMIT_PPM = 1000.0
POWER_LIMIT_UW = 15.0
VDD = 1.8

# The stubs step within 1 ns edges, and the benches sample inside an edge.
READING_US = 0.002


# DECKS

def deck_lines(deck, ramp=None):
    """A bench at tt as sign-off runs it, with ramp.spice swapped for RAMP if given."""
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in CELLS}
    if ramp is not None:
        includes["ramp"] = ramp
    return localise(BENCHES / deck, "tt", includes)[0]


def op_first(lines, statements):
    """The deck with an op and STATEMENTS ahead of its own .control block."""
    at = lines.index(".control") + 1
    return [*lines[:at], "op", *statements, *lines[at:]]


def run_stub(folder, deck, name, statements=(), names=()):
    """One bench with the ramp generator replaced by tests/cases/startup/NAME.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck_lines(deck, ramp=STUBS_FOLDER / f"{name}.spice")
    if statements:
        lines = op_first(lines, statements)
    log = simulate(folder, deck, "\n".join(lines), timeout=60)
    return read_figures(log, [*FIGURES[deck], *names])


def printed_before_failure(failure, name):
    log = Path(str(failure).rsplit("see ", 1)[1]).read_text()
    printed = re.search(rf"^{name}\s+=\s+(\S+)\s*$", log, re.M)
    assert printed is not None, f"{name} was not printed"
    return float(printed[1])


# OPERATING POINT

RESET_FINGERS = len([line for line in (NETLISTS / "ring_dnw_reset.spice").read_text().split("\n")
                     if line.startswith("XM")])
BRANCHES = {
    "reference": ["xm1", *(f"xm2_{index}" for index in range(1, 9))],
    "fine_reference": ["xnfr", "xnfc"],
    "trimmed": [f"xib{index}" for index in range(1, 9)],
    "output_copy": [*(f"xro{index}" for index in range(1, 9)),
                    *(f"xreset.xm{index}" for index in range(1, RESET_FINGERS + 1))],
    "cascode_bias": ["xvcn", "xv2n"],
    "sense": ["xsup20"],
    "injection": ["xsinj", "xscas"],
}
OP_NAMES = [*BRANCHES, "vp", "line_cgg"]


def device_current(device):
    kind = "pfet" if device.startswith("xsup") else "nfet"
    return f"abs(@m.xr.{device}.msky130_fd_pr__{kind}_01v8[id])"


def branch_statements():
    """Branch currents at the operating point (RESET high), the vp level and one gate's cgg."""
    statements = [f"let {branch} = " + " + ".join(device_current(device) for device in devices)
                  for branch, devices in BRANCHES.items()]
    return [*statements, "let vp = v(xr.vp)",
            "let line_cgg = abs(@m.xr.xmirror.xmref1.msky130_fd_pr__pfet_01v8[cgg])",
            "print " + " ".join(OP_NAMES)]


# REAL RUNS

@pytest.fixture(scope="module")
def power(tmp_path_factory):
    """The power bench on the ramp generator, with the branch currents read at its operating point."""
    folder = tmp_path_factory.mktemp("power")
    lines = op_first(deck_lines("ramp_power.sp"), branch_statements())
    log = simulate(folder, "ramp_power.sp", "\n".join(lines), timeout=300)
    return read_figures(log, [*POWER_FIGURES, *OP_NAMES])


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    """The start-up bench's forced phase on the ramp generator, with the held state at t = 0."""
    # The run stops at the kick, so the on-state is read at the end of the forced phase and not
    # after the kick. At tt both read the same 45.9 us, and the supply-rise run is left out.
    folder = tmp_path_factory.mktemp("forced")
    lines = deck_lines("ramp_startup.sp")
    at = lines.index(".control")
    control = lines[at:lines.index("alterparam steady=0")]
    runs = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(runs) == 1, f"expected one tran in the forced phase, found {len(runs)}"
    control[runs[0]] = re.sub(r"^(tran \S+) \S+", rf"\g<1> {KICK * 1e6:g}u", control[runs[0]])
    control[runs[0]:runs[0]] = ["save v(xr.vp)"]
    control += ["let startup_forced_us = (forced_settled - t_release)*1e6",
                "let held_injection = injection[0]",
                "let held_vp = v(xr.vp)[0]",
                "print startup_forced_us held_injection held_vp", ".endc", ".end"]
    log = simulate(folder, "ramp_startup.sp", "\n".join(lines[:at] + control), timeout=300)
    return read_figures(log, ["startup_forced_us", "held_injection", "held_vp"])


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edges")
    return {name: run_stub(folder / name, "ramp_startup.sp", name) for name in ("late", "early")}


# STUBS

@pytest.mark.parametrize("name", STUBS)
def test_stub_matches_its_generator(name):
    assert (STUBS_FOLDER / f"{name}.spice").read_text() == netlist(STUBS[name])


# ROWS ON A STUB

def test_startup_meets_its_rows(tmp_path):
    # The stub dips 5 % during the kick, which the forced figure must leave out.
    stub = STUBS["nominal"]
    figures = run_stub(tmp_path, "ramp_startup.sp", "nominal")
    assert figures["startup_forced_us"] == pytest.approx(stub.forced_us, abs=READING_US)
    assert figures["startup_ramp_us"] == 0
    assert figures["startup_ramp_from_rise_us"] == pytest.approx(RISE * 1e6 + stub.rise_us, abs=READING_US)
    assert figures["startup_leak_ppm"] == pytest.approx(stub.leak_ppm, rel=1e-4)
    assert figures["startup_sense_na"] == pytest.approx(stub.sense_na, rel=1e-4)
    assert 0 <= figures["startup_ramp_us"] < STARTUP_LIMIT_US
    assert 0 < figures["startup_forced_us"] < STARTUP_LIMIT_US
    assert 0 < figures["startup_leak_ppm"] < LEAK_LIMIT_PPM
    assert figures["startup_ramp_from_rise_us"] < RISE * 1e6 + STARTUP_LIMIT_US
    assert figures["startup_sense_na"] > 0


def test_power_meets_its_row(tmp_path):
    # The stub holds IBN at a fixed level, so the columns' current at the operating point is
    # the frame average.
    stub = STUBS["nominal"]
    figures = run_stub(tmp_path, "ramp_power.sp", "nominal",
                       ["let column_op_ua = -i(vcolumns)*1e6", "print column_op_ua"], ["column_op_ua"])
    assert figures["ramp_uw"] == pytest.approx(stub.power_uw, rel=1e-4)
    assert 0 < figures["ramp_uw"] < POWER_LIMIT_UW
    assert figures["column_op_ua"] > 0
    assert figures["ibn_columns_ua"] == pytest.approx(figures["column_op_ua"], rel=1e-3)


# SECOND METHODS

def test_power_against_the_branch_sum(power):
    hand_ua = sum(power[branch] for branch in BRANCHES) * 1e6
    assert power["ramp_uw"] == pytest.approx(VDD * hand_ua, rel=0.03)


def test_branch_currents_follow_the_unit_counts(power):
    # u = I_ref/8. The reference takes 16 u, the fine reference and vcn one u each, v2n I_t/8,
    # and the trimmed current and its copy 84.67 u each at coarse 42 and fine 28.
    unit = power["reference"] / 16
    assert power["trimmed"] == pytest.approx(unit * (42 + 42 + 28 / 42), rel=0.1)
    assert power["output_copy"] == pytest.approx(2 * power["trimmed"], rel=0.1)


def test_column_current_follows_the_trimmed_branch(power):
    # 17 copies of I_t/8, with I_t near 0.43 uA. The columns' drains sit at VDD against the
    # diode's own gate level, so they carry about a tenth more than I_t/8 each.
    assert power["ibn_columns_ua"] == pytest.approx(17 * 0.43 / 8, rel=0.3)
    assert power["ibn_columns_ua"] == pytest.approx(17 * power["trimmed"] * 1e6 / 8, rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss: the injection slews the vp gate line in about 0.06 us, "
                   "while the forced start-up reads about 46 us at tt; the time goes into the loop's recovery "
                   "from its overshoot (m1 peaks near 10 uA against 38 nA), not into the injection")
def test_forced_startup_against_the_injection_estimate(forced, power):
    # The estimate assumes that the whole line swings from its forced level to its on level at
    # the injection current of the forced state, that every pfet gate on vp has the on-state
    # cgg of one unit, and that the loop is settled once the line arrives.
    gates = len(re.findall(r"^X\S+ \S+ IN VDD VDD ", (NETLISTS / "mirror_ramp_p.spice").read_text(), re.M))
    line_farads = gates * power["line_cgg"]
    swing = forced["held_vp"] - power["vp"]
    hand_us = line_farads * swing / forced["held_injection"] * 1e6
    assert hand_us / 2 < forced["startup_forced_us"] < 2 * hand_us


# PLANTED FAULT

def test_startup_without_injection_never_passes(tmp_path):
    # Without sinj and scas the leak figure has no devices to read, so the run fails. The
    # forced figure is printed ahead of it and must read past the limit too.
    with pytest.raises(BenchFailed) as failure:
        run_stub(tmp_path, "ramp_startup.sp", "no_injection")
    assert printed_before_failure(failure.value, "startup_forced_us") > STARTUP_LIMIT_US


# LIMIT EDGES

def test_forced_startup_past_limit_lands_past_it(edges):
    assert STUBS["late"].forced_us > STARTUP_LIMIT_US
    assert edges["late"]["startup_forced_us"] == pytest.approx(STUBS["late"].forced_us, abs=READING_US)
    assert edges["late"]["startup_forced_us"] > STARTUP_LIMIT_US


def test_forced_startup_inside_limit_lands_inside_it(edges):
    assert STUBS["early"].forced_us < STARTUP_LIMIT_US
    assert edges["early"]["startup_forced_us"] == pytest.approx(STUBS["early"].forced_us, abs=READING_US)
    assert edges["early"]["startup_forced_us"] < STARTUP_LIMIT_US


def test_rise_startup_near_limit_lands_on_its_side(edges):
    for name in ("late", "early"):
        assert edges[name]["startup_ramp_us"] == pytest.approx(STUBS[name].rise_us, abs=READING_US)
        assert edges[name]["startup_ramp_from_rise_us"] == pytest.approx(RISE * 1e6 + STUBS[name].rise_us,
                                                                         abs=READING_US)
    assert edges["late"]["startup_ramp_us"] > STARTUP_LIMIT_US
    assert edges["early"]["startup_ramp_us"] < STARTUP_LIMIT_US


def test_leak_near_limit_lands_on_its_side(tmp_path):
    past, inside = (run_stub(tmp_path / name, "ramp_startup.sp", name)["startup_leak_ppm"]
                    for name in ("leak_past", "leak_inside"))
    assert (past, inside) == pytest.approx((STUBS["leak_past"].leak_ppm, STUBS["leak_inside"].leak_ppm), abs=0.01)
    assert past > LEAK_LIMIT_PPM > inside


def test_power_near_limit_lands_on_its_side(tmp_path):
    past, inside = (run_stub(tmp_path / name, "ramp_power.sp", name)["ramp_uw"]
                    for name in ("power_past", "power_inside"))
    assert (past, inside) == pytest.approx((STUBS["power_past"].power_uw, STUBS["power_inside"].power_uw), abs=0.001)
    assert past > POWER_LIMIT_UW > inside


# SETTLING BAND

@pytest.mark.parametrize("name", ["dips_larger_first", "dips_larger_last"])
def test_forced_startup_reads_the_last_dip_past_the_band(tmp_path, name):
    # A 5 % and a 1.1 % dip, 10 us apart in either order, after turning on 20 us after the release
    figures = run_stub(tmp_path, "ramp_startup.sp", name)
    assert figures["startup_forced_us"] == pytest.approx(41.0, abs=READING_US)


def test_forced_startup_ignores_a_dip_inside_the_band(tmp_path):
    figures = run_stub(tmp_path, "ramp_startup.sp", "dip_inside_band")
    assert figures["startup_forced_us"] == pytest.approx(20.0, abs=READING_US)


# BROKEN INPUT

def test_reference_off_after_the_kick_fails_the_run(tmp_path):
    # On-states of 0.99 nA and 1.01 nA against the bench's 1 nA for a reference that never started
    with pytest.raises(BenchFailed):
        run_stub(tmp_path / "off", "ramp_startup.sp", "reference_off")
    figures = run_stub(tmp_path / "weak", "ramp_startup.sp", "reference_weak")
    assert figures["startup_forced_us"] == pytest.approx(STUBS["reference_weak"].forced_us, abs=READING_US)


def test_stalled_ramp_fails_the_power_run(tmp_path):
    # The ramp ends at 0.09 V and at 0.11 V against the bench's 0.1 V
    with pytest.raises(BenchFailed):
        run_stub(tmp_path / "stalled", "ramp_power.sp", "ramp_stalled")
    figures = run_stub(tmp_path / "moved", "ramp_power.sp", "ramp_barely_moved")
    assert figures["ramp_uw"] == pytest.approx(STUBS["ramp_barely_moved"].power_uw, rel=1e-4)


@pytest.mark.parametrize("deck", FIGURES)
def test_garbled_ramp_netlist_fails_the_run(tmp_path, deck):
    with pytest.raises(BenchFailed):
        run_stub(tmp_path, deck, "port_lost")


@pytest.mark.parametrize("deck", FIGURES)
def test_missing_ramp_netlist_fails_the_run(tmp_path, deck):
    lines = deck_lines(deck, ramp=tmp_path / "absent.spice")
    with pytest.raises(BenchFailed):
        read_figures(simulate(tmp_path, deck, "\n".join(lines), timeout=300), FIGURES[deck])
