"""Jobs of the model runs and the cocotb test that runs a job file through the logic (mdll_ctrl)."""

import json
import math
import os

import cocotb

from mdll import model, model_runs
from mdll.logic_cases import CASES, Harness, job_relock, locked


# Jobs for the model figures
async def job_cold(dut, params, job):
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset()
    cycles = await bench.run_until(locked, job["limit"])
    last = bench.trace[-1]
    return {"cycles": cycles, "band": last["band"], "fine": last["fine"], "cal_fail": last["cal_fail"]}


async def self_refresh_relock(bench, ref_mhz, flip, limit):
    """Self-refresh entry, REF moved while the ring is off, then the exit: REF cycles from the exit to LOCK."""
    bench.inputs["sr_req"] = 1
    await bench.run(12)
    bench.set_ref_mhz(ref_mhz)
    await bench.run(8)
    bench.inputs["sr_req"] = 0
    if flip:
        bench.flip_decisions = {bench.decisions}
    return await bench.until(locked, limit)


async def job_rail_relock(dut, params, job):
    """Cold lock, a self-refresh whose exit moves the lock point near a rail, then the relock under test:
    another self-refresh with REF moved by the job's offset. The logic keeps the carry it measured."""
    bench = Harness(dut, params, job["cold_mhz"])
    await bench.start()
    await bench.reset()
    if await bench.run_until(locked, job["cold_limit"]) is None:
        return {"cycles": None, "stage": "cold lock", "hops": []}
    await bench.run(8)
    if await self_refresh_relock(bench, job["held_mhz"], False, job["cold_limit"]) is None:
        return {"cycles": None, "stage": "move to the held code", "hops": []}
    await bench.run(8)
    held = bench.trace[-1]
    start = len(bench.trace)
    cycles = await self_refresh_relock(bench, job["ref_mhz"], job.get("flip"), job["limit"])
    after = bench.trace[start:]
    hops = [{"band": new["band"], "fine": new["fine"], "left_band": old["band"], "left_fine": old["fine"]}
            for old, new in zip(after, after[1:]) if new["band"] != old["band"] and not new["force_edge"]]
    return {"cycles": cycles, "held_band": held["band"], "held_fine": held["fine"], "hops": hops,
            "band": bench.trace[-1]["band"], "fine": bench.trace[-1]["fine"]}


async def job_rail_quarter(dut, params, job):
    """Restore at a held code whose balance lies near a rail: REF cycles to LOCK, a hop or CAL_FAIL."""
    bench = Harness(dut, params, job["ref_mhz"])
    bench.flip_decisions = set(job["flip"])
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    for count in range(1, job["limit"] + 1):
        record = await bench.cycle()
        end = model_runs.sequence_end(bench.trace[-2], record)
        if end:
            return {"cycles": count, "end": end, "band": record["band"], "fine": record["fine"]}
    return {"cycles": None, "end": None, "band": record["band"], "fine": record["fine"]}


async def job_settle(dut, params, job):
    """Restore from preset codes, move REF by phase_ps once the ring runs, then LOCK and hold."""
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    launched = await bench.until(lambda record: record["reload"] and not record["force_edge"], job["limit"])
    if launched is None:
        return {"lock_cycles": None, "trace": []}
    bench.ref_phase_ps = job["phase_ps"]
    cycles = await bench.run_until(locked, job["limit"])
    if cycles is not None:
        await bench.run(job["hold"])
    trace = [{name: record[name] for name in ("lock", "fine", "band", "error_ps", "early", "miss", "passed")}
             for record in bench.trace[bench.trace_start:]]
    return {"lock_cycles": cycles, "trace": trace}


async def job_phase_step(dut, params, job):
    """Lock at the given codes, then move every later REF edge by step_ps."""
    ref_mhz = model.ref_mhz_for_code(params, job["band"], job["target"])
    bench = Harness(dut, params, ref_mhz)
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    cycles = await bench.run_until(locked, job["limit"])
    await bench.run(job["hold"])
    before = [record["error_ps"] for record in bench.trace[-job["hold"]:]]
    bench.ref_phase_ps = job["step_ps"]
    after = await bench.run(job["cycles"])
    return {"lock_cycles": cycles, "before": before,
            "errors": [record["error_ps"] for record in after],
            "ring_edges": [list(bench.loop.history[-len(after) + index].ring_edges_ps())
                           for index in range(len(after))]}


async def job_modulation(dut, params, job):
    """Lock, then modulate the REF phase sinusoidally and keep the ring period of every cycle."""
    ref_mhz = model.ref_mhz_for_code(params, job["band"], job["target"])
    bench = Harness(dut, params, ref_mhz)
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    cycles = await bench.run_until(locked, job["limit"])
    results = []
    for bin_index in job["bins"]:
        await bench.run(job["settle"])
        periods, phases = [], []
        # Phase amplitude that gives the same REF period swing at every bin
        amplitude = job["swing_ps"] / (2 * math.sin(math.pi * bin_index / job["length"]))
        for index in range(job["length"]):
            phase = amplitude * math.sin(2 * math.pi * bin_index * index / job["length"])
            bench.ref_phase_ps = phase
            periods.append((await bench.cycle())["period_ps"])
            phases.append(phase)
        results.append({"bin": bin_index, "periods": periods, "phases": phases})
        bench.ref_phase_ps = 0.0
    return {"lock_cycles": cycles, "ref_mhz": ref_mhz, "runs": results}


JOBS = {"cold": job_cold, "relock": job_relock, "rail_exit": job_rail_relock, "rail_quarter": job_rail_quarter,
        "settle": job_settle, "phase_step": job_phase_step, "modulation": job_modulation}


@cocotb.test()
async def run_jobs(dut):
    """Run every job of the job file in turn, each from its own reset, and write their results."""
    # A logic case under a model job's kind would silently replace that job
    shared = sorted(JOBS.keys() & CASES.keys())
    if shared:
        raise RuntimeError(f"kinds {shared} name both a model job and a logic case")
    jobs = json.loads(open(os.environ["MDLL_JOBS"]).read())
    params = model.load_params(jobs["params"])
    handlers = dict(JOBS, **CASES)
    results = []
    for job in jobs["jobs"]:
        outcome = await handlers[job["kind"]](dut, params, job)
        if job.get("trace"):
            outcome["trace"] = Harness.latest.trace
        results.append({"job": job, "result": outcome})
    with open(os.environ["MDLL_RESULTS"], "w") as stream:
        json.dump(results, stream)
