"""Datasheet of the detector from the last sign-off run: doc/datasheet.rst and its plots."""

import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")

import klayout.lay  # noqa: E402
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sigil_watch import SigilError, law, post, rawfile, reference, s11, temperature  # noqa: E402

DETECTOR = "sigil_watch"
CORE = "sigil_core"
CONFIGURATIONS = (DETECTOR, CORE)
MODEL_ROW = "model"
PLOT_LIMIT_BYTES = 150_000
S11_SPAN_GHZ = (70.0, 84.0)
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
POWER_SWEEP_COLUMNS = ("pin_dbm", "output_v", "reading_dbm")
FREQUENCY_SWEEP_COLUMNS = ("freq_ghz", "output_v", "reading_dbm")
PARAMETER_COLUMNS = ("name", "value", "unit")
SUPPLY_CARRIER = Path("doc") / "supply_carrier.txt"
SUPPLY_CARRIER_FIGURES = ("ripple_uv", "move_db", "reading_dbm", "zero_rf_uv", "zero_rf_db")
RIPPLE_LABELS = {"100k": "100 kHz", "1m": "1 MHz", "10m": "10 MHz"}
COLOURS = ("tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange", "tab:brown")
MARKERS = ("o", "s", "^", "v", "D", "P")

# the sign-off's netlist column, and what it means for this design
# Both configurations name the drawn core, extracted with capacitance only, so "configured" is extracted once a
# [[cell]] carries a layout; the checks in source() hold the configuration to that.
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

UNITS = {"uW": "µW", "uA": "µA", "uV": "µV", "us": "µs", "deg": "°"}

