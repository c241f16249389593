"""Tail bias start on transistors: the core from EN through SETTLE_EXIT REF cycles of FORCE to the
third reload (benches/bias_start.sp), kept out of CI and run through signoff at one corner:
    signoff sim signoff/mdll.toml bias_start --corner ss --at wscale=1.0
BIAS_START_CYCLES sets the REF cycles from EN to the release, and BIAS_START_BAND with
BIAS_START_FINE a code in place of the model case file's.
"""

import json
import os
import sys

import numpy as np

from mdll import measure, model, model_bench, model_cases
from mdll.bench import BenchError, Corner, children_cpu


REF_HZ = 400e6
RATIO = 8
REF_START = 0.5e-9
SETTLE_CYCLES = 8                 # SETTLE_EXIT, the shorter of the two settle times
ENABLE_EDGE = 1                   # REF edge ahead of which EN rises
AHEAD = 0.2                       # EN and the release come this share of a period before a REF edge
RELOADS = 3
SETTLE_SHARE = 0.01
# Integration and maximum step, tried in turn. At ff, trap at 1.5 ps stalled at the detector's
# decision after the third reload in two runs of three, and backward Euler at 1 ps runs the ring
# 0.6% fast there, which moves every reload error by about 15 ps. Trap at 1 ps ran through.
RUNS = {"ff": (("trap", 1e-12), ("gear maxord=1", 1e-12))}


# Codes

def case_code(path, ref_hz=REF_HZ):
    """Band and fine code of a model parameter file at RATIO x REF: the band whose span holds it nearest
    mid code, the fine code from that band's period table."""
    params = model.load_params(path)
    band, _ = model_bench.code_for(RATIO * ref_hz / 1e9, params["ring_ghz_fine0"], params["ring_ghz_fine127"])
    fine = int(np.clip(round(model.ref_fine_code(params, band, ref_hz / 1e6)), 0, model.FINE_MAX))
    return band, fine


def pick_code(corner, cases=model_cases.CASES, netlists=model_cases.NETLISTS):
    """The code of the corner's model case file, which must be current."""
    path = model_cases.case_path(corner.name, corner.wscale, cases)
    stale = model_cases.stale_netlists(path, netlists)
    if stale:
        raise BenchError(f"{path.name} is stale ({', '.join(name for name, _ in stale)}), make model-cases again")
    return (*case_code(path), path.name)


# Schedule and run

def schedule(ref_hz=REF_HZ, settle_cycles=SETTLE_CYCLES, enable_edge=ENABLE_EDGE, reloads=RELOADS):
    """EN, FORCE release, launch edge and stop. EN and the release come at the same point of REF's low
    half, settle_cycles apart, and the launch is the REF edge after the release."""
    period = 1 / ref_hz
    enable = REF_START + (enable_edge - AHEAD) * period
    release = enable + settle_cycles * period
    launch = release + AHEAD * period
    return {"enable": enable, "release": release, "launch": launch, "stop": launch + (reloads + 0.6) * period}


def run_start(corner, band, fine, times, ref_hz=REF_HZ):
    """The deck at each integration of the corner's ladder until one runs through. Returns the
    waveforms and the integration that ran."""
    parameters = (f".param ref_hz={ref_hz:.6g} band={band} fine={fine}\n"
                  + "".join(f".param {name}={value:.6g}\n" for name, value in times.items()))
    attempts = RUNS.get(corner.name, model_bench.CORE_RUNS_DEFAULT)
    for index, (method, step) in enumerate(attempts):
        try:
            wave = model_bench.run_deck(corner, "bias_start", parameters + f".param step={step:.3g}\n"
                                        f".option method={method}\n", f"{method.split()[0]}_{step * 1e12:g}ps")
        except BenchError:
            if index == len(attempts) - 1:
                raise
            continue
        # ngspice can end a transient early without an error line
        if wave["time"][-1] < times["stop"] - 1e-12:
            raise BenchError(f"the run ended at {wave['time'][-1] * 1e9:.4g} ns, before {times['stop'] * 1e9:.4g} ns")
        return wave, (method, step)


# Measurements

def rise_time(time, value, level, after=0.0):
    """First rising crossing of a level after a time."""
    found = measure.crossings(time, value, level, "rise")
    found = found[found > after]
    if found.size == 0:
        raise measure.MeasureError(f"the signal does not rise through {level:g} after {after * 1e9:.4g} ns")
    return float(found[0])


def final_level(time, value, span):
    """Time average over the last span of the run."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time[-1] - time[0] < span:
        raise measure.MeasureError(f"the run is shorter than the {span * 1e9:.3g} ns its final value needs")
    inside = time >= time[-1] - span
    start = np.interp(time[-1] - span, time, value)
    points = np.concatenate([[time[-1] - span], time[inside]])
    values = np.concatenate([[start], value[inside]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / span)


def settle_time(time, value, start, final, share=SETTLE_SHARE):
    """Time from start until value enters and stays within share of final, the entry interpolated
    on the band's edge. A value outside the band at the end of the run has not settled."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    band = share * abs(final)
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise measure.MeasureError(f"the value is not within {100 * share:g}% of its final value at the end of the run")
    edge = final + np.sign(value[last] - final) * band
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def level_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"the run does not reach {moment * 1e9:.4g} ns")
    return float(np.interp(moment, time, value))


