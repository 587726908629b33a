import json

import pytest

from measure import timing_report
from measure.wave import MeasureError

CASES = "tests/cases/"
SECTIONS = ["check_setup", "setup", "hold", "worst"]


def report(name="timing_corner.rpt"):
    with open(CASES + name) as handle:
        return timing_report.sections(handle.read(), SECTIONS)


def test_paths_of_a_corner_report():
    listing = timing_report.paths(report()["setup"])
    assert [endpoint for endpoint, _, _ in listing] == ["AL[0]", "DL[4]$_DLATCH_P_", "WEL$_DLATCH_PN0_"]
    assert listing[0][1:] == (pytest.approx(-0.331), None)
    assert listing[1][1:] == (0.0, pytest.approx(1.39))


def test_borrowing_latch_counts_by_its_margin_to_the_closing_edge():
    latch = [("DL[4]", 0.0, 4.93 - 3.54)]
    assert timing_report.setup_slack(latch) == pytest.approx(1.39)
    output = ("AL[0]", 0.728, None)
    assert timing_report.setup_slack([output] + latch) == pytest.approx(0.728)
    assert timing_report.setup_slack(latch + [output]) == pytest.approx(0.728)


def test_worst_setup_in_both_orders():
    listing = timing_report.paths(report()["setup"])
    assert timing_report.setup_slack(listing) == pytest.approx(-0.331)
    assert timing_report.setup_slack(listing[::-1]) == pytest.approx(-0.331)


def test_latch_past_its_borrowing_limit_keeps_its_negative_slack():
    assert timing_report.setup_slack([("DL[4]", -0.2, 0.0), ("AL[0]", 0.5, None)]) == pytest.approx(-0.2)


def test_worst_hold_and_summary():
    parts = report()
    listing = timing_report.paths(parts["hold"])
    assert timing_report.hold_slack(listing) == pytest.approx(-0.01)
    assert timing_report.hold_slack(listing[::-1]) == pytest.approx(-0.01)
    assert timing_report.worst(parts["worst"], "worst_setup") == pytest.approx(-0.331)
    assert timing_report.worst(parts["worst"], "worst_hold") == pytest.approx(-0.01)


def test_hold_listing_with_borrowing_is_refused():
    with pytest.raises(MeasureError):
        timing_report.hold_slack([("DL[4]", 0.0, 1.39)])


@pytest.mark.parametrize("name", ["timing_no_slack.rpt", "timing_half_borrow.rpt"])
def test_garbled_paths_fail(name):
    with pytest.raises(MeasureError):
        timing_report.paths(report(name)["setup"])


def test_truncated_or_empty_report_fails():
    with pytest.raises(MeasureError):
        report("timing_truncated.rpt")
    with pytest.raises(MeasureError):
        timing_report.paths("")
    with pytest.raises(MeasureError):
        timing_report.worst("worst_setup = -0.3\nworst_setup = 0.1\n", "worst_setup")


def test_kit_instances_of_a_routed_netlist():
    with open(CASES + "netlist_routed.v") as handle:
        instances = timing_report.kit_instances(handle.read())
    assert instances == {"address_hold[0].delay": "sky130_fd_sc_hd__dlygate4sd2_1",
                         "hold24": "sky130_fd_sc_hd__dlygate4sd3_1",
                         "AL[0]$_DLATCH_P_": "sky130_fd_sc_hd__dlxtp_1"}
    with pytest.raises(MeasureError):
        timing_report.kit_instances("module empty ();\nendmodule\n")


# Cell figures, from a trimmed copy of a flow's final metrics
def metrics(name):
    with open(CASES + name) as handle:
        return json.load(handle)


def test_logic_cells_leave_out_tap_and_fill_cells():
    count, area = timing_report.logic_cells(metrics("flow_cells.json"))
    assert count == 281
    assert area == pytest.approx(2572.47 - 123.869, abs=0.01)


@pytest.mark.parametrize("name", ["flow_cells_no_area.json", "flow_cells_short.json"])
def test_incomplete_cell_classes_fail(name):
    with pytest.raises(MeasureError):
        timing_report.logic_cells(metrics(name))


def test_metrics_of_another_stage_fail():
    with pytest.raises(MeasureError):
        timing_report.logic_cells(metrics("flow_cells.json"), stage="cts")


def test_sdc_value():
    with open(CASES + "flow_constraints.sdc") as handle:
        text = handle.read()
    assert timing_report.sdc_value(text, "system_settle") == pytest.approx(2.5)
    assert timing_report.sdc_value(text, "reset_hold") == pytest.approx(2.0)


@pytest.mark.parametrize("name, variable", [("flow_constraints_twice.sdc", "system_settle"),
                                            ("flow_constraints.sdc", "system_hold")])
def test_sdc_value_set_twice_or_never_fails(name, variable):
    with open(CASES + name) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        timing_report.sdc_value(text, variable)
