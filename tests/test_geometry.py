import importlib.util
import math
import re
import subprocess
import sys
from dataclasses import replace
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
SCHEMATICS = REPO / "tests" / "cases" / "geometry"


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    return cases.make_cases(tmp_path_factory.mktemp("geometry"))


def check(path, schematics=None) -> geometry.Finding:
    findings = geometry.check_gds(path, schematics)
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


# MULTI-OUTPUT MIRRORS
def set_on(finding: geometry.Finding, gate: str) -> geometry.MatchedSet:
    [entry] = [entry for entry in finding.sets if entry.gate.name == gate]
    return entry


def leg(group: geometry.Group) -> str:
    [name] = set(re.findall(r"[A-Z]\w*", group.label)) - {"VSS"}
    return name


def test_internal_nets_are_shown_by_their_neighbours(drawn):
    finding = check(drawn["mirror3"])
    labels = [group.label for group in set_on(finding, "IN").groups]
    assert sorted(re.sub(r"\$\d+", "$", label) for label in labels) == [
        "{$(IN),VSS}", "{$(OUT1),VSS}", "{$(OUT2),VSS}", "{$(OUT3),VSS}"
    ]
    labels = [group.label for group in set_on(finding, "VCAS").groups]
    assert sorted(re.sub(r"\$\d+", "$", label) for label in labels) == [
        "{$(VSS),IN}", "{$(VSS),OUT1}", "{$(VSS),OUT2}", "{$(VSS),OUT3}"
    ]


def test_three_outputs_share_one_centroid(drawn):
    finding = check(drawn["mirror3"], SCHEMATICS)
    assert finding.passed, finding.line()
    assert reported_offset(finding) == 0.0

    # Row positions 1 to 11 hold R12R131R21R after the dummy at 0, the cascodes 12 to 22. Each group's mean
    # position is 6 (R at 1, 4, 8, 11; output 1 at 2, 5, 7, 10; output 2 at 3, 9; output 3 at 6), and 17 for the
    # cascodes. A gate centre is 1300 nm per position plus 425 + 150 / 2 = 500 nm.
    bottom = set_on(finding, "IN")
    assert {leg(group): group.fingers for group in bottom.groups} == {"IN": 4, "OUT1": 4, "OUT2": 2, "OUT3": 1}
    assert {leg(group): group.area for group in bottom.groups} == {
        "IN": 4 * 150 * 1000, "OUT1": 4 * 150 * 1000, "OUT2": 2 * 150 * 1000, "OUT3": 1 * 150 * 1000
    }
    assert all(group.x == pytest.approx(6 * 1300 + 500) for group in bottom.groups)
    assert all(group.y == pytest.approx(0.0) for group in bottom.groups)

    cascode = set_on(finding, "VCAS")
    assert {leg(group): group.fingers for group in cascode.groups} == {"IN": 4, "OUT1": 4, "OUT2": 2, "OUT3": 1}
    assert all(group.x == pytest.approx(17 * 1300 + 500) for group in cascode.groups)


def test_three_output_offset_matches_hand_calculation(tmp_path):
    fingers = cases.three_outputs()
    assert (fingers[11].device, fingers[9].device, fingers[6].device) == ("R", "2", "3")
    fingers = cases.shift_finger(fingers, 11, shift=36)
    fingers = cases.shift_finger(fingers, 9, shift=10)
    fingers = cases.shift_finger(fingers, 6, shift=-2)
    finding = check(cases.draw_case(tmp_path / "mirror3.gds", fingers, top="mirror3", ports=cases.THREE_OUTPUT_PORTS))

    # One of four reference units moved by 36 nm moves the reference by 36 / 4 = 9 nm, one of two units of output 2
    # moved by 10 nm moves it by 5 nm, and the single unit of output 3 moves it by -2 nm. With output 1 at 0, the
    # pairs are 9, 4, 11, 5, 2 and 7 nm apart, so the worst is output 3 to the reference, 9 - (-2) = 11 nm.
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(11.0, abs=0.01)
    bottom = set_on(finding, "IN")
    centre = 6 * 1300 + 500
    moved = {leg(group): group.x - centre for group in bottom.groups}
    assert moved == pytest.approx({"IN": 9.0, "OUT1": 0.0, "OUT2": 5.0, "OUT3": -2.0}, abs=0.01)

    low, high = bottom.pair
    assert {leg(low), leg(high)} == {"IN", "OUT3"}
    assert bottom.dx == pytest.approx(moved[leg(high)] - moved[leg(low)], abs=0.01)
    assert abs(bottom.dx) == pytest.approx(11.0, abs=0.01)
    assert f"between {low.label} and {high.label} on gate IN" in finding.line()
    assert set_on(finding, "VCAS").offset == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize(
    "axis, first, second, offset, named, passed",
    [
        ("x", 8, 0, 8.0, {"OUT1"}, False),
        ("x", -8, 0, 8.0, {"OUT1"}, False),
        ("x", 0, 8, 8.0, {"OUT2"}, False),
        ("x", 0, -8, 8.0, {"OUT2"}, False),
        ("x", 12, 4, 12.0, {"OUT1"}, False),
        ("x", 4, 12, 12.0, {"OUT2"}, False),
        ("x", -12, -4, 12.0, {"OUT1"}, False),
        ("x", -4, -12, 12.0, {"OUT2"}, False),
        ("x", 12, -4, 16.0, {"OUT1", "OUT2"}, False),
        ("x", -4, 12, 16.0, {"OUT1", "OUT2"}, False),
        ("y", 12, 4, 12.0, {"OUT1"}, False),
        ("y", 4, 12, 12.0, {"OUT2"}, False),
        ("y", -12, 4, 16.0, {"OUT1", "OUT2"}, False),
        ("y", 4, -12, 16.0, {"OUT1", "OUT2"}, False),
        ("x", 6, 1, 6.0, {"OUT1"}, False),
        ("x", 1, 6, 6.0, {"OUT2"}, False),
        ("x", 5, 1, 5.0, {"OUT1"}, True),
        ("x", 1, 5, 5.0, {"OUT2"}, True),
    ],
)
def test_output_shifts(tmp_path, axis, first, second, offset, named, passed):
    fingers = cases.three_outputs()
    for device, move in (("1", first), ("2", second)):
        fingers = cases.shift_device(fingers, device, move if axis == "x" else 0, move if axis == "y" else 0)
    finding = check(cases.draw_case(tmp_path / "mirror3.gds", fingers, top="mirror3", ports=cases.THREE_OUTPUT_PORTS))

    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    bottom = set_on(finding, "IN")
    low, high = bottom.pair
    assert named <= {leg(low), leg(high)}
    assert math.hypot(high.x - low.x, high.y - low.y) == pytest.approx(offset, abs=0.01)
    if not passed:
        assert f"between {low.label} and {high.label} on gate IN" in finding.line()


