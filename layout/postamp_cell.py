#!/usr/bin/env python3
"""Unit cell postamp_cell, drawn with layout/draw.py into build/gds/postamp_cell.gds."""

import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import draw  # noqa: E402
from layout.draw import Rect, box, snap, via_stack  # noqa: E402

OUTPUT = ROOT / "build/gds/postamp_cell.gds"

# Kit device, finger width, l and fingers of each transistor
TRANSISTORS = {
    "M1": ("nfet_01v8", 12.375, 0.35, 12),
    "M2": ("nfet_01v8", 12.375, 0.35, 12),
    "M11": ("nfet_01v8", 13.5, 0.35, 18),
    "M12": ("nfet_01v8", 13.5, 0.35, 18),
    "M11E": ("nfet_01v8", 13.5, 0.35, 3),
    "M11F": ("nfet_01v8", 13.5, 0.35, 3),
    "M12E": ("nfet_01v8", 13.5, 0.35, 3),
    "M12F": ("nfet_01v8", 13.5, 0.35, 3),
    "M3": ("nfet_01v8", 12.0, 0.35, 6),
    "M4": ("nfet_01v8", 12.0, 0.35, 6),
    "M7": ("nfet_01v8", 12.0, 0.35, 12),
    "M8": ("nfet_01v8", 12.0, 0.35, 12),
    "M9": ("pfet_01v8_lvt", 20.0, 1.0, 36),
    "M10": ("pfet_01v8_lvt", 20.0, 1.0, 36),
    "M5A": ("pfet_01v8_lvt", 15.0, 1.0, 20),
    "M6A": ("pfet_01v8_lvt", 15.0, 1.0, 20),
    "M5B": ("pfet_01v8", 10.5, 0.35, 30),
    "M6B": ("pfet_01v8", 10.5, 0.35, 30),
    "MR1": ("pfet_01v8_lvt", 15.0, 1.0, 2),
    "MR2": ("pfet_01v8", 10.5, 0.35, 3),
    "MT1": ("pfet_01v8_lvt", 15.0, 1.0, 4),
    "MT2": ("pfet_01v8", 10.5, 0.35, 6),
    "MT3": ("nfet_01v8", 7.5, 1.0, 2),
    "MC1": ("nfet_01v8_lvt", 3.0, 0.5, 2),
    "MC2": ("nfet_01v8_lvt", 3.0, 0.5, 2),
    "MC5": ("nfet_01v8", 7.5, 1.0, 2),
    "MC3": ("pfet_01v8_lvt", 9.0, 1.0, 4),
    "MC4": ("pfet_01v8_lvt", 9.0, 1.0, 4),
    "SW6": ("nfet_01v8_lvt", 7.5, 0.15, 20),   # drawn in two halves, one each side of the axis
    "SW5": ("nfet_01v8_lvt", 7.5, 0.15, 14),
    "SW4": ("nfet_01v8_lvt", 7.5, 0.15, 10),
    "SW3": ("nfet_01v8_lvt", 7.5, 0.15, 8),
    "CW6": ("nfet_01v8", 4.4, 0.15, 5),        # odd fingers, centred on the axis
    "CW5": ("nfet_01v8", 1.6, 0.15, 5),
    "CW4": ("nfet_01v8", 1.4, 0.15, 5),
    "CW3": ("nfet_01v8", 1.3, 0.15, 5),
}
UNIT_FINGERS = 2                        # of a mirror unit

# Single fingers under the strap minimum: kit device, w, l
SMALL = {
    "CH": ("nfet_01v8", 0.42, 0.15),
    "SELP": ("pfet_01v8", 1.0, 0.15),
    "SELN": ("nfet_01v8", 0.65, 0.15),
    "SELD": ("nfet_01v8", 0.42, 8.0),
    "GP": ("pfet_01v8", 0.42, 0.15),
    "GN": ("nfet_01v8", 0.42, 0.15),
}

# res_high_po strips, all of one size (an RL or Rs unit is two in parallel, a half unit four)
RES_WIDTH, RES_LENGTH = 5.73, 2.2
RD_STRIPS = {"RD3": 4, "RD4": 4, "RD7": 8, "RD8": 8}
RCM = (0.35, 34.0, 3)                   # width, length, segments

# MIM capacitors, w and l; the Cs sections are drawn at the width of their column, area kept
CAPACITORS = {
    "CS6P": (24.2, 8.85), "CS6N": (24.2, 8.85),
    "CS5P": (24.2, 5.19), "CS5N": (24.2, 5.19),
    "CS4P": (24.2, 3.46), "CS4N": (24.2, 3.46),
    "CS3P": (24.2, 3.055), "CS3N": (24.2, 3.055),
    "CC": (17.0, 17.0),
}

# drain, gate, source, body
NETS = {
    "M1": ("xp", "inp", "yp", "yp"),
    "M2": ("xn", "inn", "yn", "yn"),
    "M11": ("outp", "cmi", "dp", "dp"),
    "M12": ("outn", "cmi", "dn", "dn"),
    "M11E": ("outn", "ge", "dp", "dp"),
    "M11F": ("outn", "gf", "dp", "dp"),
    "M12E": ("outp", "ge", "dn", "dn"),
    "M12F": ("outp", "gf", "dn", "dn"),
    "M3": ("yp", "xp", "s3", "vss"),
    "M4": ("yn", "xn", "s4", "vss"),
    "M7": ("dp", "xp", "s7", "vss"),
    "M8": ("dn", "xn", "s8", "vss"),
    "M9": ("outp", "vcmfb", "vdd", "vdd"),
    "M10": ("outn", "vcmfb", "vdd", "vdd"),
    "M5A": ("sp", "ib", "vdd", "vdd"),
    "M6A": ("sn", "ib", "vdd", "vdd"),
    "M5B": ("xp", "ib", "sp", "vdd"),
    "M6B": ("xn", "ib", "sn", "vdd"),
    "MR1": ("pr", "ib", "vdd", "vdd"),
    "MR2": ("ib", "ib", "pr", "vdd"),
    "MT1": ("pt", "ib", "vdd", "vdd"),
    "MT2": ("nbias", "ib", "pt", "vdd"),
    "MT3": ("nbias", "nbias", "vss", "vss"),
    "MC1": ("xcmfb_side", "cmo", "xcmfb_tail", "vss"),
    "MC2": ("vcmfb", "cmr", "xcmfb_tail", "vss"),
    "MC5": ("xcmfb_tail", "nbias", "vss", "vss"),
    "MC3": ("xcmfb_side", "xcmfb_side", "vdd", "vdd"),
    "MC4": ("vcmfb", "vcmfb", "vdd", "vdd"),
    "SW6": ("t6p", "line0", "t6n", "rsc"),
    "SW5": ("t5p", "line1", "t5n", "rsc"),
    "SW4": ("t4p", "line2", "t4n", "rsc"),
    "SW3": ("t3p", "line3", "t3n", "rsc"),
    "CW6": ("c6p", "line0", "c6n", "vss"),
    "CW5": ("c5p", "line1", "c5n", "vss"),
    "CW4": ("c4p", "line2", "c4n", "vss"),
    "CW3": ("c3p", "line3", "c3n", "vss"),
}

# The cascodes' drains take the far strap from the gate bar, next to the X trunks coming up from
# below, so that their sources face the current sources across the channel.
FAR_DRAINS = {"M5B", "M6B"}

# Matched rows, left to right
LOAD_ROW = ["M9", "M10", "M10", "M9"]
SOURCE_ROW = ["M5A", "M6A", "M6A", "M5A"]
CASCODE_ROW = ["M5B", "M6B", "M6B", "M5B"]
CMFB_LOAD_ROW = ["MC3", "MC4", "MC4", "MC3"]

# Isolated p-well islands of the followers and cascodes, C D A B B A D C, each a row of segments;
# every output takes 24 fingers of drain, three of them from the steering cascodes of the other side
ISLANDS = [["M11", "M11E"], ["M12", "M12E"], ["M1"], ["M2"], ["M2"], ["M1"], ["M12F", "M12"], ["M11F", "M11"]]

# Ladder switches from the axis outward, each with its tap pair, and the Cs switch that shares its line
SWITCHES = ["SW3", "SW4", "SW5", "SW6"]
CS_SWITCHES = {"SW3": "CW3", "SW4": "CW4", "SW5": "CW5", "SW6": "CW6"}

# Rs string from yp to rsc and the RL half from outn to cmo, each unit's first node on its outer heads
RS_CHAIN = ["yp", "RSP1", "rsp1", "RSP2", "rsp2", "RSP3", "t6p", "RSP4", "t5p", "RSP5", "rsp5", "RSP6",
            "t4p", "RSP7", "rsp7", "RSP8", "t3p", "RSP9", "rsp9", "RSP10", "rsp10", "RSP11", "rsc"]
RL_CHAIN = ["outn", "RLN1", "rln1", "RLN2", "rln2", "RLN3", "rln3", "RLN4", "cmo"]

# Resistor field, the side right of the axis: unit, pair of rows, columns from the axis and the gap
# (between column g and g + 1) that holds its outer line. The left side is the mirror image.
FIELD = [
    ("RSP4", 0, (4,), 3), ("RSP3", 0, (5, 6), 5),
    ("RSP1", 1, (1,), 1), ("RSP7", 1, (2,), 2), ("RSP5", 1, (3,), 3), ("RSP6", 1, (4, 5), 4),
    ("RSP2", 1, (6,), 5), ("RSP8", 1, (7,), 7),
    ("RSP11", 2, (1,), 1), ("RSP10", 2, (2,), 1), ("RLN1", 2, (3,), 2), ("RLN2", 2, (4,), 4),
    ("RLN3", 2, (5,), 4), ("RLN4", 2, (6,), 6), ("RSP9", 2, (7,), 7),
]
FIELD_PAIRS, FIELD_COLUMNS, STEM_COLUMNS = 3, 7, 3
# lines that reach down into pair 0, where the switches' taps come out of the stem
TAP_LINES = {("t4p", 4): 0, ("t3p", 7): 0}
# tracks along the middle of each pair, by net
SLOTS = [{"t3p": 0, "t4p": 1, "t5p": 2, "t6p": 3},
         {"rsp1": 0, "rsp7": 1, "rsp5": 2, "t4p": 3},
         {"rsp9": 0, "rln1": 1, "rln3": 1}]