PORTS = {
    "vdd": ("supply", "1.08 to 1.32 V, 1.2 V nominal"),
    "vss": ("supply", "ground"),
    "iref": ("input", "10 µA reference current from the chip, into the bias block"),
    "rfin": ("input", "RF at the pad, 50 Ω, −20 to +5 dBm, 72 to 82 GHz"),
    "outp": ("output", "positive side of the differential DC output, 1 pF load to vss"),
    "outn": ("output", "negative side of the differential DC output, 1 pF load to vss"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    low: float
    high: float
    worst: float | None
    unit: str
    where: str
    status: str
    source: str = ""
    values: list = field(default_factory=list)


@dataclass
class Run:
    name: str
    command: str
    verdict: str
    corners: list
    rows: list


@dataclass
class Plot:
    name: str
    data: bytes
    alt: str
    caption: str


# input files

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def markdown_cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_table(path):
    """The rows of a sign-off spec/table.md as {column: text} with their line numbers."""
    lines = [(number, line) for number, line in enumerate(read_text(path).splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")

    # header and rule
    number, line = lines[0]
    header = markdown_cells(line)
    if header is None:
        raise DatasheetError(f"{path}:{number}: garbled table header {line!r}")
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}:{number}: the table has no column {', '.join(missing)}")
    number, line = lines[1]
    rule = markdown_cells(line)
    if rule is None or len(rule) != len(header) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise DatasheetError(f"{path}:{number}: expected the table's rule line, got {line!r}")

    rows = []
    for number, line in lines[2:]:
        cells = markdown_cells(line)
        if cells is None or len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: garbled table line {line!r}")
        rows.append((number, dict(zip(header, cells))))
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def parse_limit(text, where):
    """(lowest, highest) of a limit such as 'at most 2' or 'at least -4, at most 4'."""
    low, high = -math.inf, math.inf
    parts = [part.strip() for part in text.split(",")]
    for part in parts:
        bound = re.fullmatch(r"at (least|most) (\S+)", part)
        if not bound:
            raise DatasheetError(f"{where}: garbled limit {text!r}")
        if bound[1] == "least":
            low = parse_number(bound[2], where)
        else:
            high = parse_number(bound[2], where)
    return low, high


def read_csv(path, columns):
    """The records of a CSV file whose header holds columns, as (line number, {column: text})."""
    reader = csv.reader(io.StringIO(read_text(path)), strict=True)
    try:
        numbered = [(reader.line_num, record) for record in reader if any(cell.strip() for cell in record)]
    except csv.Error as error:
        raise DatasheetError(f"{path}:{reader.line_num}: {error}") from None
    if not numbered:
        raise DatasheetError(f"{path}: empty file")
    line, header = numbered[0]
    header = [cell.strip() for cell in header]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path}:{line}: no column {', '.join(missing)} in the header {','.join(header)}")

    found = []
    for line, record in numbered[1:]:
        if len(record) != len(header):
            raise DatasheetError(f"{path}:{line}: {len(record)} fields where the header has {len(header)}")
        found.append((line, dict(zip(header, (cell.strip() for cell in record)))))
    return found


def read_sweep(path, columns):
    """The numeric columns of a model sweep as arrays."""
    records = read_csv(path, columns)
    if len(records) < 2:
        raise DatasheetError(f"{path}: a sweep needs at least two rows, it has {len(records)}")
    table = {name: [] for name in columns}
    for line, record in records:
        for name in columns:
            table[name].append(parse_number(record[name], f"{path}:{line}"))
    return {name: np.array(values) for name, values in table.items()}


def read_parameters(path):
    parameters = {}
    for line, record in read_csv(path, PARAMETER_COLUMNS):
        if not record["name"]:
            raise DatasheetError(f"{path}:{line}: a parameter without a name")
        if record["name"] in parameters:
            raise DatasheetError(f"{path}:{line}: parameter {record['name']} is given twice")
        parameters[record["name"]] = (parse_number(record["value"], f"{path}:{line}"), record["unit"])
    if not parameters:
        raise DatasheetError(f"{path}: no parameters")
    return parameters


def read_configuration(root, name, path=None, seen=()):
    """The corners, cells and spec rows of signoff/NAME.toml, those of the files that it includes first."""
    path = path or root / "signoff" / f"{name}.toml"
    if path in seen:
        raise DatasheetError(f"{path}: includes itself")
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # included rows come first in the sign-off's table
    merged = {"corner": [], "cell": [], "spec": []}
    include = table.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(entry, str) for entry in include):
        raise DatasheetError(f"{path}: include is neither a path nor a list of paths")
    for entry in include:
        for key, entries in read_configuration(root, name, root / entry, (*seen, path)).items():
            merged[key] += entries
    for key in merged:
        entries = table.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise DatasheetError(f"{path}: {key} is not a list of [[{key}]] tables")
        if key != "cell" and not all(isinstance(entry.get("name"), str) for entry in entries):
            raise DatasheetError(f"{path}: a [[{key}]] without a name")
        merged[key] += entries
    library = table.get("library", {})
    if isinstance(library, dict) and library.get("layout"):
        merged["cell"].append({"layout": library["layout"]})

    if path == root / "signoff" / f"{name}.toml":
        for key in ("spec", "corner"):
            if not merged[key]:
                raise DatasheetError(f"{path}: no [[{key}]]")
    return merged


def read_verdict(path, name):
    try:
        report = json.loads(read_text(path))
        verdict = report["verdict"]
        reported = report["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    if reported != name:
        raise DatasheetError(f"{path}: the report is of {reported!r}, not {name!r}")
    return str(verdict)


def read_ports(path, cell):
    """The port names of .subckt cell in a SPICE file, continuation lines included."""
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt {cell}")


# sign-off tables

def source(name, figure, netlists, configuration, path):
    # every figure of the model bench describes the fitted model
    if name == MODEL_ROW or figure.partition(".")[0] == MODEL_ROW:
        return "model"
    tags = set()
    for netlist in netlists:
        if netlist == "configured":
            if not any(cell.get("layout") for cell in configuration["cell"]):
                raise DatasheetError(f"{path}: row {name} ran on the configured netlist, which holds no drawn cell")
            tags.add("extracted")
        elif netlist in NETLISTS:
            tags.add(NETLISTS[netlist])
        else:
            raise DatasheetError(f"{path}: row {name} has the unknown netlist {netlist!r}")
    if len(tags) > 1:
        raise DatasheetError(f"{path}: row {name} mixes netlists {', '.join(sorted(netlists))}")
    return tags.pop() if tags else "extracted"


def signoff_rows(folder, configuration):
    """Rows of spec/table.md named from the configuration, with their values from spec/values.csv."""
    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    table = read_table(table_path)
    specs = configuration["spec"]
    if len(table) != len(specs):
        raise DatasheetError(f"{table_path}: {len(table)} rows, but the configuration has {len(specs)} [[spec]] rows")

    rows = []
    for (line, cells), spec in zip(table, specs):
        where = f"{table_path}:{line}"
        if cells["Row"] not in (spec.get("about"), spec["name"]):
            raise DatasheetError(f"{where}: row {cells['Row']!r} is not the configuration's row {spec['name']}")
        low, high = parse_limit(cells["Limit"], where)
        worst = parse_number(cells["Worst"], where) if cells["Worst"] else None
        rows.append(Row(spec["name"], cells["Row"], cells["Limit"], low, high, worst,
                        cells["Unit"], cells["Where"], cells["Status"]))

    # values by row
    named = {row.name: row for row in rows}
    netlists = {row.name: [] for row in rows}
    for line, record in read_csv(values_path, VALUES_COLUMNS):
        where = f"{values_path}:{line}"
        if record["row"] not in named:
            raise DatasheetError(f"{where}: row {record['row']!r} is not in {table_path}")
        row = named[record["row"]]
        if record["unit"] != row.unit:
            raise DatasheetError(f"{where}: unit {record['unit']!r} where the table gives {row.unit!r}")
        row.values.append((record["where"], parse_number(record["value"], where)))
        netlists[row.name].append(record["netlist"])
    for row in rows:
        if row.worst is not None and not row.values:
            raise DatasheetError(f"{values_path}: no values of row {row.name}, which the table gives as {row.worst:g}")
        figure = next(spec["figure"] for spec in specs if spec["name"] == row.name)
        row.source = source(row.name, figure, set(netlists[row.name]), configuration, values_path)
    return rows


def margin(value, low, high):
    return min(high - value, value - low)


def worst_value(values, low, high):
    """The value nearest its limit, or furthest past it; of two equally near, the larger."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    return min(values, key=lambda value: (margin(value, low, high), -value))


def by_corner(row, corners):
    """{label: {corner: worst value}}; a where such as 'typical, 3sigma of 30 samples' or 'typical loop_scale=0.7'
    gets a label of its own."""
    groups = {}
    for where, value in row.values:
        corner, _, detail = (part.strip() for part in where.partition(","))
        corner, _, setting = corner.partition(" ")
        detail = ", ".join(part for part in (setting.strip(), detail) if part)
        if corner not in corners:
            raise DatasheetError(f"row {row.name}: {where!r} names no corner of the configuration")
        label = f"{row.name} ({detail})" if detail else row.name
        groups.setdefault(label, {}).setdefault(corner, []).append(value)
    return {label: {corner: worst_value(values, row.low, row.high) for corner, values in cells.items()}
            for label, cells in groups.items()}


def commit_of(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git could not name the commit of {root} ({error}); give it with --run") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{root} is not a git checkout: {result.stderr.strip()}; give the commit with --run")
    return result.stdout.strip()


# bench results

def corner_folder(signoff, bench, corner):
    folder = signoff / DETECTOR / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


def detect_results(signoff, corners):
    """{corner: (outputs at post.DETECT_DBM in volts, input-referred errors in dB)}."""
    found = {}
    for corner in corners:
        folder = corner_folder(signoff, "detect", corner)
        figures = post.detect(folder)
        _, values = post.run_log(folder)
        outputs = post.series(values, "out", range(1, len(post.DETECT_DBM) + 1))
        deviations = np.array([figures[f"dev_{post.level_name(power)}_db"] for power in post.DETECT_DBM])
        found[corner] = (outputs, deviations)
    return found


def flat_results(signoff, corners):
    """{corner: readings in dBm at post.FLAT_GHZ}."""
    found = {}
    for corner in corners:
        figures = post.flat(corner_folder(signoff, "flat", corner))
        found[corner] = np.array([figures[f"reading_{frequency}_dbm"] for frequency in post.FLAT_GHZ])
    return found


def supply_results(signoff, corners):
    """{corner: figures of the supply bench}."""
    return {corner: post.supply(corner_folder(signoff, "supply", corner)) for corner in corners}


def carrier_result(root):
    """Figures and provenance of the supply bench's carrier check, which make supply_carrier records."""
    path = root / SUPPLY_CARRIER
    text = read_text(path)
    try:
        figures = post.measures(text)
    except SigilError as error:
        raise DatasheetError(f"{path}: {error}") from None
    missing = [name for name in SUPPLY_CARRIER_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}; make supply_carrier writes it")
    origin = next((line[1:].strip() for line in text.splitlines() if line.startswith("#")), "")
    if not origin:
        raise DatasheetError(f"{path}: no comment line naming the run")
    return figures, origin


def reference_results(root, corners, detect, readings, fitted):
    """Comparisons of the detect and flat readings with the reference runs of make reference."""
    path = root / "doc" / "reference.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no reference; make reference writes it")
    levels = reference.read(path)
    found = {}
    for corner in corners:
        _, deviations = detect[corner]
        for power, deviation in zip(post.DETECT_DBM, deviations):
            if (float(power), 77.0) in reference.POINTS:
                found[("detect", corner, float(power), 77.0)] = float(deviation)
        for frequency, reading in zip(post.FLAT_GHZ, readings[corner]):
            if (-10.0, float(frequency)) in reference.POINTS:
                found[("flat", corner, -10.0, float(frequency))] = float(reading) + 10.0
    compared = reference.compare(levels, fitted, corners, found)
    return compared, reference.step_errors(levels, fitted, corners), levels


def temperature_results(root, fitted):
    """(points, command) of the temperature sweep's table, its errors checked against the law."""
    path = root / "doc" / "temperature.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no temperature sweep; make temperature writes it (--no-temperature leaves it "
                             "out)")
    first = read_text(path).partition("\n")[0]
    named = re.fullmatch(r"# generated by (.+?) from the signoff sim runs of .*", first)
    if not named:
        raise DatasheetError(f"{path}:1: the first line names no generator, {first!r}")
    points = temperature.read(path, fitted)
    temperature.check(points)
    return points, named[1]


