from pathlib import Path

import klayout.db as db
import pytest

from dinramp import drawing, geometry, primitives

ROOT = Path(__file__).resolve().parents[1]
LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (72, 5)}
PORT_METALS = {(69, 20), (70, 20)}
POLY, DIFF, NWELL, DNWELL, TAP, BOUNDARY = (66, 20), (65, 20), (64, 20), (64, 18), (65, 44), (235, 4)
LIBRARY = ("mirror_n_s", "mirror_p_s", "mirror_multi_n_m", "mirror_multi_p_m", "ring_dnw_s",
           "pair_n_m", "pair_p_m", "pair_n_l", "caparray_m")
CELL_LISTS = (ROOT / "cells" / "primitives.toml", ROOT / "tests" / "cases" / "regression_cells.toml")
DRAWING_SOURCES = (*CELL_LISTS, *(ROOT / "dinramp" / name for name in ("layout.py", "drawing.py", "kit.py", "primitives.py")),
                   *(ROOT / "dinramp" / "planners").glob("*.py"), *(ROOT / "dinramp" / "templates" / "magic").glob("*"))


# `make layouts` draws every cell below into build/, so the tests read those drawings rather than
# drawing them again. A drawing older than any source it follows fails, so a stale build/ cannot pass.

@pytest.fixture(scope="module")
def drawn():
    cells = [cell for cell in primitives.load(CELL_LISTS[0]) if cell.name in LIBRARY]
    cells += primitives.load(CELL_LISTS[1])
    assert len(cells) > len(LIBRARY), "the library or the regression list lost a cell"
    newest = max(DRAWING_SOURCES, key=lambda path: path.stat().st_mtime)
    paths = {}
    for cell in cells:
        path = ROOT / "build" / "gds" / f"{cell.name}.gds"
        assert path.is_file(), f"{path} is missing; run make layouts"
        assert path.stat().st_mtime > newest.stat().st_mtime, f"{path} is older than {newest}; run make layouts"
        paths[cell.name] = path
    return paths, {cell.name: cell for cell in cells}


def read(path):
    result = db.Layout()
    result.read(str(path))
    return result


def region(gds, pair):
    """Shapes of one layer, copied out so that they outlive the layout they came from."""
    index = gds.find_layer(*pair)
    found = db.Region()
    if index is None:
        return found
    shapes = gds.top_cell().begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_polygon() or shapes.shape().is_box() or shapes.shape().is_path():
            found.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return found


def labels(gds):
    found = {}
    top = gds.top_cell()
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        if (info.layer, info.datatype) in LABELS:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found[shape.text_string] = (info.layer, shape.text.x, shape.text.y)
    return found


def gates(gds):
    return list((region(gds, POLY) & region(gds, DIFF)).merged().each())


# CELLS AND PORTS

def test_top_cell_takes_the_plain_name(drawn):
    paths, _ = drawn
    for name, path in paths.items():
        assert read(path).top_cell().name == name


def test_every_port_is_labelled_in_the_top_cell(drawn):
    paths, cells = drawn
    for name, path in paths.items():
        assert set(labels(read(path))) == set(cells[name].ports), name


def test_mirror_draws_each_unit_and_dummy(drawn):
    paths, cells = drawn
    for name in ("mirror_n_s", "mirror_multi_n_m", "regress_mirror_scale", "regress_mirror_interleaved"):
        arrangement = cells[name].arrangement()
        units = 2 * len(arrangement.rows) * (arrangement.columns + 2)
        assert len(gates(read(paths[name]))) == units * arrangement.fingers, name


# DRAWN SIZES
# Generator devices have vertical poly, so a gate's x extent is L and its y extent is W.

REGRESSION = ["regress_mirror_scale", "regress_mirror_narrow", "regress_ring_scale", "regress_ring_short",
              "regress_ring_interleaved", "regress_mirror_interleaved", "regress_mirror_random"]


@pytest.mark.parametrize("name", REGRESSION + ["mirror_n_s", "mirror_multi_p_m", "pair_n_m", "pair_n_l"])
def test_drawn_width_and_length_equal_the_schematic(drawn, name):
    paths, cells = drawn
    gds = read(paths[name])
    sizes = {(round(gate.bbox().width() * gds.dbu, 3), round(gate.bbox().height() * gds.dbu, 3))
             for gate in gates(gds)}
    assert sizes == {(cells[name].length, cells[name].width)}


@pytest.mark.parametrize("name", REGRESSION)
def test_regression_sizes_pass_the_geometry_check(drawn, name):
    paths, _ = drawn
    [finding] = geometry.check_gds(paths[name])
    assert finding.passed, finding.line()


def test_short_multi_finger_unit_is_drawn_as_single_fingers():
    spec = drawing.DeviceSpec("sky130_fd_pr__nfet_01v8", 0.42, 0.25, 3)
    assert spec.drawn() == (drawing.DeviceSpec("sky130_fd_pr__nfet_01v8", 0.42, 0.25, 1), 3)
    longer = drawing.DeviceSpec("sky130_fd_pr__nfet_01v8", 0.42, 0.26, 3)
    assert longer.drawn() == (longer, 1)


