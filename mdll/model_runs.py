"""Model figures with the real logic: cold lock, relock, tracking bandwidth and the phase step."""

import argparse
import json
import math
import pathlib
import re
import sys
import tempfile

import numpy as np

from mdll import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "mdll_ctrl.sv"
REGISTERS = ROOT / "rtl" / "mdll_regs.sv"
COLD_POINTS = 33
COLD_LIMIT_US = 3.0
REF_RANGE_MHZ = (300.0, 400.0)
RELOCK_OFFSETS = (8, -8)
FRACTIONS = (0.0, 0.25, 0.5, 0.75)
RELOCK_MHZ = 400.0
RELOCK_LIMIT = 150
# Balances near the rails for the dense cold-lock points, and the lock points near the rails that
# relock from eight codes off. A balance within a code of a rail hops, so no part holds a lock there.
RAIL_BALANCES = (0.5, 1.5, 125.5, 126.5)
RAIL_HELD = tuple(code + 0.5 for code in range(1, 9)) + tuple(code + 0.5 for code in range(118, 126))
RAIL_MHZ = 350.0
# Landing rule: room to each rail and the largest move of the lock point by the reload trim
LANDING_ROOM = 4
TRIM_MOVE_CODES = 7
# Balances within a code of each rail in quarter codes, each with a held code 8 codes off and one next
# to the rail. A rail once needed 8 rail votes in a row, and a balance at 125.75 then dithered on 126 and
# 127 with no LOCK, hop or CAL_FAIL (review R38).
QUARTER_RAILS = (((119, 126), tuple(126 + quarter / 4 for quarter in range(5))),
                 ((8, 1), tuple(quarter / 4 for quarter in range(5))))
SEQUENCE_ENDS = ("lock", "hop", "cal_fail")
# Phase lengths of the formal bound that are not constants of the controller: the reset synchroniser,
# LAUNCH and APPLY, the two cycles in which FORCE holds a trial's votes invalid, and the 5 band bits
RESET_STAGES = 2
LAUNCH_APPLY = 2
FORCE_CYCLES = 2
SEARCH_BITS = 5


def controller_constant(name, source=CONTROLLER):
    """A localparam of the controller, read from its source so the model runs and the logic agree."""
    text = pathlib.Path(source).read_text()
    found = (re.findall(rf"localparam\s+logic\s*\[[^]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
             + re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text))
    if len(found) != 1:
        raise ValueError(f"{source}: expected one localparam {name}, found {len(found)}")
    return int(found[0])


def register_reset(field, source=REGISTERS):
    """Reset value of a register field, read from the register block's source."""
    text = pathlib.Path(source).read_text()
    found = re.findall(rf"\b{field}\s*<=\s*\d+'d(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{source}: expected one reset value of {field}, found {len(found)}")
    return int(found[0])


def restore_bound(watchdog, measure_max, trial_cycles, settle_exit):
    """REF cycles from reset release with restore to LOCK or CAL_FAIL at the latest, as the formal bound
    counts them: the synchroniser, START and the exit settle, a fine loop up to the watchdog with the carry
    measurement on top, LAUNCH and APPLY, then a band search and a second fine loop."""
    fine_loop = watchdog + LAUNCH_APPLY + measure_max + LAUNCH_APPLY
    search = SEARCH_BITS * (trial_cycles + FORCE_CYCLES + LAUNCH_APPLY)
    return RESET_STAGES + 1 + settle_exit + fine_loop + LAUNCH_APPLY + search + fine_loop


SEARCH_FINE = controller_constant("SEARCH_FINE")
BAND_STEP = controller_constant("BAND_STEP")
LOCK_CODES = (SEARCH_FINE, model.FINE_MAX - SEARCH_FINE)
RESTORE_BOUND = restore_bound(controller_constant("WATCHDOG"), controller_constant("MEASURE_MAX"),
                              controller_constant("TRIAL_CYCLES"), register_reset("settle_exit"))
MODULATION_LENGTH = 400
MODULATION_BINS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)
MODULATION_CODES = 2.0


class RunError(Exception):
    pass


# Simulation
def rtl_sources(rtl_dir=None):
    folder = pathlib.Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = sorted(folder.glob("*.sv"))
    if not any(source.name == "mdll_ctrl.sv" for source in sources):
        raise RunError(f"no mdll_ctrl.sv in {folder}")
    return sources