# Spacing, um
SEGMENT_GAP = 0.6                       # diffusion to diffusion inside a matched row
UNIT_PITCH = 2.6                        # mirror units
MIRROR_CHANNEL = 2.9                    # between the mirror rows, for the xp and xn buses
PAIR_CHANNEL = 1.6                      # between the PMOS rows whose gate bars face each other
WIDE_SPACE = 0.3                        # met1 and met2 beside shapes over 3 um wide
TRUNK = 0.6                             # met4 columns
SIGNAL_BUS = 0.6                        # met3 buses over straps, narrow against coupling
TRACK = 0.5                             # met2 tracks of the resistor field
TRACK_PITCH = 0.85
GATE_BUS = 0.4                          # met2 gate buses inside the isolated wells
GATE_BUS_PITCH = 0.7
ISLAND_MARGIN = 0.44                    # hole edge to the row's diffusion
RING_GAP = 0.5                          # diffusion to the inner edge of a tap ring
RES_PITCH_X = RES_WIDTH + draw.RES_SPACE
RES_HEIGHT = 2 * draw.RES_HEAD + RES_LENGTH
RES_PITCH_Y = RES_HEIGHT + draw.RES_SPACE

# Trunk columns from the cell's axis, each N trunk at the mirror image of its P twin
X_DP, X_SP, X_YN, X_XP, X_OUTP, X_VDD = -1.0, -5.0, -11.0, -13.0, -16.0, -18.0
TRUNK_X = {"dp": X_DP, "sp": X_SP, "yn": X_YN, "xp": X_XP, "outp": X_OUTP,
           "dn": -X_DP, "sn": -X_SP, "yp": -X_YN, "xn": -X_XP, "outn": -X_OUTP}
X_IB = 0.0
X_VCMFB, X_NBIAS, X_SIDE, X_CMO = 44.0, 45.2, 46.4, 47.6

# Select inputs at the lower right: columns of inverter and pull-down, the steering drivers first
SELECT_X, SELECT_PITCH = 37.5, 1.6
X_GF, X_GE = (snap(SELECT_X + k * SELECT_PITCH + 1.5 * draw.DIFF_STRIP + SMALL["GN"][2]) for k in (0, 1))
X_LINES = [44.9, 45.6, 46.3, 47.0]     # risers of line0 to line3 up to the stem


# Helpers

def device(name):
    return TRANSISTORS[name]


def strap_width(finger_width):
    """Straps 0.3 um apart: a strap over 3 um square needs WIDE_SPACE from other met2."""
    return draw.snap_down((finger_width - WIDE_SPACE) / 2)


def place(name, x, y, gate_side, fingers=None):
    kind, finger_width, length, count = device(name)
    return draw.mos_row(cell, kind, x, y, finger_width, length, fingers or count, gate_side=gate_side,
                        strap_width=strap_width(finger_width), well=False, half_columns=True)


def label(rect, text):
    """Text on the label purpose of a metal shape, so that the net keeps its name."""
    layer, texttype = draw.LABEL_LAYERS[rect.layer]
    cell.add(gdstk.Label(text, rect.center, layer=layer, texttype=texttype))


def trunk(x, y0, y1):
    return box(cell, "met4", x - TRUNK / 2, min(y0, y1), x + TRUNK / 2, max(y0, y1))


def land(x, bus):
    """Via stack from a horizontal bus up to the trunk at x."""
    return via_stack(cell, bus.layer, "met4", x, bus.center[1], TRUNK, bus.height)


def drop(strap, bus, margin=0.1):
    """Via2 from a met2 strap up to a met3 bus, over all of their overlap."""
    x0, x1 = max(strap.x0, bus.x0) + margin, min(strap.x1, bus.x1) - margin
    y0, y1 = max(strap.y0, bus.y0), min(strap.y1, bus.y1)
    if x1 - x0 < draw.VIA2 + 2 * draw.MET2_VIA2_END or y1 - y0 < draw.VIA2 + 2 * draw.MET3_VIA2_END:
        raise ValueError(f"strap {strap} and bus {bus} hardly overlap")
    via_stack(cell, "met2", "met3", (x0 + x1) / 2, (y0 + y1) / 2, x1 - x0, y1 - y0)


def buses(layer, nets, edge, direction, height, span, space):
    """Horizontal buses from edge, going up (direction 1) or down (-1).

    span is (x0, x1) for all, or {net: (x0, x1)}.
    """
    drawn = {}
    for i, net in enumerate(nets):
        near = edge + direction * i * (height + space)
        x0, x1 = span[net] if isinstance(span, dict) else span
        drawn[net] = box(cell, layer, x0, near, x1, near + direction * height)
    return drawn


def spread(nets, strap, span, downward=False, margin=0.25):
    """met3 buses spread evenly over a strap, listed from its lower edge, or from its upper one."""
    space = 0.0 if len(nets) < 2 else (strap.height - 2 * margin - len(nets) * SIGNAL_BUS) / (len(nets) - 1)
    edge = strap.y1 - margin if downward else strap.y0 + margin
    return buses("met3", nets, edge, -1 if downward else 1, SIGNAL_BUS, span, draw.snap_down(space))


def tie_down(strap, rail, count, width=0.6):
    """met2 stubs from a strap to a met1 rail, with via1 on the rail."""
    y = rail.center[1]
    for i in range(count):
        x = snap(strap.x0 + (i + 0.5) * strap.width / count)
        via_stack(cell, "met1", "met2", x, y, width, rail.height)
        box(cell, "met2", x - width / 2, min(strap.center[1], y), x + width / 2, max(strap.center[1], y))


def tie_body(mos, rail):
    """met1 from each dummy's pad to its body rail."""
    for pad in mos.body:
        x, y = pad.center
        draw.wire(cell, "met1", [(x, y), (x, rail.center[1])], draw.TAP_MET1)


def strap_net(name, terminal):
    """Net of a row's drain strap (on the gate side) or source strap."""
    drain = (terminal == "drain") != (name in FAR_DRAINS)
    return NETS[name][0 if drain else 2]


def own_spans(segments, terminal, nets, reach=None):
    """Each net's bus from its first strap to its last, stretched over its trunk and any x in reach."""
    found = {}
    for net in nets:
        straps = [getattr(mos, terminal) for name, mos in segments if strap_net(name, terminal) == net]
        xs = ([TRUNK_X[net]] if net in TRUNK_X else []) + (reach or {}).get(net, [])
        found[net] = (min([strap.x0 for strap in straps] + [x - 0.4 for x in xs]),
                      max([strap.x1 for strap in straps] + [x + 0.4 for x in xs]))
    return found


def over_straps(row, terminal, nets, span=None, downward=False):
    """met3 buses spread over the drain or source straps of a matched row, each strap dropped to its net's.

    A bus runs over its own net's straps and trunk only, unless span gives it (x0, x1), for all or {net: ...}.
    """
    given = span if isinstance(span, dict) else {net: span for net in nets if span}
    spans = own_spans(row.segments, terminal, [net for net in nets if net not in given]) | given
    found = spread(nets, getattr(row.segments[0][1], terminal), spans, downward)
    for name, mos in row.segments:
        drop(getattr(mos, terminal), found[strap_net(name, terminal)])
    return found


def gate_contact(gate):
    """via1 along a gate pad under a met2 bar 0.26 um high, which keeps WIDE_SPACE from the straps."""
    y = gate.center[1]
    end = draw.MET_VIA1_END
    xs = draw.cut_positions(gate.x0 + end, gate.x1 - end, draw.VIA1, draw.VIA1_SPACE)
    for x in xs:
        draw.cut(cell, "via1", x, y - draw.VIA1 / 2, draw.VIA1)
    return box(cell, "met2", xs[0] - end, y - 0.13, xs[-1] + draw.VIA1 + end, y + 0.13)


def gate_stub(gate, bus, x):
    """A met1 stub as wide as its via pad, from a gate pad to a met2 bus."""
    half = 0.16
    ends = sorted((gate.center[1], bus.center[1]))
    box(cell, "met1", x - half, ends[0], x + half, ends[1])
    via_stack(cell, "met1", "met2", x, bus.center[1], 2 * half, bus.height)


def met1_rail(ring_edge, width=draw.TAP_WIDTH):
    """The met1 along a horizontal tap run, ring_edge being (x0, x1, y of its outer edge, 1 or -1 inward)."""
    x0, x1, outer, inward = ring_edge
    middle = outer + inward * width / 2
    return Rect("met1", x0, snap(middle - draw.TAP_MET1 / 2), x1, snap(middle + draw.TAP_MET1 / 2))


@dataclass
class Row:
    segments: list                      # (name, Mos), left to right
    dummies: list = field(default_factory=list)
    diffusion: Rect = None


def split(order):
    """Fingers of each segment, a device's fingers spread evenly over its segments."""
    left = {name: device(name)[3] for name in set(order)}
    seen, counts, fingers = Counter(), Counter(order), []
    for name in order:
        share = left[name] // (counts[name] - seen[name])
        fingers.append(share)
        left[name] -= share
        seen[name] += 1
    return fingers


def row_span(order, gap=SEGMENT_GAP):
    length = device(order[0])[2]
    width = sum(draw.row_width(length, count) for count in split(order)) + gap * (len(order) - 1)
    return snap(width + 2 * (draw.dummy_width(length) + gap))


def matched_row(order, x, y, gate_side, top=None, gap=SEGMENT_GAP, fingers=None, end_gap=None):
    """Segments of like devices side by side with a dummy at each end; top sets the gate-side edge."""
    kind, finger_width, length, _ = device(order[0])
    if any(device(name)[:3] != (kind, finger_width, length) for name in order):
        raise ValueError(f"{order} mixes devices")
    end_gap = gap if end_gap is None else end_gap
    y = y if top is None else top - finger_width
    row = Row(segments=[])
    row.dummies.append(draw.dummy_finger(cell, kind, snap(x), y, finger_width, length, gate_side, well=False))
    cursor = snap(x + draw.dummy_width(length) + end_gap)
    for i, (name, count) in enumerate(zip(order, fingers or split(order))):
        mos = place(name, cursor, y, gate_side, count)
        row.segments.append((name, mos))
        cursor = snap(mos.diffusion.x1 + (gap if i < len(order) - 1 else end_gap))
    row.dummies.append(draw.dummy_finger(cell, kind, cursor, y, finger_width, length, gate_side, well=False))

    # one implant and threshold layer over the gaps
    row.diffusion = draw.bounding([mos.diffusion for _, mos in row.segments]
                                  + [mos.diffusion for mos in row.dummies])
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    box(cell, implant, *row.diffusion.grown(draw.IMPLANT_ENCLOSURE).edges)
    if kind.endswith("lvt"):
        box(cell, "lvtn", *row.diffusion.grown(draw.LVTN_ENCLOSURE).edges)
    return row


