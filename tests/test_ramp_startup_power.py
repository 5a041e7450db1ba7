import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benchrun import BenchFailed, localise, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
CELLS = ("mirror_ramp_p", "mirror_fine_p", "mirror_p_m", "caparray_l", "ring_dnw_reset", "ramp")

STARTUP_FIGURES = ("startup_ramp_us", "startup_ramp_from_rise_us", "startup_forced_us", "startup_leak_ppm",
                   "startup_sense_na")
POWER_FIGURES = ("ramp_uw", "ibn_columns_ua")

STARTUP_LIMIT_US = 100.0
LEAK_LIMIT_PPM = 1000.0
POWER_LIMIT_UW = 15.0
VDD = 1.8

# The forced run samples at 1 us at most and the supply-rise run at 4 us, and the settling
# tail is slow enough that a changed set of breakpoints moves the 1 % crossing by up to 3 us.
FORCED_MARGIN_US = 5.0
RISE_MARGIN_US = 8.0


# DECKS

def deck_lines(deck, ramp=None, replace=None, extra=()):
    """A bench at tt as sign-off runs it, with whole lines swapped and bench lines added."""
    includes = {cell: NETLISTS / f"{cell}.spice" for cell in CELLS}
    if ramp is not None:
        includes["ramp"] = ramp
    replace = dict(replace or {})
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
    return lines


def run(folder, deck, figures, netlist=None, **options):
    folder.mkdir(parents=True, exist_ok=True)
    ramp = None
    if netlist is not None:
        ramp = folder / "ramp.spice"
        ramp.write_text(netlist)
    log = simulate(folder, deck, "\n".join(deck_lines(deck, ramp=ramp, **options)), timeout=900)
    return read_figures(log, figures)


def run_startup(folder, **options):
    return run(folder, "ramp_startup.sp", STARTUP_FIGURES, **options)


def run_power(folder, **options):
    return run(folder, "ramp_power.sp", POWER_FIGURES, **options)


# NETLIST COPIES

def ramp_text():
    return (NETLISTS / "ramp.spice").read_text()


def injection_removed(text):
    result, count = re.subn(r"^X(sinj|scas) .*\n(\+.*\n)*", "", text, flags=re.M)
    assert count == 2, f"expected sinj and scas, found {count}"
    return result


def injection_scaled(text, multiple):
    result, count = re.subn(r"^(X(?:sinj|scas) .*\n(?:\+.*\n)*?\+.* m=)1$", rf"\g<1>{multiple}", text, flags=re.M)
    assert count == 2, f"expected sinj and scas, found {count}"
    return result


def deferred_release(forced_us, rise_us):
    """Bench switches that hold the loop off for longer: forced_us past the bench's own release
    in the forced run, and rise_us past the end of the supply rise in the other run."""
    control = (f"Vdefer defer 0 pwl(0 {{vdd*steady}} {{t_release+{forced_us}u}} {{vdd*steady}} "
               f"{{t_release+{forced_us}u+1n}} 0 {{t_rise-100u}} 0 {{t_rise-100u+1n}} {{vdd*(1-steady)}} "
               f"{{t_rise+{rise_us}u}} {{vdd*(1-steady)}} {{t_rise+{rise_us}u+1n}} 0)")
    return [control, "Sdefer_vn xr.vn 0 defer 0 switch_hold", "Sdefer_vp vdd xr.vp defer 0 switch_hold"]


# OPERATING POINT

RESET_FINGERS = len([line for line in (Path(__file__).resolve().parents[1] / "build" / "spice" / "ring_dnw_reset.spice")
                     .read_text().split("\n") if line.startswith("XM")])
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


def device_current(device):
    kind = "pfet" if device.startswith("xsup") else "nfet"
    return f"abs(@m.xr.{device}.msky130_fd_pr__{kind}_01v8[id])"


