# tavsense layout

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
PITCH = 0.5          # least distance between two vertical wires of one layer
WIRE = 0.24          # Metal2, Metal3 and Metal4 wire width
VIA = 0.19
CUT = 0.16
TRACK_START = 1.0    # first channel track above the tops of the NMOS actives
GAP_SAME = 0.25      # Activ space between neighbours of one kind
GAP_TAP = 0.8
GAP_OXIDE = 1.0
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
            self.span = snap(max(2 * PITCH, length + 0.46))
            self.width = self.span + 0.3
        else:
            self.span = 0.0
            self.width = 0.3
        self.x = 0.0
        self.mirrored = False

    def kind(self):
        return (self.tap is not None, self.thick, self.well)


def draw_mos(canvas, column, flip, base):
    """Draw one single-finger MOS device and return its terminals in the row frame."""
    device = column.device
    w = device.width
    length = device.length
    xs = column.x + 0.15
    xd = xs + column.span
    xc = (xs + xd) / 2

    def y(local):
        return base - local if flip else base + local

    def box(layer, x0, y0, x1, y1):
        canvas.box(layer, x0, y(y0), x1, y(y1))

    # active with contact columns
    if w >= 0.3:
        box(ACTIV, xs - 0.15, -w, xd + 0.15, 0)
        count = max(1, int((w - 0.14 + 0.2) / 0.36 + 1e-6))
        offset = snap((w - 0.14 - (count * CUT + (count - 1) * 0.2)) / 2)
        bottoms = [-w + 0.07 + offset + k * 0.36 for k in range(count)]
    else:
        box(ACTIV, xs, -w, xd, 0)
        for x in (xs, xd):
            box(ACTIV, x - 0.15, -w / 2 - 0.15, x + 0.15, -w / 2 + 0.15)
        bottoms = [-w / 2 - 0.08]
    via_y = bottoms[-1] + CUT / 2
    for x in (xs, xd):
        for bottom in bottoms:
            box(CONT, x - 0.08, bottom, x + 0.08, bottom + CUT)
        low = min(bottoms[0] - 0.05, via_y - 0.2)
        high = max(bottoms[-1] + CUT + 0.05, via_y + 0.2)
        box(METAL1, x - 0.13, low, x + 0.13, high)

    # gate with its contact head on the channel side
    box(GATPOLY, xc - length / 2, -w - 0.18, xc + length / 2, 0.11)
    head = max(0.3, length)
    box(GATPOLY, xc - head / 2, 0.11, xc + head / 2, 0.41)
    box(CONT, xc - 0.08, 0.18, xc + 0.08, 0.34)
    box(METAL1, xc - 0.13, 0.08, xc + 0.13, 0.48)
    gate_y = 0.26

    # implant and wells
    if device.is_pmos:
        box(PSD, xs - 0.33, -w - 0.4, xd + 0.33, 0.4)

    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    if column.mirrored:
        drain, source = source, drain
    return [Terminal(source, xs, y(via_y)), Terminal(gate, xc, y(gate_y)), Terminal(drain, xd, y(via_y))]


def draw_tap(canvas, column, flip, base, net):
    x = column.x + 0.15

    def y(local):
        return base - local if flip else base + local

    canvas.box(ACTIV, x - 0.15, y(-0.7), x + 0.15, y(0))
    for bottom in (-0.63, -0.23):
        canvas.box(CONT, x - 0.08, y(bottom), x + 0.08, y(bottom + CUT))
    canvas.box(METAL1, x - 0.13, y(-0.68), x + 0.13, y(0.0))
    if not flip:
        canvas.box(PSD, x - 0.25, y(-0.8), x + 0.25, y(0.1))
        canvas.box(SUBSTRATE, x - 0.15, y(-0.7), x + 0.15, y(0))
    return [Terminal(net, x, y(-0.15))]


def place(columns):
    """Give each column its x, leaving the gap that its neighbour needs."""
    x = 0.0
    previous = None
    for column in columns:
        if previous is not None:
            if previous.well != column.well:
                gap = GAP_WELL
            elif previous.tap is not None or column.tap is not None:
                gap = GAP_TAP
            elif previous.thick != column.thick:
                gap = GAP_OXIDE
            else:
                gap = GAP_SAME
            x += gap
        column.x = snap(x)
        x += column.width
        previous = column
    return x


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


def with_taps(devices, net, well_of, tap_every=12.0):
    """Put a tap at the start of every well run and every tap_every um of it."""
    columns = []
    for group in runs([Column(device, well=well_of(device)) for device in devices], lambda c: c.well):
        tap_well = group[0].well
        columns.append(Column(tap=net(group[0]), thick=group[0].thick, well=tap_well))
        length = 0.0
        for column in group:
            if length > tap_every:
                columns.append(Column(tap=net(column), thick=column.thick, well=tap_well))
                length = 0.0
            columns.append(column)
            length += column.width + GAP_SAME
        columns.append(Column(tap=net(group[-1]), thick=group[-1].thick, well=tap_well))
    return columns


class Layout:
    def __init__(self, name):
        self.name = name
        self.canvas = Canvas(name)
        self.terminals = []
        self.upper = []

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
            self.canvas.box(THICKGATEOX, x0, self.row_y(-depth - 0.55, flip, base), x1, self.row_y(0.78, flip, base))

        # NWell over each well run of the PMOS row
        if flip:
            for group in runs(columns, lambda c: c.well):
                depth = max([c.device.width for c in group if c.device] + [0.7])
                x0 = group[0].x - 0.62
                x1 = group[-1].x + group[-1].width + 0.62
                self.canvas.box(NWELL, x0, base - 0.62 - 0.45, x1, base + depth + 0.62)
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
            canvas.box(METAL2, terminal.x - WIRE / 2, terminal.y - 0.145, terminal.x + WIRE / 2, track + 0.145)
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
            canvas.box(METAL4, terminal.x - WIRE / 2, track - 0.145, terminal.x + WIRE / 2, terminal.y + 0.145)
            canvas.square(VIA3, terminal.x, track, VIA)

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


