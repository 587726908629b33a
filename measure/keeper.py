"""Forced keeper against a conventional keeper: figures of the keeper bench and their table."""

import argparse
import glob
import os
import sys

import numpy as np

from .wave import MeasureError, crossings, integral, read_wrdata

WAVES = "keeper.txt"

# Instance suffix in benches/keeper.sp, keeper, width over the built keeper
CASES = (
    ("forced1", 1, "forced", 1),
    ("forced2", 2, "forced", 2),
    ("forced4", 3, "forced", 4),
    ("conventional1", 4, "conventional", 1),
    ("conventional2", 5, "conventional", 2),
    ("conventional4", 6, "conventional", 4),
)

FIELDS = ("read", "t_lbl_ns", "lbl_min_v", "line_energy_fj", "enable_energy_fj", "energy_fj", "hold_drop_mv")


def _column(waves, name):
    if name not in waves:
        raise MeasureError("the waveforms hold no %s" % name)
    return waves[name]


def _current(waves, source):
    for name in ("i(%s)" % source, "%s#branch" % source):
        if name in waves:
            return waves[name]
    raise MeasureError("the waveforms hold no current of %s" % source)


def _edge(time, values, level, edge, start, number=1):
    found = crossings(time, values, level, edge)
    found = found[found > start]
    if found.size < number:
        raise MeasureError("%s crossing %d of %.3g V not found after %.4g s" % (edge, number, level, start))
    return float(found[number - 1])


def driven_charge(time, source, current, vdd, start, stop):
    """Charge into a node over [start, stop] while its source is rising or high.

    A CMOS driver draws that charge from its supply and takes back what flows out, so coupling into
    a node held high nets out, and the charge that leaves on a falling edge goes to ground.
    """
    events = [(float(t), True) for t in crossings(time, source, 0.01 * vdd, "rise") if start < t < stop]
    events += [(float(t), False) for t in crossings(time, source, 0.99 * vdd, "fall") if start < t < stop]
    driven = float(np.interp(start, time, source)) > vdd / 2
    since = start
    charge = 0.0
    for instant, rising in sorted(events):
        if rising and not driven:
            since, driven = instant, True
        elif not rising and driven:
            charge += integral(time, current, since, instant)
            driven = False
    if driven:
        charge += integral(time, current, since, stop)
    return charge


def window_min(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, values)
    return float(min(values[inside].min(initial=np.inf), edges.min()))


def supply(waves):
    level = _column(waves, "v(vdd)")
    vdd = float(np.median(level))
    if not np.isfinite(vdd) or vdd <= 0 or np.ptp(level) > 1e-6:
        raise MeasureError("the supply in the waveforms is not a steady positive level")
    return vdd


def case_figures(waves, suffix, vdd):
    """One line's read of a stored 1, its energy over that cycle, and its hold in the next read.

    The cycle runs from the first rise of PREB to the second, so it holds the evaluation and the
    precharge after it. The line energy is the charge drawn from the keeper supply (precharge,
    keeper and inverter of curkey_lbl) times the supply. The enable energy is the charge
    into T and TB while each one's source is rising or high, times the supply.
    """
    time = _column(waves, "time")
    half = vdd / 2
    precharge = _column(waves, "v(preb%d)" % suffix)
    word0 = _column(waves, "v(rwl0_%d)" % suffix)
    word1 = _column(waves, "v(rwl1_%d)" % suffix)
    line = _column(waves, "v(lbl%d)" % suffix)

    cycle_start = _edge(time, precharge, half, "rise", time[0])
    cycle_end = _edge(time, precharge, half, "rise", cycle_start)
    read_start = _edge(time, word0, half, "rise", cycle_start)
    read_end = _edge(time, word0, half, "fall", read_start)
    if read_end > cycle_end:
        raise MeasureError("line %d: the word line of the first read falls after the cycle ends" % suffix)

    figures = {"lbl_min_v": window_min(time, line, read_start, read_end)}
    discharge = crossings(time, line, half, "fall")
    discharge = discharge[(discharge >= read_start) & (discharge <= read_end)]
    figures["read"] = 1 if discharge.size else 0
    if discharge.size:
        figures["t_lbl_ns"] = (float(discharge[0]) - read_start) * 1e9

    line_charge = -integral(time, _current(waves, "vkeeper%d" % suffix), cycle_start, cycle_end)
    enable_charge = sum(
        driven_charge(time, _column(waves, "v(xdrive%d.%s_src)" % (suffix, node)),
                      _current(waves, "%s%d" % (probe, suffix)), vdd, cycle_start, cycle_end)
        for node, probe in (("t", "vit"), ("tb", "vitb"))
    )
    figures["line_energy_fj"] = line_charge * vdd * 1e15
    figures["enable_energy_fj"] = enable_charge * vdd * 1e15
    figures["energy_fj"] = figures["line_energy_fj"] + figures["enable_energy_fj"]

    hold_start = _edge(time, word1, half, "rise", cycle_end)
    hold_end = _edge(time, word1, half, "fall", hold_start)
    figures["hold_drop_mv"] = (vdd - window_min(time, line, hold_start, hold_end)) * 1e3
    return figures