def simulate(params_path, folder, jobs, rtl_dir=None, name="jobs"):
    """Compile the logic into folder and run the jobs in one Icarus process under cocotb."""
    from cocotb_tools.runner import get_results, get_runner

    params_path = pathlib.Path(params_path).resolve()
    model.load_params(params_path)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    job_file = folder / f"{name}.json"
    result_file = folder / f"{name}_results.json"
    job_file.write_text(json.dumps({"params": str(params_path), "jobs": jobs}, indent=1))
    result_file.unlink(missing_ok=True)

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(rtl_dir), hdl_toplevel="mdll_ctrl", build_dir=build,
                     always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except Exception as error:
        raise RunError(f"the logic did not compile ({error}); see {folder / 'build.log'}") from None
    environment = {"MDLL_JOBS": str(job_file), "MDLL_RESULTS": str(result_file),
                   "PYTHONDONTWRITEBYTECODE": "1"}
    xml = runner.test(test_module="mdll.cocotb_loop", hdl_toplevel="mdll_ctrl", build_dir=build,
                      test_dir=folder, extra_env=environment, results_xml=str(folder / f"{name}.xml"),
                      log_file=folder / f"{name}.log")
    _, failed = get_results(xml)
    if failed or not result_file.exists():
        raise RunError(f"the cocotb run failed; see {folder / (name + '.log')}")
    return [entry["result"] for entry in json.loads(result_file.read_text())]


# Operating points
def target_band(params, ref_mhz):
    """First band whose lock range (fine 21 to 106) holds the REF frequency."""
    for band in range(model.BANDS):
        code = model.ref_fine_code(params, band, ref_mhz)
        if LOCK_CODES[0] <= code <= LOCK_CODES[1]:
            return band, code
    raise RunError(f"no band locks at {ref_mhz:.1f} MHz")


def cold_sweep_mhz(params):
    """REF frequencies in 1/16 band steps over two band steps of the search point, plus 300 and 400 MHz."""
    points = {b: model.ref_mhz_for_code(params, b, SEARCH_FINE) for b in range(model.BANDS)}
    inside = [b for b in range(1, model.BANDS - 1) if 300 <= points[b] <= 400]
    if not inside:
        raise RunError("no band search point lies between 300 and 400 MHz")
    centre = min(inside, key=lambda b: abs(points[b] - 350))
    low = model.ring_period_ps(params, centre - 1, SEARCH_FINE)
    high = model.ring_period_ps(params, centre + 1, SEARCH_FINE)
    periods = np.linspace(low, high, COLD_POINTS)
    sweep = [1e6 / (model.RATIO * period) for period in periods]
    return sorted(set(round(mhz, 4) for mhz in sweep + [300.0, 400.0]))


def ref_mhz_at(params, band, code):
    """REF frequency that puts a band's balance at a fine code, extended linearly past the rails."""
    low = params["period0_ps"][band]
    high = params["period127_ps"][band]
    step = params["fine_step_ps"][band]
    period = (low + (high - low) * code / model.FINE_MAX if step is None
              else 0.5 * (low + high) + step * (code - model.FINE_MAX / 2))
    return 1e6 / (model.RATIO * period)


def carry_codes(params, band):
    """Ring period step from a band to the next at the search code, in fine codes of the lower band."""
    low, high = params["period0_ps"][band], params["period127_ps"][band]
    lsb = (high - low) / model.FINE_MAX
    return (model.ring_period_ps(params, band + 1, SEARCH_FINE)
            - model.ring_period_ps(params, band, SEARCH_FINE)) / lsb


def landing_bands(params, low=REF_RANGE_MHZ[0], high=REF_RANGE_MHZ[1]):
    """Bands where band search can land for a REF inside the range: the REF band between the band's
    search point and the next band's reaches into [low, high]."""
    bands = []
    for band in range(model.BANDS - 1):
        fastest = model.ref_mhz_for_code(params, band, SEARCH_FINE)
        slowest = model.ref_mhz_for_code(params, band + 1, SEARCH_FINE)
        if slowest <= high and fastest >= low:
            bands.append(band)
    if not bands:
        raise RunError(f"no band search lands between {low:g} and {high:g} MHz")
    return bands


def landing(params):
    """Landing rule s >= 4 + m and s + c <= 123 - m, as the two margins in codes."""
    worst = max(carry_codes(params, band) for band in landing_bands(params))
    return {"landing_search_code": SEARCH_FINE, "landing_carry_codes": worst,
            "landing_trim_codes": TRIM_MOVE_CODES,
            "landing_low_margin": SEARCH_FINE - LANDING_ROOM - TRIM_MOVE_CODES,
            "landing_high_margin": model.FINE_MAX - LANDING_ROOM - TRIM_MOVE_CODES - SEARCH_FINE - worst}


