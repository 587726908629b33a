import pytest

from measure import patterns, stimulus
from measure.patterns import Cycle, MASK, compare, expected_reads
from measure.wave import MeasureError


def test_patterns_cover_every_cell_three_times():
    cycles = patterns.pattern_cycles()
    reads = expected_reads(cycles)
    assert len(reads) == 48
    assert sum(16 for _, _, word in reads if word is not None) == 768


def test_port_b_reads_every_word_beside_port_a():
    cycles = patterns.pattern_cycles()
    reads_a = expected_reads(cycles)
    reads_b = expected_reads(cycles, "b")
    assert len(reads_b) == 48
    assert sorted(address for _, address, _ in reads_b) == sorted(address for _, address, _ in reads_a)
    for (index, address, word), (index_b, address_b, word_b) in zip(reads_a, reads_b):
        assert index == index_b and address_b == address ^ 1 and address_b // 8 == address // 8
    first = reads_a[0]
    assert reads_b[0][2] == patterns.checkerboard(1) and first[2] ^ reads_b[0][2] == MASK


def test_expected_reads_of_one_port_only():
    cycles = [Cycle("write", 2, 0x00FF, we=1), Cycle("write", 5, 0xFF00, we=1),
              Cycle("read", 2, re=1, address_b=5, re_b=1), Cycle("read", 5, re=1), Cycle("read", 0, address_b=2, re_b=1)]
    assert expected_reads(cycles) == [(2, 2, 0x00FF), (3, 5, 0xFF00)]
    assert expected_reads(cycles, "b") == [(2, 5, 0xFF00), (4, 2, 0x00FF)]
    with pytest.raises(ValueError):
        expected_reads(cycles, "c")


def test_read_access_pairs_unlike_words_of_one_segment_both_ways():
    cycles = patterns.read_access_cycles()
    pairs = [(address, address_b, word, word_b) for (_, address, word), (_, address_b, word_b)
             in zip(expected_reads(cycles), expected_reads(cycles, "b"))]
    unlike = [(a, b) for a, b, word, word_b in pairs if a // 8 == b // 8 and word ^ word_b == MASK]
    assert (0, 1) in unlike and (1, 0) in unlike and (15, 14) in unlike and (14, 15) in unlike
    assert (15, 15, MASK, MASK) in pairs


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


def test_port_b_pins_follow_their_own_cycle_fields():
    cycles = [Cycle("read", 3, re=1, address_b=6, re_b=1, disturb=True), Cycle("write", 4, 0, we=1), Cycle("idle")]
    events = stimulus.pin_events(cycles)
    early = {name: level for time, name, level in events if time == pytest.approx(8.5e-9)}
    assert (early["AB0"], early["AB1"], early["AB2"], early["REB"]) == (0, 1, 1, 1)
    assert (early["A0"], early["A1"], early["A2"]) == (1, 1, 0)
    late = {name: level for time, name, level in events if time == pytest.approx(10.3e-9)}
    assert (late["AB0"], late["AB1"], late["AB2"]) == (1, 0, 0)
    assert late["REB"] == 0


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
    assert ".ic v(xmacro.xchain_b.t_stage1)={vdd/2}" in lines
    assert len(lines) == 21


def test_run_stops_at_the_edge_of_a_trailing_idle_cycle(tmp_path):
    cycles = patterns.read_access_cycles()
    assert cycles[-1].op == "idle"
    last_read = max(index for index, _, _ in patterns.expected_reads(cycles))
    assert stimulus.stop_time(cycles) == pytest.approx(stimulus.sample_time(last_read) + 0.2e-9)
    assert stimulus.stop_time(cycles) == pytest.approx(stimulus.end_time(cycles) - stimulus.PERIOD)
    path = tmp_path / "drive.spice"
    stimulus.write_include(cycles, str(path), "read_access")
    assert ".param tstop=130n" in path.read_text()


def test_run_without_trailing_idle_cycle_keeps_its_end():
    cycles = patterns.pattern_cycles()
    assert stimulus.stop_time(cycles) == stimulus.end_time(cycles)
    leakage = patterns.leakage_cycles()
    assert stimulus.stop_time(leakage) == stimulus.end_time(leakage)
