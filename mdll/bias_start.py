"""Tail bias start on transistors: the core from EN through SETTLE_EXIT REF cycles of FORCE to the
third reload (benches/bias_start.sp), run outside signoff at one corner:
    python3 -m mdll.bias_start --corner ss
"""

import argparse
import json
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from mdll import measure, model, model_bench, model_cases, reload_bench
from mdll.bench import BenchError, Corner, children_cpu

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
CONFIG = ROOT / "signoff" / "mdll.toml"
KIT_CELLS = ("BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L")
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
MODELS = "asap7/models/ngspice/7nm_{process}.pm"
OSDI = "asap7/models/osdi/bsimcmg.osdi"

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


# Corner files

def corner_rows(limits=LIMITS):
    with open(limits, "rb") as stream:
        return {row["name"]: row for row in tomllib.load(stream)["corner"]}


def header_text(row, options, pdk_root):
    models = pathlib.Path(pdk_root) / MODELS.format(process=row["process"].upper())
    lines = [f"* {row['name']}", f".include {models}", f".option seed=1 {options}", f".temp {row['temp']:g}",
             f".param vdd={row['vdd']:g}"]
    lines += [f".param {name}={value:g}" for name, value in row["params"].items()]
    return "\n".join(lines) + "\n"


def subcircuits(text, wanted):
    """The .subckt blocks of a netlist whose names pass wanted(name), in file order."""
    found, block = [], None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt" and len(fields) > 1 and wanted(fields[1]):
            block = [line]
        elif block is not None:
            block.append(line)
            if fields[:1] and fields[0].lower() == ".ends":
                found.append("\n".join(block))
                block = None
    return found


def kit_cells(text, cells=KIT_CELLS):
    """The kit cells and the parasitic subcircuits of their extracted netlists (PM_<cell>%...).

    The kit writes its transistors as M devices with a width, and ngspice takes the OSDI model
    only on N devices, where the width is no parameter (the fins set it). Both are changed.
    """
    blocks = subcircuits(text, lambda name: name in cells or any(name.startswith(f"PM_{cell}%") for cell in cells))
    for cell in cells:
        if not any(block.split()[1] == cell for block in blocks):
            raise BenchError(f"the kit netlist has no cell {cell}")
    converted = []
    for block in blocks:
        lines = [re.sub(r"\s+w=\S+", "", "N" + line[1:], flags=re.IGNORECASE) if line[:1] in ("M", "m") and line[1:2].strip()
                 else line for line in block.splitlines()]
        converted.append("\n".join(lines))
    return converted


def write_corner(name, folder, pdk_root):
    """Header, cells and ngspice start-up file of a corner in the run folder, as signoff writes them
    for a command bench, and the Corner that the model bench's runners take."""
    rows = corner_rows()
    if name not in rows:
        raise BenchError(f"no corner {name}: {', '.join(rows)}")
    row = rows[name]
    with open(CONFIG, "rb") as stream:
        options = tomllib.load(stream)["spice"]["options"]
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text(row, options, pdk_root))

    leaves = [path.read_text() for path in sorted((ROOT / "analog").glob("*.sp"))]
    kit = kit_cells((pathlib.Path(pdk_root) / KIT_NETLIST).read_text(errors="replace"))
    netlist.write_text(f"* cells at {name}\n" + "\n".join(leaves + kit) + "\n")

    # ngspice reads .spiceinit from the folder it starts in
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {pathlib.Path(pdk_root) / OSDI}\n")
    return Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(row["vdd"]),
                   "SIGNOFF_WSCALE": str(row["params"].get("wscale", 1.0))})


# Codes

def case_code(path, ref_hz=REF_HZ):
    """Band and fine code of a model parameter file at RATIO x REF: the band whose span holds it nearest
    mid code, the fine code from that band's period table."""
    params = model.load_params(path)
    band, _ = model_bench.code_for(RATIO * ref_hz / 1e9, params["ring_ghz_fine0"], params["ring_ghz_fine127"])
    fine = int(np.clip(round(model.ref_fine_code(params, band, ref_hz / 1e6)), 0, model.FINE_MAX))
    return band, fine


def ring_code(corner, say, ref_hz=REF_HZ):
    """Code for RATIO x REF from the reload bench's ring runs: three probes fit the period to the
    codes, and up to three runs at the fitted code move it to within a fine code."""
    decks = reload_bench.Decks(corner)
    reload_bench.settle_band_nets(decks)
    codes, per_fine, band_step = reload_bench.fit_codes(decks, say)
    band, fine = codes["3g2"]
    period = 1 / (RATIO * ref_hz)
    stop = reload_bench.TOGGLE_AT + reload_bench.TOGGLE_WIDTH + 1.2 * period
    for check in range(reload_bench.CODE_CHECKS):
        quiet = reload_bench.ring_run(decks, band, fine, stop, tag=f"check{check}",
                                      step=decks.figure_step("reload_ring"))
        free = reload_bench.free_period(quiet, band, fine)
        say(f"ring_check_b{band}_f{fine}_ghz = {1e-9 / free:.5g}")
        step = int(round((period - free) / per_fine))
        if abs(step) <= reload_bench.CODE_TOLERANCE or check + 1 == reload_bench.CODE_CHECKS:
            return band, fine
        band, fine = reload_bench.moved_code(band, fine + step, band_step)


def pick_code(corner, say, cases=model_cases.CASES, netlists=model_cases.NETLISTS):
    """The model case file's code while its netlists are current, and otherwise one found on the ring."""
    path = model_cases.case_path(corner.name, corner.wscale, cases)
    stale = model_cases.stale_netlists(path, netlists)
    if not stale:
        return (*case_code(path), path.name)
    say(f"# {path.name} is stale ({', '.join(name for name, _ in stale)}), so the code comes from ring runs")
    return (*ring_code(corner, say), "ring runs")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=pathlib.Path, help="run folder (build/bias_start/CORNER)")
    parser.add_argument("--band", type=int, help="band code, with --fine, in place of the case file or ring runs")
    parser.add_argument("--fine", type=int)
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="REF cycles from EN to the release")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "bias_start" / arguments.corner
    started = children_cpu()
    status = 0
    try:
        if (arguments.band is None) != (arguments.fine is None):
            raise BenchError("--band and --fine go together")
        corner = write_corner(arguments.corner, folder.resolve(), os.environ.get("PDK_ROOT", "/opt/pdk"))

        # code for 8 x REF
        if arguments.band is None:
            band, fine, source = pick_code(corner, lambda line: print(line, flush=True))
        else:
            band, fine, source = arguments.band, arguments.fine, "given"
        show("settle_cycles", arguments.cycles)
        show("band", band)
        show("fine", fine)
        show("code_from", source)
        show("cpu_code_s", round(children_cpu() - started, 1))

        # start from EN low
        phase = children_cpu()
        times = schedule(settle_cycles=arguments.cycles)
        wave, (method, step) = run_start(corner, band, fine, times)
        show("integration", f"{method} {step * 1e12:g} ps")
        found = figures(wave, times, corner.vdd)
        for name, value in found.items():
            show(name, float(value))
        show("cpu_start_s", round(children_cpu() - phase, 1))
        record = {"corner": corner.name, "band": band, "fine": fine, "code_from": source, "times_s": times,
                  "integration": [method, step], **found}
        (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    except (BenchError, measure.MeasureError, model.ParameterError, OSError) as error:
        print(f"bias start: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
