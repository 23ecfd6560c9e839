"""bulrail core layout: comparator and pairs"""

import argparse
import os
import re
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent

# Devices of each cell: name, model, total w (um), l (um), fingers, drain, gate, source, body.
# Edit with cells/<cell>.spice: the script stops where the two differ.
DEVICES = {
    "comparator": [
        ("MP26", "pfet_01v8_lvt", 400, 2, 20, "O1", "GP1", "A", "A"),
        ("MP27", "pfet_01v8_lvt", 400, 2, 20, "O2", "GM1", "B", "B"),
        ("MP28", "pfet_01v8_lvt", 400, 2, 20, "O1", "GM1", "C", "C"),
        ("MP29", "pfet_01v8_lvt", 400, 2, 20, "O2", "GP1", "D", "D"),
    ],
    "pairs": [
        ("MN01", "nfet_01v8_lvt", 240, 1, 24, "DN1", "INP", "SN", "SN"),
        ("MN02", "nfet_01v8_lvt", 240, 1, 24, "DN2", "INN", "SN", "SN"),
        ("MP01", "pfet_01v8_lvt", 960, 1, 48, "DP1", "INP", "SP", "VDD"),
        ("MP02", "pfet_01v8_lvt", 960, 1, 48, "DP2", "INN", "SP", "VDD"),
        ("MNS1", "nfet_01v8_lvt", 60, 1, 6, "DNS", "INP", "SNS", "SNS"),
        ("MNS2", "nfet_01v8_lvt", 60, 1, 6, "DNS", "INN", "SNS", "SNS"),
        ("MPS1", "pfet_01v8_lvt", 240, 1, 12, "DPS", "INP", "SPS", "VDD"),
        ("MPS2", "pfet_01v8_lvt", 240, 1, 12, "DPS", "INN", "SPS", "VDD"),
        ("MN19", "nfet_01v8_lvt", 60, 1, 6, "A", "A", "SNR", "SNR"),
        ("MN20", "nfet_01v8_lvt", 60, 1, 6, "B", "B", "SNR", "SNR"),
        ("MP19", "pfet_01v8_lvt", 240, 1, 12, "A", "A", "SPR", "VDD"),
        ("MP20", "pfet_01v8_lvt", 240, 1, 12, "B", "B", "SPR", "VDD"),
    ],
}

# Layers used, by their names in the kit's KLayout layer properties
LAYER_NAMES = ["nwell.drawing", "dnwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing",
               "psdm.drawing", "nsdm.drawing", "lvtn.drawing", "npc.drawing", "licon1.drawing",
               "li1.drawing", "mcon.drawing", "met1.drawing", "met1.label", "met1.pin", "via.drawing",
               "met2.drawing", "met2.label", "met2.pin"]

# Sizes (um), from the kit's rules; every coordinate stays on the 5 nm grid
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.36      # mcon spacing 0.19 sets it
VIA = 0.15
SD = 0.48             # source/drain strip between gates: contact plus 0.155 to each gate
RISER = 0.32          # met1 riser: holds a via with 0.085 each side
TAP = 0.41
TAP_GAP = 0.6         # diff to tap, implants meet half way
STRIP_GAP = 0.9       # diff to gate strip, room for a dummy's own contact
STRIP = 0.41
BUS = 0.5
BUS_PITCH = 0.9
TRUNK = 0.5
TRUNK_PITCH = 1.0
WELL_MARGIN = 0.3
LU_DIFF = 28.0        # longest diffusion between taps: 15 um latch-up reach
ROW_GAP = 6.5         # covers dnwell spacing 6.3 and dnwell to nwell 4.5


def snap(v):
    return round(v / 0.005) * 0.005


def kit_layers():
    """GDS numbers of LAYER_NAMES, read from the kit's .lyp."""
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    found = dict(re.findall(r"<name>(\S+) - (\d+/\d+)</name>", lyp.read_text()))
    return {name: tuple(int(n) for n in found[name].split("/")) for name in LAYER_NAMES}


