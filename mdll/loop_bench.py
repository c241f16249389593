"""Closed loop on transistors at one corner, run through signoff: signoff sim signoff/mdll.toml loop --corner tt"""

import json
import math
import pathlib
import subprocess
import sys

import numpy as np

from mdll import bench, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
RING_DECK = ROOT / "benches" / "loop_ring.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"
STANDIN = ROOT / "benches" / "standin" / "standin.inc"

REF_HZ = 400e6
RATIO = 8
TARGET_HZ = REF_HZ * RATIO
BAND_BITS, FINE_BITS = 5, 7
MIDDLE = 2 ** (FINE_BITS - 1)
SEARCH_FINE = 21            # fine code held during band search

RING_STOP_NS = 2.2
RING_SETTLE_NS = 0.8
FINE_RUNS = 4

# The logic releases FORCE after REF edge 10 on the restore path (two edges of reset
# synchroniser, one start edge and eight settle edges), so edge 11 launches the ring.
LAUNCH_EDGE = 11
START_OFFSET = -2           # fine codes from the found code, fast side
LOCK_CYCLES = 32            # REF cycles from the launch to the phase step
WINDOW = 8                  # locked cycles just before the step
STEP_PS = 20.0
STEP_CYCLES = 10
LOCK_BAND_PS = 5.0
SETTLE_BAND_PS = 5.0


BenchError = bench.BenchError


class Corner(bench.Corner):
    def __init__(self):
        super().__init__()
        self.standin = False
        self.ring_runs = {}


def ngspice(corner, deck, log_name):
    """Run a deck from benches/ in the corner's folder; an error, an abort or a missing end mark raises."""
    log = corner.folder / f"{log_name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if done.returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in {log_name} (exit {done.returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


def write_include(corner, name, lines):
    text = [f"* {name} for the loop bench at corner {corner.name}"]
    if corner.standin:
        # ngspice keeps the first definition of a subcircuit, so the stand-ins go ahead of the cells
        text.append('.include "standin.inc"')
    text += [f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines]
    (corner.folder / name).write_text("\n".join(text) + "\n")


def standin_text(names):
    """The stand-in file cut down to the named blocks, with its models."""
    text = STANDIN.read_text()
    blocks = {part.split()[0]: ".subckt " + part.split(".ends")[0] + ".ends" for part in text.split(".subckt ")[1:]}
    unknown = set(names) - set(blocks)
    if unknown:
        raise BenchError(f"no stand-in for {sorted(unknown)}")
    keep = [line for line in text.split("\n") if line.startswith(".model")]
    return "\n".join(keep + [blocks[name] for name in names]) + "\n"


# Ring frequency

def ring_hz(corner, band, fine):
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise BenchError(f"codes out of range: band {band}, fine {fine}")
    if (band, fine) in corner.ring_runs:
        return corner.ring_runs[band, fine]
    write_include(corner, "loop_ring.inc", [f".param band={band} fine={fine} ring_stop={RING_STOP_NS}n"])
    ngspice(corner, RING_DECK, f"ring_{band}_{fine}")
    wave = measure.read_wrdata(corner.folder / "ring.dat")
    edges = measure.crossings(wave["time"], wave["fb"], 0.0, "rise")
    edges = edges[edges > RING_SETTLE_NS * 1e-9]
    # too slow for the run to show, or still
    found = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else 0.0
    corner.ring_runs[band, fine] = found
    return found


def slowest_reaching(frequency, width, fine=MIDDLE):
    """Highest code whose frequency still reaches the target, by bisection (frequency falls as the code rises)."""
    low, high = 0, 2 ** width - 1
    while low < high:
        code = (low + high + 1) // 2
        if frequency(code) >= TARGET_HZ:
            low = code
        else:
            high = code - 1
    return low


