"""Electrical characteristics from a sign-off run's values.csv, and the readers of the datasheet's curve files."""

import csv
import dataclasses
import math
import re
import statistics
import tomllib
from pathlib import Path

import numpy as np

from measure import devices

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
HD3_HEADER = ["vout_mvppd", "model_dbc", "transistors_dbc"]
BEGIN = ".. begin generated table"
END = ".. end generated table"
MODEL_BENCH = "model"
MODEL_COMPARISON = "gain_error_db"
TABLE_HEADER = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Conditions", "Source"]


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    stretch: bool
    at: dict = dataclasses.field(default_factory=dict)
    corners: tuple = ()


@dataclasses.dataclass(frozen=True)
class Config:
    corners: dict
    rows: list
    benches: dict
    drawn: list


@dataclasses.dataclass(frozen=True)
class Point:
    """Where a value was taken: a corner, the values set with --at or a row's at, and the mismatch sample."""

    corner: str
    at: tuple = ()
    sample: int = None

    def setting(self, name, corners):
        given = dict(self.at)
        if name in given:
            return float(given[name])
        return getattr(corners[self.corner], name)


@dataclasses.dataclass(frozen=True)
class Line:
    row: Row
    minimum: float
    typical: float
    maximum: float
    conditions: str
    source: str


# Configuration

def read_config(path, root):
    """Corners, rows, benches and drawn cells of a configuration, the rows of included files first."""
    corners, rows, benches, drawn = {}, [], {}, []
    for data in _with_includes(Path(path), Path(root), []):
        for corner in data.get("corner", []):
            corners[corner["name"]] = Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise DatasheetError(f"row {spec['name']}: figure {spec['figure']!r} is not BENCH.NAME")
            rows.append(Row(spec["name"], bench, figure, spec.get("unit", ""), spec.get("about", ""),
                            bool(spec.get("stretch", False)), spec.get("at", {}), tuple(spec.get("corners", ()))))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        library = data.get("library", {})
        if "layout" in library:
            drawn += list(library.get("cells", []))
        drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return Config(corners=corners, rows=rows, benches=benches, drawn=sorted(set(drawn)))


def typical_corner(config):
    typical = [corner.name for corner in config.corners.values() if corner.process == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"expected one corner of process tt, found {len(typical)}")
    return typical[0]


def _with_includes(path, root, seen):
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with path.open("rb") as stream:
        data = tomllib.load(stream)
    included = data.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        parts += _with_includes(root / name, root, seen + [path])
    return parts + [data]


# Values of one run

def read_values(path, config):
    """{row name: [(Point, value)]} from a values.csv, refusing rows, corners or units that the configuration lacks."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; is this the output folder of a sign-off run?")
    rows = {row.name: row for row in config.rows}
    with path.open(newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    if len(records) < 2:
        raise DatasheetError(f"{path}: no values")
    values = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = record
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} where the row has {rows[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        values.setdefault(name, []).append((parse_where(where, config.corners, f"{path}:{number}"), value))
    return values


def parse_where(text, corners, place="where"):
    """Point of a where field such as 'tt', 'tt temp=-40 vdd=1.71' or 'tt sample 3'."""
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{place}: {text!r} names no corner of the configuration")
    at, sample = {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
            continue
        name, equals, value = word.partition("=")
        if not (name and equals and value) or name in at:
            raise DatasheetError(f"{place}: cannot read {word!r} in {text!r}")
        if name in ("vdd", "temp"):
            try:
                float(value)
            except ValueError:
                raise DatasheetError(f"{place}: {name} {value!r} is not a number") from None
        at[name] = value
    return Point(words[0], tuple(sorted(at.items())), sample)


# Rows of the table

def characteristics(config, values, out, root):
    """A Line for every row of the configuration; a row without values has None in its figures."""
    lines = []
    for row in config.rows:
        entries = values.get(row.name, [])
        if not entries:
            lines.append(Line(row, None, None, None, "no figure in this run", ""))
            continue
        minimum, typical, maximum = summary(entries, config)
        lines.append(Line(row, minimum, typical, maximum, conditions(entries, config), source(row, config, out, root)))
    return lines


def summary(entries, config):
    """(least, typical, greatest) of a row's values.

    Typical is the median of the values at the typical corner at its own supply and temperature,
    without mismatch, or the median of the mismatch samples there when the row has only samples.
    It is None when the row never ran at that point.
    """
    if not entries:
        raise DatasheetError("a row with no values")
    numbers = [value for _, value in entries]
    corner = config.corners[typical_corner(config)]
    nominal = [(point, value) for point, value in entries
               if point.corner == corner.name and set(dict(point.at)) <= {"vdd", "temp"}
               and point.setting("vdd", config.corners) == corner.vdd and point.setting("temp", config.corners) == corner.temp]
    plain = [value for point, value in nominal if point.sample is None]
    chosen = plain or [value for _, value in nominal]
    return min(numbers), statistics.median(chosen) if chosen else None, max(numbers)


def conditions(entries, config):
    names = [name for name in config.corners if any(point.corner == name for point, _ in entries)]
    parts = ["every corner" if len(names) == len(config.corners) else ", ".join(names)]
    for setting, unit in (("vdd", "V"), ("temp", "°C")):
        found = sorted({point.setting(setting, config.corners) for point, _ in entries})
        parts.append(f"{found[0]:g} {unit}" if len(found) == 1 else f"{found[0]:g} to {found[-1]:g} {unit}")
    others = sorted({name for point, _ in entries for name, _ in point.at} - {"vdd", "temp"})
    for name in others:
        parts.append(f"{name} " + ", ".join(sorted({value for point, _ in entries for key, value in point.at if key == name})))
    samples = {point.sample for point, _ in entries if point.sample is not None}
    if samples:
        parts.append(f"{len(samples)} mismatch samples" + (" at each" if len(names) > 1 else ""))
    return ", ".join(parts)


def source(row, config, out, root):
    """model, extracted or schematic: what the row's figure was simulated on in the run in out."""
    if row.bench == MODEL_BENCH and row.figure != MODEL_COMPARISON:
        return "model"
    if row.bench not in config.benches:
        raise DatasheetError(f"row {row.name}: no bench {row.bench} in the configuration")
    bench = config.benches[row.bench]
    if "deck" in bench:
        text = devices.read_netlist(Path(root) / bench["deck"])
        used = [cell for cell in config.drawn if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text)]
    else:
        cells = bench.get("cell", [])
        used = [cell for cell in config.drawn if cell in ([cells] if isinstance(cells, str) else cells)]
    kinds = {netlist_kind(out, cell) for cell in used}
    if not kinds:
        return "schematic"
    if len(kinds) > 1:
        raise DatasheetError(f"row {row.name}: bench {row.bench} ran on extracted and schematic cells")
    return kinds.pop()


