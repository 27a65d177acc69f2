"""Layout of ctb_input_stage and ctb_cmrr_stage, drawn with gdstk."""

import os
from dataclasses import dataclass, replace

import gdstk

OUT = "build/layout"
SCHEMATICS = "cells"
GRID = 0.005

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
HVI, NSDM, PSDM, NPC, HVNTM = (75, 20), (93, 44), (94, 20), (95, 20), (125, 20)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

CUT, CUT_PITCH = 0.17, 0.34
SD = 0.29            # diffusion beyond the gate, holding one contact column
GATE_PAD = 0.75      # poly beyond the diffusion on the gate contact side
END_CAP = 0.3        # poly beyond the diffusion on the other side
TRACK_W, TRACK_PITCH = 0.3, 0.45
TAP_W = 0.29

# Mirror partners. Neighbouring tracks of a pair change places at the centre of their row,
# so that each net has the other's neighbours over half its length.
PAIRS = [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR"), ("X1", "M1"), ("D1", "N"), ("E1", "NC")]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Finger:
    kind: str            # "n" or "p"
    w: float
    l: float
    d: str
    g: str
    s: str
    turned: bool = False  # gate runs along x, for long and narrow devices
    slot: float = None   # pitch shared by the fingers of one group, so sizes may differ


def schematic(cell):
    """{instance: Finger} of every MOSFET in the cell's subcircuit, so the drawing follows its sizes."""
    cards = []
    with open(os.path.join(SCHEMATICS, cell + ".spice")) as deck:
        for line in deck:
            line = line.split("$")[0].strip()
            if line.startswith("+") and cards:
                cards[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                cards.append(line)
    fingers = {}
    for card in cards:
        words = card.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        fingers[words[0].lower()] = Finger("n" if "nfet" in words[5] else "p", float(values["w"]),
                                           float(values["l"]), *words[1:4])
    return fingers


class Devices:
    """Fingers of one cell's schematic, looked up by device name."""

    def __init__(self, cell):
        self.cell = cell
        self.fingers = schematic(cell)

    def units(self, name):
        found = [finger for instance, finger in self.fingers.items()
                 if instance == name or (instance[:-1] == name and instance[-1].isalpha())]
        if not found:
            raise SystemExit(f"layout.core: {self.cell} has no device {name}")
        if len({(finger.w, finger.l) for finger in found}) > 1:
            raise SystemExit(f"layout.core: the fingers of {name} in {self.cell} differ in size")
        return found

    def unit(self, name, turned=None):
        finger = self.units(name)[0]
        return replace(finger, turned=self.long(finger) if turned is None else turned)

    @staticmethod
    def long(finger):
        return finger.l > 2 * finger.w

    def group(self, turned=None, **letters):
        """{letter: (unit, fingers)} for letter="device names"; long units are turned unless told."""
        found = {letter: [f for name in names.split() for f in self.units(name)] for letter, names in letters.items()}
        units = {letter: fingers[0] for letter, fingers in found.items()}
        if turned is None:
            turned = any(self.long(unit) for unit in units.values())
        return {letter: (replace(units[letter], turned=turned), len(fingers)) for letter, fingers in found.items()}

    def pattern(self, rows, group, body):
        """Rows of fingers for pattern strings such as "DABBAD"; "D" is a dummy on the body net.

        Each letter must appear as often as its devices have fingers in the schematic. A dummy
        copies the size of its nearest finger, and every place of the group gets the same pitch.
        """
        for letter, (_, count) in group.items():
            drawn = sum(row.count(letter) for row in rows)
            if drawn != count:
                raise SystemExit(f"layout.core: {self.cell} has {count} fingers for {letter}, the pattern draws {drawn}")
        slot = max(Sheet.pitch(unit, 0.42) for unit, _ in group.values())
        drawn = []
        for row in rows:
            places = []
            for i, c in enumerate(row):
                if c == "D":
                    nearest = min((j for j, other in enumerate(row) if other != "D"), key=lambda j: abs(j - i))
                    unit = replace(group[row[nearest]][0], d=body, g=body, s=body)
                else:
                    unit = group[c][0]
                places.append(replace(unit, slot=slot))
            drawn.append(places)
        return drawn


@dataclass
class Row:
    fingers: list
    above: list          # track order above the row, from the row outwards; "NET*" is a shield of NET
    below: list
    down: tuple = ()     # nets whose source and drain straps leave downwards
    tap: bool = False    # a tap strip follows the row


@dataclass
class Terminal:
    net: str
    x: float
    y: float             # li1 edge that the strap leaves from
    up: bool


@dataclass
class Track:
    net: str
    y: float
    xs: list             # terminals on it
    xc: float            # centre of its row
    side: str = None     # "left" or "right" half of a matched pair that changes places
    other: float = None  # y of the pair's other track
    crossing: str = None  # "jog" on met1 or "bridge" on met2 where it changes places
    span: list = None
    zone: tuple = None   # the row and side it belongs to
    shield: bool = False


@dataclass
class Column:
    net: str
    x: float
    low: float           # tracks of the net between low and high are joined
    high: float
    pin: bool = False
    lands: tuple = ()    # (x, y) of ring contacts reached by a met1 stub
    rows: tuple = ()     # centres of the rows whose tracks it joins, every row if empty
    joins: bool = True   # False for a column that only lands on rings


class Sheet:
    """One top cell with its tracks, rings and met2 columns."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []
        self.rings = []      # (net, x_left, x_right, y_bottom, y_top)
        self.columns = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, pitch=CUT_PITCH):
        """As many square cuts as fit in the box, centred on it."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * pitch, sy + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return sx, sy, sx + (nx - 1) * pitch + size, sy + (ny - 1) * pitch + size

    def mcon(self, x, y):
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via(self, x, y):
        self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # devices

    def finger(self, f, x, y, flip=False, down=()):
        """One finger centred on its gate; returns its terminals and extent."""
        if f.turned:
            return self.turned_finger(f, x, y, flip)
        hl, hw = f.l / 2, f.w / 2
        self.rect(DIFF, x - hl - SD, y - hw, x + hl + SD, y + hw)
        self.rect(POLY, x - hl, y - hw - GATE_PAD, x + hl, y + hw + END_CAP)
        terminals = []
        side = {"s": -1, "d": 1} if not flip else {"s": 1, "d": -1}
        for name, sign in side.items():
            cx = x + sign * (hl + SD / 2)
            _, y0, _, y1 = self.cuts(LICON, cx - 0.085, y - hw + 0.06, cx + 0.085, y + hw - 0.06)
            net = getattr(f, name)
            if net in down and not self.dummy(f):
                terminals.append(Terminal(net, cx, y1 + 0.08, False))
            else:
                terminals.append(Terminal(net, cx, y0 - 0.08, True))
        yc = y - hw - 0.55
        x0, y0, x1, y1 = self.cuts(LICON, x - hl + 0.3, yc - 0.085, x + hl - 0.3, yc + 0.085)
        self.rect(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.rect(LI, x0, y0 - 0.08, x1, y1 + 0.08)
        if self.dummy(f):
            # gate tied to the source strap in li, so a dummy needs no track of its own below
            source = terminals[0]
            self.rect(LI, min(x0, source.x - 0.085), yc - 0.085, max(x1, source.x + 0.085), yc + 0.085)
            self.rect(LI, source.x - 0.085, yc - 0.085, source.x + 0.085, source.y)
        else:
            terminals.append(Terminal(f.g, x, y1 + 0.08, False))
        return terminals, (x - hl - SD, y - hw - GATE_PAD, x + hl + SD, y + hw + END_CAP), \
            (x - hl - SD, y - hw, x + hl + SD, y + hw)

    def turned_finger(self, f, x, y, flip):
        hl, hw = f.l / 2, f.w / 2
        sign = 1 if flip else -1
        self.rect(DIFF, x - hw, y - hl - SD, x + hw, y + hl + SD)
        self.rect(POLY, x - sign * (hw + END_CAP), y - hl, x + sign * (hw + GATE_PAD), y + hl)
        terminals = []
        for name, ysign in (("s", -1), ("d", 1)):
            cy = y + ysign * (hl + SD / 2)
            x0, _, x1, _ = self.cuts(LICON, x - hw + 0.06, cy - 0.085, x + hw - 0.06, cy + 0.085)
            self.rect(LI, x0 - 0.08, cy - 0.085, x1 + 0.08, cy + 0.085)
            terminals.append(Terminal(getattr(f, name), x, cy, ysign > 0))
        xc = x + sign * (hw + 0.55)
        x0, y0, x1, y1 = self.cuts(LICON, xc - 0.085, y - hl + 0.3, xc + 0.085, y + hl - 0.3)
        self.rect(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.rect(LI, x0 - 0.08, y0, x1 + 0.08, y1)
        if self.dummy(f):
            source = terminals[0]
            self.rect(LI, min(x, xc) - 0.085, source.y - 0.085, max(x, xc) + 0.085, source.y + 0.085)
            self.rect(LI, x0 - 0.08, source.y - 0.085, x1 + 0.08, y0)
        else:
            terminals.append(Terminal(f.g, xc, y1, False))
        xs = sorted((x - sign * (hw + END_CAP), x + sign * (hw + GATE_PAD)))
        return terminals, (xs[0], y - hl - SD, xs[1], y + hl + SD), \
            (x - hw, y - hl - SD, x + hw, y + hl + SD)

    @staticmethod
    def dummy(f):
        return f.g == f.s == f.d

    def implant(self, kind, boxes):
        """One implant over a row's diffusions, since finger by finger they would sit too close."""
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        self.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "n":
            self.rect(HVNTM, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    # rows, tracks and rings

    @classmethod
    def sides(cls, f, down=()):
        """Nets that leave the finger upwards and downwards."""
        if f.turned:
            return [f.d], [f.s] + ([] if cls.dummy(f) else [f.g])
        if cls.dummy(f):
            return [f.d, f.s], []
        ends = [f.d, f.s]
        return [n for n in ends if n not in down], [f.g] + [n for n in ends if n in down]

    def row(self, fingers, xc, ytop, above=(), below=(), down=(), gap=0.42):
        """A row of fingers centred on xc below ytop, with a track a net above and below.

        Fingers left of the centre are drawn mirrored, so a symmetric pattern gives a
        row that is its own mirror image, with the sources facing the centre.
        None in the list is an empty slot. Track lists run from the row outwards.
        """
        widths = [self.pitch(f, gap) for f in fingers]
        x = xc - sum(widths) / 2
        places = []
        for f, width in zip(fingers, widths):
            if f is not None:
                places.append((f, snap(x + width / 2)))
            x += width
        top = max(f.l / 2 + SD if f.turned else f.w / 2 + END_CAP for f, _ in places)
        bottom = max(f.l / 2 + SD if f.turned else f.w / 2 + GATE_PAD for f, _ in places)
        ups = {net for f, _ in places for net in self.sides(f, down)[0]}
        downs = {net for f, _ in places for net in self.sides(f, down)[1]}
        above = list(above) + sorted(ups - set(above))
        below = list(below) + sorted(downs - set(below))
        y_above = {net: ytop - 0.15 - TRACK_PITCH * (len(above) - 1 - i) for i, net in enumerate(above)}
        ymid = ytop - 0.15 - TRACK_PITCH * (len(above) - 1) - 0.5 - top
        y_below = {net: ymid - bottom - 0.5 - TRACK_PITCH * i for i, net in enumerate(below)}

        halves = {}
        for up, order, ys in ((True, above, y_above), (False, below, y_below)):
            for a, b in PAIRS:
                if a in order and b in order and abs(order.index(a) - order.index(b)) == 1:
                    first, second = sorted((a, b), key=order.index)
                    halves[first, up] = (ys[first], ys[second], "jog")
                    halves[second, up] = (ys[second], ys[first], "bridge")
        tracks = {}
        for up, ys in ((True, y_above), (False, y_below)):
            zone = (xc, ytop, up)
            for net, y in ys.items():
                if (net, up) in halves:
                    left, right, crossing = halves[net, up]
                    tracks[net, up, "left"] = Track(net, left, [], xc, "left", right, crossing, zone=zone)
                    tracks[net, up, "right"] = Track(net, right, [], xc, "right", left, crossing, zone=zone)
                else:
                    tracks[net, up, None] = Track(net.rstrip("*"), y, [], xc, zone=zone, shield=net.endswith("*"))

        extent = [xc, xc]
        diffusions = []
        for f, x in places:
            toward = x < xc - 1e-6 if not f.turned else x > xc + 1e-6
            terminals, box, diffusion = self.finger(f, x, ymid, flip=toward, down=down)
            extent = [min(extent[0], box[0]), max(extent[1], box[2])]
            diffusions.append(diffusion)
            for t in terminals:
                side = ("left" if t.x < xc else "right") if (t.net, t.up) in halves else None
                track = tracks[t.net, t.up, side]
                self.rect(LI, t.x - 0.085, t.y, t.x + 0.085, track.y + (0.085 if t.up else -0.085))
                self.mcon(t.x, track.y)
                track.xs.append(t.x)
        self.implant(places[0][0].kind, diffusions)
        self.tracks += tracks.values()
        ybottom = min(y_below.values()) - 0.15 if below else ymid - bottom
        return extent[0], ybottom, extent[1], ytop

    @staticmethod
    def pitch(f, gap):
        if f is None:
            return 2.0
        if f.slot:
            return f.slot
        if f.turned:
            return f.w + END_CAP + GATE_PAD + gap + 0.1
        return f.l + 2 * SD + gap

    def ring(self, net, kind, x0, y0, x1, y1):
        """Tap ring around the box, contacted all round; tracks of its net get a contact on it."""
        implant = PSDM if kind == "p" else NSDM
        for (a, b, c, d) in ((x0 - TAP_W, y0 - TAP_W, x1 + TAP_W, y0),
                             (x0 - TAP_W, y1, x1 + TAP_W, y1 + TAP_W),
                             (x0 - TAP_W, y0, x0, y1),
                             (x1, y0, x1 + TAP_W, y1)):
            self.rect(TAP, a, b, c, d)
            self.rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        h = TAP_W / 2
        for (a, b, c, d) in ((x0 - h, y0 - h, x1 + h, y0 - h), (x0 - h, y1 + h, x1 + h, y1 + h)):
            self.cuts(LICON, a - 0.085 + 0.3, b - 0.085, c + 0.085 - 0.3, d + 0.085)
            self.rect(LI, a - 0.085, b - 0.085, c + 0.085, d + 0.085)
        for (a, b, c, d) in ((x0 - h, y0 - h, x0 - h, y1 + h), (x1 + h, y0 - h, x1 + h, y1 + h)):
            self.cuts(LICON, a - 0.085, b - 0.085 + 0.3, c + 0.085, d + 0.085 - 0.3)
            self.rect(LI, a - 0.085, b - 0.085, c + 0.085, d + 0.085)
        self.rings.append((net, x0 - h, x1 + h, y0 - h, y1 + h))
        return x0 - TAP_W, y0 - TAP_W, x1 + TAP_W, y1 + TAP_W

    def strip(self, kind, x0, x1, y):
        """Tap across a group between two rows, for devices too far from the ring (latch-up)."""
        self.rect(TAP, x0, y - TAP_W / 2, x1, y + TAP_W / 2)
        self.rect(PSDM if kind == "p" else NSDM, x0, y - TAP_W / 2 - 0.125, x1, y + TAP_W / 2 + 0.125)
        self.cuts(LICON, x0 + 0.3, y - 0.085, x1 - 0.3, y + 0.085)
        self.rect(LI, x0 - TAP_W / 2, y - 0.085, x1 + TAP_W / 2, y + 0.085)

    def group(self, rows, xc, ytop, body, kind, margin=0.6):
        """Rows stacked from ytop inside one tap ring on the body net, with the well they need.

        kind: "p" for pfets in an n-well, "n" for nfets on the substrate,
        "iso" for nfets in a p-well isolated by deep n-well with an n-well ring on VDD.
        Returns the outer box and the inner edges of the ring.
        """
        inset = {"p": margin + TAP_W + 0.33, "n": margin + TAP_W + 0.1, "iso": margin + TAP_W + 2.1}[kind]
        y = ytop - inset
        boxes, strips = [], []
        for row in rows:
            box = self.row(row.fingers, xc, y, row.above, row.below, row.down)
            boxes.append(box)
            y = box[1] - 0.3
            if row.tap:
                strips.append(y - 0.15 - TAP_W / 2)
                y -= 0.3 + TAP_W + 0.15
        x0 = min(b[0] for b in boxes) - margin
        x1 = max(b[2] for b in boxes) + margin
        y0, y1 = boxes[-1][1] - margin, ytop - inset + margin
        inner = (x0, y0, x1, y1)
        outer = self.ring(body, "n" if kind == "p" else "p", x0, y0, x1, y1)
        for y in strips:
            self.strip("n" if kind == "p" else "p", x0, x1, y)
        if kind == "p":
            self.rect(NWELL, outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
            return (outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33), inner
        if kind == "n":
            return outer, inner
        # n-well ring over the edge of the deep n-well, with its own tap on VDD
        a, b, c, d = outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5
        for (p, q, r, s) in ((a - 1.6, b - 1.6, c + 1.6, b), (a - 1.6, d, c + 1.6, d + 1.6),
                             (a - 1.6, b, a, d), (c, b, c + 1.6, d)):
            self.rect(NWELL, p, q, r, s)
        self.rect(DNWELL, a - 1.2, b - 1.2, c + 1.2, d + 1.2)
        self.ring("VDD", "n", a - 0.8 + TAP_W / 2, b - 0.8 + TAP_W / 2, c + 0.8 - TAP_W / 2, d + 0.8 - TAP_W / 2)
        return (a - 1.6, b - 1.6, c + 1.6, d + 1.6), inner

    # wiring

    def column(self, net, x, low, high, pin=False, lands=(), rows=(), joins=True):
        self.columns.append(Column(net, x, low, high, pin, tuple(lands), tuple(rows), joins))

    def reaches(self, column, track):
        if not column.joins or column.net != track.net or not column.low <= track.y <= column.high:
            return False
        if column.rows and track.xc not in column.rows:
            return False
        return track.side is None or (track.side == "left") == (column.x < track.xc)

    def body(self, track):
        """Net of the innermost ring around the track."""
        around = [(xr - xl, n) for n, xl, xr, yb, yt in self.rings if xl < track.xc < xr and yb < track.y < yt]
        return min(around)[1] if around else None

    def wire(self):
        """Tracks on met1, symmetric about their row, out to their columns; columns on met2."""
        for t in self.tracks:
            reach = max((abs(x - t.xc) for x in t.xs), default=0.0)
            points = [t.xc - reach, t.xc + reach]
            points += [x for n, xl, xr, yb, yt in self.rings if n == t.net and yb < t.y < yt and xl < t.xc < xr
                       for x in (xl, xr)]
            t.span = [min(points), max(points)]
            t.span = [min(t.span[0], 2 * t.xc - t.span[1]), max(t.span[1], 2 * t.xc - t.span[0])]
            for c in self.columns:
                if self.reaches(c, t):
                    t.span = [min(t.span[0], c.x), max(t.span[1], c.x)]

        # matched pairs of one zone get the same span
        for zone in {t.zone for t in self.tracks}:
            for a, b in PAIRS:
                pair = [t for t in self.tracks if t.zone == zone and t.net in (a, b)]
                if len({t.net for t in pair}) < 2:
                    continue
                lo, hi = min(t.span[0] for t in pair), max(t.span[1] for t in pair)
                for t in pair:
                    t.span = [lo, hi]

        # Tracks of the body net beside a matched pair run as far as the pair, so that both
        # halves of the pair have the same neighbours where they leave the group.
        for zone in {t.zone for t in self.tracks if t.side}:
            members = [t for t in self.tracks if t.zone == zone]
            paired = [t for t in members if t.side]
            lo, hi = min(t.span[0] for t in paired), max(t.span[1] for t in paired)
            for t in members:
                if not t.side and (t.shield or t.net == self.body(t)):
                    t.span = [min(t.span[0], lo), max(t.span[1], hi)]

        for t in self.tracks:
            lo, hi = t.span[0] - 0.2, t.span[1] + 0.2
            xc = t.xc
            reach = 0.15 if t.crossing == "jog" else -0.5
            if t.side == "left":
                hi = xc + reach
            elif t.side == "right":
                lo = xc - reach
            t.span = [lo, hi]
            self.rect(MET1, lo, t.y - TRACK_W / 2, hi, t.y + TRACK_W / 2)
            if t.side == "left" and t.crossing == "jog":
                self.rect(MET1, xc - 0.15, t.y, xc + 0.15, t.other)
            if t.side == "left" and t.crossing == "bridge":
                self.via(xc - 0.7, t.y)
                self.via(xc + 0.7, t.other)
                beyond = 0.2 if t.other < t.y else -0.2
                self.rect(MET2, xc - 0.85, t.y + beyond, xc - 0.55, t.other)
                self.rect(MET2, xc - 0.85, t.other - TRACK_W / 2, xc + 0.9, t.other + TRACK_W / 2)
            for n, xl, xr, yb, yt in self.rings:
                if n == t.net and yb < t.y < yt and xl < t.xc < xr:
                    self.mcon(xl, t.y)
                    self.mcon(xr, t.y)

        for c in self.columns:
            ys = [t.y for t in self.tracks if self.reaches(c, t)]
            for x, y in c.lands:
                self.rect(MET1, min(x, c.x) - 0.2, y - TRACK_W / 2, max(x, c.x) + 0.2, y + TRACK_W / 2)
                self.mcon(x, y)
                ys.append(y)
            if not ys:
                raise SystemExit(f"layout.core: the {c.net} column at x = {c.x} joins nothing")
            for y in ys:
                self.via(c.x, y)
            c.top = max(ys)
            self.rect(MET2, c.x - TRACK_W / 2, min(ys) - 0.2, c.x + TRACK_W / 2, c.top + 0.2)

    def port(self, net):
        """Pin and label at the top of the net's pin column."""
        column = next((c for c in self.columns if c.net == net and c.pin), None)
        if column is None:
            raise SystemExit(f"layout.core: {self.cell.name} has no pin column for {net}")
        x, y = column.x, column.top
        self.rect(MET2_PIN, x - TRACK_W / 2, y - 0.2, x + TRACK_W / 2, y + 0.2)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    def save(self, ports):
        self.wire()
        for net in ports:
            self.port(net)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.rect(HVI, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        os.makedirs(OUT, exist_ok=True)
        library.write_gds(os.path.join(OUT, self.cell.name + ".gds"))
        return x1 - x0 + 0.4, y1 - y0 + 0.4


def corner(inner, where):
    """Centre line of a tap ring at one corner of its inner box, "top left" and the like."""
    h = TAP_W / 2
    x = inner[0] - h if "left" in where else inner[2] + h
    y = inner[1] - h if "bottom" in where else inner[3] + h
    return x, y


def input_stage():
    sheet = Sheet("ctb_input_stage")
    cell = Devices("ctb_input_stage")
    xc = 50

    # folding sources and tail in one balanced row, cascodes and bleed below, in the n-well on VDD
    fold = cell.pattern(["DATBBATBDATBAATBD"], cell.group(True, A="xmp3", B="xmp4", T="xmt"), "VDD")[0]
    rest = [cell.unit("xbl1", False), cell.unit("xmp5", True), None, None, cell.unit("xmp6", True), cell.unit("xbl2", False)]
    top, top_inner = sheet.group([Row(fold, ["PS", "VDD", "FNL", "FNR", "VDD*"], ["VDD", "VBP"]),
                                  Row(rest, ["M1", "X1", "BL", "VDD", "NT"], ["VDD*", "FNL", "FNR", "VDD", "VCP", "VBP"])],
                                 xc, 99.6, "VDD", "p")

    # p pair and tail switch interleaved, in their own n-well on PS
    rows = cell.pattern(["DSASBASBSD", "DBSASSBSAD"], cell.group(False, A="xmp1", B="xmp2", S="xmsw1 xmsw2"), "PS")
    middle, middle_inner = sheet.group([Row(rows[0], ["PS*", "FPL", "FPR", "PS"], ["PS*", "INP", "INN", "PS", "VSW", "NT"], down=("NT",)),
                                        Row(rows[1], ["PS*", "FPL", "FPR", "PS"], ["PS*", "INP", "INN", "PS", "VSW", "NT"], down=("NT",))],
                                       xc, top[1] - 2.2, "PS", "p")

    # n pair in its isolated p-well, left
    xn = 27.3
    rows = cell.pattern(["DABABD", "DBABAD"], cell.group(True, A="xmn1", B="xmn2"), "NS")
    ytop = middle[1] - 4.6
    left, left_inner = sheet.group([Row(rows[0], ["NS*", "FNL", "FNR", "NS"], ["NS", "INP", "INN", "NS*"]),
                                    Row(rows[1], ["NS*", "FNL", "FNR", "NS"], ["NS", "INP", "INN", "NS*"])],
                                   xn, ytop, "NS", "iso")

    # bottom mirror, n tail mirror and bottom cascodes on the substrate, right
    xm = 70.0
    mirror = cell.pattern(["DABBABAABD"], cell.group(True, A="xmn3", B="xmn4"), "VSS")[0]
    tail = cell.pattern(["DABD", "DBAD"], cell.group(False, A="xmnt1", B="xmnt2"), "VSS")
    right, right_inner = sheet.group(
        [Row(mirror, ["VSS*", "FPL", "FPR", "VSS"], ["M1", "VSS"], tap=True),
         Row([cell.unit("xmn5")] + tail[0] + [cell.unit("xmn6")], ["VSS*", "FPL", "FPR", "VSS", "NS"], ["VCN", "NT", "M1", "X1"],
             down=("M1", "X1", "NT")),
         Row(tail[1], ["NT", "NS", "VSS"], ["NT"])],
        xm, ytop, "VSS", "n")

    # Columns. Matched nets run in bundles with the same neighbours on both sides. Outside
    # its group a matched pair runs between tracks of the body net, and every other net of
    # its zone leaves on the other side or lands on its ring, because the extraction counts
    # any net that runs beside only one of the two.
    high, low = 100, 0
    lowest = left[1] + 2.0
    lands = [corner(top_inner, "bottom left"), (left[0] + 0.8, left[3] - 0.8), (left[0] + 0.8, lowest)]
    sheet.column("VDD", 0.6, low, high, pin=True, lands=lands, joins=False)
    sheet.column("VDD", 5.6, low, high, lands=lands, joins=False)
    for net, x in (("FNL", 1.6), ("INP", 2.6), ("INN", 3.6), ("FNR", 4.6)):
        sheet.column(net, x, low, high, pin=net.startswith("IN"))
    for net, x in (("NT", 90.6), ("FPL", 91.6), ("M1", 92.6), ("X1", 93.6), ("FPR", 94.6), ("NT", 95.6)):
        sheet.column(net, x, low, high, pin=net != "NT")
    sheet.column("VBP", 96.6, top[1], high, pin=True)
    sheet.column("VCP", 97.6, top[1], high, pin=True)
    sheet.column("PS", 98.6, top[1], high, lands=[corner(middle_inner, "top right")])
    sheet.column("VSW", 96.6, middle[1], middle[3], pin=True)
    sheet.column("VCN", 97.6, low, right[3], pin=True)
    sheet.column("VSS", 98.6, low, right[3], pin=True, lands=[corner(right_inner, "top right")], joins=False)
    sheet.column("NS", (left[2] + right[0]) / 2, low, left[3], lands=[corner(left_inner, "top right")], rows=[xm])
    return sheet.save(["VDD", "VSS", "INP", "INN", "VBP", "VCP", "VCN", "VSW", "X1", "M1", "FPL", "FPR"])


def half_width(rows, kind, margin=0.6):
    """Half the outer width of a group of these rows."""
    ring = {"p": margin + TAP_W + 0.33, "n": margin + TAP_W}[kind]
    return max(sum(Sheet.pitch(f, 0.42) for f in row) for row in rows) / 2 + ring


def cmrr_stage():
    sheet = Sheet("ctb_cmrr_stage")
    cell = Devices("ctb_cmrr_stage")
    ytop = 49.6

    # tail between its dummies, and its cascode, in the n-well on VDD, on top
    xc = 20
    tail = cell.pattern(["DTTTD"], cell.group(T="xmc5"), "VDD")[0] + [cell.unit("xmc6")]
    top, top_inner = sheet.group([Row(tail, ["CT", "CS", "VDD"], ["VDD", "VBP", "VCP"])], xc, ytop, "VDD", "p")

    # pair in its own n-well on CS, left, with its gates' columns beside it between shields on CS
    pair = cell.pattern(["DABABD", "DBABAD"], cell.group(A="xmc1", B="xmc2"), "CS")
    xp = 3.0 + half_width(pair, "p")
    middle, middle_inner = sheet.group([Row(pair[0], ["CS*", "D1", "N", "CS"], ["CS", "X1", "M1", "CS*"]),
                                        Row(pair[1], ["CS*", "D1", "N", "CS"], ["CS", "X1", "M1", "CS*"])],
                                       xp, top[1] - 2.2, "CS", "p")

    # cascodes above the mirror on the substrate, right
    cascode = cell.pattern(["DABD", "DBAD"], cell.group(A="xmc7", B="xmc8"), "VSS")
    mirror = cell.pattern(["DABD", "DBAD"], cell.group(A="xmc3", B="xmc4"), "VSS")
    xv = middle[2] + 1.6 + half_width(cascode + mirror, "n")
    # Partners are kept apart in these zones, so they do not change places, and the tracks
    # share the pair's grid, so the vias of the columns between the groups never crowd.
    bottom, bottom_inner = sheet.group([Row(cascode[0], ["D1", "E1", "N", "VSS", "NC"], ["VCS"]),
                                        Row(cascode[1], ["D1", "E1", "N", "VSS", "NC"], ["VCS"]),
                                        Row(mirror[0], ["E1", "VSS", "NC"], ["VSS", "D1"]),
                                        Row(mirror[1], ["E1", "VSS", "NC"], ["VSS", "D1"])],
                                       xv, top[1] - 2.2 - 0.23, "VSS", "n")

    # columns
    high, low = 50, 0
    for net, x in (("CS", 0.6), ("X1", 1.2), ("M1", 1.8), ("CS", 2.4)):
        sheet.column(net, x, middle[1], middle[3], pin=net != "CS", rows=[xp])
    sheet.column("D1", middle[2] + 0.6, low, middle[3])
    sheet.column("N", middle[2] + 1.2, low, middle[3], pin=True)
    for net, x in (("E1", 0.6), ("NC", 1.2), ("VCS", 1.8)):
        sheet.column(net, bottom[2] + x, low, bottom[3], pin=net != "E1")
    sheet.column("VSS", bottom[2] + 2.4, low, high, pin=True, lands=[corner(bottom_inner, "top right")], joins=False)
    sheet.column("CS", top[0] - 0.8, middle[1], high, lands=[(top[0] - 0.8, corner(middle_inner, "top left")[1])], rows=[xc])
    sheet.column("VDD", top[0] - 1.6, top[1], high, pin=True, lands=[corner(top_inner, "top left")], joins=False)
    sheet.column("VBP", top[0] - 2.4, top[1], high, pin=True)
    sheet.column("VCP", top[0] - 3.2, top[1], high, pin=True)
    return sheet.save(["VDD", "VSS", "X1", "M1", "VBP", "VCP", "VCS", "N", "NC"])


def main():
    for name, draw in (("ctb_input_stage", input_stage), ("ctb_cmrr_stage", cmrr_stage)):
        width, height = draw()
        print(f"{OUT}/{name}.gds: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
