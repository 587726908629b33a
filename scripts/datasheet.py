"""Plots and the table of rows of the datasheet, from the values.csv files that signoff leaves in spec/."""

import argparse
import collections
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.lines  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# The measurement package sits at the repository's root, above this script's folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.config import tables as config_tables  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_SIZE = (5, 3.5)
DPI = 100
TEMPERATURE_TICKS = (-40, 0, 27, 85, 125)

# What each bench simulates. Every bench that reaches curkey_column simulates its Magic extraction,
# with every other block on its schematic.
SOURCES = {
    "read_access": "extracted column",
    "critical": "extracted column",
    "macro": "extracted column",
    "read_power": "extracted column",
    "leakage": "extracted column",
    "droop": "extracted column",
    "coupling": "extracted column",
    "lbl": "schematic",
    "cell_mismatch": "extracted column",
    "out_latch": "schematic",
    "periphery": "schematic",
    "ctrl_hold": "schematic",
    "bias_wake": "schematic",
    "model": "model",
    "logic_bench": "RTL and model in Icarus",
    "flow": "routed layout of curkey_ctrl",
    "flow_bist": "routed layout of curkey_bist",
}

Value = collections.namedtuple("Value", "row where corner settings sample value unit netlist line")


class DatasheetError(Exception):
    pass


# values.csv

