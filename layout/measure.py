"""Matching of the drawn core: fingers found by their connectivity in the GDS, coupling from the extraction."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

GDS_FOLDER = Path("build/layout")
SCHEMATICS = Path("cells")

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABELS = [(67, 5), (68, 5), (69, 5), (67, 16), (68, 16), (69, 16)]
METALS = {"li": LI, "met1": MET1, "met2": MET2}

NET_RELATIVE = 0.02
NET_FLOOR_F = 0.5e-15
PLACE_UM = 0.02      # tolerance when a mirror-image place is looked up
ROW_UM = 0.01        # fingers whose gate centres differ less in y share a row


@dataclass
class Member:
    kind: str            # "n" or "p"
    gate: str
    drain: str
    source: str
    count: int


@dataclass
class Array:
    """Fingers drawn together in rows that end in dummies on the body net."""
    name: str
    body: str
    members: dict        # letter: Member
    groups: list         # (name, letters of side A, letters of side B or "" against the end dummies)


# Matched fingers of each cell by net signature; source and drain may swap places
TABLE = {
    "ctb_input_stage": [
        Array("folding sources and tail", "VDD",
              {"A": Member("p", "VBP", "FNL", "VDD", 5), "B": Member("p", "VBP", "FNR", "VDD", 5),
               "T": Member("p", "VBP", "PS", "VDD", 4)},
              [("folding sources", "A", "B"), ("tail against folding sources", "T", "AB")]),
        Array("p pair and switch", "PS",
              {"A": Member("p", "INP", "FPR", "PS", 4), "B": Member("p", "INN", "FPL", "PS", 4),
               "S": Member("p", "VSW", "NT", "PS", 8)},
              [("p pair", "A", "B"), ("switch against p pair", "S", "AB")]),
        Array("n pair", "NS",
              {"A": Member("n", "INP", "FNR", "NS", 4), "B": Member("n", "INN", "FNL", "NS", 4)},
              [("n pair", "A", "B")]),
        Array("bottom mirror", "VSS",
              {"A": Member("n", "M1", "FPL", "VSS", 4), "B": Member("n", "M1", "FPR", "VSS", 4)},
              [("bottom mirror", "A", "B")]),
        Array("n tail mirror", "VSS",
              {"A": Member("n", "NT", "NT", "VSS", 2), "B": Member("n", "NT", "NS", "VSS", 2)},
              [("n tail mirror", "A", "B")]),
    ],
    "ctb_cmrr_stage": [
        Array("tail", "VDD", {"T": Member("p", "VBP", "CT", "VDD", 3)}, [("tail", "T", "")]),
        Array("pair", "CS",
              {"A": Member("p", "X1", "D1", "CS", 4), "B": Member("p", "M1", "N", "CS", 4)},
              [("pair", "A", "B")]),
        Array("cascodes", "VSS",
              {"A": Member("n", "VCS", "D1", "E1", 2), "B": Member("n", "VCS", "N", "NC", 2)},
              [("cascodes", "A", "B")]),
        Array("mirror", "VSS",
              {"A": Member("n", "D1", "E1", "VSS", 2), "B": Member("n", "D1", "NC", "VSS", 2)},
              [("mirror", "A", "B")]),
    ],
}

# matched nets, and the mirror partner of every net that has one
MATCHED_NETS = {
    "ctb_input_stage": [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR")],
    "ctb_cmrr_stage": [("X1", "M1")],
}
PARTNERS = {
    "ctb_input_stage": [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR"), ("X1", "M1")],
    "ctb_cmrr_stage": [("X1", "M1"), ("D1", "N"), ("E1", "NC")],
}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)


class LayoutError(RuntimeError):
    pass


@dataclass
class Finger:
    kind: str
    x: float             # gate centre, um
    y: float
    area: float          # gate area, um2
    gate: str
    ends: tuple          # the two source/drain nets, sorted
    bulk: str
    metal: dict = field(default_factory=dict)   # layer name: um2 over the gate

    def nets(self):
        return (self.gate,) + self.ends

    def matches(self, member):
        return (self.kind == member.kind and self.gate == member.gate
                and self.ends == tuple(sorted((member.drain, member.source))))

    def dummy_on(self, body):
        return self.gate == body and self.ends == (body, body) and self.bulk == body


# fingers from the GDS

def top_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist; run python3 -m layout.core first")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"{path} can't be read: {problem}") from None
    if not layout.has_cell(name):
        raise LayoutError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


class Connectivity:
    """KLayout's net extraction of one cell: wells, diffusion, poly and li up to metal 2."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        l2n = self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        layer = {key: l2n.make_layer(layout.layer(*key), f"{key[0]}_{key[1]}")
                 for key in (NWELL, DNWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, NSDM, PSDM)}
        labels = [l2n.make_text_layer(layout.layer(*key), f"label_{key[0]}_{key[1]}") for key in LABELS]

        gates = layer[POLY] & layer[DIFF]
        everything = kdb.Region(cell.bbox().enlarged(1000))
        self.gates = {"p": gates & layer[NWELL], "n": gates - layer[NWELL]}
        self.sd = {"p": (layer[DIFF] & layer[PSDM]) - layer[POLY], "n": (layer[DIFF] & layer[NSDM]) - layer[POLY]}
        ntap, ptap = layer[TAP] & layer[NSDM], layer[TAP] & layer[PSDM]
        self.wells = {"p": layer[NWELL], "iso": layer[DNWELL] - layer[NWELL],
                      "sub": everything - (layer[NWELL] | layer[DNWELL])}
        l2n.register(self.wells["sub"], "substrate")
        for name, region in (("pgate", self.gates["p"]), ("ngate", self.gates["n"]), ("psd", self.sd["p"]),
                             ("nsd", self.sd["n"]), ("ntap", ntap), ("ptap", ptap), ("iso", self.wells["iso"])):
            l2n.register(region, name)

        conductors = [self.sd["p"], self.sd["n"], ntap, ptap, layer[POLY], layer[LICON], layer[LI], layer[MCON],
                      layer[MET1], layer[VIA], layer[MET2], layer[NWELL], self.wells["iso"], self.wells["sub"]]
        for region in conductors:
            l2n.connect(region)
        for region in (self.sd["p"], self.sd["n"], ntap, ptap, layer[POLY]):
            l2n.connect(region, layer[LICON])
        for lower, upper in ((layer[LICON], layer[LI]), (layer[LI], layer[MCON]), (layer[MCON], layer[MET1]),
                             (layer[MET1], layer[VIA]), (layer[VIA], layer[MET2])):
            l2n.connect(lower, upper)
        l2n.connect(layer[NWELL], ntap)
        l2n.connect(self.wells["iso"], ptap)
        l2n.connect(self.wells["sub"], ptap)
        for text, metal in zip(labels, (LI, MET1, MET2, LI, MET1, MET2)):
            l2n.connect(layer[metal], text)
        l2n.extract_netlist()
        self.layer = layer
        self.metal = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*key))).merged() for name, key in METALS.items()}

    def net(self, region, x, y):
        net = self.l2n.probe_net(region, kdb.DPoint(x, y))
        return None if net is None else (net.name or f"${net.cluster_id}")

    def fingers(self):
        dbu = self.layout.dbu
        found = []
        for kind in ("p", "n"):
            for polygon in self.gates[kind].each_merged():
                box = polygon.bbox()
                if polygon.num_points() != 4 or polygon.area() != box.area():
                    raise LayoutError(f"{self.cell.name}: the gate at {box.center().to_dtype(dbu)} um is not a rectangle")
                x, y = box.center().x * dbu, box.center().y * dbu
                left, right = box.left * dbu, box.right * dbu
                bottom, top = box.bottom * dbu, box.top * dbu
                step = 0.05
                across = [self.net(self.sd[kind], left - step, y), self.net(self.sd[kind], right + step, y)]
                along = [self.net(self.sd[kind], x, bottom - step), self.net(self.sd[kind], x, top + step)]
                ends = across if None not in across else along
                if None in ends:
                    raise LayoutError(f"{self.cell.name}: the gate at ({x:.3f}, {y:.3f}) um has no source or drain")
                gate = self.net(self.layer[POLY], x, y)
                if kind == "p":
                    bulk = self.net(self.wells["p"], x, y)
                else:
                    bulk = self.net(self.wells["iso"], x, y) or self.net(self.wells["sub"], x, y)
                finger = Finger(kind, x, y, box.area() * dbu * dbu, gate, tuple(sorted(ends)), bulk)
                over = kdb.Region(box)
                finger.metal = {name: (metal & over).area() * dbu * dbu for name, metal in self.metal.items()}
                found.append(finger)
        return found


