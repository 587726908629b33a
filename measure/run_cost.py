"""Cost of each bench's simulations in a signoff output folder, as an RST table for the timing document."""

import argparse
import os
import re
import sys

from .wave import MeasureError

KIT_DEVICE = "sky130_fd_pr__"

# lines of rusage all that we read
_FIELDS = {
    "time_points": ("Accepted timepoints", re.compile(r"=\s*(\d+)$")),
    "iterations": ("Transient iterations =", re.compile(r"^\s*(\d+)$")),
    "analysis_s": ("Total analysis time (seconds)", re.compile(r"=\s*([0-9.]+(?:[eE][+-]?\d+)?)$")),
    "elapsed_s": ("Total elapsed time (seconds)", re.compile(r"=\s*([0-9.]+(?:[eE][+-]?\d+)?)$")),
    "memory_mb": ("Maximum ngspice program size", re.compile(r"=\s*([0-9.]+)\s*(kB|KiB|MB|MiB|GB|GiB)\.?$")),
}
_TO_MB = {"kB": 1e-3, "KiB": 1024 / 1e6, "MB": 1.0, "MiB": 1.048576, "GB": 1e3, "GiB": 1073.741824}


def log_figures(text, where="log"):
    """Accepted time points, Newton iterations, analysis and elapsed time, and peak memory in MB, from a log.

    Every figure must appear exactly once and parse, and the run must have stepped at least once.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        for name, (label, pattern) in _FIELDS.items():
            if not line.startswith(label):
                continue
            match = pattern.search(line[len(label):].rstrip())
            if not match:
                raise MeasureError("%s: unparsed line %r" % (where, line))
            if name in found:
                raise MeasureError("%s: %s given twice" % (where, name))
            if name == "memory_mb":
                found[name] = float(match.group(1)) * _TO_MB[match.group(2)]
            elif name in ("time_points", "iterations"):
                found[name] = int(match.group(1))
            else:
                found[name] = float(match.group(1))
    missing = [name for name in _FIELDS if name not in found]
    if missing:
        raise MeasureError("%s: no %s (is rusage all at the end of the control block?)" % (where, ", ".join(missing)))
    if found["time_points"] <= 0 or found["memory_mb"] <= 0:
        raise MeasureError("%s: no time point or no memory" % where)
    return found


# Netlist
def _logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    lines = []
    in_control = False
    for line in raw:
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s;|\s\$\s", " " + stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("%s: continuation with no line before it" % path)
            lines[-1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append(stripped)
    return lines


def _is_kit_file(path):
    """Model files of the kit, which define the devices and instantiate nothing of ours."""
    return "/libs.tech/" in path


def read_netlist(path, subcircuits=None, top=None, seen=None):
    """Subcircuits as {name: [instance model names]} and the top level's instance model names.

    A code-model instance at the top level is listed as None.
    """
    subcircuits = {} if subcircuits is None else subcircuits
    top = [] if top is None else top
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return subcircuits, top
    seen.add(path)
    stack = []
    for line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError("%s: include with no file" % path)
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if not _is_kit_file(target):
                read_netlist(target, subcircuits, top, seen)
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError("%s: subcircuit with no name" % path)
            name = words[1].lower()
            if name in subcircuits:
                raise MeasureError("%s: subcircuit %s defined twice" % (path, name))
            subcircuits[name] = []
            stack.append(name)
            continue
        if keyword == ".ends":
            if not stack:
                raise MeasureError("%s: .ends with no subcircuit" % path)
            stack.pop()
            continue
        if keyword[0] == "a" and not stack:
            top.append(None)
            continue
        if keyword[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word and not word.lower().startswith("params:")]
            if not positional:
                raise MeasureError("%s: instance with no model: %s" % (path, line))
            model = positional[-1].lower()
            if keyword[0] == "m" and not model.startswith(KIT_DEVICE):
                continue
            (subcircuits[stack[-1]] if stack else top).append(model)
    if stack:
        raise MeasureError("%s: subcircuit %s has no .ends" % (path, stack[-1]))
    return subcircuits, top


def device_count(*paths):
    """Kit device instances that the netlist's top level simulates, through every subcircuit below it."""
    subcircuits = {}
    top = []
    seen = set()
    for path in paths:
        read_netlist(path, subcircuits, top, seen)
    counts = {}

    def count(name, trail):
        if name is None:
            return 0
        if name.startswith(KIT_DEVICE):
            return 1
        if name in trail:
            raise MeasureError("subcircuit %s contains itself" % name)
        if name not in counts:
            if name not in subcircuits:
                raise MeasureError("subcircuit %s is not defined" % name)
            counts[name] = sum(count(model, trail | {name}) for model in subcircuits[name])
        return counts[name]

    # A deck of code models alone (the model in d_cosim) simulates no kit device; any other deck must.
    total = sum(count(model, frozenset()) for model in top)
    if total == 0 and None not in top:
        raise MeasureError("no kit device in %s" % ", ".join(paths))
    return total


