#!/usr/bin/env python3
"""Bench around the model, the reset test of curkey_ctrl and the march self-test with its faults, in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench_log  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

BENCHES = ROOT / "benches" / "logic"
CTRL = ROOT / "rtl" / "curkey_ctrl.sv"
MODEL = ROOT / "rtl" / "curkey_model.sv"
BIST = ROOT / "rtl" / "curkey_bist.sv"
CTRL_NETLIST = ROOT / "build" / "ctrl" / "curkey_ctrl.json"

# Three patterns of 16 reads, then 16 reads after the reset
MODEL_READS = 64
MODEL_RESET_SAMPLES = 8

# Faults of the self-test bench by class, both ports: every cell, 24 word pairs in both orders, and every
# neighbouring bit pair in both directions in two words
BIST_FAULTS = {
    "stuck_at_0": 512,
    "stuck_at_1": 512,
    "transition_rising": 512,
    "transition_falling": 512,
    "address": 96,
    "inversion_words": 192,
    "idempotent_words": 384,
    "inversion_bits": 240,
    "idempotent_bits": 480,
}


class BenchError(Exception):
    pass


def run(command, log, work):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], status, log))


def simulate(name, bench, sources, kit, work, names):
    image = work / ("%s.vvp" % name)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image)]
        + [str(path) for path in sources + kit], work / ("%s_compile.log" % name), work)
    log = work / ("%s.log" % name)
    run(["vvp", "-n", str(image)], log, work)
    return bench_log.results(log.read_text(), bench, names)


def main():
    if "SIGNOFF_DIR" not in os.environ or not os.environ.get("PDK_ROOT"):
        raise BenchError("SIGNOFF_DIR and PDK_ROOT must be set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    kit = [library / "primitives.v", library / "sky130_fd_sc_hd.v"]
    for path in kit + [CTRL, MODEL, BIST, CTRL_NETLIST, BENCHES / "curkey_bist_tb.sv"]:
        if not path.is_file():
            raise BenchError("missing %s" % path)

    # The synthesised netlist that the SPICE levels use, as Verilog
    gates = work / "curkey_ctrl_gates.v"
    run(["yosys", "-q", "-p", "read_json %s; write_verilog -noattr %s" % (CTRL_NETLIST, gates)],
        work / "yosys.log", work)

    model = simulate("model", "curkey_tb", [BENCHES / "curkey_tb.sv", MODEL, CTRL], kit, work,
                     ["failures", "reads_checked", "reset_samples"])
    if model["reads_checked"] != MODEL_READS or model["reset_samples"] != MODEL_RESET_SAMPLES:
        raise BenchError("the model bench compared %d reads and %d reset cycles, %d and %d expected"
                         % (model["reads_checked"], model["reset_samples"], MODEL_READS, MODEL_RESET_SAMPLES))

    failures = model["failures"]
    unknown_outputs = 0
    for name, ctrl in (("reset_rtl", CTRL), ("reset_gates", gates)):
        reset = simulate(name, "curkey_ctrl_reset_tb", [BENCHES / "curkey_ctrl_reset_tb.sv", ctrl], kit, work,
                         ["unknown_outputs", "failures", "samples", "reset_samples"])
        if not 0 < reset["reset_samples"] < reset["samples"]:
            raise BenchError("%s sampled %d times, %d in reset" % (name, reset["samples"], reset["reset_samples"]))
        failures += reset["failures"]
        unknown_outputs += reset["unknown_outputs"]

    # March self-test, fault-free and then with every fault
    names = ["failures", "cycles", "writes", "reads"]
    for name in BIST_FAULTS:
        names += ["%s_detected" % name, "%s_injected" % name]
    bist = simulate("bist", "curkey_bist_tb", [BENCHES / "curkey_bist_tb.sv", BIST, MODEL, CTRL], kit, work, names)
    shares = bench_log.coverage(bist, BIST_FAULTS)

    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown_outputs)
    print("bist_failures = %d" % bist["failures"])
    print("bist_cycles = %d" % bist["cycles"])
    print("bist_writes = %d" % bist["writes"])
    print("bist_reads = %d" % bist["reads"])
    for name, (detected, injected, percent) in shares.items():
        print("bist_%s_detected = %d" % (name, detected))
        print("bist_%s_injected = %d" % (name, injected))
        print("bist_%s_pct = %.2f" % (name, percent))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print("logic_bench: %s" % error, file=sys.stderr)
        sys.exit(1)
