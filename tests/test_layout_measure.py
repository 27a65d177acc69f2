from pathlib import Path

import gdstk
import pytest

from layout import core
from layout.measure import (TABLE, Array, LayoutError, Member, cell_fingers, coupling_figures, layout_figures, main,
                            spice_value)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETS = CASES / "layout_nets.spice"

PITCH = 7.0
ROW_HEIGHT = 15.0
WIDTH = 4.0
LENGTH = 2.0

# letter: (gate, drain, source); "D" is a dummy on the substrate's net
WIRING = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S"), "D": ("VSS", "VSS", "VSS")}


def pad(cell, layer_stack, x, y, net):
    """A contact from a lower layer up to a labelled metal-1 pad."""
    for layer, half in layer_stack:
        cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.Label(net, (x, y), layer=68, texttype=5))


def contact(cell, x, y, net):
    pad(cell, [((66, 44), 0.085), ((67, 20), 0.2), ((67, 44), 0.085), ((68, 20), 0.2)], x, y, net)


def draw(path, rows, wiring=None, metal=(), labels=None, short=()):
    """NMOS fingers on the substrate, one a letter, rows from the bottom up, each net on its own labelled pads.

    wiring maps (row, column) to a letter whose nets that finger gets, in place of the letter drawn there;
    labels writes the drawn letters as text on layer 250, as a script might; fingers at the
    places in short get half the gate length.
    """
    wiring = wiring or {}
    cell = gdstk.Cell("pairs")
    for row, pattern in enumerate(rows):
        y = row * ROW_HEIGHT
        for column, letter in enumerate(pattern):
            x = column * PITCH
            gate, drain, source = WIRING[wiring.get((row, column), letter)]
            length = LENGTH / 2 if (row, column) in short else LENGTH
            cell.add(gdstk.rectangle((x - LENGTH / 2 - 1, y - WIDTH / 2), (x + LENGTH / 2 + 1, y + WIDTH / 2), layer=65, datatype=20))
            cell.add(gdstk.rectangle((x - LENGTH / 2 - 1.2, y - WIDTH / 2 - 0.2), (x + LENGTH / 2 + 1.2, y + WIDTH / 2 + 0.2),
                                     layer=93, datatype=44))
            cell.add(gdstk.rectangle((x - length / 2, y - WIDTH / 2 - 0.5), (x + length / 2, y + WIDTH / 2 + 1.2), layer=66, datatype=20))
            contact(cell, x, y + WIDTH / 2 + 0.8, gate)
            contact(cell, x - LENGTH / 2 - 0.5, y, source)
            contact(cell, x + LENGTH / 2 + 0.5, y, drain)
            if labels:
                cell.add(gdstk.Label(letter, (x, y), layer=250, texttype=0))
    # substrate tap on VSS
    x, y = -2 * PITCH, 0.0
    cell.add(gdstk.rectangle((x - 1, y - 1), (x + 1, y + 1), layer=65, datatype=44))
    cell.add(gdstk.rectangle((x - 1.2, y - 1.2), (x + 1.2, y + 1.2), layer=94, datatype=20))
    contact(cell, x, y, "VSS")
    for box in metal:
        cell.add(gdstk.rectangle(*box, layer=68, datatype=20))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def fingers(tmp_path, rows, **options):
    draw(tmp_path / "pairs.gds", rows, **options)
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / "pairs.spice").write_text("* test cell\n.subckt pairs GA GB DA DB S VSS\n.ends pairs\n")
    return cell_fingers(tmp_path, "pairs", tmp_path / "cells")


def pair_table(first="A", second="B", count=None):
    members = {"A": Member("n", "GA", "DA", "S", count or 0), "B": Member("n", "GB", "DB", "S", count or 0)}
    return [Array("pair", "VSS", members, [("pair", first, second)])]


def figures(tmp_path, rows, first="A", second="B", **options):
    found = fingers(tmp_path, rows, **options)
    count = sum(row.count("A") for row in rows)
    result, _ = layout_figures(found, "pairs", pair_table(first, second, count))
    named = {}
    for name, value in result:
        named.setdefault(name, []).append(value)
    return named


# centroids and second moments
@pytest.mark.parametrize("rows, dx, dy", [
    (["DABBAD", "DBAABD"], 0.0, 0.0),
    (["DABABD", "DBABAD"], 0.0, 0.0),
    (["DAABBD"], 2 * PITCH, 0.0),
    (["DAAABD", "DBBBAD"], 0.0, ROW_HEIGHT / 2),
])
@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_centroid(tmp_path, rows, dx, dy, order):
    found = figures(tmp_path, rows, *order)
    assert found["centroid_um"] == pytest.approx([dx, dy], abs=1e-6)


def test_balanced_row_passes_moments(tmp_path):
    assert max(figures(tmp_path, ["DABBABAABD"])["moment_pct"]) < 1


def test_one_row_fails_moments(tmp_path):
    found = figures(tmp_path, ["DABBAD"])
    assert found["centroid_um"] == pytest.approx([0, 0], abs=1e-6)
    assert found["moment_pct"][0] > 1


def test_wiring_swap_with_places_kept(tmp_path):
    # the first A and B of the top row exchange nets while the drawn letters stay as labels
    found = figures(tmp_path, ["DABBAD", "DBAABD"], wiring={(1, 1): "A", (1, 2): "B"}, labels=True)
    assert max(found["centroid_um"]) > 0.01


