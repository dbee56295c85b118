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
    "M1": ("nfet_01v8", 13.5, 0.35, 12),
    "M2": ("nfet_01v8", 13.5, 0.35, 12),
    "M11": ("nfet_01v8", 13.5, 0.35, 24),
    "M12": ("nfet_01v8", 13.5, 0.35, 24),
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
}
UNIT_FINGERS = 2                        # of a mirror unit

# res_high_po strips, all of one size (an RL or Rs unit is two in parallel)
RES_WIDTH, RES_LENGTH = 5.73, 2.2
RD_STRIPS = {"RD3": 4, "RD4": 4, "RD7": 8, "RD8": 8}
RL_UNITS, RS_UNITS = 8, 5
RCM = (0.35, 34.0, 3)                   # width, length, segments

# MIM capacitors, w and l
CAPACITORS = {"CSA": (15.0, 8.0), "CSB": (15.0, 8.0), "CC": (17.0, 17.0)}

# drain, gate, source, body
NETS = {
    "M1": ("xp", "inp", "yp", "yp"),
    "M2": ("xn", "inn", "yn", "yn"),
    "M11": ("outp", "cmi", "dp", "dp"),
    "M12": ("outn", "cmi", "dn", "dn"),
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
    "MC2": ("vcmfb", "cmi", "xcmfb_tail", "vss"),
    "MC5": ("xcmfb_tail", "nbias", "vss", "vss"),
    "MC3": ("xcmfb_side", "xcmfb_side", "vdd", "vdd"),
    "MC4": ("vcmfb", "vcmfb", "vdd", "vdd"),
}

# The cascodes' drains take the far strap from the gate bar, next to the X trunks coming up from
# below, so that their sources face the current sources across the channel.
FAR_DRAINS = {"M5B", "M6B"}

# Matched rows, left to right
LOAD_ROW = ["M9", "M10", "M10", "M9"]
SOURCE_ROW = ["M5A", "M6A", "M6A", "M5A"]
CASCODE_ROW = ["M5B", "M6B", "M6B", "M5B"]
CMFB_LOAD_ROW = ["MC3", "MC4", "MC4", "MC3"]
WELL_ROW = ["M11", "M12", "M1", "M2", "M2", "M1", "M12", "M11"]   # C D A B B A D C

# RL and Rs array, left to right, with a dummy (D) at each end and each unit named by its chain
# (P for RLP, N for RLN, S for Rs) and its place in that chain
ARRAY = "D P3 P2 S4 P1 S5 P4 S3 N4 S1 N1 S2 N2 N3 D".split()
CHAINS = {"P": ("outp", "rlp", "cmo"), "N": ("outn", "rln", "cmo"), "S": ("yp", "rs", "yn")}

# Spacing, um
SEGMENT_GAP = 0.6                       # diffusion to diffusion inside a matched row
UNIT_PITCH = 2.6                        # mirror units
MIRROR_CHANNEL = 2.9                    # between the mirror rows, for the xp and xn buses
PAIR_CHANNEL = 1.6                      # between the PMOS rows whose gate bars face each other
WIDE_SPACE = 0.3                        # met1 and met2 beside shapes over 3 um wide
TRUNK = 0.6                             # met4 columns
SIGNAL_BUS = 0.6                        # met3 buses over straps, narrow against coupling
TRACK = 0.5                             # met2 tracks of the resistor array
TRACK_PITCH = 0.85
INNER_SLOTS = 5                         # tracks between the array's rows, the top one kept for yn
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
CC_X = 21.0                             # left edge of CC's capm, clear of the outn trunk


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


