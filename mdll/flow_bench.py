"""mdll_ctrl through the stock OpenROAD flow on asap7, timed at the slow and fast corners."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from mdll.bench import BenchError, children_cpu

ROOT = pathlib.Path(__file__).resolve().parents[1]
STAGES = "asap7/mdll_ctrl/base"
CORNERS = ("slow", "fast")
# Nanoseconds in one unit of report_units
TIME_UNITS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}


def router_violations(log):
    """Violations left by the detailed router, from its log (5_2_route.log)."""
    if "Complete detail routing." not in log:
        raise BenchError("the detailed router did not finish")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the detailed router's log has no violation count")
    return int(counts[-1])


def corner_timing(report):
    """Worst slack, period and derate from one corner's report of flow/time.tcl, in ns and %.

    Anything that check_setup reports (an unclocked register, a port without delay) is an error,
    because the slack leaves such paths out.
    """
    check = re.search(r"(?ms)^constraint check\n(.*?)^constraint check done$", report)
    unit = re.search(r"(?m)^\s*time (\S+)$", report)
    derate = re.search(r"(?m)^derate early ([\d.]+) late ([\d.]+)$", report)
    period = re.search(r"(?m)^ref_clk\s+([\d.]+)\s+[\d.]+\s+[\d.]+$", report)
    setup = re.search(r"(?m)^worst slack max (-?[\d.]+)$", report)
    hold = re.search(r"(?m)^worst slack min (-?[\d.]+)$", report)
    found = {"constraint check": check, "unit": unit, "derate": derate, "period": period,
             "setup slack": setup, "hold slack": hold}
    missing = [name for name, match in found.items() if match is None]
    if missing:
        raise BenchError(f"timing report without {', '.join(missing)}")
    if check[1].strip():
        raise BenchError(f"check_setup found {check[1].strip().splitlines()[0]}")
    if unit[1] not in TIME_UNITS:
        raise BenchError(f"unknown time unit {unit[1]}")
    scale = TIME_UNITS[unit[1]]
    early, late = float(derate[1]), float(derate[2])
    return {
        "setup_slack_ns": float(setup[1]) * scale,
        "hold_slack_ns": float(hold[1]) * scale,
        "period_ns": float(period[1]) * scale,
        "derate_pct": min(1 - early, late - 1) * 100,
    }


def figures(build):
    """Every figure of the bench from the flow's logs and reports under build."""
    logs = build / "logs" / STAGES
    reports = build / "reports" / STAGES
    try:
        found = {"router_violations": router_violations((logs / "5_2_route.log").read_text())}
        timed = {corner: corner_timing((reports / f"7_time_{corner}.rpt").read_text()) for corner in CORNERS}
    except FileNotFoundError as missing:
        raise BenchError(f"no {missing.filename}") from None
    periods = {round(timing["period_ns"], 6) for timing in timed.values()}
    if len(periods) != 1:
        raise BenchError(f"the corners were timed at different periods {sorted(periods)} ns")
    for corner, timing in timed.items():
        found[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        found[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
    found["period_ns"] = periods.pop()
    found["derate_pct"] = min(timing["derate_pct"] for timing in timed.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder, signoff's by default")
    args = parser.parse_args(argv)
    if not args.folder:
        print("flow bench: give --folder or run it through signoff", file=sys.stderr)
        return 1

    # A fresh build, so that make reuses nothing from an earlier run
    folder = pathlib.Path(args.folder).resolve()
    build = folder / "orfs"
    shutil.rmtree(build, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(build)], stdout=output,
                              stderr=subprocess.STDOUT)
    print(f"cpu_s = {children_cpu():.1f}")
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow bench: the flow stopped with exit {done.returncode}, log in {log}", file=sys.stderr)
        return 1

    try:
        found = figures(build)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
