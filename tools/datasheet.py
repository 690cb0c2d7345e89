#!/usr/bin/env python3
# Datasheet generator

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gerstrip.crosstalk import CrosstalkError, charge_centroid  # noqa: E402
from gerstrip import model as channel_model  # noqa: E402
from gerstrip import trimprocedure  # noqa: E402
from gerstrip.model import CROSSTALK_BAND_HZ  # noqa: E402
from gerstrip.trim import TARGET_FC  # noqa: E402
from gerstrip.waveform import WaveformError, read_waveform  # noqa: E402

DEFAULT_RUNS = Path("build/signoff")
DEFAULT_OUTPUT = Path("doc/datasheet")
DEFAULT_TRIM = Path("build/datasheet/trim")
COMMAND = "make datasheet"

CHANNEL = "gerstrip"
CONFIGURATIONS = ("gerstrip", "gerstrip_crossings", "gerstrip_channel", "gerstrip_preamp",
                  "gerstrip_integrator1", "gerstrip_integrator2", "gerstrip_baseline",
                  "gerstrip_discriminator", "gerstrip_trimdac", "gerstrip_bias", "gerstrip64")
MACRO = "gerstrip_channel"
ARRAY = "gerstrip_array3"
CELLS = ROOT / "cells"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"^(?P<corner>\w+),? sample (?P<index>\d+)$")
STATISTIC_WHERE = re.compile(r"^(?P<corner>\w+), (?P<statistic>[\w/ ]+?) of (?P<count>\d+) samples$")
BLOCKS_NOTE = re.compile(r"^(?P<cells>[\w, ]+): simulated from the SPICE netlist, with no layout extracted$")

# model bench figures, and those that compare the model with the transistors rather than come from the model alone
MODEL_BENCH = "model"
MODEL_LOG = "command.log"
MODEL_FIGURES = (("kv", "Kv", ""), ("tau_p0_ns", "tau_p0", "ns"), ("gbw_ghz", "Kv / (2 pi tau_p0)", "GHz"),
                 ("model_gain_mv_fc", "Gain", "mV/fC"), ("transistor_gain_mv_fc", "Gain, transistors", "mV/fC"),
                 ("model_peaking_ns", "Peaking time", "ns"),
                 ("transistor_peaking_ns", "Peaking time, transistors", "ns"),
                 ("model_crosstalk_pct", "Crosstalk", "%"), ("transistor_crosstalk_pct", "Crosstalk, transistors", "%"),
                 ("crosstalk_error_pp", "Crosstalk error, model against transistors", "pp"))
TRANSISTOR_FIGURES = {"transistor_crosstalk_pct", "transistor_gain_mv_fc", "transistor_peaking_ns"}
OUTPUT_NOISE = re.compile(r"^# output noise (?P<microvolts>\S+) uV rms$")
COMPARISON_FIGURES = {"crosstalk_error_pp"}
PRINTED_FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
TRIM_CORNER = "tt"

# pulses
HIT_COLUMNS = {"time": "time", "current": "iin", "hit": "v(xh.sh2)", "left": "v(xl.sh2)", "right": "v(xr.sh2)"}
MODEL_PULSE_COLUMNS = ("time", "left", "hit", "right")
ZIN_COLUMNS = ("frequency", "transistors_ohm", "model_ohm")
# The model bench's unit-charge pulse starts one 10 ps time step after zero.
MODEL_PULSE_START = 10e-12
PULSE_WINDOW_NS = (40.0, 160.0)

# noise and linearity
NOISE_SHARE = re.compile(r"^# noise share (?P<device>\S+) (?P<percent>\S+) %$")
COMPOSE_CHARGES = re.compile(r"^\s*compose\s+charges\s+values\s+(?P<values>.+?)\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^(?P<number>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(?P<suffix>[a-zA-Z]*)$")
SPICE_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}

# trim procedure
TRIM_CHANNELS = 1000
TRIM_SEED = 1
DEFAULT_CODE = 8
TRIM_SUMMARY = ("channels", "spread_before_fc", "spread_after_fc", "inside_range_share", "untrimmed_channels",
                "failed_fits")
TRIM_FAILURE = re.compile(r"^# failed, (?P<reason>.+): (?P<count>\d+) channels?$")
SCURVE_CHANNELS = 2
HISTOGRAM_STEP_FC = 0.02

# areas
# Each res_high_po end is drawn 2.08 um long, as in the layout's resistor rows.
RESISTOR_HEAD_UM = 2.08
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM_CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_\w+$")
POLY_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+_po\w*$")

# plots
WIDTH_INCHES = 6.0
DPI = 96
PALETTE_COLOURS = 64
CORNER_COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: list
    samples: int
    statistic: str


@dataclass
class Configuration:
    name: str
    path: Path
    kind: str
    corners: list
    conditions: list
    rows: list
    benches: dict
    cells: list
    drawn: list


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Figures:
    """One row's figures: by corner, by mismatch sample, and its statistic over the samples."""
    corners: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    statistic: tuple | None = None


def progress(text):
    print(f"datasheet: {text}", flush=True)


