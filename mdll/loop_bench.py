"""Loop at one corner in two runs, run through signoff: signoff sim signoff/mdll.toml loop --corner tt

The settling run is the edge-time model with the logic, fitted to this bench's ring runs and locked
window. The transistor run starts in lock with the codes held, and shows the count and the sign of
the correction. --whole runs the closed loop on transistors with the logic in d_cosim instead
(make loop-whole, about an hour of CPU)."""

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from mdll import bench, measure, model, model_runs, reload_measure, spice_solution

ROOT = pathlib.Path(__file__).resolve().parents[1]
RING_DECK = ROOT / "benches" / "loop_ring.sp"
LOOP_DECK = ROOT / "benches" / "loop.sp"
LOCKED_DECK = ROOT / "benches" / "loop_locked.sp"
STANDIN = ROOT / "benches" / "standin" / "standin.inc"

REF_HZ = 400e6
RATIO = 8
TARGET_HZ = REF_HZ * RATIO
BAND_BITS, FINE_BITS = 5, 7
MIDDLE = 2 ** (FINE_BITS - 1)
SEARCH_FINE = model_runs.SEARCH_FINE

RING_STOP_NS = 2.2
# Maximum step of the ring runs. With trap a 5 ps step lengthens the period by 0.28 ps (about one
# fine code) against 2 ps, at half the CPU, and the locked run moves the code to the balance
# itself, so the two-run bench uses 5 ps where the locked run runs trap. Backward Euler damps the
# ring by an amount that follows the step, so its ring runs keep 2 ps.
RING_STEPS = {"tt": 5e-12, "ss": 5e-12}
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

# Transistor run started in lock: FORCE over the first REF edge, the launch, two reloads left to
# the launch's late first period, three windows of the detector's votes on codes that step
# toward its balance by each window's last vote (each after one cycle for the code change), the
# step and the cycles after it. Edges are counted at the REF source from 0.
FORCE_EDGES = 1
FIRST_WINDOW_EDGE = FORCE_EDGES + 3
LOCKED_WINDOW = 3
WINDOWS = 3
LOCKED_STEP_CYCLES = 3
STEP_EDGE = FIRST_WINDOW_EDGE + WINDOWS * (LOCKED_WINDOW + 1) - 1
VOTE_DELAY_S = 0.4e-9       # the deck reads the votes this long after a REF source edge
CORE = ROOT / "benches" / "mdll_core.inc"
# Blocks of the core on supply probes, by subcircuit. duty_det stays on VDD and takes what is
# left, because a node with only sources on it stops KLU.
PROBED_BLOCKS = {"bias_dac": "bias", "ref_buffer": "ref_buffer", "mdll_ring": "ring", "div8": "div8",
                 "sel_gen": "sel_gen", "bbpd": "bbpd", "out_buffer": "out_buffer"}
