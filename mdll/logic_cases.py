"""Cases of the logic bench, and the harness that closes the logic around the edge-time model."""

import math

from cocotb.triggers import Timer

from mdll import model, model_runs

COLD_LIMIT_US = 2.0
RELOCK_LIMIT = 50

# Twenty codes from lock is twelve more than the relock cases, at one code a decision
FALSE_REVERSAL_LIMIT = RELOCK_LIMIT + 12
LOL_RUN = 32
LOCK_SPAN = 4
CAL_FAIL_CYCLES = 320
DUTY_LIMIT = 600

# Register map
STATUS, BAND, FINE, CONTROL, BAND_OVERRIDE, FINE_OVERRIDE, BIAS, SETTLE_COLD, SETTLE_EXIT, DCC, \
    DCC_MANUAL, SEQUENCE, CARRY_UP, CARRY_DOWN = range(14)
UNKNOWN_ADDRESS = 0xE
LOL_CLEAR = 0x08
WATCHDOG_EXPIRED, WATCHDOG_FAIL, KNOWN_UP, KNOWN_DOWN = 0x01, 0x02, 0x04, 0x08
# REF cycles in the fine loop before the watchdog expires. CAL_FAIL comes after the settle and two band
# searches (at most 120 cycles each), each followed by a fine loop that the watchdog ends, which may run
# over by the carry measurement (at most 64 cycles and two launches each way).
WATCHDOG = model_runs.controller_constant("WATCHDOG")
MEASURE = model_runs.controller_constant("MEASURE_MAX") + 4
WATCHDOG_FAIL_LIMIT = 16 + 2 * (120 + WATCHDOG + MEASURE)

# Harness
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


async def job_relock(dut, params, job):
    bench = Harness(dut, params, job["ref_mhz"])
    bench.flip_decisions = set(job.get("flip", []))
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    cycles = await bench.run_until(locked, job["limit"])
    return {"cycles": cycles, "band": bench.trace[-1]["band"], "fine": bench.trace[-1]["fine"]}


class Checks:
    def __init__(self):
        self.items = []

    def add(self, name, ok, detail=""):
        self.items.append({"name": name, "ok": bool(ok), "detail": detail})
        return ok

    def result(self, **extra):
        return dict(extra, passed=all(item["ok"] for item in self.items), checks=self.items)


def cold_limit(ref_mhz):
    return int(COLD_LIMIT_US * ref_mhz)


def settled_error(checks, params, records, lsb_count=3):
    """Every locked reload error within a few fine steps of the static reload error."""
    errors = [record["error_ps"] for record in records if record["decided"]]
    worst = max((abs(error - params["reload_error_ps"]) for error in errors), default=math.inf)
    last = records[-1]
    lsb = lsb_error_ps(params, last["band"], last["fine"])
    return checks.add("locked error", worst <= lsb_count * lsb,
                      f"worst {worst:.2f} ps from the static error, {lsb_count} steps {lsb_count * lsb:.2f} ps")


async def lock_cold(bench, checks, ref_mhz):
    await bench.start()
    await bench.reset()
    cycles = await bench.run_until(locked, cold_limit(ref_mhz))
    checks.add("cold lock", cycles is not None,
               f"{cycles} cycles" if cycles else f"no lock in {cold_limit(ref_mhz)} cycles")
    return cycles


# Cases
async def case_cold(dut, params, job):
    """Cold lock from reset with band search, then 32 locked cycles."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    cycles = await lock_cold(bench, checks, job["ref_mhz"])
    if cycles is not None:
        held = await bench.run(32)
        checks.add("lock held", all(record["lock"] == 1 for record in held))
        checks.add("no cal_fail", all(record["cal_fail"] == 0 for record in bench.trace))
        settled_error(checks, params, held)
        if "band" in job:
            checks.add("band", held[-1]["band"] == job["band"],
                       f"band {held[-1]['band']}, expected {job['band']}")
    return checks.result(cycles=cycles)


async def case_duty(dut, params, job):
    """Duty trim after lock: READY follows, and the comparator offset cancels between the chop states."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    if await lock_cold(bench, checks, job["ref_mhz"]) is None:
        return checks.result()
    cycles = await bench.until(lambda record: record["ready"] == 1, DUTY_LIMIT)
    checks.add("ready", cycles is not None, f"{cycles} cycles after lock, limit {DUTY_LIMIT}")
    centre = bench.duty.centre_code
    trim = bench.trace[-1]["dcc"]
    checks.add("trim at 50%", trim is not None and abs(trim - centre) <= 1.5,
               f"DCC {trim}, 50% at {centre}, comparator offset {bench.duty.offset_pct / bench.duty.pct_per_code:.1f} codes")
    checks.add("lock held", all(r["lock"] == 1 for r in bench.trace[-cycles:]) if cycles else False)
    return checks.result(cycles=cycles)


