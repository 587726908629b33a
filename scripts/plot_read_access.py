"""Plot one read of the read_access bench: clock, word line, local and global bit lines, T and Q.

python3 scripts/plot_read_access.py WAVES.txt OUT.png [EDGE_NS]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from measure.post import CRITICAL_COLUMN, net  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

TRACES = (
    ("CLK", net("clock")),
    ("RWL0", net("read_word_line", word=0)),
    ("LBL0", net("local_bit_line", bit=CRITICAL_COLUMN, segment=0)),
    ("GBL", net("global_bit_line", bit=CRITICAL_COLUMN)),
    ("T", net("keeper_enable")),
    ("Q", net("output", bit=CRITICAL_COLUMN)),
)


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    edge = float(argv[3]) * 1e-9 if len(argv) == 4 else 30e-9
    waves = read_wrdata(argv[1])
    time = waves["time"]
    inside = (time > edge - 0.3e-9) & (time < edge + 2.0e-9)
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6, 6))
    for axis, (label, name) in zip(axes, TRACES):
        axis.plot((time[inside] - edge) * 1e9, waves["v(%s)" % name][inside], linewidth=1.2)
        axis.set_ylabel(label, rotation=0, labelpad=18)
        axis.set_ylim(-0.1, 2.0)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time after the clock edge (ns)")
    figure.suptitle("Read of a stored 1, far column, word 0")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
