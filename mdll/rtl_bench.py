"""Logic testbenches under Icarus, with their cases printed as figures for sign-off."""

import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = {
    "relock_slower": "relock, ring slower",
    "relock_faster": "relock, ring faster",
    "slow_ring_no_lock": "ring 70% slow",
}
# Figures that hold 1 when every case of the group passed
GROUPS = {
    "rail_hop": "rail hop",
    "band_search": "cold lock",
}


class BenchError(Exception):
    pass


def figures(log):
    """Figures from the output of tests/rtl/run.sh; a missing bench, summary or case is an error."""
    results = re.findall(r"(?m)^(PASS|FAIL) (.+?)\s{2,}", log)
    summaries = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", log)
    benches = re.findall(r"(?m)^== (\S+)$", log)
    unknowns = re.findall(r"(?m)^reset_unknowns = (\d+)$", log)
    if not results or not benches or len(summaries) != len(benches) or len(unknowns) != 1:
        raise BenchError("a testbench printed no case, summary or reset line")
    verdict = {name.strip(): word == "PASS" for word, name in results}
    missing = [name for name in CASES.values() if name not in verdict]
    if missing:
        raise BenchError(f"cases not run: {missing}")
    found = {
        "rtl_cases": len(results),
        "rtl_failed": sum(int(failed) for _, failed in summaries),
        "reset_unknowns": int(unknowns[0]),
        "slewing_locked": sum(not passed for name, passed in verdict.items() if name.startswith("slewing code")),
    }
    found.update({figure: int(verdict[name]) for figure, name in CASES.items()})
    for figure, prefix in GROUPS.items():
        group = [passed for name, passed in verdict.items() if name.startswith(prefix)]
        if not group:
            raise BenchError(f"no case starting with {prefix!r}")
        found[figure] = int(all(group))
    return found


def main():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run.sh")], capture_output=True, text=True)
    try:
        found = figures(done.stdout)
    except BenchError as error:
        print(f"rtl bench: {error} (exit {done.returncode})", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
