"""The logic (mdll_ctrl) closed around the edge-time model under cocotb, one REF cycle at a time."""

import json
import math
import os

import cocotb
from cocotb.triggers import Timer

from mdll import model

SETTLE_PS = 20
REG_IDLE = {"reg_wr": 0, "reg_rd": 0, "reg_addr": 0, "reg_wdata": 0}
OUTPUTS = ("band", "fine", "dcc", "chop", "force_ring", "ring_en", "bias_en", "bias",
           "lock", "ready", "cal_fail", "lol", "reg_err", "reg_rdata")


class DutyModel:
    """Duty detector seen by the duty loop: output duty rises with the DCC code."""

    def __init__(self, centre_code=13.4, pct_per_code=0.4, offset_pct=0.6):
        self.centre_code = centre_code
        self.pct_per_code = pct_per_code
        self.offset_pct = offset_pct

    def duty_pct(self, code):
        return 50.0 + (code - self.centre_code) * self.pct_per_code

    def high(self, code, chop):
        above = self.duty_pct(code) - 50.0
        return int((-above if chop else above) + self.offset_pct > 0)


class Harness:
    """Drives REF, the detector flags and HIGH, and keeps a per-cycle trace."""

    latest = None

    def __init__(self, dut, params, ref_mhz):
        self.dut = dut
        self.params = params
        self.ref_period_ps = 1e6 / ref_mhz
        self.ref_phase_ps = 0.0
        self.ref_ps = 0.0
        self.loop = model.EdgeLoop(params)
        self.duty = DutyModel()
        self.force = 1
        self.trace = []
        self.inputs = {"sr_req": 0, "restore": 0, "restore_band": 0, "restore_fine": 0, **REG_IDLE}
        self.flip_decisions = set()
        self.vote_pattern = None
        self.decisions = 0
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.trace_start = 0
        Harness.latest = self

    # Simulation helpers
    def set_ref_mhz(self, ref_mhz):
        self.ref_period_ps = 1e6 / ref_mhz

    def read(self, name):
        value = self.handles[name].value
        if not value.is_resolvable:
            return None
        return int(value)

    def apply_inputs(self):
        for name, value in self.inputs.items():
            getattr(self.dut, name).value = value

    async def start(self):
        self.dut.ref_clk.value = 0
        self.dut.rst_n.value = 1
        for name in ("early", "miss", "passed", "high"):
            getattr(self.dut, name).value = 0
        self.apply_inputs()
        await Timer(10, unit="ns")

    async def reset(self, cycles=4, restore=None):
        """Hold rst_n low for some REF cycles and release it while REF is low."""
        if restore is None:
            self.inputs.update(restore=0)
        else:
            self.inputs.update(restore=1, restore_band=restore[0], restore_fine=restore[1])
        self.apply_inputs()
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.cycle(in_reset=True)
        self.dut.rst_n.value = 1
        self.trace_start = len(self.trace)

    async def cycle(self, in_reset=False):
        """One REF period: rising edge, the model's decision, falling edge."""
        period = round(self.ref_period_ps)
        half = period // 2

        self.ref_ps += self.ref_period_ps
        self.dut.ref_clk.value = 1
        await Timer(SETTLE_PS, unit="ps")

        state = {name: self.read(name) for name in OUTPUTS}
        band = state["band"] if state["band"] is not None else 0
        fine = state["fine"] if state["fine"] is not None else 0
        edge = self.loop.edge(self.ref_ps + self.ref_phase_ps, self.force, band, fine)
        early = edge.early
        if edge.decided:
            if self.decisions in self.flip_decisions:
                early = 1 - early
            if self.vote_pattern:
                early = self.vote_pattern[self.decisions % len(self.vote_pattern)]
            self.decisions += 1
        self.dut.early.value = early
        self.dut.miss.value = edge.miss
        self.dut.passed.value = edge.passed
        dcc = state["dcc"] if state["dcc"] is not None else 16
        chop = state["chop"] if state["chop"] is not None else 0
        self.dut.high.value = self.duty.high(dcc, chop)

        record = dict(state, cycle=len(self.trace), force_edge=self.force, ref_ps=edge.ref_ps,
                      error_ps=edge.error_ps, early=early, miss=edge.miss, passed=edge.passed,
                      decided=edge.decided, reload=edge.reload, period_ps=edge.period_ps,
                      in_reset=in_reset, sr_req=self.inputs["sr_req"])
        self.trace.append(record)

        await Timer(half - SETTLE_PS, unit="ps")
        self.dut.ref_clk.value = 0
        await Timer(SETTLE_PS, unit="ps")
        force = self.read("force_ring")
        self.force = 1 if force is None else force
        self.apply_inputs()
        await Timer(period - half - SETTLE_PS, unit="ps")
        return record

    async def run_until(self, test, limit):
        """Cycles until test(record) holds, counted from the last reset, or None within limit cycles."""
        for _ in range(limit):
            record = await self.cycle()
            if test(record):
                return len(self.trace) - self.trace_start
        return None

    async def until(self, test, limit):
        """Cycles from now until test(record) holds, or None within limit cycles."""
        for count in range(1, limit + 1):
            if test(await self.cycle()):
                return count
        return None

    async def run(self, cycles):
        return [await self.cycle() for _ in range(cycles)]

    async def register(self, write, address, data=0):
        """One register access, held for one REF cycle, and reg_err and data of the cycle after."""
        self.inputs.update(reg_wr=int(write), reg_rd=int(not write), reg_addr=address, reg_wdata=data)
        await self.cycle()
        self.inputs.update(REG_IDLE)
        record = await self.cycle()
        return record["reg_err"], record["reg_rdata"]


def lsb_error_ps(params, band, fine):
    """Reload error moved by one fine code at these codes."""
    return model.RATIO * abs(model.ring_period_ps(params, band, min(fine + 1, model.FINE_MAX))
                             - model.ring_period_ps(params, band, min(fine, model.FINE_MAX - 1)))


def locked(record):
    return record["lock"] == 1


# Jobs for the model figures
async def job_cold(dut, params, job):
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset()
    cycles = await bench.run_until(locked, job["limit"])
    last = bench.trace[-1]
    return {"cycles": cycles, "band": last["band"], "fine": last["fine"], "cal_fail": last["cal_fail"]}


async def job_relock(dut, params, job):
    bench = Harness(dut, params, job["ref_mhz"])
    bench.flip_decisions = set(job.get("flip", []))
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    cycles = await bench.run_until(locked, job["limit"])
    return {"cycles": cycles, "band": bench.trace[-1]["band"], "fine": bench.trace[-1]["fine"]}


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


JOBS = {"cold": job_cold, "relock": job_relock, "rail_exit": job_rail_relock, "settle": job_settle, "phase_step": job_phase_step,
        "modulation": job_modulation}


@cocotb.test()
async def run_jobs(dut):
    """Run every job of the job file in turn, each from its own reset, and write their results."""
    from mdll import logic_bench

    jobs = json.loads(open(os.environ["MDLL_JOBS"]).read())
    params = model.load_params(jobs["params"])
    handlers = dict(JOBS, **logic_bench.CASES)
    results = []
    for job in jobs["jobs"]:
        outcome = await handlers[job["kind"]](dut, params, job)
        if job.get("trace"):
            outcome["trace"] = Harness.latest.trace
        results.append({"job": job, "result": outcome})
    with open(os.environ["MDLL_RESULTS"], "w") as stream:
        json.dump(results, stream)