def junction_mhz(params, low=REF_RANGE_MHZ[0], high=REF_RANGE_MHZ[1]):
    """REF points of every band junction in the range: the chosen band's balance near each rail, and
    the next band's search point half a code either side."""
    points = set()
    for band in landing_bands(params, low, high):
        candidates = [ref_mhz_at(params, band, code) for code in RAIL_BALANCES]
        candidates += [ref_mhz_at(params, band + 1, SEARCH_FINE + side) for side in (-0.5, 0.5)]
        points.update(round(mhz, 4) for mhz in candidates if low <= mhz <= high)
    return sorted(points)


def rail_relock_points(params, ref_mhz=RAIL_MHZ):
    """Lock point, new balance and REF for relocks from lock points near each rail, 8 codes off either way
    at the four fraction phases, in the band whose lock range holds ref_mhz."""
    band, _ = target_band(params, ref_mhz)
    points = []
    for held in RAIL_HELD:
        for offset in RELOCK_OFFSETS:
            for fraction in FRACTIONS:
                balance = math.floor(held) + offset + fraction
                points.append((band, held, balance, ref_mhz_at(params, band, balance)))
    return points


def relock_points(params, ref_mhz=RELOCK_MHZ):
    """Band, retained code and REF frequency for each fraction phase of the target code."""
    band, code = target_band(params, ref_mhz)
    base = int(np.floor(code))
    return [(band, base, model.ref_mhz_for_code(params, band, base + fraction))
            for fraction in FRACTIONS]


# Figures
def cold_jobs(params):
    points = sorted(set(cold_sweep_mhz(params)) | set(junction_mhz(params)))
    return [{"kind": "cold", "ref_mhz": mhz, "limit": int(COLD_LIMIT_US * mhz)} for mhz in points]


def relock_jobs(params):
    """Relocks from held codes 8 steps off at the four fraction phases, each with and without a wrong
    first vote."""
    return [{"kind": "relock", "ref_mhz": mhz, "band": band, "fine": base + offset,
             "limit": RELOCK_LIMIT, "flip": flip}
            for band, base, mhz in relock_points(params) for offset in RELOCK_OFFSETS for flip in ([], [0])]


def rail_relock_jobs(params):
    """A cold lock in the band, a self-refresh that moves its lock point near a rail, and the relock under
    test, with and without a wrong first vote. The cold lock sits near either end of the band's landing
    range, so the carry that the logic measures after it belongs to the junction above or the one below."""
    jobs = []
    for band, held, balance, mhz in rail_relock_points(params):
        for cold_code in (SEARCH_FINE + 2, SEARCH_FINE + carry_codes(params, band) - 2):
            cold_mhz = ref_mhz_at(params, band, cold_code)
            for flip in (False, True):
                jobs.append({"kind": "rail_exit", "ref_mhz": mhz, "band": band, "held": held,
                             "balance": balance, "cold_code": cold_code, "cold_mhz": cold_mhz,
                             "cold_limit": int(COLD_LIMIT_US * cold_mhz), "held_mhz": ref_mhz_at(params, band, held),
                             "limit": RELOCK_LIMIT, "flip": flip})
    return jobs


def rail_quarter_jobs(params, ref_mhz=RAIL_MHZ):
    """Relocks through restore from held codes whose balance lies within a code of a rail, in quarter
    codes, in the band whose lock range holds ref_mhz, each with and without a wrong first vote."""
    band, _ = target_band(params, ref_mhz)
    return [{"kind": "rail_quarter", "band": band, "fine": held, "balance": balance,
             "ref_mhz": ref_mhz_at(params, band, balance), "flip": flip, "limit": RESTORE_BOUND}
            for held_codes, balances in QUARTER_RAILS for balance in balances for held in held_codes
            for flip in ([], [0])]


def sequence_end(previous, record):
    """What ends a relock at this REF cycle: LOCK, CAL_FAIL, a hop (a band change without FORCE, which
    every band search change has), or None."""
    if record["lock"] == 1:
        return "lock"
    if record["cal_fail"] == 1:
        return "cal_fail"
    if previous is not None and record["band"] != previous["band"] and not record["force_edge"]:
        return "hop"
    return None