def fine_for_target(frequency, runs=FINE_RUNS):
    """Fine code (real) at which the ring period equals the target, and the period step per code there.

    The period is close to linear in the fine code, so a secant search from the middle and the
    end on the target's side gets there in a few runs. The step comes from the two runs that
    lie nearest the answer.
    """
    target = 1 / TARGET_HZ
    periods = {}

    def period(code):
        hz = frequency(code)
        if hz <= 0:
            raise BenchError(f"the ring does not oscillate at fine code {code}")
        periods[code] = 1 / hz
        return periods[code]

    period(MIDDLE)
    period(2 ** FINE_BITS - 1 if periods[MIDDLE] < target else 0)
    estimate = None
    for _ in range(runs - 2):
        nearest = sorted(periods, key=lambda code: abs(periods[code] - target))[:2]
        first, second = sorted(nearest)
        slope = (periods[second] - periods[first]) / (second - first)
        if slope <= 0:
            raise BenchError(f"the ring period does not rise with the fine code ({periods})")
        estimate = first + (target - periods[first]) / slope
        code = int(np.clip(round(estimate), 0, 2 ** FINE_BITS - 1))
        if code in periods:
            break
        period(code)
    nearest = sorted(periods, key=lambda code: abs(periods[code] - target))[:2]
    first, second = sorted(nearest)
    slope = (periods[second] - periods[first]) / (second - first)
    if slope <= 0:
        raise BenchError(f"the ring period does not rise with the fine code ({periods})")
    estimate = first + (target - periods[first]) / slope
    if not 0 <= estimate <= 2 ** FINE_BITS - 1:
        raise BenchError(f"the target lies outside the fine range of the band (code {estimate:.1f})")
    return estimate, slope


def find_codes(corner):
    # The band that the logic's band search keeps: the slowest one still fast at the search code,
    # so the target lies well inside the fine range, away from the rails.
    band = slowest_reaching(lambda code: ring_hz(corner, code, SEARCH_FINE), BAND_BITS)
    fine, slope = fine_for_target(lambda code: ring_hz(corner, band, code))
    return band, fine, slope


# Whole loop

def compile_logic(corner):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", "mdll_cosim.vvp", "-s", "mdll_cosim", *sources],
                          cwd=corner.folder, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def source_edge_s(edge):
    """Time of REF edge number edge at the pulse source (first edge at 0.5 ns)."""
    return 0.5e-9 + edge / REF_HZ


def run_loop(corner, band, fine):
    compile_logic(corner)
    step_edge = LAUNCH_EDGE + LOCK_CYCLES
    stop = source_edge_s(step_edge + STEP_CYCLES) + STEP_PS * 1e-12 + 0.4e-9
    write_include(corner, "loop.inc", [f".param band={band} fine={fine}",
                                       f".param step_edge={step_edge} step={STEP_PS:g}p",
                                       f".param loop_stop={stop * 1e9:.3f}n"])
    ngspice(corner, LOOP_DECK, "loop")
    return measure.read_wrdata(corner.folder / "loop.dat"), source_edge_s(step_edge)


def figures(wave, vdd, step_s):
    """Figures of one loop run and its per-cycle record, from its waveforms."""
    time = wave["time"]
    half = vdd / 2
    released = measure.crossings(time, wave["v(force)"], half, "fall")
    if released.size == 0:
        raise BenchError("FORCE was never released")
    ref_edges = measure.crossings(time, wave["refd"], 0.0, "rise")
    ref_edges = ref_edges[ref_edges > released[0]]
    step_index = int(np.searchsorted(ref_edges, step_s))
    if step_index < WINDOW + 1 or ref_edges.size < step_index + STEP_CYCLES:
        raise BenchError(f"{ref_edges.size} REF edges after FORCE was released, the step at edge {step_index}: "
                         f"too few for a locked window of {WINDOW} and {STEP_CYCLES} cycles after the step")
    ref_edges = ref_edges[:step_index + STEP_CYCLES]

    fb_edges = measure.crossings(time, wave["fbd"], 0.0, "rise")
    errors = measure.reload_errors(ref_edges, fb_edges, 1 / TARGET_HZ)
    levels = np.interp(ref_edges, time, wave["v(lock)"])
    code = sum((1 - np.interp(ref_edges, time, wave[f"v(f{bit})"]) / vdd) * 2 ** bit for bit in range(FINE_BITS))
    locked = measure.held_lock(levels[:step_index], errors[:step_index] * 1e12, WINDOW, LOCK_BAND_PS)

    window_start, window_stop = ref_edges[step_index - WINDOW], ref_edges[step_index]
    inside = slice(step_index - WINDOW, step_index)
    output = measure.crossings(time, wave["v(ckoutp)"], half, "rise")
    output = output[(output >= window_start) & (output < window_stop)]
    eighth = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] for edge in ref_edges[inside]])
    opens, closes = measure.select_window(measure.crossings(time, wave["v(xcore.sel)"], half, "rise"),
                                          measure.crossings(time, wave["v(xcore.sel)"], half, "fall"), eighth)
    launch = measure.crossings(time, wave["first"], 0.0, "rise")
    launch = launch[launch > released[0]]

    found = {
        "locked": int(locked),
        "lock_cycle": int(np.argmax(levels > 0.5)) if np.any(levels > 0.5) else -1,
        "launch_ps": (launch[0] - ref_edges[0]) * 1e12 if launch.size else float("nan"),
        "reload_error_ps": float(np.mean(errors[inside])) * 1e12,
        "reload_error_pp_ps": float(np.ptp(errors[inside])) * 1e12,
        "window_open_ps": opens * 1e12,
        "window_close_ps": closes * 1e12,
        "spur_dbc": measure.spur_dbc(output, RATIO),
        "power_mw": measure.power_mw(time, wave["supply"], vdd, window_start, window_stop),
        "fine_locked": int(round(float(np.median(code[inside])))),
    }
    settled = measure.settle_cycle(errors[:step_index] * 1e12, SETTLE_BAND_PS, found["reload_error_ps"])
    if settled is not None:
        found["settle_cycles"] = settled
    record = {"ref_edge_s": ref_edges, "reload_error_s": errors, "lock_v": levels, "fine_code": code,
              "step_index": step_index}
    return found, record