# internal nets named from the schematic

def schematic_devices(cell_name, folder=SCHEMATICS):
    path = Path(folder) / f"{cell_name}.spice"
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    devices = []
    for card in _cards(path.read_text()):
        words = card.split()
        if words[0].lower().startswith("x") and len(words) >= 6 and "fet" in words[5]:
            devices.append(("n" if "nfet" in words[5] else "p", words[2], words[1], words[3]))
    return devices


def name_nets(fingers, devices):
    """{layout net: schematic name}, from the labelled ports inward.

    A device of the schematic with one net not yet named names it, when every finger of its
    kind whose other nets agree has the same layout net there.
    """
    named = {net: net for finger in fingers for net in finger.nets() if net and not net.startswith("$")}
    known = {net: net for net in named}
    changed = True
    while changed:
        changed = False
        for kind, gate, drain, source in devices:
            unknown = {gate, drain, source} - set(known)
            if len(unknown) != 1:
                continue
            name = unknown.pop()
            candidates = set()
            for finger in fingers:
                if finger.kind != kind:
                    continue
                for value in set(finger.nets()):
                    if value in named and named[value] != name:
                        continue
                    guess = {**known, name: value}
                    if finger.gate == guess[gate] and finger.ends == tuple(sorted((guess[drain], guess[source]))):
                        candidates.add(value)
            if len(candidates) == 1:
                value = candidates.pop()
                known[name] = value
                named[value] = name
                changed = True
    return named


