"""Figures of the macro benches from the waveforms that their decks write.

Run by signoff after each deck as `python3 -m measure.post BENCH`; reads $SIGNOFF_DIR and
$SIGNOFF_VDD and prints `name = value` lines.
"""

import os
import sys

from . import patterns, stimulus
from .patterns import BITS
from .wave import MeasureError, crossings, first_crossing, last_crossing, read_wrdata, value_at, window_max

CRITICAL_COLUMN = BITS - 1
CRITICAL_WORD = 0

# An output has moved once it is 10 % of the supply away from the rail that it held before the read
HOLD_LEVEL = 0.1

# Nets as the decks save them: pins at the top, the rest inside the macro instance
NETS = {
    "clock": "clk",
    "output": "q{bit}",
    "read_word_line": "xmacro.rwl{word}",
    "write_word_line": "xmacro.wwl{word}",
    "bit_line": "xmacro.wbl{bit}",
    "bit_line_bar": "xmacro.wblb{bit}",
    "global_bit_line": "xmacro.gbl{bit}",
    "local_bit_line": "xmacro.xarray.xcolumn{bit}.lbl{segment}",
    "replica": "xmacro.rq",
    "keeper_enable": "xmacro.t",
}

# Port B's read path, where it differs from port A's
NETS_B = dict(NETS, output="qb{bit}", read_word_line="xmacro.rwlb{word}", global_bit_line="xmacro.gbl_b{bit}",
              local_bit_line="xmacro.xarray.xcolumn{bit}.lbl_b{segment}", replica="xmacro.rq_b",
              keeper_enable="xmacro.t_b")
PORTS = {"a": NETS, "b": NETS_B}


def net(kind, port="a", **fields):
    return PORTS[port][kind].format(**fields)


def _environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError("%s is not set" % error) from error
    except ValueError as error:
        raise MeasureError("SIGNOFF_VDD is not a number") from error
    return folder, vdd


def _named(waves, name):
    """A saved net by its name, written by wrdata as v(net) or as the bare name."""
    for key in ("v(%s)" % name.lower(), name.lower()):
        if key in waves:
            return waves[key]
    raise MeasureError("vector %s missing" % name)


def _time(waves):
    """The scale, which wrdata writes first."""
    return next(iter(waves.values()))


def read_samples(waves, cycles, port="a"):
    time = _time(waves)
    reads = patterns.expected_reads(cycles, port)
    samples = []
    for index, _, _ in reads:
        instant = stimulus.sample_time(index)
        samples.append([value_at(time, _named(waves, net("output", port, bit=bit)), instant) for bit in range(BITS)])
    return reads, samples


def function_figures(waves, cycles, vdd, critical_only):
    """Errors and bits checked of port A under their own names, and of port B with a _b suffix."""
    figures = {}
    for port, suffix in (("a", ""), ("b", "_b")):
        reads, samples = read_samples(waves, cycles, port)
        expected = [word for _, _, word in reads]
        if critical_only:
            columns = [range(BITS) if address == CRITICAL_WORD else [CRITICAL_COLUMN] for _, address, _ in reads]
        else:
            columns = None
        errors, checked = patterns.compare(samples, expected, vdd, columns)
        figures["errors" + suffix] = errors
        figures["bits_checked" + suffix] = checked
    return figures


def unselected_word_line_max(waves, cycles):
    """Highest voltage reached by any word line that its cycle does not select, in volts."""
    time = _time(waves)
    highest = 0.0
    for index, cycle in enumerate(cycles):
        start = stimulus.edge_time(index)
        stop = min(start + stimulus.PERIOD, time[-1])
        lines = (("read_word_line", "a", cycle.address if cycle.op == "read" and cycle.re else None),
                 ("read_word_line", "b", cycle.address_b if cycle.op == "read" and cycle.re_b else None),
                 ("write_word_line", "a", cycle.address if cycle.op == "write" else None))
        for kind, port, chosen in lines:
            for word in range(patterns.WORDS):
                if word == chosen:
                    continue
                highest = max(highest, window_max(time, _named(waves, net(kind, port, word=word)), start, stop))
    return highest


def write_release_margin(waves, cycles, vdd):
    """Least time from the selected WWL falling to the critical column's low bit line leaving ground."""
    time = _time(waves)
    bit_line = _named(waves, net("bit_line", bit=CRITICAL_COLUMN))
    bit_line_bar = _named(waves, net("bit_line_bar", bit=CRITICAL_COLUMN))
    margins = []
    for index, cycle in enumerate(cycles):
        if cycle.op != "write":
            continue
        clock_fall = stimulus.edge_time(index) + stimulus.PERIOD / 2
        stop = clock_fall + stimulus.PERIOD / 2
        word_line = _named(waves, net("write_word_line", word=cycle.address))
        word_line_fall = first_crossing(time, word_line, vdd / 2, "fall", clock_fall - 1e-9, stop)
        low = bit_line_bar if (cycle.data >> CRITICAL_COLUMN) & 1 else bit_line
        release = first_crossing(time, low, 0.1 * vdd, "rise", clock_fall - 1e-9, stop)
        margins.append(release - word_line_fall)
    if not margins:
        raise MeasureError("no write cycle")
    return min(margins)


