"""SKY130 device bodies, taps, wells and wiring pieces, drawn with gdstk in um."""

import math
from dataclasses import dataclass, field

import gdstk

# Layers
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
PIN_LAYERS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Rules, um
GRID = 0.005

LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA2 = 0.20
VIA2_SPACE = 0.20
VIA3 = 0.20
VIA3_SPACE = 0.20

LI_LICON_END = 0.08             # li1 past a licon, on two opposite sides
MET1_MCON_END = 0.06            # met1 past an mcon, on two opposite sides
MET_VIA1_END = 0.085            # met1 and met2 past a via1, on two opposite sides
MET_VIA1_SIDE = 0.055
MET2_VIA2_END = 0.09            # a 0.38 um pad; KLayout reports a short one as via2.5
MET3_VIA2_END = 0.085
MET3_VIA3_END = 0.09
MET4_VIA3_END = 0.065
POLY_LICON_END = 0.08           # poly past a poly licon, on two opposite sides
POLY_LICON_SIDE = 0.05
NPC_LICON = 0.10                # npc around a poly licon

PAD = {"poly": 0.33, "li1": 0.33, "met1": 0.32, "met2": 0.38, "met3": 0.50, "met4": 0.50}
METAL_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
METAL_SPACE = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

DIFF_SPACE = 0.27               # diffusion or tap to diffusion or tap
DIFF_LICON_END = 0.06           # diffusion past a licon along the finger
DIFF_STRIP = 0.29               # licon with 0.06 um to the gate on both sides
GATE_END = 0.13                 # poly past the diffusion
GATE_BAR_SPACE = 0.25           # poly bar to the diffusion
GATE_BAR = 0.33                 # licon with POLY_LICON_END on both sides
IMPLANT_ENCLOSURE = 0.125       # nsdm and psdm around diffusion and taps
LVTN_ENCLOSURE = 0.18
NWELL_ENCLOSURE = 0.18          # n-well around p-diffusion and n-taps
STRAP_SPACE = 0.14              # between the source and drain straps on met2

TAP_WIDTH = 0.41
TAP_LICON_SIDE = 0.12           # tap past a licon, across the strip
TAP_MET1 = 0.29                 # met1 across a tap strip

NWELL_STRIP = 0.84              # n-well between two p-well islands
DNWELL_HOLE_ENCLOSURE = 1.03    # deep n-well past the edge of a p-well hole
NWELL_DNWELL_OVERLAP = 0.40     # n-well ring past the deep n-well
NDIFF_NWELL_SPACE = 0.34
PTAP_NWELL_SPACE = 0.13
POLY_LICON_PTAP_SPACE = 0.235   # a gate contact to a p-tap, Magic's licon.9 + psdm.5a
NWELL_DNWELL_SPACE = 4.5        # any other n-well to the deep n-well
TAP_RING_INSET = 0.31           # n-tap ring from the edge of the holes

RES_HEAD = 2.08                 # poly past the resistor body at each end
RES_LICON_LENGTH = 2.0
RES_LICON_WIDTH = 0.19
RES_LICON_PITCH = 0.71
RES_LICON_END = 0.08            # licon to the poly end
RES_SPACE = 0.48                # between the poly of two segments
RES_MARKER_ENCLOSURE = 0.20     # rpm and psdm around the poly
RPM_WIDTH = 1.27
RES_NPC_ENCLOSURE = 0.095

CAPM_MET3_ENCLOSURE = 0.20      # bottom plate around capm
CAPM_MET4_INSET = 0.20          # top plate inside capm
CAPM_VIA3_INSET = 0.40
CAPM_VIA2_SPACE = 0.30          # bottom-plate via2 to capm
CAPM_MET3_SPACE = 1.34          # other met3 to the bottom plate
CAP_TAB = 0.80                  # width of the via columns beside the plates


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def snap_up(value, step=GRID):
    return round(math.ceil(value / step - 1e-6) * step, 4)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    @property
    def center(self):
        return snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2)

    @property
    def edges(self):
        return self.x0, self.y0, self.x1, self.y1

    def grown(self, margin, layer=None):
        return Rect(layer or self.layer, snap(self.x0 - margin), snap(self.y0 - margin),
                    snap(self.x1 + margin), snap(self.y1 + margin))


def bounding(rects, layer="bounds"):
    rects = list(rects)
    return Rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


# Shapes