# Runs of a signoff output folder
def point_runs(bench, point):
    """(name, deck, log) of every simulation in one point folder.

    A deck bench leaves run.sp, cells.spice and run.log. A command bench leaves NAME.sp and NAME.log for each
    simulation that it starts, and each counts as a run of BENCH/NAME.
    """
    deck = os.path.join(point, "run.sp")
    if os.path.isfile(deck):
        return [(bench, deck, os.path.join(point, "run.log"))]
    runs = []
    for entry in sorted(os.listdir(point)):
        if entry.endswith(".sp") and entry != "run.sp":
            name = entry[:-3]
            runs.append(("%s/%s" % (bench, name), os.path.join(point, entry), os.path.join(point, name + ".log")))
    return runs


def run_cost(deck, log):
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (log, error)) from error
    figures = log_figures(text, log)
    figures["devices"] = device_count(deck)
    return figures


def folder_costs(folder, not_simulated=()):
    """{run name: [figures of each run]}, in the order of the bench folders."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise MeasureError("%s has no spec folder" % folder)
    costs = {}
    benches = sorted(entry for entry in os.listdir(spec) if os.path.isdir(os.path.join(spec, entry)))
    if not benches:
        raise MeasureError("%s holds no bench" % spec)
    for bench in benches:
        points = sorted(os.path.join(spec, bench, entry) for entry in os.listdir(os.path.join(spec, bench))
                        if os.path.isdir(os.path.join(spec, bench, entry)))
        if bench in not_simulated:
            costs[bench] = None
            continue
        if not points:
            raise MeasureError("bench %s has no run folder" % bench)
        for point in points:
            runs = point_runs(bench, point)
            if not runs:
                raise MeasureError("%s holds no simulation; name the bench with --not-simulated if it runs none"
                                   % point)
            for name, deck, log in runs:
                costs.setdefault(name, []).append(run_cost(deck, log))
    missing = [name for name in not_simulated if name not in benches]
    if missing:
        raise MeasureError("no bench %s in %s" % (", ".join(missing), spec))
    return costs


def _span(values, form):
    low, high = min(values), max(values)
    if form(low) == form(high):
        return form(low)
    return "%s to %s" % (form(low), form(high))


def table(costs):
    rows = [("Bench", "Runs", "Kit devices", "Time points", "Newton iterations", "Peak memory (MB)",
             "Analysis time (s)", "Elapsed time (s)")]
    for name, runs in costs.items():
        if runs is None:
            rows.append((name, "", "", "not simulated in ngspice", "", "", "", ""))
            continue
        rows.append((name, str(len(runs)),
                     _span([run["devices"] for run in runs], "{:,}".format),
                     _span([run["time_points"] for run in runs], "{:,}".format),
                     _span([run["iterations"] for run in runs], "{:,}".format),
                     "%.0f" % max(run["memory_mb"] for run in runs),
                     _span([run["analysis_s"] for run in runs], "{:.0f}".format),
                     _span([run["elapsed_s"] for run in runs], "{:.0f}".format)))
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.run_cost")
    parser.add_argument("folder", help="signoff output folder holding spec/BENCH/POINT/")
    parser.add_argument("--not-simulated", action="append", default=[], metavar="BENCH",
                        help="a bench that starts no ngspice run, such as the flow or the logic bench")
    options = parser.parse_args(argv[1:])
    try:
        sys.stdout.write(table(folder_costs(options.folder, options.not_simulated)))
    except MeasureError as error:
        sys.stderr.write("run_cost: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