def read_access_figures(waves, cycles, vdd, port="a"):
    """Access time of every read of the critical column through one port and the stages of each discharging read."""
    time = _time(waves)
    half = vdd / 2
    clock = _named(waves, net("clock"))
    output = _named(waves, net("output", port, bit=CRITICAL_COLUMN))
    global_line = _named(waves, net("global_bit_line", port, bit=CRITICAL_COLUMN))
    replica = _named(waves, net("replica", port))
    keeper_enable = _named(waves, net("keeper_enable", port))
    access = []
    stages = {"t_decoder_ns": [], "t_lbl_ns": [], "t_gbl_ns": [], "t_latch_ns": []}
    windows = []
    ratios = []
    keeper_margins = []
    t_before_fall = []
    errors = 0
    for index, address, word in patterns.expected_reads(cycles, port):
        edge = stimulus.edge_time(index)
        clock_rise = first_crossing(time, clock, half, "rise", edge - 0.5e-9, edge + 0.5e-9)
        clock_fall = first_crossing(time, clock, half, "fall", clock_rise, clock_rise + stimulus.PERIOD)
        final = value_at(time, output, stimulus.sample_time(index))
        want = (word >> CRITICAL_COLUMN) & 1
        if (final > 0.8 * vdd) != bool(want) or 0.2 * vdd <= final <= 0.8 * vdd:
            errors += 1
        settle = last_crossing(time, output, half, clock_rise, clock_fall)
        if settle is not None:
            access.append(settle - clock_rise)
        if not want:
            continue
        if settle is None:
            raise MeasureError("Q never crossed in the read of word %d" % address)
        segment = 0 if address < 8 else 1
        word_line = first_crossing(time, _named(waves, net("read_word_line", port, word=address)), half, "rise",
                                   clock_rise, clock_fall)
        local_line = _named(waves, net("local_bit_line", port, bit=CRITICAL_COLUMN, segment=segment))
        bit_line = first_crossing(time, local_line, half, "fall", word_line, clock_fall)
        global_rise = first_crossing(time, global_line, half, "rise", bit_line, clock_fall)
        replica_rise = first_crossing(time, replica, half, "rise", clock_rise, clock_fall)
        enable_rise = first_crossing(time, keeper_enable, half, "rise", replica_rise, clock_fall + 1e-9)
        stages["t_decoder_ns"].append(word_line - clock_rise)
        stages["t_lbl_ns"].append(bit_line - word_line)
        stages["t_gbl_ns"].append(global_rise - bit_line)
        stages["t_latch_ns"].append(settle - global_rise)
        windows.append(enable_rise - replica_rise)
        ratios.append((enable_rise - replica_rise) / (bit_line - word_line))
        keeper_margins.append(enable_rise - global_rise)
        t_before_fall.append(clock_fall - enable_rise)
    if not access or not windows:
        raise MeasureError("no read of a discharging value")
    figures = {"t_access_ns": max(access) * 1e9, "read_errors": errors}
    for name, values in stages.items():
        figures[name] = max(values) * 1e9
    figures["window_ns"] = min(windows) * 1e9
    figures["window_ratio"] = min(ratios)
    figures["keeper_margin_ns"] = min(keeper_margins) * 1e9
    figures["t_before_clock_fall_ns"] = min(t_before_fall) * 1e9
    return figures


def output_hold(waves, cycles, vdd, port="a", bits=range(BITS)):
    """Least time from CLK rising to the first move of any of the port's outputs, over every read.

    The rail that an output held is its value just before the read's edge, where the bench samples the
    previous read. Any move counts, the dip of a second read of the discharging value included.
    """
    time = _time(waves)
    clock = _named(waves, net("clock"))
    outputs = {bit: _named(waves, net("output", port, bit=bit)) for bit in bits}
    holds = []
    for index, _, _ in patterns.expected_reads(cycles, port):
        edge = stimulus.edge_time(index)
        clock_rise = first_crossing(time, clock, vdd / 2, "rise", edge - 0.5e-9, edge + 0.5e-9)
        before = stimulus.sample_time(index - 1)
        stop = stimulus.sample_time(index)
        for bit, output in outputs.items():
            held = value_at(time, output, before)
            if held >= (1 - HOLD_LEVEL) * vdd:
                moves = crossings(time, output, (1 - HOLD_LEVEL) * vdd, "fall")
            elif held <= HOLD_LEVEL * vdd:
                moves = crossings(time, output, HOLD_LEVEL * vdd, "rise")
            else:
                raise MeasureError("%s is at %.3f V, on neither rail, before the read at %.4g s"
                                   % (net("output", port, bit=bit), held, edge))
            moves = moves[(moves >= before) & (moves <= stop)]
            if moves.size:
                holds.append(moves[0] - clock_rise)
    if not holds:
        raise MeasureError("no read moved an output of port %s" % port)
    return min(holds)


BENCHES = ("macro", "critical", "read_access")


def figures_for(bench, folder, vdd):
    cycles = patterns.SEQUENCES[bench]()
    waves = read_wrdata(os.path.join(folder, "%s.txt" % bench))
    if bench == "macro":
        return function_figures(waves, cycles, vdd, critical_only=False)
    if bench == "critical":
        figures = function_figures(waves, cycles, vdd, critical_only=True)
        figures["unselected_wl_max_mv"] = unselected_word_line_max(waves, cycles) * 1e3
        figures["write_release_margin_ns"] = write_release_margin(waves, cycles, vdd) * 1e9
        return figures
    figures = read_access_figures(waves, cycles, vdd)
    figures["t_q_hold_ns"] = output_hold(waves, cycles, vdd) * 1e9
    figures_b = read_access_figures(waves, cycles, vdd, "b")
    figures_b["t_q_hold_ns"] = output_hold(waves, cycles, vdd, "b") * 1e9
    figures.update({"%s_b" % name: value for name, value in figures_b.items()})
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write("usage: python3 -m measure.post %s\n" % "|".join(BENCHES))
        return 2
    try:
        folder, vdd = _environment()
        figures = figures_for(argv[1], folder, vdd)
    except MeasureError as error:
        sys.stderr.write("measure: %s\n" % error)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
