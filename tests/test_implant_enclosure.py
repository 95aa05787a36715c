# =============================================================================
# test_implant_enclosure.py    nsd.5a and psd.5a on the drawn blocks
# =============================================================================
# The sign-off command's DRC does not report nsd.5a or psd.5a (enclosure of
# diffusion and tap by their implant, 0.125 um). This test stands in for it
# on each block as drawn alone. The blocks draw no butting junction, so every
# edge of a diffusion or tap must keep the full enclosure; a butting junction
# drawn later would be reported here and need the rule's exception.
import gdstk
import pytest

import draw_column
import layout_sense_latch as latch
from layout_primitives import GRID as LAYOUT_GRID, IMPLANT_ENCLOSE_DIFF, LAYERS

# Shapes lie on the 5 nm layout grid, so a shortfall is at least 5 nm: grow by
# the rule less half a step and measure on a 0.1 nm grid.
GRID = 0.0001
MARGIN = LAYOUT_GRID / 2


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def shortfalls(cell):
    """Each implant's name mapped to the bounding boxes of the places where
    a diffusion or tap under it is enclosed by less than 0.125 um."""
    diffusion = shapes(cell, "diff") + shapes(cell, "tap")
    found = {}
    for implant in ("nsdm", "psdm"):
        cover = shapes(cell, implant)
        under = gdstk.boolean(diffusion, cover, "and", precision=GRID)
        grown = gdstk.offset(under, IMPLANT_ENCLOSE_DIFF - MARGIN, join="round",
                             tolerance=GRID, precision=GRID)
        outside = gdstk.boolean(grown, cover, "not", precision=GRID)
        found[implant] = [polygon.bounding_box() for polygon in outside
                          if polygon.area() > MARGIN * GRID]
    return found


def sense_latch():
    cell, _ = latch.draw_sense_latch(gdstk.Library())
    return cell


def column():
    return draw_column.draw_column(gdstk.Library()).copy("flat").flatten()


@pytest.fixture(scope="module", params=[sense_latch, column], ids=["sense_latch", "column"])
def block(request):
    return request.param()


def test_the_block_keeps_the_enclosure(block):
    assert shortfalls(block) == {"nsdm": [], "psdm": []}


def test_every_diffusion_and_tap_in_the_block_lies_under_an_implant(block):
    diffusion = shapes(block, "diff") + shapes(block, "tap")
    bare = gdstk.boolean(diffusion, shapes(block, "nsdm") + shapes(block, "psdm"), "not",
                         precision=GRID)
    assert sum(polygon.area() for polygon in bare) < MARGIN * GRID


@pytest.mark.parametrize("enclosure, short", [(0.095, True), (0.12, True),
                                              (0.125, False), (0.2, False)])
def test_a_tap_short_of_its_implant_on_one_side_is_found(enclosure, short):
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((1.0, 1.0), (3.0, 1.29), *LAYERS["tap"]))
    cell.add(gdstk.rectangle((0.875, 1.29 - 0.6), (3.125, 1.29 + enclosure), *LAYERS["psdm"]))
    found = shortfalls(cell)
    assert found["nsdm"] == []
    assert bool(found["psdm"]) == short
    if short:
        (_, y0), (_, y1) = found["psdm"][0]
        assert y0 == pytest.approx(1.29 + enclosure, abs=MARGIN)


def test_a_diffusion_running_past_its_nsdm_is_found():
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((1.0, 1.0), (2.0, 2.0), *LAYERS["diff"]))
    cell.add(gdstk.rectangle((0.875, 0.875), (1.9, 2.125), *LAYERS["nsdm"]))
    found = shortfalls(cell)
    assert found["psdm"] == []
    ((x0, _), _), = found["nsdm"]
    assert x0 == pytest.approx(1.9, abs=MARGIN)