def check_schematic(cell):
    """Stop unless the table agrees with the cell's netlist."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    drawn = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        parts = line.split()
        par = dict(p.split("=") for p in parts if "=" in p)
        model = parts[5].replace("sky130_fd_pr__", "")
        drawn[parts[0][1:]] = (model, float(par["w"]), float(par["l"]), int(par["nf"])) + tuple(parts[1:5])
    table = {d[0]: (d[1], float(d[2]), float(d[3]), d[4]) + d[5:] for d in DEVICES[cell]}
    if drawn != table:
        raise SystemExit(f"core.py: the table of {cell} differs from cells/{cell}.spice")
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
    return ports


class Drawing:
    def __init__(self, layout, cell, layers):
        self.cell, self.lay = cell, {n: layout.layer(*ln) for n, ln in layers.items()}
        self.buses = {}       # net -> [(y, x0, x1)] of met2 buses

    def box(self, layer, x0, y0, x1, y1):
        b = kdb.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.lay[layer]).insert(b)

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts_along(self, x, y0, y1, layers):
        """A column of cuts centred in y0..y1; returns the y of each."""
        n = max(1, int((y1 - y0 - CUT) / CUT_PITCH) + 1)
        first = snap((y0 + y1) / 2 - (n - 1) * CUT_PITCH / 2)
        ys = [first + i * CUT_PITCH for i in range(n)]
        for y in ys:
            for layer in layers:
                self.cut(layer, x, y)
        return ys

    def contacted_strip(self, x, y0, y1):
        """Licons, li1 and mcons along a diffusion strip from y0 to y1."""
        ys = self.cuts_along(x, y0 + 0.12, y1 - 0.12, ("licon1.drawing", "mcon.drawing"))
        self.box("li1.drawing", x - 0.125, ys[0] - 0.165, x + 0.125, ys[-1] + 0.165)

    def riser(self, x, y_from, y_bus):
        """Met1 from y_from to a bus, with its via."""
        end = y_bus + (0.16 if y_bus > y_from else -0.16)
        self.box("met1.drawing", x - RISER / 2, y_from, x + RISER / 2, end)
        self.cut("via.drawing", x, y_bus, VIA)

    def tap_ring(self, kind, x0, y0, x1, y1, mcon):
        """Tap ring of width TAP inside (x0, y0, x1, y1), li1 over it, met1 too if mcon."""
        imp = "nsdm.drawing" if kind == "n" else "psdm.drawing"
        i = TAP
        for a, b, c, d in ((x0, y0, x1, y0 + i), (x0, y1 - i, x1, y1), (x0, y0, x0 + i, y1), (x1 - i, y0, x1, y1)):
            self.box("tap.drawing", a, b, c, d)
            self.box(imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            self.box("li1.drawing", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
            if mcon:
                self.box("met1.drawing", a + 0.03, b + 0.03, c - 0.03, d - 0.03)
        # contact each side every micron
        layers = ("licon1.drawing", "mcon.drawing") if mcon else ("licon1.drawing",)
        for x in frange(x0 + 1.0, x1 - 1.0, 1.0):
            for y in (y0 + i / 2, y1 - i / 2):
                for layer in layers:
                    self.cut(layer, x, y)
        for y in frange(y0 + 1.0, y1 - 1.0, 1.0):
            for x in (x0 + i / 2, x1 - i / 2):
                for layer in layers:
                    self.cut(layer, x, y)

    def label(self, net, metal, x, y):
        """A port: its pin square and label on metal at (x, y)."""
        self.box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.lay[f"{metal}.label"]).insert(kdb.DText(net, snap(x), snap(y)))


def frange(a, b, step):
    out, v = [], a
    while v <= b + 1e-9:
        out.append(snap(v))
        v += step
    return out


def units_abba(a, b, n):
    """ABBA order of n drain units each (two fingers a unit).

    An odd n leaves a third of a unit between the centroids, the least a row allows.
    """
    return [a if i % 4 in (0, 3) else b for i in range(2 * n)]


def blocks(units, lg, mirror=False):
    """Split a segment's units into diffusions short enough for latch-up (LU.2, LU.3).

    mirror reverses the sizes, for the second half of a device split around a centre.
    """
    most = int((LU_DIFF - SD - 2 * (lg + SD)) / (2 * (lg + SD)))
    k = -(-len(units) // most)
    q, r = divmod(len(units), k)
    sizes = [q + (i < r) for i in range(k)]
    sizes = sizes[::-1] if mirror else sizes
    return [units[sum(sizes[:i]):sum(sizes[:i + 1])] for i in range(k)]


def draw_block(dr, dev, units, side, source, dx0, y0, wf, lg, diff_imp, top_y, bot_y, bus_y, to_bus):
    """One diffusion: dummy, the units, dummy; gate strips of each device along it."""
    pitch = lg + SD
    dx1 = dx0 + SD + (2 * len(units) + 2) * pitch
    dr.box("diff.drawing", dx0, y0, dx1, y0 + wf)
    dr.box(diff_imp, dx0 - TAP_GAP / 2, y0 - 0.125, dx1 + TAP_GAP / 2, y0 + wf + 0.125)
    dr.box("lvtn.drawing", dx0 - 0.18, y0 - 0.18, dx1 + 0.18, y0 + wf + 0.18)
    gates = ["dummy"] + [u for u in units for _ in (0, 1)] + ["dummy"]
    for i, g in enumerate(gates):
        x = dx0 + SD + i * pitch
        gx = x + lg / 2
        if g == "dummy":
            # tie the dummy's gate to its outer source strip in li1
            dr.box("poly.drawing", x, y0 - 0.13, x + lg, y0 + wf + 0.61)
            py = y0 + wf + 0.405
            dr.cut("licon1.drawing", gx, py)
            dr.box("npc.drawing", gx - 0.185, py - 0.185, gx + 0.185, py + 0.185)
            ox = x - SD / 2 if i == 0 else x + lg + SD / 2
            dr.box("li1.drawing", min(gx, ox) - 0.165, py - 0.165, max(gx, ox) + 0.165, py + 0.165)
            dr.box("li1.drawing", ox - 0.125, y0 + wf - 0.5, ox + 0.125, py)
            continue
        gy = top_y if side[g] == "top" else bot_y
        if side[g] == "top":
            dr.box("poly.drawing", x, y0 - 0.2, x + lg, gy + STRIP / 2)
        else:
            dr.box("poly.drawing", x, gy - STRIP / 2, x + lg, y0 + wf + 0.2)
        dr.cut("licon1.drawing", gx, gy)
        dr.cut("mcon.drawing", gx, gy)
        y = bus_y.get((side[g], dev[g][6]))
        dr.riser(gx, gy - 0.2 if y > gy else gy + 0.2, y)
    # contact the strips: strip k lies between gates k-1 and k, the even inner ones drains
    for k in range(len(gates) + 1):
        x = dx0 + SD / 2 + k * pitch
        dr.contacted_strip(x, y0, y0 + wf)
        if k % 2 == 0 and 2 <= k <= len(gates) - 2:
            g = gates[k - 1]
            to_bus(dev[g][5], side[g], x)
        else:
            to_bus(source, "bot", x)
    # join each device's gates in poly and li1
    for name in dict.fromkeys(units):
        gy = top_y if side[name] == "top" else bot_y
        xs = [dx0 + SD + i * pitch + lg / 2 for i, g in enumerate(gates) if g == name]
        dr.box("poly.drawing", xs[0] - lg / 2, gy - STRIP / 2, xs[-1] + lg / 2, gy + STRIP / 2)
        dr.box("npc.drawing", xs[0] - 0.185, gy - 0.185, xs[-1] + 0.185, gy + 0.185)
        dr.box("li1.drawing", xs[0] - 0.165, gy - 0.165, xs[-1] + 0.165, gy + 0.165)


def draw_row(dr, devices, segments, bottom, iso=False):
    """One row of well segments whose lowest bus edge is at bottom; returns its outline.

    segments: [(kind, body, [device of each drain unit], mirror)]. A segment is one well: taps
    between diffusion blocks, each block a dummy, its units (a drain between two gates, sources
    shared) and a dummy. The first device of a segment has its gate strip and drain bus above
    the row, the second below; sources go below. The taps go to the body net, which is the
    sources' net except for a p segment whose well sits at VDD.
    """
    dev = {d[0]: d for d in devices}
    w = {dev[u][2] / dev[u][4] for s in segments for u in s[2]}
    l = {dev[u][3] for s in segments for u in s[2]}
    assert len(w) == 1 and len(l) == 1, "one finger width and length a row"
    wf, lg = w.pop(), l.pop()
    pitch = lg + SD

    # plan the segments and the buses they need
    top_nets, bot_nets, plan, x = [], [], [], 0.0
    for kind, body, units, mirror in segments:
        order = list(dict.fromkeys(units))
        side = {order[0]: "top"} | ({order[1]: "bot"} if len(order) > 1 else {})
        source = dev[order[0]][7]
        for name in order:
            d = dev[name]
            assert d[7] == source and d[8] == body, "one source net and one body net a segment"
            assert body == source or (kind, body) == ("p", "VDD"), "a well apart from its sources only at VDD"
            nets = top_nets if side[name] == "top" else bot_nets
            nets += [n for n in (d[6], d[5]) if n not in nets]
        bot_nets += [n for n in dict.fromkeys((source, body)) if n not in bot_nets]
        parts = blocks(units, lg, mirror)
        plan.append((kind, body, source, parts, side, x))
        x += TAP + sum(2 * TAP_GAP + SD + (2 * len(b) + 2) * pitch + TAP for b in parts)
        x += 2 * WELL_MARGIN + 1.4
    row_x1 = x - 2 * WELL_MARGIN - 1.4
    core_y0, core_y1 = -STRIP_GAP - STRIP, wf + STRIP_GAP + STRIP
    clear = 3.2 if iso else 0.6   # room for the deep n-well ring
    y0 = bottom - (core_y0 - clear - len(bot_nets) * BUS_PITCH + BUS_PITCH - BUS)
    top_y, bot_y = y0 + wf + STRIP_GAP + STRIP / 2, y0 - STRIP_GAP - STRIP / 2
    bus_y = {}
    for i, net in enumerate(top_nets):
        bus_y[("top", net)] = y0 + core_y1 + clear + BUS / 2 + i * BUS_PITCH
    for i, net in enumerate(bot_nets):
        bus_y[("bot", net)] = y0 + core_y0 - clear - BUS / 2 - i * BUS_PITCH

    def to_bus(net, side, x):
        """Riser from the diffusion strip at x to net's bus on side."""
        y = bus_y.get((side, net), bus_y.get(("bot" if side == "top" else "top", net)))
        dr.riser(x, y0 + wf if y < y0 else y0, y)

    for kind, body, source, parts, side, sx in plan:
        diff_imp, tap_imp = ("psdm.drawing", "nsdm.drawing") if kind == "p" else ("nsdm.drawing", "psdm.drawing")
        # place the diffusions between taps
        taps, x = [sx], sx + TAP
        for units in parts:
            dx0 = x + TAP_GAP
            x = dx0 + SD + (2 * len(units) + 2) * pitch + TAP_GAP
            taps.append(x)
            x += TAP
            draw_block(dr, dev, units, side, source, dx0, y0, wf, lg, diff_imp, top_y, bot_y, bus_y, to_bus)
        # tie the well to its body net at every tap
        for tx in taps:
            dr.box("tap.drawing", tx, y0, tx + TAP, y0 + wf)
            dr.box(tap_imp, tx - 0.125, y0 - 0.125, tx + TAP + 0.125, y0 + wf + 0.125)
            dr.contacted_strip(tx + TAP / 2, y0, y0 + wf)
            to_bus(body, "bot", tx + TAP / 2)
        if kind == "p":
            dr.box("nwell.drawing", taps[0] - WELL_MARGIN, y0 - WELL_MARGIN, taps[-1] + TAP + WELL_MARGIN,
                   y0 + wf + WELL_MARGIN)

    # isolate the p-well: deep n-well under the row's core, n-well ring to VDD
    outline_x0, outline_x1 = -WELL_MARGIN, row_x1 + WELL_MARGIN
    if iso:
        hx0, hy0, hx1, hy1 = -0.6, y0 + core_y0 - 0.4, row_x1 + 0.6, y0 + core_y1 + 0.4
        nx0, ny0, nx1, ny1 = hx0 - 1.1, hy0 - 1.1, hx1 + 1.1, hy1 + 1.1
        dr.box("dnwell.drawing", nx0, ny0, nx1, ny1)
        for a, b, c, d in ((nx0 - 0.5, ny0 - 0.5, nx1 + 0.5, hy0), (nx0 - 0.5, hy1, nx1 + 0.5, ny1 + 0.5),
                           (nx0 - 0.5, hy0, hx0, hy1), (hx1, hy0, nx1 + 0.5, hy1)):
            dr.box("nwell.drawing", a, b, c, d)
        rx0, ry0, rx1, ry1 = hx0 - 0.595 - TAP, hy0 - 0.595 - TAP, hx1 + 0.595 + TAP, hy1 + 0.595 + TAP
        dr.tap_ring("n", rx0, ry0, rx1, ry1, mcon=False)
        # tie the ring to VDD from its left side
        vx, vy = rx0 + TAP / 2, (ry0 + ry1) / 2
        for k in (-1, 0, 1):
            dr.cut("mcon.drawing", vx, vy + k * CUT_PITCH)
        dr.box("met1.drawing", vx - RISER / 2, vy - 0.5, vx + RISER / 2, vy + 0.5)
        dr.cut("via.drawing", vx, vy, VIA)
        dr.buses.setdefault("VDD", []).append((vy, vx - 0.2, vx + 0.2))
        outline_x0, outline_x1 = nx0 - 0.5, nx1 + 0.5
    for (s, net), y in bus_y.items():
        dr.buses.setdefault(net, []).append((y, outline_x0, outline_x1))
    ys = list(bus_y.values())
    return outline_x0, min(ys) - BUS / 2, outline_x1, max(ys) + BUS / 2


