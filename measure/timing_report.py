"""Slack from OpenSTA path reports, and the kit cells of a routed netlist."""

import re

from .wave import MeasureError

_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_ENDPOINT = re.compile(r"^Endpoint:\s+(\S+)")
_MAX_BORROW = re.compile(r"^max time borrow\s+(-?\d+(?:\.\d+)?)\s*$")
_ACTUAL_BORROW = re.compile(r"^actual time borrow\s+(-?\d+(?:\.\d+)?)\s*$")
_FIELDS = (("endpoint", _ENDPOINT), ("slack", _SLACK), ("max_borrow", _MAX_BORROW),
           ("actual_borrow", _ACTUAL_BORROW))
_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)


def sections(text, names):
    """The text between '=== NAME' markers, for each name; the report must end with '=== end'."""
    parts = {}
    current = None
    for line in text.splitlines():
        if line.startswith("=== "):
            current = line[4:].strip()
            if current in parts:
                raise MeasureError("section %s appears twice" % current)
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    if "end" not in parts:
        raise MeasureError("report has no end marker")
    missing = [name for name in names if name not in parts]
    if missing:
        raise MeasureError("report lacks section %s" % ", ".join(missing))
    return {name: "\n".join(parts[name]) for name in names}


def paths(text):
    """(endpoint, slack, margin left to the closing edge) for each path of a report_checks listing.

    A latch whose data arrives while it is open borrows time, and OpenSTA then reports a slack of
    zero. What is left of the borrowing limit (max less actual borrow) is its true margin, so that
    is added. A path with no borrowing section has no latch margin.
    """
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    found = []
    for block in blocks:
        if not block.startswith("Startpoint:"):
            if "slack" in block:
                raise MeasureError("slack outside a path")
            continue
        fields = {}
        for line in block.splitlines():
            for name, pattern in _FIELDS:
                match = pattern.match(line)
                if not match:
                    continue
                if name in fields:
                    raise MeasureError("path to %s has two %s lines" % (fields.get("endpoint"), name))
                fields[name] = match.group(1)
        if "endpoint" not in fields or "slack" not in fields:
            raise MeasureError("path without endpoint or slack:\n%s" % block[:300])
        borrow = [name in fields for name in ("max_borrow", "actual_borrow")]
        if any(borrow) and not all(borrow):
            raise MeasureError("path to %s has half a borrowing section" % fields["endpoint"])
        margin = float(fields["max_borrow"]) - float(fields["actual_borrow"]) if all(borrow) else None
        found.append((fields["endpoint"], float(fields["slack"]), margin))
    if not found:
        raise MeasureError("report lists no path")
    return found


def setup_slack(listing):
    """Worst setup slack, counting each borrowing latch by its margin to the closing edge."""
    return min(slack + (margin or 0.0) for _, slack, margin in listing)


def hold_slack(listing):
    if any(margin is not None for _, _, margin in listing):
        raise MeasureError("a hold listing with time borrowing")
    return min(slack for _, slack, _ in listing)


def worst(text, name):
    """A 'name = value' line of the report's summary."""
    values = re.findall(r"^%s = (-?\d+(?:\.\d+)?)\s*$" % re.escape(name), text, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasureError("%d lines of %s" % (len(values), name))
    return float(values[0])


def kit_instances(verilog):
    """{instance: cell} for every kit cell of a flat netlist, with Verilog escapes removed."""
    instances = {}
    for cell, name in _INSTANCE.findall(verilog):
        name = name.lstrip("\\")
        if name in instances:
            raise MeasureError("instance %s appears twice" % name)
        instances[name] = cell
    if not instances:
        raise MeasureError("netlist holds no kit cell")
    return instances


def logic_cells(metrics, stage="finish"):
    """(count, area in um2) of the standard cells other than tap and fill cells, from the flow's metrics.

    The flow counts tap cells among its standard cells and fill cells apart from them, so the classes
    without fill cells must add up to its total, which catches a class that this reading does not know.
    """
    prefix = "%s__design__instance__" % stage
    classes = {}
    for key, value in metrics.items():
        for kind in ("count", "area"):
            head = "%s%s__class:" % (prefix, kind)
            if key.startswith(head):
                classes.setdefault(key[len(head):], {})[kind] = float(value)
    if not classes:
        raise MeasureError("no cell classes in the %s metrics" % stage)
    for name, figures in classes.items():
        if set(figures) != {"count", "area"}:
            raise MeasureError("cell class %s has no count or no area" % name)
    try:
        total_count = float(metrics[prefix + "count__stdcell"])
        total_area = float(metrics[prefix + "area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError("no standard cell totals in the %s metrics: %s" % (stage, error))
    placed = [figures for name, figures in classes.items() if name != "fill_cell"]
    if sum(figures["count"] for figures in placed) != total_count or \
            abs(sum(figures["area"] for figures in placed) - total_area) > 0.01:
        raise MeasureError("cell classes do not add up to the %s totals" % stage)
    logic = [figures for name, figures in classes.items() if name not in ("fill_cell", "tap_cell")]
    return int(sum(figures["count"] for figures in logic)), sum(figures["area"] for figures in logic)


def sdc_value(text, name):
    """The value of a 'set NAME VALUE' line, which must appear exactly once."""
    values = re.findall(r"^set %s (-?\d+(?:\.\d+)?)\s*$" % re.escape(name), text, flags=re.MULTILINE)
    if len(values) != 1:
        raise MeasureError("%d lines set %s" % (len(values), name))
    return float(values[0])