def cell_fingers(gds_folder, cell_name, schematic_folder=SCHEMATICS):
    layout, cell = top_cell(Path(gds_folder) / f"{cell_name}.gds", cell_name)
    fingers = Connectivity(layout, cell).fingers()
    if not fingers:
        raise LayoutError(f"{cell_name} has no gates")
    names = name_nets(fingers, schematic_devices(cell_name, schematic_folder))
    for finger in fingers:
        finger.gate = names.get(finger.gate, finger.gate)
        finger.ends = tuple(sorted(names.get(net, net) for net in finger.ends))
        finger.bulk = names.get(finger.bulk, finger.bulk)
    return fingers


# geometry of the matched groups

def rows_of(fingers):
    rows = {}
    for finger in fingers:
        rows.setdefault(round(finger.y / ROW_UM) * ROW_UM, []).append(finger)
    return {y: sorted(row, key=lambda f: f.x) for y, row in rows.items()}


@dataclass
class Found:
    """One array's fingers as the layout has them."""
    members: dict        # letter: [Finger]
    ends: list           # end fingers of every row, outermost first on each side


def find_array(fingers, array, cell_name):
    where = f"{cell_name} {array.name}"
    members = {letter: [f for f in fingers if f.matches(member)] for letter, member in array.members.items()}
    for letter, member in array.members.items():
        if len(members[letter]) != member.count:
            raise LayoutError(f"{where}: {len(members[letter])} fingers have the nets of {letter} "
                              f"(gate {member.gate}, drain {member.drain}, source {member.source}), the table has {member.count}")
    inside = [f for group in members.values() for f in group]
    rows = rows_of(fingers)
    ends = []
    for y in sorted({round(f.y / ROW_UM) * ROW_UM for f in inside}):
        row = rows[y]
        mine = [i for i, f in enumerate(row) if f in inside]
        for f in row[mine[0]:mine[-1] + 1]:
            if f not in inside and not f.dummy_on(array.body):
                raise LayoutError(f"{where}: the finger at ({f.x:.3f}, {f.y:.3f}) um inside the group has gate {f.gate} "
                                  f"and source/drain {f.ends[0]}, {f.ends[1]}, which the table does not list")
        # The end finger is the neighbour beyond the outermost member when it is a copy of the
        # unit within a pitch and a half; otherwise the outermost member is the end finger itself.
        span = row[mine[0]:mine[-1] + 1]
        pitch = min((b.x - a.x for a, b in zip(span, span[1:])), default=math.inf)
        for outer, index in ((mine[0], mine[0] - 1), (mine[-1], mine[-1] + 1)):
            near = (0 <= index < len(row) and abs(row[index].x - row[outer].x) < 1.5 * pitch
                    and abs(row[index].area - row[outer].area) < 0.01 * row[outer].area)
            ends.append(row[index] if near else row[outer])
    return Found(members, ends)


def centroid(fingers):
    area = sum(f.area for f in fingers)
    return sum(f.x * f.area for f in fingers) / area, sum(f.y * f.area for f in fingers) / area