# DIFFERENTIAL PAIRS
PAIR_SIDES = "between gate INN drain DN and gate INP drain DP of the pair on source S, limit 5 nm"


def side(entry: geometry.MatchedSet, gate: str) -> geometry.Group:
    [group] = [group for group in entry.groups if group.label.startswith(f"gate {gate} ")]
    return group


def draw_pair(path, fingers, ports=cases.PAIR_PORTS):
    return cases.draw_case(path, fingers, top="pair", ports=ports)


def test_pair_passes(drawn):
    finding = check(drawn["pair"], SCHEMATICS)
    assert finding.passed, finding.line()
    assert ", 0 matched sets, 1 matched pair, worst centroid offset 0.00 nm, 1 guard ring" in finding.line()
    assert reported_offset(finding) == 0.0

    # With a dummy at column 0 of each row, A sits at columns 1 and 4 of the lower row and 2 and 3 of the upper,
    # B at 2, 3 and 1, 4. Both sides average column 2.5, x = 2.5 * 1300 + 500 = 3750 nm, and have two fingers in
    # each row, y = 8000 / 2 = 4000 nm.
    fingers = cases.pair_rows()
    centres = zip(fingers, cases.gate_centres(fingers))
    assert sorted(centre for finger, centre in centres if finger.device == "A") == [
        (1800.0, 0), (3100.0, cases.UPPER_ROW), (4400.0, cases.UPPER_ROW), (5700.0, 0)
    ]
    [entry] = finding.pairs
    assert entry.source.name == "S"
    assert [group.label for group in entry.groups] == ["gate INN drain DN", "gate INP drain DP"]
    assert [group.fingers for group in entry.groups] == [4, 4]
    assert all(group.x == pytest.approx(3750.0) for group in entry.groups)
    assert all(group.y == pytest.approx(cases.UPPER_ROW / 2) for group in entry.groups)
    assert entry.offset == 0.0


# Two sides moved by unequal amounts in both orders, each just past or just inside 5 nm
SIDE_SHIFTS = [
    ("x", 12, 4, 8.0, False),
    ("x", 4, 12, 8.0, False),
    ("x", -6, 4, 10.0, False),
    ("x", 4, -6, 10.0, False),
    ("x", 10, 4, 6.0, False),
    ("x", 4, 10, 6.0, False),
    ("x", 9, 4, 5.0, True),
    ("x", 4, 9, 5.0, True),
    ("y", 7, 1, 6.0, False),
    ("y", 1, 7, 6.0, False),
    ("y", 6, 1, 5.0, True),
    ("y", 1, 6, 5.0, True),
]


@pytest.mark.parametrize(
    "axis, shift_a, shift_b, offset, passed",
    SIDE_SHIFTS,
)
def test_pair_side_shifts(tmp_path, axis, shift_a, shift_b, offset, passed):
    fingers = cases.pair_rows()
    for device, move in (("A", shift_a), ("B", shift_b)):
        fingers = cases.shift_device(fingers, device, move if axis == "x" else 0, move if axis == "y" else 0)
    finding = check(draw_pair(tmp_path / "pair.gds", fingers))

    # Every finger of a side moves with it, so each centroid moves by its side's shift and the offset is
    # the difference, |12 - 4| = 8 nm or |-6 - 4| = 10 nm.
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    [entry] = finding.pairs
    along = "x" if axis == "x" else "y"
    moved = getattr(side(entry, "INP"), along) - getattr(side(entry, "INN"), along)
    assert moved == pytest.approx(shift_a - shift_b, abs=0.01)
    if not passed:
        assert PAIR_SIDES in finding.line()


