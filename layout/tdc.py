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
RAILS = {"vss", "vdd"}
STRAP = 0.25

# Gate contacts clear the p+ implant by 0.11, which itself encloses the pmos diffusion by 0.125.
PAD_CONTACT = 0.33
PAD = (PAD_CONTACT - 0.165, PAD_CONTACT + 0.165)
IMPLANT = 0.125

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
layer |= {f"{name}.label": layout.layer(*number) for name, number in LABELS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def grid(value):
    return round(value / 0.005) * 0.005


def square(cell, name, x, y, size=CONTACT):
    x, y = grid(x), grid(y)
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer[f"{name}.label"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def via(cell, x, y, vertical=True):
    """One via1 with its met1 pad along a horizontal track and its met2 pad along a vertical wire."""
    x, y = grid(x), grid(y)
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
        self.slot = [self.n_edge + 0.6 + TRACK_PITCH * index for index in range(slots)]
        self.p_edge = self.slot[-1] + 0.6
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

    places, width = positions(x, l, nets)
    box("diff", x, x + width, 0, -w)

    count = int((w - 0.12 - CONTACT) / LI_PITCH + 1e-9) + 1
    margin = (w - count * CONTACT - (count - 1) * CONTACT) / 2
    contacts = [margin + CONTACT / 2 + index * LI_PITCH for index in range(count)]

    columns = []
    for index, (centre, net) in enumerate(zip(places, nets)):
        if index % 2 == 0:
            for depth in contacts:
                square(cell, "licon", centre, edge - sign * depth)
            near, far = contacts[0] - CONTACT / 2 - 0.08, contacts[-1] + CONTACT / 2 + 0.08
            columns.append((centre, net, span(-near, -far)))
        else:
            box("poly", centre - l / 2, centre + l / 2, -w - 0.13, PAD[1])
            pad = max(l, 0.27)
            box("poly", centre - pad / 2, centre + pad / 2, *PAD)
            square(cell, "licon", centre, span(PAD_CONTACT, PAD_CONTACT)[0])
            columns.append((centre, net, span(*PAD)))
    return columns, width


def positions(x, l, nets):
    """Centres of a device's li columns, and its diffusion's width."""
    reach = max(0.14, LI_PITCH - l / 2)
    places = [x + 0.15 + index * (reach + l / 2) for index in range(len(nets))]
    return places, places[-1] + 0.15 - x


class Cell:
    """A leaf cell in row style: devices, their li columns, and one met1 track per net."""

    def __init__(self, name, row, tracks, local=()):
        self.cell = layout.create_cell(name)
        self.row = row
        self.tracks = tracks
        self.local = set(local)
        self.columns = []
        self.width = 0
        self.origin = 0

    def device(self, kind, x, w, l, nets):
        columns, width = transistor(self.cell, self.row, kind, x, w, l, nets)
        self.columns += [(kind, *column) for column in columns]
        self.width = max(self.width, x + width + EDGE)
        return x + width + DIFF_GAP

    def clear(self, kind, x, l, nets):
        """True when the device's li columns pass the other row's without meeting them.

        A column runs from its device to its net's track, so an nmos column and a pmos
        column closer than a li pitch may only share a net, or run to tracks in order.
        """
        for place, net in zip(positions(x, l, nets)[0], nets):
            for other, there, other_net, _ in self.columns:
                if other == kind or abs(there - place) >= LI_PITCH - 1e-6 or net == other_net:
                    continue
                if {net, other_net} & (RAILS | self.local):
                    continue
                low, high = (net, other_net) if kind == "n" else (other_net, net)
                if self.tracks[low] >= self.tracks[high]:
                    return False
        return True

    def fitted(self, kind, x, w, l, nets):
        """Place a device at the first x from here where its columns clear the other row."""
        x = grid(x)
        while not self.clear(kind, x, l, nets):
            x = grid(x + 0.005)
        return self.device(kind, x, w, l, nets)

    def finish(self, edges=()):
        """Run every column to its rail or track, draw the tracks, and check li and track clearances."""
        reaches, runs, straps = [], {}, {}
        for kind, x, net, (y1, y2) in self.columns:
            if net in RAILS:
                target = 0 if net == "vss" else self.row.height
                low, high = min(y1, y2, target), max(y1, y2, target)
            elif net in self.local:
                edge = self.row.n_edge - STRAP if kind == "n" else self.row.p_edge + STRAP
                low, high = min(y1, y2, edge - CONTACT / 2), max(y1, y2, edge + CONTACT / 2)
                straps.setdefault((net, kind), []).append((x, edge))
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

        # Local nets are joined by met1 over the devices, clear of the tracks, and a
        # drain shared by a stacked nmos and pmos by one li column across the tracks.
        self.span, self.points = {}, {}
        for (net, kind), points in straps.items():
            self.points.setdefault(net, []).extend((kind, x, y) for x, y in points)
            xs = sorted(x for x, _ in points)
            y = points[0][1]
            if len(xs) > 1:
                for x in xs:
                    square(self.cell, "mcon", x, y)
                track(self.cell, xs[0] - 0.145, xs[-1] + 0.145, y)
                self.span[net] = (xs[0] - 0.145, xs[-1] + 0.145, y)
        for net, points in self.points.items():
            for kind, x, y in points:
                facing = [other for other in points if other[0] != kind and abs(other[1] - x) < 1e-6]
                if kind == "n" and facing:
                    rect(self.cell, "li", x - CONTACT / 2, self.row.n_edge - 0.3, x + CONTACT / 2, self.row.p_edge + 0.3)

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
        for net, (x1, x2, y) in ((net, place) for net, place in self.span.items() if net not in self.local):
            for other, (a1, a2, b) in taken.items():
                if b == y and x1 < a2 + 0.14 and a1 < x2 + 0.14:
                    raise SystemExit(f"{self.cell.name}: tracks of {net} and {other} overlap")
            taken[net] = (x1, x2, y)
        return self


# Row plans
# The tap wire and the flop input take the lowest track of their rows, next to the shared
# vss rail, which keeps the drop from tap to flop short. A bias track lies between the tap
# wire and mid, whose edge runs the other way.
ROW_A = Row(nmos_tallest=2.0, pmos_tallest=4.0, slots=4)
DECISION_WIDTH = 1.26
ROW_B = Row(nmos_tallest=DECISION_WIDTH, pmos_tallest=0.84, slots=7)
A_SLOTS = {"in": 0, "out": 0, "vtn": 1, "mid": 2, "vtp": 3}
# The flop's track order lets its nmos and pmos columns pass each other, which keeps the
# flop, and with it the tap pitch, at 8.4 um with the keeper's inverter.
B_SLOTS = {"d": 0, "qb": 1, "y": 2, "clk": 3, "x": 4, "q": 5, "yb": 6}
BIAS_EDGES = {("vtn", "left"), ("vtn", "right"), ("vtp", "left"), ("vtp", "right")}


# starved cell sizes as blocks/tdc.spice has them: control units a pair and switch widths
TAP_UNITS = 4
CENTRE_UNITS = 16
SWITCH_N = 0.84
SWITCH_P = 1.68
CENTRE_SWITCH_N = 1.68
TRIM_LENGTH = 0.36
TRIM_WIDTHS = (0.84, 1.68, 3.36, 6.72)
TRIM_FINGER = 3.36
FLOP_INPUT_N = 1.26
FLOP_INPUT_P = 0.84
CLOCK_UNITS = 5
REPLICAS = 4
CLOCK_SWITCH = 1.68
CLOCK_CAP = (0.42, 0.25)


def pair(rail, bias, tail, fingers):
    nets = [rail]
    for index in range(fingers):
        nets += [bias, tail if index % 2 == 0 else rail]
    return nets


def tap_cell(name, centre):
    cell = Cell(name, ROW_A, A_SLOTS, local=("tail_n", "tail_p"))
    x = EDGE
    n_next = cell.device("n", x, CENTRE_SWITCH_N if centre else SWITCH_N, 0.15, ["tail_n", "in", "mid"])
    p_next = cell.fitted("p", x, 0.42, 0.15, ["vdd", "in", "mid"])

    # control pair, one finger per unit
    x = max(n_next, p_next)
    n_next = cell.device("n", x, 2.0, 0.5, pair("vss", "vtn", "tail_n", CENTRE_UNITS if centre else TAP_UNITS))
    p_next = cell.fitted("p", x, 4.0, 0.5, pair("vdd", "vtp", "tail_p", TAP_UNITS))

    x = max(n_next, p_next)
    cell.device("n", x, 0.42, 0.15, ["vss", "mid", "out"])
    cell.fitted("p", x, SWITCH_P, 0.15, ["tail_p", "mid", "out"])
    return cell.finish(BIAS_EDGES | {("in", "left"), ("out", "right")})


def flop_cell():
    cell = Cell("tdc_tspc", ROW_B, B_SLOTS, local=("a", "b", "c"))

    x = cell.device("n", EDGE, FLOP_INPUT_N, 0.15, ["vss", "d", "x"])
    x = cell.device("n", x, DECISION_WIDTH, 0.15, ["y", "x", "b", "clk", "vss"])
    x = cell.device("n", x, 0.63, 0.15, ["vss", "y", "c", "clk", "qb"])
    x = cell.device("n", x, 0.84, 0.15, ["b", "yb", "y"])

    # keeper inverter and output inverter share one nmos diffusion
    cell.device("n", x, 0.42, 0.15, ["yb", "y", "vss", "qb", "q"])

    x = cell.fitted("p", EDGE, FLOP_INPUT_P, 0.15, ["vdd", "d", "a"])
    x = cell.fitted("p", x, 0.63, 0.15, ["a", "clk", "x"])
    x = cell.fitted("p", x, 0.63, 0.15, ["y", "clk", "vdd", "y", "qb"])
    x = cell.fitted("p", x, 0.42, 0.15, ["yb", "y", "vdd"])
    cell.fitted("p", x, 0.84, 0.15, ["vdd", "qb", "q"])
    return cell.finish({("d", "left"), ("clk", "left"), ("clk", "right")})


def trim_cell():
    cell = Cell("tdc_trim", ROW_A, {"tap": 0, "vtn": 1, "vtp": 3}, local=[f"trim{bit}" for bit in range(4)])
    x = EDGE
    for bit, width in enumerate(TRIM_WIDTHS):
        fingers = max(1, round(width / TRIM_FINGER))
        nets = [f"trim{bit}"] + ["tap", f"trim{bit}"] * fingers
        x = cell.device("p", x, width / fingers, TRIM_LENGTH, nets)
    return cell.finish(BIAS_EDGES | {("tap", "left"), ("tap", "right")})


def load_cell():
    """A flop's input pair with its drains on the rails, the load on each inner replica stage."""
    cell = Cell("tdc_stop_load", ROW_B, {"d": 0})
    cell.device("n", EDGE, FLOP_INPUT_N, 0.15, ["vss", "d", "vss"])
    cell.fitted("p", EDGE, FLOP_INPUT_P, 0.15, ["vdd", "d", "vdd"])
    return cell.finish({("d", "left")})


def buffer_cell():
    cell = Cell("tdc_stop_buffer", ROW_A, {"rep": 0, "vtn": 1, "clk_b": 2, "vtp": 3}, local=("clk_tail", "clk"))

    # first inverter, pull-down starved as in a tap
    cell.fitted("p", EDGE, 0.84, 0.15, ["clk_b", "rep", "vdd"])
    x = cell.device("n", EDGE, CLOCK_SWITCH, 0.15, ["clk_b", "rep", "clk_tail"])
    x = cell.device("n", x, 2.0, 0.5, pair("vss", "vtn", "clk_tail", CLOCK_UNITS))
    x = cell.device("n", x, *CLOCK_CAP, ["vss", "clk_b", "vss"])

    # second inverter, nine flop clocks, two fingers each
    cell.fitted("p", x, 3.0, 0.15, ["vdd", "clk_b", "clk", "clk_b", "vdd"])
    cell.device("n", x, 1.5, 0.15, ["vss", "clk_b", "clk", "clk_b", "vss"])
    cell.finish(BIAS_EDGES | {("rep", "left")})

    # The buffer's output leaves on met2 from over the nmos drain.
    _, x, y = next(point for point in cell.points["clk"] if point[0] == "n")
    cell.clk = (x, y - 0.5)
    square(cell.cell, "mcon", x, y)
    rect(cell.cell, "met1", x - 0.115, y - 0.63, x + 0.115, y + 0.145)
    via(cell.cell, x, y - 0.5)
    return cell


def rail(top, y, net, x1, x2):
    """Substrate or well tap under a met1 rail."""
    tap_implant = "psdm" if net == "vss" else "nsdm"
    x1, x2 = x1 + EDGE, x2 - EDGE
    rect(top, "tap", x1, y - 0.205, x2, y + 0.205)
    rect(top, tap_implant, x1 - EDGE, y - 0.33, x2 + EDGE, y + 0.33)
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
    load = load_cell()
    buffer = buffer_cell()
    top = layout.create_cell("tdc")

    # Row B (flops) is mirrored under row A (taps), so the two share the vss rail.
    middle = ROW_B.height
    upper = db.Trans(0, nm(middle))
    lower = db.Trans(db.Trans.M0, 0, nm(middle))

    def a_y(slot):
        return middle + ROW_A.slot[slot]

    def b_y(slot):
        return middle - ROW_B.slot[slot]

    def place(cell, x, transform):
        top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(nm(x), 0) * transform))

    # The stop replica is a row of tap cells at the taps' pitch, each inner stage loaded by a
    # flop's input pair over the same drop, then the clock buffer.
    pitch = flop.width + 0.3
    replicas = [index * pitch for index in range(REPLICAS)]
    buffer_x = replicas[-1] + tap.width
    column = [buffer_x + buffer.width]
    for index in range(1, 8):
        column.append(column[-1] + (centre.width + trim.width if index == 5 else pitch))
    cells = [centre if index == 4 else tap for index in range(8)]
    for x in replicas:
        place(tap, x, upper)
    place(buffer, buffer_x, upper)
    for index, cell in enumerate(cells):
        place(cell, column[index], upper)
    trim_x = column[4] + centre.width
    place(trim, trim_x, upper)

    # Each stage's output crosses its gap to the next input and drops to its load or flop.
    # The centre tap runs on through the trim load, and the last replica abuts the buffer.
    stages = [(tap, x, following) for x, following in zip(replicas[:-1], replicas[1:])]
    stages += [(cell, column[index], column[index + 1] if index < 7 else None) for index, cell in enumerate(cells)]
    drops, gaps = [], []
    for cell, x, following in stages:
        out_end = x + cell.width
        drop = out_end + 0.5
        drops.append(drop)
        if cell is not centre:
            track(top, out_end, following or drop + 0.3, a_y(0))
            if following:
                gaps.append((out_end, following))
        via(top, drop, a_y(0))
        met2(top, drop, b_y(0), drop, a_y(0))
        via(top, drop, b_y(0))

    # Bias lines cross the gaps on met2, so the tap wire has no neighbour there.
    for slot in (1, 3):
        for out_end, following in gaps:
            ends = (out_end - 0.25, following + 0.25)
            for x in ends:
                via(top, x, a_y(slot), vertical=False)
            met2(top, ends[0], a_y(slot), ends[1], a_y(slot))

    for x in drops[:REPLICAS - 1]:
        place(load, x - 0.25, lower)
    drops = drops[REPLICAS - 1:]

    # sampling flops, each with its d track under its tap's drop
    flops = [drop - 0.25 for drop in drops]
    for x in flops:
        place(flop, x, lower)
    for first, second in zip(flops, flops[1:]):
        track(top, first + flop.width, second, b_y(3))

    # window flop, between the replica loads and the first sampling flop
    window = replicas[-2] + tap.width + 0.25 + load.width + 0.3
    place(flop, window, lower)
    start_x = column[0] + 0.25
    stop_x = 0.25
    via(top, start_x, a_y(0))
    met2(top, start_x, b_y(0), start_x, a_y(0))
    via(top, start_x, b_y(0))
    track(top, window + flop.span["d"][1] - 0.1, start_x + 0.2, b_y(0))
    via(top, stop_x, a_y(0))
    met2(top, stop_x, b_y(3), stop_x, a_y(0))
    via(top, stop_x, b_y(3))
    track(top, stop_x, window + 0.2, b_y(3))

    # flop clock from the stop path
    clk_x, clk_y = buffer.clk
    clk_x += buffer_x
    met2(top, clk_x, b_y(3), clk_x, middle + clk_y)
    via(top, clk_x, b_y(3))
    track(top, clk_x, flops[0] + 0.2, b_y(3))

    # rails, wells and implants
    right = max(flops[-1] + flop.width, trim_x + trim.width, column[7] + tap.width) + 0.3
    height = middle + ROW_A.height
    rail(top, 0, "vdd", 0, right)
    rail(top, middle, "vss", 0, right)
    rail(top, height, "vdd", 0, right)
    rect(top, "nwell", 0, -0.4, right, middle - ROW_B.nwell)
    rect(top, "nwell", 0, middle + ROW_A.nwell, right, height + 0.4)
    rect(top, "psdm", 0, 0.33, right, middle - ROW_B.split)
    rect(top, "nsdm", 0, middle - ROW_B.split, right, middle - 0.33)
    rect(top, "nsdm", 0, middle + 0.33, right, middle + ROW_A.split)
    rect(top, "psdm", 0, middle + ROW_A.split, right, height - 0.33)
    npc = (PAD_CONTACT - 0.185, PAD_CONTACT + 0.185)
    for row, sign in ((ROW_B, -1), (ROW_A, 1)):
        for low, high in ((row.n_edge + npc[0], row.n_edge + npc[1]), (row.p_edge - npc[1], row.p_edge - npc[0])):
            rect(top, "npc", 0, middle + sign * low, right, middle + sign * high)
    rect(top, "boundary", 0, -0.4, right, height + 0.4)

    # the two vdd rails meet in metal, not only through the wells
    strap = right - 0.3
    via(top, strap, 0)
    met2(top, strap, 0, strap, height)
    via(top, strap, height)

    # ports
    label(top, "met2", "start", start_x, a_y(0))
    label(top, "met2", "stop", stop_x, a_y(0))
    label(top, "met1", "vtn", 0.1, a_y(1))
    label(top, "met1", "vtp", 0.1, a_y(3))
    for bit in range(4):
        x1, x2, y = trim.span[f"trim{bit}"]
        label(top, "met1", f"trim{bit}", trim_x + (x1 + x2) / 2, middle + y)
    q_x, _, q_y = flop.span["q"]
    for index, x in enumerate(flops + [window]):
        label(top, "met1", f"q{index}", x + q_x + 0.2, middle - q_y)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
