#!/usr/bin/env python3
# =============================================================================
# draw_column.py    draws the escram_column layout
# =============================================================================
"""Draw escram_column (16 gain cells and bitline periphery) into a GDS.

    draw_column.py [--out build/gds/escram_column.gds]
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_primitives import (  # noqa: E402
    CAPM_MET3_SPACE, CAPM_SPACE, LAYERS, MET3_ENCLOSE_CAPM, Box, label, mim_cap,
    mosfet, poly_contact, rect, tap, via_stack)

ROWS = 16
PORTS = ([f"wwl{row}" for row in range(ROWS)] + [f"rwl{row}" for row in range(ROWS)]
         + ["d_b", "pre_b", "sae", "vref", "q", "wbl", "rbl", "vdd", "vss"])

# -----------------------------------------------------------------------------
# Column geometry (um)
# -----------------------------------------------------------------------------
COLUMN_WIDTH = 5.6

# Storage MIM of the cell and its top-plate landing pad. The pad's met3 must
# clear every capm by CAPM_MET3_SPACE, so the two pads of a mirrored pair sit
# side by side in one gap between the pair's MIMs; across the pair boundary
# the bottom plates (both vss) merge and only capm.2a applies.
MIM_SIZE = 3.4
SN_PAD = 0.5
CELL_HEIGHT = SN_PAD / 2 + CAPM_MET3_SPACE + MIM_SIZE + CAPM_SPACE / 2   # 5.41
PAIR_HEIGHT = 2 * CELL_HEIGHT
MIM_X = (COLUMN_WIDTH - MIM_SIZE) / 2
MIM_Y = SN_PAD / 2 + CAPM_MET3_SPACE
PLATE_X0 = MIM_X + MIM_SIZE + CAPM_MET3_SPACE + 0.01 - COLUMN_WIDTH    # 0.25

# Storage nodes of neighbouring cells couple through their MIM top plates,
# pads and straps, and a write to one row moves the other rows' sn by the
# coupling ratio. Four measures bring the largest pair in Magic from 0.30 fF
# to 0.17 fF: met4 only over the middle of each capm (top plates 2.6 um
# apart across the pair boundary instead of 0.84 um, at the cost of 0.8 fF of
# sn's wiring to vss), each via3 in the upper part of its pad, vss met3 and
# met4 filling the gap around the pads, and the pads 1.35 um apart.
MIM_TOP_INSET = 0.9
SN_PAD_X = (1.20, 2.55)                # upper and lower cell of a pair
SN_VIA3_Y = 0.09
SN_STRAP = 0.34                        # met4, via3 plus met4.3 either side
GAP_MET3_Y = SN_PAD / 2 + 0.40         # met3.3d from the pads
GAP_MET4_Y = MIM_Y - 0.45              # met4.5b from the top plates
GAP_VIA3_Y = 0.90

# Vertical met2 tracks (centre x)
WBL_X = 0.30
RBL_X = 3.00
VSS_X = 4.30
TRACK_WIDTH = 0.20

# Cell devices, sized in cells/escram_cell.spice. The write device runs
# along y so that its 4 um channel separates the sn contact (near the pair
# centre) from the wwl contact and the shared wbl contact (at the pair
# boundary).
WRITE_X = 0.55
WRITE_W, WRITE_L = 0.42, 4.0
READ_X = 2.00
READ_W, READ_L = 0.60, 0.15
READ_MID = 0.40                        # room for the sn and rwl poly contacts
TAP_X = 3.70

# Row wires on met1 (centre y in the cell's frame, y = 0 at the pair centre)
RWL_Y = 0.765
WWL_Y = 4.80
ROW_WIRE = 0.23                        # mcon plus met1.4 on both sides
VSS_RAIL = 0.34


def full_width(cell, layer, y, width):
    return rect(cell, layer, Box(0, y - width / 2, COLUMN_WIDTH, y + width / 2))


# -----------------------------------------------------------------------------
# Gain cell
# -----------------------------------------------------------------------------
def draw_bitcell(library, name, pad_x):
    """One gain cell from the pair centre (y = 0) to the pair boundary
    (y = CELL_HEIGHT). Shapes on either edge are drawn whole, so the mirror
    image across y = 0 or y = CELL_HEIGHT lands on them exactly."""
    cell = library.new_cell(name)
    height = CELL_HEIGHT

    # write device: sn contact at the bottom, wbl contact centred on the boundary
    write_y = height - WRITE_L - 0.285 - 0.14
    write = mosfet(cell, "nfet_g5v0d10v5", WRITE_W, WRITE_L, WRITE_X, write_y, vertical=True)
    sn_contact, wbl_contact = write["sd"]
    gate = write["gates"][0]
    wwl_x = write["diff"].x1 + 0.19 + 0.085
    wwl_contact = poly_contact(cell, wwl_x, WWL_Y)
    rect(cell, "poly", Box(gate.x1 - 0.01, wwl_contact["poly"].y0,
                           wwl_contact["poly"].x1, wwl_contact["poly"].y1))

    # read stack: vss contact centred on the pair centre, shared with the mirror
    read = mosfet(cell, "nfet_01v8", READ_W, READ_L, READ_X, -0.145, vertical=True,
                  contacts=[True, False, True], stack_space=READ_MID,
                  li_along="channel")
    vss_contact, _, rbl_contact = read["sd"]
    sn_gate, rwl_gate = read["gates"]

    sn_poly = poly_contact(cell, READ_X - 0.30, sn_gate.y1 + 0.03)
    rect(cell, "poly", Box(sn_poly["poly"].x0, sn_gate.y0, sn_gate.x0 + 0.01, sn_gate.y1))
    rwl_poly = poly_contact(cell, read["diff"].x1 + 0.35, rwl_gate.cy)
    rect(cell, "poly", Box(rwl_gate.x1 - 0.01, rwl_gate.y0, rwl_poly["poly"].x0 + 0.01,
                           rwl_gate.y1))

    # storage MIM, bottom plate merged with the neighbour pair's across the
    # boundary. The plate reaches left over the write gate to shield wwl's
    # poly from sn, and its edge stays CAPM_MET3_SPACE from the left
    # neighbour's capm.
    mim = mim_cap(cell, MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE, top_inset=MIM_TOP_INSET)
    rect(cell, "met3", Box(PLATE_X0, mim["met3"].y0, mim["met3"].x1, height + 0.165))

    # sn: write contact, read gate and the MIM pad, joined on li. rwl's met1
    # crosses this li; Magic gives 0.15 to 0.18 fF from rwl to sn, which lifts
    # sn by about 13 mV only while rwl is high.
    sn_via_x, sn_via_y = 1.535, 1.20
    rect(cell, "li", Box(sn_contact.x0, sn_contact.y0, sn_via_x + 0.085, sn_contact.y1))
    rect(cell, "li", Box(sn_via_x - 0.085, sn_poly["li"].y0, sn_via_x + 0.085, 1.37))
    via_stack(cell, sn_via_x, sn_via_y, "li", "met2")

    # met2 turns towards the sn via just above the pad, to keep clear of rbl
    route_y = 0.45
    rect(cell, "met2", Box(pad_x - 0.1, 0, pad_x + 0.1, route_y + 0.1))
    rect(cell, "met2", Box(min(pad_x, sn_via_x) - 0.1, route_y - 0.1,
                           max(pad_x, sn_via_x) + 0.1, route_y + 0.1))
    rect(cell, "met2", Box(sn_via_x - 0.1, route_y - 0.1, sn_via_x + 0.1, sn_via_y))
    via_stack(cell, pad_x, 0, "met2", "met3")
    rect(cell, "via3", Box.centered(pad_x, SN_VIA3_Y, 0.2, 0.2))
    top = mim["met4"]
    rect(cell, "met4", Box(pad_x - SN_STRAP / 2, SN_VIA3_Y - 0.165, pad_x + SN_STRAP / 2,
                           top.y0 + SN_STRAP))
    rect(cell, "met4", Box(min(pad_x - SN_STRAP / 2, top.x0), top.y0,
                           max(pad_x + SN_STRAP / 2, top.x0 + SN_STRAP), top.y0 + SN_STRAP))

    # vss shield in the pad gap, identical in both cells of the pair
    pad_right = SN_PAD_X[1]
    rect(cell, "met3", Box(PLATE_X0, GAP_MET3_Y, mim["met3"].x1, mim["met3"].y0))
    side = rect(cell, "met3", Box(pad_right + SN_PAD / 2 + 0.40, -GAP_MET3_Y, mim["met3"].x1,
                                  GAP_MET3_Y))
    rect(cell, "met4", Box(pad_right + SN_STRAP / 2 + 0.40, -GAP_MET4_Y,
                           COLUMN_WIDTH - 0.15, GAP_MET4_Y))
    for y in (-GAP_VIA3_Y, 0, GAP_VIA3_Y):
        rect(cell, "via3", Box.centered(side.cx, y, 0.2, 0.2))

    # wwl: its met1 is 3.3 um from sn's li and met1, across the write channel,
    # and under the vss plate where it passes the MIM. What Magic still finds
    # between wwl and sn (0.04 fF) is mostly the sn contact's li beside the
    # write gate.
    via_stack(cell, wwl_x, WWL_Y, "li", "met1", skip=("li", "met1"))
    full_width(cell, "met1", WWL_Y, ROW_WIRE)

    # rwl
    via_stack(cell, rwl_poly["li"].cx, RWL_Y, "li", "met1", skip=("li", "met1"))
    full_width(cell, "met1", RWL_Y, ROW_WIRE)

    # wbl
    via_stack(cell, wbl_contact.cx, height, "li", "met1")
    rect(cell, "met1", Box(WBL_X - 0.16, height - 0.16, wbl_contact.cx, height + 0.16))
    via_stack(cell, WBL_X, height, "met1", "met2")
    rect(cell, "met2", Box(WBL_X - TRACK_WIDTH / 2, 0, WBL_X + TRACK_WIDTH / 2, height))

    # rbl
    rbl_via_y = 1.20
    rect(cell, "li", Box(rbl_contact.x0, rbl_via_y - 0.17, RBL_X + 0.085, rbl_via_y))
    via_stack(cell, RBL_X, rbl_via_y, "li", "met2")
    rect(cell, "met2", Box(RBL_X - TRACK_WIDTH / 2, 0, RBL_X + TRACK_WIDTH / 2, height))

    # vss: rail on the pair centre, substrate tap, spine to the bottom plates
    full_width(cell, "met1", 0, VSS_RAIL)
    via_stack(cell, vss_contact.cx, 0, "li", "met1")
    tap_li = tap(cell, "p", Box(TAP_X, -0.145, TAP_X + 0.41, 0.145))
    via_stack(cell, tap_li.cx, 0, "li", "met1")
    via_stack(cell, VSS_X, 0, "met1", "met2")
    via_stack(cell, VSS_X, height, "met2", "met3")
    rect(cell, "met2", Box(VSS_X - TRACK_WIDTH / 2, 0, VSS_X + TRACK_WIDTH / 2, height))
    return cell


def draw_pair(library):
    """Upper cell as drawn, lower cell mirrored across the pair centre."""
    upper = draw_bitcell(library, "col_bitcell_up", SN_PAD_X[0])
    lower = draw_bitcell(library, "col_bitcell_dn", SN_PAD_X[1])
    pair = library.new_cell("col_bitcell_pair")
    pair.add(gdstk.Reference(upper, (0, CELL_HEIGHT)))
    pair.add(gdstk.Reference(lower, (0, CELL_HEIGHT), x_reflection=True))
    return pair


def draw_array(library, column, y0):
    """Eight pairs from y0 upwards; row 0 at the top. Returns the row wires'
    centre y by name."""
    pair = draw_pair(library)
    rows = {}
    for index in range(ROWS // 2):
        base = y0 + (ROWS // 2 - 1 - index) * PAIR_HEIGHT
        column.add(gdstk.Reference(pair, (0, base)))
        centre = base + CELL_HEIGHT
        upper, lower = 2 * index, 2 * index + 1
        rows[f"wwl{upper}"] = centre + WWL_Y
        rows[f"rwl{upper}"] = centre + RWL_Y
        rows[f"wwl{lower}"] = centre - WWL_Y
        rows[f"rwl{lower}"] = centre - RWL_Y
    return rows


# -----------------------------------------------------------------------------
# Bitline periphery
# -----------------------------------------------------------------------------
# Frame: y = 0 on the array's lower boundary, the periphery below it.
VREF_MIM = 3.3
VREF_MIM_X = (COLUMN_WIDTH - VREF_MIM) / 2
VREF_MIM_TOP = -CAPM_SPACE / 2          # bottom plate merges with the array's
PAD_Y = VREF_MIM_TOP - VREF_MIM - CAPM_MET3_SPACE - SN_PAD / 2

PRE_B_Y = -0.55
NWELL_TOP = -1.05                       # hvi.5 and diff/tap.20 from the last write device
PFET_Y = -2.10                          # source at the bottom, drain on top
NWELL_BOTTOM = -2.35
NFET_Y = -3.41
VDD_Y = -1.955
VSS_Y = -3.265
D_B_CONTACT = (1.575, -2.55)
D_B_JOG_Y = -4.00
PERIPHERY_HEIGHT = 5.60                 # down to the sense latch's top edge

# Exits to the latch and the column's lower edge (centre x). d_b and vdd
# cross the latch on met3, which the latch leaves free; d_b runs over the
# latch's vss strap at the right edge rather than over its inner nodes.
LATCH_RBL_X = 2.295
LATCH_VREF_X = 3.305
D_B_STRAP_X = 5.28
VDD_STRAP_X = 0.97
VDD_LANDING_X = (0.97, 2.30, 1.75, 3.70)  # via places tried on the latch's vdd rail, in order
STRAP = 0.34                            # met3 straps, via2 plus met3.4 either side


def draw_periphery(library, rbl_x=LATCH_RBL_X, vref_x=LATCH_VREF_X):
    """Precharge, write-bitline driver and the vref MIM, with the nets that
    leave for the latch brought down to its top edge."""
    cell = library.new_cell("col_periphery")

    # n-well across the full width, so neighbours merge
    rect(cell, "nwell", Box(0, NWELL_BOTTOM, COLUMN_WIDTH, NWELL_TOP))

    # precharge: 2/0.3 pfet as in escram_precharge.spice, drain to rbl on top
    precharge = mosfet(cell, "pfet_01v8", 2.0, 0.3, 2.40, PFET_Y, vertical=True, well=False)
    pre_source, pre_drain = precharge["sd"]
    pre_gate = precharge["gates"][0]
    pre_b_contact = poly_contact(cell, 4.72, pre_gate.cy, horizontal=False)
    rect(cell, "poly", Box(pre_gate.x1 - 0.01, pre_gate.y0, pre_b_contact["poly"].x0 + 0.01,
                           pre_gate.y1))
    rect(cell, "li", Box(4.635, pre_b_contact["li"].y0, 4.805, PRE_B_Y + 0.17))
    via_stack(cell, 4.72, PRE_B_Y, "li", "met1", skip=("li", "met1"))
    full_width(cell, "met1", PRE_B_Y, ROW_WIRE)

    # rbl: array track to the precharge drain, then over to the latch's input
    via_stack(cell, RBL_X, pre_drain.cy, "li", "met2")
    half = TRACK_WIDTH / 2
    rect(cell, "met2", Box(RBL_X - half, pre_drain.cy, RBL_X + half, 0))
    rect(cell, "met2", Box(min(rbl_x, RBL_X) - half, pre_drain.cy - half,
                           max(rbl_x, RBL_X) + half, pre_drain.cy + half))
    rect(cell, "met2", Box(rbl_x - half, -PERIPHERY_HEIGHT, rbl_x + half, pre_drain.cy))

    # wbl driver (escram_wbl_driver.spice): 1/0.3 pfet over a 0.5/0.15 nfet,
    # gates joined by poly on the right
    pull_up = mosfet(cell, "pfet_01v8", 1.0, 0.3, 0.40, PFET_Y, vertical=True, well=False)
    pull_down = mosfet(cell, "nfet_01v8", 0.5, 0.15, 0.40, NFET_Y, vertical=True)
    up_source, up_drain = pull_up["sd"]
    down_source, down_drain = pull_down["sd"]
    up_gate, down_gate = pull_up["gates"][0], pull_down["gates"][0]
    rect(cell, "poly", Box(1.50, down_gate.y0, 1.65, up_gate.y1))
    rect(cell, "poly", Box(down_gate.x1 - 0.01, down_gate.y0, 1.65, down_gate.y1))
    rect(cell, "poly", Box(up_gate.x1 - 0.01, up_gate.y0, 1.65, up_gate.y1))

    wbl_low_y = -2.60
    via_stack(cell, WBL_X, up_drain.cy, "li", "met2")
    rect(cell, "li", Box(WBL_X - 0.085, down_drain.y0, down_drain.x1, down_drain.y1))
    via_stack(cell, WBL_X, wbl_low_y, "li", "met2")
    rect(cell, "met2", Box(WBL_X - half, wbl_low_y, WBL_X + half, 0))

    # d_b: gate contact, met1 across the rbl and vss tracks, met3 pad clear of the MIM
    d_b_x, d_b_y = D_B_CONTACT
    poly_contact(cell, d_b_x, d_b_y)
    via_stack(cell, d_b_x, d_b_y, "li", "met2", skip=("li",))
    rect(cell, "met2", Box(d_b_x - half, D_B_JOG_Y, d_b_x + half, d_b_y))
    via_stack(cell, d_b_x, D_B_JOG_Y, "met1", "met2")
    via_stack(cell, D_B_STRAP_X, D_B_JOG_Y, "met1", "met2")
    rect(cell, "met1", Box(d_b_x, D_B_JOG_Y - 0.115, D_B_STRAP_X, D_B_JOG_Y + 0.115))
    rect(cell, "met2", Box(D_B_STRAP_X - half, PAD_Y, D_B_STRAP_X + half, D_B_JOG_Y))
    via_stack(cell, D_B_STRAP_X, PAD_Y, "met2", "met3", skip=("met3",))
    rect(cell, "met3", Box(D_B_STRAP_X - STRAP / 2, -PERIPHERY_HEIGHT,
                           D_B_STRAP_X + STRAP / 2, PAD_Y + 0.17))

    # vdd rail with the n-well tap, and its way down to the latch
    full_width(cell, "met1", VDD_Y, VSS_RAIL)
    for x in (0.9, 2.8, 3.4, 4.0):
        via_stack(cell, x, VDD_Y, "li", "met1", skip=("met1",))
    well_tap = tap(cell, "n", Box(1.75, VDD_Y - 0.205, 2.13, VDD_Y + 0.205))
    via_stack(cell, well_tap.cx, VDD_Y, "li", "met1", skip=("met1",))
    via_stack(cell, VDD_STRAP_X, VDD_Y, "met1", "met2", skip=("met1",))
    rect(cell, "met2", Box(VDD_STRAP_X - half, PAD_Y, VDD_STRAP_X + half, VDD_Y))
    via_stack(cell, VDD_STRAP_X, PAD_Y, "met2", "met3", skip=("met3",))
    rect(cell, "met3", Box(VDD_STRAP_X - STRAP / 2, -PERIPHERY_HEIGHT,
                           VDD_STRAP_X + STRAP / 2, PAD_Y + 0.17))

    # vss rail with a substrate tap, on the array's vss spine, which runs on
    # to the latch's upper rail
    full_width(cell, "met1", VSS_Y, VSS_RAIL)
    via_stack(cell, down_source.cx, VSS_Y, "li", "met1", skip=("met1",))
    substrate_tap = tap(cell, "p", Box(2.00, VSS_Y - 0.205, 2.41, VSS_Y + 0.205))
    via_stack(cell, substrate_tap.cx, VSS_Y, "li", "met1", skip=("met1",))
    via_stack(cell, VSS_X, VSS_Y, "met1", "met2")
    rect(cell, "met2", Box(VSS_X - half, -PERIPHERY_HEIGHT, VSS_X + half, 0))

    # vref MIM, bottom plate merged with the array's; top plate down to a
    # pad over the latch's vref input, met2 from there
    mim = mim_cap(cell, VREF_MIM_X, VREF_MIM_TOP - VREF_MIM, VREF_MIM, VREF_MIM)
    rect(cell, "met3", Box(PLATE_X0, mim["met3"].y1, MIM_X + MIM_SIZE + MET3_ENCLOSE_CAPM, 0))
    via_stack(cell, vref_x, PAD_Y, "met2", "met4")
    rect(cell, "met4", Box(vref_x - SN_PAD / 2, PAD_Y - SN_PAD / 2,
                           vref_x + SN_PAD / 2, mim["capm"].y0 + 0.5))
    rect(cell, "met2", Box(vref_x - half, -PERIPHERY_HEIGHT, vref_x + half, PAD_Y))
    return cell


# -----------------------------------------------------------------------------
# Sense latch
# -----------------------------------------------------------------------------
LATCH_SLOT = 30.0                       # height reserved while no latch is drawn


def load_latch(library):
    """The sense latch block and its pins, or None while its script is absent."""
    try:
        import layout_sense_latch
    except ImportError:
        return None
    cell, pins = layout_sense_latch.draw_sense_latch(library)
    (x0, y0), (x1, _) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(x1 - COLUMN_WIDTH) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError("sense latch block must be 5.6 um wide with its foot at y = 0")
    return cell, {name: (layer, Box(*shape)) for name, (layer, shape) in pins.items()}


def crowding(block, layer, box, joins=(), space=0.14):
    """The first of the block's shapes on layer that comes within space of
    box, other than those it is meant to join (boxes in joins), or None."""
    number, datatype = LAYERS[layer]
    for polygon in block.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(x0 < j.x1 and j.x0 < x1 and y0 < j.y1 and j.y0 < y1 for j in joins):
            continue
        dx = max(x0 - box.x1, box.x0 - x1, 0)
        dy = max(y0 - box.y1, box.y0 - y1, 0)
        if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
            return x0, y0, x1, y1
    return None


def clear(block, layer, box, joins=(), space=0.14):
    return crowding(block, layer, box, joins, space) is None


def check_clear(block, layer, box, joins=(), space=0.14):
    """Refuse a shape that comes within space of the block's own shapes."""
    if shape := crowding(block, layer, box, joins, space):
        raise ValueError(f"{layer} at {box} meets the latch's shape at "
                         "({:.3f}, {:.3f}, {:.3f}, {:.3f})".format(*shape))