@pytest.mark.parametrize(
    "index, shift, lift, offset, passed",
    [
        (4, 19, 0, 4.75, True),
        (4, 20, 0, 5.0, True),
        (4, 21, 0, 5.25, False),
        (4, -21, 0, 5.25, False),
        (7, 0, 19, 4.75, True),
        (7, 0, 21, 5.25, False),
        (7, 0, -21, 5.25, False),
    ],
)
def test_pair_finger_around_limit(tmp_path, index, shift, lift, offset, passed):
    fingers = cases.pair_rows()
    assert (fingers[4].device, fingers[4].row, fingers[7].device, fingers[7].row) == ("A", 0, "B", 1)
    finding = check(draw_pair(tmp_path / "pair.gds", cases.shift_finger(fingers, index, shift, lift)))

    # One finger of the four on its side moves that side by a quarter of its shift, 21 / 4 = 5.25 nm.
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    if not passed:
        assert PAIR_SIDES in finding.line()


def test_pair_missing_finger_fails(tmp_path):
    fingers = cases.remove_finger(cases.pair_rows(), 4)
    finding = check(draw_pair(tmp_path / "pair.gds", fingers))

    # A keeps column 1 of the lower row and 2, 3 of the upper, mean 2, while B keeps 2, 3 and 1, 4, mean 2.5, so
    # B lies 0.5 * 1300 = 650 nm right of A. A has one finger of three in the lower row, y = 2 / 3 * 8000, and B
    # two of four, y = 8000 / 2, so B lies 8000 / 6 = 1333.3 nm below A.
    dx, dy = 0.5 * cases.FINGER_PITCH, -cases.UPPER_ROW / 6
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(math.hypot(dx, dy), abs=0.01)
    assert PAIR_SIDES in finding.line()
    [entry] = finding.pairs
    assert {group.label: group.fingers for group in entry.groups} == {"gate INN drain DN": 4, "gate INP drain DP": 3}
    assert side(entry, "INN").x - side(entry, "INP").x == pytest.approx(dx, abs=0.01)
    assert side(entry, "INN").y - side(entry, "INP").y == pytest.approx(dy, abs=0.01)


def test_split_pair_fails(drawn):
    finding = check(drawn["pair_split"])

    # AABB over AABB puts A at mean column 1.5 and B at 3.5, two pitches apart.
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(2 * cases.FINGER_PITCH)
    assert PAIR_SIDES in finding.line()


def test_pair_on_a_tapped_rail_is_no_pair(drawn):
    finding = check(drawn["pair_on_rail"])
    assert finding.passed, finding.line()
    assert ", 0 matched sets, 0 matched pairs, " in finding.line()
    assert finding.pairs == []
    assert {finger.gate.name for finger in finding.fingers if not finger.dummy} == {"INP", "INN"}
    assert {net.name for finger in finding.fingers for net in finger.sd} == {"VSS", "DP", "DN"}


def test_tail_stays_out_of_the_pair(drawn):
    finding = check(drawn["pair_with_tail"])
    assert finding.passed, finding.line()
    assert ", 1 matched pair, " in finding.line()
    [entry] = finding.pairs
    assert [group.label for group in entry.groups] == ["gate INN drain DN", "gate INP drain DP"]
    assert sum(finger.gate.name == "VB" for finger in finding.fingers) == 2


@pytest.mark.parametrize("name", ["mirror_abba", "mirror_diode", "cascode_abba", "ratio_bab", "mirror3"])
def test_mirrors_form_no_pairs(drawn, name):
    finding = check(drawn[name])
    assert finding.passed, finding.line()
    assert finding.pairs == []
    assert ", 0 matched pairs, " in finding.line()


@pytest.mark.xfail(
    strict=True,
    reason="a cascode over the pair makes each drain node look like a shared source, because the layout "
    "does not tell source from drain",
)
def test_cascoded_pair_passes(tmp_path):
    fingers = cases.pair_rows("ABBACEEC", "BAABECCE", cases.PAIR_WITH_CASCODES)
    finding = check(cases.draw_case(tmp_path / "cascoded.gds", fingers, top="cascoded"))
    assert finding.passed, finding.line()


@pytest.mark.parametrize("set_offset, pair_offset", [(3.0, 4.0), (4.0, 3.0)])
def test_worst_offset_covers_sets_and_pairs(set_offset, pair_offset):
    group = geometry.Group(frozenset(), 1, 1.0, 0.0, 0.0)
    mirror = geometry.MatchedSet(geometry.Net(1, "IN"), [group, group], offset=set_offset)
    pair = geometry.MatchedSet(None, [group, group], offset=pair_offset, source=geometry.Net(2, "S"))
    finding = geometry.Finding("cell", sets=[mirror], pairs=[pair])
    assert ", 1 matched set, 1 matched pair, worst centroid offset 4.00 nm, " in finding.line()


