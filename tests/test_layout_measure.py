from pathlib import Path

import gdstk
import pytest

from layout.measure import (GROUPS, LayoutError, compare_group, gates_by_name, main, net_capacitance, net_mismatch,
                            spice_value, top_cell)

CASES = Path(__file__).resolve().parent / "cases"
NETS = CASES / "layout_nets.spice"

PITCH = 7.0
ROW_HEIGHT = 15.0
WIDTH = 4.0
LENGTH = 2.0
ORIGIN = (3.1, -2.2)


def draw(path, cell_name, rows, names=None, label_shift=(0.0, 0.0)):
    """One finger a letter, rows from the bottom up. Letters map to label texts through names; "D" is a dummy."""
    names = names or {"A": "xma", "B": "xmb"}
    cell = gdstk.Cell(cell_name)
    for row, pattern in enumerate(rows):
        y = ORIGIN[1] + row * ROW_HEIGHT
        cell.add(gdstk.rectangle((ORIGIN[0] - 1.5, y - WIDTH / 2), (ORIGIN[0] + (len(pattern) - 1) * PITCH + 1.5, y + WIDTH / 2),
                                 layer=65, datatype=20))
        for column, letter in enumerate(pattern):
            x = ORIGIN[0] + column * PITCH
            cell.add(gdstk.rectangle((x - LENGTH / 2, y - WIDTH / 2 - 0.5), (x + LENGTH / 2, y + WIDTH / 2 + 0.5), layer=66, datatype=20))
            if letter != "D":
                cell.add(gdstk.Label(names[letter], (x + label_shift[0], y + label_shift[1]), layer=250, texttype=0))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def gates(tmp_path, rows, **options):
    return gates_by_name(top_cell(draw(tmp_path / "cell.gds", "cell", rows, **options), "cell"))


# centroids
@pytest.mark.parametrize("rows, dx, dy", [
    (["D A B B A D"], 0.0, 0.0),
    (["A B B A", "B A A B"], 0.0, 0.0),
    (["A A B B"], 2 * PITCH, 0.0),
    (["A A A B", "B B B A"], 0.0, ROW_HEIGHT / 2),
    (["A A B B", "A A B B"], 2 * PITCH, 0.0),
])
@pytest.mark.parametrize("order", [("xma", "xmb"), ("xmb", "xma")])
def test_centroid(tmp_path, rows, dx, dy, order):
    found = gates(tmp_path, [row.replace(" ", "") for row in rows])
    comparison = compare_group(found, (order[0],), (order[1],))
    assert comparison.dx == pytest.approx(dx, abs=1e-9)
    assert comparison.dy == pytest.approx(dy, abs=1e-9)


def test_gate_area_and_fingers(tmp_path):
    found = gates(tmp_path, ["DAABBD"])
    assert found["xma"].fingers == 2
    assert found["xma"].area == pytest.approx(2 * WIDTH * LENGTH)
    assert found["xma"].x == pytest.approx(ORIGIN[0] + 1.5 * PITCH)
    assert found["xma"].y == pytest.approx(ORIGIN[1])


def test_union_of_groups(tmp_path):
    names = {"A": "xmsw1", "B": "xmp1", "C": "xmp2", "E": "xmsw2"}
    found = gates(tmp_path, ["AEBCBCAE"], names=names)
    comparison = compare_group(found, ("xmsw1", "xmsw2"), ("xmp1", "xmp2"))
    assert comparison.dx == pytest.approx(0.0, abs=1e-9)
    assert compare_group(found, ("xmsw1",), ("xmsw2",)).dx == pytest.approx(PITCH)


# layout errors
def test_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        top_cell(tmp_path / "absent.gds", "cell")


def test_label_on_no_gate(tmp_path):
    with pytest.raises(LayoutError, match="no gate"):
        gates(tmp_path, ["ABBA"], label_shift=(PITCH / 2, 0.0))


def test_group_without_fingers(tmp_path):
    found = gates(tmp_path, ["DAAD"])
    with pytest.raises(LayoutError, match="xmb"):
        compare_group(found, ("xma",), ("xmb",))


# net capacitance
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


@pytest.mark.parametrize("first, second", [("INP", "INN"), ("INN", "INP")])
def test_net_pair(first, second):
    farads = net_capacitance(NETS.read_text(), "ctb_input_stage", [first, second])
    assert farads["INP"] == pytest.approx(2.6e-15)
    assert farads["INN"] == pytest.approx(2.5e-15)
    assert net_mismatch(farads[first], farads[second]) == pytest.approx(0.1 / 0.5)


def test_nets_of_both_cells():
    text = NETS.read_text()
    farads = net_capacitance(text, "ctb_input_stage", ["FPL", "FPR", "FNL", "FNR"])
    assert farads == pytest.approx({"FPL": 1e-12, "FPR": 1.01e-12, "FNL": 7e-15, "FNR": 7.2e-15})
    assert net_mismatch(farads["FPR"], farads["FPL"]) == pytest.approx(0.01 / (0.02 * 1.01))
    assert net_capacitance(text, "ctb_cmrr_stage", ["M1", "X1"]) == pytest.approx({"X1": 1.5e-15, "M1": 1.2e-15})


def test_missing_net():
    with pytest.raises(LayoutError, match="no net FNX"):
        net_capacitance(NETS.read_text(), "ctb_input_stage", ["FNL", "FNX"])


def test_net_without_capacitor():
    with pytest.raises(LayoutError, match="VCN"):
        net_capacitance(NETS.read_text(), "ctb_input_stage", ["VCN"])


def test_garbled_netlist(tmp_path):
    text = NETS.read_text().replace("Cw3 FPL VSS 1p", "Cw3 FPL VSS 1p0")
    with pytest.raises(LayoutError, match="1p0"):
        net_capacitance(text, "ctb_input_stage", ["INP", "INN"])


# command bench
def draw_core(folder):
    """Both cells with every group drawn common-centroid in one row."""
    for cell_name, groups in GROUPS.items():
        names = sorted({name for group in groups for side in group for name in side})
        letters = "ABCEFGHIJKLMNOPQRSTUVWXYZ"[:len(names)]
        row = "".join(letters) + "".join(reversed(letters))
        draw(folder / f"{cell_name}.gds", cell_name, [row], names=dict(zip(letters, names)))


def test_bench(tmp_path, capsys):
    draw_core(tmp_path)
    main(["--gds", str(tmp_path), "--netlist", str(NETS)])
    lines = capsys.readouterr().out.split("\n")
    figures = [line.split(" = ") for line in lines if line]
    assert len(figures) == len(lines) - 1
    centroids = [float(value) for name, value in figures if name == "centroid_um"]
    nets = [float(value) for name, value in figures if name == "net_mismatch"]
    assert centroids == [0.0] * 14
    assert nets == pytest.approx([0.2, 0.01 / 0.0202, 0.4, 0.6], abs=1e-6)


def test_bench_without_gds(tmp_path):
    draw_core(tmp_path)
    (tmp_path / "ctb_cmrr_stage.gds").unlink()
    with pytest.raises(SystemExit, match="ctb_cmrr_stage.gds does not exist"):
        main(["--gds", str(tmp_path), "--netlist", str(NETS)])