# Model against transistors after the phase step

def model_params(corner, band, fine, slope_s, found):
    """Parameters for the edge-time model from this bench's own runs.

    Only the band in use is measured. Its line (period against fine code, through the lock
    code at the measured slope) is written for every band, which the phase step never leaves.
    """
    period_ps = 1e12 / TARGET_HZ
    step_ps = slope_s * 1e12
    fast = 1000 / (period_ps - step_ps * fine)
    slow = 1000 / (period_ps + step_ps * (2 ** FINE_BITS - 1 - fine))
    steps = [None] * 2 ** BAND_BITS
    steps[band] = step_ps
    return {
        "corner": corner.name, "wscale": corner.wscale, "vdd": corner.vdd,
        "ring_ghz_fine0": [fast] * 2 ** BAND_BITS,
        "ring_ghz_fine127": [slow] * 2 ** BAND_BITS,
        "fine_ps_per_code": steps,
        "fine_dnl_lsb": 0.0,
        "detector_offset_ps": 0.0,
        "reload_error_ps": found["reload_error_ps"],
        "window_open_ps": found["window_open_ps"],
        "window_close_ps": found["window_close_ps"],
        "source": f"python3 -m mdll.loop_bench at {corner.name}: ring runs of band {band} and the locked window",
    }


def model_step(corner, band, params, fine_locked):
    from mdll import model_runs

    path = corner.folder / "loop_params.json"
    path.write_text(json.dumps(params, indent=1))
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    return np.asarray(model_runs.phase_step(str(path), str(folder), band, fine_locked, STEP_PS, STEP_CYCLES), float)


def write_record(corner, record, model_errors):
    count = record["ref_edge_s"].size
    model_column = np.full(count, np.nan)
    if model_errors is not None:
        model_column[record["step_index"]:record["step_index"] + model_errors.size] = model_errors * 1e-12
    step = np.zeros(count)
    step[record["step_index"]:] = STEP_PS * 1e-12
    table = np.column_stack([np.arange(count), record["ref_edge_s"], record["reload_error_s"], record["lock_v"],
                             record["fine_code"], step, model_column])
    np.savetxt(corner.folder / "cycles.csv", table, delimiter=",", fmt="%.9g",
               header="cycle,ref_edge_s,reload_error_s,lock_v,fine_code,ref_step_s,model_error_s", comments="")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    standins = arguments[arguments.index("--standin") + 1].split(",") if "--standin" in arguments else []
    started = bench.children_cpu()
    status = 0
    try:
        corner = Corner()
        if standins:
            (corner.folder / "standin.inc").write_text(standin_text(standins))
            corner.standin = True
        band, fine, slope = find_codes(corner)
        start = int(np.clip(math.floor(fine) + START_OFFSET, 0, 2 ** FINE_BITS - 1))
        print(f"band = {band}")
        print(f"fine_found = {fine:.2f}")
        print(f"fine_start = {start}")
        print(f"ring_ps_per_code = {slope * 1e12:.4g}")
        print(f"ring_runs = {len(corner.ring_runs)}")

        wave, step_s = run_loop(corner, band, start)
        found, record = figures(wave, corner.vdd, step_s)
        for name, value in found.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

        model_errors = None
        step_errors = record["reload_error_s"][record["step_index"]:] * 1e12
        try:
            params = model_params(corner, band, found["fine_locked"], slope, found)
            model_errors = model_step(corner, band, params, found["fine_locked"])
        except Exception as error:  # noqa: BLE001
            # The model row then has no figure and fails, while the transistor figures stand.
            print(f"loop bench: no model comparison: {type(error).__name__}: {error}", file=sys.stderr)
        if model_errors is not None:
            print(f"model_error_pct = {measure.model_error_pct(model_errors, step_errors, STEP_PS):.4g}")
        write_record(corner, record, model_errors)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {bench.children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