def bench_figures(path, vdd=None):
    waves = read_wrdata(path)
    level = supply(waves)
    if vdd is not None and abs(level - vdd) > 1e-6:
        raise MeasureError("%s ran at %.4g V, not at the corner's %.4g V" % (path, level, vdd))
    return level, {name: case_figures(waves, suffix, level) for name, suffix, _, _ in CASES}


def run_waves(folder):
    """The keeper bench's waveform file in one signoff sim folder."""
    found = sorted(glob.glob(os.path.join(folder, "spec", "keeper", "*", WAVES)))
    if len(found) != 1:
        raise MeasureError("%s holds %d keeper runs, where exactly one was expected" % (folder, len(found)))
    return found[0], os.path.basename(os.path.dirname(found[0]))


def describe(figures):
    if figures["read"]:
        return "%.3f" % figures["t_lbl_ns"]
    return "fails, line stays at %.2f V" % figures["lbl_min_v"]


def rows(results):
    table = []
    for corner, vdd, cases in results:
        for name, _, keeper, width in CASES:
            figures = cases[name]
            table.append([
                "%s, %.2f V" % (corner, vdd),
                keeper,
                "%dx (built)" % width if width == 1 else "%dx" % width,
                describe(figures),
                "%.1f" % figures["energy_fj"],
                "%.1f" % (round(figures["enable_energy_fj"], 1) + 0.0),
                "%.1f" % figures["hold_drop_mv"],
            ])
    return table


HEADER = ["Corner", "Keeper", "Keeper width", "Local bit line delay (ns)", "Read energy (fJ)",
          "of which T and TB (fJ)", "Hold drop (mV)"]


def text_table(table):
    widths = [max(len(str(row[index])) for row in [HEADER] + table) for index in range(len(HEADER))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(HEADER, widths)).rstrip()]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    return "\n".join(lines)


def rst_table(table, run, sources):
    lines = [
        ".. Generated by python3 -m measure.keeper from %s, do not edit." % ", ".join(sources),
        "",
        ".. list-table:: Keeper bench (schematic line, estimated load), %s" % run,
        "   :header-rows: 1",
        "",
    ]
    for row in [HEADER] + table:
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.keeper")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("figures", help="post script of the keeper bench")
    table = commands.add_parser("table", help="table of signoff sim folders of the keeper bench")
    table.add_argument("--run", required=True, help="the run that made the folders, for the caption")
    table.add_argument("--rst", help="also write the table here as reStructuredText")
    table.add_argument("folders", nargs="+")
    options = parser.parse_args(argv[1:])
    try:
        if options.command == "figures":
            try:
                folder = os.environ["SIGNOFF_DIR"]
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError) as error:
                raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set: %s" % error) from error
            _, cases = bench_figures(os.path.join(folder, WAVES), vdd)
            for name, _, _, _ in CASES:
                for field in FIELDS:
                    if field in cases[name]:
                        print("%s_%s = %.6g" % (name, field, cases[name][field]))
            return 0

        results = []
        sources = []
        for folder in options.folders:
            path, corner = run_waves(folder)
            vdd, cases = bench_figures(path)
            results.append((corner, vdd, cases))
            sources.append(path)
        table = rows(results)
        print(text_table(table))
        if options.rst:
            with open(options.rst, "w") as handle:
                handle.write(rst_table(table, options.run, sources))
    except MeasureError as error:
        sys.stderr.write("keeper: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
