#!/usr/bin/env python3
"""curkey_ctrl or curkey_bist through the stock OpenROAD flow, then timed at its slow and fast Liberty corners."""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import timing_report  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

CORNERS = ("slow", "fast")
DELAY_CELL = "sky130_fd_sc_hd__dlymetal6s2s_1"
GATE_INVERTER = ("open_invert", "sky130_fd_sc_hd__clkinv_4")
DELAY_INSTANCES = (["address_hold[%d].delay" % bit for bit in range(4)]
                   + ["data_hold[%d].delay" % bit for bit in range(16)] + ["write_hold", "read_hold"]
                   + ["address_b_hold[%d].delay" % bit for bit in range(4)] + ["read_b_hold"])


class FlowError(Exception):
    pass


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError("%s exited with %d, see %s" % (command[0], status, log))


def liberty_files(make, env, work):
    """Each corner's Liberty, as the flow's own configuration gives it."""
    names = ["print-%s_LIB_FILES" % corner.upper() for corner in CORNERS]
    result = subprocess.run(make + names, cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("make %s failed: %s" % (" ".join(names), result.stderr.strip()))
    files = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        for corner in CORNERS:
            if key == "%s_LIB_FILES" % corner.upper():
                files[corner] = value.split()
    for corner in CORNERS:
        if not files.get(corner):
            raise FlowError("the flow configuration names no %s Liberty" % corner)
        for path in files[corner]:
            if not Path(path).is_file():
                raise FlowError("missing %s Liberty %s" % (corner, path))
    return files


def route_violations(logs):
    """DRC errors and antenna nets left by detailed routing, from the flow's own metrics."""
    path = logs / "5_2_route.json"
    try:
        metrics = json.loads(path.read_text())
        return int(metrics["detailedroute__route__drc_errors"]) + \
            int(metrics["detailedroute__antenna__violating__nets"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError("no routing figures in %s: %s" % (path, error))


def standard_cells(logs):
    path = logs / "6_report.json"
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError("no cell figures in %s: %s" % (path, error))
    return timing_report.logic_cells(metrics)


def corner_slack(work, results, sdc, corner, libraries, env):
    report = work / ("timing_%s.rpt" % corner)
    env = dict(env, CURKEY_LIBERTY=" ".join(libraries), CURKEY_RESULTS=str(results),
               CURKEY_SDC=str(sdc), CURKEY_REPORT=str(report))
    run(["openroad", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
        work / ("timing_%s.log" % corner), work, env)

    parts = timing_report.sections(report.read_text(), ["check_setup", "setup", "hold", "worst"])
    if parts["check_setup"].strip():
        raise FlowError("check_setup at %s is not clean:\n%s" % (corner, parts["check_setup"]))
    setup = timing_report.paths(parts["setup"])
    hold = timing_report.paths(parts["hold"])

    # Every path must be in the listing, so its worst raw slack is the timer's own
    for listing, name in ((setup, "worst_setup"), (hold, "worst_hold")):
        listed = min(slack for _, slack, _ in listing)
        if abs(listed - timing_report.worst(parts["worst"], name)) > 1e-3:
            raise FlowError("%s at %s: listed paths do not reach the timer's worst slack" % (name, corner))
    return timing_report.setup_slack(setup), timing_report.hold_slack(hold)


def check_ctrl_cells(instances):
    """The hold delay cells and the latch gate inverter must be in the routed netlist, untouched."""
    lost = [name for name in DELAY_INSTANCES if instances.get(name) != DELAY_CELL]
    if lost:
        raise FlowError("routed netlist lost or resized %d delay cells: %s" % (len(lost), ", ".join(lost)))
    name, cell = GATE_INVERTER
    if instances.get(name) != cell:
        raise FlowError("routed netlist lost or resized the latch gate inverter %s" % name)
    family = DELAY_CELL.rsplit("_", 1)[0] + "_"
    return {"delay_cells": sum(1 for cell in instances.values() if cell.startswith(family))}


# Configuration, constraints and the checks and figures of each design
DESIGNS = {
    "curkey_ctrl": {"config": "config.mk", "sdc": "curkey_ctrl.sdc", "check": check_ctrl_cells,
                    "cells": None, "constraints": {}},
    "curkey_bist": {"config": "curkey_bist.mk", "sdc": "curkey_bist.sdc", "check": None,
                    "cells": "bist", "constraints": {"system_settle": "system_settle_ns",
                                                      "reset_hold": "reset_hold_ns"}},
}


def main(design):
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError("%s is not set" % name)
    setting = DESIGNS[design]
    config = ROOT / "flow" / setting["config"]
    sdc = ROOT / "flow" / setting["sdc"]
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    orfs = work / "orfs"
    orfs.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CURKEY_ROOT=str(ROOT))
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), "DESIGN_CONFIG=%s" % config,
            "WORK_HOME=%s" % orfs, "NUM_CORES=2"]

    libraries = liberty_files(make, env, orfs)
    run(make + ["finish"], work / "flow.log", orfs, env)
    results = orfs / "results" / "sky130hd" / design / "base"
    logs = orfs / "logs" / "sky130hd" / design / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError("the flow left no %s" % name)
    instances = timing_report.kit_instances((results / "6_final.v").read_text())
    design_figures = setting["check"](instances) if setting["check"] else {}

    figures = {"route_violations": route_violations(logs)}
    for corner in CORNERS:
        setup, hold = corner_slack(work, results, sdc, corner, libraries[corner], env)
        figures["setup_slack_%s_ns" % corner] = setup
        figures["hold_slack_%s_ns" % corner] = hold
    figures.update(design_figures)
    if setting["cells"]:
        cells, area = standard_cells(logs)
        figures["%s_cells" % setting["cells"]] = cells
        figures["%s_area_um2" % setting["cells"]] = area

    # Constraints that the datasheet states, as the SDC sets them
    for name, figure in setting["constraints"].items():
        figures[figure] = timing_report.sdc_value(sdc.read_text(), name)

    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in DESIGNS:
        print("usage: flow.py {%s}" % ",".join(DESIGNS), file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (FlowError, MeasureError, OSError) as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