def test_mag_without_scale_line_is_read_at_lambda(tmp_path):
    plain = tmp_path / "plain.mag"
    plain.write_text("magic\ntech sky130A\n<< metal1 >>\nrect -10 0 30 59\n<< end >>\n")
    scaled = tmp_path / "scaled.mag"
    scaled.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect -20 0 60 118\n<< end >>\n")
    assert drawing.read_mag(plain) == drawing.read_mag(scaled) == {"metal1": [(-20, 0, 60, 118)]}


def test_mag_off_the_grid_fails(tmp_path):
    odd = tmp_path / "odd.mag"
    odd.write_text("magic\ntech sky130A\nmagscale 1 4\n<< metal1 >>\nrect 0 0 3 4\n<< end >>\n")
    with pytest.raises(drawing.LayoutError, match="off the 5 nm grid"):
        drawing.read_mag(odd)


# ABUTMENT BOX

def test_box_starts_at_the_origin_on_the_site_grid(drawn):
    paths, _ = drawn
    for name, path in paths.items():
        gds = read(path)
        box = region(gds, BOUNDARY).bbox()
        assert (box.left, box.bottom) == (0, 0), name
        assert box.width() % 460 == 0 and box.height() % 2720 == 0, name
        drawn_shapes = db.Region()
        for index in gds.layer_indexes():
            if gds.get_info(index).datatype in (20, 44, 18):
                drawn_shapes += db.Region(gds.top_cell().begin_shapes_rec(index))
        assert drawn_shapes.bbox().inside(box) or drawn_shapes.bbox() == box, name


def test_n_and_p_cells_of_one_size_share_the_box(drawn):
    paths, _ = drawn
    for first, second in (("mirror_n_s", "mirror_p_s"), ("mirror_multi_n_m", "mirror_multi_p_m"),
                          ("pair_n_m", "pair_p_m")):
        boxes = [region(read(paths[name]), BOUNDARY).bbox() for name in (first, second)]
        assert boxes[0] == boxes[1] and not boxes[0].empty()


def test_ports_reach_the_top_edge_on_met2_or_met3(drawn):
    paths, cells = drawn
    for name, path in paths.items():
        gds = read(path)
        top = region(gds, BOUNDARY).bbox().top
        for port, (layer, x, y) in labels(gds).items():
            top_plate = cells[name].kind == "caparray" and port.startswith("TOP")
            assert layer == (72 if top_plate else 69) or (layer == 70 and not top_plate), (name, port)
            metal = region(gds, (layer, 20))
            assert any(shape.bbox().top == top and shape.bbox().contains(db.Point(x, y))
                       for shape in metal.merged().each()), (name, port)


def test_wells_keep_half_the_spacing_inside_the_box(drawn):
    paths, _ = drawn
    for name, path in paths.items():
        gds = read(path)
        box = region(gds, BOUNDARY).bbox()
        nwell, deep = region(gds, NWELL), region(gds, DNWELL)
        if not nwell.is_empty():
            assert nwell.bbox().enlarged(635, 635).inside(box) or nwell.bbox().enlarged(635, 635) == box, name
        if not deep.is_empty():
            assert deep.bbox().enlarged(3865, 3865).inside(box) or deep.bbox().enlarged(3865, 3865) == box, name


# ISOLATED P-WELL

def test_deep_nwell_cell_has_a_substrate_ring_outside_the_deep_nwell(drawn):
    paths, _ = drawn
    gds = read(paths["ring_dnw_s"])
    deep = region(gds, DNWELL)
    assert not deep.is_empty()
    found = labels(gds)
    vpw, sub = found["VPW"], found["SUB"]
    taps = region(gds, TAP).merged()
    rings = sorted(taps.each(), key=lambda polygon: polygon.bbox().area())
    assert len(rings) == 3
    assert rings[0].bbox().inside(deep.bbox())
    assert not rings[2].bbox().inside(deep.bbox()) and deep.bbox().inside(rings[2].bbox())
    assert vpw != sub


def test_pair_draws_both_rows_with_end_dummies(drawn):
    paths, cells = drawn
    cell = cells["pair_n_m"]
    assert len(gates(read(paths["pair_n_m"]))) == 2 * (2 * cell.multiplier + 2) * cell.fingers


def test_array_draws_every_unit_and_its_dummy_ring(drawn):
    paths, cells = drawn
    cell = cells["caparray_m"]
    capacitors = region(read(paths["caparray_m"]), (89, 44)).merged()
    assert capacitors.count() == (cell.rows + 2) * (cell.columns + 2)


def test_tcl_script_is_kept(drawn):
    paths, _ = drawn
    script = paths["mirror_n_s"].parent.parent / "tcl" / "mirror_n_s.tcl"
    text = script.read_text()
    assert "magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8" in text
    assert "property FIXED_BBOX" in text
