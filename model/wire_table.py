"""Every sign-off row at the nominal and at the doubled wire load, from the run records, as doc/wire_loads.rst."""

import argparse
import itertools
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "make wire-table"
DOUBLED = "_double_wire"

HEADER = re.compile(r"# (?P<bench>\S+) at (?P<corner>\S+)(?: with (?P<settings>[^,]+))?, (?P<view>[a-z]+)"
                    r"(?P<failed>, FAILED \([^)]*\))?, printed by: (?P<run>.+)")
FIGURE = re.compile(r"(?P<name>[A-Za-z_]\w*) = (?P<value>[-+0-9.eE]+)")


class WireTableError(Exception):
    pass


@dataclass
class Record:
    path: Path
    run: str
    view: str
    failed: bool
    figures: dict = field(default_factory=dict)


@dataclass
class Reading:
    """One figure of a line, or the reason it has none."""
    name: str
    value: float | None = None
    text: str = ""
    view: str = ""
    missing: str = ""


@dataclass
class Line:
    row: dict
    corner: str
    settings: dict
    nominal: Reading
    doubled: Reading


# configuration

def load_config(path, root):
    path = root / path
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireTableError(f"{path}: {error}")
    included = config.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        try:
            parts.append(tomllib.loads((root / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise WireTableError(f"{root / name}, included by {path}: {error}")
    parts.append(config)

    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners or not rows:
        raise WireTableError(f"{path}: no [[corner]] or no [[spec]] row")
    for name, corner in corners.items():
        if "cwire" not in corner.get("params", {}):
            raise WireTableError(f"{path}: corner {name} sets no cwire")
    for row in rows:
        name = row.get("name")
        if not name:
            raise WireTableError(f"{path}: a row has no name")
        if "." not in row.get("figure", ""):
            raise WireTableError(f"{path}: row {name} has no figure BENCH.FIGURE")
        if "min" not in row and "max" not in row:
            raise WireTableError(f"{path}: row {name} has neither min nor max")
        unknown = set(row.get("corners", [])) - set(corners)
        if unknown:
            raise WireTableError(f"{path}: row {name} names unknown corners {sorted(unknown)}")
    return corners, rows, [str(included)] if isinstance(included, str) else list(included)


# records

def parse_settings(text):
    settings = {}
    for item in (text or "").split():
        name, equals, value = item.partition("=")
        if not equals:
            raise WireTableError(f"setting {item!r} is not NAME=VALUE")
        settings[name] = value
    return settings


def same_settings(found, wanted):
    if set(found) != set(wanted):
        return False
    for name, value in wanted.items():
        try:
            if not math.isclose(float(found[name]), float(value), rel_tol=1e-9):
                return False
        except ValueError:
            if found[name] != str(value):
                return False
    return True


def read_record(path, bench, corner, settings):
    """The record at path, checked to be that of bench at corner with exactly these --at settings."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WireTableError(f"{path}: {error.strerror}")
    if not lines:
        raise WireTableError(f"{path}: empty record")

    header = HEADER.fullmatch(lines[0])
    if not header:
        raise WireTableError(f"{path}:1: not a record header: {lines[0]!r}")
    try:
        found = parse_settings(header["settings"])
    except WireTableError as error:
        raise WireTableError(f"{path}:1: {error}")
    if header["bench"] != bench or header["corner"] != corner or not same_settings(found, settings):
        wanted = " ".join(f"{name}={value}" for name, value in settings.items()) or "no settings"
        raise WireTableError(f"{path}:1: header is not that of {bench} at {corner} with {wanted}")
    record = Record(path, header["run"], header["view"], bool(header["failed"]))

    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        figure = FIGURE.fullmatch(line)
        try:
            value = float(figure["value"]) if figure else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WireTableError(f"{path}:{number}: not a figure: {line!r}")
        if figure["name"] in record.figures:
            raise WireTableError(f"{path}:{number}: {figure['name']} is recorded twice")
        record.figures[figure["name"]] = (value, figure["value"])
    if not record.failed and not record.figures:
        raise WireTableError(f"{path}: holds no figures and does not say FAILED")
    return record


class Records:
    """Records of one load, read once each."""

    def __init__(self, folder, suffix, settings_of):
        self.folder = folder
        self.suffix = suffix
        self.settings_of = settings_of
        self.read = {}

    def reading(self, bench, figure, corner):
        name = f"{bench}.{corner}{self.suffix}"
        key = (bench, corner)
        if key not in self.read:
            path = self.folder / f"{name}.txt"
            self.read[key] = read_record(path, bench, corner, self.settings_of(corner)) if path.is_file() else None
        record = self.read[key]
        if record is None:
            return Reading(name, missing="no record")
        if record.failed:
            return Reading(name, missing="run failed")
        if figure not in record.figures:
            return Reading(name, missing="not in record")
        value, text = record.figures[figure]
        return Reading(name, value, text, record.view)


# judgement

def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    # signoff fails a figure that meets a lone positive max only because it is negative
    if "min" not in row and row["max"] >= 0 and value < 0 and -value > row["max"]:
        return False
    return True


def combinations(row):
    at = row.get("at")
    if not at:
        return [{}]
    names = list(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, chosen)) for chosen in itertools.product(*values)]


def setting_text(settings):
    return " ".join(f"{name}={value}" for name, value in settings.items())


def build_lines(corners, rows, nominal, doubled):
    lines = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        for corner in row.get("corners", list(corners)):
            for settings in combinations(row):
                # a row held at the doubled load itself reads the same records as a row without settings
                if settings and not same_settings(settings, doubled.settings_of(corner)):
                    missing = f"no record at {setting_text(settings)}"
                    both = (Reading("", missing=missing), Reading("", missing=missing))
                else:
                    both = (nominal.reading(bench, figure, corner), doubled.reading(bench, figure, corner))
                lines.append(Line(row, corner, settings, *both))
    return lines


def verdict(line, reading):
    if reading.missing:
        return "not judged"
    return "met" if meets(line.row, reading.value) else "missed"


def move(line):
    if line.nominal.missing or line.doubled.missing:
        return None
    return line.doubled.value - line.nominal.value


# page

def number(value):
    return f"{value:g}"


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def figure_text(line, reading):
    if reading.missing:
        return f"{reading.missing} ({reading.name})" if reading.name else reading.missing
    unit = f" {line.row['unit']}" if "unit" in line.row else ""
    return f"{reading.text}{unit} ({reading.name}, {reading.view})"


def move_text(line):
    change = move(line)
    if change is None:
        return "not known"
    unit = f" {line.row['unit']}" if "unit" in line.row else ""
    return "0" if change == 0 else f"{change:+.4g}{unit}"


def row_text(line):
    text = line.row["name"]
    if line.settings:
        text += f" at {setting_text(line.settings)}"
    if line.row.get("stretch"):
        text += " (stretch)"
    return text


def cells(line):
    return [row_text(line), line.corner, limit_text(line.row),
            figure_text(line, line.nominal), verdict(line, line.nominal),
            figure_text(line, line.doubled), verdict(line, line.doubled), move_text(line)]


def list_table(header, body, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + body:
        text.append(f"   * - {entries[0]}")
        text += [f"     - {entry}" for entry in entries[1:]]
    return text


SUMMARY = {("met", "met"): "Met at both loads", ("met", "missed"): "Met at the nominal load only",
           ("missed", "met"): "Met at the doubled load only", ("missed", "missed"): "Missed at both loads"}
UNJUDGED = "Without a figure at one load or both"


def summary(lines):
    counts = dict.fromkeys([*SUMMARY.values(), UNJUDGED], 0)
    for line in lines:
        judged = verdict(line, line.nominal), verdict(line, line.doubled)
        counts[SUMMARY.get(judged, UNJUDGED)] += 1
    rows = [[name, str(count)] for name, count in counts.items()] + [["All", str(len(lines))]]
    return list_table(["Lines", "Count"], rows, [40, 10])


def load_text(corners, factor):
    values = sorted({corner["params"]["cwire"] * factor for corner in corners.values()})
    return " or ".join(f"{value * 1e15:g} fF" for value in values)


def page(configs, corners, lines, records, root):
    title = "Doubled wire loads"
    named = " and ".join(f"``{config}``" for config in configs)
    about = (f"Every row of {named} at every corner it applies to, with the estimated load of every local net "
             f"(``cwire``) at {load_text(corners, 1)} and doubled to {load_text(corners, 2)}. The page is written "
             f"by ``{COMMAND}`` from the configuration and the run records, and every figure names its record and "
             f"view. A figure meets its row when it lies within the row's min and max, and a negative figure meets "
             f"a lone positive max only when its size does too, as in signoff. A line without a figure, because "
             f"the bench has no record, its run failed or the record does not hold the figure, is judged at "
             f"neither load. A row with its own ``at`` settings has a line for each of them.")
    text = [f".. Generated by {COMMAND} (python -m model.wire_table). Edit the generator, not this file.", "",
            title, "=" * len(title), "", textwrap.fill(about, 100, break_on_hyphens=False), ""]
    text += summary(lines) + [""]
    text += list_table(["Row", "Corner", "Limit", "Nominal load", "Meets", "Doubled load", "Meets", "Move"],
                       [cells(line) for line in lines], [14, 7, 10, 20, 7, 20, 7, 9])
    text += ["", "Records", "-------", "",
             "The records that the table reads, with the run that printed each one.", ""]
    read = sorted((record for load in records for record in load.read.values() if record), key=lambda r: r.path)
    rows = [[f"``{record.path.relative_to(root)}``", record.view, ("FAILED, " if record.failed else "") + record.run]
            for record in read]
    text += list_table(["Record", "View", "Run"], rows, [30, 10, 60])
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--config", default="signoff/dhotrio.toml")
    parser.add_argument("--nominal", default="runs")
    parser.add_argument("--doubled", default="runs/wire")
    parser.add_argument("--out", default="doc/wire_loads.rst")
    args = parser.parse_args(argv)
    root = args.root.resolve()

    try:
        corners, rows, included = load_config(args.config, root)
        cwire = {name: corner["params"]["cwire"] for name, corner in corners.items()}
        nominal = Records(root / args.nominal, "", lambda corner: {})
        doubled = Records(root / args.doubled, DOUBLED, lambda corner: {"cwire": 2 * cwire[corner]})
        lines = build_lines(corners, rows, nominal, doubled)
        text = page([args.config] + included, corners, lines, (nominal, doubled), root)
    except WireTableError as error:
        print(f"wire-table: {error}", file=sys.stderr)
        return 1

    (root / args.out).write_text(text)
    unknown = sum(1 for line in lines if move(line) is None)
    print(f"wire-table: {len(lines)} lines written to {args.out}, {unknown} without a figure at one load or both")
    return 0


if __name__ == "__main__":
    sys.exit(main())
