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