async def case_self_refresh(dut, params, job):
    """Lock, enter self-refresh, move the ring target by the offset, exit and relock from the held codes."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    cycles = await lock_cold(bench, checks, job["ref_mhz"])
    if cycles is None:
        return checks.result()
    await bench.run(8)

    # Entry
    bench.inputs["sr_req"] = 1
    entry = await bench.run(12)
    asleep = entry[-4:]
    checks.add("ring off in self-refresh", all(r["force_ring"] == 1 and r["ring_en"] == 0 and
                                               r["bias_en"] == 0 for r in asleep))
    checks.add("lock low in self-refresh", all(r["lock"] == 0 for r in asleep))
    band, fine = asleep[0]["band"], asleep[0]["fine"]

    # Ring moves while asleep, so the held code is off by the offset
    bench.set_ref_mhz(model.ref_mhz_for_code(params, band, fine - job["offset"] + 0.5))
    sleep = await bench.run(20)
    forced = [r for r in entry + sleep if r["force_edge"]]
    checks.add("codes held", all(r["band"] == band and r["fine"] == fine for r in forced))

    # Exit
    bench.inputs["sr_req"] = 0
    exit_start = len(bench.trace)
    relock = await bench.until(locked, 3 * RELOCK_LIMIT)
    after = bench.trace[exit_start:]
    checks.add("relock", relock is not None and relock <= RELOCK_LIMIT,
               f"{relock} cycles after exit, limit {RELOCK_LIMIT}")
    checks.add("no band search", all(r["band"] == band for r in after))
    return checks.result(cycles=relock)


async def case_relock(dut, params, job):
    """Restart from retained codes through restore, optionally with a wrong first vote."""
    checks = Checks()
    outcome = await job_relock(dut, params, dict(job, limit=3 * job["limit"]))
    cycles = outcome["cycles"]
    checks.add("relock", cycles is not None and cycles <= job["limit"],
               f"{cycles} cycles, limit {job['limit']}")
    checks.add("band held", outcome["band"] == job["band"])
    return checks.result(cycles=cycles)


async def case_cal_fail(dut, params, job):
    """REF outside every band: CAL_FAIL within the bound of the register map, LOCK never."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset()

    # REF cycles from reset release at the reset value of SETTLE_COLD
    limit = CAL_FAIL_CYCLES
    cycles = await bench.run_until(lambda record: record["cal_fail"] == 1, limit)
    await bench.run(64)
    checks.add("cal_fail", cycles is not None, f"{cycles} cycles" if cycles else f"none in {limit} cycles")
    checks.add("never lock", all(record["lock"] == 0 for record in bench.trace))
    checks.add("cal_fail held", bench.trace[-1]["cal_fail"] == 1)
    return checks.result(cycles=cycles)


async def case_sleep_in_search(dut, params, job):
    """Self-refresh requested during band search, then a normal lock after the exit."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset()
    await bench.run(job["enter_after"])
    bench.inputs["sr_req"] = 1
    sleep = await bench.run(30)
    held = sleep[8:]
    checks.add("ring off in self-refresh", all(r["force_ring"] == 1 and r["ring_en"] == 0 for r in held))
    checks.add("codes held", len({(r["band"], r["fine"]) for r in held}) == 1)
    bench.inputs["sr_req"] = 0
    limit = cold_limit(job["ref_mhz"])
    cycles = await bench.until(locked, limit)
    checks.add("lock after exit", cycles is not None, f"{cycles} cycles, limit {limit}")
    checks.add("no cal_fail", all(r["cal_fail"] == 0 for r in bench.trace))
    return checks.result(cycles=cycles)


async def case_reset_in_lock(dut, params, job):
    """Reset while locked: FORCE high, LOCK low and no unknown output, then a fresh cold lock."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    if await lock_cold(bench, checks, job["ref_mhz"]) is None:
        return checks.result()
    await bench.run(8)
    start = len(bench.trace)
    await bench.reset(cycles=3)
    during = bench.trace[start:]
    checks.add("no unknown output in reset", all(None not in (r[name] for name in
                                                   ("band", "fine", "force_ring", "lock", "lol", "cal_fail"))
                                                   for r in during))
    checks.add("FORCE and no LOCK in reset", all(r["force_ring"] == 1 and r["lock"] == 0 for r in during[1:]))
    cycles = await bench.run_until(locked, cold_limit(job["ref_mhz"]))
    checks.add("cold lock after reset", cycles is not None, f"{cycles} cycles")
    return checks.result(cycles=cycles)


