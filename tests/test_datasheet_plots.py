import os

import pytest

from scripts import datasheet

CASES = "tests/cases/"
CONFIG = CASES + "datasheet_config.toml"
WINDOW_CONFIG = CASES + "datasheet_window_config.toml"


def test_access_points_sorted_by_temperature(tmp_path):
    out = tmp_path / "access.png"
    points = datasheet.plot_access(CASES + "datasheet_access.csv", str(out))
    assert points == {"tt": [(-40.0, 0.850864), (125.0, 0.895264)], "ss_cold": [(-40.0, 1.37228), (125.0, 1.29189)]}
    assert 0 < os.path.getsize(out) < 60000


def test_window_points_in_code_order(tmp_path):
    out = tmp_path / "window.png"
    points = datasheet.plot_window(WINDOW_CONFIG, [CASES + "datasheet_window.csv"], str(out))
    assert points["A"] == {"fs_cold, 125 °C": [(0.0, 5.1), (1.0, 4.7), (2.0, 4.5), (3.0, 4.4)]}
    assert 0 < os.path.getsize(out) < 60000


def test_window_port_b_points(tmp_path):
    points = datasheet.plot_window(WINDOW_CONFIG, [CASES + "datasheet_window.csv"], str(tmp_path / "window.png"))
    assert points["B"] == {"fs_cold, 125 °C": [(0.0, 2.55), (1.0, 2.35), (2.0, 2.25), (3.0, 2.2)]}


def test_window_lacking_a_code_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="keeper_window at tt lacks a delay code"):
        datasheet.plot_window(WINDOW_CONFIG, [CASES + "datasheet_window_short.csv"], str(tmp_path / "window.png"))


def test_window_port_b_lacking_a_code_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="keeper_window_b at tt lacks a delay code"):
        datasheet.plot_window(WINDOW_CONFIG, [CASES + "datasheet_window_b_short.csv"], str(tmp_path / "window.png"))


def test_window_without_port_b_fails(tmp_path):
    out = tmp_path / "window.png"
    status = datasheet.main(["datasheet", "window", "--config", WINDOW_CONFIG, str(out),
                             CASES + "datasheet_window_no_b.csv"])
    assert status == 1
    assert not out.exists()


def test_window_ports_at_other_places_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not run at the same places"):
        datasheet.plot_window(WINDOW_CONFIG, [CASES + "datasheet_window_b_elsewhere.csv"], str(tmp_path / "window.png"))


def test_window_needs_port_b_limit(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no row keeper_window_b"):
        datasheet.plot_window(CONFIG, [CASES + "datasheet_window.csv"], str(tmp_path / "window.png"))


def test_leakage_points(tmp_path):
    out = tmp_path / "leakage.png"
    points = datasheet.plot_leakage(CONFIG, [CASES + "datasheet_leakage.csv"], str(out))
    assert points == {"ff_hot": [(-40.0, 0.05), (27.0, 0.2), (125.0, 2.5)]}
    assert 0 < os.path.getsize(out) < 60000


def test_leakage_needs_its_limit_rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "leakage"\nfigure = "leakage.i_leak_ua"\nmax = 20\n')
    with pytest.raises(datasheet.DatasheetError, match="leakage_stretch"):
        datasheet.plot_leakage(str(config), [CASES + "datasheet_leakage.csv"], str(tmp_path / "leakage.png"))


def test_missing_file_fails(tmp_path):
    out = tmp_path / "access.png"
    assert datasheet.main(["datasheet", "access", str(tmp_path / "none.csv"), str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("case", ["datasheet_garbled.csv", "datasheet_short_line.csv"])
def test_garbled_line_fails(tmp_path, case):
    out = tmp_path / "access.png"
    assert datasheet.main(["datasheet", "access", CASES + case, str(out)]) == 1
    assert not out.exists()


def test_row_absent_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no row access_time"):
        datasheet.plot_access(CASES + "datasheet_leakage.csv", str(tmp_path / "access.png"))


@pytest.mark.parametrize("where", ["temp=-40", "tt temp=hot", "tt temp", "tt sample x"])
def test_unparsed_place_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where)


def test_leakage_at_unknown_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nleakage,sf_hot temp=125,1.0,uA,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no corner sf_hot"):
        datasheet.plot_leakage(CONFIG, [str(values)], str(tmp_path / "leakage.png"))
