"""SymbiYosys proof that every sequence of mdll_ctrl ends and that LOCK never rises while the fine code slews."""

import argparse
import csv
import io
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import tempfile

from mdll.bench import BenchError, children_cpu

ROOT = pathlib.Path(__file__).resolve().parents[1]
FORMAL = ROOT / "formal"
HARNESS = "mdll_ctrl_live.sv"
JOB = "mdll_ctrl_live.sby"
TASKS = {"assert": "prove", "cover": "cover"}
TOOLS = ("sby", "yosys", "yosys-smtbmc", "yices-smt2")
TASK_STATUSES = ("PASS", "FAIL", "UNKNOWN", "ERROR", "TIMEOUT")
HOLDS = ("proved", "reached")

# Each sby task stops itself at 240 s. This limit catches a hang outside the solvers.
TIMEOUT_S = 270


# Result reader
def expected_properties(harness):
    """Labelled assertions and covers of the harness, name to kind."""
    found = re.findall(r"(?m)^\s*(\w+)\s*:\s*(assert|cover)\s*\(", harness)
    names = [name for name, _ in found]
    if not found or "assert" not in {kind for _, kind in found}:
        raise BenchError("the harness has no labelled assertion")
    if len(set(names)) != len(names):
        raise BenchError("two properties of the harness share a label")
    return dict(found)


def task_status(text):
    """Verdict of one sby task from the first word of its status file."""
    words = text.split()
    if not words or words[0] not in TASK_STATUSES:
        raise BenchError(f"unreadable task status {text.strip()[:40]!r}")
    return words[0]


def property_rows(text):
    """Latest row of every property and task from sby --statusfmt csv, keyed by task and label."""
    reader = csv.DictReader(io.StringIO(text))
    needed = ("time", "task_name", "name", "kind", "status", "trace")
    if reader.fieldnames is None or any(field not in reader.fieldnames for field in needed):
        raise BenchError("the status table has no header")
    rows = {}
    for row in reader:
        if None in row or any(row[field] is None for field in needed):
            raise BenchError(f"garbled status row {row}")
        try:
            time = float(row["time"])
        except ValueError:
            raise BenchError(f"status row without a time: {row}") from None
        key = (row["task_name"], row["name"].rsplit(".", 1)[-1])
        if key not in rows or time >= float(rows[key]["time"]):
            rows[key] = row
    return rows


def induction_depth(log):
    """Steps of the induction that closed (two to a REF cycle), from smtbmc's induction log, or None."""
    steps = [int(step) for step in re.findall(r"(?m)Trying induction in step (\d+)\.\.$", log)]
    if not steps or "Temporal induction successful." not in log:
        return None
    return steps[0] - steps[-1]


def verdict(kind, row):
    if row is None:
        return "undecided, no status"
    status, trace = row["status"], row["trace"]
    if kind == "cover":
        return "reached" if status == "PASS" else "unreached"
    if status == "PASS":
        return "proved"
    if status == "FAIL":
        # sby marks an assertion that breaks the induction step FAIL too, though no reachable
        # trace breaks it
        return "undecided, induction step fails" if "induct" in pathlib.Path(trace).name else "failed"
    if status == "UNKNOWN":
        return "undecided"
    return f"undecided, status {status}"


def judge(expected, statuses, rows, depth):
    """Verdict of every property, the figures, and whether the proof holds as a whole.

    The assertions are proved together, so a prove task that did not pass leaves none proved.
    """
    found = {}
    for name, kind in expected.items():
        task = TASKS[kind]
        found[name] = verdict(kind, rows.get((task, name)))
        if kind == "assert" and found[name] == "proved" and statuses.get(task) != "PASS":
            found[name] = f"undecided, prove task {statuses.get(task, 'without status')}"
    failed = sum(result not in HOLDS for result in found.values())
    figures = {"formal_properties": len(found), "formal_failed": failed}
    if depth is not None:
        figures["formal_depth"] = depth
    holds = failed == 0 and depth is not None and all(statuses.get(task) == "PASS" for task in TASKS.values())
    return holds, found, figures


