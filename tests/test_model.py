import importlib.util
import math
import os
import re
import subprocess

import numpy as np
import pytest

from measure import model, stimulus
from measure.patterns import Cycle
from measure.wave import MeasureError

VDD = 1.8
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def step(time, at, width=50e-12):
    return np.interp(time, [at - width / 2, at + width / 2], [0.0, VDD], left=0.0, right=VDD)


def pulse(time, start, stop, width=50e-12):
    return step(time, start, width) - step(time, stop, width)


# Model run
def model_reads(access_times, stuck_low=(), middle=()):
    """Ones written to word 0 and read back, Q of every bit settling access_times after each edge."""
    cycles = [Cycle("write", 0, 0xFFFF, we=1)] + [Cycle("read", 0, re=1) for _ in access_times] + [Cycle("idle")]
    time = np.linspace(0, stimulus.end_time(cycles), 100001)
    clock = sum(pulse(time, stimulus.edge_time(index), stimulus.edge_time(index) + 5e-9)
                for index in range(len(cycles)))
    output = np.zeros_like(time)
    for number, access in enumerate(access_times):
        edge = stimulus.edge_time(number + 1)
        if number == 0:
            output += step(time, edge + access)
        else:
            output -= pulse(time, edge + 0.4e-9, edge + access)
    waves = {"time": time, "v(clk)": clock}
    for bit in range(16):
        values = np.zeros_like(time) if bit in stuck_low else output.copy()
        if bit in middle:
            values = np.full_like(time, VDD / 2)
        waves["v(q%d)" % bit] = values
    return waves, cycles


@pytest.mark.parametrize("order", [(0.9e-9, 1.8e-9), (1.8e-9, 0.9e-9)])
def test_model_access_is_the_slowest_read_in_either_order(order):
    waves, cycles = model_reads(order)
    figures = model.model_figures(waves, cycles, VDD)
    assert figures["access"] == pytest.approx(1.8e-9, abs=5e-12)
    assert figures["read_errors"] == 0
    assert figures["bits_checked"] == 32


def test_model_counts_a_stuck_bit_and_an_unknown_one():
    waves, cycles = model_reads((0.9e-9, 0.9e-9), stuck_low=(3,), middle=(8,))
    figures = model.model_figures(waves, cycles, VDD)
    assert figures["read_errors"] == 4


def test_model_run_without_a_bit_fails():
    waves, cycles = model_reads((0.9e-9, 0.9e-9))
    del waves["v(q7)"]
    with pytest.raises(MeasureError):
        model.model_figures(waves, cycles, VDD)


def test_model_run_without_a_read_fails():
    waves, _ = model_reads((0.9e-9,))
    with pytest.raises(MeasureError):
        model.model_figures(waves, [Cycle("write", 0, 1, we=1), Cycle("idle")], VDD)


def both_ports(access_a, access_b):
    """Port A's reads settling after access_a and port B's, of the same word, after access_b."""
    waves, cycles = model_reads(access_a)
    waves_b, _ = model_reads(access_b)
    for bit in range(16):
        waves["v(qb%d)" % bit] = waves_b["v(q%d)" % bit]
    cycles = [Cycle(cycle.op, cycle.address, cycle.data, re=cycle.re, we=cycle.we, re_b=cycle.re) for cycle in cycles]
    return waves, cycles


@pytest.mark.parametrize("order", [(0.9e-9, 1.6e-9), (1.6e-9, 0.9e-9)])
def test_port_b_access_comes_from_qb_alone(order):
    waves, cycles = both_ports((0.8e-9, 0.8e-9), order)
    figures = model.model_figures(waves, cycles, VDD, "b")
    assert figures["access"] == pytest.approx(1.6e-9, abs=5e-12)
    assert (figures["read_errors"], figures["bits_checked"]) == (0, 32)
    assert model.model_figures(waves, cycles, VDD)["access"] == pytest.approx(0.8e-9, abs=5e-12)


