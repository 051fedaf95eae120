# tavsense layout

import datetime
import itertools
import math
import pathlib
import random
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# kit layers (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# routing grid
PITCH = 0.75         # between two risers of one layer
WIRE = 0.24          # Metal2, Metal3 and Metal4 wire width
TRACK_PITCH = 1.0    # wide, because neighbouring risers and tracks couple strongly at the least space
VIA = 0.19
CUT = 0.16
TRACK_START = 1.3    # first channel track above the tops of the NMOS actives
GAP_SAME = PITCH - 0.3
GAP_TAP = 0.8
GAP_OXIDE = 0.7
GAP_WELL = 3.4       # NWell islands of different nets lie 1.8 um apart, each 0.62 beyond its Activ


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

class Device:
    def __init__(self, name, nets, model, width, length):
        self.name = name
        self.nets = nets
        self.model = model
        self.width = width
        self.length = length

    @property
    def is_mos(self):
        return self.model.startswith("sg13_")

    @property
    def is_pmos(self):
        return self.model.endswith("pmos")

    @property
    def thick(self):
        return "_hv_" in self.model


def read_cell(name):
    """Read the devices of one subcircuit from cells/NAME.spice."""
    devices = []
    ports = None
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            continue
        if not words[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\w.]+)", line))
        words = [word for word in words if "=" not in word]
        model = words[-1]
        if model == "cparasitic":
            continue
        size = {key: float(value.rstrip("u")) for key, value in params.items() if key in ("w", "l")}
        devices.append(Device(words[0], words[1:-1], model, size["w"], size["l"]))
    if ports is None:
        sys.exit(f"draw: no subcircuit {name} in cells/{name}.spice")
    return ports, devices


# drawing

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


class Terminal:
    def __init__(self, net, x, y):
        self.net = net
        self.x = x
        self.y = y


class Column:
    """One device or tap of a row, drawn in a frame whose channel side is +y."""

    def __init__(self, device=None, tap=None, thick=False, well=None):
        self.device = device
        self.tap = tap
        self.thick = device.thick if device else thick
        self.well = well
        if device:
            length = device.length
            self.span = snap(2 * max(PITCH, length / 2 + 0.23))
            self.width = self.span + 0.3
        else:
            self.span = 0.0
            self.width = 0.3
        self.x = 0.0
        self.mirrored = False
        self.stage = 0
        self.rail = None
        self.rail_y = 0.0
        self.tap_riser = True


def contact_rows(w):
    """Bottoms of the contacts of one source or drain column, the active edge at 0."""
    if w < 0.3:
        return [-w / 2 - 0.08]
    count = max(1, int((w - 0.14 + 0.2) / 0.36 + 1e-6))
    offset = snap((w - 0.14 - (count * CUT + (count - 1) * 0.2)) / 2)
    return [-w + 0.07 + offset + k * 0.36 for k in range(count)]


def via_height(w):
    return -0.15 if w >= 0.3 else -w / 2


GATE_Y = 0.48
TAP_Y = -0.15


def draw_mos(canvas, column, flip, base):
    """Draw one single-finger MOS device and return its terminals in the row frame."""
    device = column.device
    w = device.width
    length = device.length
    xs = column.x + 0.15
    xd = xs + column.span
    xc = (xs + xd) / 2

    # contacts sit close to the gate, and Metal1 stubs carry them out to the risers
    reach = length / 2 + 0.23
    contacts = (xc - reach, xc + reach)

    def y(local):
        return base - local if flip else base + local

    def box(layer, x0, y0, x1, y1):
        canvas.box(layer, x0, y(y0), x1, y(y1))

    # active with contact columns
    bottoms = contact_rows(w)
    if w >= 0.3:
        box(ACTIV, contacts[0] - 0.15, -w, contacts[1] + 0.15, 0)
    else:
        box(ACTIV, contacts[0], -w, contacts[1], 0)
        for x in contacts:
            box(ACTIV, x - 0.15, -w / 2 - 0.15, x + 0.15, -w / 2 + 0.15)
    via_y = via_height(w)
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    if column.mirrored:
        drain, source = source, drain
    for x, riser, net in zip(contacts, (xs, xd), (source, drain)):
        for bottom in bottoms:
            box(CONT, x - 0.08, bottom, x + 0.08, bottom + CUT)
        box(METAL1, x - 0.13, bottoms[0] - 0.05, x + 0.13, bottoms[-1] + CUT + 0.05)
        if net == column.rail:
            box(METAL1, x - 0.13, column.rail_y, x + 0.13, bottoms[0])
            continue
        box(METAL1, min(x, riser) - 0.13, via_y - 0.18, max(x, riser) + 0.13, via_y + 0.18)
        box(METAL1, riser - 0.13, via_y - 0.18, riser + 0.13, via_y + 0.18)

    # gate with its contact head on the channel side
    box(GATPOLY, xc - length / 2, -w - 0.18, xc + length / 2, 0.33)
    head = max(0.3, length)
    box(GATPOLY, xc - head / 2, 0.33, xc + head / 2, 0.63)
    box(CONT, xc - 0.08, 0.40, xc + 0.08, 0.56)
    box(METAL1, xc - 0.13, 0.30, xc + 0.13, 0.70)

    # a dummy's gate goes to its source and so to the rail
    if is_dummy(column):
        box(METAL1, contacts[0] - 0.13, 0.30, xc + 0.13, 0.70)
        box(METAL1, contacts[0] - 0.13, bottoms[-1], contacts[0] + 0.13, 0.70)

    return [Terminal(net, x, base - local if flip else base + local) for net, x, local in terminal_sites(column)]


def draw_tap(canvas, column, flip, base, net):
    x = column.x + 0.15

    def y(local):
        return base - local if flip else base + local

    canvas.box(ACTIV, x - 0.15, y(-0.7), x + 0.15, y(0))
    for bottom in (-0.63, -0.23):
        canvas.box(CONT, x - 0.08, y(bottom), x + 0.08, y(bottom + CUT))
    canvas.box(METAL1, x - 0.13, y(min(-0.68, column.rail_y)), x + 0.13, y(0.0))
    if column.well is None:
        canvas.box(PSD, x - 0.25, y(-0.8), x + 0.25, y(0.1))
        canvas.box(SUBSTRATE, x - 0.15, y(-0.7), x + 0.15, y(0))
    return [Terminal(net, x, y(-0.15))] if column.tap_riser else []


def gap_between(previous, column):
    if previous.well != column.well:
        return GAP_WELL
    if previous.tap is not None or column.tap is not None:
        return GAP_TAP
    if previous.thick != column.thick:
        return GAP_OXIDE
    return GAP_SAME


def place_rows(rows):
    """Place rows side by side, each stage of every row starting at one common x."""
    stages = sorted({c.stage for row in rows for c in row})
    ends = [0.0] * len(rows)
    last = [None] * len(rows)
    for stage in stages:
        starts = []
        for k, row in enumerate(rows):
            members = [c for c in row if c.stage == stage]
            if members and last[k] is not None:
                starts.append(ends[k] + gap_between(last[k], members[0]))
            elif members:
                starts.append(0.0)
        common = max(starts)
        for k, row in enumerate(rows):
            x = common

            # the two PMOS rows share Metal4, so their columns never stand above one another
            if k == 2 and any(c.stage == stage for c in rows[1]) and any(c.stage == stage for c in row):
                x = max(x, ends[1] + PITCH)
            for column in [c for c in row if c.stage == stage]:
                if last[k] is not None and x > common:
                    x += gap_between(last[k], column)
                column.x = snap(x)
                x += column.width
                last[k] = column
                ends[k] = x
    return max(ends)


def runs(columns, key):
    """Yield maximal runs of neighbouring columns that share key."""
    group = []
    for column in columns:
        if group and key(group[-1]) != key(column):
            yield group
            group = []
        group.append(column)
    if group:
        yield group


TAP = "tap"


def with_taps(devices, net, well_of, tap_every=12.0, stage_of=lambda name: 0):
    """Put a tap at both ends of every well run, at each TAP mark and every tap_every um."""
    marks = []
    for device in devices:
        if device == TAP:
            marks.append(len([d for d in devices[:devices.index(device)] if d != TAP]) - 1)
    devices = [d for d in devices if d != TAP]
    columns = []

    def tap(column):
        columns.append(Column(tap=net(column), thick=False, well=column.well))
        columns[-1].stage = column.stage

    for group in runs([Column(device, well=well_of(device)) for device in devices], lambda c: c.well):
        for column in group:
            column.stage = stage_of(column.device.name)
        tap(group[0])
        length = 0.0
        for column in group:
            if tap_every and length > tap_every:
                tap(column)
                length = 0.0
            columns.append(column)
            length += column.width + GAP_SAME
            if devices.index(column.device) in marks:
                tap(column)
                length = 0.0
        tap(group[-1])
    return columns


class Layout:
    def __init__(self, name):
        self.name = name
        self.canvas = Canvas(name)
        self.rails = []

    def draw_row(self, columns, flip, base):
        terminals = []
        for column in columns:
            if column.device:
                terminals += draw_mos(self.canvas, column, flip, base)
            else:
                terminals += draw_tap(self.canvas, column, flip, base, column.tap)

        # thick oxide over each run of thick devices
        for group in runs(columns, lambda c: c.thick):
            if not group[0].thick:
                continue
            devices = [c for c in group if c.device]
            if not devices:
                continue
            depth = max(c.device.width for c in devices)
            x0 = min(c.x for c in devices) - 0.34
            x1 = max(c.x + c.width for c in devices) + 0.34
            self.canvas.box(THICKGATEOX, x0, self.row_y(-depth - 0.55, flip, base), x1, self.row_y(1.0, flip, base))

        # p+ implant over each run of PMOS between taps
        for group in runs(columns, lambda c: (c.well, c.device is None)):
            if group[0].well is None or group[0].device is None:
                continue
            depth = max(c.device.width for c in group)
            x0 = group[0].x + 0.15 - PITCH / 2 - 0.02
            x1 = group[-1].x + 0.15 + group[-1].span + PITCH / 2 + 0.02
            self.canvas.box(PSD, x0, self.row_y(-depth - 0.4, flip, base), x1, self.row_y(0.4, flip, base))

        # supply rail along the far side of each well run
        for group in runs(columns, lambda c: c.well):
            rail_y = group[0].rail_y
            x0 = group[0].x - 0.3
            x1 = group[-1].x + group[-1].width + 0.3
            self.canvas.box(METAL1, x0, self.row_y(rail_y - 0.2, flip, base), x1, self.row_y(rail_y + 0.2, flip, base))
            self.rails.append((group[0].rail, x0, self.row_y(rail_y, flip, base)))

        # NWell over each well run of a PMOS row
        for group in runs(columns, lambda c: c.well):
            if group[0].well is None:
                continue
            depth = max([c.device.width for c in group if c.device] + [0.7])
            x0 = group[0].x - 0.62
            x1 = group[-1].x + group[-1].width + 0.62
            self.canvas.box(NWELL, x0, self.row_y(1.1, flip, base), x1, self.row_y(-depth - 0.62, flip, base))
        return terminals

    @staticmethod
    def row_y(local, flip, base):
        return base - local if flip else base + local

    def route(self, lower, upper, ports, tracks):
        """Join every net on its channel track."""
        spans = net_spans([(t.net, t.x) for t in lower + upper])
        canvas = self.canvas

        # lower row: Via1 and a Metal2 riser to the track
        for terminal in lower:
            track = tracks[terminal.net]
            canvas.square(VIA1, terminal.x, terminal.y, VIA)
            low, high = sorted((terminal.y, track))
            low = min(low, high - 0.31)
            canvas.box(METAL2, terminal.x - WIRE / 2, low - 0.145, terminal.x + WIRE / 2, high + 0.145)
            canvas.square(VIA2, terminal.x, track, VIA)

        # upper row: a via stack and a Metal4 drop to the track
        for terminal in upper:
            track = tracks[terminal.net]
            if not getattr(terminal, "on_metal4", False):
                canvas.square(VIA1, terminal.x, terminal.y, VIA)
                for layer in (METAL2, METAL3):
                    canvas.box(layer, terminal.x - 0.13, terminal.y - 0.3, terminal.x + 0.13, terminal.y + 0.3)
                canvas.square(VIA2, terminal.x, terminal.y, VIA)
                canvas.square(VIA3, terminal.x, terminal.y, VIA)
            low, high = sorted((terminal.y, track))
            low = min(low, high - 0.31)
            canvas.box(METAL4, terminal.x - WIRE / 2, low - 0.145, terminal.x + WIRE / 2, high + 0.145)
            canvas.square(VIA3, terminal.x, track, VIA)

        # port labels on rails of nets that have no track
        for net, x, y in self.rails:
            if net in ports and net not in tracks:
                canvas.box(METAL1_PIN, x, y - 0.2, x + 0.4, y + 0.2)
                canvas.label(METAL1_TEXT, net, x + 0.2, y)

        # tracks, with port labels at their left ends
        for net, track in tracks.items():
            low, high = spans[net]
            x0 = low - 0.15
            x1 = max(high, low + 0.5) + 0.15
            canvas.box(METAL3, x0, track - WIRE / 2, x1, track + WIRE / 2)
            if net in ports:
                canvas.box(METAL3_PIN, x0, track - WIRE / 2, x0 + 0.3, track + WIRE / 2)
                canvas.label(METAL3_TEXT, net, x0 + 0.15, track)