def finish(dr, outlines, ports):
    """Trunks for nets on more than one bus, buses, labels and the substrate ring."""
    # join a net's buses on a met1 trunk left of the rows
    left = min(o[0] for o in outlines)
    multi = [n for n, b in dr.buses.items() if len(b) > 1]
    trunk_x = {n: left - 1.5 - i * TRUNK_PITCH for i, n in enumerate(multi)}
    for net, buses in dr.buses.items():
        for y, x0, x1 in buses:
            if net in trunk_x:
                x0 = trunk_x[net] - TRUNK / 2
                dr.cut("via.drawing", trunk_x[net], y, VIA)
            dr.box("met2.drawing", x0, y - BUS / 2, x1, y + BUS / 2)
        if net in trunk_x:
            ys = [b[0] for b in buses]
            dr.box("met1.drawing", trunk_x[net] - TRUNK / 2, min(ys) - BUS / 2, trunk_x[net] + TRUNK / 2,
                   max(ys) + BUS / 2)
    # label every port on its first bus
    for net in ports:
        if net in dr.buses:
            y, x0, x1 = dr.buses[net][0]
            dr.label(net, "met2", (x0 + x1) / 2 if net not in trunk_x else trunk_x[net] + 0.6, y)
    # ring the cell with substrate taps to VSS
    x0 = min(list(trunk_x.values()) + [left]) - 2.0
    y0 = min(o[1] for o in outlines) - 2.0
    x1 = max(o[2] for o in outlines) + 2.0
    y1 = max(o[3] for o in outlines) + 2.0
    dr.tap_ring("p", x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP, mcon=True)
    dr.label("VSS", "met1", x0 - TAP / 2, (y0 + y1) / 2)