def matched_row(order, x, y, gate_side, top=None, gap=SEGMENT_GAP):
    """Segments of like devices side by side with a dummy at each end; top sets the gate-side edge."""
    kind, finger_width, length, _ = device(order[0])
    if any(device(name)[:3] != (kind, finger_width, length) for name in order):
        raise ValueError(f"{order} mixes devices")
    y = y if top is None else top - finger_width
    row = Row(segments=[])
    row.dummies.append(draw.dummy_finger(cell, kind, snap(x), y, finger_width, length, gate_side, well=False))
    cursor = snap(x + draw.dummy_width(length) + gap)
    for name, fingers in zip(order, split(order)):
        mos = place(name, cursor, y, gate_side, fingers)
        row.segments.append((name, mos))
        cursor = snap(mos.diffusion.x1 + gap)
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


def chain_terminals():
    """{node: [(column, level)]} of the RL and Rs array, columns counted from its centre.

    A unit's outer heads are one terminal and its inner heads the other. The units
    of a chain alternate outer-in and inner-in, so every link stays on one level.
    """
    if sum(t[0] in "PN" for t in ARRAY) != RL_UNITS or sum(t[0] == "S" for t in ARRAY) != RS_UNITS:
        raise ValueError("ARRAY disagrees with the unit counts")
    found = {}
    for index, token in enumerate(ARRAY):
        if token == "D":
            continue
        chain, k = token[0], int(token[1:])
        start, inner, end = CHAINS[chain]
        length = sum(t[0] == chain for t in ARRAY)
        ends = (start if k == 1 else f"{inner}{k - 1}", end if k == length else f"{inner}{k}")
        levels = ("outer", "inner") if k % 2 else ("inner", "outer")
        for node, level in zip(ends, levels):
            found.setdefault(node, []).append((index - len(ARRAY) // 2, level))
    return found


def column_x(c):
    return snap(c * RES_PITCH_X)


# Cell, drawn about its vertical axis and moved to the origin at the end

library = draw.library("postamp_cell")
cell = library.new_cell("postamp_cell_body")

# outer edge of both tap rings, set by the widest rows
source_span = row_span(SOURCE_ROW)
HALF_WIDTH = snap(max(row_span(LOAD_ROW) / 2, source_span / 2 + 1.0 + row_span(CMFB_LOAD_ROW),
                      len(ARRAY) / 2 * RES_PITCH_X, X_CMO + 1.0) + RING_GAP + draw.TAP_WIDTH)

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
rd_inner = snap(max(tap_x + draw.TAP_WIDTH + 1.0, -X_XP + 1.0))   # clear of the xp and xn buses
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

# Isolated p-wells, M1 and M2 in A B B A with M11 and M12 round them in C D ... D C

well_kind, well_width, well_length, _ = device("M1")
well_fingers = split(WELL_ROW)
gate_nets = ["inp", "inn", "cmi"]
GATE_MARGIN = 0.65 + (len(gate_nets) - 1) * GATE_BUS_PITCH + GATE_BUS + 0.2
TAP_MARGIN = 0.76 + draw.TAP_WIDTH + draw.PTAP_NWELL_SPACE
holes = [draw.row_width(well_length, count, dummies=True) + 2 * ISLAND_MARGIN for count in well_fingers]
hull_width = sum(holes) + (len(holes) - 1) * draw.NWELL_STRIP
hull_y = snap(top_tap.tap.y1 + 0.2 + draw.DNWELL_HOLE_ENCLOSURE + draw.NWELL_DNWELL_OVERLAP)
wells = draw.isolated_pwells(cell, snap(-hull_width / 2), hull_y, holes,
                             snap(GATE_MARGIN + well_width + TAP_MARGIN), tap_side="top")
row_bottom = snap(hull_y + GATE_MARGIN)
hull_top = wells.islands[0].hole.y1
ring_edge = snap(hull_top + draw.TAP_RING_INSET + draw.TAP_WIDTH)
dnw_ring_top = met1_rail((wells.ring.x0, wells.ring.x1, ring_edge, -1))
island_rows = []
for name, fingers, island in zip(WELL_ROW, well_fingers, wells.islands):
    mos = draw.mos_row(cell, well_kind, island.hole.x0 + ISLAND_MARGIN, row_bottom, well_width, well_length,
                       fingers, dummies=True, gate_side="bottom", strap_width=strap_width(well_width),
                       half_columns=True)
    tie_body(mos, island.tap)
    tie_down(mos.source, island.tap, count=3)
    island_rows.append((name, mos))
    label(island.tap, NETS[name][3])

# buses over the wells, drains below and sources above
pair = [mos for name, mos in island_rows if name in ("M1", "M2")]
pair_right = max(m.drain.x1 for m in pair) + 0.3
sample = island_rows[0][1]
drain_nets, source_nets = ["outp", "xp", "xn", "outn"], ["yn", "dp", "dn", "yp"]
port_ends = {"outp": [HALF_WIDTH - 0.4], "outn": [HALF_WIDTH - 0.4]}
well_buses = spread(drain_nets, sample.drain, own_spans(island_rows, "drain", drain_nets, port_ends))
well_buses |= spread(source_nets, sample.source, own_spans(island_rows, "source", source_nets))
for name, mos in island_rows:
    drop(mos.drain, well_buses[NETS[name][0]])
    drop(mos.source, well_buses[NETS[name][2]])
for net in ("xp", "xn", "yp", "yn", "dp", "dn"):
    label(well_buses[net], net)

# gate buses in the holes' lower margin
RCM_X = [snap(-rd_outer - 9.0), snap(-rd_outer - 5.5)]
X_CMI = (snap(RCM_X[0] - 1.2), snap(rd_outer + 2.45))
gate_spans = {"inp": (-HALF_WIDTH, pair_right), "inn": (-HALF_WIDTH, pair_right),
              "cmi": (X_CMI[0] - 0.4, X_CMI[1] + 0.4)}
well_gates = buses("met2", gate_nets, row_bottom - 0.65, -1, GATE_BUS, gate_spans, GATE_BUS_PITCH - GATE_BUS)
for name, mos in island_rows:
    for x in (mos.gate.x0 + 0.4, mos.gate.x1 - 0.4):
        gate_stub(mos.gate, well_gates[NETS[name][1]], x)
label(well_gates["cmi"], "cmi")

# Rcm in series segments, cmi at the bottom

rcm_width, rcm_length, rcm_segments = RCM
rcm = [draw.res_high_po(cell, x, Y_ROW0, rcm_width, rcm_length, segments=rcm_segments) for x in RCM_X]
for resistor, net in zip(rcm, ("inp", "inn")):
    x, y = resistor.b.center
    bus = well_gates[net]
    via_stack(cell, "met1", "met3", x, y, 0.6, 1.0)
    box(cell, "met3", x - 0.3, y, x + 0.3, bus.center[1])
    via_stack(cell, "met2", "met3", x, bus.center[1], 0.6, bus.height)
low = rcm[0].a.center[1]
for resistor in rcm:
    via_stack(cell, "met1", "met2", *resistor.a.center, 0.6, 1.0)
box(cell, "met2", X_CMI[0] - 0.3, low - 0.3, rcm[-1].a.center[0] + 0.3, low + 0.3)
via_stack(cell, "met2", "met3", X_CMI[0], low, 0.6, 0.6)
box(cell, "met3", X_CMI[0] - 0.3, low, X_CMI[0] + 0.3, well_gates["cmi"].center[1])
via_stack(cell, "met2", "met3", X_CMI[0], well_gates["cmi"].center[1], 0.6, GATE_BUS)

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
via_stack(cell, "met1", "met3", X_CMI[1], gate_y, 0.6, 0.6)
box(cell, "met1", mc2.gate.x0, mc2.gate.y0, X_CMI[1] + 0.3, gate_y + 0.3)
box(cell, "met3", X_CMI[1] - 0.3, gate_y, X_CMI[1] + 0.3, well_gates["cmi"].center[1])
via_stack(cell, "met2", "met3", X_CMI[1], well_gates["cmi"].center[1], 0.6, GATE_BUS)
label(cmfb_buses["xcmfb_side"], "xcmfb_side")
label(cmfb_buses["nbias"], "nbias")

# Middle band, RL and Rs in one array with a unit in each column and one of its strips in each row

terminals = chain_terminals()
cs_width, cs_length = CAPACITORS["CSA"]
cs_half = snap((2 * draw.CAP_TAB + draw.CAPM_VIA2_SPACE + cs_width + draw.CAPM_MET3_ENCLOSURE
                + draw.CAPM_MET3_SPACE) / 2)   # tab to island, so that the mirrored CSB lines up
cc_tab = CC_X - draw.CAPM_VIA2_SPACE - draw.CAP_TAB / 2
reaches = {"outp": [X_OUTP], "outn": [-X_OUTP], "cmo": [cc_tab, X_CMO]}

# tracks for outer links above and below the array, inner ones between its rows
tracks = {"outer": [], "inner": []}
for net, places in terminals.items():
    xs = [column_x(c) for c, _ in places] + reaches.get(net, [])
    if len(xs) > 1:
        tracks[places[0][1]].append([net, min(xs) - 0.4, max(xs) + 0.4, None])
for found in tracks.values():
    ends = []
    for track in sorted(found, key=lambda t: t[1]):
        slot = next((i for i, end in enumerate(ends) if end + 0.4 < track[1]), len(ends))
        ends[slot:slot + 1] = [track[2]]
        track[3] = slot
outer_tracks = max((t[3] for t in tracks["outer"]), default=-1) + 1
if max((t[3] for t in tracks["inner"]), default=-1) + 2 > INNER_SLOTS:
    raise ValueError("too many inner links")
edge_room = 0.45 + (outer_tracks - 1) * TRACK_PITCH + TRACK / 2
array_y = snap(max(wells.bounds.y1 + 0.9, dnw_ring_top.y1 + 0.6 + edge_room) + 0.2)
array_top = snap(array_y + 2 * RES_HEIGHT + draw.RES_SPACE)
array_center = snap((array_y + array_top) / 2)


def track_y(level, slot, edge=None):
    if level == "inner":
        return snap(array_y + RES_HEIGHT - draw.RES_HEAD + 0.45 + slot * TRACK_PITCH)
    if edge == "bottom":
        return snap(array_y - 0.45 - slot * TRACK_PITCH)
    return snap(array_top + 0.45 + slot * TRACK_PITCH)


# outer heads joined down the gap on the left, inner heads between the rows
array_columns = {}
for index, token in enumerate(ARRAY):
    c = index - len(ARRAY) // 2
    left = snap(column_x(c) - RES_WIDTH / 2)
    lower, upper = [draw.res_high_po(cell, left, array_y + j * RES_PITCH_Y, RES_WIDTH, RES_LENGTH)
                    for j in range(2)]
    if token == "D":
        cover = box(cell, "met1", lower.a.x0, lower.a.y0, lower.a.x1, upper.b.y1)
        edge = math.copysign(HALF_WIDTH - draw.TAP_WIDTH / 2, c)
        box(cell, "met1", min(edge, cover.x0), array_center - 0.5, max(edge, cover.x1), array_center + 0.5)
        continue
    inner = box(cell, "met1", lower.b.x0, lower.b.y0, lower.b.x1, upper.a.y1)
    line = snap(left - draw.RES_SPACE / 2)
    box(cell, "met1", line - 0.15, lower.a.y0, line + 0.15, upper.b.y1)
    box(cell, "met1", line - 0.15, lower.a.y0, lower.a.x0 + 0.1, lower.a.y1)
    box(cell, "met1", line - 0.15, upper.b.y0, upper.b.x0 + 0.1, upper.b.y1)
    array_columns[c] = (lower, upper, inner)
strips_left = column_x(-(len(ARRAY) // 2)) - RES_WIDTH / 2
marker = Rect("rpm", strips_left, array_y, -strips_left, array_top)
for layer in ("rpm", "psdm"):
    box(cell, layer, *marker.grown(draw.RES_MARKER_ENCLOSURE).edges)

# Outer tracks are drawn on both edges, so that the array is alike under CSA and CSB.
array_tracks = {}
for level, found in tracks.items():
    for net, x0, x1, slot in found:
        for edge in (("bottom", "top") if level == "outer" else (None,)):
            y = track_y(level, slot, edge)
            array_tracks.setdefault(net, []).append(box(cell, "met2", x0, y - TRACK / 2, x1, y + TRACK / 2))
            for c, _ in terminals[net]:
                lower, upper, inner = array_columns[c]
                x = column_x(c)
                if edge == "bottom":
                    box(cell, "met1", x - 0.15, y, x + 0.15, lower.a.y1)
                elif edge == "top":
                    box(cell, "met1", x - 0.15, upper.b.y0, x + 0.15, y)
                via_stack(cell, "met1", "met2", x, y, 0.6, TRACK)
for net, drawn in array_tracks.items():
    if net not in ("outp", "outn"):
        label(drawn[0], net)

# Cs as CSA above a mirrored CSB, so that yn joins on the left and yp on the right
cs_gap = 1.5
cs_low = snap(array_center - cs_gap / 2 - draw.CAPM_MET3_ENCLOSURE - cs_length)
cs_high = snap(array_center + cs_gap / 2 + draw.CAPM_MET3_ENCLOSURE)
cs_x = snap(-cs_half + draw.CAP_TAB + draw.CAPM_VIA2_SPACE)
csa = draw.mim_cap(cell, cs_x, cs_high, cs_width, cs_length, terminal="met3")
mirrored = library.new_cell("csb_mirrored")
csb = draw.mim_cap(mirrored, cs_x, cs_low, cs_width, cs_length, terminal="met3")
cell.add(gdstk.Reference(mirrored, (0, 0), rotation=math.pi, x_reflection=True))
for joined in (csa.bottom, csa.top):
    box(cell, "met3", joined.x0, cs_low + cs_length - 0.5, joined.x1, cs_high + 0.5)
middles = (snap(cs_low + cs_length / 2), snap(cs_high + cs_length / 2))
yn_stub = box(cell, "met4", X_YN - TRUNK / 2, middles[0] - 0.5, -csb.top.x0, middles[0] + 0.5)
yp_stub = box(cell, "met4", csa.top.x0, middles[1] - 0.5, -X_YN + TRUNK / 2, middles[1] + 0.5)

# CC over the right of the array
cc_width, cc_length = CAPACITORS["CC"]
cc = draw.mim_cap(cell, CC_X, snap(array_center - cc_length / 2), cc_width, cc_length, terminal="met3")
cmo_tracks = array_tracks["cmo"]
box(cell, "met3", cc.bottom.x0, min(t.y0 for t in cmo_tracks), cc.bottom.x1, max(t.y1 for t in cmo_tracks))
for track in cmo_tracks:
    via_stack(cell, "met2", "met3", cc.bottom.center[0], track.center[1], draw.CAP_TAB, TRACK)
box(cell, "met4", cc.top.x0, cc.top.center[1] - 0.5, X_VCMFB + TRUNK / 2, cc.top.center[1] + 0.5)

# p-tap ring round everything below the PMOS well
ring_top = snap(max(max(t.y1 for t in sum(array_tracks.values(), [])) + 0.5, cs_high + cs_length + 0.4,
                    cc.bottom_plate.y1 + 0.2))
p_ring = draw.tap_ring(cell, "p", -HALF_WIDTH, 0.0, HALF_WIDTH, ring_top + draw.TAP_WIDTH)
vss_rail = box(cell, "met2", -HALF_WIDTH, 0.0, HALF_WIDTH, draw.TAP_WIDTH)
for x in range(math.ceil(-HALF_WIDTH) + 1, math.floor(cmfb_x) - 1, 5):
    via_stack(cell, "met1", "met2", x, vss_bottom.center[1], 1.0, draw.TAP_MET1)

# PMOS band

n_ring_y = snap(max(p_ring.tap.y1 + 0.6, wells.dnwell.y1 + draw.NWELL_DNWELL_SPACE) + draw.NWELL_ENCLOSURE)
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

yp_column = terminals["yp"][0][0]
yn_landing = track_y("inner", INNER_SLOTS - 1)
yp_landings = [array_columns[yp_column][0].a.center[1], array_columns[yp_column][1].b.center[1]]
for sign in (-1, 1):
    d, y, x, out, s = ("dp", "yn", "xp", "outp", "sp") if sign < 0 else ("dn", "yp", "xn", "outn", "sn")
    x_d, x_y, x_x, x_out, x_s, x_vdd = (-sign * value for value in (X_DP, X_YN, X_XP, X_OUTP, X_SP, X_VDD))

    # mirror drains to the cascodes' sources
    trunk(x_d, mirror_buses[0][d].y0, well_buses[d].y1)
    for bus in (mirror_buses[0][d], mirror_buses[1][d], well_buses[d]):
        land(x_d, bus)

    # Y to the mirror, the follower, Rs and Cs
    stub = yn_stub if sign < 0 else yp_stub
    ends = [yn_landing + 0.3] if sign < 0 else [y_land + 0.5 for y_land in yp_landings]
    trunk(x_y, mirror_buses[0][y].y0, max([stub.y1] + ends))
    for bus in (mirror_buses[0][y], mirror_buses[1][y], well_buses[y]):
        land(x_y, bus)

    # X to the mirror's gates and both drains
    trunk(x_x, gate_buses[x].y0, cascode_drains[x].y1)
    for bus in (gate_buses[x], well_buses[x], cascode_drains[x]):
        land(x_x, bus)

    # outputs
    trunk(x_out, well_buses[out].y0, load_buses[out].y1)
    for bus in [well_buses[out], load_buses[out]] + array_tracks[out]:
        land(x_out, bus)

    # between the current sources and their cascodes
    trunk(x_s, cascode_sources[s].y0, source_buses[s].y1)
    for bus in (cascode_sources[s], source_buses[s]):
        land(x_s, bus)

    # n-well ring of the isolated wells
    trunk(x_vdd, dnw_ring_top.y0, vdd_bottom.y1)
    for rail in (dnw_ring_top, vdd_bottom):
        via_stack(cell, "met1", "met4", x_vdd, rail.center[1], TRUNK, draw.TAP_MET1)

# Rs ends, yn on inner heads and yp on outer heads
via_stack(cell, "met1", "met4", X_YN, yn_landing, TRUNK, TRACK)
for y in yp_landings:
    via_stack(cell, "met1", "met4", -X_YN, y, TRUNK, 1.0)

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

# CMFB nets down the right side
for x, net, upper in ((X_VCMFB, "vcmfb", [cmfb_load_buses["vcmfb"], vcmfb_bus]),
                      (X_NBIAS, "nbias", [cascode_sources["nbias"]]),
                      (X_SIDE, "xcmfb_side", [cmfb_load_buses["xcmfb_side"]]),
                      (X_CMO, "cmo", cmo_tracks)):
    reached = [cmfb_buses[net]] + upper
    trunk(x, min(bus.y0 for bus in reached), max(bus.y1 for bus in reached))
    for bus in reached:
        land(x, bus)

# Ports

for net in ("inp", "inn"):
    draw.port(cell, Rect("met2", -HALF_WIDTH, well_gates[net].y0, -HALF_WIDTH + 1.0, well_gates[net].y1), net)
for net in ("outp", "outn"):
    draw.port(cell, Rect("met3", HALF_WIDTH - 1.0, well_buses[net].y0, HALF_WIDTH, well_buses[net].y1), net)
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
library.remove(mirrored)
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
print(f"wrote {OUTPUT.relative_to(ROOT)}: {outline.width:.2f} x {outline.height:.2f} um, "
      f"{outline.width * outline.height:.0f} um2")