def parse_where(where):
    """Corner, overrides and sample of a place such as 'tt temp=-40.0' or 'ss_cold sample 3'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DatasheetError("no corner in %r" % where)
    corner, rest = words[0], words[1:]
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        return corner, {}, int(rest[1])
    settings = {}
    for word in rest:
        name, equals, text = word.partition("=")
        if not equals or not name or name in settings:
            raise DatasheetError("unparsed setting %r in %r" % (word, where))
        try:
            settings[name] = float(text)
        except ValueError as error:
            raise DatasheetError("setting %r in %r is not a number" % (word, where)) from error
    return corner, settings, None


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise DatasheetError("cannot read %s: %s" % (path, error)) from error
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError("%s does not begin with the header %s" % (path, ",".join(COLUMNS)))
    values = []
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError("%s:%d: %d fields where %d were expected" % (path, number, len(fields), len(COLUMNS)))
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError("%s:%d: no row or no place" % (path, number))
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError("%s:%d: value %r is not a number" % (path, number, text)) from error
        if not math.isfinite(value):
            raise DatasheetError("%s:%d: value is %s" % (path, number, text))
        if (row, where) in seen:
            raise DatasheetError("%s:%d: row %s appears twice at %s" % (path, number, row, where))
        seen.add((row, where))
        try:
            corner, settings, sample = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError("%s:%d: %s" % (path, number, error)) from error
        values.append(Value(row, where, corner, settings, sample, value, unit, netlist, number))
    if not values:
        raise DatasheetError("%s holds no values" % path)
    return values


def series(values, row, axis, path):
    """Points of one row against one override, a list of (x, value) for each corner and the other overrides."""
    found = collections.defaultdict(list)
    for value in values:
        if value.row != row:
            continue
        if value.sample is not None or axis not in value.settings:
            raise DatasheetError("%s:%d: row %s at %s has no %s" % (path, value.line, row, value.where, axis))
        others = tuple(sorted((name, setting) for name, setting in value.settings.items() if name != axis))
        found[(value.corner, others)].append((value.settings[axis], value.value))
    if not found:
        raise DatasheetError("%s holds no row %s" % (path, row))
    return {key: sorted(points) for key, points in found.items()}


# configurations

def _tables(path):
    """The [[spec]] and [[corner]] tables of a configuration and of the files it includes, included ones first."""
    try:
        return config_tables(path, ("spec", "corner"))
    except MeasureError as error:
        raise DatasheetError(str(error)) from error


def load_config(path):
    rows = _tables(path)["spec"]
    for spec in rows:
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError("%s: a row lacks its name or figure" % path)
        if "statistic" in spec:
            raise DatasheetError("%s: row %s has a statistic, which this table cannot show" % (path, spec["name"]))
    return rows


def corner_label(path, name):
    """Process and supply of a locked corner, for a plot whose runs override its temperature."""
    for corner in _tables(path)["corner"]:
        if corner.get("name") == name:
            try:
                return "%s, %g V" % (corner["process"], corner["vdd"])
            except (KeyError, TypeError) as error:
                raise DatasheetError("%s: corner %s lacks its process or supply" % (path, name)) from error
    raise DatasheetError("no corner %s in %s" % (name, path))


def row_limits(rows, name):
    for spec in rows:
        if spec["name"] == name:
            return spec.get("min"), spec.get("max")
    raise DatasheetError("no row %s in the configuration" % name)


# plots

def _figure():
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.grid(True, linewidth=0.3)
    return figure, axis


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def access_points(path):
    values = read_values(path)
    found = series(values, "access_time", "temp", path)
    points = {}
    for (corner, others), line in found.items():
        if others:
            raise DatasheetError("%s: access_time at %s carries other overrides %s" % (path, corner, others))
        points[corner] = line
    temperatures = {tuple(temp for temp, _ in line) for line in points.values()}
    if len(temperatures) != 1:
        raise DatasheetError("%s: the corners hold access_time at different temperatures" % path)
    return points


def plot_access(path, out):
    points = access_points(path)
    figure, axis = _figure()
    for corner, line in points.items():
        axis.plot([temp for temp, _ in line], [value for _, value in line], marker="o", label=corner)
    axis.set_xticks(TEMPERATURE_TICKS)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("access time, clock to Q (ns)")
    axis.set_ylim(bottom=0)
    axis.set_title("Read access time, extracted column", fontsize=10)
    axis.legend(fontsize=8)
    _save(figure, out)
    return points


CODES = (0, 1, 2, 3)


# Row of each port's forced-off window, and its line style in the plot
WINDOW_ROWS = (("A", "keeper_window", "-", "o"), ("B", "keeper_window_b", "--", "s"))


def window_points(paths):
    """Window of each port at the four codes, as {port: {corner label: [(code, value), ...]}}."""
    points = {port: {} for port, _, _, _ in WINDOW_ROWS}
    for path in paths:
        values = read_values(path)
        for port, row, _, _ in WINDOW_ROWS:
            for (corner, others), line in series(values, row, "delay_code", path).items():
                settings = dict(others)
                if set(settings) != {"temp"}:
                    raise DatasheetError("%s: %s at %s is not at one temperature" % (path, row, corner))
                if tuple(code for code, _ in line) != CODES:
                    raise DatasheetError("%s: %s at %s lacks a delay code" % (path, row, corner))
                label = "%s, %g °C" % (corner, settings["temp"])
                if label in points[port]:
                    raise DatasheetError("%s: %s at %s appears twice" % (path, row, label))
                points[port][label] = line
    if points["A"].keys() != points["B"].keys():
        raise DatasheetError("ports A and B were not run at the same places: %s against %s"
                             % (sorted(points["A"]), sorted(points["B"])))
    return points


def plot_window(config, paths, out):
    points = window_points(paths)
    least, _ = row_limits(load_config(config), "keeper_window")
    least_b, _ = row_limits(load_config(config), "keeper_window_b")
    if least != least_b:
        raise DatasheetError("%s: ports A and B have different least windows, %s and %s" % (config, least, least_b))
    figure, axis = _figure()
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    handles = []
    for index, label in enumerate(points["A"]):
        colour = colours[index % len(colours)]
        for port, _, style, marker in WINDOW_ROWS:
            line = points[port][label]
            drawn, = axis.plot([code for code, _ in line], [value for _, value in line], color=colour,
                               linestyle=style, marker=marker, markersize=4)
            if port == "A":
                drawn.set_label(label)
                handles.append(drawn)
    for port, _, style, marker in WINDOW_ROWS:
        handles.append(matplotlib.lines.Line2D([], [], color="grey", linestyle=style, marker=marker, markersize=4,
                                               label="port %s" % port))
    if least is not None:
        handles.append(axis.axhline(least, color="black", linestyle=":", linewidth=1, label="least allowed"))
    axis.set_xticks(CODES, ["%d%d" % (code >> 1, code & 1) for code in CODES])
    axis.set_xlabel("delay code DLY[1:0]")
    axis.set_ylabel("window over local bit line stage")
    highest = max(value for lines in points.values() for line in lines.values() for _, value in line)
    axis.set_ylim(0, highest * 1.4)
    axis.set_title("Forced-off window, extracted column", fontsize=10)
    axis.legend(handles=handles, fontsize=7, ncol=2, loc="upper right")
    _save(figure, out)
    return points


def leakage_points(paths):
    points = {}
    for path in paths:
        for (corner, others), line in series(read_values(path), "leakage", "temp", path).items():
            if others:
                raise DatasheetError("%s: leakage at %s carries other overrides %s" % (path, corner, others))
            if corner in points:
                raise DatasheetError("%s: corner %s appears in two files" % (path, corner))
            points[corner] = line
    return points


def plot_leakage(config, paths, out):
    points = leakage_points(paths)
    rows = load_config(config)
    _, limit = row_limits(rows, "leakage")
    _, stretch = row_limits(rows, "leakage_stretch")
    figure, axis = _figure()
    for corner, line in points.items():
        axis.plot([temp for temp, _ in line], [value for _, value in line], marker="o",
                  label=corner_label(config, corner))
    if limit is not None:
        axis.axhline(limit, color="black", linestyle="--", linewidth=1, label="limit")
    if stretch is not None:
        axis.axhline(stretch, color="grey", linestyle=":", linewidth=1, label="stretch goal")
    axis.set_yscale("log")
    axis.set_xticks(TEMPERATURE_TICKS)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("macro leakage (µA)")
    axis.set_title("Macro leakage, clock stopped low, RE and REB low", fontsize=10)
    axis.legend(fontsize=8)
    _save(figure, out)
    return points


# table of rows

def number(value):
    return "%.4g" % value


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = "%s to %s" % (number(low), number(high))
    elif low is not None:
        text = "at least %s" % number(low)
    elif high is not None:
        text = "at most %s" % number(high)
    else:
        text = "recorded only"
    if unit and (low is not None or high is not None):
        text += " " + unit
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def status(spec, value):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return "recorded"
    met = (low is None or value >= low) and (high is None or value <= high)
    if met:
        return "met"
    return "missed (stretch)" if spec.get("stretch") else "missed"


def source_of(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError("row %s: no source is known for bench %s" % (spec["name"], bench))
    return SOURCES[bench]


def table_rows(config, path):
    rows = load_config(config)
    sources = [source_of(spec) for spec in rows]
    values = read_values(path)
    names = {spec["name"] for spec in rows}
    for value in values:
        if value.row not in names:
            raise DatasheetError("%s:%d: row %s is not in %s" % (path, value.line, value.row, config))
    lines = []
    for spec, source in zip(rows, sources):
        unit = spec.get("unit", "")
        found = [value for value in values if value.row == spec["name"]]
        if not found:
            where = ", ".join(spec.get("corners", [])) or "every corner"
            lines.append([spec["name"], limit_text(spec), where, "", "not measured", source])
            continue
        for value in found:
            if value.unit != unit:
                raise DatasheetError("%s:%d: row %s in %r, configured in %r" % (path, value.line, value.row,
                                                                                value.unit, unit))
            shown = number(value.value) + (" " + unit if unit else "")
            lines.append([spec["name"], limit_text(spec), value.where, shown, status(spec, value.value), source])
    return lines


HEADER = ["Row", "Limit", "Where", "Value", "Status", "Source"]


def rows_document(tables):
    inputs = ", ".join("%s with %s" % (config, path) for config, path, _ in tables)
    parts = [".. Generated by scripts/datasheet.py rows from %s, do not edit." % inputs, ""]
    for config, path, run in tables:
        buffer = io.StringIO()
        writer = csv.writer(buffer, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(table_rows(config, path))
        parts.append(".. csv-table:: %s, %s" % (config, run))
        parts.append("   :header-rows: 1")
        parts.append("")
        parts += ["   " + line for line in buffer.getvalue().splitlines()]
        parts.append("")
    return "\n".join(parts)


# before and after

def read_rows_document(path):
    """Every row of the csv-tables in a rows document, as (row, limit, where, value, unit) in file order."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError("cannot read %s: %s" % (path, error)) from error
    found = []
    index = 0
    while index < len(text):
        if not text[index].startswith(".. csv-table::"):
            index += 1
            continue
        index += 1
        while index < len(text) and text[index].strip().startswith(":"):
            index += 1
        body = []
        while index < len(text) and (text[index].startswith("   ") or not text[index].strip()):
            if text[index].strip():
                body.append(text[index][3:])
            elif body:
                break
            index += 1
        lines = list(csv.reader(body))
        if not lines or lines[0] != HEADER:
            raise DatasheetError("%s: a table does not begin with the header %s" % (path, ",".join(HEADER)))
        for fields in lines[1:]:
            if len(fields) != len(HEADER):
                raise DatasheetError("%s: row %r has %d fields" % (path, ",".join(fields), len(fields)))
            row, limit, where, shown = fields[:4]
            if not shown:
                found.append((row, limit, where, None, ""))
                continue
            words = shown.split()
            if len(words) > 2:
                raise DatasheetError("%s: value %r of row %s is not a number and a unit" % (path, shown, row))
            try:
                value = float(words[0])
            except ValueError as error:
                raise DatasheetError("%s: value %r of row %s is not a number" % (path, shown, row)) from error
            found.append((row, limit, where, value, words[1] if len(words) == 2 else ""))
    if not found:
        raise DatasheetError("%s holds no table of rows" % path)
    return found


