import pytest

from dinramp import drawing, kit, layout, netlist, primitives
from dinramp.primitives import DUMMY, CapArray, Mirror, Pair, Ring, common_centroid, cross_coupled


def mirror(**changes):
    values = dict(name="mirror_test", device="nfet_01v8", width=2.0, length=2.0,
                  fingers=2, multiplier=2, reference=1, outputs=(1,))
    values.update(changes)
    return Mirror(**values)


# KIT LIMITS

def test_width_just_below_minimum_is_refused():
    with pytest.raises(kit.KitError, match="below the kit minimum"):
        mirror(width=0.415).validate()


def test_minimum_width_is_accepted():
    mirror(width=0.42, length=0.15).validate()


def test_length_just_below_minimum_is_refused():
    with pytest.raises(kit.KitError, match="L = 0.145"):
        mirror(length=0.145).validate()


def test_size_off_grid_is_refused_with_the_cell_and_nearest_sizes():
    with pytest.raises(kit.KitError, match=r"mirror_test: .* off the 5 nm grid \(nearest 1 or 1.005 um\)"):
        mirror(width=1.002).validate()


# Magic's generator draws W and L on 10 nm, so an odd number of 5 nm steps is drawn 5 nm large
@pytest.mark.parametrize("width,length,label,nearest", [
    (0.585, 1.0, "W = 0.585", "0.58 or 0.59"),
    (3.925, 1.0, "W = 3.925", "3.92 or 3.93"),
    (0.425, 0.155, "W = 0.425", "0.42 or 0.43"),
    (1.0, 0.155, "L = 0.155", "0.15 or 0.16"),
    (5.065, 2.5, "W = 5.065", "5.06 or 5.07"),
])
def test_size_the_generator_cannot_draw_is_refused(width, length, label, nearest):
    with pytest.raises(kit.KitError, match=rf"mirror_test: nfet_01v8 {label} um cannot be drawn exactly.*"
                                           rf"nearest {nearest} um"):
        mirror(width=width, length=length).validate()


def test_ring_size_the_generator_cannot_draw_is_refused():
    with pytest.raises(kit.KitError, match=r"ring_ntap_odd: pfet_01v8 L = 0.155 um cannot be drawn exactly"):
        Ring("ring_ntap_odd", "ntap", "pfet_01v8", 1.0, 0.155, 1).validate()


def test_largest_size_is_accepted_and_one_step_more_refused():
    mirror(width=kit.MAX_W_UM, length=kit.MAX_L_UM).validate()
    with pytest.raises(kit.KitError, match="above the library's largest"):
        mirror(width=kit.MAX_W_UM + 0.01).validate()


def test_unknown_device_is_refused_with_the_cell():
    with pytest.raises(kit.KitError, match="mirror_test: unknown device 'nokit'"):
        mirror(device="nokit").validate()


@pytest.mark.parametrize("field", ["fingers", "multiplier", "reference"])
def test_counts_must_be_whole_and_positive(field):
    with pytest.raises(kit.KitError, match=f"mirror_test: {field}"):
        mirror(**{field: 0}).validate()
    with pytest.raises(kit.KitError, match=f"mirror_test: {field}"):
        mirror(**{field: 1.5}).validate()


@pytest.mark.parametrize("outputs", [(), (0,), (1, 2.5), tuple([1] * 17)])
def test_bad_output_list_is_refused(outputs):
    with pytest.raises(kit.KitError, match="mirror_test: "):
        mirror(outputs=outputs).validate()


def test_ring_refuses_wrong_device():
    with pytest.raises(kit.KitError, match="holds a pfet_01v8"):
        Ring("ring_test", "ntap", "nfet_01v8", 1.0, 1.0, 1).validate()


# COMMON CENTROID

def centroids(arrangement):
    found = {}
    for y, row in enumerate(arrangement.rows):
        for x, name in enumerate(row):
            if name is not DUMMY:
                found.setdefault(name, []).append((x, y))
    return {name: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for name, spots in found.items()}


@pytest.mark.parametrize("counts,fingers", [
    ({"REF": 2, "OUT1": 2}, 1),
    ({"REF": 1, "OUT1": 2}, 1),
    ({"REF": 2, "OUT1": 4}, 2),
    ({"REF": 4, "OUT1": 4, "OUT2": 2, "OUT3": 1}, 2),
    ({"REF": 4, "OUT1": 1, "OUT2": 2, "OUT3": 4, "OUT4": 8}, 1),
    ({"REF": 3, "OUT1": 3}, 2),
    ({"REF": 3, "OUT1": 3, "OUT2": 1}, 4),
])
def test_every_set_shares_the_grid_centre(counts, fingers):
    arrangement = common_centroid("mirror_test", counts, fingers)
    scale = 2 if arrangement.split else 1
    rows, columns = len(arrangement.rows), arrangement.columns
    found = centroids(arrangement)
    for name, count in counts.items():
        assert sum(row.count(name) for row in arrangement.rows) == scale * count
        assert found[name] == ((columns - 1) / 2, (rows - 1) / 2)