def operating_point(folder, extra=()):
    """The power bench's circuit at t = 0 (RESET high), read as branch currents."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck_lines("ramp_power.sp", extra=extra)
    lines = lines[:lines.index(".control")]
    names = [*BRANCHES, "vp", "line_cgg"]
    control = [".control", "op"]
    for branch, devices in BRANCHES.items():
        control.append(f"let {branch} = " + " + ".join(device_current(device) for device in devices))
    control += ["let vp = v(xr.vp)",
                "let line_cgg = abs(@m.xr.xmirror.xmref1.msky130_fd_pr__pfet_01v8[cgg])",
                "print " + " ".join(names), ".endc", ".end"]
    log = simulate(folder, "op.sp", "\n".join(lines + control), timeout=300)
    return read_figures(log, names)


# RUNS

@pytest.fixture(scope="module")
def power(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    nominal = run_power(folder / "nominal")
    cases = {
        "past": POWER_LIMIT_UW * 1.01,
        "inside": POWER_LIMIT_UW * 0.99,
    }
    extra = {name: [f"Iload vdd 0 {(target - nominal['ramp_uw']) / VDD * 1e-6:.6g}"] for name, target in cases.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_power, folder / name, extra=lines) for name, lines in extra.items()}
        futures["op"] = pool.submit(operating_point, folder / "op")
    return {"nominal": nominal, **{name: future.result() for name, future in futures.items()}}


@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    nominal = run_startup(folder / "nominal")
    forced = nominal["startup_forced_us"]
    multiple_past = math.ceil(LEAK_LIMIT_PPM * 1.05 / nominal["startup_leak_ppm"])
    multiple_inside = math.floor(LEAK_LIMIT_PPM * 0.95 / nominal["startup_leak_ppm"])
    cases = {
        "planted": {"netlist": injection_removed(ramp_text())},
        "late": {"extra": deferred_release(STARTUP_LIMIT_US + FORCED_MARGIN_US - forced,
                                           STARTUP_LIMIT_US + RISE_MARGIN_US - forced)},
        "early": {"extra": deferred_release(STARTUP_LIMIT_US - FORCED_MARGIN_US - forced,
                                            STARTUP_LIMIT_US - RISE_MARGIN_US - forced)},
        "leak_past": {"netlist": injection_scaled(ramp_text(), multiple_past)},
        "leak_inside": {"netlist": injection_scaled(ramp_text(), multiple_inside)},
    }

    def attempt(name, options):
        try:
            return run_startup(folder / name, **options)
        except BenchFailed as failure:
            return failure

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(attempt, name, options) for name, options in cases.items()}
        futures["forced_op"] = pool.submit(operating_point, folder / "forced_op", extra=[
            "Shold_vn xr.vn 0 high 0 switch_hold", "Shold_vp vdd xr.vp high 0 switch_hold",
            f".model switch_hold sw vt={VDD / 2} vh=0.01 ron=100 roff=1e13"])
    results = {name: future.result() for name, future in futures.items()}
    results.update(nominal=nominal, multiple_past=multiple_past, multiple_inside=multiple_inside)
    return results


def figures_of(result):
    if isinstance(result, BenchFailed):
        pytest.fail(f"bench failed: {result}")
    return result


# ROWS AT TT

def test_startup_meets_its_rows(startup):
    figures = startup["nominal"]
    assert 0 <= figures["startup_ramp_us"] < STARTUP_LIMIT_US
    assert 0 < figures["startup_forced_us"] < STARTUP_LIMIT_US
    assert 0 < figures["startup_leak_ppm"] < LEAK_LIMIT_PPM
    assert figures["startup_ramp_from_rise_us"] < 10e3 + STARTUP_LIMIT_US
    assert figures["startup_sense_na"] > 0


def test_power_meets_its_row(power):
    figures = power["nominal"]
    assert 0 < figures["ramp_uw"] < POWER_LIMIT_UW
    # 17 copies of I_t/8, with I_t near 0.43 uA
    assert figures["ibn_columns_ua"] == pytest.approx(17 * 0.43 / 8, rel=0.3)


# SECOND METHODS

def test_power_against_the_branch_sum(power):
    branches = power["op"]
    hand_ua = sum(branches[branch] for branch in BRANCHES) * 1e6
    assert power["nominal"]["ramp_uw"] == pytest.approx(VDD * hand_ua, rel=0.03)


def test_branch_currents_follow_the_unit_counts(power):
    # u = I_ref/8. The reference takes 16 u, the fine reference and vcn one u each, v2n I_t/8,
    # and the trimmed current and its copy 84.67 u each at coarse 42 and fine 28.
    branches = power["op"]
    unit = branches["reference"] / 16
    assert branches["trimmed"] == pytest.approx(unit * (42 + 42 + 28 / 42), rel=0.1)
    assert branches["output_copy"] == pytest.approx(2 * branches["trimmed"], rel=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss: the injection slews the vp gate line in about 0.2 us, "
                   "while the forced start-up reads about 46 us at tt; the time goes into the loop's recovery "
                   "from its overshoot (m1 peaks near 6 uA against 38 nA), not into the injection")
def test_forced_startup_against_the_injection_estimate(startup, power):
    # The estimate assumes that the whole line swings from its forced level to its on level at
    # the injection current of the forced state, that every pfet gate on vp has the on-state
    # cgg of one unit, and that the loop is settled once the line arrives.
    forced = startup["forced_op"]
    gates = len(re.findall(r"^X\S+ \S+ IN VDD VDD ", (NETLISTS / "mirror_ramp_p.spice").read_text(), re.M))
    line_farads = gates * power["op"]["line_cgg"]
    swing = forced["vp"] - power["op"]["vp"]
    hand_us = line_farads * swing / forced["injection"] * 1e6
    measured_us = figures_of(startup["nominal"])["startup_forced_us"]
    assert hand_us / 2 < measured_us < 2 * hand_us


# PLANTED FAULT

def test_startup_without_injection_never_passes(startup):
    # Without sinj and scas the leak figure has no devices to read, so the run fails. The
    # forced figure is printed ahead of it and must read past the limit too.
    result = startup["planted"]
    if isinstance(result, BenchFailed):
        log = Path(str(result).rsplit("see ", 1)[1]).read_text()
        printed = re.search(r"^startup_forced_us\s+=\s+(\S+)\s*$", log, re.M)
        assert printed is not None and float(printed[1]) > STARTUP_LIMIT_US
    else:
        assert result["startup_forced_us"] > STARTUP_LIMIT_US


# LIMIT EDGES

def test_forced_startup_past_limit_lands_past_it(startup):
    assert figures_of(startup["late"])["startup_forced_us"] > STARTUP_LIMIT_US


def test_forced_startup_inside_limit_lands_inside_it(startup):
    assert figures_of(startup["early"])["startup_forced_us"] < STARTUP_LIMIT_US


def test_rise_startup_near_limit_lands_on_its_side(startup):
    assert figures_of(startup["late"])["startup_ramp_us"] > STARTUP_LIMIT_US
    assert figures_of(startup["early"])["startup_ramp_us"] < STARTUP_LIMIT_US


def test_leak_near_limit_lands_on_its_side(startup):
    nominal = startup["nominal"]["startup_leak_ppm"]
    past = figures_of(startup["leak_past"])["startup_leak_ppm"]
    inside = figures_of(startup["leak_inside"])["startup_leak_ppm"]
    assert past == pytest.approx(nominal * startup["multiple_past"], rel=0.02)
    assert inside == pytest.approx(nominal * startup["multiple_inside"], rel=0.02)
    assert past > LEAK_LIMIT_PPM > inside


def test_power_near_limit_lands_on_its_side(power):
    assert power["past"]["ramp_uw"] == pytest.approx(POWER_LIMIT_UW * 1.01, abs=0.01)
    assert power["inside"]["ramp_uw"] == pytest.approx(POWER_LIMIT_UW * 0.99, abs=0.01)


# BROKEN INPUT

@pytest.mark.parametrize("deck,figures", [("ramp_startup.sp", STARTUP_FIGURES), ("ramp_power.sp", POWER_FIGURES)])
def test_missing_ramp_netlist_fails_the_run(tmp_path, deck, figures):
    lines = deck_lines(deck, ramp=tmp_path / "absent.spice")
    with pytest.raises(BenchFailed):
        read_figures(simulate(tmp_path, deck, "\n".join(lines), timeout=300), figures)