def draw_truncated_pair(path):
    draw_pair(path, cases.pair_rows())
    stream = path.read_bytes()
    path.write_bytes(stream[: len(stream) // 2])
    return path


PAIR_FAULTS = [
    ("truncated", draw_truncated_pair, "cannot read GDS: Unexpected end-of-file"),
    ("absent", lambda path: path, "file not found"),
    ("unlabelled", lambda path: draw_pair(path, cases.pair_rows(), ports=cases.PAIR_PORTS[:4] + ("VSS",)),
     "port S of the schematic has no label"),
]


@pytest.mark.parametrize("fault, draw, reason", PAIR_FAULTS)
def test_bad_pair_input_fails(tmp_path, fault, draw, reason):
    finding = check(draw(tmp_path / "pair.gds"), SCHEMATICS)
    assert not finding.passed
    assert reason in finding.line()


def test_pair_without_schematic_fails(tmp_path):
    finding = check(draw_pair(tmp_path / "pair_absent.gds", cases.pair_rows()), SCHEMATICS)
    assert finding.line() == f"FAIL pair: schematic {SCHEMATICS / 'pair_absent.spice'} not found"


# SCHEMATIC PORTS
def draw_mirror3(path, ports=cases.THREE_OUTPUT_PORTS):
    return cases.draw_case(path, cases.three_outputs(), top="mirror3", ports=ports)


@pytest.mark.parametrize("name", ["mirror3", "ring_dnw"])
def test_labels_match_schematic(drawn, name):
    finding = check(drawn[name], SCHEMATICS)
    assert finding.passed, finding.line()


def test_missing_output_label_fails(tmp_path):
    path = draw_mirror3(tmp_path / "mirror3.gds", [port for port in cases.THREE_OUTPUT_PORTS if port != "OUT2"])
    finding = check(path, SCHEMATICS)
    assert not finding.passed
    assert finding.problems == ["port OUT2 of the schematic has no label"]
    assert check(path).passed


def test_label_that_is_no_port_fails(tmp_path):
    finding = check(draw_mirror3(tmp_path / "mirror3.gds", ports=None), SCHEMATICS)
    assert not finding.passed
    assert "label SREF is not a port of the schematic" in finding.line()
    assert "label SOUT3 is not a port of the schematic" in finding.line()


SCHEMATIC_FAULTS = [
    ("mirror3_absent", f"schematic {SCHEMATICS / 'mirror3_absent.spice'} not found"),
    ("mirror3_renamed", f"schematic {SCHEMATICS / 'mirror3_renamed.spice'} has no .subckt mirror3_renamed line"),
    ("mirror3_garbled", f"cannot read schematic {SCHEMATICS / 'mirror3_garbled.spice'}: 'utf-8' codec can't decode"),
    ("mirror3_noports", ".subckt mirror3_noports lists no ports"),
    ("mirror3_repeated", ".subckt mirror3_repeated repeats port OUT2"),
    ("mirror3_twice", "has 2 .subckt mirror3_twice lines"),
]


@pytest.mark.parametrize("stem, reason", SCHEMATIC_FAULTS)
def test_bad_schematic_fails(tmp_path, stem, reason):
    finding = check(draw_mirror3(tmp_path / f"{stem}.gds"), SCHEMATICS)
    assert not finding.passed
    assert reason in finding.line()


def test_schematic_fault_kept_when_gds_is_missing(tmp_path):
    finding = check(tmp_path / "mirror3_absent.gds", SCHEMATICS)
    assert finding.problems == [f"schematic {SCHEMATICS / 'mirror3_absent.spice'} not found", "file not found"]


# ISOLATED P-WELLS
def draw_isolated(path, **options):
    return cases.draw_isolated(path, cases.Isolation(**options))


def test_isolated_pwell_passes(drawn):
    finding = check(drawn["ring_dnw"])
    assert finding.passed, finding.line()
    assert finding.line().endswith("3 guard rings, 1 isolated p-well")
    assert sorted(ring.tap for ring in finding.rings) == ["ntap", "ptap", "ptap"]


@pytest.mark.parametrize(
    "inside, outside, passed",
    [
        (1500, 395, False),
        (1500, 400, True),
        (1500, 405, True),
        (1025, 500, False),
        (1030, 500, True),
        (1035, 500, True),
    ],
)
def test_nwell_over_dnwell_edge(tmp_path, inside, outside, passed):
    finding = check(draw_isolated(tmp_path / "ring_dnw.gds", inside=inside, outside=outside))
    assert finding.passed is passed, finding.line()
    if not passed:
        side = "0.4 um outside" if outside < 400 else "1.03 um inside"
        assert len(finding.problems) == 1
        assert f"n-well overlap of deep n-well under {side} at " in finding.line()
        assert finding.line().endswith("(nwell.5a, 7)")


def test_short_overlap_is_located(tmp_path):
    finding = check(draw_isolated(tmp_path / "ring_dnw.gds", inside=1025))
    [ring] = [ring for ring in finding.rings if ring.tap == "ntap"]
    left, bottom, right, top = ring.box

    # The n-well hole lies 600 + 340 nm inside the ntap ring's outer edge. With the deep n-well edge 1025 nm outside
    # the hole, the band that n-well must cover reaches 1030 - 1025 = 5 nm into the hole, so the uncovered strip is a
    # 5 nm frame whose bounding box is the hole.
    inset = cases.NTAP_INSET + cases.RING_WIDTH
    hole = (left + inset, bottom + inset, right - inset, top - inset)
    spot = "({}, {})-({}, {}) um".format(*(geometry.microns(value) for value in hole))
    assert finding.problems == [f"n-well overlap of deep n-well under 1.03 um inside at {spot} (nwell.5a, 7)"]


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


DNW_FAULTS = [
    ("ring_dnw_no_dnwell", "no deep n-well encloses ptap ring (-1.065, -1.570)-(2.065, 3.475) um in the hole of ntap"),
    ("ring_dnw_straddle", "ptap ring (-1.065, -1.570)-(2.065, 3.475) um straddles the deep n-well edge"),
    ("ring_dnw_no_pwell_ring", "deep n-well at (-3.365, -3.870)-(4.365, 5.775) um holds no ptap ring"),
    ("ring_dnw_no_implant", "guard ring at (-2.805, -3.310)-(3.805, 5.215) um is not wholly under one of psdm or nsdm"),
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


@pytest.mark.parametrize("name, reason", RING_FAULTS + DNW_FAULTS + PORT_FAULTS + BAD_INPUT)
def test_drawn_faults_fail(drawn, name, reason):
    finding = check(drawn[name])
    assert not finding.passed
    assert reason in finding.line()


def test_missing_file_fails(tmp_path):
    finding = check(tmp_path / "absent.gds")
    assert not finding.passed
    assert finding.line() == f"FAIL {tmp_path / 'absent.gds'}: file not found"


# MIM ARRAYS
ARRAY_SIDES = "between TOPA and TOPB of the MiM array, limit 5 nm"
UNIT_AREA = cases.CAP_SIZE * cases.CAP_SIZE


def draw_units(path, units, **options):
    return cases.draw_array(path, units, **options)


def top_group(finding: geometry.Finding, name: str) -> geometry.Group:
    [entry] = finding.sets
    [group] = [group for group in entry.groups if group.label == name]
    return group


def in_group(*groups):
    return lambda position, unit: unit.group in groups


def test_split_array_passes(drawn):
    finding = check(drawn["mimarray"], SCHEMATICS)
    assert finding.passed, finding.line()
    assert finding.line() == (
        "PASS mimarray: 24 MiM units on a 6 by 4 grid, 16 dummies, 2 top-plate groups, worst centroid offset 0.00 nm"
    )

    # Rows 1 and 2 hold ABAB and BABA between the ring columns 0 and 5. A sits at columns 1, 3, 2, 4 and B at
    # 2, 4, 1, 3, so both average column 2.5, x = 2.5 * 8000 = 20000 nm, and both have two units in each row,
    # y = 1.5 * 7000 = 10500 nm.
    for name in ("TOPA", "TOPB"):
        group = top_group(finding, name)
        assert (group.fingers, group.area) == (4, 4 * UNIT_AREA)
        assert (group.x, group.y) == (20000.0, 10500.0)
    assert {unit.top.name for unit in finding.units if unit.dummy} == {"VSS"}
    assert {unit.bottom.name for unit in finding.units if not unit.dummy} == {"BOT"}
    assert {(unit.column, unit.row) for unit in finding.units if unit.dummy} == {
        position for position, unit in cases.unit_grid().items() if unit.group == "D"
    }


def test_plain_array_passes(drawn):
    finding = check(drawn["mimarray_plain"], SCHEMATICS)
    assert finding.passed, finding.line()
    assert finding.line() == (
        "PASS mimarray_plain: 20 MiM units on a 5 by 4 grid, 14 dummies, 1 top-plate group, "
        "worst centroid offset 0.00 nm"
    )
    assert top_group(finding, "TOP").fingers == 6


@pytest.mark.parametrize(
    "first, second, dx, dy",
    [
        ((1, 1), (2, 1), -4000.0, 0.0),
        ((1, 2), (2, 2), 4000.0, 0.0),
        ((1, 1), (1, 2), 0.0, -3500.0),
        ((2, 1), (2, 2), 0.0, 3500.0),
    ],
)
def test_swapped_units_fail(tmp_path, first, second, dx, dy):
    finding = check(draw_units(tmp_path / "mimarray.gds", cases.swap_units(cases.unit_grid(), first, second)))

    # Exchanging A at column 1 and B at column 2 of row 1 puts A at columns 2, 3, 2, 4, mean 2.75, and B at
    # 1, 4, 1, 3, mean 2.25, so B lies 0.5 * 8000 = 4000 nm left of A. The same exchange in row 2 gives A columns
    # 1, 3, 1, 4 and B 2, 4, 2, 3, so B lies 4000 nm right of A.
    # Exchanging A and B within column 1 or column 2 moves one unit of each group by a row, so the groups'
    # mean rows become 1.75 and 1.25, 0.5 * 7000 = 3500 nm apart.
    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(math.hypot(dx, dy), abs=0.01)
    assert f"(dx {dx:.2f}, dy {dy:.2f}) {ARRAY_SIDES}" in finding.line()
    [entry] = finding.sets
    assert (entry.dx, entry.dy) == pytest.approx((dx, dy), abs=0.01)
    assert top_group(finding, "TOPA").x - 20000 == pytest.approx(-dx / 2, abs=0.01)


@pytest.mark.parametrize(
    "axis, shift_a, shift_b, offset, passed",
    SIDE_SHIFTS,
)
def test_array_group_shifts(tmp_path, axis, shift_a, shift_b, offset, passed):
    units = cases.unit_grid()
    for group, move in (("A", shift_a), ("B", shift_b)):
        units = cases.shift_units(units, in_group(group), move if axis == "x" else 0, move if axis == "y" else 0)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))

    # Every unit of a group moves with it, so each centroid moves by its group's shift.
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    moved = getattr(top_group(finding, "TOPA"), axis) - getattr(top_group(finding, "TOPB"), axis)
    assert moved == pytest.approx(shift_a - shift_b, abs=0.01)
    if not passed:
        assert ARRAY_SIDES in finding.line()


@pytest.mark.parametrize(
    "position, shift, lift, offset, passed",
    [
        ((1, 1), 19, 0, 4.75, True),
        ((1, 1), 20, 0, 5.0, True),
        ((1, 1), 21, 0, 5.25, False),
        ((1, 1), -21, 0, 5.25, False),
        ((2, 2), 0, 19, 4.75, True),
        ((2, 2), 0, 21, 5.25, False),
        ((2, 2), 0, -21, 5.25, False),
    ],
)
def test_array_unit_around_limit(tmp_path, position, shift, lift, offset, passed):
    units = cases.unit_grid()
    assert units[position].group == "A"
    finding = check(draw_units(tmp_path / "mimarray.gds", cases.change_unit(units, position, shift=shift, lift=lift)))

    # One unit of the four of A moves A by a quarter of its shift, 21 / 4 = 5.25 nm.
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    if not passed:
        assert ARRAY_SIDES in finding.line()


def test_array_offset_matches_hand_calculation(tmp_path):
    units = cases.change_unit(cases.unit_grid(), (1, 1), size=4400)
    units = cases.change_unit(units, (3, 2), lift=30)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))

    # A holds the 4.4 um unit at column 1 of row 1 and 4 um units at (3, 1), (2, 2) and (4, 2). B keeps its
    # four 4 um units, one of them 30 nm up at (3, 2).
    large, small = 4400 * 4400, UNIT_AREA
    a_x = (large * 8000 + small * (24000 + 16000 + 32000)) / (large + 3 * small)
    a_y = (large * 7000 + small * (7000 + 14000 + 14000)) / (large + 3 * small)
    b_x = (16000 + 32000 + 8000 + 24000) / 4
    b_y = (7000 + 7000 + 14000 + 14030) / 4
    assert (round(a_x, 2), round(a_y, 2), b_x, b_y) == (19401.43, 10325.42, 20000.0, 10507.5)

    assert not finding.passed
    assert reported_offset(finding) == pytest.approx(math.hypot(b_x - a_x, b_y - a_y), abs=0.01)
    assert top_group(finding, "TOPA").area == large + 3 * small
    [entry] = finding.sets
    assert (entry.dx, entry.dy) == pytest.approx((b_x - a_x, b_y - a_y), abs=0.01)