async def case_registers(dut, params, job):
    """Register traffic in lock: legal writes take, refused writes raise reg_err and change nothing."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    if await lock_cold(bench, checks, job["ref_mhz"]) is None:
        return checks.result()
    start = len(bench.trace)

    async def snapshot():
        values = {}
        for address in (CONTROL, BAND_OVERRIDE, FINE_OVERRIDE, BIAS, SETTLE_COLD, SETTLE_EXIT, DCC_MANUAL):
            error, values[address] = await bench.register(False, address)
            checks.add(f"read {address:#x}", error == 0, f"reg_err {error}")
        return values

    before = await snapshot()

    # Legal writes
    for address, value in ((SETTLE_EXIT, 12), (DCC_MANUAL, 20), (SETTLE_COLD, 24)):
        error, _ = await bench.register(True, address, value)
        checks.add(f"write {address:#x}", error == 0, f"reg_err {error}")
        before[address] = value

    # Refused writes
    band = bench.trace[-1]["band"]
    for name, address, value in (("unknown address", UNKNOWN_ADDRESS, 0x55),
                                 ("read-only SEQUENCE", SEQUENCE, 0x01),
                                 ("read-only BAND", BAND, (band + 3) % 32),
                                 ("read-only FINE", FINE, 0),
                                 ("reserved CONTROL bit", CONTROL, 0x80)):
        error, _ = await bench.register(True, address, value)
        checks.add(f"reg_err on {name}", error == 1, f"reg_err {error}")

    after = await snapshot()
    checks.add("registers unchanged", after == before, f"before {before}, after {after}")
    checks.add("band unchanged", bench.trace[-1]["band"] == band)
    checks.add("lock held", all(r["lock"] == 1 for r in bench.trace[start:]))
    _, status = await bench.register(False, STATUS)
    checks.add("STATUS shows lock", status is not None and status & 1 == 1, f"STATUS {status}")
    return checks.result()


async def case_loss_of_lock(dut, params, job):
    """REF jumps far in lock: LOL is set, band search restarts and the loop locks again."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    if await lock_cold(bench, checks, job["ref_mhz"]) is None:
        return checks.result()
    await bench.run(8)
    bench.set_ref_mhz(job["jump_mhz"])
    limit = cold_limit(job["jump_mhz"])
    lost = await bench.until(lambda record: record["lol"] == 1, 4 * LOL_RUN)
    checks.add("lol", lost is not None, f"after {lost} cycles")
    checks.add("lock cleared", lost is not None and bench.trace[-1]["lock"] == 0)
    cycles = await bench.until(locked, limit)
    checks.add("relock after loss", cycles is not None, f"{cycles} cycles, limit {limit}")
    checks.add("lol sticky", bench.trace[-1]["lol"] == 1)
    await bench.register(True, STATUS, LOL_CLEAR)
    record = await bench.cycle()
    checks.add("lol cleared by STATUS write", record["lol"] == 0)
    return checks.result(cycles=cycles)


async def case_rail_hop(dut, params, job):
    """REF slows 3% in lock, past the top of the band: one band hop up, LOCK held, no loss of lock."""
    checks = Checks()
    band, code = job["band"], job["start_code"]
    bench = Harness(dut, params, model.ref_mhz_for_code(params, band, code))
    await bench.start()
    await bench.reset(restore=(band, int(code)))
    cycles = await bench.run_until(locked, 3 * RELOCK_LIMIT)
    checks.add("lock before ramp", cycles is not None)
    if cycles is None:
        return checks.result()
    start = len(bench.trace)
    period = model.ring_period_ps(params, band, code)
    for index in range(job["ramp"]):
        stretch = 1 + job["ramp_pct"] / 100 * index / job["ramp"]
        bench.set_ref_mhz(1e6 / (model.RATIO * period * stretch))
        await bench.cycle()
    await bench.run(64)
    during = bench.trace[start:]
    bands = [r["band"] for r in during]
    checks.add("one band hop", bands[-1] == band + 1 and
               sum(a != b for a, b in zip(bands, bands[1:])) == 1, f"bands {sorted(set(bands))}")
    checks.add("lock held", all(r["lock"] == 1 for r in during),
               f"{sum(r['lock'] == 0 for r in during)} unlocked cycles")
    checks.add("no lol", all(r["lol"] == 0 for r in during))
    return checks.result()