def worst_values(rows):
    """The worst value of each row and where it stands: the highest under a maximum, the lowest over a minimum."""
    worst = {}
    order = []
    for row, limit, where, value, unit in rows:
        if row not in worst:
            order.append(row)
            worst[row] = (limit, None, "", unit)
        if value is None:
            continue
        if limit.startswith("at most"):
            sign = 1
        elif limit.startswith("at least"):
            sign = -1
        else:
            continue
        old = worst[row][1]
        if old is None or sign * (value - old) > 0:
            worst[row] = (limit, value, where, unit)
    return order, worst


def change_text(before, after, unit):
    if before is None or after is None:
        return ""
    if unit == "ns":
        return "%+.0f ps" % ((after - before) * 1e3)
    if before == after:
        return "same"
    if before:
        return "%+.1f %%" % ((after - before) / abs(before) * 100)
    return "%+.4g %s" % (after - before, unit)


def compare_document(before_path, after_path, before_run, after_run):
    before_order, before = worst_values(read_rows_document(before_path))
    after_order, after = worst_values(read_rows_document(after_path))
    order = after_order + [row for row in before_order if row not in after]
    lines = [".. Generated by scripts/datasheet.py compare from %s and %s, do not edit." % (before_path, after_path),
             "",
             ".. list-table:: Worst value of each row, before (%s) and after (%s)" % (before_run, after_run),
             "   :header-rows: 1",
             ""]

    def cell(text, first=False):
        lines.append(("   * - " if first else "     - ") + text)

    for heading in ("Row", "Limit", "Before", "Where", "After", "Where", "Change"):
        cell(heading, heading == "Row")
    absent = ("", None, "", "")
    for row in order:
        old_limit, old, old_where, old_unit = before.get(row, absent)
        limit, new, new_where, unit = after.get(row, absent)
        limit, unit = limit or old_limit, unit or old_unit
        suffix = " " + unit if unit else ""
        cell(row, True)
        cell(limit)
        cell("" if row not in before else ("not measured" if old is None else number(old) + suffix))
        cell(old_where)
        cell("not in this run" if row not in after else ("not measured" if new is None else number(new) + suffix))
        cell(new_where)
        cell(change_text(old, new, unit))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="scripts/datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    access = commands.add_parser("access", help="access time against temperature")
    access.add_argument("values")
    access.add_argument("out")
    for name, about in (("window", "forced-off window against the delay code"),
                        ("leakage", "leakage against temperature")):
        command = commands.add_parser(name, help=about)
        command.add_argument("--config", required=True, help="configuration that holds the row's limits")
        command.add_argument("out")
        command.add_argument("values", nargs="+")
    rows = commands.add_parser("rows", help="table of every row at every corner")
    rows.add_argument("--out", required=True)
    rows.add_argument("--table", nargs=3, action="append", required=True, metavar=("CONFIG", "VALUES", "RUN"))
    compare = commands.add_parser("compare", help="worst value of each row in two tables of rows")
    compare.add_argument("--out", required=True)
    compare.add_argument("--before", nargs=2, required=True, metavar=("ROWS", "RUN"))
    compare.add_argument("--after", nargs=2, required=True, metavar=("ROWS", "RUN"))
    options = parser.parse_args(argv[1:])
    try:
        if options.command == "access":
            plot_access(options.values, options.out)
        elif options.command == "window":
            plot_window(options.config, options.values, options.out)
        elif options.command == "leakage":
            plot_leakage(options.config, options.values, options.out)
        elif options.command == "compare":
            for _, run in (options.before, options.after):
                if not run.strip():
                    raise DatasheetError("each table needs the run that made its values")
            document = compare_document(options.before[0], options.after[0], options.before[1], options.after[1])
            with open(options.out, "w") as handle:
                handle.write(document)
        else:
            for _, _, run in options.table:
                if not run.strip():
                    raise DatasheetError("every table needs the run that made its values")
            document = rows_document(options.table)
            with open(options.out, "w") as handle:
                handle.write(document)
    except DatasheetError as error:
        sys.stderr.write("datasheet: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