POWER_BLOCKS = tuple(PROBED_BLOCKS.values())
# The probes' branch currents slowed the locked run at ff about twofold, so only tt has them.
PROBED_CORNERS = ("tt",)
# First held fine code from the free-running one, by corner and wire scale. The windows step a
# code at a time, so the first one must lie within two codes fast of the detector's balance. With
# the replica bias the balance lies 1 to 2 codes slow of the free-running code at tt, within a code
# of it at ss and ff, and 2 to 4 codes slow with doubled wires at tt and ss, where the detector
# wants FB 1.5 to 3 ps after REF.
START_OFFSETS = {("tt", 1.0): 1, ("tt", 2.0): 2, ("ss", 2.0): 2}
DCC_HELD, BIAS_HELD = 16, 8  # reset values of the duty loop and the BIAS register
VOTE_READ_S = 0.3e-9        # flags read this long after the REF crossing at the mux
# Places of window b's period rows along the path from the ring to the pin: the run's vector, its
# crossing level as a share of VDD, and the longest lag of its edge after the place before it (the
# REF crossing for stage 1) as a share of the ring period. A ring stage takes about an eighth of
# the period, dcc_trim and out_buffer about 0.42 at ss. A pair read the wrong way round adds half
# a period, which each limit catches.
PERIOD_PLACES = {"stage1": ("first", 0.0, 0.5), "tap": ("tap", 0.0, 0.5), "out": ("v(ckoutp)", 0.5, 0.65)}
TAIL_VECTOR = "v(xcore.tail)"
# Integration and maximum step of the locked run, tried in turn when a run stalls, as the model
# bench's CORE_RUNS; the ring runs that set its codes take the first one's integration. A stall
# is a Newton iterate that runs away at a detector decision, and ends the deck at once. At tt
# plain trap at 2 ps stalled at 18.16 ns on the decisions after the step to the second window's
# code. With chgtol at 1e-16 C, below the charge of the samplers' drains, the step control sees
# those nodes and shortens the step at each decision, and the same deck ran through at 2 ps in
# about the CPU of the plain run. At ff with the replica bias plain trap at 1.5 ps stalled at
# 3.14 ns in the REF driver (xrefa.n_m0_d), and backward Euler, which runs the ring about 0.5%
# fast, held codes 7 codes off the balance, so ff takes chgtol=1e-16 at 1.5 ps, which ran
# through, and trap at 1 ps before backward Euler (doc/notes/ff-step.md, doc/notes/stall-restart.md).
LOCKED_RUNS = {"tt": (("trap chgtol=1e-16", 2e-12), ("trap", 1.8e-12), ("gear maxord=1", 1e-12)),
               "ff": (("trap chgtol=1e-16", 1.5e-12), ("trap", 1e-12), ("gear maxord=1", 1e-12))}
LOCKED_RUNS_DEFAULT = (("trap", 2e-12), ("trap", 1.8e-12), ("gear maxord=1", 1e-12))

# Settling run on the model with the logic
SETTLE_START = 4            # preset codes slow of the balance
SETTLE_PHASE_PS = 30.0      # REF phase error from the first cycle after launch
SETTLE_LIMIT = 150
SETTLE_HOLD = 16


BenchError = bench.BenchError


class Corner(bench.Corner):
    def __init__(self):
        super().__init__()
        self.standin = False
        self.whole = False
        self.ring_nodeset = ""
        self.ring_runs = {}


