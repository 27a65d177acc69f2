"""Layout of ctb_input_stage and ctb_cmrr_stage, drawn with gdstk."""

import os
from dataclasses import dataclass

import gdstk

OUT = "build/layout"
GRID = 0.005

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
HVI, NSDM, PSDM, NPC, HVNTM = (75, 20), (93, 44), (94, 20), (95, 20), (125, 20)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)
DEVICE_LABEL = (250, 0)

CUT, CUT_PITCH = 0.17, 0.34
SD = 0.29            # diffusion beyond the gate, holding one contact column
GATE_PAD = 0.75      # poly beyond the diffusion on the gate contact side
END_CAP = 0.3        # poly beyond the diffusion on the other side
TRACK_W, TRACK_PITCH = 0.3, 0.5
TAP_W = 0.29

# matched nets whose tracks are given the same span
PAIRS = [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR"), ("X1", "M1")]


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
    label: str = None    # device name for the centroid labels, matched fingers only
    turned: bool = False  # gate runs along x, for long and narrow devices


@dataclass
class Terminal:
    net: str
    x: float
    y: float             # li1 edge that the vertical leaves from
    up: bool


@dataclass
class Track:
    net: str
    y: float
    xs: list             # terminals on it
    row: tuple           # (top, centre) of its row
    side: str = None     # "left" or "right" half of a matched pair that changes places
    other: float = None  # y of the pair's other track
    crossing: str = None  # "jog" on met1 or "bridge" on met2 where it changes places
    span: list = None


class Sheet:
    """One top cell with its tracks, rings and met2 columns."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []
        self.rings = []      # (net, x_left, x_right, y_bottom, y_top)
        self.columns = {}    # net -> [x]
        self.tops = {}       # net -> y of the top via of its first column

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, pitch=CUT_PITCH):
        """As many square cuts as fit in the box, centred on it."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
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

    def finger(self, f, x, y, flip=False):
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
            _, y0, _, _ = self.cuts(LICON, cx - 0.085, y - hw + 0.06, cx + 0.085, y + hw - 0.06)
            terminals.append(Terminal(getattr(f, name), cx, y0 - 0.08, True))
        yc = y - hw - 0.55
        x0, y0, x1, y1 = self.cuts(LICON, x - hl + 0.3, yc - 0.085, x + hl - 0.3, yc + 0.085)
        self.rect(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.rect(LI, x0, y0 - 0.08, x1, y1 + 0.08)
        terminals.append(Terminal(f.g, x, y1 + 0.08, False))
        self.device_label(f, x, y)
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
        terminals.append(Terminal(f.g, xc, y1, False))
        self.device_label(f, x, y)
        xs = sorted((x - sign * (hw + END_CAP), x + sign * (hw + GATE_PAD)))
        return terminals, (xs[0], y - hl - SD, xs[1], y + hl + SD), \
            (x - hw, y - hl - SD, x + hw, y + hl + SD)

    def implant(self, kind, boxes):
        """One implant over a row's diffusions, since finger by finger they would sit too close."""
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        self.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "n":
            self.rect(HVNTM, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    def device_label(self, f, x, y):
        if f.label:
            self.cell.add(gdstk.Label(f.label, (snap(x), snap(y)),
                                      layer=DEVICE_LABEL[0], texttype=DEVICE_LABEL[1]))

    # rows, tracks and rings

    def row(self, fingers, xc, ytop, above=(), below=(), gap=0.42):
        """A row of fingers centred on xc below ytop, with a track a net above and below.

        Fingers left of the centre are drawn mirrored, so a symmetric pattern gives a
        row that is its own mirror image, with the sources facing the centre.
        None in the list is an empty slot.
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
        ups = [f.d for f, _ in places] + [f.s for f, _ in places if not f.turned]
        downs = [f.g for f, _ in places] + [f.s for f, _ in places if f.turned]
        above = list(above) + sorted(set(ups) - set(above))
        below = list(below) + sorted(set(downs) - set(below))
        y_above = {net: ytop - 0.15 - TRACK_PITCH * (len(above) - 1 - i) for i, net in enumerate(above)}
        ymid = ytop - 0.15 - TRACK_PITCH * (len(above) - 1) - 0.5 - top
        y_below = {net: ymid - bottom - 0.5 - TRACK_PITCH * i for i, net in enumerate(below)}

        # A matched pair on neighbouring tracks changes places at the centre, so each
        # net has the same neighbours as the other over half its length.
        halves = {}
        for up, order, ys in ((True, above, y_above), (False, below, y_below)):
            for a, b in PAIRS:
                if a in order and b in order and abs(order.index(a) - order.index(b)) == 1:
                    first, second = sorted((a, b), key=order.index)
                    halves[first, up] = (ys[first], ys[second], "jog")
                    halves[second, up] = (ys[second], ys[first], "bridge")
        tracks = {}
        for up, ys in ((True, y_above), (False, y_below)):
            for net, y in ys.items():
                if (net, up) in halves:
                    left, right, crossing = halves[net, up]
                    tracks[net, up, "left"] = Track(net, left, [], (ytop, xc), "left", right, crossing)
                    tracks[net, up, "right"] = Track(net, right, [], (ytop, xc), "right", left, crossing)
                else:
                    tracks[net, up, None] = Track(net, y, [], (ytop, xc))

        extent = [xc, xc]
        diffusions = []
        for f, x in places:
            toward = x < xc - 1e-6 if not f.turned else x > xc + 1e-6
            terminals, box, diffusion = self.finger(f, x, ymid, flip=toward)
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
        self.rings.append((net, x0 - h, x1 + h, y0, y1))
        return x0 - TAP_W, y0 - TAP_W, x1 + TAP_W, y1 + TAP_W

    def group(self, rows, xc, ytop, body, kind, margin=0.7):
        """Rows stacked from ytop inside one tap ring on the body net, with the well they need.

        kind: "p" for pfets in an n-well, "n" for nfets on the substrate,
        "iso" for nfets in a p-well isolated by deep n-well with an n-well ring on VDD.
        """
        inset = {"p": margin + TAP_W + 0.33, "n": margin + TAP_W + 0.1, "iso": margin + TAP_W + 2.1}[kind]
        y = ytop - inset
        boxes = []
        for fingers, above, below in rows:
            box = self.row(fingers, xc, y, above, below)
            boxes.append(box)
            y = box[1] - 0.3
        x0 = min(b[0] for b in boxes) - margin
        x1 = max(b[2] for b in boxes) + margin
        y0, y1 = boxes[-1][1] - margin, ytop - inset + margin
        outer = self.ring(body, "n" if kind == "p" else "p", x0, y0, x1, y1)
        if kind == "p":
            self.rect(NWELL, outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
            return outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33
        if kind == "n":
            return outer
        # n-well ring over the edge of the deep n-well, with its own tap on VDD
        a, b, c, d = outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5
        for (p, q, r, s) in ((a - 1.6, b - 1.6, c + 1.6, b), (a - 1.6, d, c + 1.6, d + 1.6),
                             (a - 1.6, b, a, d), (c, b, c + 1.6, d)):
            self.rect(NWELL, p, q, r, s)
        self.rect(DNWELL, a - 1.2, b - 1.2, c + 1.2, d + 1.2)
        self.ring("VDD", "n", a - 0.8 + TAP_W / 2, b - 0.8 + TAP_W / 2, c + 0.8 - TAP_W / 2, d + 0.8 - TAP_W / 2)
        return a - 1.6, b - 1.6, c + 1.6, d + 1.6

    # wiring

    def wire(self):
        """Tracks on met1 to their terminals, rings and columns; columns on met2."""
        for t in self.tracks:
            points = t.xs + self.columns.get(t.net, [])
            points += [x for n, xl, xr, yb, yt in self.rings if n == t.net and yb < t.y < yt for x in (xl, xr)]
            t.span = [min(points), max(points)]

        # matched pairs get the same span, centred on the row where they change places
        for a, b in PAIRS:
            for row in {t.row for t in self.tracks}:
                pair = [t for t in self.tracks if t.row == row and t.net in (a, b)]
                if len({t.net for t in pair}) < 2:
                    continue
                lo, hi = min(t.span[0] for t in pair), max(t.span[1] for t in pair)
                if any(t.side for t in pair):
                    xc = row[1]
                    lo, hi = min(lo, 2 * xc - hi), max(hi, 2 * xc - lo)
                for t in pair:
                    t.span = [lo, hi]

        for t in self.tracks:
            lo, hi = t.span[0] - 0.2, t.span[1] + 0.2
            xc = t.row[1]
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
                if n == t.net and yb < t.y < yt:
                    self.mcon(xl, t.y)
                    self.mcon(xr, t.y)

        for net, xs in self.columns.items():
            for x in xs:
                ys = [t.y for t in self.tracks if t.net == net and t.span[0] <= x <= t.span[1]]
                self.rect(MET2, x - TRACK_W / 2, min(ys) - 0.2, x + TRACK_W / 2, max(ys) + 0.2)
                for y in ys:
                    self.via(x, y)
                self.tops[net] = max(self.tops.get(net, -1e9), max(ys))

    def port(self, net):
        """Pin and label on the net's first met2 column, at its top."""
        x = self.columns[net][0]
        y = self.tops[net]
        self.rect(MET2_PIN, x - TRACK_W / 2, y - 0.2, x + TRACK_W / 2, y + 0.2)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    def save(self, ports):
        self.wire()
        for net in ports:
            self.port(net)
        x0, y0 = self.cell.bounding_box()[0]
        x1, y1 = self.cell.bounding_box()[1]
        self.rect(HVI, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        os.makedirs(OUT, exist_ok=True)
        library.write_gds(os.path.join(OUT, self.cell.name + ".gds"))
        return x1 - x0 + 0.4, y1 - y0 + 0.4


def units(pattern, fingers, dummy):
    """Fingers for a pattern string such as "DABBAD"."""
    return [dummy if c == "D" else fingers[c] for c in pattern]


def input_stage():
    sheet = Sheet("ctb_input_stage")
    xc = 50

    # folding sources and tail, top cascodes and bleed, in the n-well on VDD
    fold = {"A": Finger("p", 2.2, 8, "FNL", "VBP", "VDD", "xmp3"),
            "B": Finger("p", 2.2, 8, "FNR", "VBP", "VDD", "xmp4"),
            "T": Finger("p", 2.2, 8, "PS", "VBP", "VDD", "xmt")}
    fold_dummy = Finger("p", 2.2, 8, "VDD", "VDD", "VDD")
    rest = [Finger("p", 0.42, 20, "BL", "VBP", "VDD"), Finger("p", 4, 1, "M1", "VCP", "FNL"), None, None,
            Finger("p", 4, 1, "X1", "VCP", "FNR"), Finger("p", 0.42, 20, "NT", "VBP", "BL")]
    top = sheet.group([(units("DABTTTBAD", fold, fold_dummy), ["FNL", "FNR", "PS", "VDD"], ["VBP"]),
                       (units("DBAATBBAD", fold, fold_dummy), ["FNR", "FNL", "PS", "VDD"], ["VBP"]),
                       (rest, ["FNL", "FNR", "M1", "X1", "VDD", "BL", "NT"], ["VCP", "VBP"])],
                      xc, 99.5, "VDD", "p")

    # p pair between the tail switch fingers, in its own n-well on PS
    pair = {"A": Finger("p", 10, 5, "FPR", "INP", "PS", "xmp1"),
            "B": Finger("p", 10, 5, "FPL", "INN", "PS", "xmp2"),
            "1": Finger("p", 10, 5, "NT", "VSW", "PS", "xmsw1"),
            "2": Finger("p", 10, 5, "NT", "VSW", "PS", "xmsw2")}
    middle = sheet.group([(units("12ABAB21", pair, None), ["FPL", "FPR", "PS", "NT"], ["INP", "INN", "VSW"]),
                          (units("21BABA12", pair, None), ["FPR", "FPL", "PS", "NT"], ["INN", "INP", "VSW"])],
                         xc, top[1] - 2.2, "PS", "p")

    # n pair in its isolated p-well
    xn = 26
    npair = {"A": Finger("n", 4.25, 6, "FNR", "INP", "NS", "xmn1"),
             "B": Finger("n", 4.25, 6, "FNL", "INN", "NS", "xmn2")}
    npair_dummy = Finger("n", 4.25, 6, "NS", "NS", "NS")
    ytop = middle[1] - 4.6
    left = sheet.group([(units("DABBAD", npair, npair_dummy), ["FNL", "FNR", "NS", "VDD"], ["INP", "INN", "NS"]),
                        (units("DBAABD", npair, npair_dummy), ["FNR", "FNL", "NS"], ["INN", "INP", "NS"])],
                       xn, ytop, "NS", "iso")

    # bottom mirror, then the n tail mirror and bottom cascodes, on the substrate
    xm = 79
    mirror = {"A": Finger("n", 2, 16, "FPL", "M1", "VSS", "xmn3", turned=True),
              "B": Finger("n", 2, 16, "FPR", "M1", "VSS", "xmn4", turned=True)}
    mirror_dummy = Finger("n", 2, 16, "VSS", "VSS", "VSS", turned=True)
    rest = [Finger("n", 3, 4, "NT", "NT", "VSS"), Finger("n", 2, 1, "M1", "VCN", "FPL"), None, None,
            Finger("n", 2, 1, "X1", "VCN", "FPR"), Finger("n", 3, 4, "NS", "NT", "VSS")]
    right = sheet.group([(units("DABBABAABD", mirror, mirror_dummy), ["FPL", "FPR", "VSS"], ["M1", "VSS"]),
                         (rest, ["FPR", "FPL", "M1", "X1", "NT", "NS", "VSS"], ["VCN", "NT"])],
                        xm, ytop, "VSS", "n")

    sheet.columns = {"VDD": [5.0], "VBP": [6.0], "VCP": [7.0], "VSS": [xm + 15], "VCN": [xm + 14],
                     "INP": [xn - 1.5], "INN": [xn + 1.5], "FNL": [xn - 3.5], "FNR": [xn + 3.5],
                     "NS": [(left[2] + right[0]) / 2], "PS": [xc - 12],
                     "FPL": [xm - 1.5], "FPR": [xm + 1.5], "M1": [xm - 3.5], "X1": [xm + 3.5],
                     "NT": [xm - 5.5], "VSW": [xc - 16]}
    return sheet.save(["VDD", "VSS", "INP", "INN", "VBP", "VCP", "VCN", "VSW", "X1", "M1", "FPL", "FPR"])


def cmrr_stage():
    sheet = Sheet("ctb_cmrr_stage")
    pair = {"A": Finger("p", 3, 2, "D1", "X1", "CS", "xmc1"),
            "B": Finger("p", 3, 2, "N", "M1", "CS", "xmc2")}
    pair_dummy = Finger("p", 3, 2, "CS", "CS", "CS")
    mirror = {"A": Finger("n", 1, 4, "D1", "D1", "VSS", "xmc3", turned=True),
              "B": Finger("n", 1, 4, "N", "D1", "VSS", "xmc4", turned=True)}
    mirror_dummy = Finger("n", 1, 4, "VSS", "VSS", "VSS", turned=True)
    tail = Finger("p", 2.2, 8, "CT", "VBP", "VDD", "xmc5")
    cascode = Finger("p", 3, 1, "CS", "VCP", "CT")

    xc = 20
    top = sheet.group([([tail, tail, tail, cascode], ["VDD", "CT", "CS"], ["VBP", "VCP"])],
                      xc, 49.5, "VDD", "p")
    middle = sheet.group([(units("DABBAD", pair, pair_dummy), ["CS", "D1", "N"], ["X1", "M1", "CS"]),
                          (units("DBAABD", pair, pair_dummy), ["CS", "D1", "N"], ["M1", "X1", "CS"])],
                         xc, top[1] - 2.2, "CS", "p")
    sheet.group([(units("DABBAD", mirror, mirror_dummy), ["D1", "N", "VSS"], ["VSS", "D1"])],
                xc, middle[1] - 0.5, "VSS", "n")
    sheet.columns = {"VDD": [xc - 13], "VSS": [xc + 7], "VBP": [xc - 12], "VCP": [xc - 11],
                     "CS": [xc - 9.5], "X1": [xc - 1.5], "M1": [xc + 1.5], "D1": [xc - 4.5], "N": [xc + 4.5]}
    return sheet.save(["VDD", "VSS", "X1", "M1", "VBP", "VCP", "N"])


def main():
    for name, draw in (("ctb_input_stage", input_stage), ("ctb_cmrr_stage", cmrr_stage)):
        width, height = draw()
        print(f"{OUT}/{name}.gds: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