@pytest.mark.parametrize(
    "axis, shift_b, shift_c, offset, named, passed",
    [
        ("x", 12, 4, 12.0, {"TOPA", "TOPB"}, False),
        ("x", 4, 12, 12.0, {"TOPA", "TOPC"}, False),
        ("x", 12, -4, 16.0, {"TOPB", "TOPC"}, False),
        ("x", -4, 12, 16.0, {"TOPB", "TOPC"}, False),
        ("y", 12, 4, 12.0, {"TOPA", "TOPB"}, False),
        ("y", 4, 12, 12.0, {"TOPA", "TOPC"}, False),
        ("x", 6, 1, 6.0, {"TOPA", "TOPB"}, False),
        ("x", 1, 6, 6.0, {"TOPA", "TOPC"}, False),
        ("x", 5, 1, 5.0, {"TOPA", "TOPB"}, True),
        ("x", 1, 5, 5.0, {"TOPA", "TOPC"}, True),
    ],
)
def test_three_groups_report_the_worst(tmp_path, axis, shift_b, shift_c, offset, named, passed):
    units = cases.unit_grid(cases.THREE_TOP_ROWS)
    for group, move in (("B", shift_b), ("C", shift_c)):
        units = cases.shift_units(units, in_group(group), move if axis == "x" else 0, move if axis == "y" else 0)
    finding = check(draw_units(tmp_path / "mimarray3.gds", units, top="mimarray3", names=cases.THREE_TOPS))

    # ABCCBA in both rows puts each group at mean column 3.5 and row 1.5. With A left in place the groups lie
    # B, C and B - C apart, and the worst of the three is reported.
    assert finding.passed is passed, finding.line()
    assert reported_offset(finding) == pytest.approx(offset, abs=0.01)
    [entry] = finding.sets
    first, second = entry.pair
    assert {first.label, second.label} == named
    assert len(entry.groups) == 3
    if passed:
        assert ", 3 top-plate groups, worst centroid offset 5.00 nm" in finding.line()
    else:
        assert f"between {first.label} and {second.label} of the MiM array" in finding.line()


