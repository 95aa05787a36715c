# =============================================================================
# test_draw_column.py    tests of the column layout generator
# =============================================================================
import gdstk
import pytest

import draw_column
from layout_primitives import LABEL_DATATYPE, LAYERS, PIN_DATATYPE

METAL_LAYERS = {LAYERS[name][0]: name for name in ("li", "met1", "met2", "met3", "met4")}
SCHEMATIC_NAMES = {"escram_cell", "escram_precharge", "escram_wbl_driver",
                   "escram_sense_latch", "escram_column"}

# Half the minimum spacing of each layer (um) that a shape must keep from the
# column's side edges unless it spans the full width.
HALF_SPACE = {
    "nwell": 0.635, "diff": 0.135, "tap": 0.135, "poly": 0.105, "li": 0.085,
    "met1": 0.07, "met2": 0.07, "met3": 0.15, "met4": 0.15, "hvi": 0.35,
    "capm": 0.42, "nsdm": 0.19, "psdm": 0.19, "npc": 0.135,
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "missing" / "escram_column.gds"
    draw_column.main(["--out", str(out)])
    return out


@pytest.fixture(scope="module")
def top(written):
    library = gdstk.read_gds(str(written))
    tops = library.top_level()
    assert len(tops) == 1
    return tops[0]


@pytest.fixture(scope="module")
def flat(top):
    return top.copy("flat").flatten()


def test_missing_folder_is_created(written):
    assert written.exists()


def test_top_cell_is_escram_column(top):
    assert top.name == "escram_column"


def test_subcells_avoid_schematic_names(written):
    names = {cell.name for cell in gdstk.read_gds(str(written)).cells}
    assert names & SCHEMATIC_NAMES == {"escram_column"}


def test_width_is_column_pitch(top):
    (x0, _), (x1, _) = top.bounding_box()
    assert x0 == pytest.approx(0, abs=1e-6)
    assert x1 == pytest.approx(5.6, abs=1e-6)


def test_every_port_labelled_once_in_port_order(top):
    assert [lab.text for lab in top.labels] == draw_column.PORTS


def test_port_labels_sit_on_their_metal(top, flat):
    for lab in top.labels:
        assert lab.layer in METAL_LAYERS, lab.text
        assert lab.texttype == LABEL_DATATYPE, lab.text
        shapes = [polygon for polygon in flat.polygons
                  if polygon.layer == lab.layer and polygon.datatype in (20, PIN_DATATYPE)]
        assert any(gdstk.inside([lab.origin], shape)[0] for shape in shapes), lab.text


def test_row_wires_run_top_to_bottom(top):
    y = {lab.text: lab.origin[1] for lab in top.labels}
    wordlines = [y[f"wwl{row}"] for row in range(draw_column.ROWS)]
    assert wordlines == sorted(wordlines, reverse=True)


def test_shapes_abut_cleanly(flat):
    width = draw_column.COLUMN_WIDTH
    numbers = {LAYERS[name]: name for name in HALF_SPACE}
    for polygon in flat.polygons:
        name = numbers.get((polygon.layer, polygon.datatype))
        if name is None:
            continue
        (x0, _), (x1, _) = polygon.bounding_box()
        spans = x0 <= 1e-6 and x1 >= width - 1e-6
        clear = x0 >= HALF_SPACE[name] - 1e-6 and x1 <= width - HALF_SPACE[name] + 1e-6
        assert spans or clear, (name, x0, x1)


def test_mim_sizes(flat):
    capm = [polygon.bounding_box() for polygon in flat.polygons
            if (polygon.layer, polygon.datatype) == LAYERS["capm"]]
    sizes = sorted(round(x1 - x0, 3) for (x0, _), (x1, _) in capm)
    assert sizes == [3.3] + [3.4] * draw_column.ROWS