def moment(fingers, centre, axis):
    area = sum(f.area for f in fingers)
    return sum(f.area * ((f.x - centre[0]) ** 2 if axis == "x" else (f.y - centre[1]) ** 2) for f in fingers) / area


def relative(a, b):
    """|a - b| over the larger, in percent; two moments of a single row are both zero."""
    larger = max(abs(a), abs(b))
    return 0.0 if larger < 1e-6 else 100 * abs(a - b) / larger


def image(finger, candidates, centre, other_side):
    """The finger at the mirror-image place about the common centroid, in the same row or across it.

    A finger of the other side is taken first; None when neither place holds a finger.
    """
    places = [(2 * centre[0] - finger.x, finger.y), (2 * centre[0] - finger.x, 2 * centre[1] - finger.y)]
    found = [f for x, y in places for f in candidates if abs(f.x - x) < PLACE_UM and abs(f.y - y) < PLACE_UM]
    return next((f for f in found if f in other_side), found[0] if found else None)


@dataclass
class Comparison:
    name: str
    first: list
    second: list
    reference: str = ""  # what the second side stands for when it is not a side of the group

    def figures(self, cell_name):
        """Centroid distances, relative second moments and metal differences, with a note."""
        a, b = centroid(self.first), centroid(self.second)
        dx, dy = abs(a[0] - b[0]), abs(a[1] - b[1])
        figures = [("centroid_um", dx), ("centroid_um", dy)]
        note = (f"{cell_name} {self.name}: centroids ({a[0]:.4f}, {a[1]:.4f}) and ({b[0]:.4f}, {b[1]:.4f}) um"
                f"{' ' + self.reference if self.reference else ''}, dx {dx:.4f} dy {dy:.4f} um")
        if self.reference:
            return figures, note + "; a single device has no second side for moments or metal"

        centre = centroid(self.first + self.second)
        moments = []
        for axis in ("x", "y"):
            first, second = moment(self.first, centre, axis), moment(self.second, centre, axis)
            figures.append(("moment_pct", relative(first, second)))
            moments.append(f"{axis}2 {first:.3f} and {second:.3f} um2")
        note += ", " + ", ".join(moments)

        # Metal over each finger against its mirror-image finger; where the place is empty,
        # against the other side's mean, and the centroid rows say why.
        everyone = self.first + self.second
        worst = {name: 0.0 for name in METALS}
        for finger in everyone:
            other = self.second if finger in self.first else self.first
            partner = image(finger, everyone, centre, other)
            for name in METALS:
                against = partner.metal[name] if partner else sum(f.metal[name] for f in other) / len(other)
                worst[name] = max(worst[name], abs(finger.metal[name] - against))
        for name in METALS:
            figures.append(("gate_metal_um2", worst[name]))
        note += ", metal over gates " + ", ".join(
            f"{name} {sum(f.metal[name] for f in self.first):.3f}/{sum(f.metal[name] for f in self.second):.3f} um2" for name in METALS)
        return figures, note


def comparisons(found, array):
    for name, first, second in array.groups:
        side_a = [f for letter in first for f in found.members[letter]]
        if second:
            yield Comparison(name, side_a, [f for letter in second for f in found.members[letter]])
        else:
            yield Comparison(name, side_a, found.ends, "against its end dummies")


def layout_figures(fingers, cell_name, table):
    figures, notes = [], []
    for array in table:
        found = find_array(fingers, array, cell_name)
        for comparison in comparisons(found, array):
            more, note = comparison.figures(cell_name)
            figures += more
            notes.append(note)
        for finger in found.ends:
            off = sum(net != array.body for net in finger.nets() + (finger.bulk,))
            figures.append(("end_finger_nets", off))
            if off:
                notes.append(f"{cell_name} {array.name}: the end finger at ({finger.x:.3f}, {finger.y:.3f}) um has gate "
                             f"{finger.gate}, source/drain {finger.ends[0]}, {finger.ends[1]} and bulk {finger.bulk}, "
                             f"not all on {array.body}")
        notes.append(f"{cell_name} {array.name}: {len(found.ends)} end fingers checked on {array.body}")
    return figures, notes


# coupling from the extracted netlist

