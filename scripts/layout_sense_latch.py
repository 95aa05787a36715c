#!/usr/bin/env python3
# =============================================================================
# layout_sense_latch.py    draws the column's StrongARM sense latch block
# =============================================================================
"""Draw col_sense_latch, the sense latch at the foot of escram_column.

    layout_sense_latch.py [--out build/gds/escram_sense_latch.gds]

The script alone writes the block under a top cell named after the
schematic (escram_sense_latch), with its port labels, for sign-off of the
block by itself. draw_column.py imports draw_sense_latch().
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_primitives as primitives  # noqa: E402
from layout_primitives import LAYERS, Box, label, poly_contact, rect, tap, via_stack  # noqa: E402

CELL_NAME = "col_sense_latch"
TOP_NAME = "escram_sense_latch"


def nm(value):
    return int(round(value * 1000))


def um(value):
    return value / 1000


# -----------------------------------------------------------------------------
# Block frame and rules (nm)
# -----------------------------------------------------------------------------
WIDTH = 5600                               # column pitch
CENTRE = WIDTH // 2

LICON = nm(primitives.LICON_SIZE)
CUT_PITCH = LICON + nm(primitives.LICON_SPACE)
GATE_CLEARANCE = nm(primitives.LICON_GATE_SPACE)
DIFF_ENCLOSURE = nm(primitives.DIFF_ENCLOSE_LICON_1D)
LI_OVERHANG = nm(primitives.LI_ENCLOSE_LICON_1D)
ENDCAP = nm(primitives.POLY_GATE_EXTENSION)
END_REGION = DIFF_ENCLOSURE + LICON + GATE_CLEARANCE            # 285

# A region between gates of unequal width steps down. The wide part keeps
# poly.7 (0.25) plus 10 nm beside the wide gate; the rest keeps poly.4 (0.075)
# from the narrow gate's end cap.
STEP_WIDE = nm(primitives.DIFF_GATE_EXTENSION) + 10
STEP_REGION = STEP_WIDE + 80

MCON_PITCH = nm(primitives.MCON_SIZE + primitives.MCON_SPACE)

# -----------------------------------------------------------------------------
# Floorplan, bottom to top (nm)
# -----------------------------------------------------------------------------
BOTTOM_RAIL = (0, 480)                     # vss
BOTTOM_TAP = (125, 375)                    # psdm band 0..510 encloses it by 0.125 (psd.5a)
SR_N_Y = 660                               # inverter and NOR nfets, w 0.5 and 0.75
SR_Q_Y = 1640                              # q and qb drains joined, q out on met2
SR_IN_Y = 2070                             # reset_q and set_q pads
SR_P_Y = 2440                              # inverter and NOR pfets, w 1.5 and 3.0
OUT_PAD_Y = 4300                           # out_rbl and out_ref land here
SR_FB_LOW = 5760                           # q to the qb-side feedback gate
SR_FB_HIGH = 6260                          # qb to the q-side feedback gate
QB_VIA_Y = 5000
VDD_RAIL = (6560, 7040)
NTAP = (6655, 6945)
NTAP_X = (180, WIDTH - 180)                # well encloses it by 0.18 at the block edges
# The substrate tap strips end half of difftap.3 (0.27) in from the block's
# edges: psdm then encloses them by 0.125 (psd.5a) inside the block, and the
# strips of abutting blocks stay 0.27 apart.
PTAP_X = (135, WIDTH - 135)
SAE_BUS = (7180, 7470)
SAE_Y = 7325
P_Y = 7645                                 # cross-coupled and reset pfets
CROSS_LOW = 8965                           # out_ref to the rbl-side gates
CROSS_HIGH = 9415                          # out_rbl to the ref-side gates
CROSS_N_Y = 9940                           # cross-coupled nfets, w 2.0
INPUT_Y = 12490                            # input pair, w 3.0
INPUT_PAD = 15765
TAIL_Y = 16270                             # tail, w 2 x 1.0
TAIL_PAD = 17545
VREF_BUS = (17845, 18135)
VREF_Y = 17990
TOP_RAIL = (18275, 18755)                  # vss
TOP_TAP = (18380, 18630)                   # psdm band 18245..HEIGHT encloses it by 0.125
HEIGHT = TOP_RAIL[1]

NWELL = (SR_P_Y - 405, 9215)

# Implant bands across the full width, so abutting columns merge them
IMPLANT_BANDS = (
    ("psdm", 0, 510),
    ("nsdm", 510, 1925),
    ("psdm", 1925, 6295),
    ("nsdm", 6295, 7295),
    ("psdm", 7295, 9215),
    ("nsdm", 9215, 18245),
    ("psdm", 18245, HEIGHT),
)

# Vertical met2 tracks
RBL_X = 2295                               # input pad of xin_rbl; vref mirrors it
OUT_RBL_X = 1475                           # out_rbl down to its inverter
OUT_REF_X = WIDTH - OUT_RBL_X
Q_X = 3835
VSS_STRAP = (130, 390)                     # joins the two vss rails, mirrored at the right edge
TRACK = 200


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    return rect(cell, layer, Box(um(x0), um(y0), um(x1), um(y1)))


def stack(cell, x, y, bottom, top, skip=()):
    return via_stack(cell, um(x), um(y), bottom, top, skip)


def poly_pad(cell, x, y, horizontal=False):
    return poly_contact(cell, um(x), um(y), horizontal)


@dataclass
class Gate:
    name: str
    length: int
    width: int
    below: int = ENDCAP
    above: int = ENDCAP


@dataclass
class Region:
    name: str
    length: int
    contact: bool = True
    licon: int = None                      # licon offset from the region's left edge


@dataclass
class Place:
    x0: int
    x1: int
    y0: int
    y1: int
    licon: tuple = None                    # (x0, x1) of the contact column
    li: tuple = None                       # (y0, y1) of the li over it


def device_row(cell, x, y, items):
    """Gates and source/drain regions left to right from (x, y), bottom
    aligned. A region takes the height of its narrower neighbour and steps up
    beside a wider one. Returns a Place for every item by name."""
    spans, cursor = [], x
    for item in items:
        spans.append((cursor, cursor + item.length))
        cursor += item.length

    places = {}
    for index, (item, (x0, x1)) in enumerate(zip(items, spans)):
        if isinstance(item, Gate):
            box(cell, "diff", x0, y, x1, y + item.width)
            box(cell, "poly", x0, y - item.below, x1, y + item.width + item.above)
            places[item.name] = Place(x0, x1, y, y + item.width)
            continue

        left = items[index - 1].width if index > 0 else None
        right = items[index + 1].width if index + 1 < len(items) else None
        heights = [height for height in (left, right) if height is not None]
        low, high = min(heights), max(heights)
        box(cell, "diff", x0, y, x1, y + low)
        if high > low:
            assert item.length >= STEP_REGION, item.name
            if left == high:
                box(cell, "diff", x0, y, x0 + STEP_WIDE, y + high)
            else:
                box(cell, "diff", x1 - STEP_WIDE, y, x1, y + high)
        place = Place(x0, x1, y, y + high)
        places[item.name] = place
        if not item.contact:
            continue

        if item.licon is not None:
            cut_x = x0 + item.licon
        elif left is None:
            cut_x = x0 + DIFF_ENCLOSURE
        elif right is None:
            cut_x = x1 - DIFF_ENCLOSURE - LICON
        else:
            cut_x = x0 + (item.length - LICON) // 10 * 5
        count = (low - 2 * DIFF_ENCLOSURE - LICON) // CUT_PITCH + 1
        span = LICON + (count - 1) * CUT_PITCH
        cut_y = y + (low - span) // 10 * 5
        for row in range(count):
            bottom = cut_y + row * CUT_PITCH
            box(cell, "licon", cut_x, bottom, cut_x + LICON, bottom + LICON)
        place.licon = (cut_x, cut_x + LICON)
        place.li = (cut_y - LI_OVERHANG, cut_y + span + LI_OVERHANG)
        box(cell, "li", cut_x, place.li[0], cut_x + LICON, place.li[1])
    return places


def li_column(cell, place, y0, y1):
    """Stretch a region's li column to span y0..y1 as well."""
    x0, x1 = place.licon
    box(cell, "li", x0, min(y0, place.li[0]), x1, max(y1, place.li[1]))