def box(cell, layer, x0, y0, x1, y1):
    """A rectangle with every edge on the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return Rect(layer, x0, y0, x1, y1)


def cut(cell, layer, x, y, width, height=None):
    """A contact cut of exact size, its lower-left corner on the grid."""
    height = width if height is None else height
    x0, y0 = snap(x), snap(y)
    return box(cell, layer, x0, y0, x0 + width, y0 + height)


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred there."""
    count = math.floor((stop - start + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    first = snap_down((start + stop - count * size - (count - 1) * space) / 2)
    return [round(first + i * (size + space), 4) for i in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Square cuts filling a rectangle."""
    return [cut(cell, layer, x, y, size)
            for x in cut_positions(x0, x1, size, space)
            for y in cut_positions(y0, y1, size, space)]


def wire(cell, layer, points, width):
    """A Manhattan path of rectangles with square ends, width a multiple of 0.01 um."""
    half = width / 2
    pieces = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire on {layer} from {(xa, ya)} to {(xb, yb)} is not Manhattan")
        pieces.append(box(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                          max(xa, xb) + half, max(ya, yb) + half))
    return pieces


def port(cell, rect, name):
    """A pin rectangle over a metal shape, with its text on the pin and label layers."""
    number, datatype = PIN_LAYERS[rect.layer]
    cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=number, datatype=datatype))
    x, y = rect.center
    for number, texttype in (PIN_LAYERS[rect.layer], LABEL_LAYERS[rect.layer]):
        cell.add(gdstk.Label(name, (x, y), layer=number, texttype=texttype))


# Via stacks

STACK = ["poly", "li1", "met1", "met2", "met3", "met4"]

# cut between a layer and the next one up: layer, size, spacing, enclosure below, enclosure above
CUTS = {
    "poly": ("licon", LICON, LICON_SPACE, POLY_LICON_END, LI_LICON_END),
    "li1": ("mcon", MCON, MCON_SPACE, 0.0, MET1_MCON_END),
    "met1": ("via1", VIA1, VIA1_SPACE, MET_VIA1_END, MET_VIA1_END),
    "met2": ("via2", VIA2, VIA2_SPACE, MET2_VIA2_END, MET3_VIA2_END),
    "met3": ("via3", VIA3, VIA3_SPACE, MET3_VIA3_END, MET4_VIA3_END),
}


def via_stack(cell, bottom, top, x, y, width=0.0, height=0.0):
    """Cuts and pads from bottom up to top, centred at (x, y).

    Each level fills width x height with cuts, at least one; pads grow to the
    cuts' enclosure and to the smallest pad of their layer. A stack from poly
    gets its npc. Returns the pads by layer.
    """
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    x, y = snap(x), snap(y)
    extents = (snap_up(width, 2 * GRID), snap_up(height, 2 * GRID))
    pads = {level: [max(extent, PAD[level]) for extent in extents] for level in levels}
    arrays = []
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, below, above = CUTS[lower]
        spans = []
        for extent in extents:
            count = max(1, math.floor((extent - 2 * max(below, above) + space) / (size + space) + 1e-6))
            spans.append(round(count * size + (count - 1) * space, 4))
        for i in (0, 1):
            pads[lower][i] = max(pads[lower][i], spans[i] + 2 * below)
            pads[upper][i] = max(pads[upper][i], spans[i] + 2 * above)
        arrays.append((lower, layer, size, space, spans))

    drawn = {}
    for level, (pad_width, pad_height) in pads.items():
        x0, y0 = snap_down(x - pad_width / 2), snap_down(y - pad_height / 2)
        drawn[level] = box(cell, level, x0, y0, x0 + pad_width, y0 + pad_height)
    for lower, layer, size, space, (span_x, span_y) in arrays:
        x0, y0 = snap_down(x - span_x / 2), snap_down(y - span_y / 2)
        cut_array(cell, layer, x0, y0, x0 + span_x, y0 + span_y, size, space)
        if lower == "poly":
            box(cell, "npc", x0 - NPC_LICON, y0 - NPC_LICON, x0 + span_x + NPC_LICON, y0 + span_y + NPC_LICON)
    return drawn


# MOSFET rows

MOS_DEVICES = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}
SMALLEST_STRAPPED_FINGER = 0.8


@dataclass
class Mos:
    device: str
    drain: Rect                 # met2 strap
    source: Rect                # met2 strap
    gate: Rect                  # met1 bar over the poly bar
    gate_bar: Rect              # the poly bar
    body: list = field(default_factory=list)      # met1 pads of the dummies
    columns: list = field(default_factory=list)   # met1 columns, left to right, source first
    diffusion: Rect = None      # all diffusion, dummies too
    well: Rect = None           # the row's own n-well, for a pfet
    bounds: Rect = None         # every shape of the row


def row_width(length, fingers, dummies=False):
    """Width of a row's diffusion, dummies included."""
    width = fingers * (length + DIFF_STRIP) + DIFF_STRIP
    if dummies:
        width += 2 * (2 * DIFF_STRIP + length + DIFF_SPACE)
    return snap(width)


def row_reach(dummies=False):
    """How far a row's shapes reach past its diffusion on the gate side and on the far side."""
    gate_side = GATE_BAR_SPACE + GATE_BAR - POLY_LICON_END + NPC_LICON
    return snap(gate_side), snap(gate_side if dummies else GATE_END)


class _Fingers:
    """Shapes of one row of fingers.

    A row is built with the gate bar on top, y from the diffusion's lower edge,
    and mirrored about the diffusion's centre for a bar at the bottom.
    """

    def __init__(self, cell, y, finger_width, length, gate_side):
        self.cell, self.y, self.finger_width, self.length = cell, y, finger_width, length
        self.gate_side = gate_side
        self.drawn = []

        # columns: licon, li1, mcon and, on real fingers, met1
        self.licons = cut_positions(DIFF_LICON_END, finger_width - DIFF_LICON_END, LICON, LICON_SPACE)
        self.li_low = self.licons[0] - LI_LICON_END
        self.li_high = self.licons[-1] + LICON + LI_LICON_END
        # The met1 stays within the diffusion, because a strap that overshot it would come
        # closer than the wide-metal spacing to a gate contact bar.
        self.mcons = cut_positions(max(self.li_low, MET1_MCON_END),
                                   min(self.li_high, finger_width - MET1_MCON_END), MCON, MCON_SPACE)
        self.met1_low = min(self.mcons[0] - MET1_MCON_END, 0.0)
        self.met1_high = max(self.mcons[-1] + MCON + MET1_MCON_END, finger_width)

    def shape(self, layer, x0, ya, x1, yb, size=None):
        if size is not None:
            x1, yb = x0 + size, ya + size
        if self.gate_side == "top":
            ya, yb = self.y + ya, self.y + yb
        else:
            ya, yb = self.y + self.finger_width - yb, self.y + self.finger_width - ya
        if size is None:
            rect = box(self.cell, layer, x0, ya, x1, yb)
        else:
            rect = cut(self.cell, layer, x0, ya, size)
        self.drawn.append(rect)
        return rect

    def column(self, center, far_end=None, met1=True, span=None):
        """Contacts along the finger in li1; met1 over all of it, or over span (low, high) only."""
        for licon_y in self.licons:
            self.shape("licon", center - LICON / 2, licon_y, None, None, LICON)
        self.shape("li1", center - LICON / 2, self.li_low if far_end is None else far_end,
                   center + LICON / 2, self.li_high)
        if not met1:
            return None
        low, high = (self.met1_low, self.met1_high) if span is None else span
        mcons = self.mcons
        if span is not None:
            mcons = cut_positions(max(self.li_low, low + MET1_MCON_END),
                                  min(self.li_high, high - MET1_MCON_END), MCON, MCON_SPACE)
        for mcon_y in mcons:
            self.shape("mcon", center - MCON / 2, mcon_y, None, None, MCON)
        half = VIA1 / 2 + MET_VIA1_SIDE
        return self.shape("met1", center - half, low, center + half, high)

    def dummy(self, left):
        """Own diffusion, gate contact on the far side, all in li1; returns the met1 pad."""
        length, finger_width = self.length, self.finger_width
        gate_x = left + DIFF_STRIP
        self.shape("diff", left, 0, gate_x + length + DIFF_STRIP, finger_width)
        bar_low, bar_high = -(GATE_BAR_SPACE + GATE_BAR), -GATE_BAR_SPACE
        pad_width = max(length, LICON + 2 * POLY_LICON_SIDE)
        center = gate_x + length / 2
        self.shape("poly", gate_x, bar_high, gate_x + length, finger_width + GATE_END)
        self.shape("poly", center - pad_width / 2, bar_low, center + pad_width / 2, bar_high)
        licon_low = bar_low + POLY_LICON_END
        self.shape("licon", center - LICON / 2, licon_low, None, None, LICON)
        self.shape("npc", center - LICON / 2 - NPC_LICON, licon_low - NPC_LICON,
                   center + LICON / 2 + NPC_LICON, licon_low + LICON + NPC_LICON)
        sides = (left + DIFF_STRIP / 2, gate_x + length + DIFF_STRIP / 2)
        for side in sides:
            self.column(side, far_end=licon_low, met1=False)
        self.shape("li1", sides[0] - LICON / 2, licon_low, sides[1] + LICON / 2, licon_low + LICON)
        pad_mcons = cut_positions(sides[0] - LICON / 2, sides[1] + LICON / 2, MCON, MCON_SPACE)
        for mcon_x in pad_mcons:
            self.shape("mcon", mcon_x, licon_low, None, None, MCON)
        return self.shape("met1", pad_mcons[0] - MET1_MCON_END, licon_low - MET1_MCON_END,
                          pad_mcons[-1] + MCON + MET1_MCON_END, licon_low + LICON + MET1_MCON_END)

    def implants(self, device, well):
        """Implant, threshold and, for a pfet with well set, n-well over all diffusion drawn."""
        polarity, low_vt = MOS_DEVICES[device]
        diffusion = bounding((r for r in self.drawn if r.layer == "diff"), "diff")
        implant = "nsdm" if polarity == "n" else "psdm"
        self.drawn.append(box(self.cell, implant, *diffusion.grown(IMPLANT_ENCLOSURE).edges))
        if low_vt:
            self.drawn.append(box(self.cell, "lvtn", *diffusion.grown(LVTN_ENCLOSURE).edges))
        nwell = None
        if polarity == "p" and well:
            nwell = box(self.cell, "nwell", *diffusion.grown(NWELL_ENCLOSURE).edges)
            self.drawn.append(nwell)
        return diffusion, nwell


def _check_row(device, finger_width, gate_side):
    if device not in MOS_DEVICES:
        raise ValueError(f"unknown device {device!r}")
    if finger_width < SMALLEST_STRAPPED_FINGER:
        raise ValueError(f"{device} finger of {finger_width} um is too narrow for two straps")
    if gate_side not in ("top", "bottom"):
        raise ValueError(f"gate_side {gate_side!r}")


def mos_row(cell, device, x, y, finger_width, length, fingers, dummies=False,
            gate_side="top", strap_width=None, well=True, half_columns=False):
    """A row of fingers sharing diffusion, S D S D ..., lower-left diffusion corner at (x, y).

    The gates are joined by a poly bar on gate_side ("top" or "bottom"), sources
    and drains by two straps on met2 across the fingers, the source strap on the
    far side from the gate bar. A dummy at each end is a finger on its own
    diffusion whose gate and both sides are joined in li1 on the far side from
    the gate bar, to a met1 pad that the body net must reach. With half_columns
    each column's met1 covers only its own strap, so that source and drain
    columns face each other in li1 alone.
    """
    _check_row(device, finger_width, gate_side)
    x, y, finger_width, length = snap(x), snap(y), snap(finger_width), snap(length)
    pitch = length + DIFF_STRIP
    painter = _Fingers(cell, y, finger_width, length, gate_side)
    shape = painter.shape
    met1_low, met1_high = painter.met1_low, painter.met1_high

    body = []
    start = x
    if dummies:
        body.append(painter.dummy(x))
        start = x + 2 * DIFF_STRIP + length + DIFF_SPACE
    stop = start + fingers * pitch + DIFF_STRIP
    if dummies:
        body.append(painter.dummy(stop + DIFF_SPACE))

    # diffusion, gates and the gate bar
    shape("diff", start, 0, stop, finger_width)
    gates = [start + DIFF_STRIP + i * pitch for i in range(fingers)]
    bar_low = finger_width + GATE_BAR_SPACE
    bar_high = bar_low + GATE_BAR
    for gate_x in gates:
        shape("poly", gate_x, -GATE_END, gate_x + length, bar_low)
    bar_left, bar_right = gates[0], gates[-1] + length
    gate_bar = shape("poly", bar_left, bar_low, bar_right, bar_high)
    licon_low = bar_low + POLY_LICON_END
    bar_licons = cut_positions(bar_left + POLY_LICON_SIDE, bar_right - POLY_LICON_SIDE, LICON, LICON_SPACE)
    for licon_x in bar_licons:
        shape("licon", licon_x, licon_low, None, None, LICON)
    shape("npc", bar_licons[0] - NPC_LICON, licon_low - NPC_LICON,
          bar_licons[-1] + LICON + NPC_LICON, licon_low + LICON + NPC_LICON)
    li_left, li_right = bar_licons[0] - LI_LICON_END, bar_licons[-1] + LICON + LI_LICON_END
    shape("li1", li_left, licon_low, li_right, licon_low + LICON)
    bar_mcons = cut_positions(li_left, li_right, MCON, MCON_SPACE)
    for mcon_x in bar_mcons:
        shape("mcon", mcon_x, licon_low, None, None, MCON)
    gate = shape("met1", bar_mcons[0] - MET1_MCON_END, licon_low - MET1_MCON_END,
                 bar_mcons[-1] + MCON + MET1_MCON_END, licon_low + LICON + MET1_MCON_END)

    # straps on met2, source on the far side
    strap = snap_down((met1_high - met1_low - STRAP_SPACE) / 2)
    if strap_width is not None:
        strap = min(strap, snap(strap_width))
    if strap < VIA1 + 2 * MET_VIA1_END:
        raise ValueError(f"straps of {strap} um hold no via1")
    half = VIA1 / 2 + MET_VIA1_SIDE

    # source and drain columns
    centers = [start + DIFF_STRIP / 2 + i * pitch for i in range(fingers + 1)]
    spans = [(met1_low, met1_low + strap), (met1_high - strap, met1_high)]
    columns = [painter.column(center, span=spans[i % 2] if half_columns else None)
               for i, center in enumerate(centers)]

    straps = {}
    for name, strap_low in (("source", met1_low), ("drain", met1_high - strap)):
        vias = cut_positions(strap_low + MET_VIA1_END, strap_low + strap - MET_VIA1_END, VIA1, VIA1_SPACE)
        for i, center in enumerate(centers):
            if (i % 2 == 0) == (name == "source"):
                for via_y in vias:
                    shape("via1", center - VIA1 / 2, via_y, None, None, VIA1)
        straps[name] = shape("met2", centers[0] - half, strap_low, centers[-1] + half, strap_low + strap)

    diffusion, nwell = painter.implants(device, well)
    return Mos(device=device, drain=straps["drain"], source=straps["source"], gate=gate, gate_bar=gate_bar,
               body=body, columns=columns, diffusion=diffusion, well=nwell, bounds=bounding(painter.drawn))


def dummy_finger(cell, device, x, y, finger_width, length, gate_side="top", well=True):
    """A lone dummy as at the ends of a mos_row, lower-left diffusion corner at (x, y).

    Its gate and both sides are joined in li1 on the far side from gate_side, to
    a met1 pad that the body net must reach. Returns a Mos with only body,
    diffusion, well and bounds set.
    """
    _check_row(device, finger_width, gate_side)
    x, y, finger_width, length = snap(x), snap(y), snap(finger_width), snap(length)
    painter = _Fingers(cell, y, finger_width, length, gate_side)
    pad = painter.dummy(x)
    diffusion, nwell = painter.implants(device, well)
    return Mos(device=device, drain=None, source=None, gate=None, gate_bar=None, body=[pad],
               diffusion=diffusion, well=nwell, bounds=bounding(painter.drawn))


def dummy_width(length):
    """Width of a lone dummy's diffusion."""
    return snap(2 * DIFF_STRIP + length)


# Single fingers under the strap minimum

@dataclass
class SmallMos:
    source: Rect                # met1 over the first column
    drain: Rect                 # met1 over the second column
    gate: Rect                  # met1 pad over the gate contact, or None
    diffusion: Rect
    well: Rect = None
    bounds: Rect = None


def small_mos(cell, device, x, y, width, length, pad="low", pad_shift=0.0, reach=0.0, vertical=False,
              well=True):
    """One finger on its own diffusion, source column first, lower-left diffusion corner at (x, y).

    The channel runs along x, or along y if vertical. The gate contact sits on a poly pad
    0.25 um off the diffusion on the low side ("low", below or left of the diffusion), the
    high side ("high") or nowhere (None); pad_shift moves it along the channel, and reach
    stretches the gate past its end cap on the side without a pad. Both columns carry met1.
    """
    polarity, low_vt = MOS_DEVICES[device]
    x, y, width, length = snap(x), snap(y), snap(width), snap(length)
    drawn = []

    def rect(layer, u0, v0, u1, v1):
        if vertical:
            shape = box(cell, layer, x + v0, y + u0, x + v1, y + u1)
        else:
            shape = box(cell, layer, x + u0, y + v0, x + u1, y + v1)
        drawn.append(shape)
        return shape

    run = 2 * DIFF_STRIP + length
    diffusion = rect("diff", 0, 0, run, width)

    # gate and its contact
    gate_u0, gate_u1 = DIFF_STRIP, DIFF_STRIP + length
    low = -GATE_END if pad != "low" else -GATE_BAR_SPACE
    high = width + GATE_END + reach if pad != "high" else width + GATE_BAR_SPACE
    rect("poly", gate_u0, low, gate_u1, high)
    gate = None
    if pad is not None:
        center = snap((gate_u0 + gate_u1) / 2 + pad_shift)
        v0 = -GATE_BAR_SPACE - GATE_BAR if pad == "low" else width + GATE_BAR_SPACE
        rect("poly", center - GATE_BAR / 2, v0, center + GATE_BAR / 2, v0 + GATE_BAR)
        rect("poly", min(gate_u0, center - GATE_BAR / 2), v0, max(gate_u1, center + GATE_BAR / 2), v0 + GATE_BAR)
        cut_u, cut_v = snap(center - LICON / 2), snap(v0 + POLY_LICON_END)
        rect("licon", cut_u, cut_v, cut_u + LICON, cut_v + LICON)
        rect("npc", cut_u - NPC_LICON, cut_v - NPC_LICON, cut_u + LICON + NPC_LICON, cut_v + LICON + NPC_LICON)
        rect("li1", center - GATE_BAR / 2, v0, center + GATE_BAR / 2, v0 + GATE_BAR)
        rect("mcon", cut_u, cut_v, cut_u + MCON, cut_v + MCON)
        gate = rect("met1", center - 0.16, v0 + GATE_BAR / 2 - 0.16, center + 0.16, v0 + GATE_BAR / 2 + 0.16)

    # source and drain columns
    columns = []
    licons = cut_positions(0.04, width - 0.04, LICON, LICON_SPACE)
    li_low, li_high = licons[0] - LI_LICON_END, licons[-1] + LICON + LI_LICON_END
    mcons = cut_positions(li_low, li_high, MCON, MCON_SPACE)
    for center in (DIFF_STRIP / 2, DIFF_STRIP + length + DIFF_STRIP / 2):
        for v in licons:
            rect("licon", center - LICON / 2, v, center + LICON / 2, v + LICON)
        rect("li1", center - LICON / 2, li_low, center + LICON / 2, li_high)
        for v in mcons:
            rect("mcon", center - MCON / 2, v, center + MCON / 2, v + MCON)
        columns.append(rect("met1", center - TAP_MET1 / 2, min(mcons[0] - MET1_MCON_END, 0.0),
                            center + TAP_MET1 / 2, max(mcons[-1] + MCON + MET1_MCON_END, TAP_MET1)))

    # implant and well
    rect("psdm" if polarity == "p" else "nsdm", -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
         run + IMPLANT_ENCLOSURE, width + IMPLANT_ENCLOSURE)
    if low_vt:
        rect("lvtn", -LVTN_ENCLOSURE, -LVTN_ENCLOSURE, run + LVTN_ENCLOSURE, width + LVTN_ENCLOSURE)
    nwell = None
    if polarity == "p" and well:
        nwell = rect("nwell", -NWELL_ENCLOSURE, -NWELL_ENCLOSURE, run + NWELL_ENCLOSURE, width + NWELL_ENCLOSURE)
    return SmallMos(source=columns[0], drain=columns[1], gate=gate, diffusion=diffusion, well=nwell,
                    bounds=bounding(drawn))


# Taps

@dataclass
class Tap:
    terminal: Rect              # met1
    tap: Rect                   # outline of the tap layer
    bounds: Rect


def _tap_run(cell, kind, x0, y0, x1, y1, cut_start, cut_stop, conductor_start, conductor_stop):
    """One straight piece of tap; cuts and li1/met1 along its long axis between the given limits."""
    horizontal = (x1 - x0) >= (y1 - y0)
    implant = "psdm" if kind == "p" else "nsdm"
    tap = box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, *tap.grown(IMPLANT_ENCLOSURE).edges)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2

    def across(low, high, start, stop):
        if horizontal:
            return start, low, stop, high
        return low, start, high, stop

    licon_low = snap_down(middle - LICON / 2)
    licons = cut_positions(cut_start, cut_stop, LICON, LICON_SPACE)
    mcons = cut_positions(cut_start, cut_stop, MCON, MCON_SPACE)
    for along in licons:
        cut(cell, "licon", *((along, licon_low) if horizontal else (licon_low, along)), LICON)
    for along in mcons:
        cut(cell, "mcon", *((along, licon_low) if horizontal else (licon_low, along)), MCON)
    if conductor_start is None:
        li_start = min(licons[0] - LI_LICON_END, mcons[0])
        li_stop = max(licons[-1] + LICON + LI_LICON_END, mcons[-1] + MCON)
        met_start, met_stop = mcons[0] - MET1_MCON_END, mcons[-1] + MCON + MET1_MCON_END
    else:
        li_start = met_start = conductor_start
        li_stop = met_stop = conductor_stop
    box(cell, "li1", *across(licon_low, licon_low + LICON, li_start, li_stop))
    met_low = snap_down(middle - TAP_MET1 / 2)
    terminal = box(cell, "met1", *across(met_low, met_low + TAP_MET1, met_start, met_stop))
    return terminal, tap


def tap_strip(cell, kind, x0, y0, x1, y1, well=True):
    """A p-tap (kind "p") or n-tap ("n") strip over the tap rectangle given.

    An n-tap gets its own n-well unless well is False.
    """
    horizontal = (x1 - x0) >= (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    terminal, tap = _tap_run(cell, kind, x0, y0, x1, y1,
                             start + TAP_LICON_SIDE, stop - TAP_LICON_SIDE, None, None)
    shapes = [terminal, tap.grown(IMPLANT_ENCLOSURE)]
    if kind == "n" and well:
        shapes.append(box(cell, "nwell", *tap.grown(NWELL_ENCLOSURE).edges))
    return Tap(terminal=terminal, tap=tap, bounds=bounding(shapes))


def tap_ring(cell, kind, x0, y0, x1, y1, width=TAP_WIDTH, well=True):
    """A closed tap ring whose outer edge is the rectangle given; li1 and met1 run all round.

    The terminal is the met1 of the lower side.
    """
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    sides = []
    for low in (y0, y1 - width):
        sides.append(_tap_run(cell, kind, x0, low, x1, low + width,
                              x0 + TAP_LICON_SIDE, x1 - TAP_LICON_SIDE, x0, x1))
    corner = width + MCON_SPACE
    for left in (x0, x1 - width):
        sides.append(_tap_run(cell, kind, left, y0 + width, left + width, y1 - width,
                              y0 + corner, y1 - corner, y0, y1))
    outline = Rect("tap", x0, y0, x1, y1)
    shapes = [outline.grown(IMPLANT_ENCLOSURE)]
    if kind == "n" and well:
        shapes.append(box(cell, "nwell", *outline.grown(NWELL_ENCLOSURE).edges))
    return Tap(terminal=sides[0][0], tap=outline, bounds=bounding(shapes))


# Isolated p-wells

@dataclass
class Island:
    hole: Rect                  # the p-well, where the n-well is not
    tap: Rect                   # met1 of its p-tap, its body net
    area: Rect                  # where its n-diffusion may lie


@dataclass
class IsolatedWells:
    islands: list
    ring: Rect                  # met1 of the n-tap ring's lower side
    dnwell: Rect
    bounds: Rect                # outer edge of the n-well ring
    keepout: Rect               # no other n-well may reach inside


def isolated_pwells(cell, x, y, widths, height, tap_side="bottom"):
    """Side by side p-well islands in one deep n-well, lower-left corner of the first hole at (x, y).

    The islands are split by n-well strips joined to an n-well ring, which holds
    an n-tap ring. Each island gets a p-tap strip along tap_side ("bottom" or
    "top"), and its area keeps n-diffusion clear of the n-well and of the tap.
    A row in it reaches row_reach() past its diffusion, and its gate contacts
    must also keep POLY_LICON_PTAP_SPACE from the p-tap.
    """
    x, y, height = snap(x), snap(y), snap(height)
    holes = []
    left = x
    for width in widths:
        holes.append(Rect("hole", left, y, snap(left + width), y + height))
        left = snap(left + width + NWELL_STRIP)
    hull = bounding(holes, "hole")

    # deep n-well, n-well ring and strips
    dnwell = box(cell, "dnwell", *hull.grown(DNWELL_HOLE_ENCLOSURE).edges)
    outer = hull.grown(DNWELL_HOLE_ENCLOSURE + NWELL_DNWELL_OVERLAP, "nwell")
    box(cell, "nwell", outer.x0, outer.y0, outer.x1, hull.y0)
    box(cell, "nwell", outer.x0, hull.y1, outer.x1, outer.y1)
    box(cell, "nwell", outer.x0, outer.y0, hull.x0, outer.y1)
    box(cell, "nwell", hull.x1, outer.y0, outer.x1, outer.y1)
    for hole in holes[:-1]:
        box(cell, "nwell", hole.x1, outer.y0, hole.x1 + NWELL_STRIP, outer.y1)

    ring = tap_ring(cell, "n", *hull.grown(TAP_RING_INSET + TAP_WIDTH).edges, well=False)

    # p-taps and the room left for n-diffusion
    islands = []
    for hole in holes:
        if tap_side == "bottom":
            tap_low = hole.y0 + PTAP_NWELL_SPACE
        else:
            tap_low = hole.y1 - PTAP_NWELL_SPACE - TAP_WIDTH
        # Magic's reader grows p-well 0.13 um around a p-tap and closes gaps
        # under 0.84 um, so two tap ends at PTAP_NWELL_SPACE from one strip
        # would bridge it. The ends keep NDIFF_NWELL_SPACE instead.
        tap = tap_strip(cell, "p", hole.x0 + NDIFF_NWELL_SPACE, tap_low,
                        hole.x1 - NDIFF_NWELL_SPACE, tap_low + TAP_WIDTH)
        if tap_side == "bottom":
            low, high = tap.tap.y1 + DIFF_SPACE, hole.y1 - NDIFF_NWELL_SPACE
        else:
            low, high = hole.y0 + NDIFF_NWELL_SPACE, tap.tap.y0 - DIFF_SPACE
        area = Rect("diff", snap(hole.x0 + NDIFF_NWELL_SPACE), snap(low),
                    snap(hole.x1 - NDIFF_NWELL_SPACE), snap(high))
        islands.append(Island(hole=hole, tap=tap.terminal, area=area))

    return IsolatedWells(islands=islands, ring=ring.terminal, dnwell=dnwell, bounds=outer,
                         keepout=dnwell.grown(NWELL_DNWELL_SPACE, "nwell"))


# res_high_po

@dataclass
class Resistor:
    a: Rect                     # met1 over the first head
    b: Rect                     # met1 over the last head
    length: float               # body length drawn, all segments
    segments: int
    bounds: Rect


def res_high_po(cell, x, y, width, length, segments=1):
    """A res_high_po of width x length, in vertical segments joined in li1 and met1.

    The first segment's poly starts at (x, y); a is its lower head. Every segment
    is a resistor of its own, so LVS sees them in series.
    """
    width = snap(width)
    piece = snap(length / segments)
    pitch = width + RES_SPACE
    top = 2 * RES_HEAD + piece
    heads = []
    polys = []
    for i in range(segments):
        left = snap(x + i * pitch)
        polys.append(box(cell, "poly", left, y, left + width, y + top))
        box(cell, "poly_res", left, y + RES_HEAD, left + width, y + RES_HEAD + piece)
        licons = cut_positions(left + RES_LICON_END, left + width - RES_LICON_END,
                               RES_LICON_WIDTH, RES_LICON_PITCH - RES_LICON_WIDTH)
        pair = []
        for licon_low in (y + RES_LICON_END, y + top - RES_LICON_END - RES_LICON_LENGTH):
            for licon_x in licons:
                cut(cell, "licon", licon_x, licon_low, RES_LICON_WIDTH, RES_LICON_LENGTH)
            li = box(cell, "li1", licons[0] - LI_LICON_END, licon_low,
                     licons[-1] + RES_LICON_WIDTH + LI_LICON_END, licon_low + RES_LICON_LENGTH)
            cut_array(cell, "mcon", li.x0 + MET1_MCON_END, li.y0 + MET1_MCON_END,
                      li.x1 - MET1_MCON_END, li.y1 - MET1_MCON_END, MCON, MCON_SPACE)
            pair.append(box(cell, "met1", li.x0, li.y0, li.x1, li.y1))
        heads.append(pair)

    # series joins, alternately at the top and the bottom
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        first, second = heads[i][end], heads[i + 1][end]
        box(cell, "li1", first.x0, first.y0, second.x1, second.y1)
        box(cell, "met1", first.x0, first.y0, second.x1, second.y1)

    # markers
    poly = bounding(polys, "poly")
    marker = poly.grown(RES_MARKER_ENCLOSURE)
    if marker.width < RPM_WIDTH:
        middle = (poly.x0 + poly.x1) / 2
        marker = Rect(marker.layer, snap_down(middle - RPM_WIDTH / 2), marker.y0,
                      snap_down(middle - RPM_WIDTH / 2) + RPM_WIDTH, marker.y1)
    box(cell, "rpm", *marker.edges)
    box(cell, "psdm", *marker.edges)
    box(cell, "npc", *poly.grown(RES_NPC_ENCLOSURE).edges)

    last = heads[-1][1 if segments % 2 == 1 else 0]
    return Resistor(a=heads[0][0], b=last, length=round(piece * segments, 4),
                    segments=segments, bounds=marker)


# MIM capacitor

@dataclass
class Capacitor:
    top: Rect                   # met2 (or met3) reaching the top plate
    bottom: Rect                # met2 (or met3) reaching the bottom plate
    top_plate: Rect             # met4
    bottom_plate: Rect          # met3
    bounds: Rect


def mim_cap(cell, x, y, width, length, terminal="met2"):
    """A cap_mim_m3_1 of width x length with capm's lower-left corner at (x, y).

    The bottom plate reaches met2 through via2 on a met3 tab at the left; the top
    plate through a met4 tab at the right, down to a met3 island that keeps
    CAPM_MET3_SPACE from the bottom plate. With terminal "met3" the vias to met2
    are left out, and top and bottom are the island and the tab on met3.
    """
    if terminal not in ("met2", "met3"):
        raise ValueError(f"terminal {terminal!r}")
    x, y, width, length = snap(x), snap(y), snap(width), snap(length)
    capm = box(cell, "capm", x, y, x + width, y + length)
    plate = box(cell, "met3", *capm.grown(CAPM_MET3_ENCLOSURE).edges)
    top_plate = box(cell, "met4", *capm.grown(-CAPM_MET4_INSET).edges)
    cut_array(cell, "via3", x + CAPM_VIA3_INSET, y + CAPM_VIA3_INSET,
              x + width - CAPM_VIA3_INSET, y + length - CAPM_VIA3_INSET, VIA3, VIA3_SPACE)

    # bottom plate: met3 tab with via2
    tab_right = x - CAPM_VIA2_SPACE
    tab = Rect("met3", tab_right - CAP_TAB, plate.y0, tab_right, plate.y1)
    box(cell, "met3", tab.x0, tab.y0, plate.x0, tab.y1)
    if terminal == "met2":
        bottom = via_stack(cell, "met2", "met3", *tab.center, tab.width, tab.height)["met2"]
    else:
        bottom = tab

    # top plate: met4 tab over to a met3 island
    island_left = plate.x1 + CAPM_MET3_SPACE
    island = Rect("met3", island_left, top_plate.y0, island_left + CAP_TAB, top_plate.y1)
    box(cell, "met4", top_plate.x1 - CAPM_MET4_INSET, top_plate.y0, island.x1, top_plate.y1)
    pads = via_stack(cell, terminal, "met4", *island.center, island.width, island.height)
    top = pads[terminal]

    bounds = bounding([plate, bottom, top, pads["met3"], pads["met4"], tab])
    return Capacitor(top=top, bottom=bottom, top_plate=top_plate, bottom_plate=plate, bounds=bounds)


def library(name="draw"):
    return gdstk.Library(name, unit=1e-6, precision=1e-9)