def spice_value(word):
    match = SPICE_NUMBER.fullmatch(word.strip())
    if not match:
        raise LayoutError(f"capacitor value {word!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def _cards(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_cards(text, cell_name):
    """The cards of the subcircuit, its .subckt line first."""
    inside, found = False, None
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell_name.lower():
            inside, found = True, [card]
        elif keyword == ".ends" and inside:
            return found
        elif inside:
            found.append(card)
    if found is None:
        raise LayoutError(f"the netlist has no subcircuit {cell_name}")
    raise LayoutError(f"the subcircuit {cell_name} has no .ends")


def base_net(node):
    # An "rc" extraction splits a net into NET and its pieces NET__n
    return re.sub(r"__\d+$", "", node).upper()


def couplings(text, cell_name):
    """{(net, net): farads} of every capacitor of the subcircuit, both orders."""
    found = {}
    for card in subcircuit_cards(text, cell_name)[1:]:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise LayoutError(f"{cell_name}: capacitor card {card!r} has no value")
        value = words[3].split("=", 1)[1] if words[3].lower().startswith(("c=", "value=")) else words[3]
        farads = spice_value(value)
        a, b = base_net(words[1]), base_net(words[2])
        if a == b:
            continue
        for key in ((a, b), (b, a)):
            found[key] = found.get(key, 0.0) + farads
    return found


def net_mismatch(first, second):
    """|Ca - Cb| against the larger of 2 % of the larger one and 0.5 fF, so 1 is the limit."""
    return abs(first - second) / max(NET_RELATIVE * max(first, second), NET_FLOOR_F)


def coupling_figures(text, cell_name, matched, partners):
    coupled = couplings(text, cell_name)
    if not coupled:
        raise LayoutError(f"{cell_name} has no capacitor: is this an extracted netlist?")
    mirror = {}
    for a, b in partners:
        mirror[a], mirror[b] = b, a
    figures, notes = [], []
    for a, b in matched:
        for net in (a, b):
            if not any(key[0] == net for key in coupled):
                raise LayoutError(f"no capacitor of {cell_name} touches {net}")
        neighbours = {n for (x, n) in coupled if x == a} | {mirror.get(n, n) for (x, n) in coupled if x == b}
        worst = (0.0, None)
        for n in sorted(neighbours - {a, b}):
            first, second = coupled.get((a, n), 0.0), coupled.get((b, mirror.get(n, n)), 0.0)
            ratio = net_mismatch(first, second)
            figures.append(("net_mismatch", ratio))
            if ratio > 0.5:
                notes.append(f"{cell_name} C({a}, {n}) {first * 1e15:.3f} fF against C({b}, {mirror.get(n, n)}) "
                             f"{second * 1e15:.3f} fF, {ratio:.3f} of the limit")
            worst = max(worst, (ratio, n), key=lambda item: item[0])
        notes.append(f"{cell_name} {a} against {b}: {len(neighbours - {a, b})} neighbours, "
                     f"worst {worst[0]:.3f} of the limit{f' at {worst[1]}' if worst[1] else ''}")
    return figures, notes


# command bench

def measure(gds_folder, netlist, schematic_folder=SCHEMATICS):
    text = Path(netlist).read_text()
    figures, notes = [], []
    for cell_name, table in TABLE.items():
        fingers = cell_fingers(gds_folder, cell_name, schematic_folder)
        more, said = layout_figures(fingers, cell_name, table)
        figures += more
        notes += said
        more, said = coupling_figures(text, cell_name, MATCHED_NETS[cell_name], PARTNERS[cell_name])
        figures += more
        notes += said
    return figures, notes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.measure")
    parser.add_argument("--gds", type=Path, default=GDS_FOLDER, help="folder of CELL.gds")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"), help="extracted netlist (default $SIGNOFF_NETLIST)")
    options = parser.parse_args(arguments)
    if options.netlist is None:
        raise SystemExit("layout.measure: no netlist; give --netlist or run it as a signoff bench")
    if not Path(options.netlist).is_file():
        raise SystemExit(f"layout.measure: {options.netlist} does not exist")

    try:
        figures, notes = measure(options.gds, options.netlist)
    except (LayoutError, OSError) as problem:
        raise SystemExit(f"layout.measure: {problem}") from None

    for note in notes:
        print(f"layout.measure: {note}", file=sys.stderr)
    for name, value in figures:
        if not math.isfinite(value):
            raise SystemExit(f"layout.measure: {name} is not finite")
    print("\n".join(f"{name} = {value:.6f}" for name, value in figures))


if __name__ == "__main__":
    main()