def test_port_b_counts_its_own_stuck_bit():
    waves, cycles = both_ports((0.8e-9, 0.8e-9), (0.9e-9, 0.9e-9))
    waves["v(qb5)"] = np.zeros_like(waves["time"])
    assert model.model_figures(waves, cycles, VDD, "b")["read_errors"] == 2
    assert model.model_figures(waves, cycles, VDD)["read_errors"] == 0


def test_port_b_without_a_bit_or_a_read_fails():
    waves, cycles = both_ports((0.8e-9, 0.8e-9), (0.9e-9, 0.9e-9))
    del waves["v(qb11)"]
    with pytest.raises(MeasureError):
        model.model_figures(waves, cycles, VDD, "b")
    waves, cycles = model_reads((0.9e-9, 0.9e-9))
    with pytest.raises(MeasureError):
        model.model_figures(waves, cycles, VDD, "b")


def test_unknown_port_is_refused():
    waves, cycles = model_reads((0.9e-9,))
    with pytest.raises(ValueError):
        model.model_figures(waves, cycles, VDD, "c")


# Edges and supplies
def test_edge_gives_half_supply_time_and_ten_to_ninety_duration():
    time = np.linspace(0, 4e-9, 4001)
    rising = np.interp(time, [1e-9, 2e-9], [0, VDD])
    middle, duration = model.edge(time, rising, VDD, "rise", 0, 4e-9)
    assert middle == pytest.approx(1.5e-9, abs=1e-13)
    assert duration == pytest.approx(0.8e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        model.edge(time, rising, VDD, "fall", 0, 4e-9)


def test_edge_without_full_swing_fails():
    time = np.linspace(0, 4e-9, 4001)
    partial = np.interp(time, [1e-9, 2e-9], [0, 1.2])
    with pytest.raises(MeasureError):
        model.edge(time, partial, VDD, "rise", 0, 4e-9)


def test_supply_current_is_positive_when_delivered():
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "i(vsupply)": np.full_like(time, -2e-6)}
    assert model.supply_current(waves, "vsupply", 2e-9, 8e-9) == pytest.approx(2e-6)
    with pytest.raises(MeasureError):
        model.supply_current(waves, "vother", 2e-9, 8e-9)


# Decoder deck
READS = ((10e-9, 15, 0b01), (20e-9, 0, 0b01), (30e-9, 15, 0b00), (40e-9, 15, 0b10), (50e-9, 15, 0b11))


def decoder_waves(decoder_delays, windows):
    """Reads at READS; decoder_delays and windows for each read, T following RQ by its window."""
    time = np.linspace(0, 62e-9, 124001)
    waves = {"time": time}
    nets = {name: np.zeros_like(time) for name in ("clk", "rq", "t", "preb", "latch_enable", "rwl0", "rwl15")}
    open_signal = np.full_like(time, VDD)
    for (at, word, _), delay, window in zip(READS, decoder_delays, windows):
        fall = at + 5e-9
        nets["clk"] += pulse(time, at, fall)
        nets["rq"] += pulse(time, at + 0.35e-9, fall + 0.3e-9)
        nets["t"] += pulse(time, at + 0.35e-9 + window, fall + 0.6e-9, 100e-12)
        nets["preb"] += pulse(time, at + 0.2e-9, fall + 0.5e-9)
        nets["latch_enable"] += pulse(time, at + 0.25e-9, fall + 0.2e-9)
        nets["rwl%d" % word] += pulse(time, at + delay, fall + 0.3e-9, 100e-12)
        open_signal -= pulse(time, at + 0.04e-9, fall + 0.9e-9)
    for name, values in nets.items():
        waves["v(%s)" % name] = values
    waves["v(tb)"] = VDD - nets["t"]
    waves["v(open_latches)"] = open_signal
    return waves