# Readers

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def merged_toml(path, seen=()):
    """A configuration with its included files, the included entries first."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    table = read_toml(path)
    includes = table.pop("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    merged = {}
    for include in includes:
        for key, value in merged_toml(ROOT / include, (*seen, path)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in table.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def read_configuration(path):
    path = Path(path)
    table = merged_toml(path)
    name = path.stem
    conditions = table.get("corner", [])
    corners = [corner["name"] for corner in conditions]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    benches = {bench["name"]: bench for bench in table.get("bench", [])}

    rows = []
    for spec in table.get("spec", []):
        try:
            figure = spec["figure"]
            bench, _ = figure.split(".", 1)
            rows.append(Row(
                name=spec["name"], figure=figure, bench=bench, minimum=spec.get("min"), maximum=spec.get("max"),
                unit=spec.get("unit", ""), about=spec.get("about", spec["name"]), stretch=bool(spec.get("stretch")),
                corners=list(spec.get("corners", corners)), samples=int(spec.get("samples", 0)),
                statistic=spec.get("statistic", "")))
        except (KeyError, ValueError) as error:
            raise DatasheetError(f"{path}: [[spec]] {spec.get('name', '?')} lacks a name or a BENCH.NAME figure "
                                 f"({error})") from None
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")

    library = table.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
    if table.get("kind") == "analog":
        drawn = cells
    return Configuration(name, path, table.get("kind", ""), corners, conditions, rows, benches, cells, drawn)


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None

    lines = text.splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the first line must name the columns {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, need {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value of {row} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value of {row} is not finite: {value!r}")
        if not row or not where:
            raise DatasheetError(f"{path}:{number}: empty row or where")
        values.append(Value(row, where, number_value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def group_values(values, path=""):
    """Figures by row, with mismatch samples and statistics apart from corners."""
    figures = {}
    for value in values:
        entry = figures.setdefault(value.row, Figures())
        sample = SAMPLE_WHERE.match(value.where)
        statistic = STATISTIC_WHERE.match(value.where)
        if sample:
            key = (sample["corner"], int(sample["index"]))
            target = entry.samples
        elif statistic:
            if entry.statistic is not None:
                raise DatasheetError(f"{path}: two statistics for row {value.row}")
            entry.statistic = (statistic["corner"], statistic["statistic"], int(statistic["count"]), value.value)
            continue
        elif re.fullmatch(r"\w+", value.where):
            key = value.where
            target = entry.corners
        else:
            raise DatasheetError(f"{path}: row {value.row}: cannot read where {value.where!r}")
        if key in target:
            raise DatasheetError(f"{path}: row {value.row} twice at {value.where}")
        target[key] = value.value
    return figures


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    return report


def spice_number(text, where):
    match = SPICE_NUMBER.match(text)
    suffix = match["suffix"].lower() if match else ""
    scale = SPICE_SCALE.get("meg" if suffix.startswith("meg") else suffix[:1])
    if match is None or scale is None:
        raise DatasheetError(f"{where}: not a SPICE number: {text!r}")
    return float(match["number"]) * scale


def column(waveform, name, path):
    names = [item.lower() for item in waveform.names]
    if names.count(name) != 1:
        raise DatasheetError(f"{path}: need one column {name}, found {names.count(name)} in {' '.join(names)}")
    return waveform.data[:, names.index(name)]


def load_waveform(path, names):
    try:
        waveform = read_waveform(path)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    return {name: column(waveform, name, path) for name in names}


# Results table

def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def judge(row, numbers):
    if row.minimum is None and row.maximum is None:
        return "reported"
    held = all((row.minimum is None or number >= row.minimum) and (row.maximum is None or number <= row.maximum)
               for number in numbers)
    if held:
        return "met (stretch)" if row.stretch else "met"
    return "missed (stretch)" if row.stretch else "missed"


def figure_cells(row, figures, corners, path):
    """Table cells of one row, by corner, and the numbers that its limits apply to."""
    if figures is None:
        raise DatasheetError(f"{path}: no values for row {row.name}")
    cells = {corner: "" for corner in corners}

    # Sample rows: the statistic, or the range of the samples at each corner
    if row.samples:
        if row.statistic:
            if figures.statistic is None:
                raise DatasheetError(f"{path}: row {row.name} has no {row.statistic} over its samples")
            corner, statistic, count, value = figures.statistic
            if count != row.samples or corner not in cells:
                raise DatasheetError(f"{path}: row {row.name} has a statistic of {count} samples at {corner}, "
                                     f"need {row.samples} at one of {', '.join(corners)}")
            cells[corner] = f"{value:.4g} ({statistic} of {count} samples)"
            return cells, [value]
        by_corner = {}
        for (corner, _), value in sorted(figures.samples.items()):
            by_corner.setdefault(corner, []).append(value)
        if not by_corner:
            raise DatasheetError(f"{path}: row {row.name} has no samples")
        for corner, numbers in by_corner.items():
            if len(numbers) != row.samples or corner not in cells:
                raise DatasheetError(f"{path}: row {row.name} has {len(numbers)} samples at {corner}, "
                                     f"need {row.samples} at one of {', '.join(corners)}")
            cells[corner] = f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
        return cells, [value for numbers in by_corner.values() for value in numbers]

    # Corner rows
    missing = [corner for corner in row.corners if corner not in figures.corners]
    if missing:
        raise DatasheetError(f"{path}: row {row.name} has no value at {', '.join(missing)}")
    extra = [corner for corner in figures.corners if corner not in row.corners]
    if extra:
        raise DatasheetError(f"{path}: row {row.name} has values at {', '.join(extra)}, outside its corners")
    for corner in row.corners:
        cells[corner] = f"{figures.corners[corner]:.4g}"
    return cells, [figures.corners[corner] for corner in row.corners]


def bench_cells(configuration, bench_name):
    """Blocks of the library that a bench names, its cell list or the subcircuits that its deck calls."""
    bench = configuration.benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"{configuration.path}: no [[bench]] {bench_name}")
    if "cell" in bench:
        cells = [bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"]
        return [cell for cell in cells if cell in configuration.cells]
    if "deck" not in bench:
        # A command that no corner bears on (logic, flow) simulates no analog block
        return []
    deck = ROOT / bench["deck"]
    try:
        text = deck.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the deck of bench {bench_name}: {error}") from None
    named = [cell for cell in configuration.cells if re.search(rf"\b{cell}\b", text)]
    # The channel's top file calls every drawn block
    if "cells/gerstrip_channel.spice" in text:
        named += [cell for cell in configuration.drawn if cell not in named]
    return named


def bench_uses_blocks(configuration, bench_name):
    """Whether a bench simulates any block of the library."""
    return bool(bench_cells(configuration, bench_name))


def core_view(configuration, report):
    """What a channel bench simulates: the extracted core, every block extracted, or the schematic."""
    if configuration.kind == "analog":
        return "extracted"
    if not configuration.drawn:
        return "schematic"
    schematic = set()
    for note in report["checks"].get("spec", {}).get("notes", []):
        match = BLOCKS_NOTE.match(note)
        if match:
            schematic |= {cell.strip() for cell in match["cells"].split(",")}
    expected = set(configuration.cells) - set(configuration.drawn)
    if schematic != expected:
        raise DatasheetError(
            f"{configuration.name}: report.json lists {', '.join(sorted(schematic)) or 'no block'} as simulated "
            f"without layout, the configuration draws all but {', '.join(sorted(expected)) or 'none'}")
    return "extracted core" if schematic else "extracted"


def row_view(configuration, report, row):
    core = core_view(configuration, report)
    if configuration.kind == "analog":
        return core
    if row.bench == MODEL_BENCH:
        name = row.figure.split(".", 1)[1]
        return f"model against {core}" if name in COMPARISON_FIGURES else f"model, fitted to {core}"
    bench = configuration.benches.get(row.bench, {})
    if "no_corners" in bench:
        return "logic"
    if not bench_uses_blocks(configuration, row.bench):
        return "schematic"
    cells = bench_cells(configuration, row.bench)
    undrawn = sorted(set(cells) - set(configuration.drawn))
    if undrawn and set(cells) & set(configuration.drawn):
        return f"{core}, {' and '.join(undrawn)} schematic"
    return core if not undrawn else "schematic"


def check_report(configuration, report, row, status):
    """Hold the table's status against signoff's own verdict on the row."""
    items = report["checks"].get("spec", {}).get("items", [])
    verdicts = [item["status"] for item in items if item.get("name") == row.name]
    if row.stretch or row.minimum is None and row.maximum is None or not verdicts:
        return
    if verdicts[0] in ("pass", "fail") and (verdicts[0] == "pass") != (status == "met"):
        raise DatasheetError(f"{configuration.name}: row {row.name} reads {status} here, signoff says {verdicts[0]}")


def results_table(configuration, run_folder):
    values_path = run_folder / "spec" / "values.csv"
    figures = group_values(read_values(values_path), values_path)
    report = read_report(run_folder / "report.json")
    lines = []
    for row in configuration.rows:
        cells, numbers = figure_cells(row, figures.get(row.name), configuration.corners, values_path)
        status = judge(row, numbers)
        check_report(configuration, report, row, status)
        lines.append([f"{escape(row.about)} (``{row.name}``)", limit_text(row),
                      *(cells[corner] for corner in configuration.corners), row_view(configuration, report, row),
                      status])
    unknown = sorted(set(figures) - {row.name for row in configuration.rows})
    if unknown:
        raise DatasheetError(f"{values_path}: rows not in {configuration.path.name}: {', '.join(unknown)}")
    return report, lines


def changed_inputs(report):
    """Inputs of a run that differ from this tree, and those not found in it."""
    changed, absent = [], []
    for name, digest in sorted(report["inputs"].items()):
        path = ROOT / name
        if not path.is_file():
            absent.append(name)
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed, absent


# Areas

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    text = read_text(path)
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DatasheetError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def read_subcircuits(path):
    """Device lines of every subcircuit in a file, by name."""
    subcircuits, current = {}, None
    for number, line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise DatasheetError(f"{path}:{number}: .subckt inside a subcircuit or without a name")
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DatasheetError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise DatasheetError(f"{path}:{number}: device outside a subcircuit")
        else:
            subcircuits[current].append((number, words))
    if current is not None:
        raise DatasheetError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def device_area(subcircuits, name, path, seen=()):
    """Drawn device area of a subcircuit in um2: gate W L of transistors, MIM W L, resistor W by L and heads."""
    if name not in subcircuits:
        raise DatasheetError(f"{path}: no subcircuit {name}")
    if name in seen:
        raise DatasheetError(f"{path}: subcircuit {name} contains itself")
    total = 0.0
    for number, words in subcircuits[name]:
        where = f"{path}:{number}"
        if not words[0].lower().startswith("x"):
            raise DatasheetError(f"{where}: only subcircuit instances are counted, not {words[0]}")
        parameters = {}
        nodes = []
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if equals:
                parameters[key.lower()] = spice_number(value, where)
            else:
                nodes.append(word)
        if not nodes:
            raise DatasheetError(f"{where}: instance without a model")
        model = nodes[-1]
        copies = parameters.get("m", 1.0) * parameters.get("nf", 1.0)

        def size(key):
            if key not in parameters:
                raise DatasheetError(f"{where}: {model} has no {key}")
            return parameters[key]

        if TRANSISTOR.match(model) or MIM_CAPACITOR.match(model):
            total += size("w") * size("l") * copies
        elif POLY_RESISTOR.match(model):
            total += size("w") * (size("l") + 2 * RESISTOR_HEAD_UM) * copies
        elif model in subcircuits:
            total += device_area(subcircuits, model, path, (*seen, name)) * copies
        else:
            raise DatasheetError(f"{where}: no area rule for {model}")
    return total


def cell_device_area(cell, folder=CELLS):
    path = Path(folder) / f"{cell}.spice"
    return device_area(read_subcircuits(path), cell, path)


def block_areas(blocks, drawn_areas):
    """Drawn area of every block, which must all be drawn."""
    missing = [cell for cell in blocks if cell not in drawn_areas]
    if missing:
        raise DatasheetError(f"no drawn area for {', '.join(missing)}: every block must be drawn")
    return {cell: drawn_areas[cell] for cell in blocks}


# Channel curves

def hit_pulses(path):
    """Hit and neighbours' shaper excursions from their baselines, the charge and the hit's start."""
    columns = load_waveform(path, HIT_COLUMNS.values())
    time, current = columns["time"], columns["iin"]
    try:
        charge, _ = charge_centroid(time, current)
    except CrosstalkError as error:
        raise DatasheetError(f"{path}: {error}") from None
    flowing = np.flatnonzero(current > 1e-3 * np.max(current))
    if flowing[0] < 1:
        raise DatasheetError(f"{path}: the injected current flows from the first sample, no baseline")
    start = flowing[0] - 1
    pulses = {name: columns[HIT_COLUMNS[name]] - np.mean(columns[HIT_COLUMNS[name]][:start + 1])
              for name in ("hit", "left", "right")}
    return time, pulses, charge, time[start]


def model_pulses(path, charge, start):
    """Model's pulses for the bench's charge, moved to the bench's hit start."""
    columns = load_waveform(path, MODEL_PULSE_COLUMNS)
    time = columns["time"] - MODEL_PULSE_START + start
    return time, {name: columns[name] * charge * 1e15 for name in ("hit", "left", "right")}


