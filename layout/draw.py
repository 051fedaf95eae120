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
                 tap_every=12.0, links=(), by_name=None, bottom_groups=(), mims_above=False, seed=1):
        self.name = name
        self.mims_above = mims_above
        self.bottom_groups = list(bottom_groups)
        self.links = links
        self.tap_every = tap_every
        self.weights = weights or {}
        self.turn = turn
        self.mirrored = set()
        self.ports, devices = read_cell(name)
        self.by_name = by_name or {device.name: device for device in devices}
        self.lower_groups = lower_groups
        self.upper_groups = upper_groups
        self.mims = [self.by_name[n] for n in mims]
        self.follow()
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
        linked = {id(target) for source, target, mapping in self.links}
        every = self.lower_groups + self.upper_groups + self.bottom_groups
        groups = [g for g in every if len(g) > 1 and id(g) not in linked]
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
            self.follow()
            trial = self.cost()
            if trial <= cost or generator.random() < math.exp((cost - trial) / temperature):
                cost = trial
            elif turning:
                self.mirrored ^= {name}
            else:
                group[i], group[j] = group[j], group[i]
            self.follow()
            temperature = max(0.02, temperature * 0.999)
        print(f"draw: {self.name} channel wire {cost:.0f} um after placement")

    def follow(self):
        """Keep each linked group the mirror image of its source."""
        for source, target, mapping in self.links:
            target[:] = [mapping[n] for n in reversed(source)]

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


def mutex():
    ports, devices = read_cell("tav_mutex")

    # sense side, left of the axis; the reference side mirrors it
    pairs = {"XM1": "XM3", "XM2": "XM4", "XM7": "XM11", "XM8": "XM12", "XM9": "XM13", "XM10": "XM14",
             "XM15": "XM19", "XM16": "XM20", "XM17": "XM21", "XM18": "XM22", "XM23": "XM25", "XM24": "XM26"}
    by_name = {d.name: d for d in devices}
    sense_lower = [n for n in pairs if not by_name[n].is_pmos]
    sense_upper = [n for n in pairs if by_name[n].is_pmos]
    paired = set(pairs) | set(pairs.values())

    # done, capture and the CONV inverter share the rest
    shared_lower = [d.name for d in devices if d.is_mos and not d.is_pmos and d.name not in paired]
    shared_upper = [d.name for d in devices if d.is_mos and d.is_pmos and d.name not in paired]

    # shared block on the left, then a tap, the sense side, a tap on the axis and the reference side
    sense_lower, sense_upper = list(sense_lower), list(sense_upper)
    reference_lower, reference_upper = [], []
    lower = [list(shared_lower), [TAP], sense_lower, [TAP], reference_lower]
    upper = [list(shared_upper), [TAP], sense_upper, [TAP], reference_upper]
    links = [(sense_lower, reference_lower, pairs), (sense_upper, reference_upper, pairs)]
    return Plan("tav_mutex", lower, upper, tap_every=16.0, links=links).draw()


def chains():
    ports, devices = read_cell("tav_chains")
    by_name = {d.name: d for d in devices}

    # sensed stages by the node each one drives
    sensed = [["XSM1", "XSM2"], ["XSM3", "XSM4", "XSM5", "XSM6"], ["XSM7", "XSM8", "XSM9"],
              ["XSM10", "XSM11", "XSM12", "XSM13", "XSM14", "XSM15"], ["XSM16", "XSM17", "XSM18"]]
    sensed = [[n for n in stage if n in by_name] for stage in sensed]
    listed = {n for stage in sensed for n in stage}
    sensed[-1] += [d.name for d in devices if d.name.startswith("XS") and d.is_mos and d.name not in listed]

    # reference stages, one inverter each, in the order of the edge
    reference = []
    for device in devices:
        if device.name.startswith("XR") and device.is_mos:
            if reference and reference[-1][0].nets[0] == device.nets[0]:
                reference[-1].append(device)
            else:
                reference.append([device])
    reference = [[d.name for d in stage] for stage in reference]

    # try every order of the sensed stages between the reference stages, and keep the shortest wiring
    best = None
    for order in itertools.permutations(sensed):
        plan = chains_plan(reference, list(order), by_name, free=False)
        if best is None or plan.cost() < best[0]:
            best = (plan.cost(), order)
    return chains_plan(reference, list(best[1]), by_name).draw()


def chains_plan(reference, sensed, by_name, free=True):
    """Interleave the stages, reference first and last, with dummies at both ends of every row."""
    by_name = {n: d for n, d in by_name.items() if not n.endswith(("_dummy_left", "_dummy_right"))}
    stages = []
    for k in range(max(len(reference), len(sensed))):
        stages += reference[k:k + 1] + sensed[k:k + 1]

    # NMOS in the middle, PMOS on VS above and PMOS on VDDA below
    lower = [[n for n in stage if not by_name[n].is_pmos] for stage in stages]
    upper = [[n for n in stage if by_name[n].is_pmos and by_name[n].nets[3] != "VDDA"] for stage in stages]
    bottom = [[n for n in stage if by_name[n].is_pmos and by_name[n].nets[3] == "VDDA"] for stage in stages]

    # dummies are copies of their neighbours with every terminal on the rail
    for row in (lower, upper, bottom):
        names = [n for stage in row for n in stage]
        for side, neighbour in (("left", names[0]), ("right", names[-1])):
            model = by_name[neighbour]
            rail = model.nets[3]
            dummy = Device(f"{model.name}_dummy_{side}", [rail] * 4, model.model, model.width, model.length)
            by_name[dummy.name] = dummy
            if side == "left":
                row.insert(0, [dummy.name])
            else:
                row.append([dummy.name])
    mims = [d.name for d in by_name.values() if d.model == "cap_cmim"]
    return Plan("tav_chains", lower, upper, mims, bottom_groups=bottom, mims_above=True, free=free,
                weights={"SENSE": 2.0, "s_a": 2.0, "s_b": 2.0, "s_m": 2.0}, by_name=by_name)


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
