"""Piecewise-linear pin drive of the macro benches, written as an ngspice include."""

import os
import sys

from .patterns import BITS, SEQUENCES, Cycle

PERIOD = 10e-9
SETUP = 1.5e-9
HOLD = 0.3e-9
EDGE = 100e-12
RESET_RELEASE = 3e-9
CLOCK_RESISTANCE = 500
PIN_RESISTANCE = 1000
DEFAULT_DELAY_CODE = 0b01


def edge_time(index):
    return (index + 1) * PERIOD


def sample_time(index):
    """Q is sampled just before the rising edge after the read."""
    return edge_time(index + 1) - 0.2e-9


def end_time(cycles):
    return edge_time(len(cycles))


def stop_time(cycles):
    """End of the simulated run.

    Trailing idle cycles are there only to set the pins ahead of their edge, which the last read
    sees, so the run stops at the first of their edges.
    """
    last = len(cycles)
    while last > 0 and cycles[last - 1].op == "idle":
        last -= 1
    return edge_time(last)


def _pin_levels(cycle, address_width=4):
    levels = {"RE": cycle.re, "WE": cycle.we, "REB": cycle.re_b}
    for bit in range(address_width):
        levels["A%d" % bit] = (cycle.address >> bit) & 1
        levels["AB%d" % bit] = (cycle.address_b >> bit) & 1
    for bit in range(BITS):
        levels["D%d" % bit] = (cycle.data >> bit) & 1
    return levels


def _disturbed(cycle, following):
    """Inputs 0.3 ns after the edge: addresses, data and WE inverted, RE and REB already at the next cycle's level.

    The read enables are not inverted, because a read must follow its enable rising by the bias
    wake-up time. Taking the next level early makes them fall 0.3 ns after the last read of a burst.
    """
    levels = {name: 1 - value for name, value in _pin_levels(cycle).items()}
    levels["RE"] = following.re if following is not None else 0
    levels["REB"] = following.re_b if following is not None else 0
    return levels


def _check_clock_stops(cycles):
    for index, cycle in enumerate(cycles):
        if cycle.op != "stop_high":
            continue
        before = cycles[index - 1].op if index > 0 else None
        if before in (None, "stop"):
            raise ValueError("the clock can stop high only after a clocked cycle (cycle %d)" % index)
        if any(later.op != "stop_high" for later in cycles[index + 1:]):
            raise ValueError("a clock stopped high must stay so to the end (cycle %d)" % index)


def pin_events(cycles):
    """(time, pin, level) events, each the centre of a 100 ps edge."""
    _check_clock_stops(cycles)
    idle = _pin_levels(Cycle("idle"))
    events = [(0.0, name, level) for name, level in idle.items()]
    events += [(0.0, "RST_N", 0), (RESET_RELEASE, "RST_N", 1)]
    events.append((0.0, "CLK", 0))
    for index, cycle in enumerate(cycles):
        following = cycles[index + 1] if index + 1 < len(cycles) else None
        edge = edge_time(index)
        for name, level in _pin_levels(cycle).items():
            events.append((edge - SETUP, name, level))
        if cycle.op not in ("stop", "stop_high"):
            events.append((edge, "CLK", 1))
            if following is None or following.op != "stop_high":
                events.append((edge + PERIOD / 2, "CLK", 0))
        if cycle.disturb:
            for name, level in _disturbed(cycle, following).items():
                events.append((edge + HOLD, name, level))
    return events


def pwl_points(events, pin):
    """Corner points of one pin's waveform as (time, level), level 0 or 1."""
    mine = sorted((time, level) for time, name, level in events if name == pin)
    points = [(0.0, mine[0][1])]
    for time, level in mine[1:]:
        if level == points[-1][1]:
            continue
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, level))
    return points


def _format_points(points):
    words = []
    for time, level in points:
        words.append("%.4fn %s" % (time * 1e9, "{vdd}" if level else "0"))
    lines = []
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return lines


PINS = (["CLK", "RST_N", "RE", "WE", "A0", "A1", "A2", "A3"] + ["D%d" % bit for bit in range(BITS)]
        + ["REB", "AB0", "AB1", "AB2", "AB3"])

# Static delay code, a parameter so that a run can override it (signoff sim ... --at delay_code=0,1,2,3)
DELAY_PINS = (("DLY0", "{vdd*(delay_code-2*floor(delay_code/2))}"), ("DLY1", "{vdd*floor(delay_code/2)}"))


