"""Edge-by-edge comparison of two runs of the critical view, for judging a simulator setting."""

import argparse
import sys

import numpy as np

from .wave import MeasureError, crossings, read_wrdata

# Levels at which each saved net is compared, as fractions of the supply. The write bit lines are
# also compared at 10 %, where the write release margin is taken.
LEVELS = {"wbl": (0.1, 0.5), "wblb": (0.1, 0.5)}
DEFAULT_LEVELS = (0.5,)

# A crossing with no partner within this time counts as a missing edge
PAIRING = 1e-9


def _levels(name):
    bare = name[2:-1] if name.startswith("v(") else name
    bare = bare.split(".")[-1].rstrip("0123456789")
    return LEVELS.get(bare, DEFAULT_LEVELS)


def compare_net(time_a, values_a, time_b, values_b, level):
    """Largest shift of any crossing of level, and the crossings that one run has and the other lacks."""
    worst = 0.0
    unmatched = 0
    for edge in ("rise", "fall"):
        first = crossings(time_a, values_a, level, edge)
        second = crossings(time_b, values_b, level, edge)
        if first.size == 0 and second.size == 0:
            continue
        if first.size == 0 or second.size == 0:
            unmatched += first.size + second.size
            continue
        nearest = np.abs(first[:, None] - second[None, :]).min(axis=1)
        unmatched += int(np.count_nonzero(nearest > PAIRING))
        reverse = np.abs(second[:, None] - first[None, :]).min(axis=1)
        unmatched += int(np.count_nonzero(reverse > PAIRING))
        paired = nearest[nearest <= PAIRING]
        if paired.size:
            worst = max(worst, float(paired.max()))
    return worst, unmatched


def compare_runs(reference, candidate, vdd):
    """Per net: largest crossing shift in seconds and count of unpaired crossings."""
    first = read_wrdata(reference)
    second = read_wrdata(candidate)
    names = [name for name in first if name != next(iter(first))]
    missing = [name for name in names if name not in second]
    if missing:
        raise MeasureError("%s lacks %s" % (candidate, ", ".join(missing)))
    time_a = next(iter(first.values()))
    time_b = next(iter(second.values()))
    result = {}
    for name in names:
        worst = 0.0
        unmatched = 0
        for fraction in _levels(name):
            shift, lost = compare_net(time_a, first[name], time_b, second[name], fraction * vdd)
            worst = max(worst, shift)
            unmatched += lost
        result[name] = (worst, unmatched)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="compare the crossings of two critical.txt files")
    parser.add_argument("reference")
    parser.add_argument("candidate")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv[1:])
    try:
        result = compare_runs(args.reference, args.candidate, args.vdd)
    except MeasureError as error:
        sys.stderr.write("edges: %s\n" % error)
        return 1
    name, (worst, _) = max(result.items(), key=lambda item: item[1][0])
    unmatched = sum(lost for _, lost in result.values())
    print("max_edge_shift_ps = %.3g" % (worst * 1e12))
    print("worst_net = %s" % name)
    print("unpaired_edges = %d" % unmatched)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