def ngspice(corner, deck, log_name):
    """Run a deck from benches/ in the corner's folder; an error, an abort or a missing end mark raises."""
    log = corner.folder / f"{log_name}.log"
    returncode, text = bench.run_ngspice(deck, corner.folder, log, corner.folder / f"{pathlib.Path(deck).stem}.inc")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in {log_name} (exit {returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


def write_include(corner, name, lines):
    text = [f"* {name} for the loop bench at corner {corner.name}"]
    if corner.standin:
        # ngspice keeps the first definition of a subcircuit, so the stand-ins go ahead of the cells
        text.append('.include "standin.inc"')
    text += [f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines]
    (corner.folder / name).write_text("\n".join(text) + "\n")


def probed_core(text):
    """mdll_core from the core include with each block of PROBED_BLOCKS on a zero-volt supply
    probe Vp<block> from VDD, for a run that defines it ahead of the include."""
    found = re.search(r"(?ms)^\.subckt mdll_core .*?^\.ends\b", text)
    if found is None:
        raise BenchError("the core include holds no mdll_core")
    lines = found[0].splitlines()
    header = 1
    while lines[header].startswith("+"):
        header += 1
    body = lines[header:]
    probes, moved = [], set()
    for index, line in enumerate(body):
        words = line.split()
        if len(words) >= 3 and words[-1] in PROBED_BLOCKS and words[-3:-1] == ["VDD", "VSS"]:
            block = PROBED_BLOCKS[words[-1]]
            body[index] = re.sub(r"\bVDD VSS (\S+)\s*$", rf"VP_{block.upper()} VSS \1", line)
            probes.append(f"Vp{block} VP_{block.upper()} VDD 0")
            moved.add(words[-1])
    missing = sorted(set(PROBED_BLOCKS) - moved)
    if missing or len(probes) != len(PROBED_BLOCKS):
        raise BenchError(f"the core include has no single instance on VDD of {', '.join(missing) or 'some block'}")
    return "\n".join(["* mdll_core with supply probes, written by the loop bench", *lines[:header], *probes,
                      *body])


def probe_lines(corner):
    """The probed core, its saves and the .ic of its probe nodes where the corner has probes."""
    if corner.name not in PROBED_CORNERS:
        return [".param probes=0"]
    nodes = [f"VP_{block.upper()}" for block in POWER_BLOCKS]
    return [".param probes=1", probed_core(CORE.read_text()),
            ".save " + " ".join(f"i(v.xcore.vp{block})" for block in POWER_BLOCKS),
            # uic starts every node at 0 V that has no .ic of its own, as the supply nodes
            ".ic " + " ".join(f"v(xcore.{node.lower()})={corner.vdd:g}" for node in nodes)]


def standin_text(names):
    """The stand-in file cut down to the named blocks, with its models."""
    text = STANDIN.read_text()
    blocks = {part.split()[0]: ".subckt " + part.split(".ends")[0] + ".ends" for part in text.split(".subckt ")[1:]}
    unknown = set(names) - set(blocks)
    if unknown:
        raise BenchError(f"no stand-in for {sorted(unknown)}")
    keep = [line for line in text.split("\n") if line.startswith(".model")]
    return "\n".join(keep + [blocks[name] for name in names]) + "\n"


def method_line(corner):
    """Integration of the ring runs and of the transistor run they set the codes for; the whole
    loop deck (loop.sp) runs backward Euler at every corner. The ring runs leave out the locked run's
    chgtol, which they do not need at their 5 ps step."""
    method = "gear maxord=1" if corner.whole else LOCKED_RUNS.get(corner.name, LOCKED_RUNS_DEFAULT)[0][0].split()[0]
    return f".option method={method}"


# Ring frequency

def ring_step(corner):
    return 2e-12 if corner.whole else RING_STEPS.get(corner.name, 2e-12)


def ring_hz(corner, band, fine):
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise BenchError(f"codes out of range: band {band}, fine {fine}")
    if (band, fine) in corner.ring_runs:
        return corner.ring_runs[band, fine]
    write_include(corner, "loop_ring.inc", [f".param band={band} fine={fine} ring_stop={RING_STOP_NS}n "
                                            f"ring_step={ring_step(corner) * 1e12:g}p",
                                            method_line(corner), corner.ring_nodeset])
    text = ngspice(corner, RING_DECK, f"ring_{band}_{fine}")
    if not corner.ring_nodeset:
        # the later runs start their operating point from this one's
        corner.ring_nodeset = reload_measure.nodeset_lines(spice_solution.initial_solution(text))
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


def edges_after_release(wave, vdd, step_s, before, after, window):
    """REF crossings at the mux from the launch on, cut to after cycles from the step, with the
    FORCE release and the step's index; before cycles must lead the step."""
    released = measure.crossings(wave["time"], wave["v(force)"], vdd / 2, "fall")
    if released.size == 0:
        raise BenchError("FORCE was never released")
    ref_edges = measure.crossings(wave["time"], wave["refd"], 0.0, "rise")
    ref_edges = ref_edges[ref_edges > released[0]]
    step_index = int(np.searchsorted(ref_edges, step_s))
    if step_index < before or ref_edges.size < step_index + after:
        raise BenchError(f"{ref_edges.size} REF edges after FORCE was released, the step at edge {step_index}: "
                         f"too few for a locked window of {window} and {after} cycles after the step")
    return ref_edges[:step_index + after], released, step_index


def figures(wave, vdd, step_s):
    """Figures of one loop run and its per-cycle record, from its waveforms."""
    time = wave["time"]
    half = vdd / 2
    ref_edges, released, step_index = edges_after_release(wave, vdd, step_s, WINDOW + 1, STEP_CYCLES, WINDOW)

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


# Transistor run started in lock

def locked_code(fine_found, corner_name, wscale=1.0):
    """Fine code of the first window."""
    offset = START_OFFSETS.get((corner_name, float(wscale)), 0)
    return int(np.clip(math.floor(fine_found) + offset, 0, 2 ** FINE_BITS - 1))


def bias_point(corner):
    """bias_dac node voltages at the operating point of the last ring run, as .ic for the core."""
    logs = sorted(corner.folder.glob("ring_*.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        raise BenchError("no ring run to take the bias operating point from")
    nodes = spice_solution.bias_start(logs[-1].read_text(errors="replace"))
    return ".ic " + " ".join(f"v(xcore.{node})={value:.6g}" for node, value in sorted(nodes.items()))


def run_locked(corner, band, fine):
    """The locked run, and once more with the fallback integration if it stalls (any other failure
    ends the bench); returns its waveforms, the step's REF edge time, and 1 if the fallback ran or
    else 0."""
    stop = source_edge_s(STEP_EDGE + LOCKED_STEP_CYCLES - 1) + STEP_PS * 1e-12 + 0.6e-9
    force_end = source_edge_s(FORCE_EDGES - 1) + 0.1e-9
    lines = [f".param band={band} fine={fine} dcc={DCC_HELD} bias={BIAS_HELD}",
             f".param force_end={force_end * 1e9:.3f}n",
             f".param vote_read={(source_edge_s(FIRST_WINDOW_EDGE) + VOTE_DELAY_S) * 1e9:.3f}n "
             f"window={LOCKED_WINDOW} ref_period={1e9 / REF_HZ:g}n",
             f".param step_edge={STEP_EDGE} step={STEP_PS:g}p",
             f".param loop_stop={stop * 1e9:.3f}n", bias_point(corner), *probe_lines(corner)]
    attempts = LOCKED_RUNS.get(corner.name, LOCKED_RUNS_DEFAULT)
    for index, (method, step) in enumerate(attempts):
        write_include(corner, "loop_locked.inc", lines + [f".param locked_step={step * 1e12:g}p",
                                                          f".option method={method}"])
        try:
            ngspice(corner, LOCKED_DECK, "loop_locked")
            break
        except BenchError as error:
            if index == len(attempts) - 1 or "Timestep too small" not in str(error):
                raise
            # signoff takes any other printed line as a failed run, so the stall stays in its log
            # and locked_fallback counts it
            log = corner.folder / "loop_locked.log"
            if log.exists():
                log.replace(corner.folder / f"loop_locked_stalled{index + 1}.log")
    return read_locked(corner), source_edge_s(STEP_EDGE), index


def read_locked(corner):
    """Waveforms of the locked run, with the supply probes' currents where the corner has them."""
    wave = measure.read_wrdata(corner.folder / "loop_locked.dat")
    if corner.name in PROBED_CORNERS:
        power = measure.read_wrdata(corner.folder / "loop_power.dat")
        if power["time"].shape != wave["time"].shape or (power["time"] != wave["time"]).any():
            raise BenchError("the supply probes were written on other time points than the run")
        wave.update({name: values for name, values in power.items() if name != "time"})
    return wave


def fine_code_at(wave, times, vdd):
    """Fine code on the active-low lines at the given times; a line between its levels raises."""
    return [reload_measure.fine_code([np.interp(moment, wave["time"], wave[f"v(f{bit})"])
                                      for bit in reversed(range(FINE_BITS))], vdd) for moment in times]


def block_power_mw(wave, vdd, start, stop):
    """Power of each block of the core over the window, from its supply probe (the ring's figure
    holds its converters and the duty trim). duty_det has no probe and takes what is left."""
    found = {f"power_{block}_mw": measure.power_mw(wave["time"], wave[f"p_{block}"], vdd, start, stop)
             for block in POWER_BLOCKS}
    total = measure.power_mw(wave["time"], wave["supply"], vdd, start, stop)
    found["power_duty_det_mw"] = total - sum(found.values())
    return found


def period_rows(wave, vdd, bounds):
    """The eight periods of a REF cycle at each place of PERIOD_PLACES, as deviations from their
    mean in s, averaged over the cycles between successive bounds (REF edges at the mux).

    Every place must hold eight rising edges a cycle, and its first edge after each REF edge must
    follow that of the place before it within the place's limit, so that period 1 starts at the
    reload everywhere. A pair read the wrong way round fails there rather than giving a row that
    starts half a period late.
    """
    missing = [vector for vector, _, _ in PERIOD_PLACES.values() if vector not in wave]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)} for the period rows")
    bounds = np.asarray(bounds, float)
    ring_period = np.min(np.diff(bounds)) / RATIO
    rows, before = {}, bounds[:-1]
    for place, (vector, level, limit) in PERIOD_PLACES.items():
        edges = measure.cycle_edges(measure.crossings(wave["time"], wave[vector], level * vdd, "rise"), bounds, RATIO)
        lags = edges[:, 0] - before
        if not np.all((lags > 0) & (lags < limit * ring_period)):
            raise BenchError(f"the {place} edges follow the edges before them by {np.round(lags * 1e12, 1).tolist()} "
                             f"ps, outside 0 to {limit:g} of a ring period")
        periods = np.mean(np.diff(edges, axis=1), axis=0)
        rows[place] = periods - np.mean(periods)
        before = edges[:, 0]
    return rows


def window_votes(votes, window):
    """+1 for each early vote of a window's decisions and -1 for each late one, as the logic counts
    them (a MISS is late, a PASSED early); decision k (from 0) is read at REF edge k + 1."""
    decided = slice(window.start - 1, window.stop - 1)
    early = (votes["early"][decided] == 1) | (votes["passed"][decided] == 1)
    return np.where(early & (votes["miss"][decided] == 0), 1, -1)


def brackets(votes_low, votes_high):
    """True when the windows of two neighbouring codes lie either side of the detector's balance:
    the lower code's last vote is early and the higher code's late. A code step leaves the reload
    error settling over a few cycles, so the last vote of a window is its settled one."""
    votes_low, votes_high = np.asarray(votes_low), np.asarray(votes_high)
    if votes_low.size == 0 or votes_high.size == 0:
        raise measure.MeasureError("a window without votes can't bracket the balance")
    return bool(votes_low[-1] > 0 > votes_high[-1])


def locked_figures(wave, vdd, step_s, probed=False):
    """Figures of the run started in lock: the edge count and votes of every cycle, the two windows
    on the codes that bracket the detector's balance (error, spur, the eight ring periods), and
    from the last window (b) the power, the select window, the period rows at stage 1, the output
    tap and the pin, TAIL's ripple and the errors after the step. The spur is the worse window's.
    With probed, the power of each block too."""
    time = wave["time"]
    half = vdd / 2
    period = 1 / TARGET_HZ
    found, sides = {}, {}
    ref_edges, _, step_index = edges_after_release(wave, vdd, step_s, STEP_EDGE - FORCE_EDGES,
                                                   LOCKED_STEP_CYCLES, LOCKED_WINDOW)
    if time[-1] < ref_edges[-1] + VOTE_READ_S:
        raise BenchError("the run stops before the last votes can be read")

    fb_edges = measure.crossings(time, wave["fbd"], 0.0, "rise")
    sel_rises = measure.crossings(time, wave["v(xcore.sel)"], half, "rise")
    errors = measure.reload_errors(ref_edges, fb_edges, period)
    fb_count = measure.edges_per_cycle(ref_edges, fb_edges, period / 2)
    sel_count = measure.edges_per_cycle(ref_edges, sel_rises, period / 2)
    votes = {name: (np.interp(ref_edges[1:] + VOTE_READ_S, time, wave[f"v({name})"]) > half).astype(int)
             for name in ("early", "miss", "passed")}
    output = measure.crossings(time, wave["v(ckoutp)"], half, "rise")

    # the third window ends at the step; it holds the second one's code when that closed the
    # bracket with the first, or the next code
    ends = [step_index - index * (LOCKED_WINDOW + 1) for index in reversed(range(WINDOWS))]
    spans = [slice(end - LOCKED_WINDOW, end) for end in ends]
    held = []
    for index, window in enumerate(spans):
        codes = fine_code_at(wave, [ref_edges[max(window.start - 1, 0)], ref_edges[window.stop - 1]], vdd)
        if codes[0] != codes[1]:
            raise BenchError(f"the fine code moved inside window {index + 1} ({codes[0]} to {codes[1]})")
        held.append(codes[0])
        found[f"early_votes_{index + 1}"] = int(np.sum(window_votes(votes, window) > 0))
    windows = {"a": 0 if held[1] == held[2] else 1, "b": 2}
    sign_ok = True
    for name, index in windows.items():
        window = spans[index]
        window_errors = errors[window] * 1e12
        decided = slice(window.start - 1, window.stop - 1)
        sign_ok = sign_ok and not votes["miss"][decided].any() and not votes["passed"][decided].any()
        start, stop = ref_edges[window.start], ref_edges[window.stop]
        sides[name] = (held[index], window_votes(votes, window))
        found[f"fine_{name}"] = held[index]
        found[f"reload_error_{name}_ps"] = float(np.mean(window_errors))
        found[f"spur_{name}_dbc"] = measure.spur_dbc(output[(output >= start) & (output < stop)], RATIO)
        # a cycle closed by the moved REF edge has that move in its last period
        periods = measure.cycle_periods(output, ref_edges[window.start:min(window.stop, step_index - 1)], RATIO)
        found.update({f"ring_period_{name}{slot + 1}_ps": value * 1e12 for slot, value in enumerate(periods)})
    (low, low_votes), (high, high_votes) = sorted(sides.values(), key=lambda side: side[0])
    found["bracket_ok"] = int(high - low == 1 and brackets(low_votes, high_votes))

    step_vote = step_index - 1
    sign_ok = (sign_ok and votes["early"][step_vote] == 1 and votes["miss"][step_vote] == 0
               and votes["passed"][step_vote] == 0)
    window = spans[windows["b"]]
    window_start, window_stop = ref_edges[window.start], ref_edges[window.stop]
    eighth = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] for edge in ref_edges[window]])

    # window b without its last cycle, which the moved REF edge closes
    bounds = ref_edges[window.start:min(window.stop, step_index - 1) + 1]
    for place, deviations in period_rows(wave, vdd, bounds).items():
        found.update({f"period_{place}_{slot + 1}_ps": value * 1e12 for slot, value in enumerate(deviations)})
    if TAIL_VECTOR not in wave:
        raise BenchError(f"the run saved no {TAIL_VECTOR} for the TAIL ripple")
    found["tail_ripple_mv"] = measure.cycle_ripple(time, wave[TAIL_VECTOR], bounds) * 1e3

    opens, closes = measure.select_window(sel_rises, measure.crossings(time, wave["v(xcore.sel)"], half, "fall"),
                                          eighth)
    codes = fine_code_at(wave, [ref_edges[0], ref_edges[-1]], vdd)
    if codes[1] != found["fine_b"]:
        raise BenchError(f"the fine code moved after window b ({found['fine_b']} to {codes[1]})")
    found = {
        "count_ok": int(np.all(fb_count == RATIO) and np.all(sel_count == 1)),
        "sign_ok": int(bool(sign_ok)),
        "step_vote_early": int(votes["early"][step_vote]),
        "fine_first": codes[0],
        **found,
        "fine_held": found["fine_b"],
        "reload_error_ps": found["reload_error_b_ps"],
        "reload_error_pp_ps": float(np.ptp(errors[window])) * 1e12,
        "window_open_ps": opens * 1e12,
        "window_close_ps": closes * 1e12,
        "spur_dbc": max(found["spur_a_dbc"], found["spur_b_dbc"]),
        "power_mw": measure.power_mw(time, wave["supply"], vdd, window_start, window_stop),
    }
    if probed:
        found.update(block_power_mw(wave, vdd, window_start, window_stop))
    record = {"ref_edge_s": ref_edges, "reload_error_s": errors, "fb_count": fb_count, "sel_count": sel_count,
              "votes": votes, "step_index": step_index}
    return found, record


