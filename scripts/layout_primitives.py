# =============================================================================
# layout_primitives.py    SKY130 gdstk drawing primitives
# =============================================================================
"""Shapes, contacts, devices, taps, MIM capacitors and labels for SKY130.

Every function draws into a gdstk.Cell in um and returns Box objects for the
shapes that a caller wires to. Rule values come from the kit's Magic tech
file (sky130A.tech, drc style full) and KLayout deck (sky130A_mr.drc); where
the two differ, the larger is taken.
"""

from dataclasses import dataclass

import gdstk

# -----------------------------------------------------------------------------
# GDS layers
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "hvi":   (75, 20),
    "capm":  (89, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}
LABEL_DATATYPE = 5                     # text the kit's Magic reads as a label
PIN_DATATYPE = 16                      # pin shapes, read as the metal itself

METALS = ("li", "met1", "met2", "met3", "met4")
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

GRID = 0.005

# -----------------------------------------------------------------------------
# Rules (um, um2)
# -----------------------------------------------------------------------------
# diffusion and tap
DIFF_WIDTH            = 0.15   # difftap.1
DIFF_SPACE            = 0.27   # difftap.3
MV_DIFF_WIDTH         = 0.29   # difftap.14
MV_DIFF_SPACE         = 0.30   # difftap.15a
LV_MV_DIFF_SPACE      = 0.36   # difftap.22 + difftap.23
FET_WIDTH_MIN         = 0.42   # difftap.2
TAP_AREA_MIN          = 0.0702 # nsd.10b, psd.10b

# poly
POLY_WIDTH            = 0.15   # poly.1a
POLY_SPACE            = 0.21   # poly.2
POLY_DIFF_SPACE       = 0.075  # poly.4
POLY_GATE_EXTENSION   = 0.13   # poly.8
DIFF_GATE_EXTENSION   = 0.25   # poly.7
MV_GATE_LENGTH_MIN    = 0.50   # poly.13

# licon
LICON_SIZE            = 0.17   # licon.1
LICON_SPACE           = 0.17   # licon.2
DIFF_ENCLOSE_LICON    = 0.04   # licon.5a
DIFF_ENCLOSE_LICON_1D = 0.06   # licon.5c, in one direction
TAP_ENCLOSE_LICON_1D  = 0.12   # licon.7, in one direction
LICON_GATE_SPACE      = 0.055  # licon.11
POLY_ENCLOSE_LICON    = 0.05   # licon.8
POLY_ENCLOSE_LICON_1D = 0.08   # licon.8a, in one direction
POLY_LICON_DIFF_SPACE = 0.19   # licon.14
NPC_ENCLOSE_LICON     = 0.10   # licon.15
NPC_WIDTH             = 0.27   # npc.1

# local interconnect
LI_WIDTH              = 0.17   # li.1
LI_SPACE              = 0.17   # li.3
LI_ENCLOSE_LICON_1D   = 0.08   # li.5, in one direction
LI_AREA_MIN           = 0.0561 # li.6

# mcon and met1
MCON_SIZE             = 0.17   # ct.1
MCON_SPACE            = 0.19   # ct.2
MET1_ENCLOSE_MCON     = 0.03   # met1.4
MET1_ENCLOSE_MCON_1D  = 0.06   # met1.5, in one direction
MET1_WIDTH            = 0.14   # met1.1
MET1_SPACE            = 0.14   # met1.2
MET1_WIDE_SPACE       = 0.28   # met1.3b, beside metal over 3 um wide
MET1_AREA_MIN         = 0.083  # met1.6

# via1 and met2
VIA1_SIZE             = 0.15   # via.1a
VIA1_SPACE            = 0.17   # via.2
MET1_ENCLOSE_VIA1     = 0.055  # via.4a
MET1_ENCLOSE_VIA1_2D  = 0.085  # via.5a, on two adjacent sides
MET2_ENCLOSE_VIA1     = 0.055  # met2.4
MET2_ENCLOSE_VIA1_2D  = 0.085  # met2.5, on two adjacent sides
MET2_WIDTH            = 0.14   # met2.1
MET2_SPACE            = 0.14   # met2.2
MET2_AREA_MIN         = 0.0676 # met2.6

# via2 and met3
VIA2_SIZE             = 0.20   # via2.1a
VIA2_SPACE            = 0.20   # via2.2
MET2_ENCLOSE_VIA2     = 0.04   # via2.4
MET2_ENCLOSE_VIA2_2D  = 0.085  # via2.5, on two adjacent sides
MET3_ENCLOSE_VIA2     = 0.065  # met3.4
MET3_WIDTH            = 0.30   # met3.1
MET3_SPACE            = 0.30   # met3.2
MET3_AREA_MIN         = 0.24   # met3.6