def s11_results(signoff, corners):
    """{corner: (frequency in GHz, S11 in dB)} over S11_SPAN_GHZ."""
    found = {}
    for corner in corners:
        path = corner_folder(signoff, "s11", corner) / "s11.raw"
        frequency, values_db = s11.from_plot(rawfile.read_plot(path, "ac"), "v(rfin)", "i(vport)")
        gigahertz = frequency / 1e9
        inside = (gigahertz >= S11_SPAN_GHZ[0] - 1e-9) & (gigahertz <= S11_SPAN_GHZ[1] + 1e-9)
        if np.count_nonzero(inside) < 2:
            raise DatasheetError(f"{path}: fewer than two points from {S11_SPAN_GHZ[0]:g} to {S11_SPAN_GHZ[1]:g} GHz")
        found[corner] = (gigahertz[inside], values_db[inside])
    return found


def model_results(signoff, corners):
    """{corner: (power sweep, frequency sweep, parameters)} of the model bench."""
    found = {}
    for corner in corners:
        folder = signoff / DETECTOR / "spec" / "model" / corner
        if not folder.is_dir():
            raise DatasheetError(
                f"{folder}: no model run; the model bench has not run at {corner} (--no-model leaves the model out)")
        found[corner] = (read_sweep(folder / "power_sweep.csv", POWER_SWEEP_COLUMNS),
                         read_sweep(folder / "frequency_sweep.csv", FREQUENCY_SWEEP_COLUMNS),
                         read_parameters(folder / "parameters.csv"))
    names = {corner: list(parameters) for corner, (_, _, parameters) in found.items()}
    first = next(iter(names.values()))
    for corner, listed in names.items():
        if sorted(listed) != sorted(first):
            raise DatasheetError(f"the model's parameters at {corner} ({', '.join(listed)}) are not those at "
                                 f"{corners[0]} ({', '.join(first)})")
    return found