def net_spans(points):
    spans = {}
    for net, x in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def terminal_points(column, flip, base):
    """Nets, x and y of the vias that a column's risers start from."""
    return [(net, x, base - y if flip else base + y) for net, x, y in terminal_sites(column)]


def assign_slots(points, lower_nets, base, weight, floor=None):
    """Give each net a track height near its vias, nets sharing a height where their spans leave room.

    Nets that reach the NMOS row stay below the via stacks of the PMOS row, because their Metal2
    risers would meet the Metal2 pads there.
    """
    spans = net_spans([(net, x) for net, x, y in points])
    heights = {}
    for net, x, y in points:
        heights.setdefault(net, []).append(y)
    below = [base - 1.2 - k * TRACK_PITCH for k in range(60)]
    if floor is not None:
        below = [y for y in below if y >= floor + 1.5]
    above = [base + 0.8 + k * TRACK_PITCH for k in range(60)]
    taken = {}
    tracks = {}
    order = sorted(spans, key=lambda net: (-weight(net) * len(heights[net]), net))
    for net in order:
        low, high = spans[net]
        high = max(high, low + 0.5)
        best = None
        for y in below + ([] if net in lower_nets else above):
            key = round(y, 3)
            if any(low - h < 0.6 and l - high < 0.6 for l, h in taken.get(key, [])):
                continue
            cost = sum(abs(y - h) for h in heights[net]) * weight(net)
            for side in (round(y - TRACK_PITCH, 3), round(y + TRACK_PITCH, 3)):
                for l, h in taken.get(side, []):
                    cost += 0.8 * weight(net) * max(0.0, min(h, high) - max(l, low))
            if best is None or cost < best[0]:
                best = (cost, y)
        if best is None:
            return None, None
        tracks[net] = best[1]
        taken.setdefault(round(best[1], 3), []).append((low, high))
    total = sum(abs(tracks[net] - y) * weight(net) for net, x, y in points)
    return tracks, total


def draw_mim(canvas, x, y, width, length):
    """Draw a cap_cmim with its lower-left MIM corner at (x, y); return plate terminals."""
    canvas.box(MIM, x, y, x + width, y + length)
    canvas.box(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)

    # top plate vias as the kit draws them
    def vias(size):
        count = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
        used = count * 1.26 - 0.84 + 0.72
        return [snap((size - used) / 2) + 0.36 + k * 1.26 for k in range(count)]
    xs = vias(width)
    ys = vias(length)
    for vx in xs:
        for vy in ys:
            canvas.box(VMIM, x + vx, y + vy, x + vx + 0.42, y + vy + 0.42)
    canvas.box(TOPMETAL1, x + xs[0] - 0.42, y + ys[0] - 0.42, x + xs[-1] + 0.84, y + ys[-1] + 0.84)

    # top plate out to a Metal5 island on the right
    middle = y + length / 2
    island = x + width + 1.0
    canvas.box(TOPMETAL1, x + width - 1.0, middle - 0.82, island + 1.23, middle + 0.82)
    canvas.box(TOPVIA1, island + 0.39, middle - 0.21, island + 0.81, middle + 0.21)
    canvas.box(METAL5, island, middle - 1.6, island + 1.2, middle + 0.82)
    top = Terminal(None, island + 0.6, middle - 1.3)
    bottom = Terminal(None, x + width / 2, y - 0.3)
    for terminal in (top, bottom):
        canvas.square(VIA4, terminal.x, terminal.y, VIA)
        terminal.on_metal4 = True
    return top, bottom


# cells

def terminal_sites(column):
    """Riser sites of a column as (net, x, local y); sources and drains on the rail have none."""
    if column.device is None:
        return [(column.tap, column.x + 0.15, TAP_Y)] if column.tap_riser else []
    drain, gate, source = column.device.nets[:3]
    if column.mirrored:
        drain, source = source, drain
    xs = column.x + 0.15
    xd = xs + column.span
    via_y = via_height(column.device.width)
    sites = [(source, xs, via_y), (gate, (xs + xd) / 2, GATE_Y), (drain, xd, via_y)]
    if is_dummy(column):
        return []
    return [site for k, site in enumerate(sites) if k == 1 or site[0] != column.rail]


def is_dummy(column):
    return column.device is not None and set(column.device.nets) == {column.rail}


def terminal_xs(column):
    return [(net, x) for net, x, y in terminal_sites(column)]


def mim_xs(x, mim):
    return [(mim.nets[0], x + mim.width + 1.6), (mim.nets[1], x + mim.width / 2)]


def mim_ys(y, mim):
    return [y + mim.length / 2 - 1.3, y - 0.3]


class Plan:
    """Rows of device groups; groups keep their order, devices inside a free group move."""

    def __init__(self, name, lower_groups, upper_groups, mims=(), free=True, turn=False, weights=None,
                 tap_every=12.0, by_name=None, bottom_groups=(), mims_above=False, seed=1):
        self.name = name
        self.mims_above = mims_above
        self.bottom_groups = list(bottom_groups)
        self.tap_every = tap_every
        self.weights = weights or {}
        self.turn = turn
        self.mirrored = set()
        self.ports, devices = read_cell(name)
        self.by_name = by_name or {device.name: device for device in devices}
        self.lower_groups = lower_groups
        self.upper_groups = upper_groups
        self.mims = [self.by_name[n] for n in mims]
        listed = {n for group in self.lower_groups + self.upper_groups + self.bottom_groups for n in group if n != TAP}
        listed |= set(mims)
        missing = set(self.by_name) - listed
        if missing:
            sys.exit(f"draw: {name} leaves out {sorted(missing)}")
        if free:
            self.improve(seed)

    def columns(self):
        def devices(groups):
            return [TAP if n == TAP else self.by_name[n] for g in groups for n in g]
        rows = (self.lower_groups, self.upper_groups, self.bottom_groups)
        stage = {n: k for groups in rows for k, g in enumerate(groups) for n in g}
        lower = with_taps(devices(self.lower_groups), lambda c: "VSS", lambda d: None, self.tap_every, stage.get)
        upper = with_taps(devices(self.upper_groups), lambda c: c.well, lambda d: d.nets[3], self.tap_every,
                          stage.get)
        bottom = with_taps(devices(self.bottom_groups), lambda c: c.well, lambda d: d.nets[3], self.tap_every,
                           stage.get)
        right = place_rows([lower, upper, bottom])
        for column in lower + upper + bottom:
            column.mirrored = column.device is not None and column.device.name in self.mirrored
        self.bottom = bottom
        self.set_rails([lower, upper, bottom])
        return lower, upper, right

    def set_rails(self, rows):
        """Tie sources and drains on a row's supply to a Metal1 rail; join rails through taps only if needed."""
        runs_of = {}
        for row in rows:
            depth = max([c.device.width for c in row if c.device] + [0.7])
            for group in runs(row, lambda c: c.well):
                net = "VSS" if group[0].well is None else group[0].well
                for column in group:
                    column.rail = net
                    column.rail_y = -depth - 0.45
                    column.tap_riser = False
                runs_of.setdefault(net, []).append(group)
        others = {net for row in rows for c in row for net, x in terminal_xs(c)}
        others |= {net for mim in self.mims for net in mim.nets[:2]}
        sites = [x for row in rows for c in row for net, x in terminal_xs(c)]
        for net, groups in runs_of.items():
            if net in others or len(groups) > 1:
                xs = [x for row in rows for c in row for n, x in terminal_xs(c) if n == net] or sites
                centre = sum(xs) / len(xs)
                for group in groups:
                    taps = [c for c in group if c.device is None]
                    min(taps, key=lambda c: abs(c.x - centre)).tap_riser = True

    def points(self):
        lower, upper, right = self.columns()
        points = [p for c in lower + upper + self.bottom for p in terminal_xs(c)]
        for mim, x in zip(self.mims, self.mim_lefts(lower, upper, right)):
            points += mim_xs(x, mim)
        return points

    def mim_lefts(self, lower, upper, right):
        """Left edges of the MIM capacitors: past the row's end, or above it where Metal4 is free."""
        if not self.mims_above:
            lefts = []
            x = right + 1.5
            for mim in self.mims:
                lefts.append(x)
                x += mim.width + 4.0
            return lefts

        # the drops of a MIM above the row come down where neither PMOS row has a riser
        busy = [x for c in upper + self.bottom for net, x in terminal_xs(c)]
        lefts = []
        for mim in self.mims:
            own = [x for c in lower + upper + self.bottom for net, x in terminal_xs(c) if net in mim.nets[:2]]
            centre = sum(own) / len(own) if own else right / 2
            best = None
            for step in range(int((right + mim.width) / 0.05)):
                x = snap(step * 0.05 - mim.width)
                drops = [dx for net, dx in mim_xs(x, mim)]
                if any(abs(dx - b) < PITCH for dx in drops for b in busy):
                    continue
                if any(abs(x - other) < mim.width + 4.0 for other in lefts):
                    continue
                score = abs(x + mim.width / 2 - centre)
                if best is None or score < best[0]:
                    best = (score, x)
            if best is None:
                sys.exit(f"draw: no room for {mim.name} above {self.name}")
            lefts.append(best[1])
            busy += [dx for net, dx in mim_xs(best[1], mim)]
        return lefts

    def mim_bottom(self, upper, base):
        if not self.mims_above:
            return base + 0.6
        depth = max([c.device.width for c in upper if c.device] + [0.7])
        return base + depth + 1.8

    def weight(self, net):
        return self.weights.get(net, 0.3 if net in SUPPLIES else 1.0)

    def cost(self):
        spans = net_spans(self.points())
        return sum((high - low) * self.weight(net) for net, (low, high) in spans.items())

    def improve(self, seed, steps=6000):
        """Shorten the channel wires by swapping devices inside their groups (annealing)."""
        generator = random.Random(seed)
        every = self.lower_groups + self.upper_groups + self.bottom_groups
        groups = [g for g in every if len(g) > 1]
        names = [n for g in every for n in g if n != TAP]
        if not groups and not self.turn:
            return
        cost = self.cost()
        temperature = 5.0
        for step in range(steps):
            turning = self.turn and (not groups or generator.random() < 0.3)
            if turning:
                name = generator.choice(names)
                self.mirrored ^= {name}
            else:
                group = generator.choice(groups)
                i, j = generator.sample(range(len(group)), 2)
                group[i], group[j] = group[j], group[i]
            trial = self.cost()
            if trial <= cost or generator.random() < math.exp((cost - trial) / temperature):
                cost = trial
            elif turning:
                self.mirrored ^= {name}
            else:
                group[i], group[j] = group[j], group[i]
            temperature = max(0.02, temperature * 0.999)
        print(f"draw: {self.name} channel wire {cost:.0f} um after placement")

    def draw(self):
        layout = Layout(self.name)
        lower, upper, right = self.columns()

        # the bottom PMOS row hangs below the NMOS row, its gates facing up
        bottom = self.bottom
        depth = max([c.device.width for c in lower if c.device] + [0.7])
        floor = -depth - 2.5 if bottom else None

        # pick the row spacing that gives the shortest risers
        best = None
        for k in range(30):
            base = 2.9 + k * TRACK_PITCH
            points = [p for c in lower for p in terminal_points(c, False, 0.0)]
            lower_nets = {net for net, x, y in points}
            points += [p for c in bottom for p in terminal_points(c, False, floor)]
            lower_nets |= {net for c in bottom for net, x in terminal_xs(c)}
            points += [p for c in upper for p in terminal_points(c, True, base)]
            for mim, x in zip(self.mims, self.mim_lefts(lower, upper, right)):
                y = self.mim_bottom(upper, base)
                points += [(net, mx, my) for (net, mx), my in zip(mim_xs(x, mim), mim_ys(y, mim))]
            tracks, total = assign_slots(points, lower_nets, base, self.weight, floor)
            if tracks is not None and (best is None or total < best[0]):
                best = (total, base, tracks)
        total, base, tracks = best
        lower_terminals = layout.draw_row(lower, flip=False, base=0.0)
        upper_terminals = layout.draw_row(upper, flip=True, base=base)
        if bottom:
            upper_terminals += layout.draw_row(bottom, flip=False, base=floor)

        # MIM capacitors beside the PMOS row
        for mim, x in zip(self.mims, self.mim_lefts(lower, upper, right)):
            top, bottom = draw_mim(layout.canvas, x, self.mim_bottom(upper, base), mim.width, mim.length)
            top.net, bottom.net = mim.nets[0], mim.nets[1]
            upper_terminals += [top, bottom]
        layout.route(lower_terminals, upper_terminals, self.ports, tracks)
        return layout