def netlist_kind(out, cell):
    """extracted or schematic, from the netlist of cell that the run in out simulated."""
    folder = Path(out) / "netlists"
    found = [kind for kind, name in (("extracted", f"{cell}.spice"), ("schematic", f"{cell}.schematic.spice"))
             if (folder / name).is_file()]
    if len(found) != 1:
        raise DatasheetError(f"{folder}: expected {cell}.spice or {cell}.schematic.spice, found {len(found)} of them")
    return found[0]


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(lines):
    """The lines as a reStructuredText list-table."""
    body = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [TABLE_HEADER] + [_cells(line) for line in lines]:
        body.append(f"   * - {cells[0]}")
        body += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(body) + "\n"


def replaced(text, block, place="file"):
    """text with the lines between the marker lines BEGIN and END replaced by block."""
    lines = text.splitlines()
    begins = [n for n, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [n for n, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise DatasheetError(f"{place}: needs one line {BEGIN!r} and, after it, one line {END!r}")
    new = lines[:begins[0] + 1] + [""] + block.rstrip("\n").splitlines() + [""] + lines[ends[0]:]
    return "\n".join(new) + "\n"


def _cells(line):
    about = line.row.about + (" (stretch)" if line.row.stretch else "")
    return [line.row.name, about, number(line.minimum), number(line.typical), number(line.maximum),
            line.row.unit, line.conditions, line.source]


# Curve files

def read_hd3_table(path):
    """{column: array} of an HD3 sweep table, rows in rising amplitude.

    Either HD3 column may be nan in a row where that simulation was not run, but not both,
    and the model needs at least two points for its curve.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HD3_HEADER:
        raise DatasheetError(f"{path}: the header is not {' '.join(HD3_HEADER)}")
    if any(len(words) != len(HD3_HEADER) for words in lines[1:]):
        raise DatasheetError(f"{path}: a row does not have {len(HD3_HEADER)} columns")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]]).reshape(-1, len(HD3_HEADER))
    except ValueError:
        raise DatasheetError(f"{path}: a value is not a number") from None
    data = data[np.argsort(data[:, 0], kind="stable")]
    amplitude, levels = data[:, 0], data[:, 1:]
    if not (np.all(np.isfinite(amplitude)) and np.all(amplitude > 0) and np.all(np.diff(amplitude) > 0)):
        raise DatasheetError(f"{path}: amplitudes must be positive and differ")
    if np.any(np.isinf(levels)) or np.any(np.all(np.isnan(levels), axis=1)):
        raise DatasheetError(f"{path}: a row has an infinite HD3 or neither HD3")
    if np.count_nonzero(np.isfinite(levels[:, 0])) < 2:
        raise DatasheetError(f"{path}: fewer than two points of the model")
    return {name: data[:, n] for n, name in enumerate(HD3_HEADER)}