CHAIN_NODES = ["xmacro.%s.%s_%s" % (chain, side, stage) for chain in ("xchain", "xchain_b") for side in ("t", "tb")
               for stage in ("stage1", "stage2", "stage3", "stage4", "buffer")]

# Leakage states of the leakage sequence, in order, and the averaging window at the end of each
LEAKAGE_STATES = ("zeros", "ones", "high")
LEAKAGE_WINDOW = 10e-9
LEAKAGE_GAP = 1e-9
LEAKAGE_SETTLE = 10e-9


def stopped_windows(cycles):
    """(start, end) of the averaging window at the end of each stretch with the clock stopped and both read enables low.

    A stretch is a run of equal stop or stop_high cycles. Its window ends LEAKAGE_GAP before the pins
    change again (or before the end of the run) and must start at least LEAKAGE_SETTLE after the
    stretch's own pin change.
    """
    windows = []
    index = 0
    while index < len(cycles):
        cycle = cycles[index]
        last = index
        while last + 1 < len(cycles) and cycles[last + 1] == cycle:
            last += 1
        if cycle.op in ("stop", "stop_high") and not cycle.re and not cycle.re_b:
            quiet = edge_time(index) - SETUP
            end = edge_time(last + 1) - SETUP - LEAKAGE_GAP
            start = end - LEAKAGE_WINDOW
            if start < quiet + LEAKAGE_SETTLE - 1e-15:
                raise ValueError("stopped stretch at cycle %d is too short to settle" % index)
            windows.append((start, end))
        index = last + 1
    return windows


def leakage_windows(cycles):
    """.param lines naming the window of each leakage state, for the leakage deck."""
    windows = stopped_windows(cycles)
    if len(windows) != len(LEAKAGE_STATES):
        raise ValueError("%d stopped stretches against %d leakage states" % (len(windows), len(LEAKAGE_STATES)))
    lines = ["* averaging windows of the leakage states"]
    for state, (start, end) in zip(LEAKAGE_STATES, windows):
        lines.append(".param %s_from=%.4fn %s_to=%.4fn" % (state, start * 1e9, state, end * 1e9))
    return lines


def chain_mid_rail():
    """The delay chain starts with its stages at half supply, as a chain whose nodes floated would."""
    return ["* delay chain starts at mid-rail"] + [".ic v(%s)={vdd/2}" % node for node in CHAIN_NODES]


def write_include(cycles, path, title, extra=()):
    events = pin_events(cycles)
    lines = ["* %s: pin drive for %d cycles, generated by measure/stimulus.py" % (title, len(cycles))]
    for pin in PINS:
        resistance = CLOCK_RESISTANCE if pin == "CLK" else PIN_RESISTANCE
        lines.append("vdrive_%s drive_%s 0 pwl(" % (pin.lower(), pin.lower()))
        lines += _format_points(pwl_points(events, pin))
        lines.append("+ )")
        lines.append("rdrive_%s drive_%s %s %d" % (pin.lower(), pin.lower(), pin, resistance))
    lines.append(".param delay_code=%d" % DEFAULT_DELAY_CODE)
    for pin, level in DELAY_PINS:
        lines.append("vdrive_%s drive_%s 0 %s" % (pin.lower(), pin.lower(), level))
        lines.append("rdrive_%s drive_%s %s %d" % (pin.lower(), pin.lower(), pin, PIN_RESISTANCE))
    lines.append(".param tstop=%.6gn" % (stop_time(cycles) * 1e9))
    lines += list(extra)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    """python3 -m measure.stimulus FOLDER [--cycles N]; N cuts every sequence short, for timing runs."""
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--cycles"):
        sys.stderr.write("usage: python3 -m measure.stimulus FOLDER [--cycles N]\n")
        return 2
    limit = int(argv[3]) if len(argv) == 4 else None
    os.makedirs(argv[1], exist_ok=True)
    for name, sequence in SEQUENCES.items():
        cycles = sequence()
        extra = ()
        # A cut leakage sequence gets no windows, so that its deck fails rather than measure the wrong stretch.
        if name.startswith("leakage"):
            extra = chain_mid_rail() + (leakage_windows(cycles) if limit is None else [])
        write_include(cycles[:limit], os.path.join(argv[1], "%s.spice" % name), name, extra)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