# Settling run on the model

def balance_offset(reload_error_ps, slope_s, carry):
    """Fine codes from the balance to a held code whose reloads settle on the given error.

    Each reload carries the share carry of the error at the detector into the next cycle, so
    the error settles on the ring's own error over 1 + carry.
    """
    return (1 + carry) * reload_error_ps / (RATIO * slope_s * 1e12)


def settle_params(corner, band, held, slope_s, found, carry):
    """Model parameters from the ring runs and the locked window of the transistor run.

    The reloaded ring balances at a code other than the free-running one, because the reload
    moves each REF cycle's eighth edge. The ring's line therefore runs through the balance code
    read from the window (the held code less the window's mean error in codes), with the
    reload error in the ring's period, so the model settles where the transistors do and its
    error at the held code is the window's.
    """
    balance = held - balance_offset(found["reload_error_ps"], slope_s, carry)
    params = model_params(corner, band, balance, slope_s, dict(found, reload_error_ps=0.0), carry)
    params["source"] = (f"python3 -m mdll.loop_bench at {corner.name}: ring runs of band {band} "
                        f"and the locked window of the transistor run at fine {held}")
    return params


def settle_run(corner, params, band, start):
    path = corner.folder / "loop_params.json"
    path.write_text(json.dumps(params, indent=1))
    job = {"kind": "settle", "ref_mhz": REF_HZ / 1e6, "band": band, "fine": start, "phase_ps": SETTLE_PHASE_PS,
           "limit": SETTLE_LIMIT, "hold": SETTLE_HOLD}
    return model_runs.simulate(str(path), str(corner.folder / "model"), [job], name="settle")[0]


