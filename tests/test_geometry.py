import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from dinramp import geometry  # noqa: E402


def load_generator():
    source = REPO / "tests" / "cases" / "make_geometry_cases.py"
    spec = importlib.util.spec_from_file_location("make_geometry_cases", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_generator()


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    return cases.make_cases(tmp_path_factory.mktemp("geometry"))


def check(path) -> geometry.Finding:
    findings = geometry.check_gds(path)
    assert len(findings) == 1
    return findings[0]


def reported_offset(finding: geometry.Finding) -> float:
    figures = re.findall(r"centroid offset (-?[0-9.]+) nm", finding.line())
    assert len(figures) == 1, finding.line()
    return float(figures[0])


def gate_centre(index: int, finger) -> float:
    return cases.finger_x(index, finger) + cases.SD_LENGTH + cases.GATE_LENGTH / 2


# MATCHED SETS
@pytest.mark.parametrize(
    "name",
    ["mirror_abba", "mirror_abba_dummies", "mirror_diode", "cascode_abba", "ratio_bab"],
)
def test_matched_rows_pass(drawn, name):
    finding = check(drawn[name])
    assert finding.passed, finding.line()
    assert finding.line().startswith(f"PASS {finding.cell}: ")
    assert reported_offset(finding) == 0.0


def test_abba_splits_gate_in_by_drain(drawn):
    finding = check(drawn["mirror_abba"])
    assert len(finding.fingers) == 4
    [entry] = finding.sets
    assert entry.gate.name == "IN"
    assert [group.label for group in entry.groups] == ["{VSS,X1}", "{VSS,X2}"]
    assert [group.fingers for group in entry.groups] == [2, 2]
    assert entry.groups[0].area == entry.groups[1].area == 2 * cases.GATE_LENGTH * cases.WIDTH


def test_dummies_are_left_out(drawn):
    finding = check(drawn["mirror_abba_dummies"])
    assert sum(finger.dummy for finger in finding.fingers) == 2
    [entry] = finding.sets
    assert sum(group.fingers for group in entry.groups) == 4


def test_cascode_groups_by_source_drain_pair(drawn):
    finding = check(drawn["cascode_abba"])
    [entry] = finding.sets
    assert entry.gate.name == "CAS"
    assert [group.label for group in entry.groups] == ["{X1,Y1}", "{X2,Y2}"]


def test_ratio_groups_weigh_by_area(drawn):
    [entry] = check(drawn["ratio_bab"]).sets
    areas = {group.label: group.area for group in entry.groups}
    assert areas["{VSS,X2}"] == 2 * areas["{VSS,X1}"]


def test_split_rows_fail(drawn):
    finding = check(drawn["mirror_aabb"])
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(2 * cases.FINGER_PITCH)
    assert "between {VSS,X1} and {VSS,X2} on gate IN, limit 5 nm" in finding.line()


def test_shifted_ratio_row_fails(drawn):
    finding = check(drawn["ratio_bab_shifted"])
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(10.0)


@pytest.mark.parametrize(
    "name, offset, passed",
    [
        ("mirror_abba_limit", 5.0, True),
        ("mirror_abba8_inside", 3.75, True),
        ("mirror_abba8_past", 6.25, False),
    ],
)
def test_offset_around_limit(drawn, name, offset, passed):
    finding = check(drawn[name])
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)


@pytest.mark.parametrize(
    "shift_a, shift_b, offset, passed",
    [
        (-10, 0, 10.0, False),
        (10, 0, 10.0, False),
        (0, 10, 10.0, False),
        (0, -10, 10.0, False),
        (-5, 5, 10.0, False),
        (5, -5, 10.0, False),
        (-15, 5, 20.0, False),
        (5, -15, 20.0, False),
        (15, 5, 10.0, False),
        (5, 15, 10.0, False),
        (10, 5, 5.0, True),
        (5, 10, 5.0, True),
    ],
)
def test_device_shifts(tmp_path, shift_a, shift_b, offset, passed):
    fingers = cases.shift_device(cases.shift_device(cases.row("ABBA"), "A", shift_a), "B", shift_b)
    finding = check(cases.draw_case(tmp_path / "shifted.gds", fingers))
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    [entry] = finding.sets
    assert entry.dx == pytest.approx(shift_b - shift_a, abs=0.01)
    assert entry.dy == pytest.approx(0.0, abs=0.01)