@pytest.mark.parametrize("position", [(3, 0), (0, 0), (5, 3), (0, 2), (5, 1)])
def test_missing_dummy_fails(tmp_path, position):
    units = cases.remove_units(cases.unit_grid(), lambda place, _: place == position)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))
    x, y = cases.unit_centre(position)
    assert finding.problems == [f"1 hole in the dummy ring at {geometry.where(x, y)}"]


def test_missing_dummy_case_fails(drawn):
    finding = check(drawn["mimarray_hole"])
    assert finding.line() == "FAIL mimarray: 1 hole in the dummy ring at (24.000, 0.000) um"


def test_ring_row_left_out_fails(tmp_path):
    units = cases.remove_units(cases.unit_grid(), lambda place, _: place[1] == 0)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))

    # Without row 0, row 1 becomes the bottom of the grid and its four inner units sit on the ring.
    assert not finding.passed
    assert "4 non-dummy units on the dummy ring at (8.000, 7.000) um, (16.000, 7.000) um, " in finding.line()
    assert finding.grid == (6, 3)


def test_dummy_inside_ring_fails(drawn):
    finding = check(drawn["mimarray_inner_dummy"])

    # The dummy at column 2 of row 1 ties its top plate to BOT. B keeps (4, 1), (1, 2) and (3, 2), so it sits at
    # column 8 / 3 and row 5 / 3, 1333.33 nm right of A and 1166.67 nm above it.
    assert finding.problems == [
        "dummies on 2 nets (BOT, VSS), expected one",
        "1 dummy inside the dummy ring at (16.000, 7.000) um",
        f"centroid offset {math.hypot(8000 / 6, 7000 / 6):.2f} nm (dx 1333.33, dy 1166.67) {ARRAY_SIDES}",
    ]