def tap_li(strip):
    """y span of the li over a tap strip's one row of licons."""
    margin = (strip[1] - strip[0] - LICON) // 2
    return strip[0] + margin, strip[1] - margin


def full_width(cell, layer, y0, y1):
    return box(cell, layer, 0, y0, WIDTH, y1)


def rail_contacts(cell, y, count):
    """mcons centred on the block, one pitch apart, between a tap's li and
    the rail above it."""
    for step in range(-(count // 2), count // 2 + 1):
        stack(cell, CENTRE + step * MCON_PITCH, y, "li", "met1", skip=("li", "met1"))


def tidy(cell):
    """Merge each layer's shapes on the 1 nm grid and close npc gaps under
    npc.2, so that the written cell holds one clean polygon set a layer."""
    groups = defaultdict(list)
    for polygon in cell.polygons:
        groups[(polygon.layer, polygon.datatype)].append(polygon)
    cell.remove(*cell.polygons)
    npc = LAYERS["npc"]
    gap = primitives.NPC_WIDTH / 2
    for (layer, datatype), polygons in sorted(groups.items()):
        if (layer, datatype) == npc:
            polygons = gdstk.offset(polygons, gap, join="miter", precision=1e-3)
            polygons = gdstk.offset(polygons, -gap, join="miter", precision=1e-3)
        merged = gdstk.boolean(polygons, [], "or", precision=1e-3,
                               layer=layer, datatype=datatype)
        for polygon in merged:
            points = [(round(x, 3), round(y, 3)) for x, y in polygon.points]
            cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))