# via3 and met4
VIA3_SIZE             = 0.20   # via3.1
VIA3_SPACE            = 0.20   # via3.2
MET3_ENCLOSE_VIA3     = 0.06   # via3.4
MET3_ENCLOSE_VIA3_2D  = 0.09   # via3.5, on two adjacent sides
MET4_ENCLOSE_VIA3     = 0.065  # met4.3
MET4_WIDTH            = 0.30   # met4.1
MET4_SPACE            = 0.30   # met4.2
MET4_AREA_MIN         = 0.24   # met4.4a

# MIM capacitor
CAPM_WIDTH            = 1.00   # capm.1
CAPM_SPACE            = 0.84   # capm.2a
CAPM_PLATE_SPACE      = 1.20   # capm.2b, between bottom plates
MET3_ENCLOSE_CAPM     = 0.14   # capm.3
CAPM_ENCLOSE_VIA3     = 0.14   # capm.4
CAPM_VIA3_SPACE       = 0.14   # capm.5
CAPM_MET3_SPACE       = 1.34   # capm.11 in Magic (0.5 in KLayout): capm to unrelated met3
CAPM_VIA2_SPACE       = 0.14   # capm.8

# wells and implants
NWELL_WIDTH           = 0.84   # nwell.1
NWELL_SPACE           = 1.27   # nwell.2a
NWELL_ENCLOSE_PDIFF   = 0.18   # difftap.8
NWELL_ENCLOSE_NTAP    = 0.18   # difftap.10
NDIFF_NWELL_SPACE     = 0.34   # difftap.9
PTAP_NWELL_SPACE      = 0.13   # difftap.11
IMPLANT_WIDTH         = 0.38   # nsd.1, psd.1
IMPLANT_SPACE         = 0.38   # nsd.2, psd.2
IMPLANT_ENCLOSE_DIFF  = 0.125  # nsd.5a, psd.5a
HVI_WIDTH             = 0.60   # hvi.1
HVI_SPACE             = 0.70   # hvi.2a, also to LV nwell (hvi.5)
HVI_ENCLOSE_MV_DIFF   = 0.185  # Magic grows MV diffusion by this to make HVI
LATCHUP_TAP_REACH     = 15.0   # LU.2, LU.3

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# kind: (diffusion implant, in n-well, thick oxide)
DEVICES = {
    "nfet_01v8":      ("nsdm", False, False),
    "pfet_01v8":      ("psdm", True, False),
    "nfet_g5v0d10v5": ("nsdm", False, True),
}


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


# -----------------------------------------------------------------------------
# Boxes
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        x0, x1 = sorted((snap(self.x0), snap(self.x1)))
        y0, y1 = sorted((snap(self.y0), snap(self.y1)))
        object.__setattr__(self, "x0", x0)
        object.__setattr__(self, "x1", x1)
        object.__setattr__(self, "y0", y0)
        object.__setattr__(self, "y1", y1)

    @classmethod
    def centered(cls, x, y, width, height):
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def mirrored_y(self, axis=0.0):
        return Box(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)


def rect(cell, layer, box):
    """Draw box on a named layer and return it."""
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                             layer=number, datatype=datatype))
    return box