@pytest.mark.parametrize("order", [(0.39e-9, 0.42e-9), (0.42e-9, 0.39e-9)])
def test_decoder_takes_the_slower_word_and_the_shorter_window(order):
    delays = order + (0.4e-9, 0.4e-9, 0.4e-9)
    windows = (0.5e-9, 0.6e-9, 0.7e-9, 0.45e-9, 0.4e-9) if order[0] < order[1] else \
        (0.6e-9, 0.5e-9, 0.7e-9, 0.45e-9, 0.4e-9)
    figures = model.decoder_figures(decoder_waves(delays, windows), VDD, READS)
    assert figures["t_decoder"] == pytest.approx(0.42e-9, abs=2e-12)
    assert figures["window_01"] == pytest.approx(0.5e-9, abs=2e-12)
    assert figures["window_00"] == pytest.approx(0.7e-9, abs=2e-12)
    assert figures["window_10"] == pytest.approx(0.45e-9, abs=2e-12)
    assert figures["window_11"] == pytest.approx(0.4e-9, abs=2e-12)
    assert figures["t_open_close"] == pytest.approx(0.04e-9, abs=2e-12)
    assert figures["t_open_reopen"] == pytest.approx(0.9e-9, abs=2e-12)
    (rise, duration), (fall, _) = figures["edges"][0]["rwl"]
    assert rise == pytest.approx(order[1], abs=2e-12)
    assert duration == pytest.approx(80e-12, abs=2e-12)
    assert fall == pytest.approx(0.3e-9, abs=2e-12)
    (tb_fall, _), (tb_rise, _) = figures["edges"][15]["tb"]
    assert tb_fall == pytest.approx(0.35e-9 + windows[0], abs=2e-12)
    assert tb_rise == pytest.approx(0.6e-9, abs=2e-12)


def port_b_waves(waves):
    """The same decoder waves under port B's names, with port A's nets held low."""
    renamed = {"time": waves["time"], "v(clk)": waves["v(clk)"], "v(open_latches)": waves["v(open_latches)"]}
    for net, net_b in (("rq", "rq_b"), ("t", "t_b"), ("tb", "tb_b"), ("preb", "preb_b"),
                       ("latch_enable", "latch_enable_b"), ("rwl0", "rwlb0"), ("rwl15", "rwlb15")):
        renamed["v(%s)" % net_b] = waves["v(%s)" % net]
        renamed["v(%s)" % net] = np.zeros_like(waves["time"])
    return renamed