# -----------------------------------------------------------------------------
# Left half of the StrongARM stage
# -----------------------------------------------------------------------------
# Drawn once and mirrored about the centre line, so that the input pair, the
# cross-coupled pairs, their dummies and the di/out wiring match exactly.
# Items that meet at the centre line draw their own half.
def draw_half(cell):
    # tail, 2 x 1.0/0.15: the 2/0.15 tail split so that its drain (tail)
    # sits on the centre line under the input pair's shared source
    tail = device_row(cell, 2225, TAIL_Y, [
        Region("vss", END_REGION),
        Gate("tail", 150, 1000, above=TAIL_PAD + 135 - TAIL_Y - 1000),
        Region("tail_node", 140, licon=GATE_CLEARANCE),
    ])
    box(cell, "poly", tail["tail"].x0, TAIL_PAD - 135, CENTRE, TAIL_PAD + 135)
    li_column(cell, tail["vss"], tail["vss"].li[0], tap_li(TOP_TAP)[1])

    # input pair, 3.0/0.5 each, one finger each side of the shared tail
    # node: L = 0.5 for the 8 mV offset sigma (Pelgrom, offset bench); one
    # 3.0 finger keeps the pair's centroids 0.78 um apart, and the dummies
    # are islands of their own because the pair's outer regions are drains
    pad_top = INPUT_PAD + 165
    dummy = device_row(cell, 535, INPUT_Y, [
        Region("vss_outer", END_REGION),
        Gate("dummy", 500, 3000, above=pad_top - INPUT_Y - 3000),
        Region("vss_inner", END_REGION),
    ])
    pair = device_row(cell, 1875, INPUT_Y, [
        Region("di", END_REGION),
        Gate("input", 500, 3000, above=pad_top - INPUT_Y - 3000),
        Region("tail_node", 140, licon=GATE_CLEARANCE),
    ])
    poly_pad(cell, RBL_X, INPUT_PAD)
    stack(cell, RBL_X, INPUT_PAD, "li", "met2", skip=("li",))
    # The wire ends in a via pad over the vref bus. Only vref's mirrored copy
    # gets the via, in draw_sense_latch(); rbl runs on over it.
    box(cell, "met2", RBL_X - TRACK // 2, INPUT_PAD, RBL_X + TRACK // 2, VREF_Y)
    box(cell, "met2", RBL_X - 160, VREF_Y - 160, RBL_X + 160, VREF_Y + 160)
    poly_pad(cell, 1070, INPUT_PAD)
    box(cell, "li", dummy["vss_outer"].licon[0], INPUT_PAD - 85, dummy["vss_inner"].licon[1],
        INPUT_PAD + 85)
    li_column(cell, pair["tail_node"], pair["tail_node"].li[1], tail["tail_node"].li[0])

    # cross-coupled nfets, 2.0/0.3, with a dummy island outside
    channel_b = (CROSS_N_Y + 2000 + INPUT_Y) // 2
    cross_dummy = device_row(cell, 240, CROSS_N_Y, [
        Region("vss_outer", END_REGION),
        Gate("dummy", 300, 2000, below=440),
        Region("vss_inner", END_REGION),
    ])
    cross_n = device_row(cell, 1380, CROSS_N_Y, [
        Region("out", END_REGION),
        Gate("cross", 300, 2000, below=CROSS_N_Y - (P_Y + 1000 + ENDCAP)),
        Region("di", END_REGION),
    ])
    poly_pad(cell, 675, CROSS_N_Y - 275)
    box(cell, "li", cross_dummy["vss_outer"].licon[0], CROSS_N_Y - 440,
        cross_dummy["vss_inner"].licon[1], CROSS_N_Y - 110)

    # dummies' vss, up to the top tap through channel B
    box(cell, "li", cross_dummy["vss_outer"].licon[0], channel_b - 85,
        dummy["vss_inner"].licon[1], channel_b + 85)
    for region in ("vss_outer", "vss_inner"):
        li_column(cell, cross_dummy[region], CROSS_N_Y - 440, channel_b + 85)
    li_column(cell, dummy["vss_outer"], channel_b - 85, tap_li(TOP_TAP)[1])
    li_column(cell, dummy["vss_inner"], channel_b - 85, INPUT_PAD + 85)

    # di from the input pair down to the cross-coupled nfet
    box(cell, "li", pair["di"].licon[0], cross_n["di"].li[1] - 40, cross_n["di"].licon[1],
        pair["di"].li[0] + 40)

    # cross-coupled and reset pfets: one island, bottom aligned, with the
    # dummy at its outer end. Cross pfet 1.0/0.15 for regeneration speed,
    # resets 0.5/0.15 (charge 10 fF in about 0.25 ns); the dummy matches the
    # cross pfet.
    p_row = device_row(cell, 475, P_Y, [
        Region("vdd_outer", END_REGION),
        Gate("dummy", 150, 1000, below=P_Y - SAE_Y + 165),
        Region("vdd_dummy", STEP_REGION),
        Gate("reset_out", 150, 500, below=P_Y - SAE_Y + 165),
        Region("out", STEP_REGION),
        Gate("cross", 150, 1000, above=ENDCAP + 60),
        Region("vdd_inner", STEP_REGION),
        Gate("reset_di", 150, 500, below=P_Y - SAE_Y + 165),
        Region("di", END_REGION),
    ])
    column = p_row["cross"]
    assert (column.x0 + column.x1) == (cross_n["cross"].x0 + cross_n["cross"].x1)
    box(cell, "poly", cross_n["cross"].x0, P_Y + 1000 + ENDCAP, cross_n["cross"].x1, CROSS_N_Y)

    # reset gates to the sae bus; the dummy's gate to vdd
    for name in ("reset_out", "reset_di"):
        gate = p_row[name]
        x = (gate.x0 + gate.x1) // 2
        poly_pad(cell, x, SAE_Y)
        stack(cell, x, SAE_Y, "li", "met1", skip=("li", "met1"))
    dummy_x = (p_row["dummy"].x0 + p_row["dummy"].x1) // 2
    poly_pad(cell, dummy_x, SAE_Y)
    box(cell, "li", p_row["vdd_outer"].licon[0], SAE_Y - 165, dummy_x + 85, SAE_Y + 165)
    li_column(cell, p_row["vdd_outer"], tap_li(NTAP)[0], p_row["vdd_outer"].li[1])

    # vdd strap over the pfet row, joining the inner vdd regions to the outer one
    strap_y = P_Y + 250
    box(cell, "met1", p_row["vdd_outer"].licon[0] - 60, strap_y - 115, CENTRE, strap_y + 115)
    for name in ("vdd_outer", "vdd_dummy", "vdd_inner"):
        x0, _ = p_row[name].licon
        stack(cell, x0 + LICON // 2, strap_y, "li", "met1", skip=("li", "met1"))

    # out: nfet drain to pfet drain, jogged left clear of the gate pad
    out_n, out_p = cross_n["out"], p_row["out"]
    li_column(cell, out_p, out_p.li[0], P_Y + 1000)
    box(cell, "li", OUT_RBL_X - 85, P_Y + 1000 - LICON, OUT_RBL_X + 85, out_n.li[0] + 200)

    # di: nfet source to the reset pfet, over the top of channel C
    di_p = p_row["di"]
    li_column(cell, di_p, di_p.li[0], CROSS_N_Y)
    box(cell, "li", cross_n["di"].licon[0], CROSS_N_Y - 190, di_p.licon[1], CROSS_N_Y)

    # vss strap at the block edge, joining the two vss rails
    strap = box(cell, "met2", VSS_STRAP[0], 80, VSS_STRAP[1], HEIGHT - 80)
    for y in ((BOTTOM_RAIL[0] + BOTTOM_RAIL[1]) // 2, (TOP_RAIL[0] + TOP_RAIL[1]) // 2):
        stack(cell, nm(strap.cx), y, "met1", "met2", skip=("met1", "met2"))

    return {"tail": tail, "pair": pair, "cross_n": cross_n, "p_row": p_row}


# -----------------------------------------------------------------------------
# Out inverters and NOR set-reset latch
# -----------------------------------------------------------------------------
# Left half, mirrored like the StrongARM stage: the out_rbl inverter and the
# q-side NOR, whose pfets sit in series (input at vdd, feedback at q). Each
# input's nfet and pfet share one poly column. The right half holds the
# out_ref inverter and the qb-side NOR.
INV_X = 1085
IN_X = 1600
FB_X = 2035
OUT_PAD_X = 800


def draw_set_reset_half(cell):
    p_row = device_row(cell, INV_X - 100 - END_REGION, SR_P_Y, [
        Region("reset_q", END_REGION),
        Gate("inv", 200, 1500),
        Region("vdd", STEP_REGION),
        Gate("in", 150, 3000),
        Region("q_mid", 260, contact=False),
        Gate("fb", 200, 3000),
        Region("q", END_REGION),
    ])
    n_row = device_row(cell, INV_X - 75 - END_REGION, SR_N_Y, [
        Region("reset_q", END_REGION),
        Gate("inv", 150, 500),
        Region("vss", 365),
        Gate("in", 150, 750),
        Region("q", 285),
        Gate("fb", 150, 750),
        Region("vss_inner", END_REGION),
    ])
    for name, x in (("inv", INV_X), ("in", IN_X), ("fb", FB_X)):
        assert p_row[name].x0 + p_row[name].x1 == n_row[name].x0 + n_row[name].x1 == 2 * x
        box(cell, "poly", x - 75, n_row[name].y1, x + 75, SR_P_Y - ENDCAP)

    # supplies
    li_column(cell, p_row["vdd"], p_row["vdd"].li[0], tap_li(NTAP)[1])
    for name in ("vss", "vss_inner"):
        li_column(cell, n_row[name], tap_li(BOTTOM_TAP)[0], n_row[name].li[1])

    # out_rbl: met2 jog to a pad left of the inverter, clear of the vdd column
    # One poly block from the gate's end cap over to the pad, so that no
    # notch under poly.2 is left between the two.
    gate = p_row["inv"]
    box(cell, "poly", OUT_PAD_X - 135, gate.y1 + ENDCAP, gate.x1, OUT_PAD_Y + 165)
    poly_pad(cell, OUT_PAD_X, OUT_PAD_Y)
    stack(cell, OUT_PAD_X, OUT_PAD_Y, "li", "met2", skip=("li",))
    box(cell, "met2", OUT_PAD_X, OUT_PAD_Y - TRACK // 2, OUT_RBL_X + TRACK // 2, OUT_PAD_Y + TRACK // 2)

    # reset_q: inverter drains to the NOR input column
    li_column(cell, n_row["reset_q"], n_row["reset_q"].li[0], SR_IN_Y + 85)
    li_column(cell, p_row["reset_q"], SR_IN_Y - 85, p_row["reset_q"].li[1])
    box(cell, "li", p_row["reset_q"].licon[0], SR_IN_Y - 85, IN_X, SR_IN_Y + 85)
    poly_pad(cell, IN_X, SR_IN_Y)

    # q: nfet drains to the pfet drain, under the feedback column
    li_column(cell, n_row["q"], n_row["q"].li[0], SR_Q_Y + 85)
    li_column(cell, p_row["q"], SR_Q_Y - 85, p_row["q"].li[1])
    box(cell, "li", n_row["q"].licon[0], SR_Q_Y - 85, p_row["q"].licon[1], SR_Q_Y + 85)
    return p_row, n_row


def draw_set_reset(cell):
    half = gdstk.Cell("set_reset_half")
    p_row, _ = draw_set_reset_half(half)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((um(CENTRE), 0), (um(CENTRE), 1)))

    q_x = (p_row["q"].licon[0] + p_row["q"].licon[1]) // 2
    qb_x = WIDTH - q_x
    q_fb_x = WIDTH - FB_X

    # q on met1 to the qb-side feedback gate
    box(cell, "li", p_row["q"].licon[0], p_row["q"].li[1], p_row["q"].licon[1], SR_FB_LOW + 85)
    box(cell, "poly", q_fb_x - 100, SR_P_Y + 3000, q_fb_x + 100, SR_FB_LOW)
    poly_pad(cell, q_fb_x, SR_FB_LOW)
    for x in (q_x, q_fb_x):
        stack(cell, x, SR_FB_LOW, "li", "met1", skip=("li", "met1"))
    box(cell, "met1", q_x - 145, SR_FB_LOW - 115, q_fb_x + 145, SR_FB_LOW + 115)

    # qb on met2 to the q-side feedback gate
    box(cell, "poly", FB_X - 100, SR_P_Y + 3000, FB_X + 100, SR_FB_HIGH)
    poly_pad(cell, FB_X, SR_FB_HIGH)
    stack(cell, qb_x, QB_VIA_Y, "li", "met2", skip=("li",))
    stack(cell, FB_X, SR_FB_HIGH, "li", "met2", skip=("li",))
    box(cell, "met2", qb_x - TRACK // 2, QB_VIA_Y, qb_x + TRACK // 2, SR_FB_HIGH + TRACK // 2)
    box(cell, "met2", FB_X, SR_FB_HIGH - TRACK // 2, qb_x + TRACK // 2, SR_FB_HIGH + TRACK // 2)

    # q out on met2 to the bottom edge
    stack(cell, q_x, SR_Q_Y, "li", "met2", skip=("li",))
    box(cell, "met2", q_x, SR_Q_Y - TRACK // 2, Q_X, SR_Q_Y + TRACK // 2)
    return box(cell, "met2", Q_X - TRACK // 2, 0, Q_X + TRACK // 2, SR_Q_Y + TRACK // 2)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
def draw_sense_latch(library):
    """Add col_sense_latch to library. Returns the cell and its pins, each
    port mapped to (layer, (x0, y0, x1, y1)) in um in the block's frame."""
    cell = library.new_cell(CELL_NAME)

    # matched half, mirrored
    half = gdstk.Cell("half")
    places = draw_half(half)
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((um(CENTRE), 0), (um(CENTRE), 1)))

    # wells and implants
    full_width(cell, "nwell", *NWELL)
    for layer, y0, y1 in IMPLANT_BANDS:
        full_width(cell, layer, y0, y1)

    # rails, taps and buses
    vss = full_width(cell, "met1", *BOTTOM_RAIL)
    full_width(cell, "met1", *TOP_RAIL)
    vdd = full_width(cell, "met1", *VDD_RAIL)
    sae = full_width(cell, "met1", *SAE_BUS)
    vref = full_width(cell, "met1", *VREF_BUS)
    # 13 mcons a strip: the most, centred one pitch apart, on the strip's li
    for y0, y1, count in ((*BOTTOM_TAP, 13), (*TOP_TAP, 13)):
        tap(cell, "p", Box(um(PTAP_X[0]), um(y0), um(PTAP_X[1]), um(y1)), implant=False)
        rail_contacts(cell, (y0 + y1) // 2, count)
    tap(cell, "n", Box(um(NTAP_X[0]), um(NTAP[0]), um(NTAP_X[1]), um(NTAP[1])), implant=False)
    rail_contacts(cell, (NTAP[0] + NTAP[1]) // 2, 13)

    # tail gate to sae: the bridge's contact on the centre line, then met2
    # down to the sae bus
    poly_pad(cell, CENTRE, TAIL_PAD, horizontal=True)
    stack(cell, CENTRE, TAIL_PAD, "li", "met2", skip=("li",))
    stack(cell, CENTRE, SAE_Y, "met1", "met2", skip=("met1",))
    box(cell, "met2", CENTRE - TRACK // 2, SAE_Y, CENTRE + TRACK // 2, TAIL_PAD)

    # rbl on to the top edge; vref from its bus
    rbl = box(cell, "met2", RBL_X - TRACK // 2, VREF_Y, RBL_X + TRACK // 2, HEIGHT)
    stack(cell, WIDTH - RBL_X, VREF_Y, "met1", "met2", skip=("met1", "met2"))

    # Cross-coupling: the one place where the halves differ. out_rbl reaches
    # the ref-side gates on the upper track, out_ref the rbl-side gates on
    # the lower one.
    column = places["cross_n"]["cross"]
    rbl_gates = (column.x0 + column.x1) // 2
    ref_gates = WIDTH - rbl_gates
    poly_pad(cell, rbl_gates, CROSS_LOW)
    poly_pad(cell, ref_gates, CROSS_HIGH)
    stack(cell, rbl_gates, CROSS_LOW, "li", "met1", skip=("li", "met1"))
    stack(cell, ref_gates, CROSS_HIGH, "li", "met1", skip=("li", "met1"))
    stack(cell, OUT_RBL_X, CROSS_HIGH, "li", "met2", skip=("li",))
    stack(cell, OUT_REF_X, CROSS_LOW, "li", "met2", skip=("li",))
    box(cell, "met1", OUT_RBL_X, CROSS_HIGH - 115, ref_gates + 145, CROSS_HIGH + 115)
    box(cell, "met1", rbl_gates - 145, CROSS_LOW - 115, OUT_REF_X, CROSS_LOW + 115)
    box(cell, "met2", OUT_RBL_X - TRACK // 2, OUT_PAD_Y, OUT_RBL_X + TRACK // 2, CROSS_HIGH)
    box(cell, "met2", OUT_REF_X - TRACK // 2, OUT_PAD_Y, OUT_REF_X + TRACK // 2, CROSS_LOW)

    q = draw_set_reset(cell)
    tidy(cell)

    def pin(layer, shape):
        return layer, (shape.x0, shape.y0, shape.x1, shape.y1)

    pins = {
        "rbl": pin("met2", rbl),
        "vref": pin("met1", vref),
        "sae": pin("met1", sae),
        "q": pin("met2", q),
        "vdd": pin("met1", vdd),
        "vss": pin("met1", vss),
    }
    return cell, pins


def write_block(path):
    """Write the block alone under a top cell with its port labels."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    block, pins = draw_sense_latch(library)
    top = library.new_cell(TOP_NAME)
    top.add(gdstk.Reference(block))
    for name, (layer, (x0, y0, x1, y1)) in pins.items():
        label(top, layer, name, (x0 + x1) / 2, (y0 + y1) / 2)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return pins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=f"build/gds/{TOP_NAME}.gds")
    args = parser.parse_args(argv)
    write_block(Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