def run_law(root):
    """The law of the run's checkout, which must be the one that post takes its errors against."""
    fitted = law.read(root / "design" / "law.txt")
    used = law.read(post.LAW_FILE)
    if fitted != used:
        raise DatasheetError(f"{root / 'design' / 'law.txt'} differs from {post.LAW_FILE}, so the errors of this "
                             "checkout's post script would not be those of the run")
    return fitted


# plots

def png(figure, limit=PLOT_LIMIT_BYTES, name="plot"):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)
    data = buffer.getvalue()
    if len(data) >= limit:
        raise DatasheetError(f"{name}.png is {len(data)} bytes, over the limit of {limit}")
    return data


def axes(title, xlabel, ylabel, size=(8.0, 4.0)):
    figure, axis = pyplot.subplots(figsize=size, layout="constrained")
    axis.set_title(title)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def styles(corners):
    """(colour, marker, corner) for each corner; they repeat past the sixth rather than drop a corner."""
    return [(COLOURS[index % len(COLOURS)], MARKERS[index % len(MARKERS)], corner)
            for index, corner in enumerate(corners)]


def legend(axis):
    # outside the axes, so that no curve or point is hidden
    axis.legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)


def transfer_plot(corners, detect, model, fitted):
    figure, axis = axes("Transfer at 77 GHz", "input power (dBm)", "outp − outn (V)")
    positive = True
    for colour, marker, corner in styles(corners):
        outputs, _ = detect[corner]
        axis.plot(post.DETECT_DBM, outputs, marker, color=colour, markerfacecolor="none", label=f"{corner}, transistors")
        positive &= bool(np.all(outputs > 0))
        if model:
            sweep = model[corner][0]
            axis.plot(sweep["pin_dbm"], sweep["output_v"], "-", color=colour, label=f"{corner}, model")
            positive &= bool(np.all(sweep["output_v"] > 0))
    if not model:
        levels = np.arange(-25.0, 10.5, 0.5)
        axis.plot(levels, fitted.volts(levels), "--", color="grey", label="law, fitted at typical")
        positive &= bool(np.all(fitted.volts(levels) > 0))
    if positive:
        axis.set_yscale("log")
    legend(axis)
    return figure


def conformance_plot(corners, detect, limit_db):
    figure, axis = axes("Input-referred error against the law, 77 GHz", "input power (dBm)", "error (dB)")
    for colour, marker, corner in styles(corners):
        axis.plot(post.DETECT_DBM, detect[corner][1], f"{marker}-", color=colour, label=corner)
    for bound in (-limit_db, limit_db):
        axis.axhline(bound, color="black", linestyle="--", linewidth=1)
    axis.set_ylim(-1.25 * limit_db, 1.25 * limit_db)
    legend(axis)
    return figure


def s11_plot(corners, curves, limit_db):
    figure, axis = axes("S11 at the pad", "frequency (GHz)", "S11 (dB)")
    axis.axvspan(s11.BAND[0] / 1e9, s11.BAND[1] / 1e9, color="grey", alpha=0.15, label="72 to 82 GHz")
    for colour, _, corner in styles(corners):
        axis.plot(*curves[corner], "-", color=colour, label=corner)
    axis.axhline(limit_db, color="black", linestyle="--", linewidth=1, label=f"limit, {limit_db:g} dB")
    axis.set_xlim(*S11_SPAN_GHZ)
    legend(axis)
    return figure


def flatness_plot(corners, readings, model):
    figure, axis = axes("Reading at −10 dBm over frequency", "frequency (GHz)", "reading (dBm)")
    for colour, marker, corner in styles(corners):
        axis.plot(post.FLAT_GHZ, readings[corner], marker, color=colour, markerfacecolor="none",
                  label=f"{corner}, transistors")
        if model:
            sweep = model[corner][1]
            axis.plot(sweep["freq_ghz"], sweep["reading_dbm"], "-", color=colour, label=f"{corner}, model")
    axis.axhline(-10.0, color="black", linestyle=":", linewidth=1, label="applied, −10 dBm")
    legend(axis)
    return figure


def temperature_plot(points, command):
    figure, axis = axes(f"Error over temperature, {temperature.CORNER}, {temperature.VDD:g} V, {temperature.GHZ:g} GHz",
                        "temperature (°C)", "error (dB)")
    for colour, marker, pin in styles(sorted({item.pin for item in points})):
        level = sorted((item for item in points if item.pin == pin), key=lambda item: item.temp)
        axis.plot([item.temp for item in level], [item.error for item in level], f"{marker}-", color=colour,
                  label=f"{pin:+g} dBm")
    for bound in (-temperature.AIM_DB, temperature.AIM_DB):
        axis.axhline(bound, color="black", linestyle="--", linewidth=1,
                     label=f"aim, ±{temperature.AIM_DB:g} dB" if bound > 0 else None)
    largest = max(temperature.AIM_DB, *(abs(item.error) for item in points))
    axis.set_ylim(-1.25 * largest, 1.25 * largest)
    axis.text(0.01, 0.02, command, transform=axis.transAxes, fontsize="x-small", color="dimgrey")
    legend(axis)
    return figure


def layer_properties():
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    found = sorted(folder.glob("*.lyp"))
    return found[0] if found else None