SUPPLIES = {"VSS", "VDD12", "VMAX", "VDDA", "VS"}


def lshift():
    ports, devices = read_cell("tav_lshift")
    nmos = [d.name for d in devices if d.is_mos and not d.is_pmos]
    pmos = [d.name for d in devices if d.is_mos and d.is_pmos]
    by_name = {d.name: d for d in devices}
    lower = [[n for n in nmos if not by_name[n].thick], [n for n in nmos if by_name[n].thick]]
    upper = [[n for n in pmos if by_name[n].nets[3] == "VDD12"], [n for n in pmos if by_name[n].nets[3] != "VDD12"]]
    mims = [d.name for d in devices if d.model == "cap_cmim"]
    return Plan("tav_lshift", [g for g in lower if g], [g for g in upper if g], mims, turn=True,
                weights={"X": 4.0, "XB": 4.0}).draw()


# chains, drawn compact

METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
STEP = 0.08            # an active step keeps this far from the narrower gate
THICK_MARGIN = 0.4     # ThickGateOx beyond a thick column, and from it to a thin one
STACKED = 0.35         # gate to gate across an uncontacted diffusion
CHANNEL_PITCH = 0.5
RAIL = 0.6             # supply rail width


def reach(length):
    """Gate edge to contact centre; every strap then clears the next gate pad by the Metal1 space."""
    return snap(max(0.3, 0.44 - length / 2))


class Strip:
    """Devices in series on one active, as [net, device, net, ..., net]; inner nets without a contact."""

    def __init__(self, sequence, by_name, bare=()):
        self.sequence = list(sequence)
        self.nodes = sequence[0::2]
        self.devices = [by_name[n] for n in sequence[1::2]]
        for k, device in enumerate(self.devices):
            ends = {self.nodes[k], self.nodes[k + 1]}
            if ends != {device.nets[0], device.nets[2]}:
                sys.exit(f"draw: {device.name} does not join {sorted(ends)}")
        last = len(self.nodes) - 1
        self.contacted = [k in (0, last) or net not in bare for k, net in enumerate(self.nodes)]
        self.bare = bare
        self.by_name = by_name
        self.gates = []
        x = 0.0
        for k, device in enumerate(self.devices):
            if k == 0:
                x += reach(device.length) + 0.15
            elif self.contacted[k]:
                x += reach(self.devices[k - 1].length) + reach(device.length)
            else:
                x += STACKED
            self.gates.append(snap(x))
            x += device.length
        self.length = snap(x + reach(self.devices[-1].length) + 0.15)

    def mirrored(self):
        return Strip(list(reversed(self.sequence)), self.by_name, self.bare)

    def contact_x(self, k):
        if k == 0:
            return self.gates[0] - reach(self.devices[0].length)
        previous = self.devices[k - 1]
        return self.gates[k - 1] + previous.length + reach(previous.length)

    def sites(self, x0):
        """Nets and x of the contacts and gate heads, as (net, x, kind)."""
        sites = []
        for k, net in enumerate(self.nodes):
            if self.contacted[k]:
                sites.append((net, x0 + self.contact_x(k), "diffusion"))
        for device, gate in zip(self.devices, self.gates):
            sites.append((device.nets[1], x0 + gate + device.length / 2, "gate"))
        return sites

    def widest(self):
        return max(d.width for d in self.devices)


def contact_bottoms(low, high):
    count = max(1, int((high - low - 0.14 + 0.2) / 0.36 + 1e-6))
    offset = snap((high - low - 0.14 - (count * CUT + (count - 1) * 0.2)) / 2)
    return [low + 0.07 + offset + k * 0.36 for k in range(count)]


def draw_strip(canvas, strip, x0, fy, rail_net, rail_y, outer=(), outer_y=0.0):
    """Draw a strip in a frame whose channel side is +y (fy maps to the cell); return its terminals."""
    def box(layer, xa, ya, xb, yb):
        canvas.box(layer, xa, fy(ya), xb, fy(yb))

    terminals = []
    devices = strip.devices
    last = len(strip.nodes) - 1

    # gates with their contact heads on the channel side
    for device, gate in zip(devices, strip.gates):
        xa, xb = x0 + gate, x0 + gate + device.length
        xc = (xa + xb) / 2
        box(ACTIV, xa, -device.width, xb, 0)
        box(GATPOLY, xa, -device.width - 0.18, xb, 0.33)
        head = max(0.3, device.length)
        box(GATPOLY, xc - head / 2, 0.33, xc + head / 2, 0.63)
        box(CONT, xc - 0.08, 0.40, xc + 0.08, 0.56)
        box(METAL1, xc - 0.13, 0.30, xc + 0.13, 0.70)
        if device.nets[1] == rail_net:
            terminals.append(Terminal("rail gate", xc, 0.70))
        else:
            terminals.append(Terminal(device.nets[1], xc, 0.70))
        terminals[-1].kind = "gate"

    # diffusions, stepped where the neighbouring widths differ
    for k, net in enumerate(strip.nodes):
        left = devices[k - 1] if k > 0 else None
        right = devices[k] if k < last else None
        xa = x0 + (strip.gates[k - 1] + left.length if left else 0.0)
        xb = x0 + (strip.gates[k] if right else strip.length)
        widths = [d.width for d in (left, right) if d]
        width = max(widths + ([0.3] if strip.contacted[k] else []))
        if strip.contacted[k] and max(widths) < 0.3:
            centre = -max(widths) / 2
            low, high = centre - 0.15, centre + 0.15
        else:
            low, high = -width, 0.0
        ra, rb = xa, xb
        for device, side in ((left, "left"), (right, "right")):
            if device is None or (device.width >= width and high == 0.0):
                continue
            if side == "left":
                ra = xa + STEP
                box(ACTIV, xa, -device.width, ra, 0)
            else:
                rb = xb - STEP
                box(ACTIV, rb, -device.width, xb, 0)
        box(ACTIV, ra, low, rb, high)
        if not strip.contacted[k]:
            continue
        cx = x0 + strip.contact_x(k)
        bottoms = contact_bottoms(low, high)
        for bottom in bottoms:
            box(CONT, cx - 0.08, bottom, cx + 0.08, bottom + CUT)
        top = bottoms[-1] + CUT + 0.05
        box(METAL1, cx - 0.13, bottoms[0] - 0.05, cx + 0.13, top)
        if net == rail_net:
            box(METAL1, cx - 0.13, rail_y, cx + 0.13, bottoms[0])
            terminals.append(Terminal(net, cx, top))
            terminals[-1].kind = "supply"
        elif net in outer:
            box(METAL1, cx - 0.08, outer_y, cx + 0.08, bottoms[0])
            terminals.append(Terminal(net, cx, outer_y))
            terminals[-1].kind = "outer"
        else:
            terminals.append(Terminal(net, cx, top))
            terminals[-1].kind = "diffusion"

    # a dummy's gate goes to its source and so to the rail
    if all(set(d.nets) == {rail_net} for d in devices):
        cx = x0 + strip.contact_x(0)
        box(METAL1, cx - 0.13, -0.3, cx + 0.13, 0.70)
        box(METAL1, cx - 0.13, 0.30, x0 + strip.gates[0] + devices[0].length / 2 + 0.13, 0.70)
        terminals = []
    return terminals


def draw_well_tap(canvas, x, fy, rail_y, substrate):
    def box(layer, xa, ya, xb, yb):
        canvas.box(layer, xa, fy(ya), xb, fy(yb))

    box(ACTIV, x - 0.15, -0.7, x + 0.15, 0)
    for bottom in (-0.63, -0.23):
        box(CONT, x - 0.08, bottom, x + 0.08, bottom + CUT)
    box(METAL1, x - 0.13, rail_y, x + 0.13, 0.0)
    if substrate:
        box(PSD, x - 0.25, -0.8, x + 0.25, 0.1)
        box(SUBSTRATE, x - 0.15, -0.7, x + 0.15, 0)


def via_stack(canvas, x, y, low, high):
    """Vias from Metal(low) up to Metal(high) at one point, with their pads."""
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {2: METAL2, 3: METAL3, 4: METAL4}
    for level in range(low, high):
        canvas.square(cuts[level], x, y, VIA)
        if level + 1 in metals and level + 1 < high:
            canvas.box(metals[level + 1], x - 0.3, y - 0.13, x + 0.3, y + 0.13)


