import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post, stimulus
from measure.patterns import Cycle
from measure.wave import MeasureError, read_wrdata

VDD = 1.8


def step(time, at, low, high, width=50e-12):
    return np.interp(time, [at - width / 2, at + width / 2], [low, high], left=low, right=high)


def synthetic_reads(access_times, lbl_times):
    """A write of ones to word 0, then reads of it whose Q settles access_times after each edge."""
    cycles = [Cycle("write", 0, 0xFFFF, we=1)] + [Cycle("read", 0, re=1) for _ in access_times] + [Cycle("idle")]
    time = np.linspace(0, stimulus.end_time(cycles), 200001)
    waves = {"time": time}
    clock = np.zeros_like(time)
    word_line = np.zeros_like(time)
    local = np.full_like(time, VDD)
    global_line = np.zeros_like(time)
    replica = np.zeros_like(time)
    enable = np.zeros_like(time)
    output = np.zeros_like(time)
    for index in range(len(cycles) - 1):
        edge = stimulus.edge_time(index)
        fall = edge + 5e-9
        clock += step(time, edge, 0, VDD) - step(time, fall, 0, VDD)
    for number, (access, discharge) in enumerate(zip(access_times, lbl_times)):
        edge = stimulus.edge_time(number + 1)
        fall = edge + 5e-9
        word_line += step(time, edge + 0.5e-9, 0, VDD) - step(time, fall + 0.2e-9, 0, VDD)
        replica += step(time, edge + 0.5e-9, 0, VDD) - step(time, fall + 0.2e-9, 0, VDD)
        enable += step(time, edge + 1.3e-9, 0, VDD) - step(time, fall + 0.6e-9, 0, VDD)
        local -= step(time, edge + 0.5e-9 + discharge, 0, VDD) - step(time, fall + 0.5e-9, 0, VDD)
        global_line += step(time, edge + 0.6e-9 + discharge, 0, VDD) - step(time, fall + 0.6e-9, 0, VDD)
        if number == 0:
            output += step(time, edge + access, 0, VDD)
        else:
            output -= step(time, edge + 0.1e-9, 0, VDD) - step(time, edge + access, 0, VDD)
    waves["v(clk)"] = clock
    waves["v(xmacro.rwl0)"] = word_line
    waves["v(xmacro.xarray.xcolumn15.lbl0)"] = local
    waves["v(xmacro.gbl15)"] = global_line
    waves["v(xmacro.rq)"] = replica
    waves["v(xmacro.t)"] = enable
    waves["v(q15)"] = output
    return waves, cycles


@pytest.mark.parametrize("order", [(1.0e-9, 1.4e-9), (1.4e-9, 1.0e-9)])
def test_access_time_is_the_slowest_read_in_either_order(order):
    waves, cycles = synthetic_reads(order, (0.2e-9, 0.2e-9))
    figures = post.read_access_figures(waves, cycles, VDD)
    assert figures["t_access_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["read_errors"] == 0


@pytest.mark.parametrize("order", [(0.2e-9, 0.35e-9), (0.35e-9, 0.2e-9)])
def test_stage_and_window_take_the_worst_discharge(order):
    waves, cycles = synthetic_reads((1.5e-9, 1.5e-9), order)
    figures = post.read_access_figures(waves, cycles, VDD)
    assert figures["t_decoder_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["t_lbl_ns"] == pytest.approx(0.35, abs=0.01)
    assert figures["window_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["window_ratio"] == pytest.approx(0.8 / 0.35, rel=0.02)
    assert figures["keeper_margin_ns"] == pytest.approx(1.3 - 0.95, abs=0.01)


def test_missing_net_fails():
    waves, cycles = synthetic_reads((1.0e-9,), (0.2e-9,))
    del waves["v(xmacro.t)"]
    with pytest.raises(MeasureError):
        post.read_access_figures(waves, cycles, VDD)


def test_post_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "macro"]) == 1
    assert post.main(["post", "nosuchbench"]) == 2


def test_post_with_no_waveform_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "macro"]) == 1


PORT_B_NAMES = {"v(xmacro.rwl0)": "v(xmacro.rwlb0)", "v(xmacro.xarray.xcolumn15.lbl0)": "v(xmacro.xarray.xcolumn15.lbl_b0)",
                "v(xmacro.gbl15)": "v(xmacro.gbl_b15)", "v(xmacro.rq)": "v(xmacro.rq_b)", "v(xmacro.t)": "v(xmacro.t_b)",
                "v(q15)": "v(qb15)"}


def two_port_reads(access_a, access_b):
    """Both ports reading word 0, each port's nets from its own synthetic read."""
    waves, cycles = synthetic_reads(access_a, (0.2e-9,) * len(access_a))
    waves_b, _ = synthetic_reads(access_b, (0.3e-9,) * len(access_b))
    for name, name_b in PORT_B_NAMES.items():
        waves[name_b] = waves_b[name]
    cycles = [Cycle(cycle.op, cycle.address, cycle.data, re=cycle.re, we=cycle.we, re_b=cycle.re) for cycle in cycles]
    return waves, cycles


