import pytest

from measure import spread
from measure.wave import MeasureError

ACCESS = "read_access_sample_access"
WINDOW = "read_access_sample_window"


def write_values(folder, access, window, corner="ss_cold", netlist="schematic"):
    lines = ["row,where,value,unit,netlist"]
    for number, value in enumerate(access, start=10001):
        lines.append("%s,%s sample %d,%s,ns,%s" % (ACCESS, corner, number, value, netlist))
    for number, value in enumerate(window, start=10001):
        lines.append("%s,%s sample %d,%s,,%s" % (WINDOW, corner, number, value, netlist))
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return str(folder)


def test_known_spread(tmp_path):
    folder = write_values(tmp_path / "run", [1.0, 1.2, 1.4, 1.6], [6.0, 4.0, 5.0, 7.0])
    result = spread.spread(folder, ACCESS, WINDOW, samples=4)
    assert result["mean"] == pytest.approx(1.3, abs=1e-9)
    assert result["sigma"] == pytest.approx((0.2 / 3) ** 0.5, rel=1e-6)
    assert result["least"] == pytest.approx(1.0)
    assert result["most"] == pytest.approx(1.6)
    assert result["least_window"] == pytest.approx(4.0)
    assert result["samples"] == 4
    assert result["corner"] == "ss_cold"
    assert result["netlist"] == "schematic"


@pytest.mark.parametrize("access, window", [([1.1, 1.5], [2.0, 1.4]), ([1.5, 1.1], [1.4, 2.0])])
def test_worst_in_either_order(tmp_path, access, window):
    result = spread.spread(write_values(tmp_path / "run", access, window), ACCESS, WINDOW)
    assert result["most"] == pytest.approx(1.5)
    assert result["least"] == pytest.approx(1.1)
    assert result["least_window"] == pytest.approx(1.4)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        spread.spread(str(tmp_path / "nothing"), ACCESS, WINDOW)


def test_garbled_value_fails(tmp_path):
    folder = write_values(tmp_path / "run", [1.0, "1.2e"], [5.0, 5.0])
    with pytest.raises(MeasureError):
        spread.spread(folder, ACCESS, WINDOW)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text("no header here\n1,2\n")
    with pytest.raises(MeasureError):
        spread.spread(str(tmp_path / "run"), ACCESS, WINDOW)


def test_missing_window_row_fails(tmp_path):
    folder = write_values(tmp_path / "run", [1.0, 1.2], [])
    with pytest.raises(MeasureError):
        spread.spread(folder, ACCESS, WINDOW)


def test_missing_sample_fails(tmp_path):
    folder = write_values(tmp_path / "run", [1.0, 1.2, 1.3], [5.0, 5.0, 5.0])
    with pytest.raises(MeasureError):
        spread.spread(folder, ACCESS, WINDOW, samples=4)


def test_main_prints_a_row_per_folder_and_fails_on_bad_input(tmp_path, capsys):
    good = write_values(tmp_path / "ss_cold", [1.0, 1.2], [5.0, 4.0])
    assert spread.main(["spread", "--access", ACCESS, "--window", WINDOW, good]) == 0
    assert "| %s | ss_cold | schematic | 2 | 1.1000 |" % good in capsys.readouterr().out
    assert spread.main(["spread", "--access", ACCESS, "--window", WINDOW, good, str(tmp_path / "nothing")]) == 1