def centroid_rows(units, pairs):
    """Two rows of unit names whose centroids sit at the array's centre.

    A place (0, c) is paired with (1, columns - 1 - c), and each device takes whole
    pairs. The odd units of a P and N device share one central pair, P in row 0.
    """
    columns = sum(units.values()) // 2
    rows = [[None] * columns, [None] * columns]
    free = sorted(range(columns), key=lambda c: (abs(c - (columns - 1) / 2), c))
    for p, n in pairs:
        if units[p] % 2 != units[n] % 2:
            raise ValueError(f"{p} and {n} differ in parity")
        if units[p] % 2:
            c = free.pop(0)
            rows[0][c], rows[1][columns - 1 - c] = p, n
    left = {name: count // 2 for name, count in units.items()}
    order = []
    while any(left.values()):
        for name in sorted(left, key=lambda name: (-left[name], list(units).index(name))):
            if left[name]:
                order.append(name)
                left[name] -= 1
    for c, name in zip(sorted(free), order):
        rows[0][c] = rows[1][columns - 1 - c] = name
    return rows


def field_units():
    """{unit: (pair, columns, gap, outer net, inner net)} of both sides, the left side mirrored.

    The first unit of a chain has its first node on its outer heads (bottom of the lower
    strip, top of the upper one), and the outer and inner terminals alternate down the chain.
    """
    nets = {}
    for chain in (RS_CHAIN, RL_CHAIN):
        for j, i in enumerate(range(1, len(chain), 2)):
            first, second = chain[i - 1], chain[i + 1]
            nets[chain[i]] = (first, second) if j % 2 == 0 else (second, first)
    units = {}
    for name, pair, columns, gap in FIELD:
        outer, inner = nets[name]
        units[name] = (pair, columns, gap, outer, inner)
        units[mirrored(name)] = (pair, tuple(-c for c in columns), -gap - 1, mirrored(outer), mirrored(inner))
    if len(units) != 2 * len(nets):
        raise ValueError("FIELD does not hold every unit of the chains")
    return units


def mirrored(name):
    """The name of a net or unit on the other side of the axis."""
    for right, left in (("RSP", "RSN"), ("RLN", "RLP"), ("rsp", "rsn"), ("rln", "rlp")):
        if name.startswith(right):
            return left + name[len(right):]
    swapped = {"yp": "yn", "outn": "outp", "t6p": "t6n", "t5p": "t5n", "t4p": "t4n", "t3p": "t3n"}
    return swapped.get(name, name)


def column_x(c):
    return snap(c * RES_PITCH_X)


def gap_x(g):
    """Middle of the gap between column g and column g + 1."""
    return snap((g + 0.5) * RES_PITCH_X)


def flip(rect):
    """A shape's mirror image about the cell's axis."""
    return Rect(rect.layer, -rect.x1, rect.y0, -rect.x0, rect.y1)


# Cell, drawn about its vertical axis and moved to the origin at the end

library = draw.library("postamp_cell")
cell = library.new_cell("postamp_cell_body")

# outer edge of both tap rings, set by the widest rows
source_span = row_span(SOURCE_ROW)
HALF_WIDTH = snap(max(row_span(LOAD_ROW) / 2, source_span / 2 + 1.0 + row_span(CMFB_LOAD_ROW),
                      gap_x(FIELD_COLUMNS), X_CMO + 1.0) + RING_GAP + draw.TAP_WIDTH)

# Mirror array of M3, M4, M7 and M8 in two rows of two-finger units

mirror_units = {name: device(name)[3] // UNIT_FINGERS for name in ("M3", "M4", "M7", "M8")}
pattern = centroid_rows(mirror_units, [("M3", "M4"), ("M7", "M8")])
unit_kind, unit_width, unit_length, _ = device("M3")
dummy_width = draw.dummy_width(unit_length)
unit_gap = snap(UNIT_PITCH - draw.row_width(unit_length, UNIT_FINGERS))
array_half = snap(((len(pattern[0]) - 1) * UNIT_PITCH + draw.row_width(unit_length, UNIT_FINGERS)) / 2
                  + unit_gap + dummy_width)
Y_ROW0 = 1.35
row_y = [Y_ROW0, snap(Y_ROW0 + unit_width + MIRROR_CHANNEL)]
mirror_rows = []
for r, (y, side) in enumerate(zip(row_y, ("top", "bottom"))):
    first = -array_half + dummy_width + unit_gap
    placed = [(name, place(name, first + c * UNIT_PITCH, y, side, UNIT_FINGERS))
              for c, name in enumerate(pattern[r])]
    ends = [draw.dummy_finger(cell, unit_kind, x, y, unit_width, unit_length, side)
            for x in (-array_half, snap(array_half - dummy_width))]
    diffusion = draw.bounding([mos.diffusion for _, mos in placed] + [mos.diffusion for mos in ends])
    box(cell, "nsdm", *diffusion.grown(draw.IMPLANT_ENCLOSURE).edges)
    mirror_rows.append(Row(segments=placed, dummies=ends, diffusion=diffusion))
mirror_top = mirror_rows[1].diffusion.y1

# p-taps round the mirror, closed by the outer ring's lower side
tap_x = snap(array_half + RING_GAP)
vss_bottom = met1_rail((-HALF_WIDTH, HALF_WIDTH, 0.0, 1))
top_tap = draw.tap_strip(cell, "p", -tap_x - draw.TAP_WIDTH, mirror_top + 0.8, tap_x + draw.TAP_WIDTH,
                         mirror_top + 0.8 + draw.TAP_WIDTH)
side_taps = [draw.tap_strip(cell, "p", x, draw.TAP_WIDTH + draw.DIFF_SPACE + 0.03, x + draw.TAP_WIDTH,
                            top_tap.tap.y0 - draw.DIFF_SPACE - 0.03)
             for x in (-tap_x - draw.TAP_WIDTH, tap_x)]
for tap in side_taps:
    box(cell, "met1", tap.terminal.x0, vss_bottom.y0, tap.terminal.x1, top_tap.terminal.y1)
    box(cell, "psdm", tap.tap.x0 - draw.IMPLANT_ENCLOSURE, 0.0, tap.tap.x1 + draw.IMPLANT_ENCLOSURE,
        top_tap.tap.y1)
for row, rail in zip(mirror_rows, (vss_bottom, top_tap.terminal)):
    for mos in row.dummies:
        tie_body(mos, rail)

# Source resistors in columns of four strips (s, rd, vss, rd, s from the bottom), Rd7 on both sides of Rd3

RD_NETS = {"RD3": ("s3", "rd3"), "RD4": ("s4", "rd4"), "RD7": ("s7", "rd7"), "RD8": ("s8", "rd8")}
# The source resistors' inner edge is held where the drawn mirror puts it, so that a mirror drawn
# with other finger counts leaves every column to its right, and the cmi riser, in place.
RD_INNER = 15.055
if max(tap_x + draw.TAP_WIDTH + 1.0, -X_XP + 1.0) > RD_INNER:
    raise ValueError("the mirror array's tap ring or the xp and xn buses reach the source resistors")
rd_inner = RD_INNER
rd_columns = []                         # (side, name, left edge, x of the s column, x of the rd column)
for sign, big, small in ((-1, "RD7", "RD3"), (1, "RD8", "RD4")):
    count_big, count_small = RD_STRIPS[big] // 4, RD_STRIPS[small] // 4
    names = [big] * (count_big - count_big // 2) + [small] * count_small + [big] * (count_big // 2)
    for k, name in enumerate(names):
        left = snap(sign * (rd_inner + k * RES_PITCH_X) - (RES_WIDTH if sign < 0 else 0))
        near, far = snap(left + 1.0), snap(left + RES_WIDTH - 1.0)
        rd_columns.append((sign, name, left, near if sign > 0 else far, far if sign > 0 else near))
rd_outer = snap(rd_inner + len(names) * RES_PITCH_X - draw.RES_SPACE)

# mirror buses, sources outside and drains by the channel, xp and xn in it
mirror_span = (min(-array_half - 0.3, X_YN - 0.4), max(array_half + 0.3, -X_YN + 0.4))
s_spans = {}
for sign, name, left, x_s, x_rd in rd_columns:
    net = RD_NETS[name][0]
    low, high = s_spans.get(net, mirror_span)
    s_spans[net] = (min(low, x_s - 0.4), max(high, x_s + 0.4))
mirror_buses = []
for r, row in enumerate(mirror_rows):
    sample = row.segments[0][1]
    far_edge = sample.source.y0 + 0.2 if r == 0 else sample.source.y1 - 0.2
    s_order = ["s3", "s4", "s7", "s8"] if r == 0 else ["s4", "s3", "s8", "s7"]
    s_buses = buses("met3", s_order, far_edge, 1 if r == 0 else -1, SIGNAL_BUS, s_spans, 0.35)
    d_order = ["yn", "dn", "dp", "yp"] if r == 0 else ["yp", "dp", "dn", "yn"]
    d_buses = spread(d_order, sample.drain, own_spans(row.segments, "drain", d_order), downward=r == 0)
    for name, mos in row.segments:
        drop(mos.drain, d_buses[NETS[name][0]])
        drop(mos.source, s_buses[NETS[name][2]])
    mirror_buses.append(s_buses | d_buses)

channel = row_y[0] + unit_width
gate_buses = buses("met2", ["xp", "xn"], channel + 0.8, 1, 0.5, (X_XP - 0.4, -X_XP + 0.4), 0.3)
for r, row in enumerate(mirror_rows):
    for name, mos in row.segments:
        # row 0 reaches its bus from the left of its gate pad, row 1 from the right
        x = mos.gate.x0 + 0.16 if r == 0 else mos.gate.x1 - 0.16
        gate_stub(mos.gate, gate_buses[NETS[name][1]], x)

# strips, their junctions and joins
rd_joins = {}
for sign, name, left, x_s, x_rd in rd_columns:
    s_net, rd_net = RD_NETS[name]
    strips = [draw.res_high_po(cell, left, Y_ROW0 + j * RES_PITCH_Y, RES_WIDTH, RES_LENGTH) for j in range(4)]
    junctions = [box(cell, "met1", strips[j].b.x0, strips[j].b.y0, strips[j].b.x1, strips[j + 1].a.y1)
                 for j in range(3)]

    # s heads reach out in met1 to the s buses of both mirror rows
    landings = [row_buses[s_net] for row_buses in mirror_buses]
    if landings[0].y1 > strips[0].b.y0 - WIDE_SPACE or landings[1].y0 < strips[3].a.y1 + WIDE_SPACE:
        raise ValueError(f"the {s_net} buses miss the heads of {name}")
    for bus, head in zip(landings, (strips[0].a, strips[3].b)):
        via_stack(cell, "met1", "met3", x_s, bus.center[1], 0.6, bus.height)
        box(cell, "met1", x_s - 0.3, min(bus.y0, head.y0), x_s + 0.3, max(bus.y1, head.y1))
    box(cell, "met2", x_s - 0.3, landings[0].center[1], x_s + 0.3, landings[1].center[1])

    # rd junctions joined along the column in met2, across columns in met3
    for j in (0, 2):
        via_stack(cell, "met1", "met2", x_rd, junctions[j].center[1], 0.6, 1.0)
    box(cell, "met2", x_rd - 0.3, junctions[0].center[1], x_rd + 0.3, junctions[2].center[1])
    rd_joins.setdefault(rd_net, []).append((x_rd, junctions[0].y1 + 0.5))
    label(junctions[0], rd_net)

    # the vss junction runs across the side to the mirror's tap
    tap = side_taps[0] if sign < 0 else side_taps[1]
    vss = junctions[1]
    box(cell, "met1", min(vss.x0, tap.terminal.x0), vss.y0, max(vss.x1, tap.terminal.x1), vss.y1)
for rd_net, points in rd_joins.items():
    if len(points) > 1:
        xs, y = [x for x, _ in points], points[0][1]
        for x in xs:
            via_stack(cell, "met2", "met3", x, y, 0.6, 0.6)
        box(cell, "met3", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
for sign in (-1, 1):
    lefts = [left for side, _, left, _, _ in rd_columns if side == sign]
    marker = Rect("rpm", min(lefts), Y_ROW0, max(lefts) + RES_WIDTH, Y_ROW0 + 3 * RES_PITCH_Y + RES_HEIGHT)
    for layer in ("rpm", "psdm"):
        box(cell, layer, *marker.grown(draw.RES_MARKER_ENCLOSURE).edges)
for net in ("s3", "s4", "s7", "s8"):
    label(mirror_buses[0][net], net)

# Isolated p-wells, M1 and M2 in A B B A with the cascodes round them in C D ... D C

well_kind, _, well_length, _ = device("M1")
well_width = max(device(name)[1] for island in ISLANDS for name in island)
island_fingers = split([name for island in ISLANDS for name in island])
gate_nets = ["inp", "inn", "cmi", "ge", "gf", "cmr"]
GATE_MARGIN = 0.65 + (len(gate_nets) - 1) * GATE_BUS_PITCH + GATE_BUS + 0.2
TAP_MARGIN = 0.76 + draw.TAP_WIDTH + draw.PTAP_NWELL_SPACE
holes, counts = [], iter(island_fingers)
for island in ISLANDS:
    segments = [draw.row_width(well_length, next(counts)) for _ in island]
    row = 2 * (draw.dummy_width(well_length) + draw.DIFF_SPACE) + sum(segments) + (len(island) - 1) * SEGMENT_GAP
    holes.append(snap(row + 2 * ISLAND_MARGIN))
hull_width = sum(holes) + (len(holes) - 1) * draw.NWELL_STRIP
hull_y = snap(top_tap.tap.y1 + 0.2 + draw.DNWELL_HOLE_ENCLOSURE + draw.NWELL_DNWELL_OVERLAP)
wells = draw.isolated_pwells(cell, snap(-hull_width / 2), hull_y, holes,
                             snap(GATE_MARGIN + well_width + TAP_MARGIN), tap_side="top")
row_bottom = snap(hull_y + GATE_MARGIN)
hull_top = wells.islands[0].hole.y1
ring_edge = snap(hull_top + draw.TAP_RING_INSET + draw.TAP_WIDTH)
dnw_ring_top = met1_rail((wells.ring.x0, wells.ring.x1, ring_edge, -1))
island_rows, counts = [], iter(island_fingers)
for island, hole in zip(ISLANDS, wells.islands):
    row = matched_row(island, hole.hole.x0 + ISLAND_MARGIN, row_bottom, "bottom", fingers=[next(counts) for _ in island],
                      end_gap=draw.DIFF_SPACE)
    for mos in row.dummies:
        tie_body(mos, hole.tap)
    for name, mos in row.segments:
        tie_down(mos.source, hole.tap, count=max(1, round(mos.source.width / 3)))
        island_rows.append((name, mos))
    label(hole.tap, NETS[island[0]][3])

# buses over the wells, drains below and sources above
pair = [mos for name, mos in island_rows if name in ("M1", "M2")]
pair_right = max(m.drain.x1 for m in pair) + 0.3
sample = island_rows[0][1]
# The followers' fingers are shorter than the cascodes', so the Y buses take the middle of the source straps.
drain_nets, source_nets = ["outp", "xp", "xn", "outn"], ["dp", "yn", "yp", "dn"]
port_ends = {"outp": [HALF_WIDTH - 0.4], "outn": [HALF_WIDTH - 0.4]}
well_buses = spread(drain_nets, sample.drain, own_spans(island_rows, "drain", drain_nets, port_ends))
well_buses |= spread(source_nets, sample.source, own_spans(island_rows, "source", source_nets))
for name, mos in island_rows:
    drop(mos.drain, well_buses[NETS[name][0]])
    drop(mos.source, well_buses[NETS[name][2]])
for net in ("xp", "xn", "yp", "yn", "dp", "dn"):
    label(well_buses[net], net)

# gate buses in the holes' lower margin; the steering gates come up from their drivers on the right
RCM_X = [snap(-rd_outer - 9.0), snap(-rd_outer - 5.5)]
RCR_X = [snap(RCM_X[0] - 7.5), snap(RCM_X[0] - 4.0)]
X_CMI = (snap(RCM_X[0] - 1.2), snap(rd_outer + 2.45))
X_CMR = (snap(RCR_X[0] + 0.5), snap(rd_outer + 1.2))
steering = {net: [mos.gate.x0 for name, mos in island_rows if NETS[name][1] == net] for net in ("ge", "gf")}
gate_spans = {"inp": (-HALF_WIDTH, pair_right), "inn": (-HALF_WIDTH, pair_right),
              "cmi": (X_CMI[0] - 0.4, X_CMI[1] + 0.4), "cmr": (X_CMR[0] - 0.4, X_CMR[1] + 0.4),
              "ge": (min(steering["ge"]), X_GE + 0.3), "gf": (min(steering["gf"]), X_GF + 0.3)}
well_gates = buses("met2", gate_nets, row_bottom - 0.65, -1, GATE_BUS, gate_spans, GATE_BUS_PITCH - GATE_BUS)
for name, mos in island_rows:
    for x in (mos.gate.x0 + 0.4, mos.gate.x1 - 0.4):
        gate_stub(mos.gate, well_gates[NETS[name][1]], x)
for net in ("cmi", "ge", "gf", "cmr"):
    label(well_gates[net], net)

# Rcm and the CMFB reference's pair in series segments, cmi and cmr at the bottom

rcm_width, rcm_length, rcm_segments = RCM
for xs, net, x_riser in ((RCM_X, "cmi", X_CMI[0]), (RCR_X, "cmr", X_CMR[0])):
    strips = [draw.res_high_po(cell, x, Y_ROW0, rcm_width, rcm_length, segments=rcm_segments) for x in xs]
    for resistor, end in zip(strips, ("inp", "inn")):
        x, y = resistor.b.center
        bus = well_gates[end]
        via_stack(cell, "met1", "met3", x, y, 0.6, 1.0)
        box(cell, "met3", x - 0.3, y, x + 0.3, bus.center[1])
        via_stack(cell, "met2", "met3", x, bus.center[1], 0.6, bus.height)
    low = strips[0].a.center[1]
    for resistor in strips:
        via_stack(cell, "met1", "met2", *resistor.a.center, 0.6, 1.0)
    box(cell, "met2", min(x_riser, strips[0].a.center[0]) - 0.3, low - 0.3,
        max(x_riser, strips[-1].a.center[0]) + 0.3, low + 0.3)
    via_stack(cell, "met2", "met3", x_riser, low, 0.6, 0.6)
    box(cell, "met3", x_riser - 0.3, low, x_riser + 0.3, well_gates[net].center[1])
    via_stack(cell, "met2", "met3", x_riser, well_gates[net].center[1], 0.6, GATE_BUS)

# CMFB pair, tail and bias diode, beside the right source resistors

cmfb_x = snap(rd_outer + 1.5)
mt3 = place("MT3", cmfb_x, Y_ROW0, "top")
mc5 = place("MC5", snap(mt3.diffusion.x1 + 1.0), Y_ROW0, "top")
pair_y = snap(mt3.gate.y1 + 1.6)
mc2 = place("MC2", cmfb_x, pair_y, "top")
mc1 = place("MC1", mc5.diffusion.x0, pair_y, "top")
for mos in (mt3, mc5):
    tie_down(mos.source, Rect("met1", mos.source.x0, vss_bottom.y0, mos.source.x1, vss_bottom.y1), 2,
             width=0.4)

# nbias diode and the tail's gate
contact = gate_contact(mt3.gate)
box(cell, "met2", mt3.drain.x0, mt3.drain.y0, mt3.drain.x1, contact.y1)
box(cell, "met1", mt3.gate.x0, mt3.gate.y0, mc5.gate.x1, mt3.gate.y1)

# tail to both sources
tail = box(cell, "met2", mc1.source.x0, mc5.drain.y0, mc1.source.x1, mc1.source.y1)
box(cell, "met2", mc2.source.x0, mc1.source.y0, mc1.source.x1, mc1.source.y1)
label(tail, "xcmfb_tail")

# drains and gates out to the trunks
cmfb_buses = {
    "vcmfb": box(cell, "met3", mc2.drain.x0, mc2.drain.y0, X_VCMFB + 0.3, mc2.drain.y0 + 0.5),
    "xcmfb_side": box(cell, "met3", mc1.drain.x0, mc1.drain.y1 - 0.5, X_SIDE + 0.3, mc1.drain.y1),
    "nbias": box(cell, "met3", mt3.drain.x0, mt3.drain.y0 + 0.3, X_NBIAS + 0.3, mt3.drain.y0 + 1.3),
}
drop(mc2.drain, cmfb_buses["vcmfb"])
drop(mc1.drain, cmfb_buses["xcmfb_side"])
drop(mt3.drain, cmfb_buses["nbias"])
gate_y = mc1.gate.center[1] + 0.2
via_stack(cell, "met1", "met3", mc1.gate.center[0], gate_y, 0.6, 0.6)
box(cell, "met1", mc1.gate.center[0] - 0.3, mc1.gate.y0, mc1.gate.center[0] + 0.3, gate_y + 0.3)
cmfb_buses["cmo"] = box(cell, "met3", mc1.gate.center[0] - 0.3, gate_y - 0.3, X_CMO + 0.3, gate_y + 0.3)
via_stack(cell, "met1", "met3", X_CMR[1], gate_y, 0.6, 0.6)
box(cell, "met1", X_CMR[1] - 0.3, mc2.gate.y0, mc2.gate.x1, gate_y + 0.3)
box(cell, "met3", X_CMR[1] - 0.3, gate_y, X_CMR[1] + 0.3, well_gates["cmr"].center[1])
via_stack(cell, "met2", "met3", X_CMR[1], well_gates["cmr"].center[1], 0.6, GATE_BUS)
label(cmfb_buses["xcmfb_side"], "xcmfb_side")
label(cmfb_buses["nbias"], "nbias")

# Middle band: the ladder switches in a well stacked on the followers' deep n-well, the resistor field
# round them, the Cs switches up the axis and the Cs capacitors over the field's sides

units = field_units()
y_field = snap(hull_top + 4.8)          # lower edge of pair 0, above the stem's gate buses
PAIR_PITCH = 2 * RES_PITCH_Y


def pair_y(pair):
    return snap(y_field + pair * PAIR_PITCH)


def middle_y(pair, slot):
    """A track along the middle of a pair, over the inner heads."""
    return snap(pair_y(pair) + RES_HEIGHT - draw.RES_HEAD + 0.45 + slot * TRACK_PITCH)


def via3(x, y):
    draw.cut(cell, "via3", snap(x - draw.VIA3 / 2), snap(y - draw.VIA3 / 2), draw.VIA3)


# Stem: every switch in two halves, mirror images about the axis, in one isolated p-well on rsc.
# The left half has tkn on its far strap and tkp on its near one, the right half the reverse.

STEM_HALF_GAP = 1.85
STEM_GATE_MARGIN = 0.65 + 3 * GATE_BUS_PITCH + GATE_BUS + 0.2
EXIT_X = snap(gap_x(STEM_COLUMNS) + 0.55)
stem_y = snap(y_field + 0.3)
switch_width = device(SWITCHES[0])[1]
half = library.new_cell("stem_half")
stem_left = []
cursor = -STEM_HALF_GAP
for name in SWITCHES:
    kind, finger_width, length, fingers = device(name)
    if fingers % 2 or finger_width != switch_width:
        raise ValueError(f"{name} needs an even count of fingers {switch_width} um wide")
    width = draw.row_width(length, fingers // 2)
    mos = draw.mos_row(half, kind, snap(cursor - width), stem_y, finger_width, length, fingers // 2,
                       gate_side="bottom", strap_width=strap_width(finger_width), well=False, half_columns=True)
    stem_left.append((name, mos))
    cursor = mos.diffusion.x0 - SEGMENT_GAP
stem_diffusion = draw.bounding([mos.diffusion for _, mos in stem_left])
box(half, "nsdm", *stem_diffusion.grown(draw.IMPLANT_ENCLOSURE).edges)
box(half, "lvtn", *stem_diffusion.grown(draw.LVTN_ENCLOSURE).edges)
cell.add(gdstk.Reference(half))
cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
stem_half_width = snap(-stem_diffusion.x0 + ISLAND_MARGIN)
stem = draw.isolated_pwells(cell, -stem_half_width, snap(stem_y - STEM_GATE_MARGIN), [2 * stem_half_width],
                            snap(STEM_GATE_MARGIN + switch_width + TAP_MARGIN), tap_side="top")
if stem.bounds.x1 > column_x(STEM_COLUMNS) + RES_WIDTH / 2:
    raise ValueError(f"the switches need {stem.bounds.x1:.2f} um each side of the axis")
label(stem.islands[0].tap, "rsc")
box(cell, "nsdm", stem.bounds.x0 + 0.4, hull_top + draw.TAP_RING_INSET - draw.IMPLANT_ENCLOSURE, stem.bounds.x1 - 0.4,
    stem.islands[0].hole.y0 - draw.TAP_RING_INSET + draw.IMPLANT_ENCLOSURE)

# Lines along the stem's lower margin, line0 lowest. Each runs out to the left as far as to its riser on the
# right, so that it passes the field's P and N sides alike and couples equally into both taps of a pair.
line_nets = ["line3", "line2", "line1", "line0"]
line_spans = {net: (-x - 0.3, x + 0.3) for net, x in zip(reversed(line_nets), X_LINES)}
line_buses = buses("met2", line_nets, stem_y - 0.65, -1, GATE_BUS, line_spans, GATE_BUS_PITCH - GATE_BUS)
for net, bus in line_buses.items():
    label(bus, net)

# taps: far buses on M_0's track slots, near buses over the near straps, crossed at the axis
# The crossings nest: tap k's tkn rises at x = h and its tkp turns down onto the right far bus at x = g.
stem_buses = {}
g = snap(0.4 + 0.65 * (len(SWITCHES) - 1) + 0.45)
for k, (name, mos) in enumerate(stem_left):
    tap_p, _, tap_n, _ = NETS[name]
    far = middle_y(0, SLOTS[0][tap_p])
    near = snap(stem_y + 0.45 + k * TRACK_PITCH)
    h = snap(0.4 + 0.65 * k)
    stem_buses[tap_p] = box(cell, "met3", g, far - 0.2, EXIT_X + 0.25, far + 0.2)
    stem_buses[tap_n] = box(cell, "met3", -EXIT_X - 0.25, far - 0.2, h + 0.15, far + 0.2)
    near_p = box(cell, "met3", stem_diffusion.x0, near - 0.2, -h + 0.19, near + 0.2)
    near_n = box(cell, "met3", h - 0.15, near - 0.2, -stem_diffusion.x0, near + 0.2)
    drop(mos.source, stem_buses[tap_n])
    drop(mos.drain, near_p)
    drop(flip(mos.source), stem_buses[tap_p])
    drop(flip(mos.drain), near_n)
    for gate in (mos.gate, flip(mos.gate)):
        for x in ((gate.x0 + 0.4, gate.x1 - 0.4) if gate.width > 1.4 else (gate.center[0],)):
            gate_stub(gate, line_buses[NETS[name][1]], x)

    # tkn rises in met3 at h, tkp crosses over in met4 from -h
    box(cell, "met3", h - 0.15, near - 0.2, h + 0.15, far + 0.2)
    via3(-h, near)
    box(cell, "met4", -h - 0.17, near - 0.2, -h + 0.17, far + 0.17)
    box(cell, "met4", -h - 0.17, far - 0.17, g + 0.37, far + 0.17)
    via3(g + 0.2, far)
    for net in (tap_p, tap_n):
        via_stack(cell, "met2", "met3", math.copysign(EXIT_X, stem_buses[net].center[0]), far, 0.4, 0.4)

# lines up over the stem in met4, then in along the axis to the Cs switches
SPINE_LINES = {"line0": -0.975, "line1": -0.325, "line2": 0.325, "line3": 0.975}
STEM_LINES = {"line0": -4.25, "line1": -3.4, "line2": 4.1, "line3": 4.95}
jog = {"line1": 0.4, "line2": 0.4, "line0": 1.15, "line3": 1.15}


def line_drop(x, y):
    """Cuts and small pads from a met4 line down to a met1 pad at (x, y)."""
    draw.cut(cell, "via1", snap(x - draw.VIA1 / 2), snap(y - draw.VIA1 / 2), draw.VIA1)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    draw.cut(cell, "via2", snap(x - draw.VIA2 / 2), snap(y - draw.VIA2 / 2), draw.VIA2)
    box(cell, "met3", x - 0.19, y - 0.46, x + 0.19, y + 0.19)
    via3(x, y)


spine_lines = {}
for net, x in STEM_LINES.items():
    bus = line_buses[net]
    via_stack(cell, "met2", "met4", x, bus.center[1], 0.34, bus.height)
    turn = snap(stem.bounds.y1 + jog[net])
    box(cell, "met4", x - 0.17, bus.center[1], x + 0.17, turn + 0.17)
    box(cell, "met4", min(x, SPINE_LINES[net]) - 0.17, turn - 0.17, max(x, SPINE_LINES[net]) + 0.17, turn + 0.17)
    spine_lines[net] = turn

# Cs capacitors: a column each side over the field, plates stacked down from the top

TAB_X, MIM_X1 = 18.0, 43.3                # the tabs under the vdd trunk, the plates short of the vcmfb trunk
mim_x0 = snap(TAB_X + draw.CAP_TAB + draw.CAPM_VIA2_SPACE)
mim_width = snap(MIM_X1 - mim_x0)
# The plates rise to 1.34 um under the vdd trunks' landing on the PMOS well's lower rail.
cmo_y = snap(pair_y(2) + RES_PITCH_Y + RES_HEIGHT - draw.RES_HEAD + 0.45)
ring_top = snap(pair_y(FIELD_PAIRS - 1) + PAIR_PITCH - draw.RES_SPACE + 0.5)
n_ring_y = snap(ring_top + draw.TAP_WIDTH + 0.6 + draw.NWELL_ENCLOSURE)
plate_top = snap(n_ring_y + draw.TAP_WIDTH / 2 - draw.PAD["met3"] / 2 - draw.CAPM_MET3_SPACE - 0.05)
columns_p = ["CS6P", "CS5P", "CS4P", "CS3P"]
plates, capms = {}, {}
for name in columns_p:
    w, l = CAPACITORS[name]
    width, length = mim_width, snap(w * l / mim_width)
    top = snap(plate_top - draw.CAPM_MET3_ENCLOSURE)
    capms[name] = Rect("capm", mim_x0, snap(top - length), snap(mim_x0 + width), top)
    plates[name] = capms[name].grown(draw.CAPM_MET3_ENCLOSURE, "met3")
    plate_top = snap(plates[name].y0 - draw.CAPM_MET3_SPACE)
for name in columns_p:
    for sign, other in ((1, name), (-1, name[:-1] + "N")):
        capm = capms[name] if sign > 0 else flip(capms[name])
        plate = plates[name] if sign > 0 else flip(plates[name])
        box(cell, "capm", *capm.edges)
        box(cell, "met3", *plate.edges)
        box(cell, "met4", *capm.grown(-draw.CAPM_MET4_INSET).edges)
        draw.cut_array(cell, "via3", capm.x0 + draw.CAPM_VIA3_INSET, capm.y0 + draw.CAPM_VIA3_INSET,
                       capm.x1 - draw.CAPM_VIA3_INSET, capm.y1 - draw.CAPM_VIA3_INSET, draw.VIA3, draw.VIA3_SPACE)
        tab = box(cell, "met3", *(Rect("met3", TAB_X, plate.y0, plate.x0 + 0.1, plate.y1) if sign > 0 else
                                  flip(Rect("met3", TAB_X, plate.y0, plates[name].x0 + 0.1, plate.y1))).edges)
        label(tab, f"c{other[2]}{'p' if sign > 0 else 'n'}")

# top plates joined down the column's inner edge to a met3 link onto Y, RSP1's line and the Y trunk
# The link sits low enough that its met1 landing in gap 1 clears the strip heads above it.
y_link = snap(plates[columns_p[-1]].y0 - draw.CAPM_MET3_SPACE - 0.65)
strip_x = snap(mim_x0 + draw.CAPM_MET4_INSET + 0.3)
y_links = {}
for sign, net in ((1, "yp"), (-1, "yn")):
    box(cell, "met4", sign * (strip_x - 0.3), y_link - 0.25, sign * (strip_x + 0.3), capms["CS6P"].y1 - draw.CAPM_MET4_INSET)
    via3(sign * strip_x, y_link)
    link = box(cell, "met3", sign * (gap_x(1) - 0.3), y_link - 0.2, sign * (strip_x + 0.25), y_link + 0.2)
    via_stack(cell, "met1", "met3", sign * gap_x(1), y_link, 0.32, 0.4)
    via3(sign * -X_YN, y_link)
    y_links[net] = link

# Cs switches up the axis, each beside its capacitors; ckp leaves by the near strap to the right and
# ckn by the far strap to the left, each past its holding device

SPINE_EXIT, RSC_RAIL, VSS_RAIL = 2.15, (2.4, 2.7), (2.47, 2.64)
spine, line_tops, holds = [], {}, []
for name in SWITCHES:
    switch = CS_SWITCHES[name]
    kind, finger_width, length, fingers = device(switch)
    plate = plates["CS" + switch[2] + "P"]
    width = draw.row_width(length, fingers)
    y = snap(min((plate.y0 + plate.y1 - finger_width) / 2, cmo_y - TRACK / 2 - 0.3 - finger_width))
    mos = draw.mos_row(cell, kind, snap(-width / 2), y, finger_width, length, fingers, gate_side="bottom",
                       well=False, half_columns=True)
    if not (plate.y0 + 0.2 <= mos.drain.center[1] and mos.source.center[1] <= plate.y1 - 0.2):
        raise ValueError(f"{switch} cannot reach the tabs of its capacitors")
    spine.append(mos)
    line = NETS[switch][1]
    x = SPINE_LINES[line]
    box(cell, "met1", min(mos.gate.x0, x - 0.16), mos.gate.y0, max(mos.gate.x1, x + 0.16), mos.gate.y1)
    line_drop(x, mos.gate.center[1])
    line_tops[line] = mos.gate.center[1]

    ck_p, _, ck_n, _ = NETS[switch]
    for sign, strap, net in ((1, mos.drain, ck_p), (-1, mos.source, ck_n)):
        y_hold = snap(strap.center[1] - 0.21)
        hold_kind, hold_w, hold_l = SMALL["CH"]
        hold_run = 2 * draw.DIFF_STRIP + hold_l
        hold_x = snap(mos.diffusion.x1 + draw.DIFF_SPACE) if sign > 0 else snap(mos.diffusion.x0 - draw.DIFF_SPACE - hold_run)
        hold = draw.small_mos(cell, hold_kind, hold_x, y_hold, hold_w, hold_l)
        holds.append(hold)
        ck_pad, rsc_pad = (hold.source, hold.drain) if sign > 0 else (hold.drain, hold.source)
        cx = ck_pad.center[0]
        box(cell, "met1", cx - 0.145, strap.center[1] - 0.175, cx + 0.145, strap.center[1] + 0.175)
        draw.cut(cell, "via1", cx - draw.VIA1 / 2, strap.center[1] - draw.VIA1 / 2, draw.VIA1)
        if sign > 0:
            box(cell, "met2", strap.x1 - 0.1, strap.y0, SPINE_EXIT + 0.25, strap.y1)
            box(cell, "met1", rsc_pad.x1 - 0.1, rsc_pad.y0, RSC_RAIL[1], rsc_pad.y1)
        else:
            box(cell, "met2", -SPINE_EXIT - 0.25, strap.y0, strap.x0 + 0.1, strap.y1)
            box(cell, "met1", -RSC_RAIL[1], rsc_pad.y0, rsc_pad.x0 + 0.1, rsc_pad.y1)
        via_stack(cell, "met2", "met3", sign * SPINE_EXIT, strap.center[1], 0.38, 0.4)
        wire = box(cell, "met3", sign * SPINE_EXIT - 0.2, strap.center[1] - 0.2, sign * (TAB_X + 0.3),
                   strap.center[1] + 0.2)
        label(wire, net)
        gate = hold.gate.center
        box(cell, "li1", min(gate[0], sign * VSS_RAIL[0]), gate[1] - 0.165, max(gate[0], sign * VSS_RAIL[0]),
            gate[1] + 0.165)
        box(cell, "nsdm", *draw.bounding([mos.diffusion, hold.diffusion]).grown(draw.IMPLANT_ENCLOSURE).edges)

# taps at both ends of the axis column, joined by the holding devices' gate rails in li1
spine_low = snap(min(m.gate.y0 for m in spine) - 0.45 - draw.TAP_WIDTH)
spine_high = snap(max(m.diffusion.y1 for m in spine) + 0.45)
for y in (spine_low, spine_high):
    tap = box(cell, "tap", -2.2, y, 2.2, y + draw.TAP_WIDTH)
    box(cell, "psdm", *tap.grown(draw.IMPLANT_ENCLOSURE).edges)
    for x in draw.cut_positions(-2.1, 2.1, draw.LICON, draw.LICON_SPACE):
        draw.cut(cell, "licon", x, y + 0.12, draw.LICON)
    box(cell, "li1", -VSS_RAIL[1], y + 0.12 - 0.08, VSS_RAIL[1], y + 0.29 + 0.08)
for sign in (1, -1):
    box(cell, "li1", sign * VSS_RAIL[0], spine_low + 0.04, sign * VSS_RAIL[1], spine_high + 0.37)

# rsc rails up the axis column, down to the stem's p-tap and over to the string's centre
rsc_tap = stem.islands[0].tap
rail_low = snap(stem.bounds.y1 + 0.3)
rsc_units = [name for name, (pair, _, _, _, inner) in units.items() if inner == "rsc"]
rsc_y = middle_y(units[rsc_units[0]][0], 4)
for sign in (1, -1):
    x0, x1 = sorted((sign * RSC_RAIL[0], sign * RSC_RAIL[1]))
    rail = box(cell, "met1", x0, rail_low, x1, max(rsc_y + 0.25, max(hold.diffusion.y1 for hold in holds)))
    x = snap((x0 + x1) / 2)
    via_stack(cell, "met1", "met2", x, rail_low + 0.2, 0.3, 0.4)
    box(cell, "met2", x - 0.19, rsc_tap.center[1], x + 0.19, rail_low + 0.2)
    via_stack(cell, "met1", "met2", x, rsc_tap.center[1], 0.3, draw.TAP_MET1)
    box(cell, "met1", min(x0, sign * column_x(1)), rsc_y - 0.25, max(x1, sign * column_x(1)), rsc_y + 0.25)
label(rail, "rsc")

# lines from their turns up the axis to the last Cs switch
for net, x in SPINE_LINES.items():
    box(cell, "met4", x - 0.17, spine_lines[net] - 0.17, x + 0.17, line_tops[net] + 0.2)

# Resistor field, both sides: each unit a column of two strips (half units two columns), its inner heads
# joined in met1, its outer heads joined by a line in the gap beside it

lines = {}
for name, (pair, columns, gap, outer, inner) in units.items():
    lx = gap_x(gap)
    for c in columns:
        left = snap(column_x(c) - RES_WIDTH / 2)
        lower, upper = [draw.res_high_po(cell, left, pair_y(pair) + j * RES_PITCH_Y, RES_WIDTH, RES_LENGTH)
                        for j in range(2)]
        box(cell, "met1", lower.b.x0, lower.b.y0, lower.b.x1, upper.a.y1)
        for head in (lower.a, upper.b):
            box(cell, "met1", min(head.x0, lx - 0.15), head.y0, max(head.x1, lx + 0.15), head.y1)
    lines.setdefault((outer, gap), set()).add(pair)
for (net, g), pair in TAP_LINES.items():
    for sign_net, sign_gap in ((net, g), (mirrored(net), -g - 1)):
        lines[(sign_net, sign_gap)].add(pair)
for (net, g), pairs in lines.items():
    if sorted(pairs) != list(range(min(pairs), max(pairs) + 1)):
        raise ValueError(f"the line of {net} in gap {g} skips a pair")
    low = snap(pair_y(min(pairs)) + draw.RES_LICON_END)
    if net in ("yp", "yn"):
        low = min(low, y_link)
    line = box(cell, "met1", gap_x(g) - 0.15, low, gap_x(g) + 0.15, pair_y(max(pairs)) + PAIR_PITCH - draw.RES_SPACE
               - draw.RES_LICON_END)
    lines[(net, g)] = line
    label(line, net)

# markers over each side's strips
for sign in (1, -1):
    for pairs, low, high in (((1, 2), 1, FIELD_COLUMNS), ((0, 1), STEM_COLUMNS + 1, FIELD_COLUMNS - 1)):
        x0, x1 = sorted((sign * (column_x(low) - RES_WIDTH / 2), sign * (column_x(high) + RES_WIDTH / 2)))
        y1 = pair_y(pairs[1]) + (PAIR_PITCH - draw.RES_SPACE if pairs == (1, 2) else 0.5)
        for layer in ("rpm", "psdm"):
            box(cell, layer, *Rect(layer, x0, pair_y(pairs[0]), x1, y1).grown(draw.RES_MARKER_ENCLOSURE).edges)
        if pairs == (1, 2):
            box(cell, "psdm", x0 - draw.RES_MARKER_ENCLOSURE, y1, x1 + draw.RES_MARKER_ENCLOSURE, y1 + 1.0)

# tracks along the pairs' middles, both sides on one slot
for pair, slots in enumerate(SLOTS):
    for right_net, slot in slots.items():
        for net in (right_net, mirrored(right_net)):
            y = middle_y(pair, slot)
            inner = [column_x(c) for name, (p, columns, _, _, i) in units.items() if p == pair and i == net
                     for c in columns]
            outer = [gap_x(g) for (n, g), line in lines.items() if n == net and line.y0 <= y <= line.y1]
            exits = [math.copysign(EXIT_X, stem_buses[net].center[0])] if pair == 0 and net in stem_buses else []
            xs = inner + outer + exits
            track = box(cell, "met2", min(xs) - 0.4, y - TRACK / 2, max(xs) + 0.4, y + TRACK / 2)
            label(track, net)
            for x in inner:
                via_stack(cell, "met1", "met2", x, y, 0.6, TRACK)
            for x in outer:
                via_stack(cell, "met1", "met2", x, y, 0.32, TRACK)

# cmo along the top heads, onto both RL halves' ends
cmo_columns = [column_x(c) for name, (p, columns, _, outer, _) in units.items() if outer == "cmo" for c in columns]
cmo_track = box(cell, "met2", min(cmo_columns) - 0.4, cmo_y - TRACK / 2, X_CMO + 0.4, cmo_y + TRACK / 2)
for x in cmo_columns:
    via_stack(cell, "met1", "met2", x, cmo_y, 0.6, TRACK)
label(cmo_track, "cmo")

# the outputs land on their RL ends' top heads, clear of cmo
out_y = snap(pair_y(2) + PAIR_PITCH - draw.RES_SPACE - draw.RES_LICON_END - 0.5)
for x in (X_OUTP, -X_OUTP):
    via_stack(cell, "met1", "met4", x, out_y, 0.6, 0.6)

# p-tap ring round everything below the PMOS well
p_ring = draw.tap_ring(cell, "p", -HALF_WIDTH, 0.0, HALF_WIDTH, ring_top + draw.TAP_WIDTH)
vss_rail = box(cell, "met2", -HALF_WIDTH, 0.0, HALF_WIDTH, draw.TAP_WIDTH)
for x in range(math.ceil(-HALF_WIDTH) + 1, math.floor(cmfb_x) - 1, 5):
    via_stack(cell, "met1", "met2", x, vss_bottom.center[1], 1.0, draw.TAP_MET1)

# PMOS band

if n_ring_y < snap(max(p_ring.tap.y1 + 0.6, wells.dnwell.y1 + draw.NWELL_DNWELL_SPACE) + draw.NWELL_ENCLOSURE):
    raise ValueError("the PMOS well comes too close to the isolated wells")
vdd_bottom = met1_rail((-HALF_WIDTH, HALF_WIDTH, n_ring_y, 1))

# lower row with its gate bars on top, the reference and bias cascodes under their sources
lower_top = snap(n_ring_y + draw.TAP_WIDTH + 1.0 + device("M5B")[1])
cascode_row = matched_row(CASCODE_ROW, -row_span(CASCODE_ROW) / 2, 0, "top", top=lower_top)
mr1_x = snap(-source_span / 2 - 1.0 - draw.row_width(*device("MR1")[2:]))
mt1_x = snap(mr1_x - 1.0 - draw.row_width(*device("MT1")[2:]))


def below(name, upper_x, upper_name):
    """A device of the lower row centred under one of the upper row."""
    kind, finger_width, length, fingers = device(name)
    x = upper_x + draw.row_width(*device(upper_name)[2:]) / 2 - draw.row_width(length, fingers) / 2
    return place(name, snap(x), lower_top - finger_width, "top")


mr2, mt2 = below("MR2", mr1_x, "MR1"), below("MT2", mt1_x, "MT1")
for mos in cascode_row.dummies:
    tie_body(mos, vdd_bottom)

# upper row with its gate bars at the bottom
upper_y = snap(lower_top + PAIR_CHANNEL)
source_row = matched_row(SOURCE_ROW, -source_span / 2, upper_y, "bottom")
mr1, mt1 = place("MR1", mr1_x, upper_y, "bottom"), place("MT1", mt1_x, upper_y, "bottom")
cmfb_load_row = matched_row(CMFB_LOAD_ROW, snap(source_span / 2 + 1.0), upper_y, "bottom")
upper_top = max(source_row.diffusion.y1, cmfb_load_row.diffusion.y1, mr1.diffusion.y1, mt1.diffusion.y1)

# ib between the rows, on the gates of both and on the reference diode
ib_bus = box(cell, "met2", mt1_x - 0.3, lower_top + WIDE_SPACE - 0.015, source_row.diffusion.x1,
             upper_y - WIDE_SPACE + 0.015)
for mos in [m for _, m in cascode_row.segments + source_row.segments] + [mr1, mt1, mr2, mt2]:
    gate_contact(mos.gate)
box(cell, "met2", mr2.drain.x0, mr2.drain.y0, mr2.drain.x1, ib_bus.y0 + 0.1)
label(ib_bus, "ib")

# CMFB load diodes
for _, mos in cmfb_load_row.segments:
    contact = gate_contact(mos.gate)
    box(cell, "met2", mos.drain.x0, contact.y0, mos.drain.x1, mos.drain.y1)

# n-tap strip over the upper row, for its sources and dummies
strip_y = snap(upper_top + 0.9)
strip_end = HALF_WIDTH - draw.TAP_WIDTH - 0.7
vdd_strip = draw.tap_strip(cell, "n", -strip_end, strip_y, strip_end, strip_y + draw.TAP_WIDTH, well=False)
box(cell, "met1", -HALF_WIDTH + draw.TAP_WIDTH / 2, vdd_strip.terminal.y0, HALF_WIDTH - draw.TAP_WIDTH / 2,
    vdd_strip.terminal.y1)
for row in (source_row, cmfb_load_row):
    for _, mos in row.segments:
        tie_down(mos.source, vdd_strip.terminal, count=max(1, round(mos.source.width / 4)))
    for mos in row.dummies:
        tie_body(mos, vdd_strip.terminal)
for mos in (mr1, mt1):
    tie_down(mos.source, vdd_strip.terminal, count=1)

# loads, vcmfb on their gates
load_y = snap(vdd_strip.tap.y1 + 1.1)
load_row = matched_row(LOAD_ROW, -row_span(LOAD_ROW) / 2, load_y, "bottom")

# The gate pads are joined in met1, so that vcmfb has met2 beside the output straps only where
# its trunk lands.
pads = [mos.gate for _, mos in load_row.segments]
box(cell, "met1", pads[0].x0, pads[0].y0, max(pads[-1].x1, X_VCMFB + 0.6), pads[0].y1)
gate_contact(Rect("met1", X_VCMFB - 0.6, pads[0].y0, X_VCMFB + 0.6, pads[0].y1))
vcmfb_bus = box(cell, "met2", X_VCMFB - 0.6, load_y - 0.7, X_VCMFB + 0.6, load_y - WIDE_SPACE + 0.015)
label(vcmfb_bus, "vcmfb")

# n-tap ring, its well and the vdd rail
n_ring_top = snap(load_row.diffusion.y1 + 0.9 + draw.TAP_WIDTH)
n_ring = draw.tap_ring(cell, "n", -HALF_WIDTH, n_ring_y, HALF_WIDTH, n_ring_top, well=False)
box(cell, "nwell", *n_ring.tap.grown(draw.NWELL_ENCLOSURE).edges)
vdd_top = met1_rail((-HALF_WIDTH, HALF_WIDTH, n_ring_top, -1))
for _, mos in load_row.segments:
    tie_down(mos.source, vdd_top, count=4)
for mos in load_row.dummies:
    tie_body(mos, vdd_top)
vdd_rail = box(cell, "met2", -HALF_WIDTH, n_ring_top - draw.TAP_WIDTH, HALF_WIDTH, n_ring_top)

# buses over the PMOS rows
load_buses = over_straps(load_row, "drain", ["outp", "outn"])
source_buses = over_straps(source_row, "drain", ["sp", "sn"])
cmfb_span = (cmfb_load_row.diffusion.x0, max(cmfb_load_row.diffusion.x1, X_SIDE + 0.4))
cmfb_load_buses = over_straps(cmfb_load_row, "drain", ["xcmfb_side", "vcmfb"], cmfb_span)
cascode_sources = over_straps(cascode_row, "drain", ["nbias", "sn", "sp"],
                              {"nbias": (mt2.drain.x0, X_NBIAS + 0.3)}, downward=True)
drop(mt2.drain, cascode_sources["nbias"])
cascode_drains = over_straps(cascode_row, "source", ["xp", "xn"])
for net in ("sp", "sn"):
    label(source_buses[net], net)
for net in ("outp", "outn"):
    label(load_buses[net], net)

# Trunks joining the bands

for sign in (-1, 1):
    d, y, x, out, s = ("dp", "yn", "xp", "outp", "sp") if sign < 0 else ("dn", "yp", "xn", "outn", "sn")
    x_d, x_y, x_x, x_out, x_s, x_vdd = (-sign * value for value in (X_DP, X_YN, X_XP, X_OUTP, X_SP, X_VDD))

    # mirror drains to the cascodes' sources
    trunk(x_d, mirror_buses[0][d].y0, well_buses[d].y1)
    for bus in (mirror_buses[0][d], mirror_buses[1][d], well_buses[d]):
        land(x_d, bus)

    # Y to the mirror, the follower, the string and the Cs columns
    trunk(x_y, mirror_buses[0][y].y0, y_links[y].y1 + 0.1)
    for bus in (mirror_buses[0][y], mirror_buses[1][y], well_buses[y]):
        land(x_y, bus)

    # X to the mirror's gates and both drains
    trunk(x_x, gate_buses[x].y0, cascode_drains[x].y1)
    for bus in (gate_buses[x], well_buses[x], cascode_drains[x]):
        land(x_x, bus)

    # outputs, past their RL ends
    trunk(x_out, well_buses[out].y0, load_buses[out].y1)
    for bus in (well_buses[out], load_buses[out]):
        land(x_out, bus)

    # between the current sources and their cascodes
    trunk(x_s, cascode_sources[s].y0, source_buses[s].y1)
    for bus in (cascode_sources[s], source_buses[s]):
        land(x_s, bus)

    # n-well ring of the isolated wells
    trunk(x_vdd, dnw_ring_top.y0, vdd_bottom.y1)
    for rail in (dnw_ring_top, vdd_bottom):
        via_stack(cell, "met1", "met4", x_vdd, rail.center[1], TRUNK, draw.TAP_MET1)

# reference and bias cascodes
for upper, lower, net in ((mr1, mr2, "pr"), (mt1, mt2, "pt")):
    x = lower.source.center[0]
    trunk(x, lower.source.y0, upper.drain.y1)
    for strap in (lower.source, upper.drain):
        via_stack(cell, "met2", "met4", x, strap.center[1], TRUNK, strap.height)
    label(lower.source, net)

# ib from the top edge
ib_trunk = trunk(X_IB, ib_bus.y0, n_ring_top + 0.6)
land(X_IB, ib_bus)

# CC over the loads' sources, clear of their drain buses, its plates out to the CMFB trunks on the right
cc_w, cc_l = CAPACITORS["CC"]
cc_y0 = snap(max(load_buses[net].y1 for net in ("outp", "outn")) + draw.CAPM_MET3_SPACE + draw.CAPM_MET3_ENCLOSURE)
cc_y1 = snap(load_row.diffusion.y1)
cc_x0 = 1.5
cc_x1 = snap(cc_x0 + cc_w * cc_l / (cc_y1 - cc_y0))
cc_capm = box(cell, "capm", cc_x0, cc_y0, cc_x1, cc_y1)
cc_plate = box(cell, "met3", *cc_capm.grown(draw.CAPM_MET3_ENCLOSURE).edges)
cc_top = box(cell, "met4", *cc_capm.grown(-draw.CAPM_MET4_INSET).edges)
draw.cut_array(cell, "via3", cc_x0 + draw.CAPM_VIA3_INSET, cc_y0 + draw.CAPM_VIA3_INSET, cc_x1 - draw.CAPM_VIA3_INSET,
               cc_y1 - draw.CAPM_VIA3_INSET, draw.VIA3, draw.VIA3_SPACE)
cc_middle = snap((cc_y0 + cc_y1) / 2)
cc_bottom = box(cell, "met3", cc_plate.x1 - 0.1, cc_middle - 1.5, X_CMO + 0.3, cc_middle - 0.9)
box(cell, "met4", cc_top.x1 - 0.1, cc_middle + 0.5, X_VCMFB + 0.3, cc_middle + 1.1)
cc_vcmfb = Rect("met4", X_VCMFB - 0.3, cc_middle + 0.5, X_VCMFB + 0.3, cc_middle + 1.1)

# CMFB nets down the right side
for x, net, upper in ((X_VCMFB, "vcmfb", [cmfb_load_buses["vcmfb"], vcmfb_bus, cc_vcmfb]),
                      (X_NBIAS, "nbias", [cascode_sources["nbias"]]),
                      (X_SIDE, "xcmfb_side", [cmfb_load_buses["xcmfb_side"]]),
                      (X_CMO, "cmo", [cmo_track, cc_bottom])):
    reached = [cmfb_buses[net]] + upper
    trunk(x, min(bus.y0 for bus in reached), max(bus.y1 for bus in reached))
    for bus in reached:
        if bus.layer != "met4":
            land(x, bus)

# Select inputs: each an inverter on vdd over a weak pull-down, and the two steering drivers on cmi,
# in columns left to right: gf driver, ge driver, sel_n4, sel_n5, sel_n0 to sel_n3

SELECT_COLUMNS = ["GF", "GE", 4, 5, 0, 1, 2, 3]
sel_y = 15.2
ntap = draw.tap_strip(cell, "n", SELECT_X - 0.5, sel_y, SELECT_X + 7 * SELECT_PITCH + 0.8, sel_y + draw.TAP_WIDTH,
                      well=False)
y_p = snap(ntap.tap.y1 + 0.3)
y_n = snap(y_p + 1.9)
box(cell, "nwell", ntap.tap.x0 - draw.NWELL_ENCLOSURE, sel_y - draw.NWELL_ENCLOSURE,
    ntap.tap.x1 + draw.NWELL_ENCLOSURE, y_p + 1.5)
ptap = draw.tap_strip(cell, "p", SELECT_X - 0.5, snap(y_n + 0.95), SELECT_X + 7 * SELECT_PITCH + 0.8,
                      snap(y_n + 0.95 + draw.TAP_WIDTH))
box(cell, "met1", ptap.terminal.x1 - 0.1, ptap.terminal.y0, HALF_WIDTH - draw.TAP_WIDTH / 2, ptap.terminal.y1)
y_pd = snap(ptap.tap.y1 + 0.3)
X_VDD_SELECT = 35.0

select = {}
for k, role in enumerate(SELECT_COLUMNS):
    x = snap(SELECT_X + k * SELECT_PITCH)
    driver = isinstance(role, str)
    kind_p, w_p, l_p = SMALL["GP" if driver else "SELP"]
    kind_n, w_n, l_n = SMALL["GN" if driver else "SELN"]
    p = draw.small_mos(cell, kind_p, x, y_p, w_p, l_p, pad=None, reach=snap(1.24 - w_p), well=False)
    n = draw.small_mos(cell, kind_n, x, y_n, w_n, l_n, pad="low", pad_shift=-0.45)

    # drains joined in li1 up the gap, sources down to the n-tap and up to the p-tap
    drain_x = p.drain.center[0]
    box(cell, "li1", drain_x - 0.085, p.diffusion.y1 - 0.1, drain_x + 0.085, n.diffusion.y0 + 0.1)
    source_x = n.source.center[0]
    box(cell, "li1", source_x - 0.085, n.diffusion.y1 - 0.1, source_x + 0.085, ptap.tap.y0 + 0.2)
    if not driver:
        box(cell, "li1", source_x - 0.085, ntap.tap.y1 - 0.2, source_x + 0.085, p.diffusion.y0 + 0.1)
    select[role] = (x, p, n)

    # weak pull-down above, its gate on vdd, its source on the p-tap and its drain on the input
    if not driver:
        kind_d, w_d, l_d = SMALL["SELD"]
        down = draw.small_mos(cell, kind_d, snap(x - 0.295), y_pd, w_d, l_d, pad="high", vertical=True)
        box(cell, "li1", down.source.x0 + 0.06, ptap.tap.y0 + 0.2, down.source.x1 - 0.06, down.source.y1)
        select[role] = (x, p, n, down)

# supply: vdd up to the isolated wells' ring, the pull-downs' gates on it; cmi to the drivers' sources
vdd_riser = box(cell, "met2", X_VDD_SELECT - 0.15, ntap.terminal.y0, X_VDD_SELECT + 0.15, wells.ring.center[1] + 0.15)
box(cell, "met1", X_VDD_SELECT - 0.2, ntap.terminal.y0, ntap.terminal.x0 + 0.1, ntap.terminal.y1)
via_stack(cell, "met1", "met2", X_VDD_SELECT, ntap.terminal.center[1], 0.3, draw.TAP_MET1)
via_stack(cell, "met1", "met2", X_VDD_SELECT, wells.ring.center[1], 0.3, draw.TAP_MET1)
gate_row = [select[role][3].gate for role in SELECT_COLUMNS if not isinstance(role, str)]
box(cell, "met1", X_VDD_SELECT - 0.2, gate_row[0].y0, gate_row[-1].x1, gate_row[0].y1)
via_stack(cell, "met1", "met2", X_VDD_SELECT, gate_row[0].center[1], 0.3, gate_row[0].height)
cmi_y = select["GF"][1].source.center[1]
box(cell, "met2", X_CMI[1] - 0.19, cmi_y - 0.19, select["GE"][1].source.center[0] + 0.19, cmi_y + 0.19)
via_stack(cell, "met2", "met3", X_CMI[1], cmi_y, 0.38, 0.38)
box(cell, "met3", X_CMI[1] - 0.3, cmi_y - 0.19, X_CMI[1] + 0.3, well_gates["cmi"].center[1])
via_stack(cell, "met2", "met3", X_CMI[1], well_gates["cmi"].center[1], 0.6, GATE_BUS)
for role in ("GF", "GE"):
    pad = select[role][1].source
    box(cell, "met1", pad.x0, cmi_y - 0.175, pad.x1, cmi_y + 0.175)
    draw.cut(cell, "via1", pad.center[0] - draw.VIA1 / 2, cmi_y - draw.VIA1 / 2, draw.VIA1)


def riser(x, y0, y1):
    """A met2 riser with via1 onto met1 at y0."""
    draw.cut(cell, "via1", snap(x - draw.VIA1 / 2), snap(y0 - draw.VIA1 / 2), draw.VIA1)
    return box(cell, "met2", x - 0.13, min(y0, y1) - 0.16, x + 0.13, max(y0, y1) + 0.16)


# steering gates up into the islands' gate buses
for role, net in (("GF", "gf"), ("GE", "ge")):
    n = select[role][2]
    x = n.drain.center[0]
    box(cell, "met1", n.drain.x0, n.drain.center[1] - 0.175, n.drain.x1, n.drain.center[1] + 0.175)
    riser(x, n.drain.center[1], well_gates[net].center[1])
    via_stack(cell, "met1", "met2", x, well_gates[net].center[1], 0.26, GATE_BUS)

# inputs: pull-down drain to the inverter's gate, and out to the pin at the right edge in met3
pins = {}
for k, role in enumerate(SELECT_COLUMNS):
    if isinstance(role, str):
        continue
    x, p, n, down = select[role]
    gate = n.gate
    top = down.drain.center[1]
    riser(gate.center[0], gate.center[1], top)
    box(cell, "met1", min(gate.center[0] - 0.16, down.drain.x0), top - 0.16, max(gate.center[0] + 0.16, down.drain.x1),
        top + 0.16)
    draw.cut(cell, "via1", snap(gate.center[0] - draw.VIA1 / 2), snap(top - draw.VIA1 / 2), draw.VIA1)
    y_pin = snap(top - (len(SELECT_COLUMNS) - 1 - k) * 0.85)
    via_stack(cell, "met2", "met3", gate.center[0], top, 0.38, 0.38)
    box(cell, "met3", gate.center[0] - 0.19, y_pin - 0.2, gate.center[0] + 0.19, top)
    pins[f"sel_n{role}"] = box(cell, "met3", gate.center[0] - 0.19, y_pin - 0.2, HALF_WIDTH, y_pin + 0.2)

# outputs: line0 to line3 up to the stem's lane, line4 and line5 over to the drivers' gates
for k, role in enumerate(SELECT_COLUMNS):
    if isinstance(role, str):
        continue
    x, p, n, down = select[role]
    x_drain = n.drain.center[0]
    box(cell, "met1", n.drain.x0, n.drain.center[1] - 0.175, n.drain.x1, n.drain.center[1] + 0.175)
    if role < 4:
        turn = snap(down.drain.y1 + 0.5 + role * 0.45)
        riser(x_drain, n.drain.center[1], turn)
        target = X_LINES[role]
        box(cell, "met2", min(x_drain, target) - 0.13, turn - 0.13, max(x_drain, target) + 0.13, turn + 0.13)
        box(cell, "met2", target - 0.13, turn, target + 0.13, line_buses[f"line{role}"].y1)
    else:
        drv = select["GE" if role == 4 else "GF"][2].gate
        level = drv.center[1] if role == 4 else snap(y_n + 0.9)
        riser(x_drain, n.drain.center[1], level)
        via_stack(cell, "met2", "met3", x_drain, level, 0.38, 0.38)
        box(cell, "met3", drv.center[0] - 0.19, level - 0.19, x_drain + 0.19, level + 0.19)
        box(cell, "met3", drv.center[0] - 0.19, drv.center[1] - 0.19, drv.center[0] + 0.19, level + 0.19)
        via_stack(cell, "met1", "met3", drv.center[0], drv.center[1], 0.32, 0.32)
        label(Rect("met3", drv.center[0] - 0.19, level - 0.19, x_drain + 0.19, level + 0.19), f"line{role}")

# Ports

for net in ("inp", "inn"):
    draw.port(cell, Rect("met2", -HALF_WIDTH, well_gates[net].y0, -HALF_WIDTH + 1.0, well_gates[net].y1), net)
for net in ("outp", "outn"):
    draw.port(cell, Rect("met3", HALF_WIDTH - 1.0, well_buses[net].y0, HALF_WIDTH, well_buses[net].y1), net)
for net, pin in pins.items():
    draw.port(cell, Rect("met3", HALF_WIDTH - 1.0, pin.y0, HALF_WIDTH, pin.y1), net)
draw.port(cell, Rect("met4", ib_trunk.x0, ib_trunk.y1 - 0.6, ib_trunk.x1, ib_trunk.y1), "ib")
draw.port(cell, vdd_rail, "vdd")
draw.port(cell, vss_rail, "vss")

# Move the lower-left corner to the origin and write

edge = HALF_WIDTH + draw.NWELL_ENCLOSURE
outline = Rect("outline", -edge, 0.0, edge, ib_trunk.y1)
top = library.new_cell("postamp_cell")
top.add(gdstk.Reference(cell, (-outline.x0, -outline.y0)))
top.flatten()
library.remove(cell)
library.remove(half)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT.relative_to(ROOT)}: {outline.width:.2f} x {outline.height:.2f} um, "
      f"{outline.width * outline.height:.0f} um2")