def settle_figures(result):
    trace = result["trace"]
    if not trace or result["lock_cycles"] is None:
        return {"settle_locked": 0, "settle_lock_cycle": -1}
    levels = np.array([record["lock"] or 0 for record in trace], float)
    errors = np.array([np.nan if record["error_ps"] is None else record["error_ps"] for record in trace], float)
    return {"settle_locked": int(measure.held_lock(levels, errors, SETTLE_HOLD, LOCK_BAND_PS)),
            "settle_lock_cycle": int(result["lock_cycles"]),
            "settle_fine": int(trace[-1]["fine"])}


def model_open_step(params, band, held, step_index_edge):
    """Reload errors of the model at the held codes for the cycles from the moved REF edge on."""
    cycles = step_index_edge + LOCKED_STEP_CYCLES
    edges = model.ref_edges_ps(REF_HZ / 1e6, cycles, model.phase_step_ps(cycles, step_index_edge, STEP_PS))
    history = model.run_open(model.check_params(dict(params)), edges, band, held, FORCE_EDGES)
    return np.array([edge.error_ps for edge in history[step_index_edge:]], float)


# Model against transistors after the phase step (whole run)

def model_params(corner, band, fine, slope_s, found, carry):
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
        "reload_carry": carry,
        "window_open_ps": found["window_open_ps"],
        "window_close_ps": found["window_close_ps"],
        "source": f"python3 -m mdll.loop_bench at {corner.name}: ring runs of band {band} and the locked window",
    }


