import pytest

from measure.bench_log import coverage, results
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


BIST_NAMES = ["address_injected", "address_detected", "stuck_at_0_injected", "stuck_at_0_detected"]


def test_coverage_of_each_class():
    counts = results(log("bist_good.log"), "curkey_bist_tb", BIST_NAMES)
    shares = coverage(counts, {"address": 96, "stuck_at_0": 512})
    assert shares["address"] == (90, 96, pytest.approx(93.75))
    assert shares["stuck_at_0"] == (255, 512, pytest.approx(49.8046875))


def test_coverage_with_a_missing_or_garbled_count_fails():
    with pytest.raises(MeasureError):
        results(log("bist_garbled.log"), "curkey_bist_tb", BIST_NAMES)
    counts = results(log("bist_missing.log"), "curkey_bist_tb", ["address_injected"])
    with pytest.raises(MeasureError):
        coverage(counts, {"address": 96, "stuck_at_0": 512})


def test_coverage_with_other_fault_counts_fails():
    counts = results(log("bist_good.log"), "curkey_bist_tb", BIST_NAMES)
    with pytest.raises(MeasureError):
        coverage(counts, {"address": 48, "stuck_at_0": 512})
    with pytest.raises(MeasureError):
        coverage({"address_detected": 97, "address_injected": 96}, {"address": 96})