def layout_plot(gds, properties):
    """The top cell core drawn by KLayout, placed on axes in µm."""
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds}: no such GDS")
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if tops != ["core"]:
        raise DatasheetError(f"{gds}: the top cells are {', '.join(tops) or 'none'}, not core alone")
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()

    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: the cell core is empty")
    figure, axis = axes("Drawn core (cell core)", "x (µm)", "y (µm)",
                        size=(8.0, max(2.5, 8.0 * box.height() / box.width() + 1.0)))
    axis.grid(False)
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")

    # KLayout draws at the size of the axes, because a resampled drawing loses its fills and doubles the file
    figure.canvas.draw()
    window = axis.get_window_extent()
    width, height = max(1, round(window.width)), max(1, round(window.height))
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1, box)
    image = matplotlib.image.imread(io.BytesIO(pixels.to_png_data()), format="png")
    axis.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    return figure, box


# document

def figure_text(value):
    text = f"{value:#.4g}"
    if "e" not in text:
        text = text.rstrip(".")
    return text


def unit_text(unit):
    return UNITS.get(unit, unit)


def literal(text):
    return f"``{text}``"


def list_table(header, rows, indent=""):
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"{indent}   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def corner_text(corner):
    parts = [f"{corner.get('process', '')} MOS".strip()]
    skews = [f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner]
    if skews:
        parts.append(", ".join(skews))
    return parts


def uncertainty_lines(compared, detector, commit, fitted):
    comparisons, steps, levels = compared
    names = list(steps)
    largest = max(comparisons, key=lambda item: item.bound)
    most = reference.POINTS_A_CYCLE[-1]
    pin, ghz = reference.CONVERGENCE_POINT
    lines = heading("Simulation uncertainty", "-")
    lines += [
        "detect and flat integrate the carrier at the points a cycle that their decks set, and the level bench, on "
        "which the law is fitted, at 12; each carrier is prewarped so that the network sees the stated frequency.",
        f"``make reference`` runs the level bench at each corner at 12 points a cycle at every point below (250 ns on "
        f"the level, and 500 ns at +5 dBm), and at 24 and {most} points at {pin:g} dBm and {ghz:g} GHz alone, because "
        f"{most} points at every point would take over half an hour a run (doc/reference.csv).",
        f"A point's reference is its run with the most points a cycle up to {most}; where that is the 12-point run, "
        f"the bound adds the step error of 12 points at {pin:g} dBm at the same corner, which takes that step error to stand for the "
        "other levels and carriers (it was not run at them).",
        f"The largest bound is {largest.bound:.3f} dB ({largest.bench} at {largest.corner}, {largest.pin:g} dBm, "
        f"{largest.ghz:g} GHz): the benches' distance from the {most}-point runs, which this datasheet gives as the "
        "simulation uncertainty of every transient RF figure only so far as those runs have converged.",
        "",
    ]
    check = reference.convergence_check(levels, fitted)
    if check:
        shift, run = check
        lines += [
            f"A run at {reference.CHECK_POINTS} points a cycle at {reference.CHECK_CORNER}, {pin:g} dBm and {ghz:g} GHz "
            f"reads {shift:+.3f} dB against the {most}-point one and drifts {100 * run.drift_share:+.3f}% of its "
            "output over the last fifth of its dwell.",
            (f"The {most}-point runs are therefore not converged to the aim of {reference.AIM_DB:g} dB, and the bound "
             "above is the benches' distance from them, not a bound on the step error, which these runs leave open."
             if abs(shift) > reference.AIM_DB or not run.settled else
             f"The {most}-point runs agree with it within the aim of {reference.AIM_DB:g} dB."),
            ""]
    else:
        lines += [f"No run at more than {most} points a cycle checks the reference's convergence.", ""]
    lines += list_table(["corner", *(f"{points} points" for points in reference.POINTS_A_CYCLE[:-1])],
                        [[literal(corner), *(f"{steps[corner][points]:+.4f} dB" for points in
                                             reference.POINTS_A_CYCLE[:-1])] for corner in names])
    lines += [f"Step error: the reading at {pin:g} dBm and {ghz:g} GHz less that at {most} points a cycle.", ""]
    lines += list_table(
        ["bench", "corner", "level (dBm)", "carrier (GHz)", "bench's error (dB)", "reference's error (dB)",
         "reference's points a cycle", "difference (dB)", "bound (dB)"],
        [[literal(item.bench), literal(item.corner), f"{item.pin:g}", f"{item.ghz:g}", f"{item.reading:+.3f}",
          f"{item.reference:+.3f}", f"{item.points}", f"{item.difference:+.3f}", f"{item.bound:.3f}"]
         for item in sorted(comparisons, key=lambda item: (names.index(item.corner), item.bench, item.ghz, item.pin))])
    lines += [f"An error is the reading through the law less the applied level. The benches' readings come from "
              f"``{detector.command}`` at {commit}; the reference's from the runs that doc/reference.csv names, "
              "read through the same law.", ""]
    unsettled = [level for level in levels if not level.settled]
    if unsettled:
        lines += [f"These reference runs drift by more than {100 * reference.DRIFT_SHARE:g}% of their output over the "
                  "last fifth of their dwell, so they are not settled to the reference's own bar: " + "; ".join(
            f"{level.corner} {level.pin:g} dBm {level.ghz:g} GHz {level.points} points, "
            f"{100 * level.drift_share:+.3f}%" for level in unsettled) + ".", ""]
    return lines