def test_bias_set_by_hand():
    # Reference 4 and outputs 4, 2, 1: eleven units, one odd count, so three rows of five with
    # the lone OUT3 unit in the centre and two fillers at opposite row ends.
    arrangement = common_centroid("mirror_test", {"REF": 4, "OUT1": 4, "OUT2": 2, "OUT3": 1}, 2)
    assert (len(arrangement.rows), arrangement.columns) == (3, 5)
    assert arrangement.rows[1][2] == "OUT3"
    assert arrangement.dummies() == 4 + 2 * 3


def test_two_odd_counts_are_drawn_as_half_units():
    arrangement = common_centroid("mirror_test", {"REF": 3, "OUT1": 3}, 2)
    assert arrangement.split and arrangement.fingers == 1


def test_two_odd_counts_with_one_finger_are_refused_with_the_cell():
    with pytest.raises(kit.KitError, match="mirror_test: REF, OUT1 have odd unit counts"):
        mirror(multiplier=3, fingers=1).validate()


# DIFFERENTIAL PAIR

@pytest.mark.parametrize("units", [1, 2, 3, 4])
def test_cross_coupled_rows_share_one_centroid(units):
    rows = cross_coupled(units)
    assert len(rows) == 2 and len(rows[0]) == len(rows[1]) == 2 * units
    for side in "AB":
        spots = [(x, y) for y, row in enumerate(rows) for x, name in enumerate(row) if name == side]
        assert len(spots) == 2 * units
        assert sum(x for x, _ in spots) / len(spots) == (2 * units - 1) / 2
        assert sum(y for _, y in spots) / len(spots) == 0.5


def test_multiplier_two_is_abba_over_baab():
    assert ["".join(row) for row in cross_coupled(2)] == ["ABBA", "BAAB"]


def test_pair_netlist_by_hand(tmp_path):
    cell = Pair("pair_test", "pfet_01v8", 4.0, 1.5, 2, multiplier=2)
    text = netlist.write(cell, tmp_path).read_text()
    assert ".subckt pair_test INP INN DP DN S VDD" in text
    assert text.count(" DP INP S VDD ") == 8 and text.count(" DN INN S VDD ") == 8
    assert text.count(" VDD VDD VDD VDD ") == 2 * 2 * 2


def test_isolated_pair_takes_the_well_ports(tmp_path):
    text = netlist.write(Pair("pair_test", "nfet_01v8", 4.0, 1.5, 2, ring="dnw"), tmp_path).read_text()
    assert ".subckt pair_test INP INN DP DN S VPW VNW SUB" in text
    assert " DP INP S VPW " in text


@pytest.mark.parametrize("device,ring,message", [
    ("pfet_01v8", "dnw", "a deep n-well pair holds a nfet_01v8"),
    ("nfet_01v8", "ntap", "unknown ring option 'ntap'"),
])
def test_pair_ring_option_is_checked(device, ring, message):
    with pytest.raises(kit.KitError, match=f"pair_test: {message}"):
        Pair("pair_test", device, 4.0, 1.5, 2, ring=ring).validate()


# MIM UNIT ARRAY

@pytest.mark.parametrize("rows,columns", [(2, 2), (2, 4), (4, 4), (3, 4), (2, 6)])
def test_split_array_halves_share_the_centre(rows, columns):
    cell = CapArray("caparray_test", 9.8, 9.8, rows, columns, split=True)
    cell.validate()
    found = centroids(type("Grid", (), {"rows": cell.grid()})())
    assert cell.counts() == {"TOPA": rows * columns // 2, "TOPB": rows * columns // 2}
    assert found["TOPA"] == found["TOPB"] == ((columns - 1) / 2, (rows - 1) / 2)


@pytest.mark.parametrize("rows,columns", [(2, 3), (1, 2), (3, 3)])
def test_split_array_without_a_point_symmetric_split_is_refused(rows, columns):
    with pytest.raises(kit.KitError, match="caparray_test: a split array of"):
        CapArray("caparray_test", 9.8, 9.8, rows, columns, split=True).validate()


@pytest.mark.parametrize("width,message", [(1.99, "is outside 2.0 to 30.0"), (30.01, "is outside 2.0 to 30.0"),
                                           (9.805, "cannot be drawn exactly")])
def test_mim_unit_size_is_checked(width, message):
    with pytest.raises(kit.KitError, match=f"caparray_test: cap_mim_m3_1 W = {width} um {message}"):
        CapArray("caparray_test", width, 9.8, 2, 2).validate()


def test_array_netlist_puts_the_top_plate_first(tmp_path):
    text = netlist.write(CapArray("caparray_test", 9.8, 9.8, 2, 4, split=True), tmp_path).read_text()
    assert ".subckt caparray_test TOPA TOPB BOT VSS" in text
    assert text.count(" TOPA BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8") == 4
    assert text.count(" TOPB BOT sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8") == 4
    assert text.count(" VSS VSS sky130_fd_pr__cap_mim_m3_1 ") == 2 * 2 + 2 * 4 + 4
    assert " m=" not in text.lower()


# CELL LIST

def test_cell_list_loads_every_cell():
    cells = primitives.load("cells/primitives.toml")
    assert len(cells) == 35
    assert {cell.kind for cell in cells} == {"mirror", "pair", "caparray", "ring", "abutment"}


def test_abutment_of_an_unknown_cell_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[abutment]]\nname = "abutment_x"\ncells = ["mirror_x", "ring_x"]\n')
    with pytest.raises(kit.KitError, match="abutment_x places mirror_x, ring_x"):
        primitives.load(path)


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such cell list"):
        primitives.load(tmp_path / "absent.toml")


