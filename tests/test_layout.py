import klayout.db as db
import pytest

from dinramp import layout, primitives

LABELS = {(67, 5), (68, 5), (69, 5), (70, 5)}
GATE = ((66, 20), (65, 20))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    cells = [cell for cell in primitives.load("cells/primitives.toml")
             if cell.name in ("mirror_n_s", "mirror_p_s", "ring_dnw_s")]
    paths = layout.write(cells, build)
    return {path.stem: path for path in paths}, {cell.name: cell for cell in cells}


def read(path):
    result = db.Layout()
    result.read(str(path))
    return result


def port_labels(gds):
    top = gds.top_cell()
    names = set()
    for index in gds.layer_indexes():
        info = gds.get_info(index)
        if (info.layer, info.datatype) in LABELS:
            names |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    return names


def finger_count(gds):
    poly = db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*GATE[0])))
    diffusion = db.Region(gds.top_cell().begin_shapes_rec(gds.layer(*GATE[1])))
    return (poly & diffusion).merged().count()


def test_top_cell_takes_the_plain_name(drawn):
    paths, _ = drawn
    for name, path in paths.items():
        assert read(path).top_cell().name == name


def test_every_port_is_labelled_in_the_top_cell(drawn):
    paths, cells = drawn
    for name, path in paths.items():
        assert port_labels(read(path)) == set(cells[name].ports)


def test_mirror_draws_each_unit_and_dummy(drawn):
    paths, cells = drawn
    cell = cells["mirror_n_s"]
    units = 2 * (cell.multiplier + cell.multiplier * cell.ratio + 2)
    assert finger_count(read(paths["mirror_n_s"])) == units * cell.fingers


def test_deep_nwell_cell_has_deep_nwell(drawn):
    paths, _ = drawn
    gds = read(paths["ring_dnw_s"])
    assert not db.Region(gds.top_cell().begin_shapes_rec(gds.layer(64, 18))).is_empty()


def test_tcl_script_is_kept(drawn):
    paths, _ = drawn
    script = paths["mirror_n_s"].parent.parent / "tcl" / "mirror_n_s.tcl"
    text = script.read_text()
    assert "magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8" in text
