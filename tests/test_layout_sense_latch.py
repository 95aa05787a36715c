# =============================================================================
# test_layout_sense_latch.py    sense latch block frame, pins and symmetry
# =============================================================================
import gdstk
import pytest

import layout_sense_latch as latch
from layout_primitives import LAYERS

WIDTH = 5.6
ALLOWED = {"nwell", "diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "via1",
           "met2", "nsdm", "psdm"}
MIN_SPACE = {"nwell": 1.27, "diff": 0.27, "tap": 0.27, "poly": 0.21, "licon": 0.17,
             "npc": 0.27, "li": 0.17, "mcon": 0.19, "met1": 0.14, "via1": 0.17,
             "met2": 0.14, "nsdm": 0.38, "psdm": 0.38}
NAMES = {number: name for name, number in LAYERS.items()}


@pytest.fixture(scope="module")
def block():
    library = gdstk.Library()
    return latch.draw_sense_latch(library)


def shapes(cell, layer):
    number, datatype = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def test_block_is_one_column_pitch_wide_with_its_origin_at_the_lower_left(block):
    cell, _ = block
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert cell.name == "col_sense_latch"
    assert (x0, y0) == pytest.approx((0, 0))
    assert x1 == pytest.approx(WIDTH)
    assert y1 == pytest.approx(latch.HEIGHT / 1000)


def test_nothing_is_drawn_above_met2(block):
    cell, _ = block
    drawn = {NAMES[(polygon.layer, polygon.datatype)] for polygon in cell.polygons}
    assert drawn <= ALLOWED


def test_every_shape_spans_the_width_or_keeps_half_its_spacing_from_the_edges(block):
    cell, _ = block
    for polygon in cell.polygons:
        name = NAMES[(polygon.layer, polygon.datatype)]
        (x0, _), (x1, _) = polygon.bounding_box()
        spans = x0 == pytest.approx(0) and x1 == pytest.approx(WIDTH)
        margin = MIN_SPACE[name] / 2 - 1e-6
        assert spans or (x0 >= margin and x1 <= WIDTH - margin), (name, x0, x1)


def test_pins_are_the_six_ports_on_their_layers(block):
    _, pins = block
    assert set(pins) == {"rbl", "vref", "sae", "q", "vdd", "vss"}
    assert pins["vdd"][0] == pins["vss"][0] == "met1"
    assert pins["sae"][0] in ("met1", "met2") and pins["vref"][0] in ("met1", "met2")
    assert pins["rbl"][0] == pins["q"][0] == "met2"


def test_rails_and_buses_span_the_width_and_the_stubs_reach_their_edges(block):
    _, pins = block
    height = latch.HEIGHT / 1000
    for name in ("vdd", "vss", "sae", "vref"):
        x0, _, x1, _ = pins[name][1]
        assert (x0, x1) == pytest.approx((0, WIDTH)), name
    assert pins["rbl"][1][3] == pytest.approx(height)
    assert pins["q"][1][1] == pytest.approx(0)


def test_every_pin_lies_on_drawn_metal(block):
    cell, pins = block
    for name, (layer, (x0, y0, x1, y1)) in pins.items():
        pin = gdstk.rectangle((x0, y0), (x1, y1))
        outside = gdstk.boolean(pin, shapes(cell, layer), "not", precision=1e-4)
        assert area(outside) < 1e-6, name


WIRED_LAYERS = ["diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2"]
DEVICE_LAYERS = ["diff", "poly", "licon", "li"]
BANDS = {
    # cross-coupled and reset pfets, their gate contacts and the sae bus
    "pfet row": ((latch.VDD_RAIL[1], latch.CROSS_LOW - 400), WIRED_LAYERS),
    # cross-coupled nfets, input pair, tail and the rbl and vref wires
    "input stage": ((latch.CROSS_N_Y - 100, latch.VREF_Y - 200), WIRED_LAYERS),
    # inverter and NOR nfets and the NOR input pads; q leaves this band on met2
    "set-reset nfets": ((latch.SR_N_Y - 100, latch.SR_P_Y - 100), DEVICE_LAYERS),
    # inverter and NOR pfets with the out pads, below the cross-coupled feedback wiring
    "set-reset pfets": ((latch.SR_P_Y - 100, latch.SR_P_Y + 2800), DEVICE_LAYERS),
}
CASES = [(band, layer) for band, (_, layers) in BANDS.items() for layer in layers]


@pytest.mark.parametrize("band, layer", CASES)
def test_matched_devices_are_mirror_symmetric_about_the_centre_line(block, band, layer):
    cell, _ = block
    y0, y1 = (value / 1000 for value in BANDS[band][0])
    window = gdstk.rectangle((0, y0), (WIDTH, y1))
    drawn = gdstk.boolean(shapes(cell, layer), window, "and", precision=1e-4)
    mirrored = [polygon.copy().mirror((WIDTH / 2, 0), (WIDTH / 2, 1)) for polygon in drawn]
    difference = gdstk.boolean(drawn, mirrored, "xor", precision=1e-4)
    assert area(drawn) > 0
    assert area(difference) < 1e-6
