import pytest

from measure import patterns, stimulus
from measure.patterns import Cycle, MASK, compare, expected_reads
from measure.wave import MeasureError


def test_patterns_cover_every_cell_three_times():
    cycles = patterns.pattern_cycles()
    reads = expected_reads(cycles)
    assert len(reads) == 48
    assert sum(16 for _, _, word in reads if word is not None) == 768


def test_checkerboard_and_inverse_differ_in_every_bit():
    for word in range(16):
        assert patterns.checkerboard(word) ^ patterns.inverse_checkerboard(word) == MASK
    assert patterns.checkerboard(0) != patterns.checkerboard(1)
    assert patterns.address_in_data(5) == 0x5555
    assert patterns.address_in_data(12) == 0xCCCC


def test_expected_reads_follow_the_last_write():
    cycles = [Cycle("write", 3, 0x1234, we=1), Cycle("read", 3, re=1), Cycle("write", 3, 0x4321, we=1),
              Cycle("read", 3, re=1), Cycle("read", 4, re=1)]
    assert expected_reads(cycles) == [(1, 3, 0x1234), (3, 3, 0x4321), (4, 4, None)]


def volts(word, vdd=1.8):
    return [vdd if (word >> bit) & 1 else 0.0 for bit in range(16)]


def test_compare_counts_a_flipped_bit_and_a_middle_level():
    good = [volts(0xAAAA), volts(0x5555)]
    assert compare(good, [0xAAAA, 0x5555], 1.8) == (0, 32)
    flipped = [volts(0xAAAB), volts(0x5555)]
    assert compare(flipped, [0xAAAA, 0x5555], 1.8) == (1, 32)
    middle = [volts(0xAAAA), volts(0x5555)]
    middle[1][0] = 0.9
    assert compare(middle, [0xAAAA, 0x5555], 1.8) == (1, 32)


def test_compare_restricted_columns_and_unwritten_words():
    samples = [volts(0xFFFF), volts(0x0000)]
    assert compare(samples, [0x7FFF, None], 1.8, columns=[[15], [15]]) == (1, 1)


def test_compare_refuses_mismatched_input():
    with pytest.raises(MeasureError):
        compare([volts(0)], [0, 1], 1.8)
    with pytest.raises(MeasureError):
        compare([[0.0] * 15], [0], 1.8)
    with pytest.raises(MeasureError):
        compare([volts(0)], [0], 0.0)


def test_inputs_change_at_the_setup_limit():
    cycles = [Cycle("write", 1, 0x0001, we=1), Cycle("idle")]
    points = stimulus.pwl_points(stimulus.pin_events(cycles), "D0")
    assert points[1] == (pytest.approx(8.45e-9), 0)
    assert points[2] == (pytest.approx(8.55e-9), 1)
    clock = stimulus.pwl_points(stimulus.pin_events(cycles), "CLK")
    assert clock[1:3] == [(pytest.approx(9.95e-9), 0), (pytest.approx(10.05e-9), 1)]


def test_disturbance_comes_at_the_hold_limit_and_read_enable_follows_the_next_cycle():
    cycles = [Cycle("read", 3, re=1, disturb=True), Cycle("write", 4, 0, we=1), Cycle("idle")]
    events = stimulus.pin_events(cycles)
    late = {name: level for time, name, level in events if time == pytest.approx(10.3e-9)}
    assert late["A0"] == 0 and late["A2"] == 1
    assert late["WE"] == 1
    assert late["RE"] == 0


def test_delay_code_is_a_parameter_with_the_default_code(tmp_path):
    path = tmp_path / "drive.spice"
    stimulus.write_include([Cycle("idle")], str(path), "probe")
    text = path.read_text()
    assert ".param delay_code=1" in text
    assert "vdrive_dly0 drive_dly0 0 {vdd*(delay_code-2*floor(delay_code/2))}" in text
    assert "vdrive_dly1 drive_dly1 0 {vdd*floor(delay_code/2)}" in text


def test_leakage_start_puts_the_chain_at_mid_rail():
    lines = stimulus.chain_mid_rail()
    assert ".ic v(xmacro.xchain.t_stage1)={vdd/2}" in lines
    assert ".ic v(xmacro.xchain.tb_buffer)={vdd/2}" in lines
    assert len(lines) == 11
