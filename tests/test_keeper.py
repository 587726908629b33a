import numpy as np
import pytest

from measure import keeper
from measure.wave import MeasureError

VDD = 1.8
NAMES = ["time", "v(vdd)"]
for _suffix in range(1, 7):
    NAMES += ["v(preb%d)" % _suffix, "v(rwl0_%d)" % _suffix, "v(rwl1_%d)" % _suffix, "v(lbl%d)" % _suffix,
              "i(vkeeper%d)" % _suffix, "i(vit%d)" % _suffix, "i(vitb%d)" % _suffix,
              "v(xdrive%d.t_src)" % _suffix, "v(xdrive%d.tb_src)" % _suffix]


def ramp(time, at, low, high, width=20e-12):
    return np.interp(time, [at - width / 2, at + width / 2], [low, high])


def pulse(time, start, stop, level):
    return ramp(time, start, 0, level, 10e-12) - ramp(time, stop, 0, level, 10e-12)


def synthetic(delays, lowest=None):
    """Six lines: line k discharges delays[k-1] after its word line and draws k uA for the first cycle.

    On the first three lines T takes 1 fC on its rise and gives it back on its fall, and TB the same
    the other way round, so their enable charge is 2 fC. On the last three T stays high and TB low.
    Coupling pulses that net out reach T and TB on every line. The line that must stay high dips by
    50 mV in the second read.
    """
    time = np.linspace(0, 34e-9, 17001)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for suffix in range(1, 7):
        delay = delays[suffix - 1]
        columns["v(preb%d)" % suffix] = (ramp(time, 1e-9, 0, VDD) - ramp(time, 6.25e-9, 0, VDD)
                                         + ramp(time, 11e-9, 0, VDD) - ramp(time, 22.25e-9, 0, VDD))
        columns["v(rwl0_%d)" % suffix] = ramp(time, 1.2e-9, 0, VDD) - ramp(time, 6e-9, 0, VDD)
        columns["v(rwl1_%d)" % suffix] = ramp(time, 11.2e-9, 0, VDD) - ramp(time, 22e-9, 0, VDD)
        if delay is None:
            line = VDD - ramp(time, 1.5e-9, 0, VDD - lowest) + ramp(time, 6.5e-9, 0, VDD - lowest)
        else:
            line = VDD - ramp(time, 1.2e-9 + delay, 0, VDD) + ramp(time, 6.5e-9, 0, VDD)
        line = line - ramp(time, 15e-9, 0, 0.05) + ramp(time, 16e-9, 0, 0.05)
        columns["v(lbl%d)" % suffix] = line
        columns["i(vkeeper%d)" % suffix] = -suffix * 1e-6 * ((time > 1e-9) & (time < 11e-9))
        coupling = pulse(time, 3e-9, 3.1e-9, 5e-6) - pulse(time, 3.1e-9, 3.2e-9, 5e-6)
        if suffix <= 3:
            columns["v(xdrive%d.t_src)" % suffix] = ramp(time, 1.75e-9, 0, VDD, 100e-12) - ramp(time, 6.55e-9, 0, VDD, 100e-12)
            columns["v(xdrive%d.tb_src)" % suffix] = VDD - columns["v(xdrive%d.t_src)" % suffix]
            rise = pulse(time, 1.71e-9, 1.81e-9, 10e-6) - pulse(time, 6.51e-9, 6.61e-9, 10e-6)
        else:
            columns["v(xdrive%d.t_src)" % suffix] = np.full_like(time, VDD)
            columns["v(xdrive%d.tb_src)" % suffix] = np.zeros_like(time)
            rise = np.zeros_like(time)
        columns["i(vit%d)" % suffix] = rise + coupling
        columns["i(vitb%d)" % suffix] = -rise + coupling
    return columns


def write(path, columns, names=NAMES):
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return str(path)


DELAYS = [0.1e-9, 0.2e-9, 0.3e-9, 0.15e-9, 0.6e-9, None]


def test_known_lines(tmp_path):
    vdd, cases = keeper.bench_figures(write(tmp_path / "keeper.txt", synthetic(DELAYS, lowest=1.1)), VDD)
    assert vdd == VDD
    for (name, suffix, _, _), delay in zip(keeper.CASES, DELAYS):
        figures = cases[name]
        assert figures["line_energy_fj"] == pytest.approx(suffix * 1e-6 * 10e-9 * VDD * 1e15, rel=2e-3)
        enable = 2e-15 if suffix <= 3 else 0
        assert figures["enable_energy_fj"] == pytest.approx(enable * VDD * 1e15, rel=2e-3, abs=1e-3)
        assert figures["energy_fj"] == pytest.approx(figures["line_energy_fj"] + figures["enable_energy_fj"])
        assert figures["hold_drop_mv"] == pytest.approx(50, abs=0.5)
        if delay is None:
            assert figures["read"] == 0
            assert "t_lbl_ns" not in figures
            assert figures["lbl_min_v"] == pytest.approx(1.1, abs=1e-3)
        else:
            assert figures["read"] == 1
            assert figures["t_lbl_ns"] == pytest.approx(delay * 1e9, abs=1e-3)
            assert figures["lbl_min_v"] == pytest.approx(0, abs=1e-3)


def test_delays_follow_their_lines(tmp_path):
    swapped = [DELAYS[1], DELAYS[0]] + DELAYS[2:]
    _, cases = keeper.bench_figures(write(tmp_path / "keeper.txt", synthetic(swapped, lowest=1.1)))
    assert cases["forced1"]["t_lbl_ns"] == pytest.approx(0.2, abs=1e-3)
    assert cases["forced2"]["t_lbl_ns"] == pytest.approx(0.1, abs=1e-3)


def test_table_shows_failing_read(tmp_path):
    folder = tmp_path / "tt"
    (folder / "spec" / "keeper" / "tt").mkdir(parents=True)
    write(folder / "spec" / "keeper" / "tt" / "keeper.txt", synthetic(DELAYS, lowest=1.1))
    rst = tmp_path / "table.rst"
    assert keeper.main(["keeper", "table", "--run", "a test run", "--rst", str(rst), str(folder)]) == 0
    text = rst.read_text()
    assert text.startswith(".. Generated by python3 -m measure.keeper")
    assert "a test run" in text
    assert "     - fails, line stays at 1.10 V" in text
    assert "     - 0.100" in text


def test_wrong_supply_fails(tmp_path):
    path = write(tmp_path / "keeper.txt", synthetic(DELAYS, lowest=1.1))
    with pytest.raises(MeasureError, match="1.62"):
        keeper.bench_figures(path, 1.62)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "keeper.txt", synthetic(DELAYS, lowest=1.1), [n for n in NAMES if n != "i(vit3)"])
    with pytest.raises(MeasureError, match="vit3"):
        keeper.bench_figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        keeper.bench_figures(str(tmp_path / "keeper.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "keeper.txt"
    write(path, synthetic(DELAYS, lowest=1.1))
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        keeper.bench_figures(str(path))


def test_folder_without_run_fails(tmp_path):
    assert keeper.main(["keeper", "table", "--run", "a test run", str(tmp_path)]) == 1
