"""Datasheet plots and results table, drawn from the sign-off runs."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import shutil
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import gdstk
import numpy as np
from matplotlib.figure import Figure
from PIL import Image

from ctb.trim import LOOSE_MV, TIGHT_MV
from layout.measure import LayoutError
from layout.plot import LAYERS, draw, top_cell

ROOT = Path(__file__).resolve().parent.parent
RUN_FOLDER = Path("build/signoff/cooltrimbuffer")
CORE_FOLDER = Path("build/signoff/ctb_core")
OUTPUT_FOLDER = Path("doc")
RAMP_TABLE = Path("build/ramp/levels.csv")
DOCUMENTS = (Path("README.md"), Path("doc/datasheet.md"))

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SWEEP_COLUMNS = ("input_v", "output_v")
RAMP_COLUMNS = ("level", "input_v", "worst_27c_mv", "worst_m20c_mv", "worst_85c_mv")
RAMP_LEVELS = 1024

# 0/1 rows: the bench figure printed beside each, and the bound that the 0/1 figure stands for
COMPANIONS = {
    "trim.within_0p9mv": ("residual_mv", TIGHT_MV),
    "trim.within_2p5mv": ("residual_mv", LOOSE_MV),
}
SOURCE_OF_BENCH = {"model": "model"}
SOURCE_OF_FIGURE = {"layout.centroid_um": "drawn layout", "layout.moment_pct": "drawn layout",
                    "layout.gate_metal_um2": "drawn layout", "layout.end_finger_nets": "drawn layout"}
PLOT_CORNER = "tt"
LOADS = {"1": "ladder", "0": "10 pF"}
STEP_V = 1.0
SETTLE_BAND_V = 2e-3
SETTLE_FINAL_S = 19.9e-6
SETTLE_STEPS = 6
MIM_FF_PER_UM2 = 2.0
AREA_BUDGETS_UM = {"ctb_input_stage": (100, 100), "ctb_cmrr_stage": (40, 50)}

# residual tolerance against the printed figure: 4 decimals in mV, plus the csv's rounding
RESIDUAL_CHECK_MV = 0.003
SETTLE_CHECK_US = 0.01

SHORT_NAMES = {
    "function_typical": "Staircase error at typical, codes zero",
    "function_corners": "Staircase error at every corner, codes zero",
    "pretrim_offset_p": "Offset of the p pair before trim, at 0.5 V",
    "pretrim_offset_n": "Offset of the n pair before trim, at VDD-0.5 V",
    "residual_27c": "Offset after trim at 27 C, 4.5 V and 5.5 V",
    "residual_temperature": "Offset after trim at -20 C and 85 C with the 27 C codes",
    "gain_error": "Gain error after trim, offset removed",
    "settling": "Settling to 0.2 % after 1 V steps",
    "phase_margin": "Phase margin across the input range",
    "gain_margin": "Gain margin across the input range",
    "peaking": "Closed-loop peaking at the crossover",
    "inner_phase_margin": "Phase margin of the return ratio at N, at rest and slewing",
    "inner_gain_margin": "Gain margin of the return ratio at N, at rest and slewing",
    "ringing": "Ringing while OUT slews, every edge",
    "full_swing_settling": "Settling to 0.2 % after full-swing steps",
    "quiescent": "Largest supply current over the input range, trim DACs included",
    "model_agreement": "Model residual against the transistors",
    "dac_tracking": "Trim DAC split against the tail split, full scale",
    "noise": "Output noise, 100 Hz to 1 MHz",
    "cmrr": "DC CMRR in each pair's own range",
    "dac_step_typical": "Trim step at typical",
    "dac_step_corners": "Trim step at every corner",
    "dac_range_typical": "Trim range at typical",
    "dac_range_corners": "Trim range at every corner",
    "dac_monotonic": "Smallest trim step over the mean step",
    "core_pretrim_offset": "Offset before trim of the drawn core alone",
    "layout_centroid": "Centroid distance of every matched group",
    "layout_matched_nets": "Coupling mismatch of matched nets per neighbour, of its allowance",
    "layout_moments": "Second moments of both sides of every matched group",
    "layout_gate_metal": "Metal over a matched gate against its mirror image",
    "layout_end_fingers": "End fingers off their well's body net",
}
UNIT_WORDS = {"deg": "degrees"}

BEGIN_PASTE = "<!-- results: pasted from doc/results.md by python3 -m ctb.plots, do not edit -->"
END_PASTE = "<!-- end of results -->"

WIDTH_IN = 7.6
DPI = 110
COLOURS = 128


class DataError(RuntimeError):
    pass


# values.csv and the places in it

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Place:
    corner: str
    at: tuple
    sample: int | None
    samples: int | None

    @property
    def folder(self):
        """Run folder of this place, as signoff names it."""
        name = self.corner + "".join(f"_{key}_{value}" for key, value in self.at)
        return name if self.sample is None else f"{name}_sample_{self.sample}"

    def value_of(self, key):
        return dict(self.at).get(key)


def read_values(text, name="values.csv"):
    """Values of every row, in file order."""
    reader = csv.DictReader(io.StringIO(text))
    missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DataError(f"{name} has no column {', '.join(missing)}")
    rows = {}
    for line, record in enumerate(reader, start=2):
        row = (record["row"] or "").strip()
        if not row or record["where"] is None:
            raise DataError(f"{name} line {line} is incomplete")
        try:
            number = float(record["value"])
        except (TypeError, ValueError):
            raise DataError(f"{name} line {line}: row {row} has the value {record['value']!r}") from None
        if not math.isfinite(number):
            raise DataError(f"{name} line {line}: row {row} has the value {number}")
        rows.setdefault(row, []).append(Value(row, record["where"].strip(), number, record["unit"] or "", record["netlist"] or ""))
    return rows


def parse_place(text):
    """'tt temp=27 vdd=4.5 sample 46' or 'ss_cold ladder=0' or 'tt temp=-20, mean of 50 samples'."""
    head, comma, tail = text.partition(",")
    samples = None
    if comma:
        match = re.fullmatch(r"\s*mean of (\d+) samples\s*", tail)
        if not match:
            raise DataError(f"unreadable place {text!r}")
        samples = int(match[1])
    tokens = head.split()
    if not tokens:
        raise DataError("a value has no place")
    at, sample, index = [], None, 1
    while index < len(tokens):
        if tokens[index] == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        key, equals, value = tokens[index].partition("=")
        if not equals or not key or not value:
            raise DataError(f"unreadable place {text!r}")
        at.append((key, value))
        index += 1
    return Place(tokens[0], tuple(at), sample, samples)


def place_words(place, corner=True):
    words = [place.corner] if corner else []
    for key, value in place.at:
        if key == "temp":
            words.append(f"{value} C")
        elif key == "vdd":
            words.append(f"{value} V")
        elif key == "ladder" and value in LOADS:
            words.append(LOADS[value])
        else:
            words.append(f"{key} {value}")
    if place.sample is not None:
        words.append(f"sample {place.sample}")
    return ", ".join(words)


# worst figure of a row

def margin(value, low, high):
    """Distance from the value to the nearer limit, negative beyond it."""
    distances = [value - low] if low is not None else []
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise DataError("a row has neither a min nor a max")
    return min(distances)


def worst(values, low, high):
    """The value nearest to or furthest beyond its limits. Ties keep the first."""
    if not values:
        raise DataError("no values to choose from")
    return min(values, key=lambda value: margin(value.value, low, high))


def meets(value, low, high):
    return margin(value, low, high) >= 0


# runs and configurations

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    statistic: str | None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Run:
    folder: Path
    name: str
    command: str
    finished: datetime
    verdict: str
    report: dict
    values: dict
    extracted: bool

    @property
    def label(self):
        return f"{self.command}, {self.finished.day} {self.finished:%B %Y}"

    def item(self, name):
        items = self.report.get("checks", {}).get("spec", {}).get("items", [])
        return next((item for item in items if item.get("name") == name), None)

    def check_input(self, relative):
        """Fail unless a project file is the one that this run read."""
        recorded = self.report.get("inputs", {}).get(str(relative))
        if recorded is None:
            raise DataError(f"{self.folder}/report.json does not list {relative} among the run's inputs")
        path = ROOT / relative
        if not path.is_file():
            raise DataError(f"{path} is missing")
        if hashlib.sha256(path.read_bytes()).hexdigest() != recorded:
            raise DataError(f"{relative} has changed since {self.label}; run the sign-off again")
        return path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise DataError(f"{path} can't be read: {problem.strerror}") from None


def load_run(folder):
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(read_text(report_path))
    except json.JSONDecodeError as problem:
        raise DataError(f"{report_path} is not JSON: {problem}") from None
    for key in ("name", "verdict", "checks", "figures", "inputs"):
        if key not in report:
            raise DataError(f"{report_path} has no '{key}'")
    verdict = str(report["verdict"])
    if verdict in ("PARTIAL", "ERROR") or report.get("not_run"):
        raise DataError(f"{folder} holds a partial run (verdict {verdict}); the table needs a whole 'signoff run'")
    command = f"signoff run signoff/{report['name']}.toml" + (" --release" if report.get("release") else "")
    finished = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    values = read_values(read_text(folder / "spec" / "values.csv"), str(folder / "spec" / "values.csv"))
    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise DataError(f"{folder}/netlists holds no netlist")
    extracted = any(not path.name.endswith(".schematic.spice") and "extracted" in read_text(path).split("\n", 1)[0]
                    for path in netlists)
    return Run(folder, report["name"], command, finished, verdict, report, values, extracted)


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as problem:
        raise DataError(f"{path} is not TOML: {problem}") from None


def load_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    config = read_toml(path)
    if "include" in config:
        included = read_toml(ROOT / config["include"])
        for key in ("spec", "bench", "corner"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def rows_of(config):
    rows = []
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DataError(f"a [[spec]] entry has no name or figure: {spec}")
        if "min" not in spec and "max" not in spec:
            raise DataError(f"row {spec['name']} has neither min nor max")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        bool(spec.get("stretch", False)), spec.get("statistic")))
    return rows


def corner_vdd(config, corner):
    for entry in config.get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise DataError(f"corner {corner} is not defined in the configuration")


def figures_of_log(path):
    """Every 'name = number' line of a bench log, in order."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            continue
    return figures