def peak_value(trace):
    return trace[np.argmax(np.abs(trace))]


def larger_neighbour(pulses):
    return max(("left", "right"), key=lambda name: np.max(np.abs(pulses[name])))


def read_noise_shares(path):
    text = read_text(path)
    shares = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("# noise share"):
            continue
        match = NOISE_SHARE.match(line)
        try:
            shares.append((match["device"], float(match["percent"])))
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    if not shares:
        raise DatasheetError(f"{path}: no '# noise share' lines")
    return shares


def read_charges(deck):
    lines = read_text(deck).splitlines()
    found = [(number, COMPOSE_CHARGES.match(line)) for number, line in enumerate(lines, 1)]
    found = [(number, match) for number, match in found if match]
    if len(found) != 1:
        raise DatasheetError(f"{deck}: {len(found)} 'compose charges values' lines, need one")
    number, match = found[0]
    return np.array([spice_number(word, f"{deck}:{number}") for word in match["values"].split()])


def read_printed_vectors(path, names):
    """The last table that ngspice's print wrote for the named vectors."""
    lines = read_text(path).splitlines()
    header = ["index", *names]
    starts = [index for index, line in enumerate(lines) if line.lower().split() == header]
    if not starts:
        raise DatasheetError(f"{path}: no printed table of {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[starts[-1] + 1:], starts[-1] + 2):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            if rows:
                break
            continue
        if not words[0].isdigit():
            break
        if len(words) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(words)} fields, need {len(header)}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}") from None
    if not rows:
        raise DatasheetError(f"{path}: the table of {' '.join(names)} is empty")
    return np.array(rows)