def test_hole_inside_ring_fails(tmp_path):
    units = cases.remove_units(cases.unit_grid(), lambda place, _: place == (2, 1))
    finding = check(draw_units(tmp_path / "mimarray.gds", units))
    assert not finding.passed
    assert "1 hole inside the dummy ring at (16.000, 7.000) um" in finding.line()


@pytest.mark.parametrize(
    "column, shift, passed",
    [(5, 2000, True), (5, 2001, False), (0, -2000, True), (0, -2001, False)],
)
def test_column_off_the_pitch(tmp_path, column, shift, passed):
    units = cases.shift_units(cases.unit_grid(), lambda place, _: place[0] == column, shift=shift)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))

    # A ring column moved out by more than a quarter of the 8 um pitch leaves the grid. Moving the last column
    # leaves it alone off the pitch, while moving the first shifts the origin, so every other column is off.
    assert finding.passed is passed, finding.line()
    if not passed:
        assert "lie off the 8.000 um pitch from the first at " in finding.line()
        assert "MiM unit columns at x = " in finding.line()


@pytest.mark.parametrize(
    "number, lift, passed",
    [(3, 1750, True), (3, 1751, False), (0, -1750, True), (0, -1751, False)],
)
def test_row_off_the_pitch(tmp_path, number, lift, passed):
    units = cases.shift_units(cases.unit_grid(), lambda place, _: place[1] == number, lift=lift)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))
    assert finding.passed is passed, finding.line()
    if not passed:
        assert "MiM unit rows at y = " in finding.line()
        assert "lie off the 7.000 um pitch" in finding.line()


def test_last_column_off_the_pitch_is_named(tmp_path):
    units = cases.shift_units(cases.unit_grid(), lambda place, _: place[0] == 5, shift=2001)
    finding = check(draw_units(tmp_path / "mimarray.gds", units))
    assert finding.problems == [
        "MiM unit columns at x = 42.001 um lie off the 8.000 um pitch from the first at 0.000 um"
    ]


