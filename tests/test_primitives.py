import pytest

from dinramp import kit, layout, netlist, primitives
from dinramp.primitives import Mirror, Ring, centroid_order


def mirror(**changes):
    values = dict(name="mirror_test", device="nfet_01v8", width=2.0, length=2.0,
                  fingers=2, multiplier=2, ratio=1)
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


def test_size_off_grid_is_refused():
    with pytest.raises(kit.KitError, match="off the 5 nm grid"):
        mirror(width=1.002).validate()


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="unknown device 'nokit'"):
        mirror(device="nokit").validate()


@pytest.mark.parametrize("field", ["fingers", "multiplier", "ratio"])
def test_counts_must_be_whole_and_positive(field):
    with pytest.raises(kit.KitError):
        mirror(**{field: 0}).validate()
    with pytest.raises(kit.KitError):
        mirror(**{field: 1.5}).validate()


def test_ring_refuses_wrong_device():
    with pytest.raises(kit.KitError, match="holds a pfet_01v8"):
        Ring("ring_test", "ntap", "nfet_01v8", 1.0, 1.0, 1).validate()


# COMMON CENTROID

@pytest.mark.parametrize("count_a,count_b", [(2, 2), (1, 2), (2, 1), (2, 4), (4, 4), (3, 2), (2, 6)])
def test_order_is_a_palindrome_with_the_counts(count_a, count_b):
    order = centroid_order(count_a, count_b)
    assert order == order[::-1]
    assert order.count("A") == count_a and order.count("B") == count_b


def test_two_odd_counts_are_refused():
    with pytest.raises(kit.KitError, match="one count must be even"):
        centroid_order(1, 3)


# CELL LIST

def test_cell_list_loads_fifteen_cells():
    cells = primitives.load("cells/primitives.toml")
    assert len(cells) == 15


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
    text = netlist.write(mirror(multiplier=2, ratio=2, fingers=2), tmp_path).read_text()
    assert " m=" not in text.lower()
    assert text.count(" SREF IN VSS VSS ") == 4
    assert text.count(" SOUT IN VSS VSS ") == 8
    assert text.count(" OUT VCAS SOUT VSS ") == 8


def test_pfet_mirror_returns_to_vdd(tmp_path):
    text = netlist.write(mirror(device="pfet_01v8"), tmp_path).read_text()
    assert ".subckt mirror_test IN OUT VCAS VDD" in text
    assert "sky130_fd_pr__pfet_01v8" in text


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
        raise layout.LayoutError("magic failed")
    monkeypatch.setattr(layout, "run_magic", crash)
    with pytest.raises(layout.LayoutError):
        layout.write([mirror()], tmp_path / "build")
    assert list((tmp_path / "build").rglob("*")) == []