def read_printed_figures(path, names):
    """Figures that a bench printed as "name = value", the last of each name."""
    lines = read_text(path).splitlines()
    figures = {}
    for number, line in enumerate(lines, 1):
        match = PRINTED_FIGURE.match(line.strip())
        if match and match["name"] in names:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {match['name']} is not a number: {match['value']!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


# Trim procedure

def run_trim(channel_run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    printout = folder / "trim_procedure.txt"
    command = [sys.executable, "-m", "gerstrip.trimprocedure", "--run", str(channel_run),
               "--channels", str(TRIM_CHANNELS), "--seed", str(TRIM_SEED), "--csv", str(folder),
               "--output", str(printout)]
    progress(f"running {' '.join(command[1:])}")
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise DatasheetError("the trim procedure failed, see its message above")
    return printout


def read_trim_summary(path):
    lines = read_text(path).splitlines()
    summary, failures = {}, {}
    for number, line in enumerate(lines, 1):
        name, equals, value = line.partition(" = ")
        if equals and name in TRIM_SUMMARY:
            try:
                summary[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        elif line.startswith("# failed,"):
            match = TRIM_FAILURE.match(line)
            if match is None:
                raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
            scan = match["reason"].split(":", 1)[0]
            failures[scan] = failures.get(scan, 0) + int(match["count"])
    missing = [name for name in TRIM_SUMMARY if name not in summary]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return summary, failures


def read_generated_csv(path, columns):
    """Rows of a CSV file whose first line is its generator's comment."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line is not the generator's comment")
    reader = csv.DictReader(lines[1:])
    absent = [name for name in columns if name not in (reader.fieldnames or [])]
    if absent:
        raise DatasheetError(f"{path}: no column {', '.join(absent)}")
    rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def number_column(rows, name, path):
    """A column as numbers, empty cells as NaN."""
    values = []
    for number, row in enumerate(rows, 3):
        text = row[name]
        try:
            values.append(float(text) if text else math.nan)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    return np.array(values)


# Plots

def start_plots():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7,
                            "legend.frameon": False})
    return pyplot


def save(pyplot, figure, path, stamp, source):
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # Reduce to a palette, because plots of many antialiased lines come out near 100 kB in full colour
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by {stamp} from {source}")
    text.add_text("Software", "tools/datasheet.py with matplotlib")
    image.save(path, optimize=True, pnginfo=text)
    progress(f"wrote {path} ({image.width} x {image.height} px, {path.stat().st_size // 1024} kB)")


def plot_pulses(pyplot, stamp, channel_run, corners, path):
    figure, (hit_axis, neighbour_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, 5.0))
    for corner, colour in zip(corners, CORNER_COLOURS):
        time, pulses, charge, start = hit_pulses(channel_run / "spec" / "xtalk" / corner / "xtalk.dat")
        model_time, model = model_pulses(channel_run / "spec" / "model" / corner / "model_pulses.dat", charge, start)
        if np.sign(peak_value(model["hit"])) != np.sign(peak_value(pulses["hit"])):
            raise DatasheetError(f"{corner}: the model's hit and sh2 have opposite signs")

        side = larger_neighbour(pulses)
        hit_axis.plot(time * 1e9, pulses["hit"] * 1e3, color=colour, label=f"{corner}, transistors")
        hit_axis.plot(model_time * 1e9, model["hit"] * 1e3, color=colour, linestyle="--",
                      label=f"{corner}, model")
        neighbour_axis.plot(time * 1e9, pulses[side] * 1e3, color=colour)
        neighbour_axis.plot(model_time * 1e9, model[side] * 1e3, color=colour, linestyle="--")
    hit_axis.set_ylabel("hit sh2 - baseline (mV)")
    neighbour_axis.set_ylabel("neighbour sh2 - baseline (mV)")
    neighbour_axis.set_xlabel("time (ns)")
    neighbour_axis.set_xlim(*PULSE_WINDOW_NS)
    hit_axis.legend(ncol=2, loc="lower right")
    hit_axis.set_title(f"{charge * 1e15:.2f} fC into the middle of three strips")
    save(pyplot, figure, path, stamp, "spec/xtalk/*/xtalk.dat and spec/model/*/model_pulses.dat")
    return None


def plot_zin(pyplot, stamp, channel_run, corners, path):
    figure, axis = pyplot.subplots(figsize=(WIDTH_INCHES, 3.6))
    for corner, colour in zip(corners, CORNER_COLOURS):
        columns = load_waveform(channel_run / "spec" / "model" / corner / "zin.dat", ZIN_COLUMNS)
        axis.loglog(columns["frequency"], columns["transistors_ohm"], color=colour, label=f"{corner}, transistors")
        axis.loglog(columns["frequency"], columns["model_ohm"], color=colour, linestyle="--",
                    label=f"{corner}, model")
    axis.axvspan(*CROSSTALK_BAND_HZ, color="0.85", zorder=0, label="fitted band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| (ohm)")
    axis.legend(ncol=2)
    save(pyplot, figure, path, stamp, "spec/model/*/zin.dat")


def plot_noise(pyplot, stamp, channel_run, noise_corners, path):
    figure, axes = pyplot.subplots(1, len(noise_corners), figsize=(WIDTH_INCHES, 2.6), squeeze=False)
    for axis, (corner, enc) in zip(axes[0], noise_corners.items()):
        shares = read_noise_shares(channel_run / "spec" / "noise" / corner / "post.log")
        names = [name for name, _ in shares][::-1]
        axis.barh(names, [percent for _, percent in shares][::-1], color="#1f77b4")
        axis.set_title(f"{corner}, ENC {enc:.0f} e")
        axis.set_xlabel("share of output noise power (%)")
        axis.tick_params(axis="y", labelsize=6)
    save(pyplot, figure, path, stamp, "spec/noise/*/post.log and spec/values.csv")


def plot_counting(pyplot, stamp, channel_run, corners, path):
    thresholds = np.linspace(0.8, 2.0, 121)
    figure, (dark_axis, efficiency_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH_INCHES, 4.4))
    for corner, colour in zip(corners, CORNER_COLOURS):
        figures = read_printed_figures(channel_run / "spec" / "noise" / corner / "post.log",
                                       ("decision_sigma_e", "zero_crossing_mhz"))
        sigma = figures["decision_sigma_e"] * channel_model.ELECTRON_FC
        upcrossings = figures["zero_crossing_mhz"] * 1e6 / 2
        dark = [channel_model.noise_count_rate(upcrossings, sigma, threshold) for threshold in thresholds]
        found = [channel_model.efficiency(2.0, sigma, threshold) for threshold in thresholds]
        dark_axis.semilogy(thresholds, dark, color=colour, label=f"{corner}, sigma {sigma:.3f} fC")
        efficiency_axis.plot(thresholds, found, color=colour)
    for axis in (dark_axis, efficiency_axis):
        axis.axvline(TARGET_FC, color="0.5", linewidth=0.8)
    dark_axis.set_ylim(1e-2, 1e8)
    dark_axis.set_ylabel("noise counts (1/s)")
    dark_axis.legend(loc="upper right")
    dark_axis.set_title(f"Rice's formula at the discriminator's pair, nominal threshold {TARGET_FC} fC")
    efficiency_axis.set_ylabel("2 fC hits counted")
    efficiency_axis.set_xlabel("threshold (fC)")
    save(pyplot, figure, path, stamp, "spec/noise/*/post.log")


def plot_linearity(pyplot, stamp, channel_run, corner, path):
    folder = channel_run / "spec" / "linearity" / corner
    charges = read_charges(folder / "run.sp") * 1e15
    table = read_printed_vectors(folder / "run.log", ("peaks", "deviation"))
    if len(table) != len(charges):
        raise DatasheetError(f"{folder}: {len(table)} peaks for {len(charges)} charges")
    peaks, deviation = table[:, 0] * 1e3, table[:, 1]
    slope = np.mean(peaks * charges) / np.mean(charges * charges)

    figure, axis = pyplot.subplots(figsize=(WIDTH_INCHES, 3.2))
    axis.plot(charges, peaks, "o", color="#1f77b4", label="peak below baseline")
    line = np.array([0.0, charges.max()])
    axis.plot(line, slope * line, color="#1f77b4", linewidth=0.8, label=f"line through zero, {slope:.1f} mV/fC")
    axis.set_xlabel("injected charge (fC)")
    axis.set_ylabel("peak (mV)")
    other = axis.twinx()
    other.plot(charges, deviation, "s--", color="#d62728", label="deviation from the line")
    other.set_ylabel("deviation (%)")
    other.grid(False)
    other.set_ylim(bottom=0)
    lines = axis.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="center right")
    axis.set_title(f"{corner}, {len(charges)} charges")
    save(pyplot, figure, path, stamp, f"spec/linearity/{corner}/run.log")


def plot_scurves(pyplot, stamp, folder, path):
    scurves_path = folder / "scurves.csv"
    names = ("channel", "code", "charge_fc", "injections", "count", "fit_midpoint_fc", "fit_probability")
    rows = read_generated_csv(scurves_path, names)
    numbers = {name: number_column(rows, name, scurves_path) for name in names}
    channels = sorted(set(numbers["channel"].astype(int)))[:SCURVE_CHANNELS]
    if not channels:
        raise DatasheetError(f"{scurves_path}: no channel")

    figure, axis = pyplot.subplots(figsize=(WIDTH_INCHES, 3.2))
    for channel, colour in zip(channels, CORNER_COLOURS):
        mine = numbers["channel"] == channel
        for code in sorted(set(numbers["code"][mine].astype(int))):
            points = mine & (numbers["code"] == code)
            charge = numbers["charge_fc"][points]
            axis.plot(charge, numbers["count"][points] / numbers["injections"][points], ".", color=colour,
                      markersize=3)
            axis.plot(charge, numbers["fit_probability"][points], color=colour, linewidth=0.8)

            # Label each fitted curve with its code at its 50 % point
            midpoint = numbers["fit_midpoint_fc"][points][0]
            if math.isfinite(midpoint):
                axis.annotate(f"{code}", (midpoint, 0.5), xytext=(-3 if channel == channels[0] else 3, 0),
                              textcoords="offset points", ha="right" if channel == channels[0] else "left",
                              fontsize=6, color=colour)
        axis.plot([], [], color=colour, label=f"channel {channel}")
    axis.set_xlabel("injected charge (fC)")
    axis.set_ylabel("pulses per injection")
    axis.legend(loc="lower right", title="code at each 50 % point", title_fontsize=7)
    save(pyplot, figure, path, stamp, "scurves.csv of python3 -m gerstrip.trimprocedure")


def plot_trim(pyplot, stamp, folder, path):
    channels_path = folder / "channels.csv"
    before_name = f"midpoint_code{DEFAULT_CODE}_fc"
    rows = read_generated_csv(channels_path, (before_name, "trimmed_fc"))
    before = number_column(rows, before_name, channels_path)
    after = number_column(rows, "trimmed_fc", channels_path)

    figure, axis = pyplot.subplots(figsize=(WIDTH_INCHES, 3.0))
    fitted = [values[np.isfinite(values)] for values in (before, after)]
    if not all(values.size for values in fitted):
        raise DatasheetError(f"{channels_path}: no fitted 50 % point before or after trim")
    low = math.floor(min(values.min() for values in fitted) / HISTOGRAM_STEP_FC) * HISTOGRAM_STEP_FC
    high = max(values.max() for values in fitted) + 2 * HISTOGRAM_STEP_FC
    bins = np.arange(low, high, HISTOGRAM_STEP_FC)
    for values, total, colour, label in ((fitted[0], before.size, "#7f7f7f", f"before trim, code {DEFAULT_CODE}"),
                                         (fitted[1], after.size, "#1f77b4", "after trim, chosen code")):
        axis.hist(values, bins=bins, color=colour, alpha=0.7, label=f"{label}, {values.size} of {total} channels")
    axis.set_xlabel("50 % point (fC)")
    axis.set_ylabel("channels")
    axis.legend(loc="upper left")
    save(pyplot, figure, path, stamp, "channels.csv of python3 -m gerstrip.trimprocedure")


# reStructuredText

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            # An empty comment keeps a blank cell from reading as a transition
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell != '' else '..'}")
    return lines + [""]


def escape(text):
    """Plain text for reStructuredText, inline markup characters escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def marker(name):
    return [f".. section {name}", ""]


def git_commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def format_area(value):
    return f"{value:.0f}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py",
                                     description="Tables and plots of the datasheet, from finished sign-off runs.")
    parser.add_argument("--runs", type=Path, default=DEFAULT_RUNS, help=f"sign-off runs (default {DEFAULT_RUNS})")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT, help=f"default {DEFAULT_OUTPUT}")
    parser.add_argument("--trim", type=Path, default=DEFAULT_TRIM,
                        help=f"where the trim procedure writes its tables (default {DEFAULT_TRIM})")
    arguments = parser.parse_args(argv)
    stamp = " ".join(["python3 tools/datasheet.py", *argv]) + f" ({COMMAND})"
    try:
        generate(arguments.runs, arguments.output, arguments.trim, stamp)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


def results_section(configurations, folders, runs, commit):
    lines = [f"Every figure below was read from the sign-off runs in ``{runs}``. The runs are taken to be of commit "
             f"{commit}, the commit checked out when ``{COMMAND}`` generated these tables (``git rev-parse --short "
             "HEAD``), and under each table are listed the inputs of its run that differ from that commit.", ""]
    reports = {}
    for name, configuration in configurations.items():
        progress(f"reading {folders[name]}")
        report, rows = results_table(configuration, folders[name])
        reports[name] = report
        verdict = report["verdict"]
        print(f"signoff run signoff/{name}.toml: {verdict}")
        for row in rows:
            print("   " + " | ".join(cell.replace("``", "") for cell in row))

        # Note what the run differs in, and why it failed
        changed, absent = changed_inputs(report)
        notes = []
        if changed:
            notes.append(f"Inputs of this run that differ from commit {commit}: "
                         + ", ".join(f"``{item}``" for item in changed) + ".")
        if absent:
            notes.append("Inputs built for the run and not found here: "
                         + ", ".join(f"``{item}``" for item in absent) + ".")
        failing = [escape(f"{item['name']} ({item['text']})") for check in report["checks"].values()
                   for item in check.get("items", []) if item.get("status") == "fail"]
        if verdict != "PASS" and failing:
            notes.append("Signoff's failing items: " + "; ".join(failing) + ".")
        for note in notes:
            progress(note.replace("``", ""))

        lines += list_table(f"``signoff run signoff/{name}.toml``, verdict {verdict}",
                            ["Row", "Limit", *configuration.corners, "View", "Status"], rows)
        lines += [" ".join(notes), ""] if notes else []
    return lines, reports


def model_section(channel, folder, core):
    names = [name for name, _, _ in MODEL_FIGURES]
    fitted = {corner: read_printed_figures(folder / "spec" / MODEL_BENCH / corner / MODEL_LOG, names)
              for corner in channel.corners}
    rows = []
    for name, label, unit in MODEL_FIGURES:
        view = "model"
        if name in TRANSISTOR_FIGURES:
            view = core
        elif name in COMPARISON_FIGURES:
            view = f"model against {core}"
        rows.append([f"{label} ({unit})" if unit else label,
                     *(f"{fitted[corner][name]:.4g}" for corner in channel.corners), view])

    # Turn the noise bench's output noise into ENC with the model's gain
    values_path = folder / "spec" / "values.csv"
    values = group_values(read_values(values_path), values_path)
    cells = []
    for corner in channel.corners:
        log = folder / "spec" / "noise" / corner / "run.log"
        if not log.exists():
            cells.append("")
            continue
        microvolts = read_output_noise(log)
        gain = fitted[corner]["model_gain_mv_fc"] * 1e-3
        cells.append(f"{channel_model.enc_electrons(microvolts * 1e-6, gain):.4g}")
    if not any(cells):
        raise DatasheetError(f"{folder}: no noise run at any corner of the model bench")
    rows.append(["ENC from the noise bench's output noise and the model's gain (e)", *cells, "model"])

    # Set the trim's rounding against the transistors' trimmed spread
    try:
        step = trimprocedure.read_parameters(folder).slope_mean_fc
    except trimprocedure.ParameterError as error:
        raise DatasheetError(str(error)) from None
    residual = channel_model.trim_residual_fc(step)
    spread = values.get("threshold_spread")
    if spread is None or spread.statistic is None or spread.statistic[0] != TRIM_CORNER:
        raise DatasheetError(f"{values_path}: no threshold_spread statistic at {TRIM_CORNER}")
    _, statistic, count, trimmed = spread.statistic
    rows.append(["Trim residual from the mean code step alone (fC)",
                 *(f"{residual:.3g}" if corner == TRIM_CORNER else "" for corner in channel.corners), "model"])
    rows.append([f"Threshold spread after trim, {statistic} of {count} samples (fC)",
                 *(f"{trimmed:.3g}" if corner == TRIM_CORNER else "" for corner in channel.corners), core])
    return list_table(f"Model fitted to the {core}, bench ``{MODEL_BENCH}`` of ``signoff run "
                      f"signoff/{channel.name}.toml``", ["Figure", *channel.corners, "View"], rows)


def read_output_noise(path):
    lines = read_text(path).splitlines()
    for number, line in enumerate(lines, 1):
        match = OUTPUT_NOISE.match(line.strip())
        if match:
            try:
                return float(match["microvolts"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: output noise is not a number") from None
    raise DatasheetError(f"{path}: no output noise line")


def conditions_section(configurations):
    rows = []
    for name, configuration in configurations.items():
        for corner in configuration.conditions:
            if any(corner["name"] == row[0] for row in rows):
                continue
            try:
                process, vdd, temperature = corner["process"], corner["vdd"], corner["temp"]
            except KeyError as error:
                raise DatasheetError(f"{configuration.path}: corner {corner['name']} has no {error}") from None
            passives = corner.get("res", "typical")
            if corner.get("cap", passives) != passives:
                passives = f"res {passives}, cap {corner['cap']}"
            rows.append([corner["name"], process, f"{vdd}", f"{temperature}", passives, f"``signoff/{name}.toml``"])
    return list_table("Corners", ["Corner", "Transistors", "Supply (V)", "Temperature (C)",
                                  "Resistors and capacitors", "Configuration"], rows)


def area_section(configurations, reports, folders):
    blocks = configurations[CHANNEL].cells
    device_areas = {cell: cell_device_area(cell) for cell in blocks}
    drawn_areas, sources = {}, {}
    for name, configuration in configurations.items():
        if configuration.kind != "analog":
            continue
        for cell in configuration.drawn:
            key = f"{cell}.area_um2"
            if key not in reports[name]["figures"]:
                raise DatasheetError(f"{folders[name]}/report.json: no figure {key}")
            if cell in sources and name != cell:
                continue
            drawn_areas[cell] = float(reports[name]["figures"][key])
            checks = reports[name]["checks"]
            sources[cell] = (f"DRC {checks['drc']['status']}, LVS {checks['lvs']['status']}, "
                             f"``signoff run signoff/{name}.toml``")
    areas = block_areas(blocks, drawn_areas)
    block_areas((MACRO, ARRAY), drawn_areas)
    progress(f"the blocks fill {sum(areas.values()) / drawn_areas[MACRO]:.0%} of the macro")

    rows = []
    for cell in blocks:
        rows.append([f"``{cell}``", format_area(device_areas[cell]), format_area(areas[cell]),
                     f"{device_areas[cell] / areas[cell]:.0%}", sources[cell]])
    rows.append(["blocks together", format_area(sum(device_areas.values())), format_area(sum(areas.values())),
                 f"{sum(device_areas.values()) / sum(areas.values()):.0%}", ""])
    rows.append([f"``{MACRO}``, one channel", format_area(sum(device_areas.values())),
                 format_area(drawn_areas[MACRO]), f"{sum(device_areas.values()) / drawn_areas[MACRO]:.0%}",
                 sources[MACRO]])
    rows.append([f"``{ARRAY}``, three channels abutted", "", format_area(drawn_areas[ARRAY]), "",
                 sources[ARRAY]])
    return list_table("Drawn area", ["Cell", "Device area (um2)", "Drawn area (um2)", "Devices", "Source"],
                      rows, widths=[24, 14, 14, 10, 38])


def trim_section(channel_run, trim_folder):
    summary, failures = read_trim_summary(run_trim(channel_run, trim_folder))
    rows = [
        ["Channels", f"{summary['channels']:.0f}"],
        [f"Spread of the 50 % points before trim, code {DEFAULT_CODE} (rms)", f"{summary['spread_before_fc']:.4f} fC"],
        ["Spread of the 50 % points after trim, chosen codes (rms)", f"{summary['spread_after_fc']:.4f} fC"],
        ["Share of channels whose code lies inside the 4-bit range", f"{summary['inside_range_share']:.4f}"],
        ["Channels left untrimmed", f"{summary['untrimmed_channels']:.0f}"],
        ["S-curve fits that failed, every scan", f"{summary['failed_fits']:.0f}"],
        *([f"Channels without a fit at {scan}", f"{count}"] for scan, count in failures.items()),
    ]
    return list_table(f"Model, ``python3 -m gerstrip.trimprocedure --run {channel_run} --channels "
                      f"{TRIM_CHANNELS} --seed {TRIM_SEED}``", ["Figure", "Value"], rows, widths=[70, 30])


def draw_plots(plots, output):
    """Draw each plot, and return its table row and any note that it gives."""
    rows, notes = [], []
    for name, content, source, view, draw in plots:
        note = draw(output / name)
        notes += [note] if note else []
        rows.append([f"``{name}``", content, source, view])
    return rows, notes


def run_plots(pyplot, stamp, channel, channel_run, core, output):
    # Find the noise and linearity corners from the rows
    values = group_values(read_values(channel_run / "spec" / "values.csv"))
    noise_corners, linearity_corners = {}, []
    for row in channel.rows:
        for corner in row.corners:
            if row.figure == "noise.enc_e":
                noise_corners.setdefault(corner, values[row.name].corners[corner])
            if row.bench == "linearity" and corner not in linearity_corners:
                linearity_corners.append(corner)
    if not noise_corners or len(linearity_corners) != 1:
        raise DatasheetError(f"{channel.path}: need rows of noise.enc_e and one linearity corner")

    run_name = f"``signoff run signoff/{channel.name}.toml``"
    fitted = f"{core}, and the model fitted to it"
    return draw_plots([
        ("pulses.png", "hit and neighbour pulses, transistors and model", run_name, fitted,
         lambda path: plot_pulses(pyplot, stamp, channel_run, channel.corners, path)),
        ("zin.png", "preamplifier input impedance, transistors and fitted model", run_name, fitted,
         lambda path: plot_zin(pyplot, stamp, channel_run, channel.corners, path)),
        ("noise.png", "largest noise contributors", run_name, core,
         lambda path: plot_noise(pyplot, stamp, channel_run, noise_corners, path)),
        ("linearity.png", "linearity", run_name, core,
         lambda path: plot_linearity(pyplot, stamp, channel_run, linearity_corners[0], path)),
        ("counting.png", "noise counts and efficiency for 2 fC hits against the threshold", run_name, core,
         lambda path: plot_counting(pyplot, stamp, channel_run, list(noise_corners), path)),
    ], output)


def trim_plots(pyplot, stamp, channel, trim_folder, output):
    source = f"``python3 -m gerstrip.trimprocedure`` on ``signoff run signoff/{channel.name}.toml``"
    return draw_plots([
        ("scurves.png", "S-curves with their fits", source, "model",
         lambda path: plot_scurves(pyplot, stamp, trim_folder, path)),
        ("trim.png", "50 % points before and after trim", source, "model",
         lambda path: plot_trim(pyplot, stamp, trim_folder, path)),
    ], output)


def generate(runs, output, trim_folder, stamp):
    # Check the runs
    runs, output, trim_folder = Path(runs), Path(output), Path(trim_folder)
    if not runs.is_dir():
        raise DatasheetError(f"no sign-off runs at {runs}")
    folders = {name: runs / name for name in CONFIGURATIONS}
    for name, folder in folders.items():
        if not folder.is_dir():
            raise DatasheetError(f"no run of signoff/{name}.toml at {folder}")
    commit = git_commit()
    configurations = {name: read_configuration(ROOT / "signoff" / f"{name}.toml") for name in CONFIGURATIONS}
    channel = configurations[CHANNEL]

    # Write every section, each after its marker
    lines = [f".. Generated by {stamp}. Do not edit.", ""]
    lines += marker("results")
    results, reports = results_section(configurations, folders, runs, commit)
    lines += results
    core = core_view(channel, reports[CHANNEL])
    lines += marker("model") + model_section(channel, folders[CHANNEL], core)
    lines += marker("conditions") + conditions_section(configurations)
    lines += marker("areas") + area_section(configurations, reports, folders)

    # Draw the run's curves ahead of the trim procedure, which takes over a minute
    output.mkdir(parents=True, exist_ok=True)
    pyplot = start_plots()
    plots, notes = run_plots(pyplot, stamp, channel, folders[CHANNEL], core, output)
    lines += marker("trim") + trim_section(folders[CHANNEL], trim_folder)
    more_plots, more_notes = trim_plots(pyplot, stamp, channel, trim_folder, output)
    lines += marker("plots")
    lines += list_table(f"Plots in ``{output}``, each generated by {COMMAND}", ["File", "Content", "Run", "View"],
                        plots + more_plots, widths=[16, 34, 34, 16])
    lines += [" ".join(notes + more_notes), ""] if notes or more_notes else []
    lines += marker("end")

    rows_path = output / "rows.rst"
    rows_path.write_text("\n".join(lines))
    progress(f"wrote {rows_path}")


if __name__ == "__main__":
    sys.exit(main())
