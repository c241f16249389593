import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from mdll import formal_bench
from mdll.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]

HARNESS = """
    always_comb begin
        live_bound: assert (live_count <= 11'(LIVE_BOUND));
        lock_steady: assert (!(lock && !lock_q) || history_max - history_min <= 7'(SPAN));
        live_rank: assert (12'(live_count) + remaining <= 12'(LIVE_BOUND));
        lock_rises: cover (lock && !lock_q);
    end
"""
EXPECTED = formal_bench.expected_properties(HARNESS)

HEADER = "time,task_name,mode,engine,name,location,kind,status,trace,depth\n"
PROVED = HEADER + """\
22.97,prove,prove,task_status,mdll_ctrl_live_clock.live.live_bound,mdll_ctrl_live.sv:330.9-330.60,ASSERT,PASS,,
22.97,prove,prove,task_status,mdll_ctrl_live_clock.live.lock_steady,mdll_ctrl_live.sv:331.9-331.91,ASSERT,PASS,,
22.97,prove,prove,task_status,mdll_ctrl_live_clock.live.live_rank,mdll_ctrl_live.sv:350.9-350.76,ASSERT,PASS,,
11.01,cover,cover,engine_0,mdll_ctrl_live_clock.live.lock_rises,mdll_ctrl_live.sv:388.9-388.45,COVER,PASS,proof_cover/engine_0/trace1.vcd,50
"""
# The induction step breaks live_rank: sby marks it FAIL with the induction trace, the rest UNKNOWN
INDUCTION_FAILS = HEADER + """\
0.84,prove,prove,engine_0,mdll_ctrl_live_clock.live.live_bound,mdll_ctrl_live.sv:330.9-330.60,ASSERT,UNKNOWN,,4
0.84,prove,prove,engine_0,mdll_ctrl_live_clock.live.lock_steady,mdll_ctrl_live.sv:331.9-331.91,ASSERT,UNKNOWN,,4
4.89,prove,prove,engine_0,mdll_ctrl_live_clock.live.live_rank,mdll_ctrl_live.sv:350.9-350.76,ASSERT,FAIL,proof_prove/engine_0/trace_induct.vcd,
11.01,cover,cover,engine_0,mdll_ctrl_live_clock.live.lock_rises,mdll_ctrl_live.sv:388.9-388.45,COVER,PASS,proof_cover/engine_0/trace1.vcd,50
"""
# The base case reaches a violation of lock_steady
BASE_FAILS = HEADER + """\
0.84,prove,prove,engine_0,mdll_ctrl_live_clock.live.live_bound,mdll_ctrl_live.sv:330.9-330.60,ASSERT,UNKNOWN,,3
3.10,prove,prove,engine_0,mdll_ctrl_live_clock.live.lock_steady,mdll_ctrl_live.sv:331.9-331.91,ASSERT,FAIL,proof_prove/engine_0/trace.vcd,4
0.84,prove,prove,engine_0,mdll_ctrl_live_clock.live.live_rank,mdll_ctrl_live.sv:350.9-350.76,ASSERT,UNKNOWN,,3
11.01,cover,cover,engine_0,mdll_ctrl_live_clock.live.lock_rises,mdll_ctrl_live.sv:388.9-388.45,COVER,PASS,proof_cover/engine_0/trace1.vcd,50
"""

INDUCTION_CLOSED = """\
##   0:00:00  Solver: yices
##   0:00:00  Trying induction in step 4..
##   0:00:00  Trying induction in step 3..
##   0:00:21  Temporal induction successful.
##   0:00:21  Status: passed
"""
INDUCTION_OPEN = """\
##   0:00:00  Solver: yices
##   0:00:00  Trying induction in step 4..
##   0:00:00  Trying induction in step 3..
##   0:00:01  Trying induction in step 2..
##   0:00:01  Trying induction in step 1..
##   0:00:02  Trying induction in step 0..
##   0:00:03  Temporal induction failed!
##   0:00:03  Assert failed in mdll_ctrl_live_clock.live: live_rank
##   0:00:03  Status: failed
"""
BOTH_PASS = {"prove": "PASS", "cover": "PASS"}


def judged(table, statuses=BOTH_PASS, log=INDUCTION_CLOSED):
    return formal_bench.judge(EXPECTED, statuses, formal_bench.property_rows(table),
                              formal_bench.induction_depth(log))


def test_expected_properties_are_the_labelled_assertions_and_covers():
    assert EXPECTED == {"live_bound": "assert", "lock_steady": "assert", "live_rank": "assert",
                        "lock_rises": "cover"}
    with pytest.raises(BenchError):
        formal_bench.expected_properties("module empty; endmodule\n")
    with pytest.raises(BenchError):
        formal_bench.expected_properties(HARNESS + "        live_bound: assert (1);\n")


def test_the_committed_harness_has_both_properties():
    found = formal_bench.expected_properties((ROOT / "formal" / "mdll_ctrl_live.sv").read_text())
    assert found["live_bound"] == "assert"
    assert found["lock_steady"] == "assert"


def test_proof_that_closes_passes():
    holds, found, figures = judged(PROVED)
    assert holds
    assert set(found.values()) == {"proved", "reached"}
    assert figures == {"formal_properties": 4, "formal_failed": 0, "formal_depth": 1}


