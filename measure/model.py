"""Figures of the model bench: its block runs, the d_cosim interface and the model's read waveform."""

import math
import re

from . import patterns, stimulus
from .patterns import BITS
from .post import CRITICAL_COLUMN
from .wave import MeasureError, average, crossings, first_crossing, last_crossing, value_at

# d_cosim interface
# Every element between the model and the analog nodes gets explicit values, because d_cosim's own delay
# defaults to 1 ns, the DAC bridge to 1.0 V and 1 ns edges, and the ADC bridge to 0.1 and 0.9 V thresholds.
ADC_DELAY = 1e-12
COSIM_DELAY = 1e-12
DAC_EDGE = 10e-12

# A model delay reaches Q at half supply late by the ADC and d_cosim delays and half the DAC edge, 7 ps.
INTERFACE_DELAY = ADC_DELAY + COSIM_DELAY + DAC_EDGE / 2

# The ADC bridges see their inputs only at time points, so a run through them steps at most 1 ps.
TIME_STEP = 1e-12


def interface_models(vdd, vvp):
    """The .model lines of the ADC bridge, the DAC bridge and d_cosim running the compiled Icarus file vvp."""
    if not vdd > 0:
        raise ValueError("supply must be positive")
    if not vvp or re.search(r'[\s"\[\]=]', vvp):
        raise ValueError("d_cosim cannot pass the path %r" % vvp)
    half = vdd / 2
    return [
        ".model curkey_adc adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)"
        % (half, half, ADC_DELAY, ADC_DELAY),
        ".model curkey_dac dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)"
        % (vdd, half, DAC_EDGE, DAC_EDGE),
        '.model curkey_cosim d_cosim(simulation="ivlng" sim_args=["%s"] delay=%g)' % (vvp, COSIM_DELAY),
    ]


# Parameter file of the model, in the order it is written
PARAMETERS = (
    "t_decoder_ps", "t_lbl_ps", "t_gbl_ps", "t_latch_ps", "t_open_q_ps",
    "window_00_ps", "window_01_ps", "window_10_ps", "window_11_ps",
    "t_open_close_ps", "t_open_reopen_ps",
    "leak_array_ua", "leak_periphery_ua", "leak_bias_ua",
    "t_decoder_b_ps", "t_lbl_b_ps", "t_gbl_b_ps", "t_latch_b_ps", "t_open_q_b_ps",
    "window_b_00_ps", "window_b_01_ps", "window_b_10_ps", "window_b_11_ps",
    "leak_bias_b_ua",
)


def parameter_text(values, title):
    missing = [name for name in PARAMETERS if name not in values]
    extra = sorted(set(values) - set(PARAMETERS))
    if missing or extra:
        raise MeasureError("parameters missing %s, unknown %s" % (missing, extra))
    lines = ["# %s" % title]
    for name in PARAMETERS:
        value = values[name]
        if not math.isfinite(value):
            raise MeasureError("parameter %s is %r" % (name, value))
        lines.append("%s %.6g" % (name, value))
    return "\n".join(lines) + "\n"


MODEL_LINE = re.compile(r"^curkey_model: (\w+) = (\S+)$")