def join_latch(column, latch, latch_pins, top):
    """Straps between the periphery's exits (top = latch top edge) and the
    latch. Returns the label points of the latch's ports."""
    _, vdd = latch_pins["vdd"]
    _, vss = latch_pins["vss"]
    _, q = latch_pins["q"]
    _, vref = latch_pins["vref"]
    _, sae = latch_pins["sae"]

    # vdd: met3 from the periphery's pad down to the latch's vdd rail, then
    # along it to the first place where the latch leaves room for a via
    landing_x = next((x for x in VDD_LANDING_X if clear(latch, "met2", Box.centered(x, vdd.cy, 0.37, 0.37))),
                     None)
    if landing_x is None:
        raise ValueError(f"no room for the vdd via on the latch's rail at y = {vdd.cy:.3f}")
    via_stack(column, landing_x, vdd.cy, "met1", "met3", skip=("met1", "met3"))
    rect(column, "met3", Box(VDD_STRAP_X - STRAP / 2, vdd.cy - 0.17,
                             VDD_STRAP_X + STRAP / 2, top))
    rect(column, "met3", Box(min(VDD_STRAP_X, landing_x) - STRAP / 2, vdd.cy - 0.17,
                             max(VDD_STRAP_X, landing_x) + STRAP / 2, vdd.cy + 0.17))

    # vss: the spine lands on the latch's upper rail, which the latch ties to vss
    upper_rail = top - (vss.y1 - vss.y0) / 2
    check_clear(latch, "met2", Box(VSS_X - 0.16, upper_rail - 0.16, VSS_X + 0.16, top))
    via_stack(column, VSS_X, upper_rail, "met1", "met2", skip=("met1",))
    rect(column, "met2", Box(VSS_X - TRACK_WIDTH / 2, upper_rail, VSS_X + TRACK_WIDTH / 2, top))

    # vref: met2 from the periphery onto the vref bus, over the latch's own via
    check_clear(latch, "met2", Box(LATCH_VREF_X - 0.1, vref.cy, LATCH_VREF_X + 0.1, top),
                joins=[Box.centered(LATCH_VREF_X, vref.cy, 0.2, 0.2)])
    via_stack(column, LATCH_VREF_X, vref.cy, "met1", "met2", skip=("met1",))
    rect(column, "met2", Box(LATCH_VREF_X - TRACK_WIDTH / 2, vref.cy,
                             LATCH_VREF_X + TRACK_WIDTH / 2, top))

    # q: up to met3 at the end of the latch's q wire and down to the lower edge
    q_x, q_y = q.x1 - 0.1, q.cy
    check_clear(latch, "met2", Box.centered(q_x, q_y, 0.37, 0.37), joins=[q])
    via_stack(column, q_x, q_y, "met2", "met3", skip=("met3",))
    q_strap = rect(column, "met3", Box(q_x - STRAP / 2, 0, q_x + STRAP / 2, q_y + 0.17))

    return {
        "q":    ("met3", q_strap.cx, 0.2),
        "sae":  ("met1", sae.cx, sae.cy),
        "vref": ("met1", vref.cx, vref.cy),
    }


