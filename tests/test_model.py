import math
import os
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
              "leak_periphery_ua": 0.036, "leak_bias_ua": 0.016}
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
    assert printed["standby_leakage_ua"] == pytest.approx(0.076)
    reads = [line for line in output.splitlines() if line.startswith(("read", "reset"))]
    assert reads == ["read 3 Q=ffff", "read 4 Q=0f0f", "read 3 Q=1234", "reset Q=1234"]


def test_model_fails_the_ones_when_the_window_is_shorter_than_the_line(tmp_path):
    path, _ = parameter_file(str(tmp_path), window_01_ps=90)
    code, output = run_model(str(tmp_path), path)
    assert code == 0
    reads = [line for line in output.splitlines() if line.startswith("read")]
    assert reads[0] == "read 3 Q=xxxx"
    assert reads[1] == "read 4 Q=0x0x"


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
