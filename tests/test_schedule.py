import pytest

from measure.schedule import config_runs, list_schedule, main, read_minutes, read_runs, wall_time
from measure.wave import MeasureError


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_known_schedule():
    wall, placed = list_schedule([30, 20, 10, 10, 5], 2)
    assert wall == 40
    assert placed == [(0, 0, 30), (1, 0, 20), (1, 20, 30), (0, 30, 40), (1, 30, 35)]


def test_longest_last_ends_later_than_longest_first():
    assert list_schedule([10, 1, 1, 1, 1], 2)[0] == 10
    assert list_schedule([1, 1, 1, 1, 10], 2)[0] == 12
    assert list_schedule([1, 1, 1, 1, 10], 1)[0] == 14


def test_phases_follow_one_another():
    runs = [("rows", "a", 4), ("rows", "b", 2), ("faults", "f", 3), ("faults", "g", 1)]
    total, report = wall_time(runs, 2)
    assert total == 7
    assert [(phase, wall) for phase, wall, _ in report] == [("rows", 4), ("faults", 3)]
    assert report[1][2][0] == ("f", 0, 4, 7)


def test_broken_phase_order_fails():
    with pytest.raises(MeasureError):
        wall_time([("rows", "a", 1), ("faults", "f", 1), ("rows", "b", 1)], 2)


@pytest.mark.parametrize("slots", [0, -1, 1.5, True])
def test_bad_slot_count_fails(slots):
    with pytest.raises(MeasureError):
        list_schedule([1, 2], slots)


def test_runs_file(tmp_path):
    path = write(tmp_path, "runs.csv", "# from the last CI\nphase,run,minutes\nrows,macro@tt,29.6\nrows,lbl@tt,0.2\n")
    assert read_runs(path) == [("rows", "macro@tt", 29.6), ("rows", "lbl@tt", 0.2)]


@pytest.mark.parametrize("text", [
    "",
    "run,minutes\nmacro,30\n",
    "phase,run,minutes\n",
    "phase,run,minutes\nrows,macro,thirty\n",
    "phase,run,minutes\nrows,macro,-1\n",
    "phase,run,minutes\nrows,macro,nan\n",
    "phase,run,minutes\nrows,macro\n",
    "phase,run,minutes\nrows,,3\n",
])
def test_garbled_runs_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_runs(write(tmp_path, "runs.csv", text))


def test_missing_runs_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_runs(str(tmp_path / "none.csv"))
    assert main(["--runs", str(tmp_path / "none.csv"), "--slots", "2"]) == 1


LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "cold"
[[spec]]
name = "locked"
figure = "slow.x"
max = 1
corners = ["tt"]
"""

CONFIG = """
include = "{limits}"
[[bench]]
name = "slow"
[[bench]]
name = "fast"
[[bench]]
name = "logic"
no_corners = "RTL"
[[spec]]
name = "own_fast"
figure = "fast.x"
max = 1
at = {{temp = [-40, 125]}}
[[spec]]
name = "own_slow"
figure = "slow.y"
max = 1
[[spec]]
name = "own_logic"
figure = "logic.failures"
max = 0
corners = ["tt"]
[[fault]]
name = "broken"
fails = "spec:own_fast"
"""

MINUTES = "bench,corner,minutes\nslow,tt,10\nslow,*,20\nfast,*,1\nlogic,*,2\n"


def test_configuration_runs_in_row_order(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    config = write(tmp_path, "config.toml", CONFIG.format(limits=limits))
    runs = config_runs(config, read_minutes(write(tmp_path, "minutes.csv", MINUTES)))
    assert runs == [
        ("rows", "slow@tt", 10), ("rows", "fast@tt[temp=-40]", 1), ("rows", "fast@tt[temp=125]", 1),
        ("rows", "fast@cold[temp=-40]", 1), ("rows", "fast@cold[temp=125]", 1), ("rows", "slow@cold", 20),
        ("rows", "logic", 2), ("faults", "fault:broken", 4),
    ]
    assert wall_time(runs, 2)[0] == 24 + 4


def test_missing_minutes_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    config = write(tmp_path, "config.toml", CONFIG.format(limits=limits))
    with pytest.raises(MeasureError):
        config_runs(config, read_minutes(write(tmp_path, "minutes.csv", "bench,corner,minutes\nslow,*,20\n")))
    with pytest.raises(MeasureError):
        read_minutes(write(tmp_path, "twice.csv", MINUTES + "fast,*,3\n"))