async def case_slow_ring(dut, params, job):
    """A ring 70% slow from restored codes must not lock while MISS votes come in."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    records = await bench.run(job["cycles"])
    bad = [index for index, r in enumerate(records) if r["lock"] == 1 and
           any(q["miss"] or q["passed"] for q in records[max(0, index - 16):index])]
    checks.add("no lock with MISS in the last 16 decisions", not bad, f"{len(bad)} cycles")
    return checks.result()


async def case_rail_relock(dut, params, job):
    """Relock from a held code whose balance has moved to within a code of a rail: one hop, LOCK, and the
    carry measured by that hop read back from the CARRY register."""
    checks = Checks()
    outcome = await job_relock(dut, params, dict(job, limit=job["limit"]))
    bench = Harness.latest
    cycles = outcome["cycles"]
    checks.add("relock", cycles is not None, f"{cycles} cycles, limit {job['limit']}")
    checks.add("one hop", outcome["band"] == job["band"] + job["hop"], f"band {outcome['band']}")
    checks.add("no cal_fail", all(r["cal_fail"] == 0 for r in bench.trace))
    if cycles is None:
        return checks.result(cycles=cycles)
    await bench.run(24)
    _, sequence = await bench.register(False, SEQUENCE)
    known, address = (KNOWN_UP, CARRY_UP) if job["hop"] > 0 else (KNOWN_DOWN, CARRY_DOWN)
    _, carry = await bench.register(False, address)
    true_carry = job["carry"]
    checks.add("carry measured", sequence is not None and sequence & known and carry is not None
               and abs(carry - true_carry) <= 4, f"SEQUENCE {sequence}, carry {carry}, band step {true_carry:.1f} codes")
    return checks.result(cycles=cycles)


async def case_watchdog(dut, params, job):
    """Votes that never settle: the watchdog restarts band search, then raises CAL_FAIL, and LOCK never comes."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    bench.vote_pattern = job["pattern"]
    await bench.start()
    await bench.reset()
    cycles = await bench.run_until(lambda record: record["cal_fail"] == 1, WATCHDOG_FAIL_LIMIT)
    checks.add("cal_fail", cycles is not None, f"{cycles} cycles, limit {WATCHDOG_FAIL_LIMIT}")
    checks.add("never lock", all(record["lock"] == 0 for record in bench.trace))
    searches = sum(1 for before, after in zip(bench.trace, bench.trace[1:])
                   if after["band"] == 16 and after["fine"] == model_runs.SEARCH_FINE
                   and (before["band"], before["fine"]) != (16, model_runs.SEARCH_FINE))
    checks.add("band search restarted", searches >= 2, f"{searches} band searches")
    _, sequence = await bench.register(False, SEQUENCE)
    checks.add("watchdog named", sequence is not None and sequence & WATCHDOG_FAIL, f"SEQUENCE {sequence}")
    return checks.result(cycles=cycles)


