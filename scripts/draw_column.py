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
    CAPM_MET3_SPACE, CAPM_SPACE, HVI_ENCLOSE_MV_DIFF, IMPLANT_ENCLOSE_DIFF,
    LAYERS, MET3_ENCLOSE_CAPM, NWELL_ENCLOSE_PDIFF, Box, label, mim_cap, mosfet,
    poly_contact, rect, tap, via_stack)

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

# Vertical met2 tracks (centre x)
WBL_X = 0.30
SN_PAD_X = (1.30, 2.30)                # upper and lower cell of a pair
RBL_X = 3.00
VSS_X = 4.30
TRACK_WIDTH = 0.20

# Cell devices. The write device runs along y so that its 4 um channel
# separates the sn contact (near the pair centre) from the wwl contact and
# the shared wbl contact (at the pair boundary).
WRITE_X = 0.55
WRITE_W, WRITE_L = 0.42, 4.0
READ_X = 2.00
READ_W, READ_L = 0.60, 0.15
READ_MID = 0.40                        # room for the sn and rwl poly contacts
TAP_X = 3.70
SN_GAP = 0.055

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
    write_y = height - WRITE_L - SN_GAP - 0.23 - 0.14
    write = mosfet(cell, "nfet_g5v0d10v5", WRITE_W, WRITE_L, WRITE_X, write_y,
                   vertical=True, end_gaps=(SN_GAP, 0.055))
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
    # boundary. The plate reaches left over the write gate because it shields
    # wwl's poly from sn's top plate: 0.052 fF of wwl-to-sn coupling becomes
    # 0.042 fF (Magic, one pair). Its edge stays CAPM_MET3_SPACE from the
    # left neighbour's capm.
    mim = mim_cap(cell, MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE)
    rect(cell, "met3", Box(PLATE_X0, mim["met3"].y0, mim["met3"].x1, height + 0.165))

    # sn: write contact, read gate and the MIM pad, joined on li
    sn_via_x, sn_via_y = 1.535, 1.20
    rect(cell, "li", Box(sn_contact.x0, sn_contact.y0, sn_via_x + 0.085, sn_contact.y1))
    rect(cell, "li", Box(sn_via_x - 0.085, sn_poly["li"].y0, sn_via_x + 0.085, 1.37))
    via_stack(cell, sn_via_x, sn_via_y, "li", "met2")
    via_stack(cell, pad_x, 0, "met2", "met4")
    rect(cell, "met2", Box(pad_x - 0.1, 0, pad_x + 0.1, sn_via_y + 0.1))
    rect(cell, "met2", Box(min(pad_x, sn_via_x) - 0.1, sn_via_y - 0.1,
                           max(pad_x, sn_via_x) + 0.1, sn_via_y + 0.1))
    rect(cell, "met4", Box(pad_x - SN_PAD / 2, -SN_PAD / 2, pad_x + SN_PAD / 2,
                           mim["capm"].y0 + 0.5))

    # wwl: its met1 stays 3.3 um from sn's li and met1, across the write channel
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
VREF_PAD_X = 3.60
D_B_X = 1.575

PRE_B_Y = -0.55
NWELL_TOP = -1.05                       # hvi.5 and diff/tap.20 from the last write device
PFET_Y = -2.10                          # source at the bottom, drain on top
NWELL_BOTTOM = -2.35
NFET_Y = -3.41
VDD_Y = -1.955
VSS_Y = -3.265
PERIPHERY_HEIGHT = 5.80                 # down to the sense latch's top edge


