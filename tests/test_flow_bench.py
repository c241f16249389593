import pathlib
import shutil

import pytest

from mdll import flow_bench, logic_bench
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
    shutil.copy(CASES / "6_finish.rpt", reports / "6_finish.rpt")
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


TIMING_LINES = ["worst slack min 21.76", "worst slack max 117.15", " time 1ps", "constraint check done",
                "derate early 0.95 late 1.05", "ref_clk                2500.00"]
POWER_LINES = ["finish report_power", "Corner: fast",
               "Total                  3.64e-04   2.20e-04   8.86e-07   5.85e-04 100.0%"]


@pytest.mark.parametrize("name, reader, line",
                         [("7_time_slow.rpt", flow_bench.corner_timing, line) for line in TIMING_LINES] +
                         [("6_finish.rpt", flow_bench.logic_power, line) for line in POWER_LINES])
def test_report_without_a_line_fails(name, reader, line):
    report = text(name)
    assert line in report
    with pytest.raises(BenchError):
        reader(report.replace(line, ""))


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
    assert found["logic_power_slow_mw"] == pytest.approx(0.392)
    assert found["logic_power_fast_mw"] == pytest.approx(0.585)


def test_logic_power_keeps_the_corners_apart_in_either_order():
    report = text("6_finish.rpt")
    slow, fast = report.index("Corner: slow"), report.index("Corner: fast")
    swapped = report[:slow] + report[fast:].rstrip("\n") + "\n" + report[slow:fast]
    assert flow_bench.logic_power(swapped) == pytest.approx({"slow": 0.392, "fast": 0.585})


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


# Reset testbench on the flow's netlists
RESET_LOG = """PASS reset before clock       force 1
reset_unknowns = 0
PASS reset                    0 unknown samples
7 passed, 0 failed
"""


def test_reset_result_reads_the_tally():
    assert logic_bench.reset_result(RESET_LOG) == {"unknowns": 0, "passed": 7, "failed": 0}
    failing = RESET_LOG.replace("reset_unknowns = 0", "reset_unknowns = 12").replace("7 passed, 0 failed",
                                                                                     "5 passed, 2 failed")
    assert logic_bench.reset_result(failing) == {"unknowns": 12, "passed": 5, "failed": 2}


@pytest.mark.parametrize("log", [RESET_LOG.replace("reset_unknowns = 0\n", ""),
                                 RESET_LOG.replace("7 passed, 0 failed\n", ""),
                                 RESET_LOG.replace("7 passed", "0 passed"),
                                 RESET_LOG + "reset_unknowns = 0\n",
                                 RESET_LOG.replace("reset_unknowns = 0", "reset_unknowns = x"), ""])
def test_reset_result_without_a_line_fails(log):
    with pytest.raises(RuntimeError):
        logic_bench.reset_result(log)


def fake_flow_home(root, suffix="ASAP7_75t_R"):
    """One inverter model a file, INV0x1_ASAP7_75t_R to INV4x1_ASAP7_75t_R."""
    stdcells = root / "platforms" / "asap7" / "verilog" / "stdcell"
    stdcells.mkdir(parents=True)
    for index, name in enumerate(flow_bench.CELL_MODELS):
        (stdcells / name).write_text(f"module INV{index}x1_{suffix} (Y, A);\n  output Y;\n  input A;\n"
                                     "  assign Y = ~A;\nendmodule\n")
    return root


def test_cell_models_are_renamed_to_lvt(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs")))
    models = flow_bench.lvt_models(tmp_path)
    assert len(models) == len(flow_bench.CELL_MODELS)
    assert all("_LVT_" in model.name for model in models)
    assert "module INV0x1_ASAP7_75t_L (Y, A);" in models[0].read_text()
    assert "module INV4x1_ASAP7_75t_L (Y, A);" in models[4].read_text()


def test_missing_or_unrenamed_cell_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(BenchError, match="no cell models"):
        flow_bench.lvt_models(tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs", suffix="nokit")))
    with pytest.raises(BenchError, match="names no"):
        flow_bench.lvt_models(tmp_path)


def netlist_build(root, netlist):
    results = root / "results" / flow_bench.STAGES
    results.mkdir(parents=True)
    for name in flow_bench.NETLISTS.values():
        (results / name).write_text(netlist)
    return root


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is needed")
def test_floating_netlist_fails_the_reset_test(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs")))
    build = netlist_build(tmp_path / "build", text("floating_ctrl.v"))
    found = flow_bench.gate_reset(build, tmp_path)
    assert found["synth_reset_unknowns"] > 0 and found["routed_reset_unknowns"] > 0
    assert found["synth_reset_failed"] == 7 and found["routed_reset_failed"] == 7


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is needed")
def test_netlist_with_an_unknown_cell_or_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow_home(tmp_path / "orfs")))
    unknown = text("floating_ctrl.v").replace("endmodule", "  NAND9x1_ASAP7_75t_L u1 (.Y(lock));\nendmodule")
    with pytest.raises(BenchError, match="did not compile"):
        flow_bench.gate_reset(netlist_build(tmp_path / "unknown", unknown), tmp_path)
    empty = tmp_path / "empty"
    (empty / "results" / flow_bench.STAGES).mkdir(parents=True)
    with pytest.raises(BenchError, match="no "):
        flow_bench.gate_reset(empty, tmp_path)


class Done:
    def __init__(self, returncode):
        self.returncode = returncode


@pytest.mark.parametrize("returncode", [2, 0])
def test_a_failed_flow_or_a_build_without_reports_fails_with_its_cpu(tmp_path, monkeypatch, capsys, returncode):
    monkeypatch.setattr(flow_bench.subprocess, "run", lambda *args, **kwargs: Done(returncode))
    assert flow_bench.main(["--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("cpu_s = ")