def assign_tracks(points, upper_points, weights):
    """Give each net a channel track, nets sharing a track where their spans leave room."""
    ends = []
    members = []
    for net, (low, high) in sorted(net_spans(points).items(), key=lambda item: (item[1][0], item[0])):
        high = max(high, low + 0.5)
        for k, end in enumerate(ends):
            if low - end >= 0.6:
                ends[k] = high
                members[k].append(net)
                break
        else:
            ends.append(high)
            members.append([net])

    # lift the tracks whose nets reach mostly the PMOS row
    def pull(nets):
        total = 0.0
        for net in nets:
            above = sum(1 for n, x in upper_points if n == net)
            below = sum(1 for n, x in points if n == net) - above
            total += (above - below) * weights.get(net, 1.0)
        return total
    members.sort(key=pull)
    tracks = {net: TRACK_START + k * PITCH for k, nets in enumerate(members) for net in nets}
    return tracks, len(members)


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

def terminal_xs(column):
    if column.device is None:
        return [(column.tap, column.x + 0.15)]
    drain, gate, source = column.device.nets[:3]
    if column.mirrored:
        drain, source = source, drain
    xs = column.x + 0.15
    xd = xs + column.span
    return [(source, xs), (gate, (xs + xd) / 2), (drain, xd)]


def mim_xs(x, mim):
    return [(mim.nets[0], x + mim.width + 1.6), (mim.nets[1], x + mim.width / 2)]


class Plan:
    """Rows of device groups; groups keep their order, devices inside a free group move."""

    def __init__(self, name, lower_groups, upper_groups, mims=(), free=True, turn=False, weights=None, seed=1):
        self.name = name
        self.weights = weights or {}
        self.turn = turn
        self.mirrored = set()
        self.ports, devices = read_cell(name)
        self.by_name = {device.name: device for device in devices}
        self.lower_groups = [list(group) for group in lower_groups]
        self.upper_groups = [list(group) for group in upper_groups]
        self.mims = [self.by_name[n] for n in mims]
        listed = {n for group in self.lower_groups + self.upper_groups for n in group} | set(mims)
        missing = set(self.by_name) - listed
        if missing:
            sys.exit(f"draw: {name} leaves out {sorted(missing)}")
        if free:
            self.improve(seed)

    def columns(self):
        lower = with_taps([self.by_name[n] for g in self.lower_groups for n in g], lambda c: "VSS", lambda d: None)
        upper = with_taps([self.by_name[n] for g in self.upper_groups for n in g], lambda c: c.well, lambda d: d.nets[3])
        lower_end = place(lower)
        upper_end = place(upper)
        for column in lower + upper:
            column.mirrored = column.device is not None and column.device.name in self.mirrored

        # centre the shorter row on the longer
        shift = abs(lower_end - upper_end) / 2
        for column in lower if lower_end < upper_end else upper:
            column.x = snap(column.x + shift)
        right = max(lower_end, upper_end)
        return lower, upper, right

    def points(self, upper_only=False):
        lower, upper, right = self.columns()
        points = [p for c in (upper if upper_only else lower + upper) for p in terminal_xs(c)]
        x = right + 1.5
        for mim in self.mims:
            points += mim_xs(x, mim)
            x += mim.width + 4.0
        return points

    def weight(self, net):
        return self.weights.get(net, 0.3 if net in SUPPLIES else 1.0)

    def cost(self):
        spans = net_spans(self.points())
        return sum((high - low) * self.weight(net) for net, (low, high) in spans.items())

    def improve(self, seed, steps=6000):
        """Shorten the channel wires by swapping devices inside their groups (annealing)."""
        generator = random.Random(seed)
        groups = [g for g in self.lower_groups + self.upper_groups if len(g) > 1]
        names = [n for g in self.lower_groups + self.upper_groups for n in g]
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
        tracks, count = assign_tracks(self.points(), self.points(upper_only=True),
                                      {net: self.weight(net) for net, x in self.points()})
        base = TRACK_START + (count - 1) * PITCH + 1.2
        lower_terminals = layout.draw_row(lower, flip=False, base=0.0)
        upper_terminals = layout.draw_row(upper, flip=True, base=base)

        # MIM capacitors beside the PMOS row
        x = right + 1.5
        for mim in self.mims:
            top, bottom = draw_mim(layout.canvas, x, base + 0.6, mim.width, mim.length)
            top.net, bottom.net = mim.nets[0], mim.nets[1]
            upper_terminals += [top, bottom]
            x += mim.width + 4.0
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


def write(layout):
    OUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.canvas.cell)
    path = OUT / f"{layout.name}.gds"
    library.write_gds(path)
    (xmin, ymin), (xmax, ymax) = layout.canvas.cell.bounding_box()
    print(f"draw: {path.relative_to(ROOT)} {xmax - xmin:.1f} um x {ymax - ymin:.1f} um")


def main():
    cells = {"tav_lshift": lshift}
    chosen = sys.argv[1:] or list(cells)
    for name in chosen:
        write(cells[name]())


if __name__ == "__main__":
    main()