def test_port_b_decoder_reads_port_b_nets():
    delays = (0.39e-9, 0.44e-9, 0.4e-9, 0.4e-9, 0.4e-9)
    windows = (0.6e-9, 0.5e-9, 0.7e-9, 0.45e-9, 0.4e-9)
    waves = port_b_waves(decoder_waves(delays, windows))
    figures = model.decoder_figures(waves, VDD, READS, "b")
    assert figures["t_decoder"] == pytest.approx(0.44e-9, abs=2e-12)
    assert figures["window_01"] == pytest.approx(0.5e-9, abs=2e-12)
    assert figures["window_11"] == pytest.approx(0.4e-9, abs=2e-12)
    (rise, _), _ = figures["edges"][0]["rwl"]
    assert rise == pytest.approx(0.44e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        model.decoder_figures(waves, VDD, READS)


def test_port_b_decoder_without_its_keeper_enable_fails():
    waves = port_b_waves(decoder_waves((0.4e-9,) * 5, (0.5e-9,) * 5))
    del waves["v(t_b)"]
    with pytest.raises(MeasureError):
        model.decoder_figures(waves, VDD, READS, "b")


def test_decoder_without_every_code_fails():
    waves = decoder_waves((0.4e-9,) * 5, (0.5e-9,) * 5)
    with pytest.raises(MeasureError):
        model.decoder_figures(waves, VDD, READS[:4])


# Column deck
COLUMN_READS = ((12e-9, 0), (22e-9, 15))


def column_waves(discharges, second_high=True):
    time = np.linspace(0, 30e-9, 60001)
    waves = {"time": time}
    lines = {"rwl0": np.zeros_like(time), "rwl15": np.zeros_like(time), "gbl": np.zeros_like(time)}
    local = {0: np.full_like(time, VDD), 1: np.full_like(time, VDD)}
    output = np.zeros_like(time)
    for number, ((at, word), discharge) in enumerate(zip(COLUMN_READS, discharges)):
        fall = at + 5e-9
        word_line = at + 0.4e-9
        lines["rwl%d" % word] += pulse(time, word_line, fall + 0.3e-9)
        local[0 if word < 8 else 1] -= pulse(time, word_line + discharge, fall + 0.6e-9)
        lines["gbl"] += pulse(time, word_line + discharge + 0.15e-9, fall + 0.7e-9)
        settle = word_line + discharge + 0.15e-9 + 0.18e-9
        if number == 0:
            output += step(time, settle)
        elif second_high:
            output -= pulse(time, at + 0.45e-9, settle)
        else:
            output -= step(time, at + 0.45e-9)
    waves.update({"v(%s)" % name: values for name, values in lines.items()})
    waves["v(xcolumn.lbl0)"] = local[0]
    waves["v(xcolumn.lbl1)"] = local[1]
    waves["v(q)"] = output
    return waves


@pytest.mark.parametrize("order", [(0.1e-9, 0.2e-9), (0.2e-9, 0.1e-9)])
def test_column_takes_the_slower_line_in_either_order(order):
    figures = model.column_figures(column_waves(order), VDD, COLUMN_READS)
    assert figures["t_lbl"] == pytest.approx(0.2e-9, abs=2e-12)
    assert figures["t_gbl"] == pytest.approx(0.15e-9, abs=2e-12)
    assert figures["t_latch"] == pytest.approx(0.18e-9, abs=2e-12)
    assert figures["t_open_q"] == pytest.approx(0.45e-9, abs=2e-12)


def test_column_read_that_returns_zero_fails():
    with pytest.raises(MeasureError):
        model.column_figures(column_waves((0.1e-9, 0.1e-9), second_high=False), VDD, COLUMN_READS)


def column_waves_b(discharges):
    """Port B's lines carrying the given discharges, port A's the same lines 0.1 ns faster."""
    waves = column_waves(discharges)
    faster = column_waves(tuple(value - 0.1e-9 for value in discharges))
    for net, net_b in (("rwl0", "rwlb0"), ("rwl15", "rwlb15"), ("gbl", "gbl_b"), ("q", "qb"),
                       ("xcolumn.lbl0", "xcolumn.lbl_b0"), ("xcolumn.lbl1", "xcolumn.lbl_b1")):
        waves["v(%s)" % net_b] = waves["v(%s)" % net]
        waves["v(%s)" % net] = faster["v(%s)" % net]
    return waves


@pytest.mark.parametrize("order", [(0.25e-9, 0.3e-9), (0.3e-9, 0.25e-9)])
def test_port_b_column_takes_its_own_lines(order):
    waves = column_waves_b(order)
    figures = model.column_figures(waves, VDD, COLUMN_READS, "b")
    assert figures["t_lbl"] == pytest.approx(0.3e-9, abs=2e-12)
    assert figures["t_open_q"] == pytest.approx(0.45e-9, abs=2e-12)
    assert model.column_figures(waves, VDD, COLUMN_READS)["t_lbl"] == pytest.approx(0.2e-9, abs=2e-12)


def test_port_b_column_without_its_local_line_fails():
    waves = column_waves_b((0.25e-9, 0.3e-9))
    del waves["v(xcolumn.lbl_b1)"]
    with pytest.raises(MeasureError):
        model.column_figures(waves, VDD, COLUMN_READS, "b")


# Parameter file and the model's own report
def typical_values():
    return {name: 100.0 + index for index, name in enumerate(model.PARAMETERS)}


def test_parameter_text_writes_every_name_once_in_order():
    text = model.parameter_text(typical_values(), "test values")
    lines = text.splitlines()
    assert lines[0] == "# test values"
    assert [line.split()[0] for line in lines[1:]] == list(model.PARAMETERS)


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_parameter_text_refuses_an_incomplete_set(change):
    values = typical_values()
    if change == "missing":
        del values["t_lbl_ps"]
    elif change == "extra":
        values["t_keeper_ps"] = 1.0
    else:
        values["leak_bias_ua"] = math.nan
    with pytest.raises(MeasureError):
        model.parameter_text(values, "test values")


def test_model_log_values_reads_the_report():
    text = "curkey_model: parameters from /tmp/x.params\ncurkey_model: t_lbl_ps = 103.187\n"
    assert model.model_log_values(text) == {"t_lbl_ps": pytest.approx(103.187)}


@pytest.mark.parametrize("text", [
    "curkey_model: parameters from typical defaults\ncurkey_model: t_lbl_ps = 103\n",
    "curkey_model: t_lbl_ps = 103\n",
    "curkey_model: parameters from x.params\nFATAL: curkey_model.sv:80: unparsed line\n",
    "curkey_model: parameters from x.params\ncurkey_model: t_lbl_ps = 1o3\n",
    "curkey_model.vvp: Unable to open input file.\ncurkey_model: parameters from x.params\n",
    "Instance: amodel   Message: Warning: mismatched XSPICE/co-simulator input counts: 26/0.\n"
    "curkey_model: parameters from x.params\n",
])
def test_model_log_values_refuses_a_failed_or_default_run(text):
    with pytest.raises(MeasureError):
        model.model_log_values(text)


# The model itself in Icarus
def run_model(folder, parameters=None):
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    vvp = os.path.join(folder, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb", "-o", vvp,
                    os.path.join(library, "primitives.v"), os.path.join(library, "sky130_fd_sc_hd.v"),
                    "rtl/curkey_ctrl.sv", "rtl/curkey_model.sv", "tests/cases/model_tb.sv"], check=True)
    command = ["vvp", "-n", vvp] + (["+curkey_params=%s" % parameters] if parameters else [])
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout


