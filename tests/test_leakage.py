import pytest

from measure import patterns, stimulus
from measure.patterns import MASK, Cycle


def levels_at(events, pin, time):
    """Level of a pin at a time, from the events up to it."""
    level = None
    for instant, name, value in sorted(events):
        if name == pin and instant <= time:
            level = value
    return level


def changes_between(events, start, end):
    """Pins whose level changes inside (start, end)."""
    changed = set()
    for pin in stimulus.PINS:
        points = stimulus.pwl_points(events, pin)
        for (time, level), (_, before) in zip(points[1:], points[:-1]):
            if start < time < end and level != before:
                changed.add(pin)
    return changed


def test_every_word_is_written_with_zeros_then_ones_before_its_stretch():
    cycles = patterns.leakage_cycles()
    writes = [cycle for cycle in cycles if cycle.op == "write"]
    assert [cycle.address for cycle in writes] == list(range(16)) * 2
    assert {cycle.data for cycle in writes[:16]} == {0}
    assert {cycle.data for cycle in writes[16:]} == {MASK}
    assert [cycle.op for cycle in cycles[16:19]] == ["stop"] * 3
    assert cycles[-1] == Cycle("stop")


def test_windows_sit_at_the_end_of_each_stretch():
    windows = stimulus.stopped_windows(patterns.leakage_clock_high_cycles())
    expected = [(187.5e-9, 197.5e-9), (377.5e-9, 387.5e-9), (427.5e-9, 437.5e-9)]
    assert len(windows) == 3
    for (start, end), (want_start, want_end) in zip(windows, expected):
        assert start == pytest.approx(want_start)
        assert end == pytest.approx(want_end)


def test_no_pin_moves_in_a_window_and_read_enable_is_low():
    cycles = patterns.leakage_clock_high_cycles()
    events = stimulus.pin_events(cycles)
    windows = stimulus.stopped_windows(cycles)
    for start, end in windows:
        assert changes_between(events, start - stimulus.LEAKAGE_GAP, end + stimulus.LEAKAGE_GAP) == set()
        assert levels_at(events, "RE", start) == 0
        assert levels_at(events, "WE", start) == 0
    clock = [levels_at(events, "CLK", start) for start, _ in windows]
    assert clock == [0, 0, 1]


def test_clock_stays_high_after_the_read():
    cycles = patterns.leakage_clock_high_cycles()
    read = next(index for index, cycle in enumerate(cycles) if cycle.op == "read")
    assert cycles[read].address == 0 and cycles[read - 1] == Cycle("stop", re=1, re_b=1)
    points = stimulus.pwl_points(stimulus.pin_events(cycles), "CLK")
    assert points[-1] == (pytest.approx(stimulus.edge_time(read) + stimulus.EDGE / 2), 1)


def test_clock_stays_high_after_a_write_with_both_read_enables_high():
    cycles = patterns.leakage_clock_high_cycles(last="write")
    write = max(index for index, cycle in enumerate(cycles) if cycle.op == "write")
    assert cycles[write - 1].op == "read" and cycles[write].re and cycles[write].re_b and cycles[write].we
    events = stimulus.pin_events(cycles)
    assert stimulus.pwl_points(events, "CLK")[-1] == (pytest.approx(stimulus.edge_time(write) + stimulus.EDGE / 2), 1)
    for pin in ("RE", "REB", "WE"):
        assert stimulus.pwl_points(events, pin)[-1][1] == 0
    assert len(stimulus.stopped_windows(cycles)) == 3
    with pytest.raises(ValueError):
        patterns.leakage_clock_high_cycles(last="idle")


def test_clock_falls_as_before_when_it_is_not_held():
    cycles = [Cycle("read", 0, re=1), Cycle("stop")]
    points = stimulus.pwl_points(stimulus.pin_events(cycles), "CLK")
    assert points[-1] == (pytest.approx(15.05e-9), 0)


@pytest.mark.parametrize("cycles", [
    [Cycle("stop_high")],
    [Cycle("stop"), Cycle("stop_high")],
    [Cycle("read", 0, re=1), Cycle("stop_high"), Cycle("stop")],
    [Cycle("read", 0, re=1), Cycle("stop_high"), Cycle("write", 1, 0, we=1)],
])
def test_a_clock_stopped_high_out_of_place_is_refused(cycles):
    with pytest.raises(ValueError):
        stimulus.pin_events(cycles)


def test_a_stretch_too_short_to_settle_is_refused():
    cycles = [Cycle("write", 0, 0, we=1)] + [Cycle("stop")] * 2
    with pytest.raises(ValueError):
        stimulus.stopped_windows(cycles)


def test_stretches_with_read_enable_high_get_no_window():
    cycles = [Cycle("stop", re=1)] * 3 + [Cycle("stop")] * 3
    windows = stimulus.stopped_windows(cycles)
    assert len(windows) == 1
    assert windows[0] == (pytest.approx(57.5e-9), pytest.approx(67.5e-9))


def test_window_count_must_match_the_leakage_states():
    with pytest.raises(ValueError):
        stimulus.leakage_windows(patterns.leakage_cycles())


def test_leakage_include_sets_nothing_inside_the_column(tmp_path):
    assert stimulus.main(["stimulus", str(tmp_path)]) == 0
    text = (tmp_path / "leakage.spice").read_text()
    initial = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(initial) == 20
    assert all("xmacro.xchain." in line or "xmacro.xchain_b." in line for line in initial)
    assert ".param zeros_from=187.5000n zeros_to=197.5000n" in text
    assert ".param high_from=427.5000n high_to=437.5000n" in text
    assert ".param tstop=440n" in text


def test_cut_leakage_drive_has_no_windows(tmp_path):
    assert stimulus.main(["stimulus", str(tmp_path), "--cycles", "4"]) == 0
    text = (tmp_path / "leakage.spice").read_text()
    assert "zeros_from" not in text
    assert "pin drive for 4 cycles" in text
