import pathlib
import subprocess

import pytest

from mdll.rtl_bench import BenchError, figures

ROOT = pathlib.Path(__file__).resolve().parents[1]

LOG = """== mdll_ctrl_reset_tb
PASS reset                    0 unknown samples
reset_unknowns = 0
1 passed, 0 failed
== mdll_ctrl_loop_tb
PASS ring 70% slow            misses 150
FAIL slewing code -0.3        fine 55 to band 16 fine 25
PASS slewing code +0.6        fine 77 to band 17 fine 53
FAIL relock, ring slower      first lock 29
PASS relock, ring faster      first lock 29
PASS rail hop up in lock      lock at 21
FAIL rail hop down in lock    lock at 21
PASS cold lock band 13        lock at 168
3 passed, 2 failed
"""


def test_logic_testbenches_pass_under_icarus():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run.sh")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "FAIL" not in done.stdout


def test_figures_count_failures_and_cases():
    found = figures(LOG)
    assert found["rtl_cases"] == 9
    assert found["rtl_failed"] == 2
    assert found["slewing_locked"] == 1
    assert found["relock_slower"] == 0
    assert found["relock_faster"] == 1
    assert found["slow_ring_no_lock"] == 1
    assert found["reset_unknowns"] == 0
    assert found["rail_hop"] == 0
    assert found["band_search"] == 1


def test_figures_read_unknowns():
    assert figures(LOG.replace("reset_unknowns = 0", "reset_unknowns = 3"))["reset_unknowns"] == 3


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("3 passed, 2 failed\n", ""),
    lambda log: log.replace("reset_unknowns = 0\n", ""),
    lambda log: log.replace("PASS ring 70% slow            misses 150\n", ""),
    lambda log: "",
    lambda log: log.replace("passed", "pased"),
    lambda log: log.replace("PASS cold lock band 13        lock at 168\n", ""),
])
def test_figures_refuse_a_garbled_log(garble):
    with pytest.raises(BenchError):
        figures(garble(LOG))