def parameter_file(folder, **changes):
    values = {"t_decoder_ps": 390, "t_lbl_ps": 103, "t_gbl_ps": 182, "t_latch_ps": 182, "t_open_q_ps": 465,
              "window_00_ps": 570, "window_01_ps": 543, "window_10_ps": 523, "window_11_ps": 508,
              "t_open_close_ps": 42, "t_open_reopen_ps": 997, "leak_array_ua": 0.024,
              "leak_periphery_ua": 0.036, "leak_bias_ua": 0.016,
              "t_decoder_b_ps": 380, "t_lbl_b_ps": 95, "t_gbl_b_ps": 170, "t_latch_b_ps": 180, "t_open_q_b_ps": 460,
              "window_b_00_ps": 571, "window_b_01_ps": 544, "window_b_10_ps": 524, "window_b_11_ps": 509,
              "leak_bias_b_ua": 0.015}
    values.update(changes)
    path = os.path.join(folder, "test.params")
    with open(path, "w") as handle:
        handle.write(model.parameter_text(values, "test values"))
    return path, values


def test_model_reads_writes_and_holds_through_reset(tmp_path):
    path, values = parameter_file(str(tmp_path))
    code, output = run_model(str(tmp_path), path)
    assert code == 0
    printed = model.model_log_values(output)
    for name in ("t_decoder_ps", "t_lbl_ps", "window_01_ps", "leak_bias_ua"):
        assert printed[name] == pytest.approx(values[name])
    assert printed["t_access_ps"] == pytest.approx(390 + 103 + 182 + 182)
    assert printed["t_access_b_ps"] == pytest.approx(380 + 95 + 170 + 180)
    assert printed["standby_leakage_ua"] == pytest.approx(0.091)
    reads = [line for line in output.splitlines() if line.startswith(("read", "reset"))]
    assert reads == ["read 3 Q=ffff 4 QB=0f0f", "read 4 Q=0f0f 3 QB=ffff", "read 3 Q=1234 4 QB=0f0f",
                     "reset Q=1234"]


