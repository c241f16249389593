"""Block measurements on transistors at one corner, fitted into the model's parameter file.

Run it through signoff, which sets the corner:
    signoff sim signoff/mdll.toml model --corner tt
"""

import json
import os
import pathlib
import sys

import numpy as np

from mdll import bias_figures, measure, model_runs, noise_budget, reload_measure
from mdll.bench import BenchError, Corner, case_carry, children_cpu, run_ngspice
from mdll.spice_solution import bias_nodes, bias_start, initial_solution

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
BANDS = 32
FINE_MAX = 127
REF_HZ = 400e6
RATIO = 8
LOW_HZ, HIGH_HZ = 2.4e9, 3.2e9
FAST, SLOW = 1.2, 0.8            # far-off rings for the vote case, as a share of 8 x REF
DNL_CODES = (0, 1, 2, 4, 8, 16, 32, 64)
LONG_VOTE_CASES = [(ref_mhz, band) for ref_mhz in (300, 400) for band in (8, 16, 20)]
LONG_VOTE_CYCLES = 40
LONG_VOTE_FINE = 64
SKIP_AFTER_SWITCH = 3            # crossings left to settle after a fine code change
DNL_CROSSINGS = 5                # two periods for each fine DNL point
# The band sweep runs at 10 ps, which makes the period 0.3 to 0.8% long against 5 ps, and the fine
# runs that set the lock code and the fine step run at 5 ps (doc/notes/model_bench-cpu.md). At ff
# the sweep stalls at 10 ps and starts at 5 ps.
RING_STEPS = (5e-12, 2e-12)
SWEEP_STEPS = {"ff": RING_STEPS}
SWEEP_STEPS_DEFAULT = (10e-12, 5e-12, 2e-12)
DETECTOR_STEPS = (2e-12, 1e-12)
# Integration and maximum step of the core run, tried in turn. Trap stalls now and then on the
# detector's decision, and at ff at 2 ps on the first ones, where 1.5 ps ran through
# (doc/notes/ff-step.md).
CORE_RUNS = {"ff": (("trap", 1.5e-12), ("gear maxord=1", 1e-12))}
CORE_RUNS_DEFAULT = (("trap", 2e-12), ("gear maxord=1", 2e-12), ("gear maxord=1", 1e-12))
STALLS_TO_DROP = 2               # runs in a row that stall at the longer step before it is given up
OFFSET_BRACKETS = ((4.0, 6), (16.0, 8))   # span either side (ps) and bisection steps, 0.125 ps apiece
DECISION_S = 150e-12             # EARLY read this long after the CK edge at the pin
FIRST_LAUNCH_NS = 3.0             # the window and reload error stay within 0.05 ps of a 13 ns start
REF_START_NS = 0.5
# REF phase step at the lock code: REF edge 2 after the first launch comes REF_STEP_PS late. The
# reload errors at edges 2 and 3 against those of a run without the step give the share of the step
# that the ring carries over. We take them against the run without the step, and not against edge 1,
# because the first cycle after FORCE ends about 3 ps late and the next ones drift, which at tt hid
# most of the carry (0.016 against edge 1, 0.090 against the run without the step).
REF_STEP_PS = 20.0
STEP_EDGE = 2
STEP_LANDING = 0.25               # share of the step by which the moved edge may miss it
LOCK_CYCLES = 4                   # REF cycles of the first code pair, from its launch, with the step
PLAIN_LOCK_CYCLES = 2             # and without it
# The step and the run without it add about 17 ns of core a corner, so the carry is fitted by
# make model-cases (MODEL_CARRY=fit) and recorded in the model case files, which the sign-off
# run reads (doc/notes/loop-model-agreement.md).
FIT_CARRY = "MODEL_CARRY"