def one_figure(path, name):
    found = figures_of_log(path).get(name, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise DataError(f"{path} should print {name} once, and prints {len(found)} readable values")
    return found[0]


# words of the table

def number(value):
    text = f"{value:.4g}"
    return "0" if text in ("0", "-0") else text


def with_unit(text, unit):
    unit = UNIT_WORDS.get(unit, unit)
    return f"{text} {unit}" if unit else text


def percent(share):
    return f"{share * 100:.4g} %"


def limit_words(row):
    if row.figure in COMPANIONS:
        if row.low is None or row.high is not None:
            raise DataError(f"row {row.name} judges a share of samples and needs a min alone")
        return f"{percent(row.low)} of samples within {COMPANIONS[row.figure][1]:g} mV"
    if row.low is not None and row.high is not None:
        if math.isclose(row.low, -row.high):
            return with_unit(f"within {row.high:g}", row.unit)
        return with_unit(f"{row.low:g} to {row.high:g}", row.unit)
    if row.low is not None:
        return with_unit(f"{row.low:g}", row.unit) + " or more"
    return with_unit(f"{row.high:g}", row.unit) + " or less"


@dataclass
class Line:
    row: str
    figure: str
    limit: str
    worst: str
    place: str
    source: str
    status: str


def source_of(run, bench, figure=None):
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if figure in SOURCE_OF_FIGURE:
        return SOURCE_OF_FIGURE[figure]
    return "extracted" if run.extracted else "schematic"


def sample_folders(run, row, value):
    """Run folders of the samples behind one mean of a 0/1 row."""
    place = parse_place(value.where)
    if place.samples is None:
        raise DataError(f"row {row.name} at {value.where} is not a mean over samples")
    bench = run.folder / "spec" / row.bench
    folders = [bench / f"{place.folder}_sample_{sample}" for sample in range(1, place.samples + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise DataError(f"{bench} has no run folder {', '.join(missing[:3])}")
    return place, folders


def companion(run, row, values):
    """Largest companion figure over every sample of the row, with its place, after checking each share."""
    name = row.figure.split(".", 1)[1]
    companion_name = COMPANIONS[row.figure][0]
    largest = None
    for value in values:
        place, folders = sample_folders(run, row, value)
        inside = 0
        for sample, folder in enumerate(folders, start=1):
            flag = one_figure(folder / "command.log", name)
            if flag not in (0, 1):
                raise DataError(f"{folder}/command.log prints {name} = {flag:g}, not 0 or 1")
            inside += int(flag)
            figure = one_figure(folder / "command.log", companion_name)
            if largest is None or figure > largest[0]:
                largest = (figure, Place(place.corner, place.at, sample, None))
        if not math.isclose(inside / len(folders), value.value, abs_tol=1e-6):
            raise DataError(f"row {row.name} at {value.where} reads {value.value:g} in values.csv but"
                            f" {inside} of {len(folders)} samples in the run folders")
    return largest


def layout_detail(run, row, value):
    """The matched group or net pair behind a layout row's worst value, from the bench's log."""
    log = read_text(run.folder / "spec" / row.bench / parse_place(value.where).folder / "command.log")
    if row.figure == "layout.net_mismatch":
        pattern = r"layout\.measure: \S+ (C\([^)]*\)) ([\d.]+) fF against (C\([^)]*\)) ([\d.]+) fF, ([\d.]+) of the limit"
        pairs = [(float(match[5]), match) for match in re.finditer(pattern, log)]
        if pairs:
            ratio, match = min(pairs, key=lambda pair: abs(pair[0] - value.value))
            if abs(ratio - value.value) <= 6e-4:
                return f"{match[1]} {float(match[2]):.2f} fF, {match[3]} {float(match[4]):.2f} fF"
    if row.figure == "layout.centroid_um":
        pattern = r"layout\.measure: \S+ ([^:]+): centroids .*?dx (-?[\d.]+) dy (-?[\d.]+) um"
        groups = [(max(abs(float(match[2])), abs(float(match[3]))), match) for match in re.finditer(pattern, log)]
        if groups:
            distance, match = max(groups, key=lambda group: group[0])
            if abs(distance - value.value) <= 1e-4:
                return f"all {len(groups)} groups, x and y" if distance == 0 else match[1]
    raise DataError(f"the log of {row.bench} at {value.where} does not show the worst value {value.value:g} of {row.name}")


def code_words(code):
    return f"{int(code):+d}" if code else "0"


def codes_words(log, prefix):
    codes = [one_figure(log, f"{prefix}_code_{pair}") for pair in ("p", "n")]
    if any(code != round(code) for code in codes):
        raise DataError(f"{log} prints the codes {codes[0]:g} and {codes[1]:g}, which are not whole numbers")
    return f"codes {code_words(codes[0])} / {code_words(codes[1])}"


def bench_log(run, row, value):
    """The bench's log at the worst value's place, after checking that it prints that value."""
    place = parse_place(value.where)
    log = run.folder / "spec" / row.bench / place.folder / "run.log"
    name = row.figure.split(".", 1)[1]
    printed = figures_of_log(log).get(name, [])
    if not any(math.isclose(figure, value.value, rel_tol=1e-6, abs_tol=1e-12) for figure in printed):
        raise DataError(f"{log} does not print the worst value {value.value:g} of {row.name} as {name}")
    return place, log


def supply_detail(run, row, value):
    """Input level and codes at which the supply bench found its largest current, from the bench's log."""
    place, log = bench_log(run, row, value)
    one_figure(log, "iq_ua")
    level = one_figure(log, "iq_inp_v")
    return f"{place_words(place)}, INP {level:g} V, {codes_words(log, 'iq')}"


def noise_detail(run, row, value):
    """Input level and codes of the noise figure, from the bench's log."""
    place, log = bench_log(run, row, value)
    one_figure(log, "output_uvrms")
    level = one_figure(log, "noise_inp_v")
    supply = one_figure(log, "noise_vdd_v")
    level_words = "VDD/2" if math.isclose(level, supply / 2, abs_tol=1e-6) else f"{level:g} V"
    return f"{place_words(place)}, INP {level_words}, {codes_words(log, 'noise')}"


def settle_detail(run, row, value):
    """Load and codes of a settle figure, from the bench's log."""
    place, log = bench_log(run, row, value)
    return f"{place_words(place)}, {codes_words(log, 'settle')}"


DETAILS = {"layout.net_mismatch": layout_detail, "layout.centroid_um": layout_detail, "supply.iq_ua": supply_detail,
           "noise.output_uvrms": noise_detail, "settle.time_us": settle_detail, "settle.ringing_mv": settle_detail,
           "settle.full_swing_us": settle_detail}


def summarize(run, config, row):
    values = run.values.get(row.name, [])
    item = run.item(row.name)
    name = SHORT_NAMES.get(row.name, row.name)
    source = source_of(run, row.bench, row.figure)
    stretch = " (stretch)" if row.stretch else ""
    if not values:
        if item is not None and item.get("pending"):
            return Line(row.name, name, limit_words(row), "not measured", "", source, f"open{stretch}: {item['pending']}")
        raise DataError(f"{run.folder}/spec/values.csv has no value of row {row.name}, and the row is not pending")

    chosen = worst(values, row.low, row.high)
    recorded = run.report["figures"].get(f"spec.{row.name}")
    if recorded is None or not math.isclose(recorded, chosen.value, rel_tol=1e-4, abs_tol=1e-9):
        raise DataError(f"row {row.name}: the worst value in values.csv is {chosen.value:g}, report.json says {recorded}")
    met = meets(chosen.value, row.low, row.high)
    if item is not None and (item.get("status") == "pass") != met:
        raise DataError(f"row {row.name}: report.json says {item.get('status')} where {chosen.value:g} is"
                        f" {'within' if met else 'beyond'} its limit")

    place = parse_place(chosen.where)
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    corner = "no_corners" not in benches.get(row.bench, {})
    if row.figure in COMPANIONS:
        largest, largest_place = companion(run, row, values)
        worst_words = f"{percent(chosen.value)} (largest residual {largest:.3f} mV)"
        where = place_words(largest_place)
        if chosen.value < 1:
            where = f"share at {place_words(place)}, residual at {where}"
    else:
        worst_words = with_unit(number(chosen.value), row.unit)
        where = DETAILS[row.figure](run, row, chosen) if row.figure in DETAILS else place_words(place, corner)
    status = ("met" if met else "not met") + stretch
    if not met and item is not None and item.get("pending"):
        status += f", open: {item['pending']}"
    return Line(row.name, name, limit_words(row), worst_words, where, source, status)


def check_rows(run, rows):
    """Every configured row is in the run, and the run holds no row that the configuration lacks."""
    names = {row.name for row in rows}
    unknown = sorted(set(run.values) - names)
    if unknown:
        raise DataError(f"{run.folder} holds rows that signoff/{run.name}.toml does not define: {', '.join(unknown)}")
    items = {item.get("name") for item in run.report["checks"].get("spec", {}).get("items", [])}
    lost = sorted(row.name for row in rows if not row.stretch and row.name not in items)
    if lost:
        raise DataError(f"{run.folder}/report.json does not judge {', '.join(lost)}; the run is older than the configuration")


# area

@dataclass(frozen=True)
class Devices:
    gate_um2: float
    resistor_um2: float
    plates: tuple


def devices_of(path):
    """Gate area, resistor body area and MIM plates (name, w, l) of a flat netlist, in um."""
    gate, resistor, plates = 0.0, 0.0, []
    for line in read_text(path).splitlines():
        tokens = line.split()
        model = next((token for token in tokens if token.startswith("sky130_fd_pr__")), None)
        if model is None or tokens[0].startswith(("*", ".")):
            continue
        settings = dict(token.split("=", 1) for token in tokens if "=" in token)
        try:
            width, length = float(settings["w"]), float(settings["l"])
            copies = float(settings.get("m", 1))
        except (KeyError, ValueError):
            raise DataError(f"{path}: no plain w and l on '{line.strip()}'") from None
        if "fet" in model:
            gate += width * length * copies
        elif "cap_mim" in model:
            plates += [(tokens[0], width, length)] * int(copies)
        elif "res" in model:
            resistor += width * length * copies
        else:
            raise DataError(f"{path}: no area rule for {model}")
    return Devices(gate, resistor, tuple(plates))


def instances_of(path):
    counts = {}
    for line in read_text(path).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            counts[tokens[-1]] = counts.get(tokens[-1], 0) + 1
    return counts


def cell_size(folder, cell):
    path = folder / "cells" / cell / "flat.gds"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    boxes = [top.bounding_box() for top in gdstk.read_gds(str(path)).top_level()]
    boxes = [box for box in boxes if box is not None]
    if len(boxes) != 1:
        raise DataError(f"{path} should hold one drawn top cell")
    (left, bottom), (right, top) = boxes[0]
    return right - left, top - bottom


def area_lines(core, core_config):
    lines = []
    for cell in core_config.get("library", {}).get("cells", []):
        area = core.report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise DataError(f"{core.folder}/report.json has no {cell}.area_um2")
        if cell not in AREA_BUDGETS_UM:
            raise DataError(f"ctb/plots.py has no area budget for {cell}")
        width, height = cell_size(core.folder, cell)
        budget = AREA_BUDGETS_UM[cell]
        status = "met" if width <= budget[0] and height <= budget[1] else "not met"
        lines.append(Line(f"{cell}.area_um2", "Drawn area", f"budget {budget[0]} x {budget[1]} um",
                          f"{area:,.0f} um2 ({width:.1f} x {height:.1f} um)", "", "drawn layout", status))
    return lines


def area_estimate(run, core, core_config):
    """Rows of the macro's area: drawn cells from the core run, the rest from the buffer run's schematics."""
    drawn = core_config.get("library", {}).get("cells", [])
    drawn_area = {cell: core.report["figures"].get(f"{cell}.area_um2") for cell in drawn}
    if not drawn or None in drawn_area.values():
        raise DataError(f"{core.folder}/report.json lacks the area of a drawn cell")
    drawn_gate = sum(devices_of(core.folder / "netlists" / f"{cell}.spice").gate_um2 for cell in drawn)
    factor = sum(drawn_area.values()) / drawn_gate
    counts = instances_of(run.check_input(Path("cells/ctb_buffer.spice")))

    parts = [(cell, "drawn layout", area) for cell, area in drawn_area.items()]
    for path in sorted((run.folder / "netlists").glob("*.schematic.spice")):
        cell = path.name.removesuffix(".schematic.spice")
        if cell not in counts:
            raise DataError(f"cells/ctb_buffer.spice has no instance of {cell}")
        devices = devices_of(path)
        copies = counts[cell]
        active = devices.gate_um2 + devices.resistor_um2
        name = cell if copies == 1 else f"{cell}, {copies} instances"
        basis = f"{copies} x " if copies > 1 else ""
        basis += f"{active:,.0f} um2 of gate" + (" and resistor" if devices.resistor_um2 else "") + f", times {factor:.2f}"
        parts.append((name, basis, copies * active * factor))
        for plate, width, length in devices.plates:
            capacitance = width * length * MIM_FF_PER_UM2 / 1000
            parts.append((f"{cell} {plate}", f"MIM plate {width:g} x {length:g} um, {capacitance:.2f} pF at"
                          f" {MIM_FF_PER_UM2:g} fF/um2", copies * width * length))
    total = sum(part[2] for part in parts)
    return factor, parts, total


# plots

def save_png(figure, path):
    """A palette of a few colours keeps the committed PNG small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)


def read_columns(path, columns, separator=None):
    """Float columns of a text table whose first line names them."""
    lines = read_text(path).splitlines()
    if not lines:
        raise DataError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(separator)]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)} (header {lines[0]!r})")
    data = []
    for number_of_line, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(separator) if separator else line.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number_of_line} is unreadable: {line.strip()!r}") from None
        if len(numbers) != len(header) or not all(math.isfinite(value) for value in numbers):
            raise DataError(f"{path} line {number_of_line} has {len(numbers)} fields for {len(header)} columns or a value that is not finite")
        data.append(numbers)
    if len(data) < 2:
        raise DataError(f"{path} holds {len(data)} data lines")
    table = np.array(data)
    return {column: table[:, header.index(column)] for column in columns}


def read_sweep(folder, vdd):
    path = folder / "sweep.csv"
    header = read_text(path).split("\n", 1)[0].strip()
    if header != ",".join(SWEEP_COLUMNS):
        raise DataError(f"{path} starts with {header!r}, not {','.join(SWEEP_COLUMNS)}")
    columns = read_columns(path, SWEEP_COLUMNS, ",")
    inputs, outputs = columns["input_v"], columns["output_v"]
    if abs(inputs[0] - 0.2) > 1e-6 or abs(inputs[-1] - (vdd - 0.2)) > 1e-6 or np.any(np.diff(inputs) <= 0):
        raise DataError(f"{path} does not sweep 0.2 V to {vdd - 0.2:g} V upward")
    error_mv = (outputs - inputs) * 1e3
    printed = one_figure(folder / "command.log", "residual_mv")
    if abs(np.max(np.abs(error_mv)) - printed) > RESIDUAL_CHECK_MV:
        raise DataError(f"{path} gives a residual of {np.max(np.abs(error_mv)):.4f} mV, its run printed {printed:.4f} mV")
    return inputs, error_mv


def draw_residual(run, config, rows, path):
    panels = {"27": [], "-20": [], "85": []}
    bounds = {}
    samples = set()
    for row in rows:
        if row.figure not in COMPANIONS:
            continue
        for value in run.values.get(row.name, []):
            place, folders = sample_folders(run, row, value)
            if place.corner != PLOT_CORNER:
                continue
            temp = place.value_of("temp")
            if temp not in panels:
                raise DataError(f"row {row.name} runs at {temp} C, which has no panel")
            vdd = float(place.value_of("vdd") or corner_vdd(config, place.corner))
            panels[temp].append((vdd, [read_sweep(folder, vdd) for folder in folders]))
            bounds[temp] = COMPANIONS[row.figure][1]
            samples.add(len(folders))
    empty = [f"{temp} C" for temp, sweeps in panels.items() if not sweeps]
    if empty:
        raise DataError(f"{run.folder} has no trimmed sweep at {PLOT_CORNER} for {', '.join(empty)}")

    figure = Figure(figsize=(WIDTH_IN, 3.4))
    axes_list = figure.subplots(1, 3)
    colours = ["#1e88e5", "#e53935", "#43a047"]
    for axes, (temp, sweeps) in zip(axes_list, panels.items()):
        largest = 0
        for colour, (vdd, curves) in zip(colours, sweeps):
            for index, (inputs, error_mv) in enumerate(curves):
                axes.plot(inputs, error_mv, color=colour, linewidth=0.4, alpha=0.6,
                          label=f"VDD {vdd:g} V" if index == 0 else None)
                largest = max(largest, float(np.max(np.abs(error_mv))))
        bound = bounds[temp]
        for level in (bound, -bound):
            axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
        axes.set_ylim(-max(1.25 * bound, 1.1 * largest), max(1.25 * bound, 1.1 * largest))
        axes.set_title(f"{temp} C, limit {bound:g} mV", fontsize=9)
        axes.set_xlabel("input (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=6, loc="lower left")
    axes_list[0].set_ylabel("output less input (mV)", fontsize=8)
    figure.suptitle(f"Offset after trim, {PLOT_CORNER}, {'/'.join(map(str, sorted(samples)))} samples each,"
                    f" {source_of(run, 'trim')}\n{run.label}", fontsize=9)
    figure.tight_layout()
    save_png(figure, path)


def load_folders(run, bench, row):
    """Run folders of a deck at the plot corner for both loads, with the values of the row that each printed."""
    folders = {}
    for value in run.values.get(row, []):
        place = parse_place(value.where)
        if place.corner == PLOT_CORNER and place.sample is None:
            folder = run.folder / "spec" / bench / place.folder
            folders.setdefault(place.value_of("ladder"), (folder, []))[1].append(value.value)
    if set(folders) != set(LOADS):
        raise DataError(f"{run.folder} has no {bench} run at {PLOT_CORNER} with both loads")
    return {load: folders[load] for load in LOADS}


def step_edges(time, level):
    """Start time, level before and level after of every 1 V step of the input. The moves between
    the deck's slots are not steps."""
    moving = np.abs(np.diff(level)) > 1e-6
    starts = np.flatnonzero(moving & ~np.concatenate(([False], moving[:-1])))
    edges = []
    for start in starts:
        end = start + 1
        while end < len(moving) and moving[end]:
            end += 1
        if abs(abs(level[end] - level[start]) - STEP_V) < 1e-3:
            edges.append((time[start], level[start], level[end]))
    return edges


def settle_time(time, output, start):
    """Settling time after one edge, as the settle deck measures it."""
    stop = start + SETTLE_FINAL_S
    final = np.interp(stop, time, output)
    window = (time >= start) & (time <= stop)
    outside = window & (np.abs(output - final) > SETTLE_BAND_V)
    entered = np.max(time[outside]) if np.any(outside) else 0.0
    return float(np.min(time[time > entered]) - start), final


def draw_settling(run, path):
    traces = {}
    for load, (folder, printed) in load_folders(run, "settle", "settling").items():
        columns = read_columns(folder / "step_response.txt", ("time", "v(vin)", "v(out)"))
        time, level, output = columns["time"], columns["v(vin)"], columns["v(out)"]
        edges = step_edges(time, level)
        if len(edges) != SETTLE_STEPS or len(printed) != SETTLE_STEPS:
            raise DataError(f"{folder} shows {len(edges)} steps and prints {len(printed)} settling times, not {SETTLE_STEPS}")
        steps = []
        for (start, before, after), reading in zip(edges, printed):
            measured, final = settle_time(time, output, start)
            if abs(measured * 1e6 - reading) > SETTLE_CHECK_US:
                raise DataError(f"{folder}/step_response.txt settles in {measured * 1e6:.3f} us after {start * 1e6:g} us,"
                                f" its run printed {reading:g} us")
            steps.append((start, before, after, final, reading))
        traces[load] = (time, output, steps)

    figure = Figure(figsize=(WIDTH_IN, 4.6))
    grid = figure.subplots(2, 3, sharex=True, sharey=True)
    colours = {"1": "#1e88e5", "0": "#e53935"}
    for load, (time, output, steps) in traces.items():
        for index, (start, before, after, final, reading) in enumerate(steps):
            axes = grid[index % 2][index // 2]
            window = (time >= start - 0.5e-6) & (time <= start + 8e-6)
            axes.plot((time[window] - start) * 1e6, (output[window] - final) * 1e3, color=colours[load], linewidth=0.9,
                      label=f"{LOADS[load]}, {reading:.2f} us")
            axes.set_title(f"{before:.2f} V to {after:.2f} V", fontsize=8)
    for axes in grid.flat:
        axes.axhspan(-SETTLE_BAND_V * 1e3, SETTLE_BAND_V * 1e3, color="#9e9e9e", alpha=0.3, linewidth=0)
        axes.set_ylim(-12, 12)
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3)
        axes.legend(fontsize=6, loc="lower right", handlelength=1)
    for axes in grid[1]:
        axes.set_xlabel("time after the step (us)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("OUT less final (mV)", fontsize=8)
    figure.suptitle(f"1 V steps at {PLOT_CORNER}, codes +31 / -31, band 0.2 %, {source_of(run, 'settle')}\n{run.label}",
                    fontsize=9)
    figure.tight_layout()
    save_png(figure, path)


def unity_crossing(frequency, gain_db, phase_deg):
    """Unity frequency and phase margin at the first crossing below 0 dB, as the stability deck reads them."""
    below = np.flatnonzero(gain_db < 0)
    if gain_db[0] <= 0 or not below.size:
        raise DataError("the loop gain does not cross unity from above")
    first = below[0]
    before = first - 1
    share = gain_db[before] / (gain_db[before] - gain_db[first])
    logs = np.log10(frequency)
    unity = 10 ** (logs[before] + share * (logs[first] - logs[before]))
    return unity, 180 + phase_deg[before] + share * (phase_deg[first] - phase_deg[before])


def draw_loop_gain(run, path):
    curves = {}
    crossover = None
    for load, (folder, _) in load_folders(run, "stability", "phase_margin").items():
        columns = read_columns(folder / "loop_gain.txt", ("frequency", "gain_db", "phase_deg"))
        frequency, gain_db, phase_deg = columns["frequency"], columns["gain_db"], columns["phase_deg"]
        unity, phase_margin = unity_crossing(frequency, gain_db, phase_deg)
        figures = figures_of_log(folder / "run.log")
        pairs = list(zip(figures.get("unity_mhz", []), figures.get("phase_margin_deg", [])))
        if not any(math.isclose(unity / 1e6, mhz, rel_tol=1e-3) and abs(phase_margin - degrees) < 0.01 for mhz, degrees in pairs):
            raise DataError(f"{folder}/loop_gain.txt crosses unity at {unity / 1e6:.4f} MHz with {phase_margin:.2f} degrees,"
                            " which its run did not print")
        crossover = one_figure(folder / "run.log", "vsw_v")
        curves[load] = (frequency, gain_db, phase_deg, unity, phase_margin)

    figure = Figure(figsize=(WIDTH_IN, 4.8))
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    colours = {"1": "#1e88e5", "0": "#e53935"}
    for load, (frequency, gain_db, phase_deg, unity, phase_margin) in curves.items():
        label = f"{LOADS[load]}, {unity / 1e6:.2f} MHz, {phase_margin:.1f} degrees"
        magnitude.semilogx(frequency, gain_db, color=colours[load], linewidth=1, label=label)
        phase.semilogx(frequency, phase_deg, color=colours[load], linewidth=1)
        phase.plot([unity], [phase_margin - 180], "o", color=colours[load], markersize=3)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (degrees)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    for axes in (magnitude, phase):
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3, which="both", alpha=0.5)
    magnitude.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Loop gain at the crossover input (VSW {crossover:.3f} V), {PLOT_CORNER}, codes zero,"
                    f" {source_of(run, 'stability')}\n{run.label}", fontsize=9)
    figure.tight_layout()
    save_png(figure, path)


def layer_totals(cell):
    return [(len(polygons), round(sum(polygon.area() for polygon in polygons), 3))
            for polygons in (cell.get_polygons(layer=layer, datatype=datatype) for _, layer, datatype, _, _ in LAYERS)]


def draw_layout(core, config, folder):
    """Both drawn cells from build/layout, once each drawn layer equals the copy that the core run checked.
    The copy itself can't be drawn, because signoff renames its labels, and the GDS files differ in
    their time stamps alone."""
    for cell in config.get("library", {}).get("cells", []):
        try:
            drawn = top_cell(ROOT / "build" / "layout" / f"{cell}.gds", cell)
            checked = top_cell(core.folder / "cells" / cell / "flat.gds", "flat")
        except LayoutError as problem:
            raise DataError(str(problem)) from None
        if layer_totals(drawn) != layer_totals(checked):
            raise DataError(f"build/layout/{cell}.gds is not the layout that {core.label} checked")
        draw(drawn, folder / f"{cell}.png")


def read_ramp(path):
    path = Path(path)
    header = read_text(path).split("\n", 1)[0].strip()
    if header != ",".join(RAMP_COLUMNS):
        raise DataError(f"{path} starts with {header!r}, not {','.join(RAMP_COLUMNS)}")
    columns = read_columns(path, RAMP_COLUMNS, ",")
    if len(columns["level"]) != RAMP_LEVELS or np.any(columns["level"] != np.arange(RAMP_LEVELS)):
        raise DataError(f"{path} should hold the levels 0 to {RAMP_LEVELS - 1} in order")
    if np.any(np.diff(columns["input_v"]) <= 0):
        raise DataError(f"{path} has inputs that do not rise with the level")
    return columns


def draw_ramp(table, path):
    columns = read_ramp(table)
    made = datetime.fromtimestamp(Path(table).stat().st_mtime, timezone.utc)
    figure = Figure(figsize=(WIDTH_IN, 3.6))
    axes = figure.subplots()
    for column, label, colour in (("worst_27c_mv", "27 C", "#1e88e5"), ("worst_m20c_mv", "-20 C", "#43a047"),
                                  ("worst_85c_mv", "85 C", "#e53935")):
        axes.plot(columns["input_v"], columns[column], color=colour, linewidth=0.7, label=label)
    for level, style, label in ((TIGHT_MV, "--", "limit at 27 C"), (LOOSE_MV, ":", "limit at -20 C and 85 C")):
        for sign in (1, -1):
            axes.axhline(sign * level, color="black", linestyle=style, linewidth=0.8, label=label if sign > 0 else None)
    lowest = min(float(np.min(columns[column])) for column in RAMP_COLUMNS[2:])
    highest = max(float(np.max(np.abs(columns[column]))) for column in RAMP_COLUMNS[2:])
    top = max(1.1 * highest, 1.1 * LOOSE_MV)
    axes.set_ylim(-top if lowest < 0 else -0.1 * top, top)
    axes.set_xlabel("input (V)", fontsize=8)
    axes.set_ylabel("worst error (mV)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Worst error at each of {RAMP_LEVELS} ramp levels, model\n"
                   f"make ramp, {made.day} {made:%B %Y}", fontsize=9)
    figure.tight_layout()
    save_png(figure, path)


# results table

def table(lines):
    text = ["| Row | Figure | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        text.append(f"| {line.row} | {line.figure} | {line.limit} | {line.worst} | {line.place} | {line.source} | {line.status} |")
    return text


def finished_words(run):
    return f"{run.finished.day} {run.finished:%B %Y} at {run.finished:%H:%M} UTC"


def other_checks(run):
    """A sentence on the run's checks besides the rows, such as DRC, LVS and the planted faults."""
    by_status = {}
    for name, check in run.report["checks"].items():
        if name != "spec" and check.get("status") != "n/a":
            by_status.setdefault(check.get("status"), []).append(name)
    parts = []
    for status, names in by_status.items():
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        verb = {"pass": "passed", "fail": "failed", "open": "stayed open"}.get(status, f"ended {status}")
        parts.append(f"{listed} {'check' if len(names) == 1 else 'checks'} {verb}")
    return f" Besides these rows, its {', and its '.join(parts)}." if parts else ""


def results(run, config, core, core_config):
    rows = rows_of(config)
    core_rows = rows_of(core_config)
    check_rows(run, rows)
    check_rows(core, core_rows)
    if not core.extracted:
        raise DataError(f"{core.folder}/netlists holds no extracted netlist")

    built = "the C-only extraction of their drawn layout" if run.extracted else "their schematics"
    wrap = lambda paragraph: textwrap.fill(paragraph, width=90, break_on_hyphens=False)
    text = [
        "Written by ctb/plots.py (`python3 -m ctb.plots`) from the sign-off runs named below. Do not edit it by hand.",
        "",
        "# Results",
        "",
        "## Buffer",
        "",
        wrap(f"Every row below comes from `{run.command}`, which finished on {finished_words(run)} with the"
             f" verdict {run.verdict}.{other_checks(run)} In that run the input stage and the CMRR stage are"
             f" simulated from {built}, and the bias generator, the trim DACs and the output stage from their"
             " schematics with estimated wire loads. \"extracted\" marks a figure taken with that netlist, and"
             " \"model\" one of the Python model."),
        "",
        *table([summarize(run, config, row) for row in rows]),
        "",
        "## Drawn core",
        "",
        wrap(f"Every row below comes from `{core.command}`, which finished on {finished_words(core)} with the"
             f" verdict {core.verdict}.{other_checks(core)} It checks the drawn cells for DRC, LVS and"
             " extraction, and simulates the extracted core with the other blocks as schematics."),
        "",
        *table([summarize(core, core_config, row) for row in core_rows] + area_lines(core, core_config)),
        "",
    ]

    factor, parts, total = area_estimate(run, core, core_config)
    text += [
        "## Area",
        "",
        wrap("Only the input stage and the CMRR stage are drawn. The other blocks are estimated from the"
             f" schematics of the buffer run. Their gate area, and the body area of the resistors, is multiplied"
             f" by {factor:.2f}, the ratio of drawn area to gate area of the drawn core (dummies included). The"
             " MIM capacitors count at their plate area. Wiring between the blocks is not included."),
        "",
        "| Part | Basis | Area (um2) |",
        "|---|---|---|",
        *[f"| {name} | {basis} | {area:,.0f} |" for name, basis, area in parts],
        f"| whole macro | estimate | {total:,.0f} (about {math.sqrt(total):.0f} um square) |",
        "",
    ]
    return "\n".join(text)


def pasted(document, body):
    """The document's text with the results copied into its marked part."""
    text = read_text(document)
    if text.count(BEGIN_PASTE) != 1 or text.count(END_PASTE) != 1:
        raise DataError(f"{document} should hold the markers {BEGIN_PASTE} and {END_PASTE} once each")
    head, rest = text.split(BEGIN_PASTE)
    _, tail = rest.split(END_PASTE)
    lines = body.split("\n")
    start = lines.index("## Buffer")
    copied = [("#" + line if line.startswith("## ") else line) for line in lines[start:]]
    return head + BEGIN_PASTE + "\n\n" + "\n".join(copied).strip() + "\n\n" + END_PASTE + tail


# command line

def build(run_folder, core_folder, out):
    run = load_run(run_folder)
    core = load_run(core_folder)
    config = load_config(run.name)
    core_config = load_config(core.name)
    body = results(run, config, core, core_config)
    documents = {}
    if out.resolve() == (ROOT / OUTPUT_FOLDER).resolve():
        documents = {ROOT / document: pasted(ROOT / document, body) for document in DOCUMENTS}

    # Everything is drawn into a scratch folder first, so that a failure leaves the old set whole
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".plots-", dir=out))
    try:
        draw_residual(run, config, rows_of(config), staging / "residual.png")
        draw_settling(run, staging / "settling.png")
        draw_loop_gain(run, staging / "loop_gain.png")
        draw_layout(core, core_config, staging)
        (staging / "results.md").write_text(body)
        for made in sorted(staging.iterdir()):
            made.replace(out / made.name)
            print(f"ctb.plots: wrote {out / made.name}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)

    for document, text in documents.items():
        document.write_text(text)
        print(f"ctb.plots: pasted the results into {document}")
    if not documents:
        print(f"ctb.plots: README.md and doc/datasheet.md keep their results, because --out is not {OUTPUT_FOLDER}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["ramp"]:
        parser = argparse.ArgumentParser(prog="python3 -m ctb.plots ramp", description="Draw ramp.png from the ramp's levels.")
        parser.add_argument("table", nargs="?", type=Path, default=RAMP_TABLE, help="levels.csv of make ramp")
        parser.add_argument("--out", type=Path, default=OUTPUT_FOLDER, help="folder of ramp.png")
        options = parser.parse_args(arguments[1:])
    else:
        parser = argparse.ArgumentParser(prog="python3 -m ctb.plots", description="Draw the datasheet's plots and results table.")
        parser.add_argument("--run", type=Path, default=RUN_FOLDER, help="sign-off run of the buffer")
        parser.add_argument("--core", type=Path, default=CORE_FOLDER, help="sign-off run of the drawn core")
        parser.add_argument("--out", type=Path, default=OUTPUT_FOLDER, help="folder of the PNGs and results.md")
        options = parser.parse_args(arguments)
    try:
        if arguments[:1] == ["ramp"]:
            options.out.mkdir(parents=True, exist_ok=True)
            draw_ramp(options.table, options.out / "ramp.png")
            print(f"ctb.plots: wrote {options.out / 'ramp.png'}")
        else:
            build(options.run, options.core, options.out)
    except DataError as problem:
        raise SystemExit(f"ctb.plots: {problem}") from None


if __name__ == "__main__":
    main()