def model_log_values(text):
    """Values that the model printed when it started, by name; fails if it read no file or reported a fault."""
    for line in text.splitlines():
        if re.search(r"\b(FATAL|ERROR)\b|mismatched XSPICE/co-simulator|Unable to open", line):
            raise MeasureError("the model failed: %s" % line.strip())
    if not re.search(r"^curkey_model: parameters from (?!typical defaults)\S+$", text, re.MULTILINE):
        raise MeasureError("the model did not report its parameter file")
    values = {}
    for line in text.splitlines():
        found = MODEL_LINE.match(line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise MeasureError("unparsed model line: %s" % line) from error
    return values


# Block runs
def edge(time, values, vdd, direction, start, stop):
    """Half-supply time and 10 to 90 % duration of the first edge in [start, stop]."""
    middle = first_crossing(time, values, 0.5 * vdd, direction, start, stop)
    early_level, late_level = (0.1 * vdd, 0.9 * vdd) if direction == "rise" else (0.9 * vdd, 0.1 * vdd)
    early = crossings(time, values, early_level, direction)
    late = crossings(time, values, late_level, direction)
    early = early[(early >= start) & (early <= middle)]
    late = late[(late >= middle) & (late <= stop)]
    if early.size == 0 or late.size == 0:
        raise MeasureError("the %s edge at %.4g s has no full swing" % (direction, middle))
    return middle, late[0] - early[-1]


def _wave(waves, name):
    for key in (name, "v(%s)" % name):
        if key in waves:
            return waves[key]
    raise MeasureError("vector %s missing" % name)


def _time(waves):
    return next(iter(waves.values()))


def supply_current(waves, source, start, stop):
    """Current drawn from a supply source over [start, stop], in amperes, positive when the source delivers."""
    return -average(_time(waves), _wave(waves, "i(%s)" % source), start, stop)


# Decoder deck: each read as (edge time, word, delay code)
DECODER_NETS = ("rwl", "preb", "t", "tb", "latch_enable")

# Nets of each read port in the block decks
PORTS = ("a", "b")
DECODER_PORT_NETS = {
    "a": {"rwl": "rwl{word}", "rq": "rq", "preb": "preb", "t": "t", "tb": "tb", "latch_enable": "latch_enable"},
    "b": {"rwl": "rwlb{word}", "rq": "rq_b", "preb": "preb_b", "t": "t_b", "tb": "tb_b",
          "latch_enable": "latch_enable_b"},
}
COLUMN_PORT_NETS = {
    "a": {"rwl": "rwl{word}", "lbl": "xcolumn.lbl{segment}", "gbl": "gbl", "q": "q"},
    "b": {"rwl": "rwlb{word}", "lbl": "xcolumn.lbl_b{segment}", "gbl": "gbl_b", "q": "qb"},
}
OUTPUT_NAMES = {"a": "q%d", "b": "qb%d"}


def _port(port, table):
    if port not in PORTS:
        raise ValueError("port must be a or b")
    return table[port]


def decoder_figures(waves, vdd, reads, port="a"):
    """Decoder, window and open-signal timing, and the edges that the column deck replays, from one read each.

    Returns the figures in seconds and, under "edges", for each word read at code 01 the rising and
    falling edge of every net in DECODER_NETS as (delay, duration) from the clock edge before it. The
    open signal is shared by both ports, so its figures are those of whichever reads ran.
    """
    names = _port(port, DECODER_PORT_NETS)
    time = _time(waves)
    half = vdd / 2
    clock = _wave(waves, "clk")
    decoder = []
    windows = {}
    open_close = []
    open_reopen = []
    edges = {}
    for at, word, code in reads:
        rise = first_crossing(time, clock, half, "rise", at - 0.5e-9, at + 0.5e-9)
        fall = first_crossing(time, clock, half, "fall", rise, rise + stimulus.PERIOD)
        following = min(fall + stimulus.PERIOD / 2, time[-1])
        replica = first_crossing(time, _wave(waves, names["rq"]), half, "rise", rise, fall)
        enable = first_crossing(time, _wave(waves, names["t"]), half, "rise", replica, fall + 1e-9)
        windows.setdefault(code, []).append(enable - replica)
        open_close.append(first_crossing(time, _wave(waves, "open_latches"), half, "fall", rise, fall) - rise)
        open_reopen.append(first_crossing(time, _wave(waves, "open_latches"), half, "rise", fall, following) - fall)
        if code != 0b01:
            continue
        nets = {}
        for net in DECODER_NETS:
            values = _wave(waves, names[net].format(word=word))
            falling = net == "tb"
            up, up_duration = edge(time, values, vdd, "fall" if falling else "rise", rise, fall + 1e-9)
            down, down_duration = edge(time, values, vdd, "rise" if falling else "fall", fall, following)
            nets[net] = ((up - rise, up_duration), (down - fall, down_duration))
        decoder.append(nets["rwl"][0][0])
        edges[word] = nets
    if 0b01 not in windows or not decoder:
        raise MeasureError("no read at the default delay code")
    missing = [code for code in range(4) if code not in windows]
    if missing:
        raise MeasureError("no read at delay code %s" % missing)
    figures = {"t_decoder": max(decoder), "t_open_close": max(open_close), "t_open_reopen": max(open_reopen)}
    for code in range(4):
        figures["window_%d%d" % (code >> 1, code & 1)] = min(windows[code])
    figures["edges"] = edges
    return figures


def column_figures(waves, vdd, reads, port="a"):
    """Local bit line, global bit line and latch stages, and the opening of the latch, from reads of stored ones.

    reads: (edge time, word) for each read of the port, every word storing a 1; the first read must leave
    the output high, so the second shows it falling as the latch opens on the precharged global bit line.
    """
    names = _port(port, COLUMN_PORT_NETS)
    time = _time(waves)
    half = vdd / 2
    output = _wave(waves, names["q"])
    global_line = _wave(waves, names["gbl"])
    stages = {"t_lbl": [], "t_gbl": [], "t_latch": []}
    opening = []
    for number, (at, word) in enumerate(reads):
        fall = at + stimulus.PERIOD / 2
        word_line = first_crossing(time, _wave(waves, names["rwl"].format(word=word)), half, "rise", at, fall)
        local = _wave(waves, names["lbl"].format(segment=0 if word < 8 else 1))
        bit_line = first_crossing(time, local, half, "fall", word_line, fall)
        global_rise = first_crossing(time, global_line, half, "rise", bit_line, fall)
        settle = last_crossing(time, output, half, at, fall)
        if settle is None or value_at(time, output, fall - 0.2e-9) < 0.8 * vdd:
            raise MeasureError("the read of word %d did not return its 1" % word)
        stages["t_lbl"].append(bit_line - word_line)
        stages["t_gbl"].append(global_rise - bit_line)
        stages["t_latch"].append(settle - global_rise)
        if number > 0:
            opening.append(first_crossing(time, output, half, "fall", at, settle) - at)
    if not opening:
        raise MeasureError("no read after a read, so the latch opening was not seen")
    figures = {name: max(values) for name, values in stages.items()}
    figures["t_open_q"] = max(opening)
    return figures


# Model run
def model_figures(waves, cycles, vdd, port="a"):
    """Access time of the critical column and read errors over every bit, from one port's outputs in d_cosim."""
    name = _port(port, OUTPUT_NAMES)
    time = _time(waves)
    half = vdd / 2
    clock = _wave(waves, "clk")
    outputs = [_wave(waves, name % bit) for bit in range(BITS)]
    reads = patterns.expected_reads(cycles, port)
    if not reads:
        raise MeasureError("the sequence has no read")
    access = []
    samples = []
    for index, _, _ in reads:
        edge_time = stimulus.edge_time(index)
        rise = first_crossing(time, clock, half, "rise", edge_time - 0.5e-9, edge_time + 0.5e-9)
        fall = first_crossing(time, clock, half, "fall", rise, rise + stimulus.PERIOD)
        settle = last_crossing(time, outputs[CRITICAL_COLUMN], half, rise, fall)
        if settle is not None:
            access.append(settle - rise)
        samples.append([value_at(time, output, stimulus.sample_time(index)) for output in outputs])
    if not access:
        raise MeasureError("%s of the critical column never moved in a read" % (name % CRITICAL_COLUMN))
    errors, checked = patterns.compare(samples, [word for _, _, word in reads], vdd)
    return {"access": max(access), "read_errors": errors, "bits_checked": checked}
