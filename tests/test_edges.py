import numpy as np
import pytest

from measure.edges import compare_net, compare_runs
from measure.wave import MeasureError


def pulse(start, width, points=4001):
    time = np.linspace(0, 10e-9, points)
    values = np.interp(time, [start - 50e-12, start + 50e-12, start + width - 50e-12, start + width + 50e-12],
                       [0.0, 1.8, 1.8, 0.0])
    return time, values


def test_shifted_pulse_reports_its_shift():
    time, values = pulse(2e-9, 3e-9)
    later_time, later = pulse(2.007e-9, 3e-9)
    worst, unmatched = compare_net(time, values, later_time, later, 0.9)
    assert worst == pytest.approx(7e-12, abs=0.5e-12)
    assert unmatched == 0


def test_glitch_in_one_run_only_is_unpaired():
    time, values = pulse(2e-9, 3e-9)
    extra = values + np.interp(time, [7e-9, 7.05e-9, 7.1e-9], [0.0, 1.8, 0.0], left=0, right=0)
    worst, unmatched = compare_net(time, values, time, extra, 0.9)
    assert worst == pytest.approx(0.0, abs=1e-15)
    assert unmatched == 2


def test_write_bit_lines_are_compared_at_ten_percent(tmp_path):
    time, values = pulse(2e-9, 3e-9)
    slow = np.where(values < 0.18, values * 0.5, values)
    for name, wave in (("reference", values), ("candidate", slow)):
        rows = np.column_stack([time, wave, wave])
        with open(tmp_path / name, "w") as handle:
            handle.write("time v(q0) v(xmacro.wbl15)\n")
            np.savetxt(handle, rows)
    result = compare_runs(tmp_path / "reference", tmp_path / "candidate", 1.8)
    assert result["v(q0)"][0] == pytest.approx(0.0, abs=1e-15)
    assert result["v(xmacro.wbl15)"][0] > 1e-12


def test_missing_net_fails(tmp_path):
    time, values = pulse(2e-9, 3e-9)
    with open(tmp_path / "reference", "w") as handle:
        handle.write("time v(q0) v(q1)\n")
        np.savetxt(handle, np.column_stack([time, values, values]))
    with open(tmp_path / "candidate", "w") as handle:
        handle.write("time v(q0)\n")
        np.savetxt(handle, np.column_stack([time, values]))
    with pytest.raises(MeasureError):
        compare_runs(tmp_path / "reference", tmp_path / "candidate", 1.8)
