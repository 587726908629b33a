"""Wall time of a signoff run from the minutes of its runs, by list scheduling on a number of slots.

signoff starts the runs of the rows in the order of the rows, locked rows first, each run where the first row
that needs it stands, and gives each one the first free slot. The planted faults start only when every run of
the rows has ended, in the order of their entries, one slot each, and each fault runs its row's runs one after
another. We model exactly that: each phase is list-scheduled, and the phases follow one another.
"""

import argparse
import csv
import heapq
import itertools
import math
import sys

from .config import tables
from .wave import MeasureError

RUN_COLUMNS = ["phase", "run", "minutes"]
MINUTE_COLUMNS = ["bench", "corner", "minutes"]


# Reading
def _minutes(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise MeasureError("%s: minutes %r is not a number" % (where, text)) from error
    if not math.isfinite(value) or value < 0:
        raise MeasureError("%s: minutes %r is not a finite, non-negative number" % (where, text))
    return value


def _table(path, columns):
    """Rows of a CSV file with exactly these columns; lines starting with # are comments."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != columns:
        raise MeasureError("%s: the header must be %s" % (path, ",".join(columns)))
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(columns):
            raise MeasureError("%s: data line %d has %d fields, not %d" % (path, number, len(fields), len(columns)))
        fields = [field.strip() for field in fields]
        if not all(fields):
            raise MeasureError("%s: data line %d has an empty field" % (path, number))
        rows.append(fields)
    if not rows:
        raise MeasureError("%s: no data lines" % path)
    return rows


def read_runs(path):
    """(phase, run, minutes) in start order from a CSV file with the columns phase, run and minutes."""
    runs = []
    for phase, run, minutes in _table(path, RUN_COLUMNS):
        runs.append((phase, run, _minutes(minutes, "%s: %s" % (path, run))))
    return runs


def read_minutes(path):
    """Minutes of one run of each bench, by (bench, corner); corner * stands for every other corner."""
    table = {}
    for bench, corner, minutes in _table(path, MINUTE_COLUMNS):
        if (bench, corner) in table:
            raise MeasureError("%s: %s at %s is given twice" % (path, bench, corner))
        table[(bench, corner)] = _minutes(minutes, "%s: %s at %s" % (path, bench, corner))
    return table


# Scheduling
def list_schedule(minutes, slots):
    """Start and end of each run when every run, in order, takes the slot that is free first.

    Returns the wall time and a list of (slot, start, end) in the order of the runs.
    """
    if isinstance(slots, bool) or not isinstance(slots, int) or slots < 1:
        raise MeasureError("slots must be a whole number of at least 1, not %r" % (slots,))
    free = [(0.0, slot) for slot in range(slots)]
    placed = []
    for length in minutes:
        length = _minutes(length, "run %d" % (len(placed) + 1))
        start, slot = heapq.heappop(free)
        placed.append((slot, start, start + length))
        heapq.heappush(free, (start + length, slot))
    wall = max((end for _, _, end in placed), default=0.0)
    return wall, placed


def phases(runs):
    """The runs grouped by phase, in order; a phase must be one unbroken stretch of the list."""
    if not runs:
        raise MeasureError("no runs")
    grouped = []
    for phase, group in itertools.groupby(runs, key=lambda run: run[0]):
        if any(phase == seen for seen, _ in grouped):
            raise MeasureError("phase %s comes back after another phase" % phase)
        grouped.append((phase, list(group)))
    return grouped


def wall_time(runs, slots):
    """Total wall time and, for each phase, (phase, wall time, schedule), the phases one after another."""
    total = 0.0
    report = []
    for phase, group in phases(runs):
        wall, placed = list_schedule([minutes for _, _, minutes in group], slots)
        schedule = [(run, slot, total + start, total + end) for (_, run, _), (slot, start, end) in zip(group, placed)]
        report.append((phase, wall, schedule))
        total += wall
    return total, report


# Runs of a configuration
def configuration(path):
    """Corners, benches, rows and faults of a signoff configuration, the included files' rows first."""
    found = tables(path, ("corner", "bench", "spec", "fault"))
    return {"corners": [corner["name"] for corner in found["corner"]],
            "benches": {bench["name"]: bench for bench in found["bench"]},
            "rows": found["spec"], "faults": found["fault"]}


def row_runs(row, config):
    """Runs of one row in signoff's order: corners, then each point of `at`, then samples."""
    bench = row["figure"].split(".")[0]
    if bench not in config["benches"]:
        raise MeasureError("row %s reads bench %s, which is not listed" % (row["name"], bench))
    if "no_corners" in config["benches"][bench]:
        return [(bench, "-", "", 0)]
    corners = row.get("corners", config["corners"])
    at = row.get("at", {})
    points = [dict(zip(at, values)) for values in itertools.product(
        *[value if isinstance(value, list) else [value] for value in at.values()])]
    samples = row.get("samples", 1)
    return [(bench, corner, ",".join("%s=%s" % item for item in point.items()), sample)
            for corner in corners for point in points for sample in range(samples)]


def _run_minutes(run, table):
    bench, corner = run[0], run[1]
    for key in ((bench, corner), (bench, "*")):
        if key in table:
            return table[key]
    raise MeasureError("no minutes for %s at %s" % (bench, corner))


def _label(run):
    bench, corner, point, sample = run
    text = bench if corner == "-" else "%s@%s" % (bench, corner)
    if point:
        text += "[%s]" % point
    if sample:
        text += "#%d" % sample
    return text


def config_runs(path, table):
    """(phase, run, minutes) of a configuration: its rows' runs, then one entry for each planted fault.

    A fault takes its measured minutes from the table under fault:NAME where there are any, else the sum of
    its row's runs (its copy of the project and its build are then left out).
    """
    config = configuration(path)
    rows = {row["name"]: row for row in config["rows"]}
    seen = set()
    runs = []
    for row in config["rows"]:
        for run in row_runs(row, config):
            if run not in seen:
                seen.add(run)
                runs.append(("rows", _label(run), _run_minutes(run, table)))
    for fault in config["faults"]:
        name = fault.get("name", fault.get("patch", "fault"))
        if ("fault:" + name, "*") in table:
            minutes = table[("fault:" + name, "*")]
        else:
            check, _, item = fault["fails"].partition(":")
            if check == "spec":
                if item not in rows:
                    raise MeasureError("fault %s aims at row %s, which is not listed" % (name, item))
                minutes = sum(_run_minutes(run, table) for run in row_runs(rows[item], config))
            else:
                minutes = _run_minutes((check, "*"), table)
        runs.append(("faults", "fault:" + name, minutes))
    return runs


# Report
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--runs", help="CSV of phase, run and minutes in signoff's start order")
    source.add_argument("--config", help="signoff configuration whose rows and faults give the runs")
    parser.add_argument("--minutes", help="CSV of bench, corner and minutes of one run, with --config")
    parser.add_argument("--slots", type=int, required=True, help="simulations at a time (signoff's -j)")
    parser.add_argument("--list", action="store_true", help="print every run's slot, start and end")
    parser.add_argument("--last", type=int, default=5, help="print this many of the last runs to start")
    args = parser.parse_args(argv)

    try:
        if args.config:
            if not args.minutes:
                raise MeasureError("--config needs --minutes")
            runs = config_runs(args.config, read_minutes(args.minutes))
        else:
            runs = read_runs(args.runs)
        total, report = wall_time(runs, args.slots)
    except MeasureError as error:
        print("schedule: %s" % error, file=sys.stderr)
        return 1

    print("%d runs, %.1f run-minutes, on %d slots" % (len(runs), sum(run[2] for run in runs), args.slots))
    for phase, wall, schedule in report:
        work = sum(end - start for _, _, start, end in schedule)
        print("%-8s %3d runs %7.1f run-minutes %7.1f minutes of wall time, ends at %.1f"
              % (phase, len(schedule), work, wall, schedule[0][2] + wall if schedule else wall))
        if args.list:
            for run, slot, start, end in schedule:
                print("    %-40s slot %d %7.1f to %7.1f" % (run, slot, start, end))
        else:
            for run, slot, start, end in sorted(schedule, key=lambda entry: entry[2])[-args.last:]:
                print("    last to start: %-32s %7.1f to %7.1f" % (run, start, end))
    print("total %.1f minutes" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
