import subprocess
import sys

import pytest

from mdll import cocotb_loop, logic_bench, logic_cases, model

ROOT = logic_bench.ROOT


@pytest.fixture(scope="module")
def jobs():
    return logic_cases.case_jobs(model.load_params(logic_bench.PARAMS))


@pytest.mark.parametrize("first", ["mdll.logic_cases", "mdll.cocotb_loop", "mdll.logic_bench"])
def test_each_module_imports_first_in_a_fresh_interpreter(first):
    others = [name for name in ("mdll.logic_cases", "mdll.cocotb_loop", "mdll.logic_bench") if name != first]
    done = subprocess.run([sys.executable, "-c", f"import {first}; import {others[0]}; import {others[1]}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_cases_do_not_import_the_job_runner():
    source = (ROOT / "mdll" / "logic_cases.py").read_text()
    assert "cocotb_loop" not in source and "logic_bench" not in source


def test_model_jobs_and_logic_cases_keep_their_own_kinds():
    assert not cocotb_loop.JOBS.keys() & logic_cases.CASES.keys()


def test_every_case_has_a_handler_and_its_own_name(jobs):
    names = [job["name"] for job in jobs]
    assert len(names) == len(set(names))
    assert all(job["kind"] in logic_cases.CASES for job in jobs)


def test_fault_cases_are_in_the_list(jobs):
    names = [job["name"] for job in jobs]
    assert any(name.startswith("ring 70% slow") for name in names)


def linear_params(window_open_ps=62.5):
    """Band b at 200 + 10 b ps a ring period at fine 0, 0.25 ps a fine code."""
    fine0 = [200.0 + 10 * band for band in range(32)]
    return model.check_params({
        "corner": "tt", "wscale": 1.0, "vdd": 0.7,
        "ring_ghz_fine0": [1000.0 / period for period in fine0],
        "ring_ghz_fine127": [1000.0 / (period + 127 * 0.25) for period in fine0],
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.0,
        "detector_offset_ps": 0.0, "reload_error_ps": 0.0, "reload_carry": 0.0,
        "window_open_ps": window_open_ps, "window_close_ps": 80.0, "source": "test"})


def test_passed_codes_where_the_window_opens_in_the_high_half_and_closes_in_the_low():
    # At 300 MHz, with the window opening 0.2 of a period before the eighth edge, PASSED needs
    # 1666.7 + 0.1 T < 8 T < 1666.7 + 0.2 T, so a ring period between 210.97 and 213.68 ps: codes 44 to 54
    assert logic_cases.passed_codes(linear_params(), 0, 300.0) == list(range(44, 55))
    # A window opening twice as early moves both ends, 7.8 T > 1666.7 and 7.6 T < 1666.7: codes 55 to 77
    assert logic_cases.passed_codes(linear_params(125.0), 0, 300.0) == list(range(55, 78))


def test_no_passed_code_far_from_twice_fast():
    assert logic_cases.passed_codes(linear_params(), 5, 300.0) == []
    assert logic_cases.passed_codes(linear_params(), 0, 400.0) == []


def test_passed_case_starts_inside_the_passed_codes(jobs):
    params = model.load_params(logic_bench.PARAMS)
    job = next(job for job in jobs if job["kind"] == "passed_fast")
    assert job["fine"] in logic_cases.passed_codes(params, job["band"], job["ref_mhz"])


def test_rail_quarter_cases_cover_both_rails_and_both_first_votes(jobs):
    quarter = [job for job in jobs if job["kind"] == "rail_quarter_case"]
    assert sorted(job["ref_mhz"] for job in quarter) == sorted(set(job["ref_mhz"] for job in quarter))
    assert len(quarter) == 10
    assert {(job["fine"], bool(job["flip"])) for job in quarter} >= {(119, False), (119, True), (126, False),
                                                                      (126, True), (8, False), (8, True),
                                                                      (1, False), (1, True)}
    assert all(job["hop"] == (1 if job["fine"] > 64 else -1) for job in quarter)