def model_step(corner, band, params, fine_locked):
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


def write_locked_record(corner, record, model_errors):
    count = record["ref_edge_s"].size
    model_column = np.full(count, np.nan)
    start = record["step_index"]
    model_column[start:start + model_errors.size] = model_errors * 1e-12
    step = np.zeros(count)
    step[start:] = STEP_PS * 1e-12
    votes = {name: np.concatenate(([-1], values)) for name, values in record["votes"].items()}
    counts = [np.concatenate(([-1], record[name])) for name in ("fb_count", "sel_count")]
    table = np.column_stack([np.arange(count), record["ref_edge_s"], record["reload_error_s"], votes["early"],
                             votes["miss"], votes["passed"], *counts, step, model_column])
    np.savetxt(corner.folder / "cycles.csv", table, delimiter=",", fmt="%.9g",
               header="cycle,ref_edge_s,reload_error_s,early,miss,passed,fb_edges,sel_rises,ref_step_s,model_error_s",
               comments="")


def write_settle_record(corner, result):
    rows = [f"{index},{record['lock'] or 0},{record['fine']},{'' if record['error_ps'] is None else record['error_ps']}"
            for index, record in enumerate(result["trace"])]
    (corner.folder / "settle.csv").write_text("cycle,lock,fine_code,reload_error_ps\n" + "\n".join(rows) + "\n")


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def two_runs(corner):
    carry = bench.case_carry(corner)
    show("reload_carry", carry)
    phase = bench.children_cpu()
    band, fine, slope = find_codes(corner)
    show("cpu_ring_s", round(bench.children_cpu() - phase, 1))
    held = locked_code(fine, corner.name, corner.wscale)
    show("band", band)
    show("fine_found", round(fine, 2))
    show("ring_ps_per_code", round(slope * 1e12, 4))
    show("ring_runs", len(corner.ring_runs))

    phase = bench.children_cpu()
    wave, step_s, fallback = run_locked(corner, band, held)
    show("cpu_locked_s", round(bench.children_cpu() - phase, 1))
    show("locked_fallback", fallback)
    found, record = locked_figures(wave, corner.vdd, step_s, probed=corner.name in PROBED_CORNERS)
    for name, value in found.items():
        show(name, value)
    held = found["fine_held"]
    # Codes from the held code to the one where the window's mean error at the mux would vanish.
    # The detector balances elsewhere by its own offset, so this is printed and not judged.
    show("held_code_offset", round(balance_offset(found["reload_error_ps"], slope, carry), 3))

    params = settle_params(corner, band, held, slope, found, carry)
    result = settle_run(corner, params, band, held + SETTLE_START)
    write_settle_record(corner, result)
    settled = settle_figures(result)
    for name, value in settled.items():
        show(name, value)
    show("locked", int(settled["settle_locked"] == 1 and found["count_ok"] == 1 and found["sign_ok"] == 1
                       and found["bracket_ok"] == 1))

    model_errors = model_open_step(params, band, held, STEP_EDGE)
    step_errors = record["reload_error_s"][record["step_index"]:] * 1e12
    write_locked_record(corner, record, model_errors)
    show("model_error_pct", round(measure.model_error_pct(model_errors, step_errors, STEP_PS), 2))