class Chains:
    """Reference inverters on both sides of a compact sensed block, in one NMOS row and one PMOS row."""

    def __init__(self):
        self.ports, devices = read_cell("tav_chains")
        self.by_name = {d.name: d for d in devices}
        by_name = self.by_name
        self.mim = next(d for d in devices if d.model == "cap_cmim" and d.name.startswith("XS"))
        self.loads = [d for d in devices if d.model == "cap_cmim" and d.name.startswith("XR")]
        nets = {}
        for d in devices:
            for net in d.nets[:3]:
                nets.setdefault(net, set()).add(d.name)

        # inner nodes of series devices carry no contact
        self.bare = {"s_q2", "s_qm", "s_fm", "s_ps", "s_pb"}
        self.outer = {"s_pa"}

        # sensed strips
        self.nmos = {
            "A": ["SENSE", "XSM18", "VSS", "XSM3", "s_a"],
            "B": ["VSS", "XSM13", "s_q2", "XSM12", "s_qm", "XSM11", "s_m", "XSM14", "s_fm", "XSM15", "VSS",
                  "XSM7", "s_b"],
        }
        self.pmos = {
            "X": ["VS", "XSM5", "s_pa"],
            "D": ["s_a", "XSM6", "s_pa", "XSM4", "VS", "XSM10", "s_m"],
            "C": ["SENSE", "XSM17", "s_ps", "XSM16", "VS", "XSM8", "s_pb", "XSM9", "s_b"],
        }
        listed = {n for s in list(self.nmos.values()) + list(self.pmos.values()) for n in s[1::2]}

        # inverters: the reference stages in the order of the edge, and the clock complement
        self.inverters = []
        for device in devices:
            if device.name.startswith("XR") and device.is_mos and not device.is_pmos:
                pmos = next(d for d in devices if d.is_pmos and d.nets[0] == device.nets[0] and d.name.startswith("XR"))
                if pmos.length != device.length:
                    sys.exit(f"draw: {pmos.name} and {device.name} differ in length, so their columns do not align")
                self.inverters.append((pmos.name, device.name))
        clock = ("XSM1", "XSM2")
        listed |= set(clock) | {n for pair in self.inverters for n in pair} | {self.mim.name}
        listed |= {d.name for d in self.loads}
        missing = set(by_name) - listed
        if missing:
            sys.exit(f"draw: tav_chains leaves out {sorted(missing)}")

        # split near the middle, where the edge that crosses below the block carries no MIM load
        loaded = {d.nets[0] for d in self.loads}
        splits = [k for k in range(1, len(self.inverters)) if by_name[self.inverters[k - 1][1]].nets[0] not in loaded]
        half = min(splits, key=lambda k: abs(k - len(self.inverters) / 2))
        self.left = self.inverters[:half] + [clock]
        self.right = self.inverters[half:]

        # dummies copy the outer reference devices with every terminal on the rail
        for pair, side in ((self.inverters[0], "left"), (self.inverters[-1], "right")):
            for name in pair:
                model = by_name[name]
                rail = model.nets[3]
                by_name[f"{name}_dummy_{side}"] = Device(f"{name}_dummy_{side}", [rail] * 4, model.model,
                                                         model.width, model.length)

    def strip(self, sequence):
        return Strip(sequence, self.by_name, self.bare)

    def inverter_strips(self, pair):
        pmos, nmos = (self.by_name[n] for n in pair)
        upper = self.strip([pmos.nets[2], pmos.name, pmos.nets[0]])
        lower = self.strip([nmos.nets[2], nmos.name, nmos.nets[0]])
        return upper, lower

    def oxide(self, pair):
        """Which of the column's PMOS and NMOS are thick-oxide devices."""
        return tuple(self.by_name[name].thick for name in pair)

    def lay_inverters(self, columns, pairs, x):
        """Append inverter columns from x, a wider gap where the oxide of either row changes; return the end."""
        previous = None
        for pair in pairs:
            upper, lower = self.inverter_strips(pair)
            oxide = self.oxide(pair)
            if previous is not None and oxide != previous:
                x += 2 * THICK_MARGIN - 0.4
            columns.append(("inverter", pair, x))
            x += max(upper.length, lower.length) + 0.4
            previous = oxide
        return x

    def block_options(self):
        """Every order and mirroring of the sensed strips, with the PMOS row shifted against the NMOS row."""
        def variants(names, rows):
            for order in itertools.permutations(names):
                for flips in itertools.product((False, True), repeat=len(order)):
                    strips = []
                    for name, flip in zip(order, flips):
                        strip = self.strip(rows[name])
                        strips.append(strip.mirrored() if flip else strip)
                    yield strips

        def joined(strips):
            # the XSM5 strip stays beside D, its s_pa contact next to the s_a contact of D
            k = next(k for k, s in enumerate(strips) if "XSM5" in s.sequence)
            own = strips[k]
            if own.nodes[-1] == "s_pa":
                return k + 1 < len(strips) and strips[k + 1].nodes[0] == "s_a"
            return k > 0 and strips[k - 1].nodes[-1] == "s_a"

        lower = list(variants(["A", "B"], self.nmos))
        upper = [s for s in variants(["X", "D", "C"], self.pmos) if joined(s)]
        return lower, upper

    @staticmethod
    def lay(strips, x0, gap=0.4):
        xs = []
        x = x0
        for strip in strips:
            xs.append(x)
            x += strip.length + gap
        return xs, x - gap

    def block_cost(self, lower, upper, shift):
        lower_xs, lower_end = self.lay(lower, 0.0)
        upper_xs, upper_end = self.lay(upper, shift)
        points = {}
        for strips, xs in ((lower, lower_xs), (upper, upper_xs)):
            for strip, x in zip(strips, xs):
                for net, sx, kind in strip.sites(x):
                    points.setdefault(net, []).append(sx)
        weights = {"s_a": 1.0, "s_b": 1.0, "s_m": 1.0, "SENSE": 1.0, "CLKS": 0.2, "s_inb": 0.1, "VS": 0.3}
        cost = 0.0
        for net, weight in weights.items():
            xs = points.get(net, [])
            if net in ("CLKS", "s_inb"):
                xs = xs + [min(lower_xs[0], upper_xs[0]) - 2.0]
            if xs:
                cost += weight * (max(xs) - min(xs))
        cost += 0.05 * (max(lower_end, upper_end) - min(0.0, shift))
        return cost

    def levels(self, lower, upper, shift):
        """Tracks that the crossings of the two rows force one above another, or None for a cycle."""
        lower_xs, lower_end = self.lay(lower, 0.0)
        upper_xs, upper_end = self.lay(upper, shift)
        skip = {"VSS"} | self.outer
        below = [(n, x, k) for s, sx in zip(lower, lower_xs) for n, x, k in s.sites(sx) if n not in skip]
        above = [(n, x, k) for s, sx in zip(upper, upper_xs) for n, x, k in s.sites(sx) if n not in skip]

        # the VS gate reaches only the nearest VS contact
        gates = [x for n, x, k in below if n == "VS"]
        supply = [(n, x, k) for n, x, k in above if n == "VS"]
        above = [p for p in above if p[0] != "VS"]
        if gates and supply:
            above.append(min(supply, key=lambda p: min(abs(p[1] - g) for g in gates)))
        half = {"gate": 0.13, "diffusion": 0.105}
        edges = {}
        for a, xa, ka in below:
            for b, xb, kb in above:
                if a != b and abs(xa - xb) < half[ka] + half[kb] + 0.18:
                    edges.setdefault(a, set()).add(b)
        depth = {}
        visiting = set()

        def longest(net):
            if net in depth:
                return depth[net]
            if net in visiting:
                raise ValueError
            visiting.add(net)
            depth[net] = 1 + max([longest(o) for o in edges.get(net, ())] + [0])
            visiting.discard(net)
            return depth[net]
        try:
            return max([longest(net) for net in edges] + [1])
        except ValueError:
            return None

    def place_block(self):
        lower_options, upper_options = self.block_options()
        best = None
        for lower in lower_options:
            for upper in upper_options:
                for step in range(-80, 81):
                    shift = step * 0.05
                    cost = self.block_cost(lower, upper, shift)
                    if best is not None and cost > best[0]:
                        continue
                    levels = self.levels(lower, upper, shift)
                    if levels is None:
                        continue
                    cost += 4.5 * levels
                    if best is None or cost < best[0]:
                        best = (cost, lower, upper, shift)
        if best is None:
            sys.exit("draw: no placement of the tav_chains block leaves a track order")
        cost, lower, upper, shift = best
        print(f"draw: tav_chains sensed block wire {cost:.1f} um after placement")
        return lower, upper, shift

    def draw(self):
        layout = Layout("tav_chains")
        canvas = layout.canvas
        by_name = self.by_name

        lower_block, upper_block, shift = self.place_block()
        lower_depth = max(s.widest() for s in lower_block)
        upper_depth = max([s.widest() for s in upper_block] + [by_name[p].width for p, n in self.inverters])
        lower_rail = -lower_depth - 0.35 - RAIL / 2
        upper_outer = -upper_depth - 0.35
        upper_rail = upper_outer - 0.08 - 0.25 - RAIL / 2

        # x of every column: taps, dummies and inverters on the left, the sensed block, inverters on the right
        columns = []  # (kind, payload, x)
        x = 0.3
        columns.append(("tap", None, x))
        x += 0.15 + 0.5
        left_dummy = [f"{n}_dummy_left" for n in self.inverters[0]]
        x = self.lay_inverters(columns, [left_dummy] + self.left, x)
        left_end = x - 0.4

        # the VS well keeps the PWell width from the VDDA well
        x = left_end + 0.62 + 1.8 + 0.62 + 0.15
        block_tap_left = x
        x += 0.15 + 0.6
        block_x = x - min(0.0, shift)
        lower_xs, lower_end = self.lay(lower_block, block_x)
        upper_xs, upper_end = self.lay(upper_block, block_x + shift)
        x = max(lower_end, upper_end) + 0.6 + 0.15
        block_tap_right = x
        x += 0.15 + 0.62 + 1.8 + 0.62
        right_dummy = [f"{n}_dummy_right" for n in self.inverters[-1]]
        right_start = x
        x = self.lay_inverters(columns, self.right + [right_dummy], x)
        right_end = x - 0.4
        x = right_end + 0.5 + 0.15
        columns.append(("tap", None, x))
        cell_right = x + 0.15

        # terminals of the sensed block, for the channel height
        block_terminals = []
        for strips, xs, row in ((lower_block, lower_xs, "lower"), (upper_block, upper_xs, "upper")):
            for strip, sx in zip(strips, xs):
                for net, tx, kind in strip.sites(sx):
                    block_terminals.append((net, tx, kind, row))
        inverter_sites = {}
        for kind, pair, cx in columns:
            if kind != "inverter":
                continue
            upper, lower = self.inverter_strips(pair)
            for net, tx, site in upper.sites(cx) + lower.sites(cx):
                inverter_sites.setdefault(net, set()).add(round(tx, 3))

        height, tracks = self.channel(block_terminals, inverter_sites)
        self.height = height

        def lower_y(local):
            return local

        def upper_y(local):
            return height - local

        # rows
        terminals = []
        for strips, xs, fy, rail_net, rail in ((lower_block, lower_xs, lower_y, "VSS", lower_rail),
                                                (upper_block, upper_xs, upper_y, "VS", upper_rail)):
            for strip, sx in zip(strips, xs):
                for t in draw_strip(canvas, strip, sx, fy, rail_net, rail, self.outer, upper_outer):
                    t.row = "lower" if fy is lower_y else "upper"
                    t.y = fy(t.y)
                    terminals.append(t)
        inverter_terminals = []
        for kind, pair, cx in columns:
            if kind != "inverter":
                continue
            upper, lower = self.inverter_strips(pair)
            supply = by_name[pair[0]].nets[3]
            for t in draw_strip(canvas, upper, cx, upper_y, supply, upper_rail):
                t.row, t.y = "upper", upper_y(t.y)
                inverter_terminals.append(t)
            for t in draw_strip(canvas, lower, cx, lower_y, "VSS", lower_rail):
                t.row, t.y = "lower", lower_y(t.y)
                inverter_terminals.append(t)

        # taps: substrate at both ends of the NMOS row and of the block, wells at the ends of each PMOS run
        for tx in (columns[0][2], columns[-1][2], block_tap_left, block_tap_right):
            draw_well_tap(canvas, tx, lower_y, lower_rail, substrate=True)
        for tx in (columns[0][2], columns[-1][2], block_tap_left, block_tap_right):
            draw_well_tap(canvas, tx, upper_y, upper_rail, substrate=False)

        # rails
        for xa, xb, y in ((0.0, cell_right, lower_y(lower_rail)),
                          (0.0, left_end + 0.3, upper_y(upper_rail)),
                          (block_tap_left - 0.3, block_tap_right + 0.3, upper_y(upper_rail)),
                          (right_start - 0.3, cell_right, upper_y(upper_rail))):
            canvas.box(METAL1, xa, y - RAIL / 2, xb, y + RAIL / 2)

        # wells, p+ implant and thick oxide
        well_top = upper_y(-max(upper_depth, 0.7) - 0.62)
        well_bottom = upper_y(0.62)
        block_left = block_tap_left - 0.15
        block_right = block_tap_right + 0.15
        canvas.box(NWELL, block_left - 0.62, well_bottom, block_right + 0.62, well_top)

        # the contact of a narrow thick-oxide PMOS reaches past its row, and thick oxide needs 0.62 of well
        # around it
        reference_bottom = upper_y(0.75)
        for xa, xb in ((0.0 - 0.62 + 0.15, left_end + 0.62), (right_start - 0.62, cell_right + 0.62 - 0.15)):
            canvas.box(NWELL, xa, reference_bottom, xb, well_top)
        psd_low = upper_y(0.45)
        psd_high = upper_y(-upper_depth - 0.45)
        canvas.box(PSD, columns[0][2] + 0.45, psd_low, left_end + 0.25, psd_high)
        canvas.box(PSD, block_tap_left + 0.45, psd_low, block_tap_right - 0.45, psd_high)
        canvas.box(PSD, right_start - 0.25, psd_low, columns[-1][2] - 0.45, psd_high)
        canvas.box(THICKGATEOX, block_left - 0.5, lower_y(-lower_depth - 0.6), block_right + 0.5,
                   upper_y(-max(upper_depth, 0.7) - 0.5))

        # thick oxide over the reference devices that have it, one box for each run of columns in a row,
        # and across the channel of a column that is thick in both rows
        reference = [(self.oxide(pair), cx, cx + max(s.length for s in self.inverter_strips(pair)))
                     for kind, pair, cx in columns if kind == "inverter"]
        reach_y = 0.63 + 0.34
        rows = ((0, upper_y(reach_y), upper_y(-upper_depth - 0.5)), (1, lower_y(-lower_depth - 0.6), lower_y(reach_y)))
        for row, y0, y1 in rows:
            run = []
            for oxide, xa, xb in reference + [((False, False), math.inf, math.inf)]:
                if oxide[row] and (not run or xa - run[-1][1] < 1.0):
                    run.append((xa, xb))
                    continue
                if run:
                    canvas.box(THICKGATEOX, run[0][0] - THICK_MARGIN, y0, run[-1][1] + THICK_MARGIN, y1)
                run = [(xa, xb)] if oxide[row] else []
        for oxide, xa, xb in reference:
            if all(oxide):
                canvas.box(THICKGATEOX, xa - THICK_MARGIN, lower_y(reach_y), xb + THICK_MARGIN, upper_y(reach_y))

        # inverters: input and output lines straight across the channel, each output to the next input
        inputs = {}
        outputs = {}
        for t in inverter_terminals:
            if t.kind == "gate":
                inputs.setdefault(t.net, []).append(t)
            else:
                outputs.setdefault(t.net, []).append(t)
        for net, pair in list(inputs.items()) + list(outputs.items()):
            low = min(pair, key=lambda t: t.y)
            high = max(pair, key=lambda t: t.y)
            if low.row == high.row:
                continue
            canvas.box(METAL1, low.x - 0.08, low.y - 0.1, low.x + 0.08, high.y + 0.1)
        middle = height / 2
        for net in outputs:
            if net in inputs and all(abs(a.x - b.x) < 3.0 for a in outputs[net] for b in inputs[net]):
                xa = outputs[net][0].x
                xb = inputs[net][0].x
                canvas.box(METAL1, min(xa, xb) - 0.08, middle - 0.08, max(xa, xb) + 0.08, middle + 0.08)

        # the reference edge crosses below the block on Metal3, clear of the rail
        crossing = [n for n in outputs if n in inputs and not all(abs(a.x - b.x) < 3.0 for a in outputs[n]
                                                                    for b in inputs[n])]
        cross_y = lower_y(lower_rail) - RAIL / 2 - 0.45
        for net in crossing:
            start = min(outputs[net], key=lambda t: t.y)
            end = min(inputs[net], key=lambda t: t.y)
            for t in (start, end):
                canvas.box(METAL1, t.x - 0.13, 0.30, t.x + 0.13, 0.70)
                canvas.square(VIA1, t.x, 0.5, VIA)
                canvas.box(METAL2, t.x - 0.12, cross_y - 0.15, t.x + 0.12, 0.65)
                canvas.square(VIA2, t.x, cross_y, VIA)
            canvas.box(METAL3, start.x - 0.15, cross_y - WIRE / 2, end.x + 0.15, cross_y + WIRE / 2)

        # VDDA joins its two wells on Metal2 above the VS rail
        rail_y = upper_y(upper_rail)
        for tx in (left_end, right_start):
            canvas.square(VIA1, tx, rail_y, VIA)
        canvas.box(METAL2, left_end - 0.15, rail_y - 0.15, right_start + 0.15, rail_y + 0.15)

        # s_pa jumper of the PMOS row, between its active and the rail
        for net in self.outer:
            own = [t for t in terminals if t.net == net]
            xa = min(t.x for t in own)
            xb = max(t.x for t in own)
            y = upper_y(upper_outer)
            canvas.box(METAL1, xa - 0.08, y - 0.08, xb + 0.08, y + 0.08)

        # channel tracks of the sensed block
        routed = [t for t in terminals if t.kind in ("gate", "diffusion", "supply")]
        clock = [t for t in inverter_terminals if t.net in tracks]
        self.route(canvas, routed + clock, tracks)

        # MIM over the block, its top plate dropped onto the s_m track
        net_x = [p[0] for p in self.points["s_m"]]
        stack_x = snap(sum(net_x) / len(net_x))
        stack_y = tracks["s_m"][0]
        mim = self.mim
        mim_x = stack_x - mim.width - 1.6
        mim_y = stack_y - mim.length / 2 + 1.3
        top, bottom = draw_mim(canvas, mim_x, mim_y, mim.width, mim.length)
        via_stack(canvas, stack_x, stack_y, 2 if self.layer(stack_y) == METAL2 else 3, 4)
        canvas.box(METAL4, stack_x - 0.3, stack_y - 0.13, stack_x + 0.3, stack_y + 0.13)
        ground = lower_y(lower_rail)
        canvas.box(METAL4, bottom.x - 0.13, ground - 0.15, bottom.x + 0.13, bottom.y + 0.15)
        via_stack(canvas, bottom.x, ground, 1, 4)

        # MIM loads of the thick-oxide stages over their own columns, each on a via stack from its output line
        for load in self.loads:
            line = min(outputs[load.nets[0]], key=lambda t: t.y)
            stack_x = line.x
            stack_y = snap(middle + 0.55)
            canvas.box(METAL1, stack_x - 0.15, stack_y - 0.13, stack_x + 0.15, stack_y + 0.13)
            via_stack(canvas, stack_x, stack_y, 1, 4)
            canvas.box(METAL4, stack_x - 0.3, stack_y - 0.13, stack_x + 0.3, stack_y + 0.13)
            mim_x = stack_x - load.width - 1.6
            mim_y = stack_y - load.length / 2 + 1.3
            top, bottom = draw_mim(canvas, mim_x, mim_y, load.width, load.length)

            # a plate with one row of vias is narrower than TopMetal1 allows, so the strap to the island
            # is carried back over the vias
            middle_y = mim_y + load.length / 2
            canvas.box(TOPMETAL1, mim_x + snap((load.width - 1.14) / 2) - 0.06, middle_y - 0.82, mim_x + load.width,
                       middle_y + 0.82)
            canvas.box(METAL4, bottom.x - 0.13, ground - 0.15, bottom.x + 0.13, bottom.y + 0.15)
            via_stack(canvas, bottom.x, ground, 1, 4)

        # ports
        labels = {"VSS": (METAL1, lower_y(lower_rail), 0.5), "VS": (METAL1, rail_y, block_tap_left),
                  "VDDA": (METAL2, rail_y, left_end)}
        for net, (layer, y, lx) in labels.items():
            pin, text = (METAL1_PIN, METAL1_TEXT) if layer == METAL1 else (METAL2_PIN, METAL2_TEXT)
            canvas.box(pin, lx, y - 0.1, lx + 0.3, y + 0.1)
            canvas.label(text, net, lx + 0.15, y)
        for net in ("CLKS", "SENSE"):
            y, xa, xb = tracks[net]
            pin, text = (METAL2_PIN, METAL2_TEXT) if self.layer(y) == METAL2 else (METAL3_PIN, METAL3_TEXT)
            canvas.box(pin, xa - 0.1, y - 0.1, xa + 0.2, y + 0.1)
            canvas.label(text, net, xa + 0.05, y)
        for net in ("CLK", "REF"):
            line = next(t for t in inverter_terminals if t.net == net and t.row == "lower")
            canvas.box(METAL1_PIN, line.x - 0.08, middle - 0.15, line.x + 0.08, middle + 0.15)
            canvas.label(METAL1_TEXT, net, line.x, middle)
        return layout

    def channel(self, block_terminals, inverter_sites):
        """Pick the channel height and a track for every net of the block, lowest wiring first."""
        nets = sorted({net for net, x, kind, row in block_terminals if net != "VSS" and net not in self.outer})
        points = {net: [(x, kind, row) for n, x, kind, row in block_terminals if n == net] for net in nets}

        # the VS gate takes its supply from the nearest VS contact of the PMOS row
        gates = [p for p in points.get("VS", []) if p[2] == "lower"]
        supply = [p for p in points.get("VS", []) if p[2] == "upper" and p[1] == "diffusion"]
        points["VS"] = gates + [min(supply, key=lambda p: min(abs(p[0] - g[0]) for g in gates))] if gates else []

        # the clock and its complement reach the inverter lines
        for net in points:
            for x in sorted(inverter_sites.get(net, ())):
                if not any(abs(x - p[0]) < 1e-3 for p in points[net] if p[1] == "line"):
                    points[net].append((x, "line", "both"))
        points = {net: p for net, p in points.items() if len(p) > 1 or net == "SENSE"}
        nets = sorted(points)
        spans = {net: (min(p[0] for p in points[net]), max(p[0] for p in points[net])) for net in nets}
        self.points = points

        best = None
        first = None
        for k in range(0, 40):
            height = snap(1.3 + k * 0.1)
            if first is not None and height > first + 1.0:
                break
            ys = [snap(0.45 + j * CHANNEL_PITCH) for j in range(20)]
            ys = [y for y in ys if y <= height - 0.45 + 1e-6]
            shapes = {(net, y): list(self.shapes(points[net], y, height)) for net in nets for y in ys}
            clear = {}

            def apart(a, ya, b, yb):
                key = (a, ya, b, yb)
                if key not in clear:
                    clear[key] = not any(conflict(p, q) for p in shapes[(a, ya)] for q in shapes[(b, yb)])
                return clear[key]

            for order in itertools.permutations(nets):
                chosen = {}
                for net in order:
                    low, high = spans[net]
                    for y in ys:
                        if any(chosen[o] == y and not (low - spans[o][1] > 1.0 or spans[o][0] - high > 1.0)
                               for o in chosen):
                            continue
                        if all(apart(net, y, o, chosen[o]) for o in chosen):
                            chosen[net] = y
                            break
                    else:
                        break
                if len(chosen) < len(nets):
                    continue
                cost = self.coupling(points, chosen, spans, height)
                if best is None or cost < best[0]:
                    best = (cost, height, dict(chosen))
                    first = height if first is None else first
        if best is None:
            sys.exit("draw: no channel fits the tav_chains block")
        cost, height, chosen = best
        print(f"draw: tav_chains channel {height:.2f} um, {len(set(chosen.values()))} tracks")
        return height, {net: (y,) + spans[net] for net, y in chosen.items()}

    @staticmethod
    def coupling(points, chosen, spans, height):
        """Charge that the channel wiring is expected to cost a step, in fC."""
        sensed = {"s_a", "s_b", "s_m", "SENSE"}
        cost = 0.0
        stubs = []
        for net, y in chosen.items():
            weight = 3.3 if net in sensed else 0.5
            for x, kind, row in points[net]:
                if row == "lower":
                    stubs.append((net, x, 0.0, y))
                elif row == "upper":
                    stubs.append((net, x, y, height))
            cost += weight * 0.074 * (spans[net][1] - spans[net][0])
        for net, x, low, high in stubs:
            cost += (3.3 if net in sensed else 0.5) * 0.087 * (high - low)

        # neighbouring stubs and tracks of two sensed nets swing against each other, and the clocks
        # swing against the sensed nets
        def weight(net, other):
            if net in sensed and other in sensed:
                return 11.0
            if net in sensed or other in sensed:
                return 5.0
            return 0.0
        for k, (net, x, low, high) in enumerate(stubs):
            for other, ox, olow, ohigh in stubs[k + 1:]:
                if net != other and abs(x - ox) < 0.8:
                    cost += weight(net, other) * 0.10 * max(0.0, min(high, ohigh) - max(low, olow))
        nets = sorted(chosen)
        for k, net in enumerate(nets):
            for other in nets[k + 1:]:
                if abs(chosen[net] - chosen[other]) < 1.01:
                    overlap = min(spans[net][1], spans[other][1]) - max(spans[net][0], spans[other][0])
                    cost += weight(net, other) * 0.05 * max(0.0, overlap)
        return cost

    @staticmethod
    def shapes(points, track, height):
        """Metal1 of one net in the channel, as (x, half width, bottom, top)."""
        for x, kind, row in points:
            yield x, 0.105, track - 0.145, track + 0.145
            if row == "lower":
                if kind == "gate":
                    yield x, 0.13, 0.30, 0.70
                yield x, 0.105, 0.0, track
            elif row == "upper":
                if kind == "gate":
                    yield x, 0.13, height - 0.70, height - 0.30
                yield x, 0.105, track, height
            else:
                yield x, 0.13, 0.30, 0.70
                yield x, 0.13, height - 0.70, height - 0.30
                yield x, 0.08, 0.0, height

    def route(self, canvas, terminals, tracks):
        reached = {}
        for t in terminals:
            if t.net not in tracks or not any(abs(t.x - p[0]) < 1e-3 for p in self.points[t.net]):
                continue
            y = tracks[t.net][0]
            if t.row == "lower":
                canvas.box(METAL1, t.x - 0.105, t.y - 0.05, t.x + 0.105, max(y + 0.145, t.y))
            else:
                canvas.box(METAL1, t.x - 0.105, min(y - 0.145, t.y), t.x + 0.105, t.y + 0.05)
            reached.setdefault(t.net, []).append(t)
        for net, own in reached.items():
            y = tracks[net][0]
            group = []
            for t in sorted(own, key=lambda t: t.x) + [None]:
                if group and (t is None or t.x - group[-1].x > 0.45):
                    low, high = y - 0.145, y + 0.145

                    # a join close to a pad is filled down to it, so that no notch is left
                    if len(group) > 1:
                        for member in group:
                            if member.row == "lower" and low - member.y < 0.2:
                                low = min(low, member.y - 0.2)
                            if member.row == "upper" and member.y - high < 0.2:
                                high = max(high, member.y + 0.2)
                    xa, xb = group[0].x, group[-1].x
                    canvas.box(METAL1, xa - 0.105, low, xb + 0.105, high)
                    canvas.square(VIA1, xa, y, VIA)
                    if self.layer(y) == METAL3:
                        canvas.box(METAL2, xa - 0.3, y - 0.13, xa + 0.3, y + 0.13)
                        canvas.square(VIA2, xa, y, VIA)
                    group = []
                if t is not None:
                    group.append(t)
        for net, (y, low, high) in tracks.items():
            xa, xb = low - 0.15, max(high + 0.15, low + 0.6)
            canvas.box(self.layer(y), xa, y - 0.12, xb, y + 0.12)

    @staticmethod
    def layer(y):
        """Tracks alternate between Metal2 and Metal3, so that neighbours on one layer stand a pitch apart."""
        return METAL2 if round((y - 0.45) / CHANNEL_PITCH) % 2 == 0 else METAL3