def temperature_lines(swept):
    lines = heading("Error over temperature", "-")
    if swept is None:
        return lines + ["The temperature sweep (``make temperature``) was not run for this datasheet, which was "
                        "generated with ``--no-temperature``, so it gives no error over temperature.", ""]
    points, command = swept
    levels = sorted({item.pin for item in points})
    temps = sorted({item.temp for item in points})
    grid = {(item.temp, item.pin): item for item in points}
    worst = temperature.worst_by_level(points)
    outside = sorted((item for item in points if abs(item.error) > temperature.AIM_DB),
                     key=lambda item: (item.pin, item.temp))
    lines += [
        f"``{command}`` runs the level bench on the extracted core at {temperature.CORNER} process, "
        f"{temperature.VDD:g} V and {temperature.GHZ:g} GHz at {', '.join(f'{temp:g}' for temp in temps[:-1])} and "
        f"{temps[-1]:g} °C, and reads each output through the law above (doc/temperature.csv).",
        f"The aim is ±{temperature.AIM_DB:g} dB at every temperature and level, and it is "
        + ("met at every point." if not outside else "missed at " + ", ".join(
            f"{item.temp:g} °C and {item.pin:g} dBm ({item.error:+.3f} dB)" for item in outside) + "."),
        "",
    ]
    lines += list_table(["temperature (°C)", *(f"{pin:+g} dBm" for pin in levels)],
                        [[f"{temp:g}", *(f"{grid[(temp, pin)].error:+.3f} dB" for pin in levels)] for temp in temps]
                        + [["worst", *(f"{worst[pin][0]:+.3f} dB at {worst[pin][1]:g} °C" for pin in levels)]])
    lines += [f"An error is the reading through the law less the applied level, extracted, from ``{command}`` at "
              f"{temperature.CORNER}.", ""]
    return lines


def supply_lines(supply, carrier, detector, commit):
    names = list(supply)
    figures, origin = carrier
    ripple_mv = 1e3 * post.RIPPLE_V
    lines = heading("Supply rejection", "-")
    lines += [
        f"The supply bench puts {ripple_mv:g} mV of sine (amplitude) on vdd at "
        f"{', '.join(list(RIPPLE_LABELS.values())[:-1])} and {list(RIPPLE_LABELS.values())[-1]}, with the reference "
        "current fed from a clean supply and no RF.",
        "The amplitude of outp − outn at the ripple's frequency is fitted over whole periods after the onset has "
        f"settled for {1e6 * post.RIPPLE_SETTLE_S:g} µs, and it agrees with an AC run of the same circuit within "
        f"{100 * post.RIPPLE_AC_SHARE:g}%.",
        "The carrier is left out, because a transient with the 77 GHz carrier over 100 kHz periods would take hours.",
        f"The ripple is referred to the input through the law instead: the move is the largest change of the reading "
        f"when the output of a {post.RIPPLE_READING_DBM:g} dBm reading moves by that amplitude either way, together "
        "with the shift of its mean.",
        f"The figures come from ``{detector.command}`` at {commit}.",
        "",
    ]
    table = []
    for name, label in RIPPLE_LABELS.items():
        table.append([label, "amplitude of outp − outn (µV)",
                      *(figure_text(supply[corner][f"ripple_{name}_uv"]) for corner in names)])
        table.append([label, f"move of a {post.RIPPLE_READING_DBM:g} dBm reading (dB)",
                      *(figure_text(supply[corner][f"move_{name}_db"]) for corner in names)])
    table.append(["10 kHz to 100 MHz", "largest amplitude in the AC run (µV)",
                  *(f"{figure_text(supply[corner]['ac_peak_uv'])} at {figure_text(supply[corner]['ac_peak_mhz'])} MHz"
                    for corner in names)])
    lines += list_table(["ripple", "figure", *names], table)
    lines += [
        f"A transient with the carrier at {figures['reading_dbm']:.2f} dBm and the 10 MHz ripple ({origin}) reads "
        f"{figure_text(figures['ripple_uv'])} µV and {figures['move_db']:.3f} dB, against "
        f"{figure_text(figures['zero_rf_uv'])} µV and {figures['zero_rf_db']:.3f} dB at zero RF from the supply bench "
        "in the same run, so the zero-RF figure stands for the ripple at the bottom of the range "
        f"within {abs(figures['move_db'] - figures['zero_rf_db']):.3f} dB.",
        "",
    ]
    return lines


