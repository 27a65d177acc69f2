"""Centroids of the matched groups from the GDS, and the wiring capacitance of matched nets from the extraction."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

DIFFUSION = (65, 20)
POLY = (66, 20)
FINGER_LABEL = (250, 0)

NET_RELATIVE = 0.02
NET_FLOOR_F = 0.5e-15

GDS_FOLDER = Path("build/layout")

# A group is (A names, B names), compared as the gate-area centroids of the two unions
GROUPS = {
    "ctb_input_stage": [
        (("xmp1",), ("xmp2",)),
        (("xmn1",), ("xmn2",)),
        (("xmp3",), ("xmp4",)),
        (("xmn3",), ("xmn4",)),
        (("xmsw1", "xmsw2"), ("xmp1", "xmp2")),
    ],
    "ctb_cmrr_stage": [
        (("xmc1",), ("xmc2",)),
        (("xmc3",), ("xmc4",)),
    ],
}

NET_PAIRS = {
    "ctb_input_stage": [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR")],
    "ctb_cmrr_stage": [("X1", "M1")],
}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)


class LayoutError(RuntimeError):
    pass


@dataclass
class Gates:
    area: float
    x: float
    y: float
    fingers: int


# gates from the GDS

def _polygon_centroid(points):
    x, y = points[:, 0], points[:, 1]
    x_next, y_next = x.take(range(1, len(x) + 1), mode="wrap"), y.take(range(1, len(y) + 1), mode="wrap")
    cross = x * y_next - x_next * y
    area = cross.sum() / 2
    if area == 0:
        raise LayoutError("a gate polygon has no area")
    return abs(area), (((x + x_next) * cross).sum() / (6 * area)), (((y + y_next) * cross).sum() / (6 * area))


def top_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist; run python3 -m layout.core first")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as problem:
        raise LayoutError(f"{path} can't be read: {problem}") from None
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LayoutError(f"{path} has no cell {name} (only {', '.join(cell.name for cell in library.cells) or 'none'})")


def gates_by_name(cell):
    """{label text: Gates} of every labelled finger. The label names the finger, the gate rectangle under it gives the area."""
    diffusion = cell.get_polygons(layer=DIFFUSION[0], datatype=DIFFUSION[1])
    poly = cell.get_polygons(layer=POLY[0], datatype=POLY[1])
    gates = gdstk.boolean(poly, diffusion, "and") if diffusion and poly else []
    labels = cell.get_labels(layer=FINGER_LABEL[0], texttype=FINGER_LABEL[1])
    if not labels:
        raise LayoutError(f"{cell.name} has no finger labels on layer {FINGER_LABEL[0]}/{FINGER_LABEL[1]}")

    totals, owners = {}, {}
    for label in labels:
        name = label.text.strip().lower()
        under = [index for index, gate in enumerate(gates) if gate.contain(label.origin)]
        where = f"label {label.text} at ({label.origin[0]:g}, {label.origin[1]:g}) um in {cell.name}"
        if not under:
            raise LayoutError(f"{where} sits on no gate (poly {POLY[0]}/{POLY[1]} over diffusion {DIFFUSION[0]}/{DIFFUSION[1]})")
        if len(under) > 1:
            raise LayoutError(f"{where} sits on {len(under)} gates")
        if under[0] in owners:
            raise LayoutError(f"{where} sits on the gate already labelled {owners[under[0]]}")
        owners[under[0]] = label.text

        area, x, y = _polygon_centroid(gates[under[0]].points)
        total = totals.setdefault(name, Gates(0.0, 0.0, 0.0, 0))
        total.x = (total.x * total.area + x * area) / (total.area + area)
        total.y = (total.y * total.area + y * area) / (total.area + area)
        total.area += area
        total.fingers += 1
    return totals


def union(gates, names, cell_name):
    missing = [name for name in names if name not in gates]
    if missing:
        raise LayoutError(f"{cell_name} has no labelled finger of {', '.join(missing)}")
    area = sum(gates[name].area for name in names)
    return Gates(area, sum(gates[name].x * gates[name].area for name in names) / area,
                 sum(gates[name].y * gates[name].area for name in names) / area, sum(gates[name].fingers for name in names))


@dataclass
class Comparison:
    first: Gates
    second: Gates

    @property
    def dx(self):
        return abs(self.first.x - self.second.x)

    @property
    def dy(self):
        return abs(self.first.y - self.second.y)


def compare_group(gates, first, second, cell_name=""):
    return Comparison(union(gates, first, cell_name), union(gates, second, cell_name))


# capacitance from the extracted netlist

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


def _on_net(node, net):
    # An "rc" extraction splits a net into NET and its pieces NET__n
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def net_capacitance(text, cell_name, nets):
    """{net: farads} summed over every capacitor of the subcircuit that touches the net."""
    cards = subcircuit_cards(text, cell_name)
    nodes = {node.lower() for card in cards for node in card.split()[1:]}
    total = {}
    for net in nets:
        if not any(_on_net(node, net) for node in nodes):
            raise LayoutError(f"{cell_name} has no net {net}")
        total[net] = 0.0
    touched = dict.fromkeys(nets, 0)
    for card in cards[1:]:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise LayoutError(f"{cell_name}: capacitor card {card!r} has no value")
        value = words[3].split("=", 1)[1] if words[3].lower().startswith(("c=", "value=")) else words[3]
        farads = spice_value(value)
        for net in nets:
            if _on_net(words[1], net) or _on_net(words[2], net):
                total[net] += farads
                touched[net] += 1
    if bare := [net for net in nets if not touched[net]]:
        raise LayoutError(f"no capacitor of {cell_name} touches {', '.join(bare)}: is this an extracted netlist?")
    return total


def net_mismatch(first, second):
    """|Ca - Cb| against the larger of 2 % of the larger one and 0.5 fF, so 1 is the limit."""
    return abs(first - second) / max(NET_RELATIVE * max(first, second), NET_FLOOR_F)


# command bench

def measure(gds_folder, netlist):
    text = Path(netlist).read_text()
    figures, notes = [], []
    for cell_name, groups in GROUPS.items():
        gates = gates_by_name(top_cell(Path(gds_folder) / f"{cell_name}.gds", cell_name))
        for first, second in groups:
            found = compare_group(gates, first, second, cell_name)
            a, b = found.first, found.second
            figures += [("centroid_um", found.dx), ("centroid_um", found.dy)]
            notes.append(f"{cell_name} {'+'.join(first)} against {'+'.join(second)}: "
                         f"A ({a.x:.4f}, {a.y:.4f}) um {a.area:.2f} um2 in {a.fingers} fingers, "
                         f"B ({b.x:.4f}, {b.y:.4f}) um {b.area:.2f} um2 in {b.fingers} fingers, "
                         f"dx {found.dx:.4f} um, dy {found.dy:.4f} um")

        pairs = NET_PAIRS[cell_name]
        farads = net_capacitance(text, cell_name, [net for pair in pairs for net in pair])
        for first, second in pairs:
            ratio = net_mismatch(farads[first], farads[second])
            figures.append(("net_mismatch", ratio))
            notes.append(f"{cell_name} {first} against {second}: {farads[first] * 1e15:.3f} fF and "
                         f"{farads[second] * 1e15:.3f} fF, {ratio:.3f} of the limit")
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