async def case_rail_quarter(dut, params, job):
    """Restore at a held code whose balance lies within a code of a rail: LOCK or a hop ends the dither
    within the logic's bound, LOCK follows in the held band or the one hopped to, and band search never
    restarts."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    bench.flip_decisions = set(job["flip"])
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    end, cycles = None, 0
    while end is None and cycles < job["limit"]:
        record = await bench.cycle()
        cycles += 1
        end = model_runs.sequence_end(bench.trace[-2], record)
    checks.add("dither ends", end in ("lock", "hop"), f"{end or 'nothing'} after {cycles} cycles, bound {job['limit']}")
    if end == "hop":
        checks.add("hop away from the rail", record["band"] == job["band"] + job["hop"], f"band {record['band']}")
        more = await bench.until(locked, job["limit"] - cycles)
        cycles = None if more is None else cycles + more
    checks.add("lock", cycles is not None and bench.trace[-1]["lock"] == 1, f"{cycles} cycles")

    # Bands from the first cycle in the restored band on
    after = bench.trace[bench.trace_start:]
    start = next((index for index, r in enumerate(after) if r["band"] == job["band"]), len(after))
    bands = sorted({r["band"] for r in after[start:]})
    checks.add("no band search", bands and all(abs(band - job["band"]) <= 1 for band in bands), f"bands {bands}")
    checks.add("no cal_fail", all(r["cal_fail"] == 0 for r in after))
    return checks.result(cycles=cycles)


async def case_passed_fast(dut, params, job):
    """Restore at codes that run the ring nearly twice fast, where the first decision after every launch
    raises PASSED: the votes read early, so the fine code rises from the restored code, and the loop ends
    in LOCK with no CAL_FAIL."""
    checks = Checks()
    bench = Harness(dut, params, job["ref_mhz"])
    await bench.start()
    await bench.reset(restore=(job["band"], job["fine"]))
    cycles = await bench.run_until(lambda record: record["lock"] == 1 or record["cal_fail"] == 1, job["limit"])
    after = bench.trace[bench.trace_start:]
    passed = sum(r["passed"] for r in after if r["decided"])
    checks.add("PASSED votes", passed > 0, f"{passed} decisions with PASSED")

    # Fine codes in the restored band from the restore on
    start = next((index for index, r in enumerate(after) if r["band"] == job["band"]), len(after))
    codes = []
    for r in after[start:]:
        if r["band"] != job["band"]:
            break
        codes.append(r["fine"])
    moves = [code for code in codes if code != job["fine"]]
    checks.add("slowed on PASSED", moves and moves[0] > job["fine"] and min(codes) >= job["fine"],
               f"restored at {job['fine']}, first move to {moves[0] if moves else None}, lowest {min(codes, default=None)}")
    checks.add("lock", cycles is not None and after[-1]["lock"] == 1,
               f"{cycles} cycles, limit {job['limit']}, band {after[-1]['band']}")

    # A ring just under twice fast reads late with no flag, so a lock there is a lock at twice REF
    last = after[-1]
    balance = model.ref_fine_code(params, last["band"], job["ref_mhz"]) if last["band"] is not None else math.inf
    checks.add("lock at REF", last["fine"] is not None and abs(balance - last["fine"]) <= LOCK_SPAN,
               f"band {last['band']} fine {last['fine']}, balance at REF {balance:.1f}")
    checks.add("no cal_fail", all(r["cal_fail"] == 0 for r in after))
    return checks.result(cycles=cycles)


CASES = {"cold_case": case_cold, "duty": case_duty, "self_refresh": case_self_refresh, "relock_case": case_relock,
         "cal_fail": case_cal_fail, "sleep_in_search": case_sleep_in_search,
         "reset_in_lock": case_reset_in_lock, "registers": case_registers,
         "loss_of_lock": case_loss_of_lock, "rail_hop": case_rail_hop, "slow_ring": case_slow_ring,
         "rail_relock": case_rail_relock, "watchdog": case_watchdog, "rail_quarter_case": case_rail_quarter,
         "passed_fast": case_passed_fast}


def passed_codes(params, band, ref_mhz):
    """Fine codes of a band whose first decision after a launch raises PASSED at this REF."""
    edges = model.ref_edges_ps(ref_mhz, 3)
    return [fine for fine in range(model.FINE_MAX + 1)
            if model.run_open(params, edges, band, fine)[2].passed]


# Case list
def case_jobs(params):
    def named(name, kind, **fields):
        return dict(fields, name=name, kind=kind)

    jobs = [named(f"cold lock {mhz:.0f} MHz", "cold_case", ref_mhz=mhz) for mhz in (300.0, 350.0, 400.0)]

    # Target 0.8 band step above the search point
    band, _ = model_runs.target_band(params, 350.0)
    period = (0.2 * model.ring_period_ps(params, band, model_runs.SEARCH_FINE)
              + 0.8 * model.ring_period_ps(params, band + 1, model_runs.SEARCH_FINE))
    jobs.append(named("band search, target 0.8 band step above the search point", "cold_case",
                      ref_mhz=1e6 / (model.RATIO * period), band=band))

    # Band trials five bands fast and five bands slow
    for name, target in (("band trial five bands fast", 13), ("band trial five bands slow", 11)):
        jobs.append(named(name, "cold_case", ref_mhz=model.ref_mhz_for_code(params, target, 64.5), band=target))

    jobs.append(named("duty trim after lock", "duty", ref_mhz=350.0))

    jobs += [named(f"self-refresh relock {offset:+d}", "self_refresh", ref_mhz=350.0, offset=offset)
             for offset in (8, -8)]

    fastest = model.ref_mhz_for_code(params, 0, 0)
    slowest = model.ref_mhz_for_code(params, model.BANDS - 1, model.FINE_MAX)
    jobs += [named("REF above range, CAL_FAIL", "cal_fail", ref_mhz=1.1 * fastest),
             named("REF below range, CAL_FAIL", "cal_fail", ref_mhz=0.9 * slowest)]

    jobs.append(named("self-refresh during band search", "sleep_in_search", ref_mhz=350.0, enter_after=40))
    jobs.append(named("reset in lock", "reset_in_lock", ref_mhz=350.0))
    jobs.append(named("register writes in lock", "registers", ref_mhz=350.0))
    jobs.append(named("loss of lock and restart", "loss_of_lock", ref_mhz=350.0, jump_mhz=350.0 * 1.06))

    # The ring target moves 3% slower across the top of a band
    band, code = model_runs.target_band(params, 350.0)
    jobs.append(named("rail hop across a band boundary", "rail_hop", band=band, start_code=110.5,
                      ramp_pct=3.0, ramp=600))

    # False reversal 20 codes from lock
    for offset in (20, -20):
        jobs.append(named(f"false first vote {offset:+d} codes from lock", "relock_case", band=band,
                          fine=int(code) + offset, ref_mhz=model.ref_mhz_for_code(params, band, int(code) + 0.5),
                          flip=[0], limit=FALSE_REVERSAL_LIMIT))

    # Relock at the four fraction phases, with and without a false first vote
    for band, base, mhz in model_runs.relock_points(params):
        fraction = model.ref_fine_code(params, band, mhz) - base
        for offset in (8, -8):
            for flip in ([], [0]):
                wrong = ", false first vote" if flip else ""
                jobs.append(named(f"relock {offset:+d} at fraction {fraction:.2f}{wrong}", "relock_case",
                                  band=band, fine=base + offset, ref_mhz=mhz, flip=flip, limit=RELOCK_LIMIT))

    # Balance within a code of each rail after self-refresh: the rail counts on half of the last 8
    # decisions, so the loop hops instead of dithering onto the rail for ever (review R21, R38)
    band, _ = model_runs.target_band(params, 350.0)
    for held, balance, hop in ((119, 126.5, 1), (8, 0.5, -1)):
        carry = model_runs.carry_codes(params, band if hop > 0 else band - 1)
        jobs.append(named(f"rail dither at balance {balance:g}, one hop", "rail_relock", band=band, fine=held,
                          ref_mhz=model_runs.ref_mhz_at(params, band, balance), hop=hop, carry=carry,
                          limit=3 * RELOCK_LIMIT))

    # Balances in quarter codes within a code of each rail, from a held code 8 codes off or next to the
    # rail, with a false first vote on every other pair
    for (held_codes, balances), hop in zip(model_runs.QUARTER_RAILS, (1, -1)):
        for index, balance in enumerate(balances):
            held = held_codes[index % 2]
            flip = [0] if index // 2 % 2 else []
            wrong = ", false first vote" if flip else ""
            jobs.append(named(f"rail quarter, balance {balance:g} from {held}{wrong}", "rail_quarter_case",
                              band=band, fine=held, ref_mhz=model_runs.ref_mhz_at(params, band, balance),
                              hop=hop, flip=flip, limit=model_runs.RESTORE_BOUND))

    # Restore in band 0 at 300 MHz, nearly twice fast, at the middle code of those that raise PASSED. With
    # none, the case runs at code 0 and fails on its PASSED check.
    codes = passed_codes(params, 0, 300.0)
    jobs.append(named("restore twice fast, PASSED reads early", "passed_fast", band=0,
                      fine=codes[len(codes) // 2] if codes else 0, ref_mhz=300.0, limit=model_runs.RESTORE_BOUND))

    # Votes in runs of twelve never lock
    jobs.append(named("votes that never settle, watchdog", "watchdog", ref_mhz=350.0, pattern=[1] * 12 + [0] * 12))

    # Ring 70% slow
    band, code = model_runs.target_band(params, 350.0)
    jobs.append(named("ring 70% slow never locks on MISS", "slow_ring", band=band, fine=int(code),
                      ref_mhz=1.7 * 350.0, cycles=200))
    return jobs