def test_offset_matches_hand_calculation(tmp_path):
    fingers = cases.row("ABBA", widths=(1000, 600, 1400, 1000))
    fingers = cases.shift_finger(fingers, 3, shift=15)
    fingers = cases.shift_finger(fingers, 1, lift=20)
    finding = check(cases.draw_case(tmp_path / "hand.gds", fingers))

    area = [cases.GATE_LENGTH * 1000, cases.GATE_LENGTH * 600, cases.GATE_LENGTH * 1400, cases.GATE_LENGTH * 1000]
    x = [500, 1300 + 500, 2600 + 500, 3900 + 500 + 15]
    y = [0, 20, 0, 0]
    a_x = (area[0] * x[0] + area[3] * x[3]) / (area[0] + area[3])
    b_x = (area[1] * x[1] + area[2] * x[2]) / (area[1] + area[2])
    a_y = (area[0] * y[0] + area[3] * y[3]) / (area[0] + area[3])
    b_y = (area[1] * y[1] + area[2] * y[2]) / (area[1] + area[2])
    expected = math.hypot(b_x - a_x, b_y - a_y)

    assert [gate_centre(index, finger) for index, finger in enumerate(fingers)] == x
    assert not finding.passed
    assert abs(reported_offset(finding) - expected) < 0.1
    [entry] = finding.sets
    assert entry.dx == pytest.approx(b_x - a_x, abs=0.1)
    assert entry.dy == pytest.approx(b_y - a_y, abs=0.1)


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
def test_offset_in_nm_for_other_database_units(tmp_path, dbu):
    fingers = cases.shift_finger(cases.row("ABBAABBA"), 5, 25)
    finding = check(cases.draw_case(tmp_path / "scaled.gds", fingers, dbu=dbu))
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(6.25, abs=0.01)


# GUARD RINGS
@pytest.mark.parametrize("name, rings", [("mirror_abba", 1), ("nested_rings", 2), ("nested_rings_between", 2)])
def test_closed_rings_pass(drawn, name, rings):
    finding = check(drawn[name])
    assert finding.passed, finding.line()
    assert len(finding.rings) == rings
    assert all(not ring.problems for ring in finding.rings)


RING_FAULTS = [
    ("ring_open", "no closed guard ring: guard ring not closed in tap"),
    ("nested_rings_open", "guard ring not closed in tap"),
    ("ring_open_li1", "guard ring not closed in li1"),
    ("ring_open_met1", "guard ring not closed in met1"),
    ("ring_bare_licon", "has no licon on its left side"),
    ("ring_missing", "no shapes on tap 65/44"),
    ("device_outside", "1 gate outside the guard ring: (7.465, 0.000) um"),
]


# PORTS
PORT_FAULTS = [
    ("ports_shorted", "ports VSS, X9 are shorted"),
    ("port_split", "port VSS is split over 2 nets"),
]


# UNCHECKABLE INPUT
BAD_INPUT = [
    ("garbled", "not a GDS file (no HEADER record)"),
    ("truncated", "cannot read GDS: Unexpected end-of-file"),
    ("no_top", "no top cell"),
    ("two_tops", "2 top cells (mirror, spare), expected one"),
    ("no_poly", "no shapes on poly 66/20"),
    ("no_diff", "no shapes on diff 65/20"),
    ("no_labels", "no labelled ports in the top cell"),
    ("stray_label", "label STRAY at (-3.065, 0.000) um touches no met2"),
]


@pytest.mark.parametrize("name, reason", RING_FAULTS + PORT_FAULTS + BAD_INPUT)
def test_drawn_faults_fail(drawn, name, reason):
    finding = check(drawn[name])
    assert not finding.passed
    assert reason in finding.line()


def test_missing_file_fails(tmp_path):
    finding = check(tmp_path / "absent.gds")
    assert not finding.passed
    assert finding.line() == f"FAIL {tmp_path / 'absent.gds'}: file not found"


# COMMAND LINE
def run_cli(*paths):
    command = [sys.executable, "-m", "dinramp.geometry", *map(str, paths)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)


def test_cli_passes_good_cells(drawn):
    result = run_cli(drawn["mirror_abba"], drawn["ratio_bab"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0].startswith("PASS mirror: ")
    assert result.stdout.splitlines()[1].startswith("PASS ratio: ")


def test_cli_fails_on_any_bad_input(drawn, tmp_path):
    inputs = [drawn["mirror_abba"], tmp_path / "absent.gds", drawn["garbled"], drawn["no_poly"], drawn["mirror_abba8_past"]]
    result = run_cli(*inputs)
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert len(lines) == len(inputs)
    assert lines[0].startswith("PASS ")
    assert all(line.startswith("FAIL ") for line in lines[1:])


@pytest.mark.parametrize("name", ["garbled", "no_poly", "ring_open"])
def test_cli_fails_alone(drawn, name):
    result = run_cli(drawn[name])
    assert result.returncode != 0
    assert result.stdout.startswith("FAIL ")


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "file not found" in result.stdout
