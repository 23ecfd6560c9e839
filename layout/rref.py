# bulrail reference resistor layout
"""Writes rref.gds: python3 layout/rref.py --out build/gds (from anywhere).

The strings come from cells/rref.py's segments(), so a new RS redraws them. Each string is folded into
three rows, one in each block of rows; every segment is a straight res_high_po with its own heads, joined
to the next on li1, so the extracted l is the drawn one (no bends).
"""

import argparse
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "cells"))
import rref  # noqa: E402

# sky130 layers (libs.tech/klayout/tech/sky130A.lyp)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
RPM = (86, 20)
NPC = (95, 20)
PSDM = (94, 20)
BOUNDARY = (235, 4)

# res_high_po_1p41 head, as Magic's kit PCell draws it (nm)
W = round(rref.WIDTH * 1000)
HEAD = 2080            # poly beyond the body marker, each end
SLOT = (190, 2000)     # licon slot across, along
SLOT_X = (260, 450)    # slot edges from the strip centre
LI_BODY = 80           # head li1 reaches over the body
NPC_OVER = 95
PSDM_OVER = 110
RPM_OVER = 200

# rows and gaps (nm)
GAP = 520              # poly end to poly end in a row (end_to_end_space)
SPACE = 480            # row to row (the PCell's res_spacing)
PITCH = W + SPACE
BLOCKS = 3             # rows a string is folded into

# wiring (nm)
CUT = 170              # mcon and licon
MCON_PITCH = 360
TRACK = 400            # met1 and met2 wires
TRACK_PITCH = 800
VIA = 150
MARGIN = 1500          # array edge to the first fold track
RING = 330             # substrate ring: tap, li1 and met1
RING_CLEAR = 1500      # last wire to the ring

