import pytest

from measure.bench_log import results
from measure.wave import MeasureError

CASES = "tests/cases/"


def log(name):
    with open(CASES + name) as handle:
        return handle.read()


def test_counts_up_to_the_end_marker():
    counts = results(log("logic_good.log"), "curkey_tb", ["failures", "reads_checked"])
    assert counts == {"failures": 3, "reads_checked": 64}


def test_missing_name_or_other_bench_fails():
    with pytest.raises(MeasureError):
        results(log("logic_good.log"), "curkey_tb", ["failures", "reset_samples"])
    with pytest.raises(MeasureError):
        results(log("logic_good.log"), "curkey_ctrl_reset_tb", ["failures"])


@pytest.mark.parametrize("name", ["logic_no_end.log", "logic_garbled.log", "logic_fatal.log"])
def test_broken_logs_fail(name):
    with pytest.raises(MeasureError):
        results(log(name), "curkey_tb", ["failures"])


def test_repeated_or_late_results_fail():
    with pytest.raises(MeasureError):
        results("RESULT curkey_tb failures 0\nRESULT curkey_tb failures 1\nEND curkey_tb\n", "curkey_tb", ["failures"])
    with pytest.raises(MeasureError):
        results("END curkey_tb\nRESULT curkey_tb failures 0\n", "curkey_tb", ["failures"])
