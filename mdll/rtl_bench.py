"""Logic testbenches under Icarus, with their cases printed as figures for sign-off."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = {
    "relock_slower": "relock, ring slower",
    "relock_faster": "relock, ring faster",
    "slow_ring_no_lock": "ring 70% slow",
}


def main():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run.sh")], capture_output=True, text=True)
    log = done.stdout
    results = re.findall(r"(?m)^(PASS|FAIL) (.+?)\s{2,}", log)
    summaries = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", log)
    if not results or len(summaries) != 2:
        print(f"rtl bench: the testbenches printed no case or summary line (exit {done.returncode})", file=sys.stderr)
        return 1
    verdict = {name.strip(): word == "PASS" for word, name in results}
    print(f"rtl_cases = {len(results)}")
    print(f"rtl_failed = {sum(int(failed) for _, failed in summaries)}")
    print(f"slewing_locked = {sum(not passed for name, passed in verdict.items() if name.startswith('slewing code'))}")
    for figure, name in CASES.items():
        if name not in verdict:
            print(f"rtl bench: case {name!r} was not run", file=sys.stderr)
            return 1
        print(f"{figure} = {int(verdict[name])}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
