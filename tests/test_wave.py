import numpy as np
import pytest

from measure.wave import MeasureError, average, crossings, first_crossing, last_crossing, read_wrdata, window_max

CASES = "tests/cases/"


def ramp(start, stop, low, high, points=2001, span=(0.0, 10e-9)):
    time = np.linspace(*span, points)
    values = np.interp(time, [start, stop], [low, high])
    return time, values


def test_rising_crossing_known_time():
    time, values = ramp(2e-9, 3e-9, 0.0, 1.8)
    assert first_crossing(time, values, 0.9, "rise", 0, 10e-9) == pytest.approx(2.5e-9, abs=1e-13)
    assert first_crossing(time, values, 0.45, "rise", 0, 10e-9) == pytest.approx(2.25e-9, abs=1e-13)


def test_falling_edge_is_not_a_rising_one():
    time, values = ramp(2e-9, 3e-9, 1.8, 0.0)
    assert first_crossing(time, values, 0.9, "fall", 0, 10e-9) == pytest.approx(2.5e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        first_crossing(time, values, 0.9, "rise", 0, 10e-9)


def test_last_crossing_takes_the_settling_edge_of_a_dip():
    time = np.linspace(0, 4e-9, 4001)
    values = np.interp(time, [0, 1e-9, 1.2e-9, 2e-9, 2.2e-9], [1.8, 1.8, 0.0, 0.0, 1.8])
    assert last_crossing(time, values, 0.9, 0, 4e-9) == pytest.approx(2.1e-9, abs=1e-12)
    assert last_crossing(time, np.full_like(time, 1.8), 0.9, 0, 4e-9) is None


def test_crossings_rejects_unknown_edge():
    time, values = ramp(2e-9, 3e-9, 0.0, 1.8)
    with pytest.raises(ValueError):
        crossings(time, values, 0.9, "up")


def test_average_of_a_half_duty_square():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 1e-9, 2e-3, 0.0)
    assert average(time, current, 0, 10e-9) == pytest.approx(1e-3, rel=2e-3)
    assert average(time, current, 0, 1e-9) == pytest.approx(2e-3, rel=2e-3)


def test_average_outside_the_waveform_fails():
    time, values = ramp(2e-9, 3e-9, 0.0, 1.8)
    with pytest.raises(MeasureError):
        average(time, values, 5e-9, 11e-9)


def test_window_max_is_order_free():
    time = np.linspace(0, 4e-9, 401)
    early = np.interp(time, [0, 1e-9, 1.1e-9, 1.2e-9, 4e-9], [0, 0, 0.3, 0, 0])
    late = np.interp(time, [0, 3e-9, 3.1e-9, 3.2e-9, 4e-9], [0, 0, 0.5, 0, 0])
    assert window_max(time, early + late, 0, 4e-9) == pytest.approx(0.5, abs=1e-6)
    assert window_max(time, early + late, 0, 2e-9) == pytest.approx(0.3, abs=1e-6)


def test_wrdata_reads_named_columns():
    waves = read_wrdata(CASES + "wave_good.txt")
    assert list(waves) == ["time", "v(clk)", "v(q15)"]
    assert waves["v(q15)"][2] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "no_such_wave.txt"])
def test_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES + name)
