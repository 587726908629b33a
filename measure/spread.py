"""Spread of the read path over mismatch samples, from the values.csv that signoff sim leaves in each run folder."""

import argparse
import csv
import math
import os
import statistics
import sys

from .wave import MeasureError

COLUMNS = {"row", "where", "value", "netlist"}


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            names = set(reader.fieldnames or ())
    except (OSError, csv.Error) as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    if not COLUMNS <= names:
        raise MeasureError("%s lacks the columns %s" % (path, ", ".join(sorted(COLUMNS - names))))
    return path, rows


def samples_of(path, rows, name):
    """Value of row name in each sample, by the sample's place (corner and seed)."""
    values = {}
    for row in rows:
        if row["row"] != name:
            continue
        where = row["where"] or ""
        if " sample " not in where:
            raise MeasureError("%s: row %s at %r is not a mismatch sample" % (path, name, where))
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise MeasureError("%s: row %s at %s has no number: %r" % (path, name, where, row["value"])) from error
        if not math.isfinite(value):
            raise MeasureError("%s: row %s at %s is %s" % (path, name, where, value))
        if where in values:
            raise MeasureError("%s: row %s appears twice at %s" % (path, name, where))
        values[where] = value
    if not values:
        raise MeasureError("%s holds no sample of row %s" % (path, name))
    return values


def spread(folder, access_row, window_row, samples=None):
    path, rows = read_values(folder)
    access = samples_of(path, rows, access_row)
    window = samples_of(path, rows, window_row)
    if set(access) != set(window):
        raise MeasureError("%s: rows %s and %s hold different samples" % (path, access_row, window_row))
    if samples is not None and len(access) != samples:
        raise MeasureError("%s: %d samples where %d were asked for" % (path, len(access), samples))
    if len(access) < 2:
        raise MeasureError("%s: a spread needs at least two samples" % path)

    times = list(access.values())
    corners = sorted({where.split(" sample ")[0] for where in access})
    netlists = sorted({row["netlist"] for row in rows if row["row"] in (access_row, window_row)})
    return {
        "folder": folder,
        "corner": ", ".join(corners),
        "netlist": ", ".join(netlists),
        "samples": len(times),
        "mean": statistics.mean(times),
        "sigma": statistics.stdev(times),
        "least": min(times),
        "most": max(times),
        "least_window": min(window.values()),
    }


def table(results):
    lines = [
        "| Run | Corner | Netlist | Samples | t_access_ns mean | sigma | least | most | least window_ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            "| {folder} | {corner} | {netlist} | {samples} | {mean:.4f} | {sigma:.4f} | {least:.4f} | {most:.4f} "
            "| {least_window:.2f} |".format(**result)
        )
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spread", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim output folders, one per corner")
    parser.add_argument("--access", required=True, help="row that samples t_access_ns")
    parser.add_argument("--window", required=True, help="row that samples window_ratio")
    parser.add_argument("--samples", type=int, help="samples each folder must hold")
    options = parser.parse_args(argv[1:])
    try:
        results = [spread(folder, options.access, options.window, options.samples) for folder in options.folders]
    except MeasureError as error:
        sys.stderr.write("spread: %s\n" % error)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
