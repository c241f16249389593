"""Self-checking bench of the logic, closed around the edge-time model under cocotb and Icarus."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

from mdll import model, model_runs
from mdll.logic_cases import case_jobs

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_tt.json"
RESET_BENCH = ROOT / "tests" / "rtl" / "mdll_ctrl_reset_tb.sv"


# Reset test
def reset_result(output):
    """Unknown samples, passed and failed checks from the reset testbench's printout."""
    unknowns = re.findall(r"(?m)^reset_unknowns = (\d+)\s*$", output)
    tally = re.findall(r"(?m)^(\d+) passed, (\d+) failed\s*$", output)
    if len(unknowns) != 1 or len(tally) != 1:
        raise RuntimeError("reset testbench printed no reset_unknowns line or no tally")
    passed, failed = map(int, tally[0])
    if passed + failed == 0:
        raise RuntimeError("reset testbench ran no check")
    return {"unknowns": int(unknowns[0]), "passed": passed, "failed": failed}


def reset_test(folder, sources, name="reset_tb"):
    """The reset testbench on the given design sources (RTL, or a netlist with its cell models)."""
    folder = pathlib.Path(folder).resolve()
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "mdll_ctrl_reset_tb",
                               *map(str, sources), str(RESET_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"reset testbench did not compile: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return reset_result(done.stdout)


def reset_unknowns(folder, rtl_dir=None):
    sources = sorted(pathlib.Path(rtl_dir or ROOT / "rtl").glob("*.sv"))
    return reset_test(folder, sources)["unknowns"]


def run(folder, params_path=PARAMS, rtl_dir=None, only=None):
    params = model.load_params(params_path)
    jobs = [job for job in case_jobs(params) if not only or job["name"].startswith(only)]
    if not jobs:
        raise RuntimeError(f"no case starts with {only!r}")
    results = model_runs.simulate(params_path, folder, jobs, rtl_dir, name="logic")
    failures = 0
    for job, result in zip(jobs, results):
        word = "PASS" if result["passed"] else "FAIL"
        failures += not result["passed"]
        missed = "; ".join(f"{item['name']}: {item['detail']}" for item in result["checks"] if not item["ok"])
        print(f"{word} {job['name']}" + (f" ({missed})" if missed else ""))
    return len(jobs), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", help="run only the cases whose name starts with this")
    parser.add_argument("--check", action="store_true", help="exit 1 when a case fails")
    args = parser.parse_args(argv)

    status = 0
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(args.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            cases, failures = run(folder, args.params, only=args.only)
            print(f"cases = {cases}")
            print(f"failures = {failures}")
            if args.check and failures:
                status = 1
        except Exception as error:
            print(f"logic bench: {error}", file=sys.stderr)
            status = 1
        try:
            print(f"reset_unknowns = {reset_unknowns(folder)}")
        except Exception as error:
            print(f"logic bench: {error}", file=sys.stderr)
            status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
