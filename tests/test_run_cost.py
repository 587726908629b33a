import shutil

import pytest

from measure import run_cost
from measure.wave import MeasureError

CASES = "tests/cases/"


def log(name):
    with open(CASES + name) as handle:
        return handle.read()


def output_folder(tmp_path, case):
    """A signoff output folder holding the case's runs as its spec/."""
    shutil.copytree(CASES + case + "/runs", tmp_path / "spec")
    return str(tmp_path)


def test_figures_of_one_log():
    figures = run_cost.log_figures(log("run_cost_good.log"))
    assert figures["time_points"] == 11065
    assert figures["iterations"] == 62296
    assert figures["analysis_s"] == pytest.approx(805.214)
    assert figures["elapsed_s"] == pytest.approx(851.6)
    assert figures["memory_mb"] == pytest.approx(2412.5)


@pytest.mark.parametrize("name", ["run_cost_garbled.log", "run_cost_no_memory.log", "run_cost_twice.log",
                                  "logic_good.log"])
def test_broken_logs_fail(name):
    with pytest.raises(MeasureError):
        run_cost.log_figures(log(name))


def test_memory_units():
    text = log("run_cost_good.log").replace("2412.500 MB.", "2.5 GiB.")
    assert run_cost.log_figures(text)["memory_mb"] == pytest.approx(2684.35, abs=0.01)


def test_devices_through_the_hierarchy():
    assert run_cost.device_count(CASES + "run_cost_hierarchy.spice") == 17


def test_undefined_subcircuit_fails():
    with pytest.raises(MeasureError):
        run_cost.device_count(CASES + "run_cost_undefined.spice")


def test_least_and_most_in_both_orders(tmp_path):
    costs = run_cost.folder_costs(output_folder(tmp_path, "run_cost"), ["flow"])
    assert costs["flow"] is None
    assert [run["time_points"] for run in costs["critical"]] == [14201, 11065]
    assert [run["time_points"] for run in costs["macro"]] == [11065, 14201]
    assert costs["model/decoder"][0]["devices"] == 5
    text = run_cost.table(costs)
    for bench in ("critical", "macro"):
        row = text.split("* - %s\n" % bench)[1].split("* -")[0]
        assert row.split() == ["-", "2", "-", "4", "-", "11,065", "to", "14,201", "-", "62,296", "to", "70,220",
                               "-", "2450", "-", "805", "to", "895", "-", "850", "to", "941"]


def test_bench_without_simulation_must_be_named(tmp_path):
    with pytest.raises(MeasureError):
        run_cost.folder_costs(output_folder(tmp_path, "run_cost"))


def test_missing_log_fails(tmp_path):
    folder = output_folder(tmp_path, "run_cost_missing")
    with pytest.raises(MeasureError):
        run_cost.folder_costs(folder)
    assert run_cost.main(["run_cost", folder]) == 1


def test_missing_folder_fails(tmp_path):
    assert run_cost.main(["run_cost", str(tmp_path / "nothing")]) == 1


def test_code_model_deck_has_no_device_and_a_passive_deck_fails():
    assert run_cost.device_count(CASES + "run_cost_code_model.spice") == 0
    with pytest.raises(MeasureError):
        run_cost.device_count(CASES + "run_cost_empty.spice")