def run_deck(corner, deck, parameters, tag):
    """Run benches/DECK.sp in the corner's folder with a small include of parameters.

    Any error, abort or missing end mark raises. The log is kept as DECK_TAG.log.
    """
    include = f'.include "{corner.header}"\n.include "{corner.netlist}"\n{parameters}'
    (corner.folder / f"{deck}.inc").write_text(include)
    (corner.folder / f"{deck}.dat").unlink(missing_ok=True)
    log = corner.folder / f"{deck}_{tag}.log"
    returncode, text = run_ngspice(BENCHES / f"{deck}.sp", corner.folder, log, corner.folder / f"{deck}.inc")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in {deck} {tag} (exit {returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return measure.read_wrdata(corner.folder / f"{deck}.dat")


class StepLadder:
    """Time steps to try, longest first, for a series of runs at one corner.

    Once the longest step has stalled in STALLS_TO_DROP runs in a row, the later runs start at the next
    one. At ff every ring run stalled at 5 ps and each stall cost about 6 CPU s before the 2 ps run.
    """

    def __init__(self, steps, stalls=STALLS_TO_DROP):
        self.steps = list(steps)
        self.limit = stalls
        self.stalls = 0

    def run(self, attempt):
        steps = self.steps
        for index, step in enumerate(steps):
            try:
                result = attempt(step)
            except BenchError:
                if index == len(steps) - 1:
                    raise
                if index == 0:
                    self.stalls += 1
                    if self.stalls >= self.limit:
                        self.steps = steps[1:]
                continue
            if index == 0:
                self.stalls = 0
            return result


# Ring periods

def all_crossings(time, value):
    """Zero crossings of a differential signal, both directions, in time order."""
    both = np.concatenate([measure.crossings(time, value, 0.0, "rise"), measure.crossings(time, value, 0.0, "fall")])
    return np.sort(both)


def mean_period(edges):
    """Mean period from a run of alternating crossings, over the longest even span."""
    edges = np.asarray(edges, float)
    span = (edges.size - 1) // 2 * 2
    if span < 2:
        raise measure.MeasureError(f"a period needs three crossings, not {edges.size}")
    return (edges[span] - edges[0]) / (span / 2)


def periods_around_switch(time, value, switch, skip=SKIP_AFTER_SWITCH, count=3):
    """Ring period before a code change and after it.

    Before: the last three crossings ahead of the change, so the start-up crossing is left out
    whenever the run holds more than three. After: count crossings, once skip crossings have gone by.
    """
    edges = all_crossings(time, value)
    before = edges[edges < switch]
    after = edges[edges > switch][skip:]
    if before.size < 3 or after.size < count:
        raise measure.MeasureError(f"{before.size} crossings before the code change and {after.size} after settling, "
                                   f"where 3 and {count} are needed")
    return mean_period(before[-3:]), mean_period(after[:count])


# Figures from the sweep

def band_overlap_pct(ghz_fine0, ghz_fine127, low=LOW_HZ / 1e9, high=HIGH_HZ / 1e9):
    """Smallest overlap of adjacent bands whose joint lies in [low, high], as a share of the wider span.

    Frequency falls as the band rises, so band b + 1 reaches up to ghz_fine0[b + 1] and band b down to
    ghz_fine127[b]. A gap gives a negative share.
    """
    top, bottom = np.asarray(ghz_fine0, float), np.asarray(ghz_fine127, float)
    if top.shape != (BANDS,) or bottom.shape != (BANDS,):
        raise measure.MeasureError(f"the sweep needs {BANDS} bands at each fine end")
    if np.any(top <= bottom):
        raise measure.MeasureError("a band is not slower at fine 127 than at fine 0")
    shares = []
    for band in range(BANDS - 1):
        overlap = top[band + 1] - bottom[band]
        joint_low, joint_high = sorted((top[band + 1], bottom[band]))
        if joint_high < low or joint_low > high:
            continue
        span = max(top[band] - bottom[band], top[band + 1] - bottom[band + 1])
        shares.append(100 * overlap / span)
    if not shares:
        raise measure.MeasureError(f"no band joint lies between {low} and {high} GHz")
    return min(shares)


def carry_ratio(period_ps):
    """Largest and smallest ring-period step at a band carry, over the mean step of bit 0 alone."""
    period_ps = np.asarray(period_ps, float)
    if period_ps.shape != (BANDS,):
        raise measure.MeasureError(f"the sweep needs {BANDS} band periods")
    steps = np.diff(period_ps)
    lsb = np.mean(steps[0::2])
    if lsb <= 0:
        raise measure.MeasureError("bit 0 of the band code does not slow the ring")
    carries = steps[1::2] / lsb
    return float(np.max(carries)), float(np.min(carries))


def faster_bands(ghz_fine0, ghz_fine127):
    """Bands that run faster than the band below them at fine 0 or at fine 127. The logic's band
    search bisects on the band code, so it needs every band slower than the one before."""
    found = []
    for values in (ghz_fine0, ghz_fine127):
        values = np.asarray(values, float)
        if values.shape != (BANDS,):
            raise measure.MeasureError(f"the sweep needs {BANDS} bands at each fine end")
        found += [band + 1 for band in np.flatnonzero(np.diff(values) >= 0)]
    return sorted(set(int(band) for band in found))


def fine_curve(period_at):
    """Period at every fine code, from the periods at code 0 and at each bit alone: the bank is binary,
    so a code's period is code 0's plus its bits' own steps."""
    missing = [code for code in DNL_CODES if code not in period_at]
    if missing:
        raise measure.MeasureError(f"no period at fine codes {missing}")
    weights = [period_at[1 << bit] - period_at[0] for bit in range(7)]
    return period_at[0] + np.array([sum(weights[bit] for bit in range(7) if code >> bit & 1)
                                    for code in range(FINE_MAX + 1)])


def fine_dnl(period_at):
    """Worst fine-code DNL in LSB, and the mean step, from the periods at codes 0 and each bit alone."""
    curve = fine_curve(period_at)
    lsb = (curve[-1] - curve[0]) / FINE_MAX
    if lsb <= 0:
        raise measure.MeasureError("the fine code does not slow the ring")
    dnl = np.diff(curve) / lsb - 1
    return float(np.max(np.abs(dnl))), float(lsb)


def fine_for(target_ps, period_at):
    """Fine code whose period lies nearest a target."""
    return int(np.argmin(np.abs(fine_curve(period_at) - target_ps)))


def code_for(target_ghz, ghz_fine0, ghz_fine127):
    """Band and fine code nearest a target frequency: the band whose span holds it closest to mid code,
    with the fine code interpolated in period. Targets outside every band take the nearer end."""
    top, bottom = np.asarray(ghz_fine0, float), np.asarray(ghz_fine127, float)
    inside = [band for band in range(BANDS) if bottom[band] <= target_ghz <= top[band]]
    if not inside:
        return (0, 0) if target_ghz > top.max() else (BANDS - 1, FINE_MAX)
    middle = lambda band: abs(target_ghz - (top[band] + bottom[band]) / 2)
    band = min(inside, key=middle)
    low, high, target = 1 / top[band], 1 / bottom[band], 1 / target_ghz
    return band, int(round(FINE_MAX * (target - low) / (high - low)))


# Detector offset

class NoFlip(measure.MeasureError):
    pass


def find_flip(early_at, low, high, steps):
    """Bisection on the skew at which EARLY turns on. early_at(low) must be off and early_at(high) on."""
    if early_at(low) or not early_at(high):
        raise NoFlip(f"EARLY does not turn on between {low} and {high} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if early_at(middle):
            high = middle
        else:
            low = middle
    return low, high


def clock_edge(wave, half, after):
    """First CK rising edge at the bbpd pin after a time."""
    clock = measure.crossings(wave["time"], wave["v(ck)"], half, "rise")
    clock = clock[clock > after]
    if clock.size == 0:
        raise measure.MeasureError("no CK edge at the detector")
    return clock[0]


def pin_skew(wave, half, after):
    """D rising edge minus CK rising edge at the bbpd pins, for the CK edge after a time."""
    clock = clock_edge(wave, half, after)
    data = measure.crossings(wave["time"], wave["v(d)"], half, "rise")
    if data.size == 0:
        raise measure.MeasureError("no D edge at the detector")
    return data[np.argmin(np.abs(data - clock))] - clock


def detector_offset_ps(corner):
    """D minus CK at the pins at which EARLY turns on, the bbpd driven by its own converters.

    The search starts within 4 ps of zero skew and widens to 16 ps when EARLY does not flip there.
    The whole search runs at one time step. The kit inverters stalled at 2 ps at ff, so a search
    that stalls is repeated at 1 ps.
    """
    half = corner.vdd / 2

    def search(step):
        seen = []

        def early_at(skew_ps):
            parameters = f".param skew_ps={skew_ps:.6g} step={step:.3g}\n"
            wave = run_deck(corner, "model_detector", parameters, f"{skew_ps:+.4f}")
            if wave["time"][-1] - clock_edge(wave, half, 0.5e-9) < DECISION_S:
                raise measure.MeasureError("the detector run stops before EARLY has settled")
            seen.append(skew_ps * 1e-12 + pin_skew(wave, half, 0.5e-9))
            return bool(wave["v(early)"][-1] > half)

        for span, steps in OFFSET_BRACKETS:
            try:
                low, high = find_flip(early_at, -span, span, steps)
                break
            except NoFlip:
                if span == OFFSET_BRACKETS[-1][0]:
                    raise
        # the pins see the source skew with its sign turned and a fixed path difference
        path = float(np.median(seen))
        return (path - (low + high) / 2 * 1e-12) * 1e12

    for step in DETECTOR_STEPS:
        try:
            return search(step)
        except BenchError:
            if step == DETECTOR_STEPS[-1]:
                raise


# Core runs

def core_schedule(ref_hz, settle_ns=FIRST_LAUNCH_NS, lock_cycles=PLAIN_LOCK_CYCLES):
    """FORCE and code-change times: first launch once the core runs, lock_cycles - 1 decisions at
    the first code pair (three around the REF phase step when fitting the carry) and one at each
    of the others.

    FORCE rises again once the last decision of a pair has been read, half a REF cycle after it,
    and is released while REF is low, so every launch is a REF edge. The step is placed in REF's
    low half before its moved edge.
    """
    period = 1 / ref_hz
    first = REF_START_NS * 1e-9
    # rounded first, so a settle time on a REF edge is not pushed a cycle later
    launch = int(np.ceil(round((settle_ns * 1e-9 - first) / period, 6)))
    edges = [first + (launch + offset) * period for offset in (0, lock_cycles, lock_cycles + 2)]
    return {
        "launches": edges,
        "ref_step_at": edges[0] + (STEP_EDGE - 0.25) * period,
        "release1": edges[0] - 0.2 * period,
        "hold2": edges[1] - 0.42 * period, "release2": edges[1] - 0.2 * period,
        "hold3": edges[2] - 0.42 * period, "release3": edges[2] - 0.2 * period,
        "stop": edges[2] + 1.6 * period,
    }


def decision_edge(wave, launch, ref_hz):
    """REF crossing at the mux one cycle after a launch edge of the REF source."""
    references = measure.crossings(wave["time"], wave["refd"], 0.0, "rise")
    references = references[references > launch + 0.5 / ref_hz]
    if references.size == 0:
        raise measure.MeasureError("no REF edge after the launch")
    return references[0]


def window_and_reload(wave, launch, ref_hz, half):
    """At the first REF edge after a launch: the eighth FB crossing nearest REF at the mux, the SEL rise
    nearest that crossing and the fall after it, the reload error at the mux and the D minus CK skew
    at the bbpd. A window that opens after the eighth crossing gives a negative open_ps."""
    time = wave["time"]
    reference = decision_edge(wave, launch, ref_hz)
    feedback = measure.crossings(time, wave["fbd"], 0.0, "rise")
    if feedback.size == 0:
        raise measure.MeasureError("the ring does not run")
    eighth = feedback[np.argmin(np.abs(feedback - reference))]
    nearby = feedback[np.abs(feedback - eighth) < 4 / (RATIO * ref_hz)]
    if nearby.size < 2:
        raise measure.MeasureError("FB has no ring period around the eighth edge")
    period = np.median(np.diff(nearby))
    rises = measure.crossings(time, wave["v(sel)"], half, "rise")
    rises = rises[np.abs(rises - eighth) < period]
    if rises.size == 0:
        raise measure.MeasureError("SEL does not rise within a ring period of the eighth edge")
    opened = rises[np.argmin(np.abs(rises - eighth))]
    falls = measure.crossings(time, wave["v(sel)"], half, "fall")
    falls = falls[falls > opened]
    if falls.size == 0 or falls[0] - eighth > period:
        raise measure.MeasureError("SEL does not fall within a ring period of the eighth edge")
    return {
        "open_ps": (eighth - opened) * 1e12,
        "close_ps": (falls[0] - eighth) * 1e12,
        "mux_error_ps": (eighth - reference) * 1e12,
        "pin_skew_ps": pin_skew(wave, half, reference) * 1e12,
    }


def mux_errors(wave, launch, ref_hz, count):
    """Reload error at the mux (eighth FB crossing less REF crossing) at each of the first count REF
    edges after a launch, in ps, as window_and_reload takes it at the first."""
    references = measure.crossings(wave["time"], wave["refd"], 0.0, "rise")
    references = references[references > launch + 0.5 / ref_hz][:count]
    feedback = measure.crossings(wave["time"], wave["fbd"], 0.0, "rise")
    if references.size < count or feedback.size == 0:
        raise measure.MeasureError(f"{references.size} of {count} REF edges after the launch, "
                                   f"{feedback.size} FB crossings")
    return [(feedback[np.argmin(np.abs(feedback - reference))] - reference) * 1e12 for reference in references]


def reload_carry(stepped, plain, step_ps=REF_STEP_PS, landing=STEP_LANDING):
    """Share of a REF phase step that the ring carries into the cycle after the reload, from the
    reload errors at the moved edge and one reload later, with the step and without it.

    The step delays REF, so the moved edge's error falls by the step. One that fell by less than
    three quarters or more than five quarters of it did not land, and raises.
    """
    errors = [float(error) for error in (*stepped, *plain)]
    if len(errors) != 4 or not all(np.isfinite(errors)):
        raise BenchError(f"the carry needs two finite reload errors of each run, not {stepped} and {plain}")
    moved, after, moved_plain, after_plain = errors
    landed = moved_plain - moved
    if abs(landed - step_ps) > landing * abs(step_ps):
        raise BenchError(f"the moved REF edge shifted the reload error by {-landed:.2f} ps for a "
                         f"{step_ps:g} ps step")
    return (after - after_plain) / landed


def votes(wave, launch, ref_hz, half):
    """EARLY, MISS and PASSED as latched at the first REF edge after a launch, read half a cycle later."""
    time = wave["time"]
    moment = decision_edge(wave, launch, ref_hz) + 0.5 / ref_hz
    if moment > time[-1]:
        raise measure.MeasureError("the run stops before the votes can be read")
    return {name: int(np.interp(moment, time, wave[f"v({name})"]) > half) for name in ("early", "miss", "passed")}


def vote_sequence(wave, launch, ref_hz, half, cycles):
    """EARLY, MISS and PASSED at each of the REF edges after a launch, read half a cycle after each."""
    time = wave["time"]
    references = measure.crossings(time, wave["refd"], 0.0, "rise")
    references = references[references > launch + 0.5 / ref_hz][:cycles]
    moments = references + 0.5 / ref_hz
    if references.size < cycles or moments[-1] > time[-1]:
        raise measure.MeasureError(f"the run holds {references.size} of {cycles} decisions")
    return {name: (np.interp(moments, time, wave[f"v({name})"]) > half).astype(int) for name in ("early", "miss", "passed")}


def ring_operating_point(corner):
    """Node voltages at the operating point of the ring deck at band 0, which biases the ring as the core does."""
    parameters = ".param band=0 fine_start=0 fine_end=0 switch=5p stop=10p step=1p\n"
    run_deck(corner, "model_ring", parameters, "bias")
    return initial_solution((corner.folder / "model_ring_bias.log").read_text(errors="replace"))


def bias_operating_point(corner):
    """bias_dac node voltages at the operating point of the ring deck."""
    return bias_nodes(ring_operating_point(corner))


def bias_settled(wave, launch, limit=0.005):
    """True when TAIL at the launch is within limit volts of its value at the end of the run."""
    time, tail = wave["time"], wave["v(tail)"]
    return abs(np.interp(launch, time, tail) - tail[-1]) < limit


def run_core(corner, codes, bias, ref_hz=REF_HZ, cycles=None, tag="votes", attempts=None, step_ps=0.0):
    """The core at three code pairs in turn, or with cycles given, at the first pair for that many
    decisions and without the REF step. With step_ps, the first pair runs LOCK_CYCLES and its REF
    edge STEP_EDGE comes that much late.

    The bias_dac starts from its operating point (bias, from bias_operating_point) and the rest of the
    core from zero. The integration that ran is kept in the schedule, for a run that must match it.
    """
    schedule = core_schedule(ref_hz, lock_cycles=LOCK_CYCLES if step_ps else PLAIN_LOCK_CYCLES)
    if cycles is not None:
        stop = schedule["launches"][0] + (cycles + 0.6) / ref_hz
        schedule.update({name: stop + 1e-9 for name in ("hold2", "release2", "hold3", "release3")}, stop=stop)
        step_ps = 0.0
    names = ("release1", "hold2", "release2", "hold3", "release3", "ref_step_at", "stop")
    parameters = (f".param ref_hz={ref_hz:.6g} ref_step={step_ps:g}p\n"
                  + "".join(f".param band{index}={band} fine{index}={fine}\n" for index, (band, fine) in enumerate(codes, 1))
                  + "".join(f".param {name}={schedule[name]:.6g}\n" for name in names)
                  + ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(bias.items())) + "\n")
    attempts = attempts or CORE_RUNS.get(corner.name, CORE_RUNS_DEFAULT)
    for index, (method, step) in enumerate(attempts):
        try:
            wave = run_deck(corner, "model_core", parameters + f".param step={step:.3g}\n.option method={method}\n", tag)
            break
        except BenchError:
            if index == len(attempts) - 1:
                raise
    schedule["integration"] = (method, step)
    if not bias_settled(wave, schedule["launches"][0]):
        raise BenchError("the tail bias was still moving at the first launch")
    return wave, schedule


# Parameter file

def params_record(corner, sweep, fine_step, dnl, offset, reload_error, carry, window, source):
    record = {
        "corner": corner.name, "wscale": corner.wscale, "vdd": corner.vdd,
        "ring_ghz_fine0": [round(value, 6) for value in sweep["fine0"]],
        "ring_ghz_fine127": [round(value, 6) for value in sweep["fine127"]],
        "fine_ps_per_code": fine_step,
        "fine_dnl_lsb": dnl,
        "detector_offset_ps": offset,
        "reload_error_ps": reload_error,
        "reload_carry": carry,
        "window_open_ps": window["open_ps"],
        "window_close_ps": window["close_ps"],
        "source": source,
    }
    check_record(record)
    return record


def check_record(record):
    for key in ("ring_ghz_fine0", "ring_ghz_fine127", "fine_ps_per_code"):
        if len(record[key]) != BANDS:
            raise BenchError(f"{key} holds {len(record[key])} values, not {BANDS}")
    numbers = record["ring_ghz_fine0"] + record["ring_ghz_fine127"] + [record[key] for key in (
        "fine_dnl_lsb", "detector_offset_ps", "reload_error_ps", "reload_carry", "window_open_ps",
        "window_close_ps")]
    numbers += [step for step in record["fine_ps_per_code"] if step is not None]
    numbers += [record[key] for key in ("ring_swing_mv", "replica_swing_mv") if key in record]
    if not all(isinstance(value, float) and np.isfinite(value) for value in numbers):
        raise BenchError("the parameter record holds a value that is not a finite number")


# Bench

def ring_wave(corner, band, fine, switch, stop, tag, step, nodeset=""):
    parameters = (f".param band={band} fine_start=0 fine_end={fine} switch={switch:.4g} stop={stop:.4g}"
                  f" step={step:.3g}\n") + nodeset
    return run_deck(corner, "model_ring", parameters, tag)


def ring_pair(corner, band, switch, stop, ladder, nodeset):
    wave = ladder.run(lambda step: ring_wave(corner, band, FINE_MAX, switch, stop, f"band{band}", step, nodeset))
    return periods_around_switch(wave["time"], wave["fb"], switch)


def sweep_rings(corner, ladder, nodeset=""):
    """Every band at fine 0 and then fine 127 in one run each; the run length follows the periods
    of the band before, with room for a band a tenth slower. The operating point of each run starts
    from nodeset, which halves its CPU."""
    fine0, fine127 = [], []
    guess0, guess127 = 0.30e-9, 0.36e-9
    for band in range(BANDS):
        switch = 2.3 * guess0 * 1.1
        stop = switch + (SKIP_AFTER_SWITCH + 2.6) / 2 * guess127 * 1.1
        try:
            period0, period127 = ring_pair(corner, band, switch, stop, ladder, nodeset)
        except measure.MeasureError:
            # a band much slower than the one before: once more with twice the time
            period0, period127 = ring_pair(corner, band, 2 * switch, 2 * stop, ladder, nodeset)
        fine0.append(1e-9 / period0)
        fine127.append(1e-9 / period127)
        if band:
            guess0 = period0 + max(period0 - 1e-9 / fine0[-2], 0)
            guess127 = period127 + max(period127 - 1e-9 / fine127[-2], 0)
        else:
            guess0, guess127 = period0, period127
    return {"fine0": fine0, "fine127": fine127}


def sweep_fine(corner, band, period_guess, ladder, nodeset=""):
    """Periods at fine 0 and each fine bit alone, each switched in from fine 0 at the same moment.

    The operating point is always found at fine 0, where it converges at every band, and the runs
    share their start-up and time step, so the bit weights come out of the differences.
    """
    switch = 1.7 * period_guess
    stop = switch + (SKIP_AFTER_SWITCH + DNL_CROSSINGS + 0.6) / 2 * period_guess * 1.05

    def at_step(step):
        period_at = {}
        for code in DNL_CODES:
            wave = ring_wave(corner, band, code, switch, stop, f"band{band}_fine{code}", step, nodeset)
            period_at[code] = periods_around_switch(wave["time"], wave["fb"], switch, count=DNL_CROSSINGS)[1] * 1e12
        return period_at

    return ladder.run(at_step)


def model_figures(params_path, folder):
    try:
        return model_runs.figures(str(params_path), str(folder))
    except Exception as error:
        raise BenchError(f"the model runs failed: {error}") from error


def noise_figures(corner, record):
    try:
        found = noise_budget.estimate(corner.header, corner.netlist, str(corner.folder), record)
    except Exception as error:
        raise BenchError(f"the noise budget failed: {error}") from error
    return {key: value for key, value in found.items() if key.startswith("jitter")}


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def long_votes(corner):
    """Forty decisions at fixed codes for each REF frequency and band of the slow-ring review case (R5),
    with the sequences written to votes_long.csv."""
    rows = []
    half = corner.vdd / 2
    bias = bias_operating_point(corner)
    for ref_mhz, band in LONG_VOTE_CASES:
        codes = [(band, LONG_VOTE_FINE)] * 3
        wave, schedule = run_core(corner, codes, bias, ref_mhz * 1e6, LONG_VOTE_CYCLES, f"long_{ref_mhz}_{band}")
        sequence = vote_sequence(wave, schedule["launches"][0], ref_mhz * 1e6, half, LONG_VOTE_CYCLES)
        for name, levels in sequence.items():
            show(f"long_{ref_mhz}mhz_band{band}_{name}", int(levels.sum()))
        for cycle in range(LONG_VOTE_CYCLES):
            rows.append(f"{ref_mhz},{band},{cycle + 1}," + ",".join(str(sequence[name][cycle]) for name in ("early", "miss", "passed")))
    (corner.folder / "votes_long.csv").write_text("ref_mhz,band,decision,early,miss,passed\n" + "\n".join(rows) + "\n")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    started = children_cpu()
    status = 0
    try:
        corner = Corner()
        if "--long-votes" in arguments:
            long_votes(corner)
            return status

        # ring sweep, each run starting from the operating point at band 0
        phase = children_cpu()
        start = ring_operating_point(corner)
        nodeset = reload_measure.nodeset_lines(start)
        sweep = sweep_rings(corner, StepLadder(SWEEP_STEPS.get(corner.name, SWEEP_STEPS_DEFAULT)), nodeset)
        fine0, fine127 = np.array(sweep["fine0"]), np.array(sweep["fine127"])
        show("ring_fmax_ghz", float(fine0[0]))
        show("ring_fmin_ghz", float(fine127[-1]))
        show("band_overlap_pct", band_overlap_pct(fine0, fine127))
        worst_carry, least_carry = carry_ratio(1e3 / fine0)
        show("band_carry_max_lsb", worst_carry)
        show("band_carry_min_lsb", least_carry)
        # Past a band code that speeds the ring, the band search, the lock code and the fitted model
        # mean nothing, so the bench stops here. The band figures printed above are measured and
        # are judged; every later row has no figure and fails as not measured.
        wrong = faster_bands(fine0, fine127)
        if wrong:
            print(f"model bench: bands {wrong} run faster than the band below them, so the band code is "
                  f"not monotonic and the bench stops after the band figures", file=sys.stderr)
            show("cpu_ring_s", round(children_cpu() - phase, 1))
            return status

        # fine DNL at the band that holds 3.2 GHz
        lock_band = code_for(HIGH_HZ / 1e9, fine0, fine127)[0]
        period_at = sweep_fine(corner, lock_band, 1e-9 / fine0[lock_band], StepLadder(RING_STEPS), nodeset)
        lock_fine = fine_for(1e12 / HIGH_HZ, period_at)
        dnl, lsb = fine_dnl(period_at)
        fine_step = [None] * BANDS
        fine_step[lock_band] = (period_at[64] - period_at[0]) / 64
        show("fine_dnl_lsb", dnl)
        show("fine_lsb_ps", lsb)
        show("cpu_ring_s", round(children_cpu() - phase, 1))
        phase = children_cpu()

        # detector
        offset = detector_offset_ps(corner)
        show("detector_offset_ps", offset)
        show("cpu_detector_s", round(children_cpu() - phase, 1))
        phase = children_cpu()

        # core: 3.2 GHz, then far fast, then far slow
        codes = [(lock_band, lock_fine), code_for(FAST * HIGH_HZ / 1e9, fine0, fine127),
                 code_for(SLOW * HIGH_HZ / 1e9, fine0, fine127)]
        fit = os.environ.get(FIT_CARRY) == "fit"
        wave, schedule = run_core(corner, codes, bias_nodes(start), step_ps=REF_STEP_PS if fit else 0.0)
        half = corner.vdd / 2
        window = window_and_reload(wave, schedule["launches"][0], REF_HZ, half)
        reload_error = offset - (window["pin_skew_ps"] - window["mux_error_ps"])
        show("window_open_ps", window["open_ps"])
        show("window_close_ps", window["close_ps"])
        show("reload_error_ps", reload_error)
        for case, launch in zip(("lock", "fast", "slow"), schedule["launches"]):
            for name, level in votes(wave, launch, REF_HZ, half).items():
                show(f"{case}_{name}", level)

        # reload carry, against the lock code's decisions once more without the step, or as fitted
        if fit:
            stepped = mux_errors(wave, schedule["launches"][0], REF_HZ, STEP_EDGE + 1)[STEP_EDGE - 1:]
            wave, _ = run_core(corner, codes, bias_nodes(start), cycles=STEP_EDGE + 1, tag="plain",
                               attempts=[schedule["integration"]])
            plain = mux_errors(wave, schedule["launches"][0], REF_HZ, STEP_EDGE + 1)[STEP_EDGE - 1:]
            carry = reload_carry(stepped, plain)
            show("reload_step_ps", stepped[0] - plain[0])
        else:
            carry = case_carry(corner)
        show("reload_carry", carry)

        show("cpu_core_s", round(children_cpu() - phase, 1))

        # parameter file and model
        source = f"signoff sim signoff/mdll.toml model --corner {corner.name}"
        if corner.wscale != 1:
            source += f" --at wscale={corner.wscale:g}"
        record = params_record(corner, sweep, fine_step, dnl, offset, reload_error, carry, window, source)
        params_path = corner.folder / "params.json"
        params_path.write_text(json.dumps(record, indent=1) + "\n")
        found = model_figures(params_path, corner.folder)

        # The jitter row is stated at the slow corner alone, so the noise budget runs only there.
        if corner.name == "ss":
            found.update(noise_figures(corner, record))
        for name, value in found.items():
            if isinstance(value, (int, float)):
                show(name, value)

        # tail bias, whose ring swing the case files keep
        bias = bias_figures.measure_bias(corner)
        record["ring_swing_mv"] = bias["ring_swing_mv"]
        record["replica_swing_mv"] = bias["replica_swing_mv"]
        check_record(record)
        params_path.write_text(json.dumps(record, indent=1) + "\n")
        for name, value in bias.items():
            show(name, value)
        for name, value in bias_figures.against_tt(corner, bias, seeds=True).items():
            show(name, value)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
