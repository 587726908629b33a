"""Counts that a SystemVerilog testbench prints as RESULT lines, up to its END marker."""

import re

from .wave import MeasureError

_RESULT = re.compile(r"^RESULT (\S+) (\w+) (\d+)$")


def results(text, bench, names):
    """{name: count} of one bench's log; every name must appear exactly once, before END bench.

    A RESULT line that does not parse, a count of another bench, or an ERROR or FATAL line from the
    simulator voids the log.
    """
    counts = {}
    ended = False
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(("ERROR:", "FATAL:")):
            raise MeasureError("%s: simulator reported %s" % (bench, line))
        if line == "END %s" % bench:
            if ended:
                raise MeasureError("%s ended twice" % bench)
            ended = True
            continue
        if not line.startswith("RESULT"):
            continue
        match = _RESULT.match(line)
        if not match:
            raise MeasureError("%s: unparsed line %r" % (bench, line))
        owner, name, value = match.groups()
        if owner != bench:
            raise MeasureError("%s: a result of %s" % (bench, owner))
        if ended:
            raise MeasureError("%s: %s after the end marker" % (bench, name))
        if name in counts:
            raise MeasureError("%s: %s given twice" % (bench, name))
        counts[name] = int(value)
    if not ended:
        raise MeasureError("%s did not reach its end marker" % bench)
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasureError("%s: no %s" % (bench, ", ".join(missing)))
    return counts


def coverage(counts, expected):
    """{class: (detected, injected, percent)} from a fault bench's NAME_detected and NAME_injected counts.

    expected gives the number of faults that each class must have injected; a class injected otherwise, or
    detected more often than injected, voids the log.
    """
    shares = {}
    for name, count in expected.items():
        for field in ("detected", "injected"):
            if "%s_%s" % (name, field) not in counts:
                raise MeasureError("no %s_%s" % (name, field))
        detected = counts["%s_detected" % name]
        injected = counts["%s_injected" % name]
        if injected != count:
            raise MeasureError("%s: %d faults injected, %d expected" % (name, injected, count))
        if not 0 <= detected <= injected:
            raise MeasureError("%s: %d of %d faults detected" % (name, detected, injected))
        shares[name] = (detected, injected, 100.0 * detected / injected)
    return shares
