"""mdll_ctrl through the stock OpenROAD flow on asap7, timed at the slow and fast corners."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from mdll.bench import BenchError, children_cpu
from mdll.logic_bench import reset_test

ROOT = pathlib.Path(__file__).resolve().parents[1]
STAGES = "asap7/mdll_ctrl/base"
CORNERS = ("slow", "fast")
# The kit ships its Verilog cell models for the RVT cells only. The LVT cells have the same
# functions under another suffix.
CELL_MODELS = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v")
NETLISTS = {"synth": "1_2_yosys.v", "routed": "6_final.v"}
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


def logic_power(report):
    """Total power of the routed logic at each corner in mW, from the finish report's report_power
    (OpenSTA's vectorless activity at the constrained clock)."""
    section = re.search(r"(?ms)^finish report_power\n-+\n(.*?)(?:^=+$|\Z)", report)
    if section is None:
        raise BenchError("the finish report has no report_power")
    found = {}
    for corner, table in re.findall(r"(?ms)^Corner: (\w+)\n(.*?)(?=^Corner: |\Z)", section[1]):
        total = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+([\d.eE+-]+)\s", table)
        if total is None:
            raise BenchError(f"no total power at the {corner} corner")
        found[corner] = float(total[1]) * 1e3
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"no power at the {', '.join(missing)} corner")
    return found


def figures(build):
    """Every figure of the bench from the flow's logs and reports under build."""
    logs = build / "logs" / STAGES
    reports = build / "reports" / STAGES
    try:
        found = {"router_violations": router_violations((logs / "5_2_route.log").read_text())}
        timed = {corner: corner_timing((reports / f"7_time_{corner}.rpt").read_text()) for corner in CORNERS}
        power = logic_power((reports / "6_finish.rpt").read_text())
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
    for corner in CORNERS:
        found[f"logic_power_{corner}_mw"] = power[corner]
    return found


def lvt_models(folder):
    """The kit's cell models renamed to the LVT cells that the flow maps to."""
    stdcells = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "verilog" / "stdcell"
    models = folder / "cell_models"
    models.mkdir(exist_ok=True)
    written = []
    for name in CELL_MODELS:
        try:
            text = (stdcells / name).read_text()
        except FileNotFoundError:
            raise BenchError(f"no cell models {stdcells / name}") from None
        renamed = re.sub(r"_ASAP7_75t_R\b", "_ASAP7_75t_L", text)
        if renamed == text:
            raise BenchError(f"{name} names no _ASAP7_75t_R cell")
        written.append(models / name.replace("_RVT_", "_LVT_"))
        written[-1].write_text(renamed)
    return written


def gate_reset(build, folder):
    """Failed checks of the reset testbench on the synthesised and the routed netlist, zero delay."""
    results = build / "results" / STAGES
    models = lvt_models(folder)
    found = {}
    for stage, name in NETLISTS.items():
        netlist = results / name
        if not netlist.is_file():
            raise BenchError(f"no {netlist}")
        try:
            outcome = reset_test(folder, [*models, netlist], name=f"reset_{stage}")
        except RuntimeError as error:
            raise BenchError(f"{stage} netlist: {error}") from None
        found[f"{stage}_reset_failed"] = outcome["failed"]
        found[f"{stage}_reset_unknowns"] = outcome["unknowns"]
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
    found = {}
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow bench: the flow stopped with exit {done.returncode}, log in {log}", file=sys.stderr)
    else:
        try:
            found = figures(build)
            found.update(gate_reset(build, folder))
        except BenchError as error:
            print(f"flow bench: {error}", file=sys.stderr)
            found = {}
    print(f"cpu_s = {children_cpu():.1f}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0 if found else 1


if __name__ == "__main__":
    sys.exit(main())