def test_garbled_cell_list_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[mirror]\nname = \n")
    with pytest.raises(kit.KitError):
        primitives.load(path)


# NETLIST

def test_multiplier_is_written_as_repeated_instances(tmp_path):
    text = netlist.write(mirror(multiplier=2, outputs=(2,), fingers=2), tmp_path).read_text()
    assert " m=" not in text.lower()
    assert text.count(" SREF IN VSS VSS ") == 4
    assert text.count(" SOUT1 IN VSS VSS ") == 8
    assert text.count(" OUT1 VCAS SOUT1 VSS ") == 8


def test_outputs_are_scaled_by_their_unit_counts(tmp_path):
    text = netlist.write(mirror(multiplier=1, reference=4, outputs=(4, 2, 1), fingers=2), tmp_path).read_text()
    assert ".subckt mirror_test IN OUT1 OUT2 OUT3 VCAS VSS" in text
    assert [text.count(f" S{net} IN VSS VSS ") for net in ("REF", "OUT1", "OUT2", "OUT3")] == [8, 8, 4, 2]


def test_pfet_mirror_returns_to_vdd(tmp_path):
    text = netlist.write(mirror(device="pfet_01v8"), tmp_path).read_text()
    assert ".subckt mirror_test IN OUT1 VCAS VDD" in text
    assert "sky130_fd_pr__pfet_01v8" in text


def test_isolated_ring_has_a_substrate_port(tmp_path):
    text = netlist.write(Ring("ring_dnw_test", "dnw", "nfet_01v8", 1.0, 1.0, 1), tmp_path).read_text()
    assert ".subckt ring_dnw_test D G S VPW VNW SUB" in text
    assert " D G S VPW " in text


# BAD INPUT BEFORE MAGIC

def test_bad_size_stops_before_magic(tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("magic ran")
    monkeypatch.setattr(layout, "run_magic", refuse)
    with pytest.raises(kit.KitError):
        layout.write([mirror(width=0.3)], tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_missing_template_stops_before_magic(tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("magic ran")
    monkeypatch.setattr(layout, "run_magic", refuse)
    monkeypatch.setattr(layout, "TEMPLATES", tmp_path / "no_templates")
    with pytest.raises(kit.KitError, match="template missing"):
        layout.write([mirror()], tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_failed_magic_leaves_nothing_half_written(tmp_path, monkeypatch):
    def crash(script, folder, timeout=600):
        (folder / "half.gds").write_text("partial")
        raise drawing.LayoutError("magic failed")
    monkeypatch.setattr(layout, "run_magic", crash)
    with pytest.raises(drawing.LayoutError):
        layout.write([mirror()], tmp_path / "build")
    assert list((tmp_path / "build").rglob("*")) == []


# CASCODE LENGTH

def test_cascode_tier_takes_its_own_length(tmp_path):
    text = netlist.write(mirror(length=3.0, cascode_length=0.15), tmp_path).read_text()
    cascodes = [line for line in text.split("\n") if line.startswith(("XCREF", "XCOUT"))]
    bottoms = [line for line in text.split("\n") if line.startswith(("XMREF", "XMOUT"))]
    assert cascodes and all(line.endswith("L=0.15") for line in cascodes)
    assert bottoms and all(line.endswith("L=3") for line in bottoms)
    assert any(line.startswith("XDUMC") and line.endswith("L=0.15") for line in text.split("\n"))


def test_no_cascode_length_keeps_one_length(tmp_path):
    text = netlist.write(mirror(length=3.0), tmp_path).read_text()
    devices = [line for line in text.split("\n") if line.startswith("X")]
    assert devices and all(line.endswith("L=3") for line in devices)
    assert not any(line.startswith("XDUMC") for line in devices)


def test_cascode_length_below_the_kit_minimum_is_refused():
    with pytest.raises(kit.KitError, match="cascode"):
        mirror(cascode_length=0.145).validate()


def test_cascode_length_off_grid_is_refused():
    with pytest.raises(kit.KitError, match="cascode"):
        mirror(cascode_length=0.155).validate()