def test_model_fails_the_ones_when_the_window_is_shorter_than_the_line(tmp_path):
    path, _ = parameter_file(str(tmp_path), window_01_ps=90)
    code, output = run_model(str(tmp_path), path)
    assert code == 0
    reads = [line for line in output.splitlines() if line.startswith("read")]
    assert reads[0] == "read 3 Q=xxxx 4 QB=0f0f"
    assert reads[1] == "read 4 Q=0x0x 3 QB=ffff"


def test_port_b_fails_its_ones_on_its_own_window(tmp_path):
    path, _ = parameter_file(str(tmp_path), window_b_01_ps=90)
    code, output = run_model(str(tmp_path), path)
    assert code == 0
    reads = [line for line in output.splitlines() if line.startswith("read")]
    assert reads[:2] == ["read 3 Q=ffff 4 QB=0x0x", "read 4 Q=0f0f 3 QB=xxxx"]


def test_model_refuses_a_garbled_file(tmp_path):
    path, _ = parameter_file(str(tmp_path))
    with open(path) as handle:
        text = handle.read().replace("t_gbl_ps 182", "t_gbl_ps 18x2")
    with open(path, "w") as handle:
        handle.write(text)
    code, output = run_model(str(tmp_path), path)
    assert code != 0
    with pytest.raises(MeasureError):
        model.model_log_values(output)


# Block decks against the fixed port lists
def numbered(name, count):
    return ["%s%d" % (name, n) for n in range(count)]


