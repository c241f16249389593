import pathlib
import shutil

import pytest

from mdll import flow_bench
from mdll.bench import BenchError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def build_folder(root, slow=None, fast=None):
    """A flow build folder with the recorded route log and two timing reports, recorded unless given."""
    logs = root / "logs" / flow_bench.STAGES
    reports = root / "reports" / flow_bench.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.log", logs / "5_2_route.log")
    (reports / "7_time_slow.rpt").write_text(slow or text("7_time_slow.rpt"))
    (reports / "7_time_fast.rpt").write_text(fast or text("7_time_fast.rpt"))
    return root


def test_router_violations_are_the_last_count():
    log = text("5_2_route.log")
    assert flow_bench.router_violations(log) == 0
    left = log.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_bench.router_violations(left) == 3


def test_router_log_cut_short_or_without_counts_fails():
    log = text("5_2_route.log")
    with pytest.raises(BenchError):
        flow_bench.router_violations(log.replace("Complete detail routing.", ""))
    with pytest.raises(BenchError):
        flow_bench.router_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(BenchError):
        flow_bench.router_violations("")


def test_corner_timing_of_the_recorded_slow_report():
    timing = flow_bench.corner_timing(text("7_time_slow.rpt"))
    assert timing["setup_slack_ns"] == pytest.approx(0.11715)
    assert timing["hold_slack_ns"] == pytest.approx(0.02176)
    assert timing["period_ns"] == pytest.approx(2.5)
    assert timing["derate_pct"] == pytest.approx(5.0)


def test_corner_timing_follows_the_unit_and_the_sign():
    report = text("7_time_slow.rpt")
    in_ns = report.replace(" time 1ps", " time 1ns").replace("worst slack min 21.76", "worst slack min -0.02")
    timing = flow_bench.corner_timing(in_ns)
    assert timing["setup_slack_ns"] == pytest.approx(117.15)
    assert timing["hold_slack_ns"] == pytest.approx(-0.02)
    assert timing["period_ns"] == pytest.approx(2500)


def test_smaller_side_of_an_uneven_derate_counts():
    report = text("7_time_slow.rpt")
    assert flow_bench.corner_timing(report.replace("early 0.95", "early 0.97"))["derate_pct"] == pytest.approx(3)
    assert flow_bench.corner_timing(report.replace("late 1.05", "late 1.02"))["derate_pct"] == pytest.approx(2)


@pytest.mark.parametrize("line", ["worst slack min 21.76", "worst slack max 117.15", " time 1ps",
                                  "constraint check done", "derate early 0.95 late 1.05",
                                  "ref_clk                2500.00"])
def test_report_without_a_line_fails(line):
    report = text("7_time_slow.rpt")
    assert line in report
    with pytest.raises(BenchError):
        flow_bench.corner_timing(report.replace(line, ""))


def test_constraint_warning_fails():
    report = text("7_time_slow.rpt")
    warning = "Warning: There are 1 input ports missing set_input_delay.\n  early\n"
    warned = report.replace("constraint check\n", "constraint check\n" + warning)
    with pytest.raises(BenchError, match="missing set_input_delay"):
        flow_bench.corner_timing(warned)


def test_garbled_or_unknown_unit_fails():
    report = text("7_time_slow.rpt")
    with pytest.raises(BenchError):
        flow_bench.corner_timing(report.replace("worst slack max 117.15", "worst slack max INF"))
    with pytest.raises(BenchError):
        flow_bench.corner_timing(report.replace(" time 1ps", " time 1xs"))
    with pytest.raises(BenchError):
        flow_bench.corner_timing("")


def test_figures_keep_each_corner_apart(tmp_path):
    found = flow_bench.figures(build_folder(tmp_path))
    assert found["router_violations"] == 0
    assert found["setup_slack_slow_ns"] == pytest.approx(0.11715)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.02176)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.18363)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.02263)
    assert found["period_ns"] == pytest.approx(2.5)
    assert found["derate_pct"] == pytest.approx(5.0)


def test_figures_take_the_smaller_derate_in_either_order(tmp_path):
    smaller = text("7_time_slow.rpt").replace("early 0.95 late 1.05", "early 0.98 late 1.02")
    assert flow_bench.figures(build_folder(tmp_path / "a", slow=smaller))["derate_pct"] == pytest.approx(2)
    assert flow_bench.figures(build_folder(tmp_path / "b", fast=smaller))["derate_pct"] == pytest.approx(2)


def test_figures_fail_on_a_missing_report_or_unequal_periods(tmp_path):
    root = build_folder(tmp_path / "missing")
    (root / "reports" / flow_bench.STAGES / "7_time_fast.rpt").unlink()
    with pytest.raises(BenchError):
        flow_bench.figures(root)
    other = text("7_time_fast.rpt").replace("ref_clk                2500.00", "ref_clk                   2.50")
    with pytest.raises(BenchError):
        flow_bench.figures(build_folder(tmp_path / "periods", fast=other))