# strings of both sides interleaved R1 R2 R2 R1 R1 R2 R2 R1 in every block, between two dummy rows:
# R1 and R2 share one centroid, which cancels a linear gradient across the rows (sheet, implant) in the
# R1/R2 match; all strings have the same segments at the same x, so a gradient along the rows moves
# every tap ratio alike; the dummies give the outer strings the inner ones' neighbours (etch, implant
# edge). The next block takes the strings in reverse order so that the fold wires nest on met1.
ORDER = [("r1", 1), ("r2", 1), ("r2", 2), ("r1", 2), ("r1", 3), ("r2", 3), ("r2", 4), ("r1", 4)]


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Square cuts centred in a box."""
    nx = max(1, (x1 - x0 - size) // pitch + 1)
    ny = max(1, (y1 - y0 - size) // pitch + 1)
    # centre on the 5 nm grid
    sx = x0 + (x1 - x0 - size - (nx - 1) * pitch) // 10 * 5
    sy = y0 + (y1 - y0 - size - (ny - 1) * pitch) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def label(cell, metal, text, x, y, pin_box):
    layer, text_layer, pin_layer = {1: (MET1, MET1_LABEL, MET1_PIN), 2: (MET2, MET2_LABEL, MET2_PIN)}[metal]
    box(cell, pin_layer, *pin_box)
    cell.shapes(cell.layout().layer(*text_layer)).insert(db.Text(text, db.Trans(x, y)))


def split(lengths, rows):
    """Break points that fold one string into rows of the least greatest width."""
    assert rows == 3
    widths = [length + 2 * HEAD + GAP for length in lengths]
    best = None
    for first in range(1, len(widths)):
        for second in range(first + 1, len(widths)):
            parts = (widths[:first], widths[first:second], widths[second:])
            worst = max(sum(part) for part in parts)
            if best is None or worst < best[0]:
                best = (worst, (0, first, second, len(widths)))
    return best[1]


def draw_segment(cell, x, y, length):
    """One res_high_po: body marker, poly, the kit's slotted contact heads; x is the poly's left end."""
    half = W // 2
    body0, body1 = x + HEAD, x + HEAD + length
    box(cell, POLY, x, y - half, body1 + HEAD, y + half)
    box(cell, POLY_RES, body0, y - half, body1, y + half)
    for edge, direction in ((body0, -1), (body1, 1)):
        for lo, hi in (SLOT_X, (-SLOT_X[1], -SLOT_X[0])):
            box(cell, LICON, edge, y + lo, edge + direction * SLOT[1], y + hi)
    return body0, body1


def pad(cell, x0, x1, y, met1=True):
    """li1 over one or two heads, with mcons and met1 where a wire or a label lands."""
    half = W // 2
    box(cell, LI, x0, y - half, x1, y + half)
    if met1:
        cuts(cell, MCON, x0 + 90, y - half + 80, x1 - 90, y + half - 80, CUT, MCON_PITCH)
        box(cell, MET1, x0 + 25, y - half + 50, x1 - 25, y + half - 50)


def via1(cell, x, y):
    box(cell, VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rref")
    segments = rref.segments()
    lengths = [round(length * 1000) for length, _ in segments]
    breaks = split(lengths, BLOCKS)
    half = W // 2

    # place rows from the top: per block a dummy, the eight strings, a dummy
    rows = []  # (y, block, string or None)
    y = 0
    for block in range(BLOCKS):
        order = ORDER if block % 2 == 0 else ORDER[::-1]
        for entry in [None] + order + [None]:
            rows.append((y, block, entry))
            y -= PITCH

    # draw the segments; even blocks run left to right, odd ones right to left
    ends = {}     # (block, side, string, edge) -> (poly end, y, segment index)
    labels = []   # (net, x, y, pad box)
    dummy_rows = []
    right_edge = 0
    for y, block, entry in rows:
        part = list(range(breaks[block], breaks[block + 1]))
        if block % 2:
            part = part[::-1]
        x = 0
        heads = []  # (left poly end, right poly end, index) per segment in drawing order
        for index in part:
            draw_segment(cell, x, y, lengths[index])
            heads.append((x, x + 2 * HEAD + lengths[index], index))
            x += 2 * HEAD + lengths[index] + GAP
        right_edge = max(right_edge, x - GAP)
        if entry is None:
            # tie every dummy head to VSS by a met1 strap
            for left, right, _ in heads:
                pad(cell, left, left + HEAD + LI_BODY, y)
                pad(cell, right - HEAD - LI_BODY, right, y)
            box(cell, MET1, heads[0][0] + 25, y - TRACK // 2, heads[-1][1] - 25, y + TRACK // 2)
            dummy_rows.append((y, block, heads[0][0], heads[-1][1]))
            continue
        side, string = entry
        # join neighbouring heads; each join is the node after the earlier segment
        for (l0, r0, i0), (l1, r1, i1) in zip(heads, heads[1:]):
            first = min(i0, i1)
            tap = segments[first][1]
            pad(cell, r0 - HEAD - LI_BODY, l1 + HEAD + LI_BODY, y, met1=tap is not None)
            if tap is not None:
                x0, x1 = r0 - HEAD - LI_BODY, l1 + HEAD + LI_BODY
                labels.append((rref.tap_node(side, string, tap), (x0 + x1) // 2, y,
                               (x0 + 25, y - half + 50, x1 - 25, y + half - 50)))
        # pad both outer heads
        (left, _, i_left), (_, right, i_right) = heads[0], heads[-1]
        pad(cell, left, left + HEAD + LI_BODY, y)
        pad(cell, right - HEAD - LI_BODY, right, y)
        ends[(block, side, string, "left")] = (left, y, i_left)
        ends[(block, side, string, "right")] = (right, y, i_right)

    top_y = rows[0][0] + half
    bottom_y = rows[-1][0] - half

    # nest the fold wires as met1 U-turns outside the array, right after even blocks
    spans = {"left": [], "right": []}
    for block in range(BLOCKS - 1):
        edge = "right" if block % 2 == 0 else "left"
        order = ORDER if block % 2 == 0 else ORDER[::-1]
        for place, (side, string) in enumerate(order):
            x_end, y0, _ = ends[(block, side, string, edge)]
            x_next, y1, _ = ends[(block + 1, side, string, edge)]
            nest = len(order) - 1 - place
            if edge == "right":
                xt = right_edge + MARGIN + nest * TRACK_PITCH
                box(cell, MET1, x_end - HEAD, y0 - TRACK // 2, xt + TRACK // 2, y0 + TRACK // 2)
                box(cell, MET1, x_next - HEAD, y1 - TRACK // 2, xt + TRACK // 2, y1 + TRACK // 2)
            else:
                xt = -MARGIN - nest * TRACK_PITCH
                box(cell, MET1, xt - TRACK // 2, y0 - TRACK // 2, x_end + HEAD, y0 + TRACK // 2)
                box(cell, MET1, xt - TRACK // 2, y1 - TRACK // 2, x_next + HEAD, y1 + TRACK // 2)
            box(cell, MET1, xt - TRACK // 2, y1 - TRACK // 2, xt + TRACK // 2, y0 + TRACK // 2)
            spans[edge].append((y1, y0))

    # run the C and D buses on met2 over the start heads; each crosses four pads of the other side,
    # so C and D see the same wiring capacitance
    bus = {"r1": HEAD // 4, "r2": HEAD * 3 // 4}
    starts = {"r1": [], "r2": []}
    for side, string in ORDER:
        x_end, y0, index = ends[(0, side, string, "left")]
        assert index == 0
        via1(cell, x_end + bus[side], y0)
        starts[side].append(y0)
    ys = [y for side in starts for y in starts[side]]
    for side, net in (("r1", "C"), ("r2", "D")):
        xb = bus[side]
        bus_box = (xb - TRACK // 2, min(ys) - TRACK // 2, xb + TRACK // 2, max(ys) + TRACK // 2)
        box(cell, MET2, *bus_box)
        label(cell, 2, net, xb, (min(ys) + max(ys)) // 2, bus_box)

    # label tap 0 at the string ends and any tap at a fold
    last = BLOCKS - 1
    last_edge = "left" if last % 2 else "right"
    for side, string in ORDER:
        x_end, y0, index = ends[(last, side, string, last_edge)]
        tap = segments[index][1]
        x0, x1 = (x_end - HEAD - LI_BODY, x_end) if last_edge == "right" else (x_end, x_end + HEAD + LI_BODY)
        labels.append((rref.tap_node(side, string, tap), (x0 + x1) // 2, y0, (x0 + 25, y0 - half + 50, x1 - 25, y0 + half - 50)))
    for block in range(BLOCKS - 1):
        edge = "right" if block % 2 == 0 else "left"
        for side, string in ORDER:
            x_end, y0, index = ends[(block, side, string, edge)]
            # the node at a fold follows the last segment of the block
            tap = segments[index][1]
            if tap is not None:
                x0, x1 = (x_end - HEAD - LI_BODY, x_end) if edge == "right" else (x_end, x_end + HEAD + LI_BODY)
                labels.append((rref.tap_node(side, string, tap), (x0 + x1) // 2, y0,
                               (x0 + 25, y0 - half + 50, x1 - 25, y0 + half - 50)))
    for net, x, y, pin in labels:
        label(cell, 1, net, x, y, pin)

    # cover the array with the implants
    array = db.Box(0, bottom_y, right_edge, top_y)
    box(cell, RPM, array.left - RPM_OVER, array.bottom - RPM_OVER, array.right + RPM_OVER, array.top + RPM_OVER)
    for y, _, _ in rows:
        box(cell, NPC, -NPC_OVER, y - half - NPC_OVER, right_edge + NPC_OVER, y + half + NPC_OVER)

    # ring the array with substrate taps for the bodies (VSS); dummy straps reach it clear of fold wires
    fold_left = -MARGIN - (len(ORDER) - 1) * TRACK_PITCH - TRACK // 2
    inner = db.Box(fold_left - RING_CLEAR, bottom_y - RING_CLEAR,
                   right_edge + MARGIN + (len(ORDER) - 1) * TRACK_PITCH + TRACK // 2 + RING_CLEAR, top_y + RING_CLEAR)
    outer = inner.enlarged(RING, RING)
    for layer in (TAP, LI, MET1):
        for piece in (db.Box(outer.left, inner.top, outer.right, outer.top),
                      db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                      db.Box(outer.left, inner.bottom, inner.left, inner.top),
                      db.Box(inner.right, inner.bottom, outer.right, inner.top)):
            box(cell, layer, piece.left, piece.bottom, piece.right, piece.top)
    for piece, along_x in ((db.Box(outer.left, inner.top, outer.right, outer.top), True),
                           (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), True),
                           (db.Box(outer.left, inner.bottom + 200, inner.left, inner.top - 200), False),
                           (db.Box(inner.right, inner.bottom + 200, outer.right, inner.top - 200), False)):
        # a ring corner's cut needs 0.12 um of tap along the ring (licon.7)
        end = 130 if along_x else 80
        cuts(cell, LICON, piece.left + end, piece.bottom + 80, piece.right - end, piece.top - 80, CUT, 340)
        cuts(cell, MCON, piece.left + end, piece.bottom + 80, piece.right - end, piece.top - 80, CUT, MCON_PITCH)
    box(cell, PSDM, min(array.left - PSDM_OVER, outer.left - 125), min(array.bottom - PSDM_OVER, outer.bottom - 125),
        max(array.right + PSDM_OVER, outer.right + 125), max(array.top + PSDM_OVER, outer.top + 125))
    for y, block, left, right in dummy_rows:
        crossed = {edge: any(lo - TRACK <= y <= hi + TRACK for lo, hi in spans[edge]) for edge in spans}
        if not crossed["left"]:
            box(cell, MET1, inner.left - 10, y - TRACK // 2, left + 25, y + TRACK // 2)
        else:
            assert not crossed["right"]
            box(cell, MET1, right - 25, y - TRACK // 2, inner.right + 10, y + TRACK // 2)
    ring_pin = (outer.left, inner.top, outer.right, outer.top)
    label(cell, 1, "VSS", (outer.left + outer.right) // 2, (inner.top + outer.top) // 2, ring_pin)
    box(cell, BOUNDARY, outer.left - 125, outer.bottom - 125, outer.right + 125, outer.top + 125)
    return layout


def main():
    parser = argparse.ArgumentParser(description="draws the reference resistor strings")
    parser.add_argument("--out", default=os.path.join(HERE, "..", "build", "gds"))
    out = parser.parse_args().out
    os.makedirs(out, exist_ok=True)
    layout = build()
    path = os.path.join(out, "rref.gds")
    layout.write(path)
    top = layout.top_cell().bbox()
    print(f"rref: {path}, {top.width() / 1000:.2f} x {top.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