def comparator(dr):
    devs = DEVICES["comparator"]
    half = {d[0]: d[4] // 4 for d in devs}      # drain units in each half
    # cross-couple each pair, A B B A and C D D C: a linear gradient along the row moves both
    # devices of a pair alike; one well a source, the outer halves joined in metal
    # mirror the last half's diffusions so its blocks stay symmetric about the centre
    rows = [("MP26", "A", "MP27", "B"), ("MP28", "C", "MP29", "D")]
    outlines, y = [], 0.0
    for a, wa, b, wb in rows:
        segs = [("p", wa, [a] * half[a], False), ("p", wb, [b] * 2 * half[b], False),
                ("p", wa, [a] * half[a], True)]
        o = draw_row(dr, devs, segs, y)
        outlines.append(o)
        y = o[3] + ROW_GAP
    return outlines


def pairs(dr):
    devs = DEVICES["pairs"]
    nf = {d[0]: d[4] for d in devs}
    # interleave each pair ABBA in its own well: a linear gradient moves both devices alike
    # split the P input pair in two rows, ABBA over BAAB: cancels the gradient across the rows too
    # keep replicas apart from their pairs, a row each; N wells isolated over deep n-well, one a body net
    # every P well at VDD: tied to SPR, the converter replicas' Vsd = Vsg fell to 1.2 Ut at ff, 85 C;
    # tied to SP, the P pair left the fold mirror under 0.1 V of Vds at common mode 0.05 V
    rows = [("p", "VDD", "MP01", "MP02", False, 2), ("n", "SN", "MN01", "MN02", True, 1),
            ("p", "VDD", "MP19", "MP20", False, 1), ("n", "SNR", "MN19", "MN20", True, 1),
            ("p", "VDD", "MPS1", "MPS2", False, 1), ("n", "SNS", "MNS1", "MNS2", True, 1)]
    outlines, y = [], 0.0
    for kind, body, a, b, iso, count in rows:
        for r in range(count):
            first, second = (a, b) if r % 2 == 0 else (b, a)
            units = units_abba(first, second, nf[a] // 2 // count)
            o = draw_row(dr, devs, [(kind, body, units, False)], y, iso)
            outlines.append(o)
            y = o[3] + ROW_GAP
    return outlines


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("cells", nargs="*", default=["comparator", "pairs"])
    args = ap.parse_args()
    layers = kit_layers()
    # draw each cell and label its ports in the schematic's order
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        ports = check_schematic(name)
        layout = kdb.Layout()
        layout.dbu = 0.001
        dr = Drawing(layout, layout.create_cell(name), layers)
        outlines = globals()[name](dr)
        finish(dr, outlines, ports)
        layout.write(str(Path(args.out) / f"{name}.gds"))
        print(f"{name}: {Path(args.out) / f'{name}.gds'}")


if __name__ == "__main__":
    main()