def write_document(runs, detector_rows, corners, fitted, model, plots, commit, no_model, compared, swept,
                   supply):
    detector = runs[DETECTOR]
    commands = " and ".join(f"``{run.command}``" for run in runs.values())
    lines = [f".. generated by make datasheet (tools/datasheet.py) from the sign-off run of commit {commit}: "
             f"{' and '.join(run.command for run in runs.values())}", ""]
    lines += heading("sigil-watch datasheet", "=")

    # design
    power = next((row for row in detector_rows if row.name == "power"), None)
    power_text = (f"It draws {figure_text(power.worst)} {unit_text(power.unit)} from the supply and the reference at "
                  f"1.2 V ({power.where}, row ``power``)."
                  if power is not None and power.worst is not None else "Its power was not measured in this run.")
    lines += [
        "sigil-watch is a 77 GHz RF power detector for the transmit monitor of an automotive radar chip on IHP SG13G2.",
        "A 50 Ω rsil termination absorbs the RF at the pad, a Meyer rectifier of two npn13G2 arrays turns the voltage "
        "across it into a DC difference between two emitters, and a fully differential folded-cascode amplifier with "
        "common-mode feedback buffers that difference into outp − outn, which rises with input power.",
        "It takes −20 to +5 dBm from 72 to 82 GHz, runs from one supply of 1.08 to 1.32 V (1.2 V nominal) "
        "over −40 to 125 °C and takes a 10 µA reference current.",
        power_text,
        "",
    ]
    lines += heading("Ports", "-")
    lines += [f"The ports are those of the cell ``{DETECTOR}``.", ""]
    lines += list_table(["port", "direction", "description"],
                        [[literal(port), direction, text] for port, (direction, text) in PORTS.items()])

    # law
    lines += heading("Transfer law", "-")
    lines += [
        "A reading is converted to input power by inverting V = A·ln I0(b·√P) + c, where V is outp − outn in volts, "
        "P the available input power in watts and I0 the modified Bessel function of order zero.",
        "The constants are fitted once at typical, 77 GHz, by ``make law``, and every input-referred figure below is "
        "taken against them.",
        "",
    ]
    lines += list_table(["constant", "value", "unit"],
                        [["A", figure_text(fitted.a), "V"], ["b", figure_text(fitted.b), "W\\ :sup:`−1/2`"],
                         ["c", figure_text(fitted.c), "V"]])

    # corners
    lines += heading("Corners", "-")
    lines += ["The sign-off simulates every row at these corners, unless the row names fewer.", ""]
    lines += list_table(["corner", "devices", "vdd (V)", "temperature (°C)"],
                        [[literal(corner["name"]), ", ".join(corner_text(corner)), f"{corner['vdd']:g}",
                          f"{corner['temp']:g}"] for corner in corners])

    # sign-off rows
    lines += heading("Sign-off figures", "-")
    verdicts = " and ".join(f"SIGNOFF {run.verdict} for ``{run.name}``" for run in runs.values())
    lines += [
        f"The figures come from {commands} at commit {commit}, which ended {verdicts}.",
        f"``{DETECTOR}`` simulates the whole detector and ``{CORE}`` the core alone.",
        "In both, the drawn core is simulated extracted with capacitance only.",
        "The pad, the feed line, the stub, the series inductor, the termination, the coupling capacitor and the base network "
        "of the whole detector stay schematic at its top level, and the Q1 loop's wiring is the subcircuit that make layout "
        "computes from the drawn core.",
        "The worst figure and its corner are those of the sign-off's own table, and a stretch row gates nothing.",
        "",
    ]
    table = []
    for run in runs.values():
        for row in run.rows:
            if row.worst is None:
                worst, where = "not measured", ""
            elif row.name == MODEL_ROW and no_model:
                worst, where = "left out", ""
            else:
                worst, where = f"{figure_text(row.worst)} {unit_text(row.unit)}", row.where
            table.append([literal(row.name), row.about, f"{row.limit} {unit_text(row.unit)}", worst, where, row.status,
                          f"{row.source}, ``{run.command}`` at {commit}"])
    lines += list_table(["row", "description", "limit", "worst", "corner", "status", "source"], table)
    if no_model:
        lines += ["The Verilog-A model was not built for this run, so the datasheet was generated with ``--no-model``.",
                  "The model's figures, its fitted parameters and its curves are left out.", ""]

    # per corner
    lines += heading("Figures by corner", "-")
    lines += ["Each figure is the worst of its row at that corner.",
              "A row judged on a statistic over samples is listed with it.", ""]
    for run in runs.values():
        names = [corner["name"] for corner in run.corners]
        table = []
        for row in run.rows:
            if not row.values or (row.name == MODEL_ROW and no_model):
                continue
            for label, cells in by_corner(row, names).items():
                table.append([literal(label), unit_text(row.unit),
                              *(figure_text(cells[name]) if name in cells else "" for name in names)])
        lines += [f"``{run.command}``:", ""]
        lines += list_table(["row", "unit", *names], table)

    lines += temperature_lines(swept)
    lines += supply_lines(*supply, detector, commit)
    lines += uncertainty_lines(compared, detector, commit, fitted)

    # model parameters
    lines += heading("Model parameters", "-")
    if model:
        names = [corner["name"] for corner in corners]
        first = model[names[0]][2]
        lines += ["The Verilog-A model's parameters are fitted at each corner by the model bench of "
                  f"``{detector.command}``.", ""]
        lines += list_table(["parameter", "unit", *names],
                            [[literal(name), unit, *(figure_text(model[corner][2][name][0]) for corner in names)]
                             for name, (_, unit) in first.items()])
    else:
        lines += ["The model is left out of this datasheet (``--no-model``), because its bench has not run.", ""]

    # plots
    lines += heading("Plots", "-")
    for plot in plots:
        lines += [f".. figure:: {plot.name}", f"   :alt: {plot.alt}", "", f"   {plot.caption}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def build(signoff, root, gds, output, plot_folder, commit, no_model, no_temperature=False):
    """The document and plots in memory; nothing is written until every input has been read."""
    runs = {}
    for name in CONFIGURATIONS:
        folder = signoff / name
        configuration = read_configuration(root, name)
        runs[name] = Run(name, f"signoff run signoff/{name}.toml", read_verdict(folder / "report.json", name),
                         configuration["corner"], signoff_rows(folder, configuration))
    detector = runs[DETECTOR]
    corners = [corner["name"] for corner in detector.corners]
    for corner in detector.corners:
        if not all(isinstance(corner.get(key), (int, float)) for key in ("vdd", "temp")):
            raise DatasheetError(f"{root / 'signoff'}: corner {corner['name']} has no vdd or temp")
    named = {row.name: row for row in detector.rows}
    for needed in ("conformance", "s11"):
        if needed not in named:
            raise DatasheetError(f"{signoff / DETECTOR / 'spec' / 'table.md'}: no row {needed}")

    ports = read_ports(root / "design" / f"{DETECTOR}.sp", DETECTOR)
    if ports != list(PORTS):
        raise DatasheetError(f"{root / 'design' / f'{DETECTOR}.sp'}: the ports are {' '.join(ports)}, "
                             f"but the datasheet describes {' '.join(PORTS)}")

    # results
    fitted = run_law(root)
    detect = detect_results(signoff, corners)
    readings = flat_results(signoff, corners)
    matches = s11_results(signoff, corners)
    model = None if no_model else model_results(signoff, corners)
    compared = reference_results(root, corners, detect, readings, fitted)
    swept = None if no_temperature else temperature_results(root, fitted)
    supply = (supply_results(signoff, corners), carrier_result(root))

    relative = Path(os.path.relpath(plot_folder, output.parent))
    run = f"From ``{detector.command}`` at {commit}, at {', '.join(corners[:-1])} and {corners[-1]}."
    left_out = " The model's curves are left out (``--no-model``)." if not model else ""
    properties = layer_properties()
    layout, box = layout_plot(gds, properties)
    colours = f"the kit's layer properties ({properties.name})" if properties else "KLayout's default layer colours"
    figures = [
        ("transfer", "transfer curve", transfer_plot(corners, detect, model, fitted),
         "Output of the detect bench at each level (points) "
         + ("with the model's power sweep (lines)." if model else "with the law fitted at typical (dashed).")
         + f"{left_out} {run}"),
        ("conformance", "conformance error by corner", conformance_plot(corners, detect, named["conformance"].high),
         "Input-referred error of the detect bench against the law at each level, with the conformance limit of "
         f"±{named['conformance'].high:g} dB. {run}"),
        ("s11", "S11 by corner", s11_plot(corners, matches, named["s11"].high),
         f"S11 at the pad from the AC run of the s11 bench, with the {named['s11'].high:g} dB limit over the "
         f"band of 72 to 82 GHz (shaded). {run}"),
        ("flatness", "reading at -10 dBm over frequency", flatness_plot(corners, readings, model),
         "Reading at −10 dBm inferred through the law from the flat bench at 72, 77 and 82 GHz (points)"
         + (" with the model's frequency sweep (lines)." if model else ".") + f"{left_out} {run}"),
    ]
    if swept:
        figures.append(
            ("temperature", "error over temperature", temperature_plot(*swept),
             f"Input-referred error of the level bench against the law over temperature, one line per level, with the "
             f"aim of ±{temperature.AIM_DB:g} dB (dashed). Extracted, from ``{swept[1]}`` at {temperature.CORNER}, "
             f"{temperature.VDD:g} V and {temperature.GHZ:g} GHz."))
    figures += [
        ("layout", "layout of the core", layout,
         f"The drawn core ({Path(gds).name}, top cell core, {box.width():.0f} × {box.height():.0f} µm), "
         f"drawn by KLayout with {colours}."),
    ]
    plots = [Plot((relative / f"{name}.png").as_posix(), png(figure, name=name), alt, caption)
             for name, alt, figure, caption in figures]
    text = write_document(runs, detector.rows, detector.corners, fitted, model, plots, commit, no_model, compared,
                          swept, supply)
    return text, plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet.py", description=__doc__)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF_DIR", "build/signoff"),
                        help="the sign-off folder that holds sigil_watch/ and sigil_core/ (default: $SIGNOFF_DIR "
                             "or build/signoff)")
    parser.add_argument("--root", help="checkout that made the run (default: two folders above --signoff)")
    parser.add_argument("--gds", default="build/gds/core.gds", help="the drawn core")
    parser.add_argument("--output", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/plots", help="folder of the PNG plots")
    parser.add_argument("--run", help="commit of the run (default: git rev-parse --short HEAD in --root)")
    parser.add_argument("--no-model", action="store_true", help="leave the model's figures and curves out")
    parser.add_argument("--no-temperature", action="store_true",
                        help="leave the temperature sweep out, stating that it was not run")
    options = parser.parse_args(argv)

    signoff = Path(options.signoff).resolve()
    root = Path(options.root).resolve() if options.root else signoff.parent.parent
    output = Path(options.output).resolve()
    plot_folder = Path(options.plots).resolve()
    try:
        if not signoff.is_dir():
            raise DatasheetError(f"{signoff}: no sign-off folder")
        commit = options.run or commit_of(root)
        text, plots = build(signoff, root, Path(options.gds), output, plot_folder, commit, options.no_model,
                            options.no_temperature)
    except (DatasheetError, SigilError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    plot_folder.mkdir(parents=True, exist_ok=True)
    for plot in plots:
        path = output.parent / plot.name
        path.write_bytes(plot.data)
        print(f"{path}: {len(plot.data)} bytes")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{output}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