def cut_array(cell, layer, box, size, space):
    """Fill box with the most square cuts that fit, centred; at least one."""
    columns = max(1, int((box.width + space + 1e-9) // (size + space)))
    rows = max(1, int((box.height + space + 1e-9) // (size + space)))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x_start = snap(box.cx - span_x / 2)
    y_start = snap(box.cy - span_y / 2)
    cuts = []
    for column in range(columns):
        for row in range(rows):
            x = x_start + column * (size + space)
            y = y_start + row * (size + space)
            cuts.append(rect(cell, layer, Box(x, y, x + size, y + size)))
    return cuts


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------
# Landing pad (width, height) of each metal around one cut below or above it,
# large enough for the layer's minimum area on its own.
PAD_BELOW = {
    "mcon": ("li", 0.17, 0.34),
    "via1": ("met1", 0.32, 0.32),
    "via2": ("met2", 0.37, 0.37),
    "via3": ("met3", 0.50, 0.50),
}
PAD_ABOVE = {
    "mcon": ("met1", 0.29, 0.29),
    "via1": ("met2", 0.32, 0.32),
    "via2": ("met3", 0.50, 0.50),
    "via3": ("met4", 0.50, 0.50),
}
CUT_SIZE = {"mcon": MCON_SIZE, "via1": VIA1_SIZE, "via2": VIA2_SIZE, "via3": VIA3_SIZE}


def via_stack(cell, x, y, bottom, top, skip=()):
    """One cut at each level from metal bottom up to metal top, centred on
    (x, y), with landing pads on every metal not named in skip. Returns a
    dict of the pads drawn."""
    first, last = METALS.index(bottom), METALS.index(top)
    drawn = {}
    for metal in METALS[first:last]:
        cut = CUT_ABOVE[metal]
        size = CUT_SIZE[cut]
        rect(cell, cut, Box.centered(x, y, size, size))
        for layer, width, height in (PAD_BELOW[cut], PAD_ABOVE[cut]):
            if layer not in skip:
                pad = Box.centered(x, y, width, height)
                if layer in drawn:
                    pad = pad.union(drawn[layer])
                drawn[layer] = rect(cell, layer, pad)
    return drawn


def poly_contact(cell, x, y, horizontal=True):
    """Poly pad with one licon and its li pad, centred on (x, y).

    The 0.08 um enclosures (licon.8a, li.5) lie along the direction given."""
    long_side = LICON_SIZE + 2 * POLY_ENCLOSE_LICON_1D
    short_side = LICON_SIZE + 2 * POLY_ENCLOSE_LICON
    li_long = LICON_SIZE + 2 * LI_ENCLOSE_LICON_1D
    if horizontal:
        poly = Box.centered(x, y, long_side, short_side)
        li = Box.centered(x, y, li_long, LI_WIDTH)
    else:
        poly = Box.centered(x, y, short_side, long_side)
        li = Box.centered(x, y, LI_WIDTH, li_long)
    rect(cell, "poly", poly)
    rect(cell, "licon", Box.centered(x, y, LICON_SIZE, LICON_SIZE))
    rect(cell, "npc", Box.centered(x, y, LICON_SIZE, LICON_SIZE).grow(NPC_ENCLOSE_LICON))
    rect(cell, "li", li)
    return {"poly": poly, "li": li}


# -----------------------------------------------------------------------------
# MOSFET
# -----------------------------------------------------------------------------
def mosfet(cell, kind, w, l, x, y, vertical=False, contacts=None, well=True,
           stack_space=DIFF_GATE_EXTENSION, li_along="width"):
    """Draw a MOSFET with its lower-left diffusion corner at (x, y).

    The gates run across the diffusion; with vertical=False the channel
    current flows along x (gate poly vertical), with vertical=True along y.
    contacts lists, for each source/drain region from the start, whether it
    is contacted; a region without contact is the shared node of a series
    stack, stack_space long. The number of gates is len(contacts) - 1.
    Gates get only their poly.8 extension; the caller adds poly contacts.
    The li over a contact column runs across the channel (li_along
    "width") or, kept inside the diffusion's width, along it ("channel").

    Returns boxes: diff, implant, gates (poly), sd (li over each contacted
    region, None where uncontacted), regions (diffusion of each region).
    """
    implant, in_well, thick = DEVICES[kind]
    contacts = [True, True] if contacts is None else list(contacts)
    contacted = LICON_GATE_SPACE + LICON_SIZE + LICON_GATE_SPACE
    end = LICON_GATE_SPACE + LICON_SIZE + DIFF_ENCLOSE_LICON_1D
    if thick and l < MV_GATE_LENGTH_MIN:
        raise ValueError(f"{kind} needs l >= {MV_GATE_LENGTH_MIN} um")
    if w < FET_WIDTH_MIN:
        raise ValueError(f"w below {FET_WIDTH_MIN} um")

    # local frame: u along the channel, v across it
    def place(u0, v0, u1, v1):
        if vertical:
            return Box(x + v0, y + u0, x + v1, y + u1)
        return Box(x + u0, y + v0, x + u1, y + v1)

    # regions along u
    spans = []
    u = 0.0
    last = len(contacts) - 1
    for index, has_contact in enumerate(contacts):
        if index in (0, last):
            length = max(end, DIFF_GATE_EXTENSION) if has_contact else stack_space
        else:
            length = contacted if has_contact else stack_space
        spans.append((u, u + length))
        u += length
        if index < last:
            u += l
    total = u

    diff = rect(cell, "diff", place(0, 0, total, w))
    rect(cell, implant, diff.grow(IMPLANT_ENCLOSE_DIFF))
    if thick:
        rect(cell, "hvi", diff.grow(HVI_ENCLOSE_MV_DIFF))
    if in_well and well:
        rect(cell, "nwell", diff.grow(NWELL_ENCLOSE_PDIFF))

    gates = []
    for index in range(last):
        u0 = spans[index][1]
        gates.append(rect(cell, "poly", place(u0, -POLY_GATE_EXTENSION,
                                               u0 + l, w + POLY_GATE_EXTENSION)))

    sd, regions = [], []
    for index, (u0, u1) in enumerate(spans):
        regions.append(place(u0, 0, u1, w))
        if not contacts[index]:
            sd.append(None)
            continue
        if index == 0:
            uc = u1 - LICON_GATE_SPACE - LICON_SIZE / 2
        elif index == last:
            uc = u0 + LICON_GATE_SPACE + LICON_SIZE / 2
        else:
            uc = (u0 + u1) / 2
        column = place(uc - LICON_SIZE / 2, DIFF_ENCLOSE_LICON,
                       uc + LICON_SIZE / 2, w - DIFF_ENCLOSE_LICON)
        cuts = cut_array(cell, "licon", column, LICON_SIZE, LICON_SPACE)
        # li reaches 0.08 past the cuts one way (li.5)
        if li_along == "width":
            reach = max(0.0, LI_ENCLOSE_LICON_1D - DIFF_ENCLOSE_LICON)
            li = place(uc - LI_WIDTH / 2, -reach, uc + LI_WIDTH / 2, w + reach)
        else:
            span = cuts[0]
            for cut in cuts[1:]:
                span = span.union(cut)
            if vertical:
                li = span.grow(0, LI_ENCLOSE_LICON_1D)
            else:
                li = span.grow(LI_ENCLOSE_LICON_1D, 0)
        sd.append(rect(cell, "li", li))

    return {"diff": diff, "gates": gates, "sd": sd, "regions": regions,
            "implant": diff.grow(IMPLANT_ENCLOSE_DIFF)}


# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------
def tap(cell, kind, box, implant=True):
    """Substrate (kind "p") or n-well (kind "n") tap filling box with licons.

    The tap must be at least 0.41 um along one side (licon.7). The n-well
    around an n tap is the caller's. Returns the li box over the cuts."""
    rect(cell, "tap", box)
    if implant:
        rect(cell, "psdm" if kind == "p" else "nsdm", box.grow(IMPLANT_ENCLOSE_DIFF))
    along_x = box.width >= box.height
    if along_x:
        inner = box.grow(-TAP_ENCLOSE_LICON_1D, -DIFF_ENCLOSE_LICON)
    else:
        inner = box.grow(-DIFF_ENCLOSE_LICON, -TAP_ENCLOSE_LICON_1D)
    if min(inner.width, inner.height) < LICON_SIZE - 1e-9:
        raise ValueError("tap too small for a contact")
    cuts = cut_array(cell, "licon", inner, LICON_SIZE, LICON_SPACE)
    span = cuts[0]
    for cut in cuts[1:]:
        span = span.union(cut)
    if along_x:
        li = span.grow(LI_ENCLOSE_LICON_1D, 0)
    else:
        li = span.grow(0, LI_ENCLOSE_LICON_1D)
    return rect(cell, "li", li)


# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------
def mim_cap(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l with its capm corner at (x, y).

    The top plate (capm) is contacted by a via3 array to met4 over the
    capm; the bottom plate is the met3 under it. Returns capm, met3 and met4
    boxes. Unrelated met3 must stay CAPM_MET3_SPACE from capm."""
    capm = rect(cell, "capm", Box(x, y, x + w, y + l))
    met3 = rect(cell, "met3", capm.grow(MET3_ENCLOSE_CAPM))
    cut_array(cell, "via3", capm.grow(-CAPM_ENCLOSE_VIA3), VIA3_SIZE, VIA3_SPACE)
    met4 = rect(cell, "met4", capm)
    return {"capm": capm, "met3": met3, "met4": met4}


# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
def label(cell, layer, text, x, y):
    """Text on the label datatype of a metal, at (x, y)."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL_DATATYPE))


def pin(cell, layer, text, box):
    """Pin shape on the pin datatype and its label at the box's centre."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                             layer=number, datatype=PIN_DATATYPE))
    label(cell, layer, text, box.cx, box.cy)
    return box