def conflict(a, b):
    xa, ha, a0, a1 = a
    xb, hb, b0, b1 = b
    return abs(xa - xb) < ha + hb + 0.18 - 1e-6 and a0 < b1 + 0.18 - 1e-6 and b0 < a1 + 0.18 - 1e-6


def chains():
    return Chains().draw()


# mutex, drawn compact

# sense devices and the reference devices that mirror them
MUTEX_PAIRS = {"XM1": "XM3", "XM2": "XM4", "XM7": "XM11", "XM8": "XM12", "XM9": "XM13", "XM10": "XM14",
               "XM15": "XM19", "XM16": "XM20", "XM17": "XM21", "XM18": "XM22", "XM23": "XM25", "XM24": "XM26"}
MUTEX_NODES = {"rb": "sb", "rreq": "sreq", "n2": "n1", "n4": "n3", "g2": "g1", "o1": "o2", "o2": "o1"}
THICK_GAP = 0.6        # hv active to lv active, across the ThickGateOx edge
TRACK_GAP = 0.85       # least gap between two nets sharing a track, via pads 0.21 apart
TAP_GAP = 0.6          # a well tap to the next active, so that pSD encloses the PMOS by 0.18


class Mutex:
    """Both request sides mirrored about the arbiter, the done gate and the capture latch beside them."""

    def __init__(self):
        self.ports, devices = read_cell("tav_mutex")
        self.by_name = {d.name: d for d in devices}
        self.bare = {"n1", "n2", "n3", "n4", "n6", "n9", "k1", "k2", "k3", "k4"}

        # long nets off the done path run on Metal3 over the rows; sreq reaches the done gate that way too
        self.outer = {"g1", "ck", "ckb"}
        self.branches = {"sreq": {"XM30"}}

        # rb and sb reach their gates through the channel, because each request stack takes its late
        # input on the device at the output, beyond the request's own contact

        # reference side from the arbiter outward, as (lower strips, upper strips, thick, fixed shift if any)
        self.reference = [
            ([["VSS", "XM26", "g2"]], [["o1", "XM25", "g2"]], False),
            ([["VSS", "XM4", "rb"]], [["VDDA", "XM3", "rb"]], True),
            ([["VSS", "XM14", "rreq", "XM13", "VSS"]], [["VDDA", "XM11", "n2", "XM12", "rreq"]], False, 0.0),
        ]

        # arbiter across the axis, symmetric in itself
        lower = [[["o1", "XM17", "n3", "XM18", "VSS", "XM22", "n4", "XM21", "o2"]],
                 [["VSS", "XM18", "n3", "XM17", "o1"], ["o2", "XM21", "n4", "XM22", "VSS"]],
                 [["o1", "XM17", "n3", "XM18", "VSS"], ["VSS", "XM22", "n4", "XM21", "o2"]]]
        upper = [[["VDDA", "XM15", "o1", "XM16", "VDDA", "XM20", "o2", "XM19", "VDDA"]],
                 [["VDDA", "XM16", "o1", "XM15", "VDDA", "XM19", "o2", "XM20", "VDDA"]],
                 [["VDDA", "XM15", "o1", "XM16", "VDDA"], ["VDDA", "XM20", "o2", "XM19", "VDDA"]],
                 [["VDDA", "XM16", "o1", "XM15", "VDDA"], ["VDDA", "XM19", "o2", "XM20", "VDDA"]]]
        self.arbiter = [(low, up) for low in lower for up in upper]

        # the CONV inverter left of the sense side
        self.conv = ([["convb", "XM6", "VSS"]], [["convb", "XM5", "VDDA"]])

        # done gate with its keeper and the DONE driver, the clock gate, the capture latch and the slave's
        # reset, right of the reference side
        self.shared = [
            ([["n5", "XM29", "VSS", "XM28", "n5", "XM27", "doneb", "XM35", "VSS", "XM33", "DONE"]],
             [["VDDA", "XM30", "n6", "XM31", "doneb", "XM34", "VDDA", "XM32", "DONE"]]),
            ([["ck", "XM41", "VSS", "XM39", "n9", "XM38", "ckb"]], [["ck", "XM40", "VDDA", "XM37", "ckb", "XM36", "VDDA"]]),
            ([["g1", "XM44", "mst", "XM57", "k2", "XM49", "VSS", "XM47", "mstb", "XM50", "slv", "XM59", "k4",
               "XM55", "VSS", "XM53", "WIN"]],
             [["g1", "XM45", "mst", "XM56", "k1", "XM48", "VDDA", "XM46", "mstb", "XM51", "slv", "XM58", "k3",
               "XM54", "VDDA", "XM52", "WIN"], ["slv", "XM60", "VDDA"]]),
        ]
        listed = set()
        for lower, upper, *rest in self.reference + self.arbiter + [self.conv] + self.shared:
            for sequence in lower + upper:
                listed |= set(sequence[1::2])
        listed |= {sense for sense, reference in MUTEX_PAIRS.items() if reference in listed}
        missing = set(self.by_name) - listed
        if missing:
            sys.exit(f"draw: tav_mutex leaves out {sorted(missing)}")

        # the done path weighs most in the track choice
        self.weights = {"rb": 8.0, "rreq": 5.0, "g2": 5.0, "o2": 3.0, "doneb": 3.0, "DONE": 2.5, "o1": 1.5,
                        "n5": 1.5, "sb": 1.5, "sreq": 1.5, "g1": 1.0}

    def strip(self, sequence):
        return Strip(sequence, self.by_name, self.bare)

    @staticmethod
    def sensed(sequence):
        """The sense-side sequence that mirrors a reference-side one."""
        names = {reference: sense for sense, reference in MUTEX_PAIRS.items()}
        mirrored = []
        for k, item in enumerate(reversed(sequence)):
            mirrored.append(names[item] if k % 2 else MUTEX_NODES.get(item, item))
        return mirrored

    def place(self):
        """Strips of both rows as (strip, x), the axis at x = 0, and the thick-oxide spans."""
        lower, upper, thick = [], [], []

        def lay(sequences, x0, row):
            x = x0
            for sequence in sequences:
                strip = self.strip(sequence)
                row.append((strip, x))
                x += strip.length + 0.4
            return x - 0.4

        # arbiter: the variant and gap that give the shortest track order
        best = None
        for lows, ups in self.arbiter:
            for gap in (0.4, 0.6, 0.8, 1.0, 1.2, 1.4):
                rows = []
                for sequences in (lows, ups):
                    strips = [self.strip(s) for s in sequences]
                    if len(strips) == 1:
                        rows.append([(strips[0], snap(-strips[0].length / 2))])
                    else:
                        rows.append([(strips[0], snap(-gap / 2 - strips[0].length)), (strips[1], snap(gap / 2))])
                cost = self.order_cost(*rows)
                if best is None or cost < best[0]:
                    best = (cost, rows)
        lower += best[1][0]
        upper += best[1][1]
        edge = max(x + s.length for s, x in lower + upper)

        # reference side outward, the sense side its mirror image
        x = edge + 0.4
        was_thick = False
        for k, (lows, ups, is_thick, *fixed) in enumerate(self.reference):
            if is_thick != was_thick:
                x += THICK_GAP - 0.4
            shift = fixed[0] if fixed else self.shift(lows, ups)
            end = max(lay(lows, x + max(0.0, -shift), lower), lay(ups, x + max(0.0, shift), upper))
            for sequences, row, start in ((lows, lower, x + max(0.0, -shift)), (ups, upper, x + max(0.0, shift))):
                xs = start
                for sequence in sequences:
                    strip = self.strip(self.sensed(sequence))
                    row.append((strip, snap(-xs - strip.length)))
                    xs += strip.length + 0.4
            if is_thick:
                thick.append((x, end))
                thick.append((-end, -x))
            was_thick = is_thick
            x = end + 0.4

        # the done gate right beside the reference requests, then a tap and the rest of the shared part
        sense_tap = -(x - 0.4 + TAP_GAP + 0.15)
        self.taps = [sense_tap]
        for k, (lows, ups) in enumerate(self.shared):
            shift = self.shift(lows, ups)
            x = max(lay(lows, x + max(0.0, -shift), lower), lay(ups, x + max(0.0, shift), upper)) + 0.4
            if k == 0:
                x += TAP_GAP - 0.4 + 0.15
                self.taps.append(x)
                x += 0.15 + TAP_GAP
        x += TAP_GAP - 0.4 + 0.15
        self.taps.append(x)
        self.right = x + 0.15

        # the CONV inverter left of the sense requests, past a tap
        x = sense_tap - 0.15 - TAP_GAP
        for lows, ups in [self.conv]:
            strips = [self.strip(s) for s in lows + ups]
            length = max(s.length for s in strips)
            lay(lows, x - length, lower)
            lay(ups, x - length, upper)
            x -= length + 0.4
        x -= TAP_GAP - 0.4 + 0.15
        self.taps.append(x)
        self.left = x - 0.15
        return lower, upper, thick

    def shift(self, lows, ups):
        """Offset of the upper strips of a block against the lower ones that gives the shortest track order."""
        best = None
        for step in range(-50, 51):
            shift = step * 0.04
            rows = []
            for sequences, start in ((lows, max(0.0, -shift)), (ups, max(0.0, shift))):
                row = []
                x = start
                for sequence in sequences:
                    strip = self.strip(sequence)
                    row.append((strip, snap(x)))
                    x += strip.length + 0.4
                rows.append(row)
            cost = self.order_cost(*rows) + 0.3 * abs(shift)
            if best is None or cost < best[0]:
                best = (cost, shift)
        return best[1]

    def sites(self, strips, row):
        """Terminals of a row as (net, x, kind, device), rail contacts left out."""
        rail = "VSS" if row == "lower" else "VDDA"
        sites = []
        for strip, x in strips:
            for k, net in enumerate(strip.nodes):
                if strip.contacted[k] and net != rail:
                    sites.append((net, snap(x + strip.contact_x(k)), "diffusion", None))
            for device, gate in zip(strip.devices, strip.gates):
                sites.append((device.nets[1], snap(x + gate + device.length / 2), "gate", device.name))
        return sites

    def side(self, net, row, device):
        """Which outer track a terminal takes, or None for the channel."""
        if net in self.outer:
            return "top" if row == "upper" else "bottom"
        if device in self.branches.get(net, ()):
            return "top"
        return None

    def bridges(self, lower, upper):
        """Gates of one net in both rows joined by poly across the channel, as (net, lower x, upper x).

        A pair that is not level gets a jog in the middle of the channel, and no other bridge may stand
        within half a micron of the jog.
        """
        below = [(n, sx) for n, sx, k, d in self.sites(lower, "lower") if k == "gate" and not self.side(n, "lower", d)]
        above = [(n, sx) for n, sx, k, d in self.sites(upper, "upper") if k == "gate" and not self.side(n, "upper", d)]
        mirror = {**MUTEX_NODES, **{v: k for k, v in MUTEX_NODES.items()}}
        candidates = sorted((-max(self.weight(a), self.weight(mirror.get(a, a))), abs(xa - xb), a, xa, xb)
                            for a, xa in below for b, xb in above if a == b and abs(xa - xb) < 1.0)
        chosen = []
        space = 0.48 - 1e-6
        for weight, distance, net, xa, xb in candidates:
            if any(xa == ca or xb == cb for n, ca, cb in chosen):
                continue
            low, high = min(xa, xb) - space, max(xa, xb) + space
            if any(distance > 0.06 and (low < ca < high or low < cb < high) for n, ca, cb in chosen):
                continue
            if any(abs(ca - cb) > 0.06 and min(ca, cb) - space < x < max(ca, cb) + space
                   for n, ca, cb in chosen for x in (xa, xb)):
                continue
            chosen.append((net, xa, xb))
        return chosen

    def constraints(self, lower, upper):
        """Pairs (a, b) where a lower terminal of net a stands under an upper terminal of net b."""
        half = {"gate": 0.13, "diffusion": 0.105}
        joined = {(net, xb) for net, xa, xb in self.bridges(lower, upper)}
        below = [(n, sx, k) for n, sx, k, d in self.sites(lower, "lower") if not self.side(n, "lower", d)]
        above = [(n, sx, k) for n, sx, k, d in self.sites(upper, "upper") if not self.side(n, "upper", d)
                 and (n, sx) not in joined]
        return {(a, b) for a, xa, ka in below for b, xb, kb in above
                if a != b and abs(xa - xb) < half[ka] + half[kb] + 0.18 - 1e-6}

    @staticmethod
    def levels(pairs):
        """Longest chain of the track order, or None for a cycle."""
        edges = {}
        for a, b in pairs:
            edges.setdefault(a, set()).add(b)
        depth = {}

        def longest(net, stack):
            if net in stack:
                raise ValueError
            if net not in depth:
                depth[net] = 1 + max([longest(o, stack | {net}) for o in edges.get(net, ())] + [0])
            return depth[net]
        try:
            return max([longest(net, frozenset()) for net in edges] + [1])
        except ValueError:
            return None

    def order_cost(self, lower, upper):
        pairs = self.constraints(lower, upper)
        levels = self.levels(pairs)
        width = max(x + s.length for s, x in lower + upper) - min(x for s, x in lower + upper)
        bridges = len(self.bridges(lower, upper))
        return (1000.0 if levels is None else 5.0 * levels) + len(pairs) + 0.3 * width - 3.0 * bridges

    # channel

    @staticmethod
    def clusters(points):
        """Points of one net grouped where neighbours lie within 0.45 um."""
        groups = []
        for point in sorted(points):
            if groups and point[0] - groups[-1][-1][0] <= 0.45:
                groups[-1].append(point)
            else:
                groups.append([point])
        return groups

    def shapes(self, points, track, height):
        """Metal1 of one net in the channel on a given track, as (x, half width, bottom, top)."""
        for group in self.clusters(points):
            xa, xb = group[0][0], group[-1][0]
            yield (xa + xb) / 2, (xb - xa) / 2 + 0.105, track - 0.145, track + 0.145
            for x, kind, row in group:
                if row == "lower":
                    if kind == "gate":
                        yield x, 0.13, 0.30, 0.70
                    yield x, 0.105, 0.0, track
                else:
                    if kind == "gate":
                        yield x, 0.13, height - 0.70, height - 0.30
                    yield x, 0.105, track, height

    @staticmethod
    def layer(y):
        return METAL3 if round((y - 0.55) / CHANNEL_PITCH) % 2 == 0 else METAL2

    def weight(self, net):
        net = net.split("#")[0]
        return self.weights.get(net, 0.5 if net in SUPPLIES else 1.0)

    def channel(self, points, pairs, risers):
        """Pick the lowest channel that routes, and a track for every net, by randomised greedy orders."""
        nets = sorted(points)
        spans = {net: (min(p[0] for p in points[net]), max(p[0] for p in points[net])) for net in nets}
        single = {net for net in nets if len(self.clusters(points[net])) == 1}
        generator = random.Random(1)
        base = {net: net.split("#")[0] for net in nets}
        edges = [(a, b) for a in nets for b in nets if (base[a], base[b]) in pairs and base[a] != base[b]]

        def chain(net, step, seen=frozenset()):
            ends = [b if step > 0 else a for a, b in edges if (a if step > 0 else b) == net]
            return max([1 + chain(o, step, seen | {net}) for o in ends if o not in seen] + [0])
        below = {net: chain(net, -1) for net in nets}
        above = {net: chain(net, 1) for net in nets}
        for k in range(40):
            height = snap(1.9 + k * 0.1)
            ys = [snap(0.55 + j * CHANNEL_PITCH) for j in range(30)]
            ys = [y for y in ys if y <= height - 0.55 + 1e-6]
            shapes = {(net, y): list(self.shapes(points[net], y, height)) for net in nets for y in ys}
            near = {net: [o for o in nets if o != net and spans[o][0] - spans[net][1] < 1.5
                          and spans[net][0] - spans[o][1] < 1.5] for net in nets}
            clear = {}

            def apart(a, ya, b, yb):
                key = (a, ya, b, yb)
                if a.split("#")[0] == b.split("#")[0]:
                    return True
                if key not in clear:
                    clear[key] = not any(conflict(p, q) for p in shapes[(a, ya)] for q in shapes[(b, yb)])
                    if clear[key] and ya == yb and a not in single and b not in single:
                        low, high = spans[a]
                        clear[key] = low - spans[b][1] > TRACK_GAP or spans[b][0] - high > TRACK_GAP
                return clear[key]

            def stub_cost(net, y):
                total = 0.0
                for x, kind, row in points[net]:
                    total += (y if row == "lower" else height - y)
                if net not in single:
                    total += spans[net][1] - spans[net][0]
                return self.weight(net) * total

            def coupling(net, y, chosen):
                total = 0.0
                for other in near[net]:
                    if other in chosen and abs(chosen[other] - y) < 1.01 * CHANNEL_PITCH:
                        overlap = min(spans[net][1], spans[other][1]) - max(spans[net][0], spans[other][0])
                        total += 0.5 * (self.weight(net) + self.weight(other)) * max(0.0, overlap)
                return total

            # no net may touch the gate pads of the poly bridges, which stay whether or not the channel
            # reaches them
            fixed = []
            for net, xa, xb in self.bridge_list:
                fixed.append((net, (xa, 0.13, 0.30, 0.70)))
                fixed.append((net, (xb, 0.13, height - 0.70, height - 0.30)))

            # a net keeps room for the chains of nets that must pass below and above it; on the outermost
            # tracks its vias and Metal2 keep clear of the outer risers, which start there
            allowed = {net: [y for y in ys[below[net]:len(ys) - above[net]]
                             if not any(conflict(p, f) for p in shapes[(net, y)] for owner, f in fixed
                                        if owner != base[net])] for net in nets}
            for net in nets:
                if net in single:
                    continue
                vias = [group[0][0] for group in self.clusters(points[net])]
                low, high = spans[net][0] - 0.15, max(spans[net][1] + 0.15, spans[net][0] + 0.6)

                def free(y, side):
                    if self.layer(y) == METAL2:
                        return all(x < low - 0.31 or x > high + 0.31 for x in risers[side])
                    return all(abs(x - v) >= 0.61 for x in risers[side] for v in vias)
                allowed[net] = [y for y in allowed[net] if (y != ys[0] or free(y, "bottom"))
                                and (y != ys[-1] or free(y, "top"))]
            best = None
            order = sorted(nets, key=lambda n: -self.weight(n))
            for attempt in range(300):
                if attempt:
                    order = sorted(nets, key=lambda n: -self.weight(n) * generator.uniform(0.3, 1.7))
                chosen = {}
                for net in order:
                    options = [y for y in allowed[net]
                               if all(apart(net, y, o, chosen[o]) for o in near[net] if o in chosen)]
                    if not options:
                        break
                    chosen[net] = min(options, key=lambda y: stub_cost(net, y) + coupling(net, y, chosen))
                if len(chosen) < len(nets):
                    continue

                # move nets one at a time while that lowers the cost
                for sweep in range(3):
                    for net in order:
                        others = {o: y for o, y in chosen.items() if o != net}
                        options = [y for y in allowed[net] if all(apart(net, y, o, others[o]) for o in near[net]
                                                                  if o in others)]
                        chosen[net] = min(options, key=lambda y: stub_cost(net, y) + coupling(net, y, others))
                cost = sum(stub_cost(n, y) + 0.5 * coupling(n, y, chosen) for n, y in chosen.items())
                if best is None or cost < best[0]:
                    best = (cost, dict(chosen))
            if best is not None:
                print(f"draw: tav_mutex channel {height:.2f} um, {len(set(best[1].values()))} tracks, "
                      f"cost {best[0]:.1f}")
                return height, best[1], spans, single
        sys.exit("draw: no channel fits tav_mutex")

    def draw(self):
        layout = Layout("tav_mutex")
        canvas = layout.canvas
        lower, upper, thick = self.place()
        lower_depth = max(s.widest() for s, x in lower)
        upper_depth = max(s.widest() for s, x in upper)
        lower_rail = -lower_depth - 0.35 - RAIL / 2
        upper_rail = -upper_depth - 0.35 - RAIL / 2

        # channel points of every net; gates tied low take VSS from the nearest VSS contact
        points = {}
        outside = {}
        bridges = self.bridges(lower, upper)
        joined = {(net, xb) for net, xa, xb in bridges}
        for row, strips in (("lower", lower), ("upper", upper)):
            for net, sx, kind, device in self.sites(strips, row):
                side = self.side(net, row, device)
                if row == "upper" and (net, sx) in joined:
                    continue
                if side:
                    outside.setdefault((net, side), []).append((sx, kind, row))
                else:
                    points.setdefault(net, []).append((sx, kind, row))

        # an outer net crosses the channel at its inverter columns; a branch leaves from the nearest upper point
        for net in sorted(self.outer):
            own = points.pop(net, []) + outside.get((net, "top"), []) + outside.get((net, "bottom"), [])
            columns = [(p, q) for p in own for q in own
                       if p[2] == "lower" and q[2] == "upper" and abs(p[0] - q[0]) < 0.1]
            if not columns:
                sys.exit(f"draw: outer net {net} of tav_mutex has no column across the channel")
            for k, (p, q) in enumerate(columns):
                points[f"{net}#{k}"] = [p, q]

            # a row whose every terminal stands in a column needs no outer track
            for side, member in (("top", 1), ("bottom", 0)):
                if all(any(p == pair[member] for pair in columns) for p in outside.get((net, side), [])):
                    outside.pop((net, side), None)
        for net in self.branches:
            top = outside[(net, "top")]
            uppers = [p for p in points[net] if p[2] == "upper"]
            top.append(min(uppers, key=lambda p: min(abs(p[0] - q[0]) for q in top)))
        if "VSS" in points:
            gates = [p[0] for p in points["VSS"]]
            contacts = [snap(sx) for strip, x in lower for net, sx, kind in strip.sites(x)
                        if net == "VSS" and kind == "diffusion"]
            points["VSS"].append((min(contacts, key=lambda c: min(abs(c - g) for g in gates)), "supply", "lower"))
        points = {net: p for net, p in points.items() if len(p) > 1}

        self.bridge_list = bridges
        pairs = self.constraints(lower, upper)
        risers = {side: [p[0] for (net, where), own in outside.items() if where == side for p in own]
                  for side in ("top", "bottom")}
        height, tracks, spans, single = self.channel(points, pairs, risers)

        def lower_y(local):
            return local

        def upper_y(local):
            return height - local

        # rows
        terminals = []
        for strips, fy, rail_net, rail, row in ((lower, lower_y, "VSS", lower_rail, "lower"),
                                                 (upper, upper_y, "VDDA", upper_rail, "upper")):
            for strip, x in strips:
                for t in draw_strip(canvas, strip, x, fy, rail_net, rail):
                    if t.net == "rail gate":
                        t.net = rail_net
                    t.row, t.y = row, fy(t.y)
                    terminals.append(t)

        # poly joins the gates that stand above one another
        for net, xa, xb in bridges:
            if abs(xb - xa) < 0.06:
                canvas.box(GATPOLY, xa - 0.15, lower_y(0.5), xa + 0.15, upper_y(0.5))
                continue
            middle = height / 2
            canvas.box(GATPOLY, xa - 0.15, lower_y(0.5), xa + 0.15, middle + 0.15)
            canvas.box(GATPOLY, min(xa, xb) - 0.15, middle - 0.15, max(xa, xb) + 0.15, middle + 0.15)
            canvas.box(GATPOLY, xb - 0.15, middle - 0.15, xb + 0.15, upper_y(0.5))

        # taps at the ends and beside the request sides
        for x in self.taps:
            draw_well_tap(canvas, x, lower_y, lower_rail, substrate=True)
            draw_well_tap(canvas, x, upper_y, upper_rail, substrate=False)

        # rails, well, p+ implant between the well taps, thick oxide over the inputs
        for y in (lower_y(lower_rail), upper_y(upper_rail)):
            canvas.box(METAL1, self.left, y - RAIL / 2, self.right, y + RAIL / 2)
        canvas.box(NWELL, self.left - 0.62, upper_y(0.62), self.right + 0.62, upper_y(-upper_depth - 0.62))
        taps = sorted(self.taps)
        for xa, xb in zip(taps, taps[1:]):
            canvas.box(PSD, xa + 0.45, upper_y(0.45), xb - 0.45, upper_y(-upper_depth - 0.45))
        for xa, xb in thick:
            canvas.box(THICKGATEOX, xa - 0.3, lower_y(-lower_depth - 0.6), xb + 0.3, upper_y(-upper_depth - 0.5))

        # channel wiring: a Metal1 stub from every terminal to its track, joined on Metal1 where close
        reached = {}
        for net in tracks:
            for t in terminals:
                if t.net != net.split("#")[0]:
                    continue
                if not any(abs(t.x - p[0]) < 4e-3 and t.row == p[2] and (p[1] == "supply") == (t.kind == "supply")
                           for p in points[net]):
                    continue
                y = tracks[net]
                if t.row == "lower":
                    canvas.box(METAL1, t.x - 0.105, t.y - 0.05, t.x + 0.105, max(y + 0.145, t.y))
                else:
                    canvas.box(METAL1, t.x - 0.105, min(y - 0.145, t.y), t.x + 0.105, t.y + 0.05)
                reached.setdefault(net, []).append(t)
        for net, own in reached.items():
            y = tracks[net]
            groups = self.clusters([(t.x, t.kind, t.row) for t in own])
            for group in groups:
                xa, xb = group[0][0], group[-1][0]
                canvas.box(METAL1, xa - 0.105, y - 0.145, xb + 0.105, y + 0.145)
                if net in single:
                    continue
                canvas.square(VIA1, xa, y, VIA)
                if self.layer(y) == METAL3:
                    canvas.box(METAL2, xa - 0.3, y - 0.13, xa + 0.3, y + 0.13)
                    canvas.square(VIA2, xa, y, VIA)
            if net not in single:
                low, high = groups[0][0][0], groups[-1][0][0]
                canvas.box(self.layer(y), low - 0.15, y - 0.12, max(high + 0.15, low + 0.6), y + 0.12)

        # outer nets: Metal2 risers from the terminals to Metal3 tracks over the rows
        # The tracks lie 1 um apart, because ck and ckb switch in opposite directions and coupled
        # by 2.5 fF at the least pitch.
        levels = {"top": [snap(height + 0.55 + k * 1.0) for k in range(3)],
                  "bottom": [snap(-0.45 - k * 1.0) for k in range(3)]}
        taken = {}
        for (net, side), own in sorted(outside.items(), key=lambda item: min(p[0] for p in item[1])):
            low, high = min(p[0] for p in own), max(p[0] for p in own)
            y = next((y for y in levels[side] if all(low - b > TRACK_GAP or a - high > TRACK_GAP
                                                     for a, b in taken.get(y, []))), None)
            if y is None:
                sys.exit(f"draw: no outer track for {net} of tav_mutex")
            taken.setdefault(y, []).append((low, high))
            for x, kind, row in own:
                t = next(t for t in terminals if t.net == net and t.row == row and abs(t.x - x) < 4e-3
                         and (t.kind == "gate") == (kind == "gate"))
                if kind == "gate":
                    via_y = lower_y(0.5) if row == "lower" else upper_y(0.5)
                else:
                    via_y = t.y - 0.145 if row == "lower" else t.y + 0.145

                    # the pad runs on into the row, so that a single-contact diffusion meets the Metal1 area
                    reach = (-0.15, 0.0) if row == "lower" else (0.0, 0.15)
                    canvas.box(METAL1, t.x - 0.105, via_y - 0.145 + reach[0], t.x + 0.105, via_y + 0.145 + reach[1])
                canvas.square(VIA1, t.x, via_y, VIA)
                bottom, top = min(via_y, y) - 0.145, max(via_y, y) + 0.145

                # a short riser grows away from the channel to the least Metal2 area
                if top - bottom < 0.75:
                    if side == "top":
                        top = bottom + 0.75
                    else:
                        bottom = top - 0.75
                canvas.box(METAL2, t.x - 0.1, bottom, t.x + 0.1, top)
                canvas.square(VIA2, t.x, y, VIA)
            canvas.box(METAL3, low - 0.15, y - 0.12, max(high + 0.15, low + 0.6), y + 0.12)

        # ports
        for net, y in (("VSS", lower_y(lower_rail)), ("VDDA", upper_y(upper_rail))):
            canvas.box(METAL1_PIN, self.left + 0.2, y - 0.1, self.left + 0.5, y + 0.1)
            canvas.label(METAL1_TEXT, net, self.left + 0.35, y)
        for net in ("SENSE", "REF", "CONV", "WIN", "DONE"):
            if net not in tracks:
                x = next(xa for n, xa, xb in bridges if n == net)
                canvas.box(METAL1_PIN, x - 0.08, lower_y(0.42), x + 0.08, lower_y(0.58))
                canvas.label(METAL1_TEXT, net, x, lower_y(0.5))
                continue
            y = tracks[net]
            x = min(p[0] for p in points[net])
            if net in single:
                pin, text = METAL1_PIN, METAL1_TEXT
            elif self.layer(y) == METAL2:
                pin, text = METAL2_PIN, METAL2_TEXT
            else:
                pin, text = METAL3_PIN, METAL3_TEXT
            canvas.box(pin, x - 0.08, y - 0.1, x + 0.08, y + 0.1)
            canvas.label(text, net, x, y)
        return layout


def mutex():
    return Mutex().draw()


def write(layout):
    OUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.canvas.cell)
    path = OUT / f"{layout.name}.gds"
    # a fixed date, so that an unchanged layout gives an unchanged file
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    (xmin, ymin), (xmax, ymax) = layout.canvas.cell.bounding_box()
    print(f"draw: {path.relative_to(ROOT)} {xmax - xmin:.1f} um x {ymax - ymin:.1f} um")


def main():
    cells = {"tav_lshift": lshift, "tav_mutex": mutex, "tav_chains": chains}
    chosen = sys.argv[1:] or list(cells)
    for name in chosen:
        write(cells[name]())


if __name__ == "__main__":
    main()