def tail_figures(wave, times, vdd, period):
    """TAIL's settling from EN at the bias_dac pin, its overshoot, and its distance at the FORCE
    release, each against its average over the last REF cycle; the stage current likewise.

    EN is taken at its first rise after its source's edge. The kit buffer starts from zero nodes
    and its output can pass VDD/2 for a few ps at the start of the run.
    """
    time, tail, current = wave["time"], wave["v(tail)"], wave["isense"]
    enabled = rise_time(time, wave["v(en)"], vdd / 2, times["enable"])
    final = final_level(time, tail, period)
    if final <= 0:
        raise measure.MeasureError("TAIL does not rise from 0")
    current_final = final_level(time, current, period)
    release = level_at(time, tail, times["release"])
    return {
        "en_ns": enabled * 1e9,
        "tail_final_mv": final * 1e3,
        "tail_settle_ns": settle_time(time, tail, enabled, final) * 1e9,
        "tail_overshoot_mv": (np.max(tail[time >= enabled]) - final) * 1e3,
        "tail_overshoot_pct": 100 * (np.max(tail[time >= enabled]) - final) / final,
        "tail_release_mv": (release - final) * 1e3,
        "tail_release_pct": 100 * (release - final) / final,
        "stage_current_release_pct": 100 * (level_at(time, current, times["release"]) - current_final) / current_final,
        "tail_ripple_mv": float(np.ptp(tail[time >= time[-1] - period])) * 1e3,
    }


def cycle_ghz(wave, launch, ref_hz, cycle):
    """Ring frequency within one REF cycle after the launch (cycle 1 ends at the first reload),
    from the FB crossings between its launched edge and its eighth, the launched period left out."""
    references = measure.crossings(wave["time"], wave["refd"], 0.0, "rise")
    references = references[references > launch - 0.5 / ref_hz]
    if references.size < cycle + 1:
        raise measure.MeasureError(f"the run holds {references.size} REF edges from the launch, not {cycle + 1}")
    ring = 1 / (RATIO * ref_hz)
    start, end = references[cycle - 1], references[cycle]
    feedback = measure.crossings(wave["time"], wave["fbd"], 0.0, "rise")
    feedback = feedback[(feedback > start + ring / 2) & (feedback < end - ring / 2)]
    if feedback.size < 3:
        raise measure.MeasureError(f"the ring made {feedback.size} crossings in REF cycle {cycle}")
    return (feedback.size - 2) / (feedback[-1] - feedback[1]) * 1e-9


VECTORS = ("time", "refd", "fbd", "v(en)", "v(tail)", "isense")


def figures(wave, times, vdd, ref_hz=REF_HZ, reloads=RELOADS):
    """Every figure of a run, in print order."""
    missing = [name for name in VECTORS if name not in wave]
    if missing:
        raise measure.MeasureError(f"the waveforms lack {', '.join(missing)}")
    found = tail_figures(wave, times, vdd, 1 / ref_hz)
    errors = model_bench.mux_errors(wave, times["launch"], ref_hz, reloads)
    found.update({f"reload_error_{index}_ps": float(error) for index, error in enumerate(errors, 1)})
    found.update({f"ring_ghz_cycle{cycle}": cycle_ghz(wave, times["launch"], ref_hz, cycle) for cycle in range(1, reloads + 1)})
    # what the code alone adds to every reload error once the ring runs freely
    found["ring_offset_ps"] = (RATIO / found[f"ring_ghz_cycle{reloads}"] * 1e-9 - 1 / ref_hz) * 1e12
    return found


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def settings(environ):
    """REF cycles from EN to the release, and the band and fine code when both are given."""
    try:
        cycles = int(environ.get("BIAS_START_CYCLES", SETTLE_CYCLES))
        band, fine = environ.get("BIAS_START_BAND"), environ.get("BIAS_START_FINE")
        if (band is None) != (fine is None):
            raise BenchError("BIAS_START_BAND and BIAS_START_FINE go together")
        code = None if band is None else (int(band), int(fine))
    except ValueError as error:
        raise BenchError(f"unreadable bias start setting: {error}") from None
    if cycles < 1:
        raise BenchError(f"BIAS_START_CYCLES must be at least 1, not {cycles}")
    return cycles, code


def main(environ=None):
    environ = os.environ if environ is None else environ
    started = children_cpu()
    status = 0
    try:
        corner = Corner(environ)
        cycles, code = settings(environ)

        # code for 8 x REF
        band, fine, source = pick_code(corner) if code is None else (*code, "given")
        show("settle_cycles", cycles)
        show("band", band)
        show("fine", fine)
        show("code_from", source)

        # start from EN low
        phase = children_cpu()
        times = schedule(settle_cycles=cycles)
        wave, (method, step) = run_start(corner, band, fine, times)
        show("integration", f"{method} {step * 1e12:g} ps")
        found = figures(wave, times, corner.vdd)
        for name, value in found.items():
            show(name, float(value))
        show("cpu_start_s", round(children_cpu() - phase, 1))
        record = {"corner": corner.name, "band": band, "fine": fine, "code_from": source, "times_s": times,
                  "integration": [method, step], **found}
        (corner.folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    except (BenchError, measure.MeasureError, model.ParameterError, OSError) as error:
        print(f"bias start: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