# -----------------------------------------------------------------------------
# Column
# -----------------------------------------------------------------------------
def draw_column(library):
    column = library.new_cell("escram_column")
    latch = load_latch(library)
    top = latch[0].bounding_box()[1][1] if latch else LATCH_SLOT
    base = top + PERIPHERY_HEIGHT

    pins = {}
    for name, y in draw_array(library, column, base).items():
        pins[name] = ("met1", COLUMN_WIDTH / 2, y)

    if latch:
        latch_cell, latch_pins = latch
        rbl_x = latch_pins["rbl"][1].cx
        column.add(gdstk.Reference(latch_cell, (0, 0)))
        pins.update(join_latch(column, latch_cell, latch_pins, top))
    else:
        rbl_x = LATCH_RBL_X
        rect(column, "met3", Box(VDD_STRAP_X - STRAP / 2, top - 0.5, VDD_STRAP_X + STRAP / 2, top))
        pins["vref"] = ("met2", LATCH_VREF_X, top + 0.1)
    periphery = draw_periphery(library, rbl_x=rbl_x)
    column.add(gdstk.Reference(periphery, (0, base)))

    d_b = rect(column, "met3", Box(D_B_STRAP_X - STRAP / 2, 0, D_B_STRAP_X + STRAP / 2, top))
    pins.update({
        "d_b":   ("met3", d_b.cx, 0.2),
        "pre_b": ("met1", COLUMN_WIDTH / 2, base + PRE_B_Y),
        "wbl":   ("met2", WBL_X, base + 2.0),
        "rbl":   ("met2", RBL_X, base + 2.0),
        "vdd":   ("met1", COLUMN_WIDTH / 2, base + VDD_Y),
        "vss":   ("met1", COLUMN_WIDTH / 2, base + VSS_Y),
    })

    # labels in the subcircuit's port order
    for name in PORTS:
        if name in pins:
            layer, x, y = pins[name]
            label(column, layer, name, x, y)
    return column


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/escram_column.gds")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("escram", unit=1e-6, precision=1e-9)
    draw_column(library)
    library.write_gds(out)


if __name__ == "__main__":
    main()