def test_failed_induction_step_leaves_every_assertion_undecided():
    holds, found, figures = judged(INDUCTION_FAILS, {"prove": "UNKNOWN", "cover": "PASS"}, INDUCTION_OPEN)
    assert not holds
    assert found["live_rank"] == "undecided, induction step fails"
    assert found["live_bound"] == "undecided"
    assert figures == {"formal_properties": 4, "formal_failed": 3}


def test_reached_violation_fails():
    holds, found, figures = judged(BASE_FAILS, {"prove": "FAIL", "cover": "PASS"}, INDUCTION_OPEN)
    assert not holds
    assert found["lock_steady"] == "failed"
    assert figures["formal_failed"] == 3


def test_proved_rows_of_a_task_that_did_not_pass_count_as_undecided():
    for status in ("UNKNOWN", "ERROR", "TIMEOUT", "without status"):
        holds, found, figures = judged(PROVED, {"prove": status, "cover": "PASS"})
        assert not holds
        assert figures["formal_failed"] == 3
        assert found["lock_rises"] == "reached"


def test_unreached_cover_fails():
    table = PROVED.replace("COVER,PASS,proof_cover/engine_0/trace1.vcd,50", "COVER,FAIL,,60")
    holds, found, figures = judged(table, {"prove": "PASS", "cover": "FAIL"})
    assert not holds
    assert found["lock_rises"] == "unreached"
    assert figures["formal_failed"] == 1


def test_unknown_status_word_is_undecided():
    holds, found, figures = judged(PROVED.replace("ASSERT,PASS", "ASSERT,PENDING", 1))
    assert not holds
    assert found["live_bound"] == "undecided, status PENDING"
    assert figures["formal_failed"] == 1


def test_missing_property_row_is_undecided():
    table = "".join(line for line in PROVED.splitlines(keepends=True) if ".lock_steady," not in line)
    holds, found, figures = judged(table)
    assert not holds
    assert found["lock_steady"] == "undecided, no status"
    assert figures["formal_failed"] == 1


def test_no_status_table_leaves_every_property_undecided():
    holds, found, figures = formal_bench.judge(EXPECTED, {}, {}, None)
    assert not holds
    assert figures == {"formal_properties": 4, "formal_failed": 4}


def test_proof_without_a_closed_induction_does_not_pass():
    holds, _, figures = judged(PROVED, log=INDUCTION_OPEN)
    assert not holds
    assert "formal_depth" not in figures
    assert formal_bench.induction_depth("") is None


def test_latest_row_of_a_property_wins():
    table = PROVED + "30.00,prove,prove,engine_0,mdll_ctrl_live_clock.live.live_bound,x,ASSERT,UNKNOWN,,4\n"
    assert formal_bench.property_rows(table)[("prove", "live_bound")]["status"] == "UNKNOWN"


def test_garbled_status_table_is_an_error():
    with pytest.raises(BenchError):
        formal_bench.property_rows("")
    with pytest.raises(BenchError):
        formal_bench.property_rows("Traceback (most recent call last):\n  File \"/usr/local/bin/sby\"\n")
    with pytest.raises(BenchError):
        formal_bench.property_rows(HEADER + "22.97,prove,prove,task_status,x.live_bound\n")
    with pytest.raises(BenchError):
        formal_bench.property_rows(HEADER + "soon,prove,prove,task_status,x.live_bound,y,ASSERT,PASS,,\n")


def test_task_status_file():
    assert formal_bench.task_status("PASS 0 22\n") == "PASS"
    assert formal_bench.task_status("UNKNOWN 4 0\n") == "UNKNOWN"
    for text in ("", "\n", "passed\n", "DONE (PASS, rc=0)\n"):
        with pytest.raises(BenchError):
            formal_bench.task_status(text)


def test_run_folder_without_any_result_fails(tmp_path):
    statuses, rows, depth = formal_bench.results(tmp_path)
    holds, _, figures = formal_bench.judge(EXPECTED, statuses, rows, depth)
    assert not holds
    assert statuses == {"prove": "without status", "cover": "without status"}
    assert figures["formal_failed"] == len(EXPECTED)


# The watchdog never expires, so a fine loop that never locks runs for ever
WATCHDOG_EXPIRY = "watchdog_count >= 9'(WATCHDOG - 1)"


def test_proof_fails_without_the_watchdog(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = rtl / "mdll_ctrl.sv"
    text = source.read_text()
    assert text.count(WATCHDOG_EXPIRY) == 1
    source.write_text(text.replace(WATCHDOG_EXPIRY, WATCHDOG_EXPIRY + " && 1'b0"))

    done = subprocess.run([sys.executable, "-m", "mdll.formal_bench", "--folder", str(tmp_path / "run"),
                           "--rtl", str(rtl)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert done.returncode != 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert int(figures["formal_failed"]) >= 1
    assert "formal_depth" not in figures
    assert re.search(r"(?m)^FAIL live_bound \(undecided", done.stdout), done.stdout
    # The solver names one broken helper of live_bound, either one
    broken = re.findall(r"(?m)^FAIL (\w+) \(undecided, induction step fails\)$", done.stdout)
    assert len(broken) == 1 and broken[0] in ("live_rank", "watchdog_range"), done.stdout
    assert re.search(r"(?m)^PASS lock_steady ", done.stdout) is None


def test_time_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(formal_bench, "TIMEOUT_S", 1)
    assert not formal_bench.run(tmp_path, ROOT / "rtl")
    output = capsys.readouterr()
    assert "sby stopped after 1 s" in output.err
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", output.out))
    assert figures["formal_failed"] == figures["formal_properties"]