def whole_loop(corner):
    band, fine, slope = find_codes(corner)
    start = int(np.clip(math.floor(fine) + START_OFFSET, 0, 2 ** FINE_BITS - 1))
    show("band", band)
    show("fine_found", round(fine, 2))
    show("fine_start", start)
    show("ring_ps_per_code", round(slope * 1e12, 4))
    show("ring_runs", len(corner.ring_runs))

    wave, step_s = run_loop(corner, band, start)
    found, record = figures(wave, corner.vdd, step_s)
    for name, value in found.items():
        show(name, value)

    model_errors = None
    step_errors = record["reload_error_s"][record["step_index"]:] * 1e12
    try:
        carry = bench.case_carry(corner)
        show("reload_carry", carry)
        params = model_params(corner, band, found["fine_locked"], slope, found, carry)
        model_errors = model_step(corner, band, params, found["fine_locked"])
    except Exception as error:  # noqa: BLE001
        # The model row then has no figure and fails, while the transistor figures stand.
        print(f"loop bench: no model comparison: {type(error).__name__}: {error}", file=sys.stderr)
    if model_errors is not None:
        show("model_error_pct", round(measure.model_error_pct(model_errors, step_errors, STEP_PS), 2))
    write_record(corner, record, model_errors)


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
        if "--whole" in arguments:
            corner.whole = True
            whole_loop(corner)
        else:
            two_runs(corner)
    except (BenchError, measure.MeasureError, model.ParameterError, model_runs.RunError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {bench.children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