# Proof run
def stage(folder, rtl_dir):
    """Harness, job and design sources in the run folder, laid out as formal/ and rtl/ as the job expects."""
    for name in ("formal", "rtl", "proof", "proof_prove", "proof_cover"):
        shutil.rmtree(folder / name, ignore_errors=True)
    (folder / "formal").mkdir(parents=True)
    (folder / "rtl").mkdir()
    for name in (HARNESS, JOB):
        shutil.copy(FORMAL / name, folder / "formal" / name)
    sources = sorted(pathlib.Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise BenchError(f"no design source in {rtl_dir}")
    for source in sources:
        shutil.copy(source, folder / "rtl" / source.name)


def run_sby(folder):
    """Run both tasks of the job, and return sby's exit code."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")

    # Yosys's abc hangs when TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(folder / "sby.log", "w") as log:
        process = subprocess.Popen(["sby", "-f", "--prefix", str(folder / "proof"), JOB], cwd=folder / "formal",
                                   stdout=log, stderr=subprocess.STDOUT, env=environment, start_new_session=True)
        try:
            return process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            pass

        # sby runs every tool in a process group of its own, and stops them all on SIGTERM
        process.terminate()
        try:
            process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        raise BenchError(f"sby stopped after {TIMEOUT_S} s, log in {folder / 'sby.log'}")


def read_text(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError:
        return None


def results(folder):
    """Task statuses, property rows and induction depth of the run in FOLDER, as far as they exist."""
    statuses = {}
    for task in TASKS.values():
        text = read_text(folder / f"proof_{task}" / "status")
        try:
            statuses[task] = task_status(text) if text is not None else "without status"
        except BenchError as error:
            print(f"formal bench: {task}: {error}", file=sys.stderr)
            statuses[task] = "unreadable"

    rows = {}
    try:
        table = subprocess.run(["sby", "--statusfmt", "csv", "--latest", str(folder / "proof_prove")],
                               capture_output=True, text=True)
        (folder / "properties.csv").write_text(table.stdout)
        if table.returncode:
            raise BenchError(f"no status table ({table.stderr.strip()[:200]})")
        rows = property_rows(table.stdout)
    except (BenchError, OSError) as error:
        print(f"formal bench: {error}", file=sys.stderr)

    log = read_text(folder / "proof_prove" / "engine_0" / "logfile_induction.txt")
    depth = induction_depth(log) if log is not None else None
    return statuses, rows, depth


def run(folder, rtl_dir):
    """Prove the harness on the sources in RTL_DIR inside FOLDER, and print the verdicts and figures.

    Returns True only when every property holds.
    """
    folder = pathlib.Path(folder).resolve()
    expected = expected_properties((FORMAL / HARNESS).read_text())
    stage(folder, rtl_dir)
    try:
        code = run_sby(folder)
    except BenchError as error:
        print(f"formal bench: {error}", file=sys.stderr)
        code = None
    statuses, rows, depth = results(folder)
    holds, found, figures = judge(expected, statuses, rows, depth)

    for name, result in found.items():
        word = "PASS" if result in HOLDS else "FAIL"
        print(f"{word} {name} ({result})")
        trace = rows.get((TASKS[expected[name]], name), {}).get("trace")
        if word == "FAIL" and trace:
            print(f"formal bench: {name}: trace {trace}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")

    if code is None:
        return False
    if code != 0:
        print(f"formal bench: sby exit {code}, tasks {statuses}, log in {folder / 'sby.log'}", file=sys.stderr)
        return False
    return holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder, a temporary one by default")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the design sources")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        try:
            holds = run(args.folder or scratch, args.rtl)
        except (BenchError, OSError) as error:
            print(f"formal bench: {error}", file=sys.stderr)
            holds = False
    print(f"cpu_s = {children_cpu():.1f}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