ARRAY_FAULTS = [
    ("mimarray_no_plate", "1 MiM unit without a met3 bottom plate at (16.000, 7.000) um"),
    ("mimarray_no_met4", "no shapes on met4 71/20"),
    ("mimarray_no_capm", "no shapes on diff 65/20"),
    ("mimarray_no_via4", "8 MiM units with a plate on no port at (8.000, 7.000) um, "),
    ("mimarray_no_labels", "no labelled ports in the top cell"),
]


@pytest.mark.parametrize("name, reason", ARRAY_FAULTS)
def test_bad_array_fails(drawn, name, reason):
    finding = check(drawn[name])
    assert not finding.passed
    assert reason in finding.line()


def test_units_off_every_plate_fail(tmp_path):
    units = {position: replace(unit, shift=100000, plate=False) for position, unit in cases.unit_grid().items()}
    finding = check(draw_units(tmp_path / "mimarray.gds", units))
    assert finding.problems == [
        "24 MiM units without a met3 bottom plate at (100.000, 0.000) um, (108.000, 0.000) um, (116.000, 0.000) um, ..."
    ]
    assert finding.units == []


def test_array_of_dummies_fails(tmp_path):
    finding = check(draw_units(tmp_path / "mimarray.gds", cases.unit_grid(("DDD", "DDD", "DDD")), names=cases.PLAIN))
    assert not finding.passed
    assert "no MiM unit besides the dummies" in finding.line()
    assert finding.sets[0].groups == []


def test_cell_with_gates_is_checked_for_transistors(tmp_path):
    path = cases.draw_case(tmp_path / "mirror.gds", cases.row("ABBA"))
    layout = geometry.db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*cases.LAYERS["capm"])).insert(geometry.db.Box(0, -20000, 4000, -16000))
    layout.write(str(path))

    finding = check(path)
    assert finding.passed, finding.line()
    assert finding.line().startswith("PASS mirror: 4 fingers, ")
    assert finding.units == []


def test_array_without_capm_is_no_array(drawn):
    finding = check(drawn["mimarray_no_capm"])
    assert finding.units == []
    assert "no shapes on poly 66/20" in finding.line()


def draw_truncated_array(path):
    draw_units(path, cases.unit_grid())
    stream = path.read_bytes()
    path.write_bytes(stream[: len(stream) // 2])
    return path


def draw_garbled_array(path):
    path.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
    return path


ARRAY_INPUT_FAULTS = [
    ("truncated", draw_truncated_array, "cannot read GDS: "),
    ("garbled", draw_garbled_array, "cannot read GDS: "),
    ("absent", lambda path: path, "file not found"),
    ("unlabelled", lambda path: draw_units(path, cases.unit_grid(), ports=("TOPA", "BOT", "VSS")),
     "port TOPB of the schematic has no label"),
    ("relabelled", lambda path: draw_units(path, cases.unit_grid(), names={"A": "TOPA", "B": "TOPC"}),
     "label TOPC is not a port of the schematic"),
]


@pytest.mark.parametrize("fault, draw, reason", ARRAY_INPUT_FAULTS)
def test_bad_array_input_fails(tmp_path, fault, draw, reason):
    finding = check(draw(tmp_path / "mimarray.gds"), SCHEMATICS)
    assert not finding.passed
    assert reason in finding.line()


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


def test_cli_checks_schematics(drawn, tmp_path):
    missing = draw_mirror3(tmp_path / "mirror3.gds", [port for port in cases.THREE_OUTPUT_PORTS if port != "OUT2"])
    result = run_cli("--schematics", SCHEMATICS, drawn["ring_dnw"], missing)
    assert result.returncode != 0
    first, second = result.stdout.splitlines()
    assert first.startswith("PASS ring_dnw: ")
    assert first.endswith(", 3 guard rings, 1 isolated p-well")
    assert second == "FAIL mirror3: port OUT2 of the schematic has no label"
    assert run_cli(missing).returncode == 0


def test_cli_checks_pairs(drawn):
    result = run_cli("--schematics", SCHEMATICS, drawn["pair"], drawn["pair_split"])
    assert result.returncode != 0
    first, second = result.stdout.splitlines()
    assert first.startswith("PASS pair: 12 fingers, 4 dummies, 0 matched sets, 1 matched pair, ")
    assert second.startswith("FAIL pair_split: schematic ")
    assert PAIR_SIDES in second


def test_cli_checks_arrays(drawn, tmp_path):
    units = cases.remove_units(cases.unit_grid(), lambda position, _: position == (3, 0))
    hole = draw_units(tmp_path / "mimarray.gds", units)
    result = run_cli("--schematics", SCHEMATICS, drawn["mimarray"], drawn["mimarray_plain"], hole)
    assert result.returncode != 0
    split, plain, hole = result.stdout.splitlines()
    assert split.startswith("PASS mimarray: 24 MiM units on a 6 by 4 grid, 16 dummies, 2 top-plate groups, ")
    assert plain.startswith("PASS mimarray_plain: ")
    assert hole == "FAIL mimarray: 1 hole in the dummy ring at (24.000, 0.000) um"


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "file not found" in result.stdout