INTERFACES = {
    "curkey_precharge_gen": ["CLK", "REL", "WEL", "RQ", "WQ", "RELB", "RQ_B", "PREB", "LE", "RCLK", "WCLK", "WDRV",
                             "OPEN", "PREB_B", "LE_B", "RCLK_B", "VDD", "VSS"],
    "curkey_decoder": numbered("A", 4) + ["RCLK", "WCLK"] + numbered("RWL", 16) + numbered("WWL", 16)
    + ["RQ", "RQB", "WQ", "VDD", "VSS"],
    "curkey_read_decoder": numbered("A", 4) + ["RCLK"] + numbered("RWL", 16) + ["RQ", "RQB", "VDD", "VSS"],
    "curkey_delay_bias": ["RE", "REL", "WEL", "T", "VBN", "VBP", "VDD", "VSS"],
    "curkey_delay_chain": ["RQ", "RQB", "VBN", "VBP", "DLY0", "DLY1", "T", "TB", "VDD", "VSS"],
    "curkey_column": numbered("RWL", 16) + numbered("RWLB", 16) + numbered("WWL", 16)
    + ["WBL", "WBLB", "PREB", "T", "TB", "PREB_B", "T_B", "TB_B", "GBL", "GBL_B", "VDD", "VSS"],
    "curkey_write_driver": ["D", "WDRV", "WBL", "WBLB", "VDD", "VSS"],
    "curkey_out_latch": ["D", "LE", "Q", "VDD", "VSS"],
    "curkey_ctrl": ["OPEN", "RST_N"] + numbered("A", 4) + numbered("D", 16) + ["WE", "RE"] + numbered("AB", 4)
    + ["REB"] + numbered("AL", 4) + numbered("DL", 16) + ["WEL", "REL"] + numbered("ABL", 4) + ["RELB", "VDD", "VSS"],
}


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def instances(deck):
    """Each instance of a listed block as (name, block, {port: node})."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in INTERFACES:
            ports = INTERFACES[words[-1]]
            assert len(words) - 2 == len(ports), "%s connects %d nodes, %s has %d ports" % (
                words[0], len(words) - 2, words[-1], len(ports))
            found.append((words[0], words[-1], dict(zip(ports, words[1:-1]))))
    return found


def decks():
    bench = model_bench()
    paths = {"header": "header.spice", "netlist": "netlist.spice"}
    edge = {net: ((0.4e-9, 0.1e-9), (0.3e-9, 0.1e-9)) for net in model.DECODER_NETS}
    return {"decoder": bench.decoder_deck(paths),
            "column": bench.column_deck(paths, {0: edge, 15: edge}, {0: edge, 15: edge}),
            "logic": bench.logic_deck(paths)}


def supply_of(deck, node):
    """Name of the voltage source that drives node straight from ground."""
    found = re.findall(r"^(v\S+) %s 0 \{vdd\}$" % re.escape(node), deck, re.MULTILINE)
    assert len(found) == 1, node
    return found[0]


def test_decoder_deck_reads_both_ports_with_port_b_bias_on_its_own_supply():
    deck = decks()["decoder"]
    found = {name: (block, ports) for name, block, ports in instances(deck)}
    assert sorted(block for block, _ in found.values()) == sorted(
        ["curkey_precharge_gen", "curkey_decoder", "curkey_read_decoder", "curkey_delay_bias", "curkey_delay_bias",
         "curkey_delay_chain", "curkey_delay_chain"])
    precharge = found["xprecharge"][1]
    read_decoder = found["xdecoder_b"][1]
    bias_b = found["xbias_b"][1]
    chain_b = found["xchain_b"][1]
    assert read_decoder["RCLK"] == precharge["RCLK_B"]
    assert read_decoder["RQ"] == precharge["RQ_B"] == chain_b["RQ"]
    assert read_decoder["RQB"] == chain_b["RQB"]
    assert (bias_b["VBN"], bias_b["VBP"], bias_b["T"]) == (chain_b["VBN"], chain_b["VBP"], chain_b["T"])
    assert bias_b["WEL"] == precharge["WEL"] == found["xbias"][1]["WEL"]

    # Decoders, chains and the precharge generator on the periphery's supply, each bias on its own
    periphery = supply_of(deck, found["xprecharge"][1]["VDD"])
    for name in ("xdecoder", "xchain", "xdecoder_b", "xchain_b"):
        assert supply_of(deck, found[name][1]["VDD"]) == periphery
    biases = {supply_of(deck, found[name][1]["VDD"]) for name in ("xbias", "xbias_b")}
    assert len(biases) == 2 and periphery not in biases

    # Port B's enables and address driven, not tied
    for node in [read_decoder["A%d" % bit] for bit in range(4)] + [bias_b["RE"], bias_b["REL"], precharge["RELB"]]:
        assert re.search(r"^v\S+ %s_source 0 pwl\($" % node, deck, re.MULTILINE), node


def test_decoder_reads_put_port_b_on_the_other_far_word():
    bench = model_bench()
    assert [word for _, word, _ in bench.DECODER_READS][:2] == [15, 0]
    assert [(word, word_b) for (_, word, _), (_, word_b, _) in zip(bench.DECODER_READS, bench.DECODER_READS_B)] \
        == [(15, 0), (0, 15), (15, 0), (15, 0), (15, 0)]
    assert [code for _, _, code in bench.DECODER_READS_B] == [0b01, 0b01, 0b00, 0b10, 0b11]


def test_column_deck_reads_port_b_on_the_other_far_word():
    deck = decks()["column"]
    (_, _, column), = [found for found in instances(deck) if found[1] == "curkey_column"]
    idle = column["RWL1"]
    assert [column["RWLB%d" % n] for n in range(1, 15)] == [idle] * 14
    assert [column["RWL%d" % n] for n in range(1, 15)] == [idle] * 14
    driven = [column[port] for port in ("RWL0", "RWL15", "RWLB0", "RWLB15", "PREB", "T", "TB",
                                        "PREB_B", "T_B", "TB_B")]
    assert len(set(driven)) == len(driven) and idle not in driven
    for node in driven:
        assert re.search(r"^v\S+ %s_source 0 pwl\($" % node, deck, re.MULTILINE), node
    latches = [ports for _, block, ports in instances(deck) if block == "curkey_out_latch"]
    assert sorted(latch["D"] for latch in latches) == sorted([column["GBL"], column["GBL_B"]])


def test_logic_deck_ties_the_new_pins_low_and_leaves_the_outputs_open():
    deck = decks()["logic"]
    (_, _, ctrl), = instances(deck)
    for port in numbered("AB", 4) + ["REB"]:
        assert re.search(r"^r\S+ %s 0 \S+$" % ctrl[port], deck, re.MULTILINE), port
    for port in numbered("ABL", 4) + ["RELB"]:
        assert sum(line.split().count(ctrl[port]) for line in deck.splitlines()) == 1, port


def test_generated_ctrl_netlist_has_the_fixed_port_order():
    path = "build/ctrl/curkey_ctrl.spice"
    assert os.path.isfile(path), "make ctrl has not been run"
    with open(path) as handle:
        header = next(line for line in handle if line.lower().startswith(".subckt"))
    assert header.split()[2:] == INTERFACES["curkey_ctrl"]


def module_ports(path="rtl/curkey_model.sv"):
    """Input and output pins of curkey_model in declaration order, each vector from its highest bit."""
    with open(path) as handle:
        text = handle.read()
    header = re.search(r"module curkey_model\s*#\(.*?\)\s*\((.*?)\);", text, re.DOTALL)
    assert header, "no port list in %s" % path
    pins = {"input": [], "output": []}
    parts = re.split(r"\b(input|output)\b", header.group(1))
    for direction, declaration in zip(parts[1::2], parts[2::2]):
        found = re.fullmatch(r"\s*logic\s*(\[(\d+):0\])?\s*([\w\s,]+?)\s*,?\s*", declaration)
        assert found, "unparsed port declaration: %s" % declaration
        for name in (word.strip() for word in found.group(3).split(",")):
            if found.group(2) is None:
                pins[direction].append(name)
            else:
                pins[direction] += ["%s%d" % (name, bit) for bit in range(int(found.group(2)), -1, -1)]
    return pins


def test_cosim_vectors_follow_the_module_port_order():
    bench = model_bench()
    pins = module_ports()
    assert list(bench.INPUT_PINS) == pins["input"]
    assert list(bench.OUTPUT_PINS) == pins["output"]
    assert "QB0" in pins["output"] and "AB3" in pins["input"]


@pytest.mark.parametrize("given, expected", [("1", 1), ("2", 2), ("64", 3), ("", 3)])
def test_model_bench_runs_no_more_simulations_than_its_cores(monkeypatch, given, expected):
    bench = model_bench()
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("OMP_NUM_THREADS", given)
    assert bench.simulations_at_once() == expected


def test_model_bench_takes_at_most_the_cores_it_may_run_on(monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    assert bench.simulations_at_once() == 2
    monkeypatch.setenv("OMP_NUM_THREADS", "many")
    with pytest.raises(bench.BenchError):
        bench.simulations_at_once()


def test_model_bench_starts_a_run_only_when_a_slot_is_free(tmp_path):
    bench = model_bench()
    running = [bench.Run("first", str(tmp_path), ["sleep", "1"])]
    started = bench.time.time()
    bench.wait_for_slot(running, 1)
    assert running[0].process.poll() == 0
    assert bench.time.time() - started > 0.5
    bench.wait_for_slot(running, 1)