def rail_quarter_figures(jobs, results):
    """Relocks that reached no LOCK, hop or CAL_FAIL within their bound, and the worst cycles to the end,
    a hung one counting as its bound. Returns the figures and the cycles of each job."""
    if not jobs or len(jobs) != len(results):
        raise RunError(f"{len(results)} results for {len(jobs)} rail quarter-code jobs")
    hung, cycles = 0, []
    for job, result in zip(jobs, results):
        try:
            count, end, limit = result["cycles"], result["end"], job["limit"]
        except (KeyError, TypeError):
            raise RunError(f"garbled rail quarter-code result {result!r}") from None
        if count is None and end is None:
            print(f"model_runs: no LOCK, hop or CAL_FAIL within {limit} cycles from band {job['band']} "
                  f"fine {job['fine']} with the balance at {job['balance']:g}", file=sys.stderr)
            hung += 1
            count = limit
        elif (isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= limit
              or end not in SEQUENCE_ENDS):
            raise RunError(f"garbled rail quarter-code result {result!r}")
        cycles.append(count)
    return {"rail_quarter_hung": hung, "rail_quarter_cycles": max(cycles)}, cycles


def hop_landings(params, results):
    """Distance in codes from each hop's landing to its target, the code of the new band whose period
    equals that of the code the hop left."""
    found = []
    for result in results:
        for hop in result["hops"]:
            left = model.ring_period_ps(params, hop["left_band"], hop["left_fine"])
            target = model.ref_fine_code(params, hop["band"], 1e6 / (model.RATIO * left))
            found.append(abs(hop["fine"] - target))
    return found


def modulation_job(params):
    """Sinusoidal REF phase modulation whose REF period swings by MODULATION_CODES fine codes.

    The tracking bandwidth is where the ring period's response to the REF period modulation has fallen
    3 dB below its response at the lowest bins. A bang-bang loop has no fixed bandwidth, because its gain
    falls as the input grows, so the REF period swing is held at the same number of fine codes at every bin.
    """
    band, code = target_band(params, RELOCK_MHZ)
    fine = int(round(code))
    swing = MODULATION_CODES * model.RATIO * abs(model.ring_period_ps(params, band, fine + 1)
                                                 - model.ring_period_ps(params, band, fine))
    return {"kind": "modulation", "band": band, "fine": fine, "target": fine + 0.5, "limit": RELOCK_LIMIT,
            "bins": list(MODULATION_BINS), "length": MODULATION_LENGTH, "settle": 40,
            "swing_ps": swing}


def transfer(run):
    """Ring period response to the REF period modulation at the run's bin."""
    phases = np.asarray(run["phases"])
    ref_periods = np.diff(np.append(phases, phases[0]))
    ring_periods = model.RATIO * np.asarray(run["periods"])
    index = run["bin"]
    source = np.fft.rfft(ref_periods)[index]
    response = np.fft.rfft(ring_periods - ring_periods.mean())[index]
    return abs(response / source)


def bandwidth_mhz(gains, frequencies, reference):
    """Frequency where the gain falls to 1/sqrt(2) of the reference, interpolated in log frequency."""
    gains = np.asarray(gains) / reference
    for index in range(1, len(gains)):
        if gains[index] < 2 ** -0.5:
            x0, x1 = np.log(frequencies[index - 1]), np.log(frequencies[index])
            y0, y1 = gains[index - 1], gains[index]
            return float(np.exp(x0 + (2 ** -0.5 - y0) * (x1 - x0) / (y1 - y0)))
    return float(frequencies[-1])


def relock_figures(jobs, results):
    """Cycles of each relock, the limit standing in for one that never locked, and the worst case."""
    cycles = []
    for job, result in zip(jobs, results):
        count = result["cycles"]
        if count is None:
            start = f"fine {job['fine']}" if "fine" in job else f"a lock point at {job['held']}"
            stage = f" ({result['stage']})" if result.get("stage") else ""
            print(f"model_runs: no relock at {job['ref_mhz']:.3f} MHz from band {job['band']} {start} "
                  f"within {job['limit']} cycles{stage}", file=sys.stderr)
            count = job["limit"]
        cycles.append(count)
    worst = max(range(len(cycles)), key=lambda index: cycles[index])
    return cycles, dict(jobs[worst], cycles=cycles[worst])