# metal over gates
def test_correct_mirrored_pair_passes(tmp_path):
    found = figures(tmp_path, ["DABBAD", "DBAABD"])
    assert max(found["centroid_um"]) < 0.01
    assert max(found["moment_pct"]) < 1
    assert max(found["gate_metal_um2"]) < 0.05
    assert max(found["end_finger_nets"]) == 0


def test_one_sided_metal_fails(tmp_path):
    # 0.14 um wide metal-1 wire 10 um long across one A finger only
    x = PITCH
    found = figures(tmp_path, ["DABBAD", "DBAABD"], metal=[((x - 0.07, -5), (x + 0.07, 5))])
    assert max(found["gate_metal_um2"]) > 0.05


def test_mirrored_metal_passes(tmp_path):
    # the same wire over the A finger and over its mirror-image B finger, across the centre
    wires = [((PITCH - 0.07, -5), (PITCH + 0.07, 5)), ((4 * PITCH - 0.07, ROW_HEIGHT - 5), (4 * PITCH + 0.07, ROW_HEIGHT + 5))]
    assert max(figures(tmp_path, ["DABBAD", "DBAABD"], metal=wires)["gate_metal_um2"]) < 0.05


# end fingers
def test_end_dummy_swapped_with_its_neighbour_fails(tmp_path):
    found = figures(tmp_path, ["DABBAD", "DBAABD"], wiring={(0, 0): "A", (0, 1): "D"})
    assert max(found["end_finger_nets"]) > 0


def test_end_dummy_of_another_size_fails(tmp_path):
    assert max(figures(tmp_path, ["DABBAD", "DBAABD"], short={(0, 0)})["end_finger_nets"]) > 0


def test_row_without_dummies_fails(tmp_path):
    assert max(figures(tmp_path, ["ABBA", "BAAB"])["end_finger_nets"]) > 0


# the table against the layout
def test_unknown_finger_inside_a_group(tmp_path):
    found = fingers(tmp_path, ["DABBAD", "DBAABD"])
    inner = next(f for f in found if f.gate == "GA" and abs(f.x - 2 * PITCH) < 0.1)
    inner.gate = "GX"
    table = pair_table(count=4)
    table[0].members["A"].count = 3
    with pytest.raises(LayoutError, match="which the table does not list"):
        layout_figures(found, "pairs", table)


def test_wrong_count(tmp_path):
    found = fingers(tmp_path, ["DABBAD", "DBAABD"])
    with pytest.raises(LayoutError, match="the table has 3"):
        layout_figures(found, "pairs", pair_table(count=3))


def test_missing_side(tmp_path):
    found = fingers(tmp_path, ["DAAAAD"])
    with pytest.raises(LayoutError, match="0 fingers have the nets of B"):
        layout_figures(found, "pairs", pair_table(count=4))


# coupling per neighbour
def test_neighbour_that_differs_fails():
    result, notes = coupling_figures(NETS.read_text(), "neighbour_differs", [("INP", "INN")], [("INP", "INN")])
    assert max(value for _, value in result) > 1
    assert any("VSW" in note for note in notes)


def test_own_drain_straps_pass():
    partners = [("INP", "INN"), ("FPL", "FPR")]
    result, _ = coupling_figures(NETS.read_text(), "own_drain", [("INP", "INN"), ("FPL", "FPR")], partners)
    assert max(value for _, value in result) < 1
    # the same neighbour on both sides would fail this layout
    same, _ = coupling_figures(NETS.read_text(), "own_drain", [("INP", "INN")], [])
    assert max(value for _, value in same) > 1


def test_net_without_capacitor():
    with pytest.raises(LayoutError, match="touches FNL"):
        coupling_figures(NETS.read_text(), "neighbour_differs", [("FNL", "FNR")], [])


@pytest.mark.parametrize("word, farads", [
    ("2.5f", 2.5e-15), ("1fF", 1e-15), (".5p", 0.5e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3),
    ("2meg", 2e6), ("1e-15", 1e-15), ("1.5E-12", 1.5e-12), ("2e-3p", 2e-15),
])
def test_spice_value(word, farads):
    assert spice_value(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["", "abc", "1.2.3f", "2.5ff3", "f", "1e", "{c}"])
def test_garbled_value(word):
    with pytest.raises(LayoutError):
        spice_value(word)


# command bench on the drawn core
@pytest.fixture
def drawn(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(core, "OUT", str(tmp_path))
    core.input_stage()
    core.cmrr_stage()
    return tmp_path


def test_bench_on_drawn_core(drawn, capsys):
    main(["--gds", str(drawn), "--netlist", str(NETS)])
    lines = capsys.readouterr().out.split("\n")
    found = {}
    for line in filter(None, lines):
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    groups = sum(len(array.groups) for table in TABLE.values() for array in table)
    assert len(found["centroid_um"]) == 2 * groups
    assert max(found["centroid_um"]) < 0.01
    assert max(found["moment_pct"]) < 1
    assert max(found["gate_metal_um2"]) < 0.05
    assert max(found["end_finger_nets"]) == 0
    assert 0 < max(found["net_mismatch"]) < 1


def test_bench_without_gds(drawn):
    (drawn / "ctb_cmrr_stage.gds").unlink()
    with pytest.raises(SystemExit, match="ctb_cmrr_stage.gds does not exist"):
        main(["--gds", str(drawn), "--netlist", str(NETS)])


def test_bench_without_extraction(drawn, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="does not exist"):
        main(["--gds", str(drawn), "--netlist", str(tmp_path / "absent.spice")])
    with pytest.raises(SystemExit, match="no netlist"):
        main(["--gds", str(drawn)])