@pytest.mark.parametrize("access_a, access_b", [((1.0e-9, 1.1e-9), (1.4e-9, 1.2e-9)), ((1.4e-9, 1.2e-9), (1.0e-9, 1.1e-9))])
def test_each_port_is_measured_on_its_own_nets(access_a, access_b):
    waves, cycles = two_port_reads(access_a, access_b)
    figures = post.read_access_figures(waves, cycles, VDD)
    figures_b = post.read_access_figures(waves, cycles, VDD, "b")
    assert figures["t_access_ns"] == pytest.approx(max(access_a) * 1e9, abs=0.01)
    assert figures_b["t_access_ns"] == pytest.approx(max(access_b) * 1e9, abs=0.01)
    assert figures["t_lbl_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures_b["t_lbl_ns"] == pytest.approx(0.3, abs=0.01)


def test_port_b_is_missing_a_net():
    waves, cycles = two_port_reads((1.0e-9,), (1.0e-9,))
    del waves["v(xmacro.t_b)"]
    assert post.read_access_figures(waves, cycles, VDD)["t_access_ns"] == pytest.approx(1.0, abs=0.01)
    with pytest.raises(MeasureError):
        post.read_access_figures(waves, cycles, VDD, "b")


def test_function_figures_count_each_port_apart():
    cycles = [Cycle("write", 0, 0xFFFF, we=1), Cycle("read", 0, re=1, address_b=0, re_b=1), Cycle("idle")]
    time = np.linspace(0, stimulus.end_time(cycles), 2001)
    waves = {"time": time}
    for bit in range(16):
        waves["v(q%d)" % bit] = np.full_like(time, VDD)
        waves["v(qb%d)" % bit] = np.full_like(time, VDD)
    waves["v(qb3)"] = np.zeros_like(time)
    figures = post.function_figures(waves, cycles, VDD, critical_only=False)
    assert (figures["errors"], figures["bits_checked"]) == (0, 16)
    assert (figures["errors_b"], figures["bits_checked_b"]) == (1, 16)


CASES = Path(__file__).parent / "cases"
HOLD_CYCLES = [Cycle("write", 0, 0xFFFF, we=1), Cycle("read", 0, re=1, address_b=0, re_b=1),
               Cycle("read", 1, re=1, address_b=0, re_b=1), Cycle("idle")]
HOLD_BITS = (0, 15)


def hold_ns(name, port):
    waves = read_wrdata(CASES / name)
    return post.output_hold(waves, HOLD_CYCLES, VDD, port, HOLD_BITS) * 1e9


def test_output_hold_is_the_earliest_move_of_any_bit():
    # Q0 leaves 1.8 V at 30.30 ns and is 10 % down 20 ps later, 0.32 ns after CLK
    assert hold_ns("hold_second_least.txt", "a") == pytest.approx(0.32, abs=0.002)


def test_output_hold_counts_the_dip_of_a_second_read():
    # QB15 dips from 1.8 to 1.2 V at the second read of the ones, and crosses 1.62 V 0.31 ns after CLK
    assert hold_ns("hold_second_least.txt", "b") == pytest.approx(0.31, abs=0.002)


@pytest.mark.parametrize("name, hold_a, hold_b", [("hold_second_least.txt", 0.32, 0.31),
                                                  ("hold_first_least.txt", 0.30, 0.36)])
def test_output_hold_takes_the_least_read_in_either_order(name, hold_a, hold_b):
    assert hold_ns(name, "a") == pytest.approx(hold_a, abs=0.002)
    assert hold_ns(name, "b") == pytest.approx(hold_b, abs=0.002)


def test_output_hold_with_a_missing_output_fails():
    waves = read_wrdata(CASES / "hold_missing_column.txt")
    assert post.output_hold(waves, HOLD_CYCLES, VDD, "a", HOLD_BITS) == pytest.approx(0.32e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        post.output_hold(waves, HOLD_CYCLES, VDD, "b", HOLD_BITS)
    with pytest.raises(MeasureError):
        post.output_hold(read_wrdata(CASES / "hold_second_least.txt"), HOLD_CYCLES, VDD)


def test_output_hold_off_both_rails_fails():
    waves = read_wrdata(CASES / "hold_second_least.txt")
    waves["v(q0)"] = np.where(waves["time"] < 20e-9, 0.9, waves["v(q0)"])
    with pytest.raises(MeasureError):
        post.output_hold(waves, HOLD_CYCLES, VDD, "a", HOLD_BITS)


def test_garbled_waveform_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "hold_garbled.txt")
    shutil.copy(CASES / "hold_garbled.txt", tmp_path / "read_access.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "read_access"]) == 1