def draw_periphery(library):
    """Precharge, write-bitline driver and the vref MIM. Returns the cell and
    the points where its nets leave it."""
    cell = library.new_cell("col_periphery")

    # n-well across the full width, so neighbours merge
    rect(cell, "nwell", Box(0, NWELL_BOTTOM, COLUMN_WIDTH, NWELL_TOP))

    # precharge: 2/0.3 pfet, drain to rbl on top, source to vdd
    precharge = mosfet(cell, "pfet_01v8", 2.0, 0.3, 2.40, PFET_Y, vertical=True, well=False)
    pre_source, pre_drain = precharge["sd"]
    pre_gate = precharge["gates"][0]
    pre_b_contact = poly_contact(cell, 4.72, pre_gate.cy, horizontal=False)
    rect(cell, "poly", Box(pre_gate.x1 - 0.01, pre_gate.y0, pre_b_contact["poly"].x0 + 0.01,
                           pre_gate.y1))
    rect(cell, "li", Box(4.635, pre_b_contact["li"].y0, 4.805, PRE_B_Y + 0.17))
    via_stack(cell, 4.72, PRE_B_Y, "li", "met1", skip=("li", "met1"))
    full_width(cell, "met1", PRE_B_Y, ROW_WIRE)
    via_stack(cell, RBL_X, pre_drain.cy, "li", "met2")

    # wbl driver: 1/0.3 pfet over a 0.5/0.15 nfet, gates joined by poly on the right
    pull_up = mosfet(cell, "pfet_01v8", 1.0, 0.3, 0.40, PFET_Y, vertical=True, well=False)
    pull_down = mosfet(cell, "nfet_01v8", 0.5, 0.15, 0.40, NFET_Y, vertical=True)
    up_source, up_drain = pull_up["sd"]
    down_source, down_drain = pull_down["sd"]
    up_gate, down_gate = pull_up["gates"][0], pull_down["gates"][0]
    rect(cell, "poly", Box(1.50, down_gate.y0, 1.65, up_gate.y1))
    rect(cell, "poly", Box(down_gate.x1 - 0.01, down_gate.y0, 1.65, down_gate.y1))
    rect(cell, "poly", Box(up_gate.x1 - 0.01, up_gate.y0, 1.65, up_gate.y1))
    d_b_y = -2.55
    poly_contact(cell, D_B_X, d_b_y)
    via_stack(cell, D_B_X, d_b_y, "li", "met2", skip=("li",))

    wbl_low_y = -2.60
    via_stack(cell, WBL_X, up_drain.cy, "li", "met2")
    rect(cell, "li", Box(WBL_X - 0.085, down_drain.y0, down_drain.x1, down_drain.y1))
    via_stack(cell, WBL_X, wbl_low_y, "li", "met2")
    rect(cell, "met2", Box(WBL_X - TRACK_WIDTH / 2, wbl_low_y, WBL_X + TRACK_WIDTH / 2, 0))

    # vdd rail with the n-well tap
    full_width(cell, "met1", VDD_Y, VSS_RAIL)
    for x in (0.9, 2.8, 3.4, 4.0):
        via_stack(cell, x, VDD_Y, "li", "met1", skip=("met1",))
    well_tap = tap(cell, "n", Box(1.75, VDD_Y - 0.205, 2.13, VDD_Y + 0.205))
    via_stack(cell, well_tap.cx, VDD_Y, "li", "met1", skip=("met1",))

    # vss rail with a substrate tap, joined to the array's vss spine
    full_width(cell, "met1", VSS_Y, VSS_RAIL)
    via_stack(cell, down_source.cx, VSS_Y, "li", "met1", skip=("met1",))
    substrate_tap = tap(cell, "p", Box(2.00, VSS_Y - 0.205, 2.41, VSS_Y + 0.205))
    via_stack(cell, substrate_tap.cx, VSS_Y, "li", "met1", skip=("met1",))
    via_stack(cell, VSS_X, VSS_Y, "met1", "met2")
    rect(cell, "met2", Box(VSS_X - TRACK_WIDTH / 2, VSS_Y, VSS_X + TRACK_WIDTH / 2, 0))

    # vref MIM, bottom plate merged with the array's; top plate down to a pad
    mim = mim_cap(cell, VREF_MIM_X, VREF_MIM_TOP - VREF_MIM, VREF_MIM, VREF_MIM)
    rect(cell, "met3", Box(PLATE_X0, mim["met3"].y1, MIM_X + MIM_SIZE + MET3_ENCLOSE_CAPM, 0))
    via_stack(cell, VREF_PAD_X, PAD_Y, "met3", "met4")
    rect(cell, "met4", Box(VREF_PAD_X - SN_PAD / 2, PAD_Y - SN_PAD / 2,
                           VREF_PAD_X + SN_PAD / 2, mim["capm"].y0 + 0.5))

    # d_b leaves on met3, which must clear the MIM like the cell's sn pad
    via_stack(cell, D_B_X, PAD_Y, "met2", "met3")
    rect(cell, "met2", Box(D_B_X - 0.1, PAD_Y, D_B_X + 0.1, d_b_y))

    # rbl runs on to the latch
    rect(cell, "met2", Box(RBL_X - TRACK_WIDTH / 2, -PERIPHERY_HEIGHT,
                           RBL_X + TRACK_WIDTH / 2, 0))
    return cell, {"vref_pad": (VREF_PAD_X, PAD_Y), "d_b_pad": (D_B_X, PAD_Y)}


# -----------------------------------------------------------------------------
# Column
# -----------------------------------------------------------------------------
LATCH_HEIGHT = 30.0                     # slot until the sense latch is drawn


def draw_column(library):
    column = library.new_cell("escram_column")
    base = LATCH_HEIGHT + PERIPHERY_HEIGHT
    pins = {}
    for name, y in draw_array(library, column, base).items():
        pins[name] = ("met1", COLUMN_WIDTH / 2, y)

    periphery, exits = draw_periphery(library)
    column.add(gdstk.Reference(periphery, (0, base)))

    d_b_x, d_b_y = exits["d_b_pad"]
    d_b = rect(column, "met3", Box(d_b_x - 0.15, 0, d_b_x + 0.15, base + d_b_y))
    vref_x, vref_y = exits["vref_pad"]
    pins.update({
        "d_b":   ("met3", d_b.cx, 0.2),
        "pre_b": ("met1", COLUMN_WIDTH / 2, base + PRE_B_Y),
        "vref":  ("met4", vref_x, base + vref_y),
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
