#!/usr/bin/env python3
"""Draw the TDC of blocks/tdc.spice on SKY130 with klayout.db: python3 layout/tdc.py OUT.gds"""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Contacted source and drain columns sit at least one li pitch from the gate's own
# li column, so every terminal can leave the device on li without a jog.
LI_PITCH = 0.34
CONTACT = 0.17
TRACK_PITCH = 0.40
TRACK_WIDTH = 0.23
DIFF_GAP = 0.27
EDGE = 0.2

# Gate contacts clear the p+ implant by 0.11, which itself encloses the pmos diffusion by 0.125.
PAD_CONTACT = 0.33
PAD = (PAD_CONTACT - 0.165, PAD_CONTACT + 0.165)
IMPLANT = 0.125

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in (LAYERS | {f"{key}.label": value for key, value in LABELS.items()}).items()}


def nm(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, name, x, y, size=CONTACT):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer[f"{name}.label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def via(cell, x, y, vertical=True):
    """One via1 with its met1 pad along a horizontal track and its met2 pad along a vertical wire."""
    square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if vertical:
        rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    else:
        rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def met2(cell, x1, y1, x2, y2, width=0.2):
    if x1 == x2:
        rect(cell, "met2", x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        rect(cell, "met2", x1, y1 - width / 2, x2, y2 + width / 2)


def track(cell, x1, x2, y):
    rect(cell, "met1", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)


class Row:
    """Vertical plan of one row: rails at 0 (vss) and height (vdd), nmos below the tracks, pmos above."""

    def __init__(self, nmos_tallest, pmos_tallest, slots):
        self.n_edge = 0.5 + nmos_tallest
        self.slot = [self.n_edge + 0.65 + TRACK_PITCH * index for index in range(slots)]
        self.p_edge = self.slot[-1] + 0.65
        self.height = self.p_edge + pmos_tallest + 0.5
        self.split = self.p_edge - IMPLANT
        self.nwell = self.p_edge - 0.6


def transistor(cell, row, kind, x, w, l, nets):
    """One device, fingers left to right: nets = [sd, gate, sd, gate, ..., sd]. Returns its li columns."""
    sign = 1 if kind == "n" else -1
    edge = row.n_edge if kind == "n" else row.p_edge

    def span(near, far):
        return edge + sign * near, edge + sign * far

    def box(name, x1, x2, near, far):
        y1, y2 = span(near, far)
        rect(cell, name, x1, y1, x2, y2)

    reach = max(0.14, LI_PITCH - l / 2)
    end = reach + 0.15
    fingers = (len(nets) - 1) // 2
    width = 2 * end + fingers * l + (fingers - 1) * 2 * reach
    box("diff", x, x + width, 0, -w)

    count = int((w - 0.12 - CONTACT) / LI_PITCH + 1e-9) + 1
    margin = (w - count * CONTACT - (count - 1) * CONTACT) / 2
    contacts = [margin + CONTACT / 2 + index * LI_PITCH for index in range(count)]

    columns = []
    left = x + end
    for index, net in enumerate(nets):
        if index % 2 == 0:
            centre = x + end - reach if index == 0 else left + reach
            for depth in contacts:
                square(cell, "licon", centre, edge - sign * depth)
            near, far = contacts[0] - CONTACT / 2 - 0.08, contacts[-1] + CONTACT / 2 + 0.08
            columns.append((centre, net, span(-near, -far)))
            left = centre + reach
        else:
            centre = left + l / 2
            box("poly", left, left + l, -w - 0.13, PAD[1])
            pad = max(l, 0.27)
            box("poly", centre - pad / 2, centre + pad / 2, *PAD)
            square(cell, "licon", centre, span(PAD_CONTACT, PAD_CONTACT)[0])
            columns.append((centre, net, span(*PAD)))
            left += l
    return columns, width


class Cell:
    """A leaf cell in row style: devices, their li columns, and one met1 track per net."""

    def __init__(self, name, row, tracks):
        self.cell = layout.create_cell(name)
        self.row = row
        self.tracks = tracks
        self.columns = []
        self.width = 0
        self.origin = 0

    def device(self, kind, x, w, l, nets):
        columns, width = transistor(self.cell, self.row, kind, x, w, l, nets)
        self.columns += [(kind, *column) for column in columns]
        self.width = max(self.width, x + width + EDGE)
        return x + width + DIFF_GAP

    def finish(self, edges=(), width=None):
        """Run every column to its rail or track, draw the tracks, and check li and track clearances."""
        self.width = width or self.width
        reaches, runs = [], {}
        for kind, x, net, (y1, y2) in self.columns:
            if net in ("vss", "vdd"):
                target = 0 if net == "vss" else self.row.height
                low, high = min(y1, y2, target), max(y1, y2, target)
            else:
                target = self.row.slot[self.tracks[net]]
                low = min(y1, y2, target - CONTACT / 2)
                high = max(y1, y2, target + CONTACT / 2)
                runs.setdefault(net, set()).add(round(x, 3))
            rect(self.cell, "li", x - CONTACT / 2, low, x + CONTACT / 2, high)
            reaches.append((kind, x, net, low, high))

        for first in reaches:
            for second in reaches:
                if first[0] < second[0] and first[2] != second[2] and abs(first[1] - second[1]) < LI_PITCH - 1e-6 \
                        and first[3] < second[4] + 0.17 and second[3] < first[4] + 0.17:
                    raise SystemExit(f"{self.cell.name}: li of {first[2]} and {second[2]} meet at x={first[1]:.3f}")

        self.span = {}
        for net, slot in self.tracks.items():
            xs = sorted(runs.get(net, ()))
            y = self.row.slot[slot]
            # Two columns of one net a li pitch apart share one mcon and a li strap.
            placed = None
            for x in xs:
                if placed is not None and x - placed < CONTACT + 0.19 - 1e-6:
                    rect(self.cell, "li", placed, y - CONTACT / 2, x, y + CONTACT / 2)
                    continue
                square(self.cell, "mcon", x, y)
                placed = x
            x1 = self.origin if (net, "left") in edges else (xs[0] - 0.2 if xs else None)
            x2 = self.width if (net, "right") in edges else (xs[-1] + 0.2 if xs else None)
            if x1 is None or x2 is None:
                continue
            track(self.cell, x1, x2, y)
            self.span[net] = (x1, x2, y)

        taken = {}
        for net, (x1, x2, y) in self.span.items():
            for other, (a1, a2, b) in taken.items():
                if b == y and x1 < a2 + 0.14 and a1 < x2 + 0.14:
                    raise SystemExit(f"{self.cell.name}: tracks of {net} and {other} overlap")
            taken[net] = (x1, x2, y)
        return self


# Row plans
ROW_A = Row(nmos_tallest=2.0, pmos_tallest=4.0, slots=7)
ROW_B = Row(nmos_tallest=0.84, pmos_tallest=0.84, slots=9)
A_SLOTS = {"vtn": 0, "tail_n": 1, "in": 2, "out": 2, "mid": 3, "tail_p": 4, "vtp": 5}
B_SLOTS = {"b": 0, "c": 1, "d": 2, "y": 3, "x": 4, "clk": 5, "a": 6, "qb": 7, "q": 8}
TAP_EDGES = {("vtn", "left"), ("vtn", "right"), ("vtp", "left"), ("vtp", "right"),
             ("in", "left"), ("out", "right"), ("mid", "right")}


def tap_cell(name, centre):
    cell = Cell(name, ROW_A, A_SLOTS)
    x = EDGE
    n_next = cell.device("n", x, 0.84 if centre else 0.42, 0.15, ["tail_n", "in", "mid"])
    cell.device("p", x, 0.42, 0.15, ["vdd", "in", "mid"])

    # control pair, one finger per unit
    x = n_next
    fingers = 8 if centre else 2
    nets = ["vss"]
    for index in range(fingers):
        nets += ["vtn", "tail_n" if index % 2 == 0 else "vss"]
    n_next = cell.device("n", x, 2.0, 0.5, nets)
    p_next = cell.device("p", x, 4.0, 0.5, ["vdd", "vtp", "tail_p", "vtp", "vdd"])

    x = max(n_next, p_next)
    cell.device("n", x, 0.42, 0.15, ["vss", "mid", "out"])
    cell.device("p", x, 0.84, 0.15, ["tail_p", "mid", "out"])
    return cell.finish(TAP_EDGES)


def flop_cell():
    cell = Cell("tdc_tspc", ROW_B, B_SLOTS)
    pairs = [
        (("vss", "d", "x", 0.42), ("vdd", "d", "a", 0.42)),
        (("b", "x", "y", 0.63), ("a", "clk", "x", 0.63)),
        (("vss", "clk", "b", 0.63), ("vdd", "clk", "y", 0.63)),
        (("b", "qb", "y", 0.84), None),
        (("qb", "clk", "c", 0.63), None),
        (("c", "y", "vss", 0.63), ("vdd", "y", "qb", 0.63)),
        (("vss", "qb", "q", 0.42), ("vdd", "qb", "q", 0.84)),
    ]
    x = EDGE
    for nmos, pmos in pairs:
        step = cell.device("n", x, nmos[3], 0.15, list(nmos[:3]))
        if pmos:
            cell.device("p", x, pmos[3], 0.15, list(pmos[:3]))
        x = step
    return cell.finish({("d", "left"), ("clk", "left"), ("clk", "right")})


def trim_cell():
    slots = {"vtn": 0, "trim0": 1, "tap": 2, "trim1": 3, "trim2": 4, "vtp": 5, "trim3": 6}
    cell = Cell("tdc_trim", ROW_A, slots)
    x = EDGE
    for bit, length in enumerate((0.23, 0.46, 0.92, 1.84)):
        x = cell.device("p", x, 0.42, length, [f"trim{bit}", "tap", f"trim{bit}"])
    edges = {(net, side) for net in ("vtn", "vtp", "tap") for side in ("left", "right")}
    return cell.finish(edges)


def stop_cell(replica):
    slots = {"vtn": 0, "clk_b": 1, "rep": 2, "rep_mid": 3, "clk": 4, "vtp": 5}
    cell = Cell("tdc_stop", ROW_A, slots)
    cell.cell.insert(db.CellInstArray(replica.cell.cell_index(), db.Trans()))
    cell.origin = replica.width
    x = replica.width + EDGE

    # replica loads
    x = cell.device("n", x, 2.0, 0.33, ["vss", "rep_mid", "vss"])
    x = cell.device("n", x, 2.0, 0.33, ["vss", "rep", "vss"])

    # clock buffer
    cell.device("p", x, 0.84, 0.15, ["vdd", "rep", "clk_b"])
    x = cell.device("n", x, 0.42, 0.15, ["vss", "rep", "clk_b"])
    cell.device("p", x, 3.0, 0.15, ["vdd", "clk_b", "clk"])
    x = cell.device("n", x, 1.5, 0.15, ["vss", "clk_b", "clk"])

    edges = {("vtn", "left"), ("vtn", "right"), ("vtp", "left"), ("vtp", "right"), ("rep", "left"), ("rep_mid", "left")}
    return cell.finish(edges)


def rail(top, y, net, x1, x2):
    """Substrate or well tap under a met1 rail."""
    tap_implant = "psdm" if net == "vss" else "nsdm"
    x1, x2 = x1 + EDGE, x2 - EDGE
    rect(top, "tap", x1, y - 0.205, x2, y + 0.205)
    rect(top, tap_implant, x1, y - 0.33, x2, y + 0.33)
    rect(top, "li", x1, y - 0.165, x2, y + 0.165)
    rect(top, "met1", x1, y - 0.24, x2, y + 0.24)
    count = int((x2 - x1 - 0.34) / LI_PITCH)
    start = x1 + (x2 - x1 - (count - 1) * LI_PITCH) / 2
    for index in range(count):
        square(top, "licon", start + index * LI_PITCH, y)
    count = int((x2 - x1 - 0.36) / 0.36)
    start = x1 + (x2 - x1 - (count - 1) * 0.36) / 2
    for index in range(count):
        square(top, "mcon", start + index * 0.36, y)
    label(top, "met1", net, x1 + 0.3, y)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc.gds")
    tap = tap_cell("tdc_cell", centre=False)
    centre = tap_cell("tdc_centre_cell", centre=True)
    flop = flop_cell()
    trim = trim_cell()
    stop = stop_cell(tap)
    top = layout.create_cell("tdc")

    # Row A (taps) is mirrored onto row B (flops), so the two share the vdd rail and one well.
    base = ROW_B.height + ROW_A.height
    mirror = db.Trans(db.Trans.M0, 0, nm(base))

    def a_y(slot):
        return base - ROW_A.slot[slot]

    def b_y(slot):
        return ROW_B.slot[slot]

    def place(cell, x, transform):
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(nm(x), 0) * transform))

    # start line
    pitch = flop.width + 0.3
    column = [stop.width]
    for index in range(1, 8):
        column.append(column[-1] + (centre.width + trim.width if index == 5 else pitch))
    cells = [centre if index == 4 else tap for index in range(8)]
    place(stop, 0, mirror)
    for index, cell in enumerate(cells):
        place(cell, column[index], mirror)
    trim_x = column[4] + centre.width
    place(trim, trim_x, mirror)

    # tap wires, each from a cell's output across its gap to the next input, and down to its flop
    drops = []
    for index, cell in enumerate(cells):
        out_end = column[index] + cell.width
        drop = out_end + 0.5
        drops.append(drop)
        following = column[index + 1] if index < 7 else drop + 0.3
        if index != 4:
            track(top, out_end, following, a_y(2))
        via(top, drop, a_y(2))
        met2(top, drop, b_y(2), drop, a_y(2))
        via(top, drop, b_y(2))

    # bias lines across the gaps
    for slot in (0, 5):
        for index in range(8):
            if index == 4:
                continue
            end = column[index] + cells[index].width
            following = column[index + 1] if index < 7 else end
            if following > end:
                track(top, end, following, a_y(slot))

    # sampling flops, each with its d track under its tap's drop
    flops = [drop - 0.25 for drop in drops]
    for x in flops:
        place(flop, x, db.Trans())
    clk_left, clk_right = flop.span["clk"][0], flop.span["clk"][1]
    for first, second in zip(flops, flops[1:]):
        track(top, first + clk_right, second + clk_left, b_y(5))

    # window flop, start at d and stop at clk
    place(flop, 0, db.Trans())
    start_x = column[0] + 0.25
    stop_x = 0.25
    via(top, start_x, a_y(2))
    met2(top, start_x, b_y(2), start_x, a_y(2))
    via(top, start_x, b_y(2))
    track(top, flop.span["d"][1] - 0.1, start_x + 0.2, b_y(2))
    via(top, stop_x, a_y(2))
    met2(top, stop_x, b_y(5), stop_x, a_y(2))
    via(top, stop_x, b_y(5))

    # flop clock from the stop path
    clk_x = stop.span["clk"][1] - 0.25
    via(top, clk_x, a_y(4))
    met2(top, clk_x, b_y(5), clk_x, a_y(4))
    via(top, clk_x, b_y(5))
    track(top, clk_x, flops[0] + clk_left + 0.2, b_y(5))

    # rails, wells and implants
    right = max(flops[-1] + flop.width, trim_x + trim.width, column[7] + tap.width) + 0.3
    rail(top, 0, "vss", 0, right)
    rail(top, ROW_B.height, "vdd", 0, right)
    rail(top, base, "vss", 0, right)
    rect(top, "nwell", 0, ROW_B.nwell, right, base - ROW_A.nwell)
    rect(top, "nsdm", 0, 0.33, right, ROW_B.split)
    rect(top, "psdm", 0, ROW_B.split, right, ROW_B.height - 0.33)
    rect(top, "psdm", 0, ROW_B.height + 0.33, right, base - ROW_A.split)
    rect(top, "nsdm", 0, base - ROW_A.split, right, base - 0.33)
    for row, flip in ((ROW_B, False), (ROW_A, True)):
        npc = (PAD_CONTACT - 0.185, PAD_CONTACT + 0.185)
        for low, high in ((row.n_edge + npc[0], row.n_edge + npc[1]), (row.p_edge - npc[1], row.p_edge - npc[0])):
            if flip:
                low, high = base - high, base - low
            rect(top, "npc", 0, low, right, high)
    # the two vss rails meet in metal, not only through the substrate
    strap = right - 0.3
    via(top, strap, 0)
    met2(top, strap, 0, strap, base)
    via(top, strap, base)

    rect(top, "boundary", 0, -0.33, right, base + 0.33)

    # ports
    label(top, "met2", "start", start_x, a_y(2))
    label(top, "met2", "stop", stop_x, a_y(2))
    label(top, "met1", "vtn", 0.1, a_y(0))
    label(top, "met1", "vtp", 0.1, a_y(5))
    for bit in range(4):
        x1, x2, y = trim.span[f"trim{bit}"]
        label(top, "met1", f"trim{bit}", trim_x + (x1 + x2) / 2, base - y)
    q_x, _, q_y = flop.span["q"]
    for index, x in enumerate(flops + [0]):
        label(top, "met1", f"q{index}", x + q_x + 0.2, q_y)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