def figures(params_path, folder, rtl_dir=None):
    params = model.load_params(params_path)
    cold = cold_jobs(params)
    relock = relock_jobs(params)
    rail = rail_relock_jobs(params)
    quarter = rail_quarter_jobs(params)
    modulation = modulation_job(params)
    jobs = cold + relock + rail + quarter + [modulation]
    results = simulate(params_path, folder, jobs, rtl_dir, name="figures")
    cold_results = results[:len(cold)]
    relock_results = results[len(cold):len(cold) + len(relock)]
    rail_results = results[len(cold) + len(relock):len(cold) + len(relock) + len(rail)]
    quarter_results = results[len(cold) + len(relock) + len(rail):-1]

    figures = dict(landing(params))
    cold_us, hung = [], []
    for job, result in zip(cold, cold_results):
        cycles = result["cycles"]
        if cycles is None:
            print(f"model_runs: no lock at {job['ref_mhz']:.4f} MHz within {job['limit']} cycles"
                  f" (band {result['band']}, fine {result['fine']}, cal_fail {result['cal_fail']})",
                  file=sys.stderr)
            if not result["cal_fail"]:
                hung.append(job["ref_mhz"])
            cycles = job["limit"]
        cold_us.append(cycles / job["ref_mhz"])
    figures["cold_lock_us"] = max(cold_us)
    figures["cold_lock_points"] = len(cold)
    figures["hung_points"] = len(hung)

    relock_cycles, worst = relock_figures(relock, relock_results)
    figures["relock_cycles"] = max(relock_cycles)
    rail_cycles, rail_worst = relock_figures(rail, rail_results)
    figures["relock_rail_cycles"] = max(rail_cycles)
    figures["relock_rail_points"] = len(rail)
    landings = hop_landings(params, rail_results)
    if not landings:
        raise RunError("no relock near a rail hopped, so no hop landing was measured")
    figures["hop_landing_codes"] = max(landings)
    figures["hop_count"] = len(landings)
    quarter_figures, quarter_cycles = rail_quarter_figures(quarter, quarter_results)
    figures.update(quarter_figures)

    outcome = results[-1]
    if outcome["lock_cycles"] is None:
        raise RunError("the loop did not lock before the modulation runs")
    length = modulation["length"]
    gains = [transfer(run) for run in outcome["runs"]]
    frequencies = [bin_index * outcome["ref_mhz"] / length for bin_index in modulation["bins"]]
    # The lowest three bins set the reference, because one bin alone carries the dither of the code
    figures["loop_bandwidth_mhz"] = bandwidth_mhz(gains, frequencies, np.mean(gains[:3]))
    if figures["loop_bandwidth_mhz"] >= frequencies[-1]:
        print(f"model_runs: no 3 dB point below {frequencies[-1]:.1f} MHz", file=sys.stderr)
    (pathlib.Path(folder) / "figures_detail.json").write_text(json.dumps(
        {"cold_mhz": [job["ref_mhz"] for job in cold], "cold_us": cold_us, "hung_mhz": hung,
         "relock": [dict(job, cycles=c) for job, c in zip(relock, relock_cycles)],
         "relock_worst": worst, "relock_rail_worst": rail_worst,
         "relock_rail": [dict(job, cycles=c, held_fine=result.get("held_fine"), hops=result["hops"])
                         for job, c, result in zip(rail, rail_cycles, rail_results)],
         "rail_quarter": [dict(job, cycles=c, end=result["end"])
                          for job, c, result in zip(quarter, quarter_cycles, quarter_results)],
         "bandwidth": {"mhz": frequencies, "gain": gains}}, indent=1))
    return figures


def phase_step(params_path, folder, band, fine, step_ps, cycles, rtl_dir=None):
    """Reload errors (ps) of the cycles from the first moved REF edge on, locked at the given codes."""
    job = {"kind": "phase_step", "band": band, "fine": fine, "target": fine + 0.5, "step_ps": step_ps,
           "cycles": cycles, "hold": 16, "limit": RELOCK_LIMIT}
    result = simulate(params_path, folder, [job], rtl_dir, name="phase_step")[0]
    if result["lock_cycles"] is None:
        raise RunError(f"no lock at band {band} fine {fine} before the phase step")
    return result["errors"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    parser.add_argument("--rtl", help="logic sources (default: rtl/)")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            results = figures(args.params, args.folder, args.rtl)
        else:
            with tempfile.TemporaryDirectory() as folder:
                results = figures(args.params, folder, args.rtl)
    except (RunError, model.ParameterError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
