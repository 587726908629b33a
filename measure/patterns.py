"""Cycle sequences of the benches, their expected read data, and the comparison of sampled Q."""

from dataclasses import dataclass

from .wave import MeasureError

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    op: str              # write, read, idle (clock runs, no enable), stop (clock held low),
                         # or stop_high (clock held high after a clocked cycle, only at the end)
    address: int = 0
    data: int = 0
    re: int = 0
    we: int = 0
    disturb: bool = False  # inputs change 0.3 ns after this cycle's edge
    address_b: int = 0
    re_b: int = 0


def checkerboard(word):
    return 0xAAAA if word % 2 == 0 else 0x5555


def inverse_checkerboard(word):
    return checkerboard(word) ^ MASK


def address_in_data(word):
    return word | word << 4 | word << 8 | word << 12


PATTERNS = (("checkerboard", checkerboard), ("inverse", inverse_checkerboard), ("address_in_data", address_in_data))


def partner(word):
    """Port B's word beside port A's: the same segment, and unlike data in the checkerboard."""
    return word ^ 1


def pattern_cycles(disturb=False, read_enable_in_writes=(False, False, True)):
    """Each pattern written to every word and read back through both ports.

    Port B reads the partner of port A's word, so over a pattern both ports read every word.
    The write before a read burst has both read enables high, so they rise a whole cycle before
    the first read (the bias wake-up time). Patterns whose flag in read_enable_in_writes is set
    keep them high through their writes, so a read turns into a write with the enables held high.
    """
    cycles = []
    for (name, function), held in zip(PATTERNS, read_enable_in_writes):
        for word in range(WORDS):
            re = 1 if held or word == WORDS - 1 else 0
            cycles.append(Cycle("write", word, function(word), re=re, we=1, disturb=disturb,
                                address_b=partner(word), re_b=re))
        for word in range(WORDS):
            cycles.append(Cycle("read", word, 0, re=1, we=0, disturb=disturb, address_b=partner(word), re_b=1))
    return cycles


def read_access_cycles():
    """Both ports reading the far words of both segments against their unlike neighbours, then together.

    Words 0 and 15 hold ones (their lines discharge) and words 1 and 14 zeros, so in the first four
    reads one port's line falls beside the other port's line that must stay high, in both directions.
    Each port reads both values after each other and the discharging value twice in a row.
    """
    ones = MASK
    pairs = ((0, 1), (1, 0), (15, 14), (14, 15), (15, 15), (0, 0), (1, 1), (14, 14))
    cycles = [
        Cycle("write", 0, ones, we=1),
        Cycle("write", 1, 0, we=1),
        Cycle("write", 14, 0, we=1),
        Cycle("write", 15, ones, re=1, we=1, re_b=1),
    ]
    cycles += [Cycle("read", word, re=1, address_b=word_b, re_b=1) for word, word_b in pairs]
    return cycles + [Cycle("idle")]


def read_power_cycles(reads=10):
    """Two words of opposite data read in turn, so every output toggles on every read.

    Port A reads alone, then both ports read, port B always the other word of the two. The clock
    stops for one cycle between them while REB rises, so port B's bias is awake by its first read.
    """
    cycles = [Cycle("write", 0, 0xAAAA, we=1), Cycle("write", 1, 0x5555, re=1, we=1)]
    cycles += [Cycle("read", index % 2, re=1) for index in range(reads)]
    cycles.append(Cycle("stop", re=1, re_b=1))
    cycles += [Cycle("read", index % 2, re=1, address_b=(index + 1) % 2, re_b=1) for index in range(reads)]
    return cycles + [Cycle("idle")]


def leakage_cycles(stop_cycles=3):
    """All zeros and then all ones written through the pins, each held with the clock stopped low and RE low."""
    cycles = []
    for data in (0, MASK):
        cycles += [Cycle("write", word, data, we=1) for word in range(WORDS)]
        cycles += [Cycle("stop")] * stop_cycles
    return cycles


def leakage_clock_high_cycles(stop_cycles=3, last="read"):
    """The leakage sequence, then word 0 (all ones) read through both ports with the clock left high.

    Both read enables rise in a stopped cycle ahead of the read, so the biases are awake by the
    read's edge, as in a read burst, and both are low while the clock stays high. With last="write"
    a write of word 0 with both read enables high follows the read, and the clock stops high after it.
    """
    if last not in ("read", "write"):
        raise ValueError("the clock stops high after a read or a write")
    cycles = leakage_cycles(stop_cycles)
    cycles += [Cycle("stop", re=1, re_b=1), Cycle("read", 0, re=1, re_b=1)]
    if last == "write":
        cycles.append(Cycle("write", 0, MASK, re=1, we=1, re_b=1))
    return cycles + [Cycle("stop_high")] * stop_cycles


def expected_reads(cycles, port="a"):
    """(cycle index, address, expected word or None when never written) for every read of one port."""
    if port not in ("a", "b"):
        raise ValueError("port must be a or b")
    memory = {}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data & MASK
        elif cycle.op == "read":
            enabled, address = (cycle.re, cycle.address) if port == "a" else (cycle.re_b, cycle.address_b)
            if enabled:
                reads.append((index, address, memory.get(address)))
    return reads


def compare(samples, expected, vdd, columns=None):
    """Errors and bits checked, from sampled Q voltages.

    samples: one sequence of BITS voltages per read; expected: the words; columns: for each read,
    the bits to compare (all when None). A bit that lies between 20 % and 80 % of the supply
    counts as wrong whatever its expected value.
    """
    if len(samples) != len(expected):
        raise MeasureError("%d sampled reads against %d expected" % (len(samples), len(expected)))
    if columns is None:
        columns = [range(BITS)] * len(expected)
    if len(columns) != len(expected):
        raise MeasureError("column sets do not match the reads")
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    errors = 0
    checked = 0
    for volts, word, bits in zip(samples, expected, columns):
        if word is None:
            continue
        if len(volts) != BITS:
            raise MeasureError("a read sample has %d bits" % len(volts))
        for bit in bits:
            want = (word >> bit) & 1
            level = volts[bit] / vdd
            good = level > 0.8 if want else level < 0.2
            errors += 0 if good else 1
            checked += 1
    return errors, checked


SEQUENCES = {
    "macro": pattern_cycles,
    "critical": lambda: pattern_cycles(disturb=True),
    "read_access": read_access_cycles,
    "read_power": read_power_cycles,
    "leakage": leakage_clock_high_cycles,
    "leakage_after_write": lambda: leakage_clock_high_cycles(last="write"),
}
