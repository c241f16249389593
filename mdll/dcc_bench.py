"""Duty of CKOUT_P and CKOUT_N after the duty loop has trimmed, over eight mismatch seeds."""

import math
import os
import pathlib
import resource
import subprocess
import sys
import zlib

import numpy as np

from mdll import bias_figures, measure
from mdll.bench import BenchError, Corner, children_cpu, run_ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
RING_DECK = ROOT / "benches" / "dcc_ring.sp"
PATHS_DECK = ROOT / "benches" / "dcc_paths.sp"
TRIP_DECK = ROOT / "benches" / "dcc_trip.sp"
DUTY_LOOP = ROOT / "rtl" / "duty_loop.sv"

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)    # the paths deck names its cells CELL_seed1 to CELL_seed8
SIGMA_V = 15e-3                     # threshold sigma of a one-fin device
SEEDED_CELLS = ("dcc_trim", "out_buffer", "duty_det")
TARGET_HZ = 3.2e9
BAND_BITS, FINE_BITS, DCC_BITS = 5, 7, 5
FINE = 64
PROBE_BANDS = (8, 16)
PROBE_NS = 1.6
SWEEP_CODES = (0, 8, 16, 24, 31)
START_NS = 0.5                      # ring running from its kick
SETTLE_NS = 0.3                     # trim and buffer settled after a code change
WINDOW_NS = 0.6                     # one whole period at duties down to 30%
TRIP_SPAN_V = 0.048                 # trip searched within +-48 mV
TRIP_ROUNDS = 3
SETTLE_CYCLES = 40
R2_DEVICE = ("duty_det", "N12")
R2_SIGMAS = 3.0




# Mismatch

def device_fins(line):
    """Fins of one ASAP7 device line: nfin times fingers times multiplier."""
    values = {}
    for token in line.split()[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    if "delvtrand" in values:
        raise BenchError(f"device already has a delvtrand: {line.strip()}")
    try:
        fins = int(values["nfin"]) * int(values.get("nf", 1)) * int(values.get("m", 1))
    except KeyError:
        raise BenchError(f"device has no nfin: {line.strip()}") from None
    except ValueError:
        raise BenchError(f"device has a fin count that is not a whole number: {line.strip()}") from None
    if fins < 1:
        raise BenchError(f"device has no fins: {line.strip()}")
    return fins


def threshold_shift(seed, cell, device, fins):
    """Fixed draw for one device, independent of the order of the netlist."""
    stream = np.random.default_rng([seed, zlib.crc32(f"{cell}/{device}".lower().encode())])
    return float(stream.standard_normal()) * SIGMA_V / math.sqrt(fins)


def subckt_text(netlist, cell):
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise BenchError(f"the netlist has {len(starts)} definitions of {cell}")
    for stop in range(starts[0] + 1, len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return lines[starts[0]:stop + 1]
    raise BenchError(f"{cell} has no .ends")


def seeded_cell(netlist, cell, seed, extra=None):
    """A copy of cell named CELL_seedN with a delvtrand on every device.

    extra maps device names to a further shift in sigmas of that device.
    """
    extra = {name.lower(): sigmas for name, sigmas in (extra or {}).items()}
    body = subckt_text(netlist, cell)
    if any(line.startswith("+") for line in body):
        raise BenchError(f"{cell} has continuation lines, which the seeding does not read")
    out = []
    found = set()
    for line in body:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            out.append(" ".join([".subckt", f"{cell}_seed{seed}"] + words[2:]))
        elif head == ".ends":
            out.append(f".ends {cell}_seed{seed}")
        elif head.startswith("n"):
            fins = device_fins(line.split("$")[0])
            shift = threshold_shift(seed, cell, words[0], fins)
            if head in extra:
                shift += extra[head] * SIGMA_V / math.sqrt(fins)
                found.add(head)
            out.append(f"{line.split('$')[0].rstrip()} delvtrand={shift:.6e}")
        elif head and head[0] in "mxqjd":
            raise BenchError(f"{cell} has a device the seeding does not know: {line.strip()}")
        else:
            out.append(line)
    if set(extra) - found:
        raise BenchError(f"{cell} has no device {sorted(set(extra) - found)}")
    return "\n".join(out) + "\n"


# Simulation

def ngspice(corner, deck, name):
    """Run a deck from benches/ in the corner's folder; an error, abort or missing end mark raises."""
    log = corner.folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    returncode, text = run_ngspice(deck, corner.folder, log, corner.folder / f"{pathlib.Path(deck).stem}.inc")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(corner.folder / "dcc_cpu.txt", "a") as stream:
        stream.write(f"{name} {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}\n")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
               or "timestep too small" in line.lower() or "solution failed" in line.lower()
               or ("meas" in line.lower() and "failed" in line.lower())]
    if returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in {name} (exit {returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit {width} bits")
    return [code >> bit & 1 for bit in reversed(range(width))]


def code_sources(schedule, vdd):
    """PWL sources for every seed's DCC lines. schedule maps a seed slot (1 to 8) to a list of
    (time_ns, code); the lines drive kit inverters, so each source carries the inverted bit."""
    lines = []
    for slot, steps in sorted(schedule.items()):
        for position, bit in enumerate(range(DCC_BITS - 1, -1, -1)):
            points = []
            for index, (time_ns, code) in enumerate(steps):
                level = (1 - code_bits(code, DCC_BITS)[position]) * vdd
                if index:
                    points.append(f"{time_ns:.4f}n {points[-1].split()[1]}")
                    points.append(f"{time_ns + 0.02:.4f}n {level:.4f}")
                else:
                    points.append(f"0 {level:.4f}")
            lines.append(f"Vd{slot}{bit} d{slot}{bit}s 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def setup_include(corner, band, mismatch=None, schedule=None, stop_ns=PROBE_NS, ring_cm=None):
    parameters = [f"band{bit}={value}" for bit, value in zip(range(BAND_BITS - 1, -1, -1), code_bits(band, BAND_BITS))]
    parameters += [f"fine{bit}={value}" for bit, value in zip(range(FINE_BITS - 1, -1, -1), code_bits(FINE, FINE_BITS))]
    lines = [
        "* written by mdll.dcc_bench",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "benches" / "ring.inc"}"',
        f'.include "{ROOT / "benches" / "mdll_core.inc"}"',
        ".param " + " ".join(parameters),
        f".param stop={stop_ns:.4f}n",
    ]
    if ring_cm is not None:
        lines.append(f".param ring_cm={ring_cm:.5f}")
    if mismatch:
        lines.append(f'.include "{mismatch}"')
    if schedule:
        lines.append(code_sources(schedule, corner.vdd))
    return "\n".join(lines) + "\n"


def run_ring(corner, band):
    (corner.folder / "dcc_ring.inc").write_text(setup_include(corner, band))
    ngspice(corner, RING_DECK, f"dcc_ring_band{band}")
    return measure.read_wrdata(corner.folder / "dcc_ring.dat")


def run_paths(corner, ring, schedule, stop_ns, name):
    mismatch, band, ring_cm = ring
    (corner.folder / "dcc_paths.inc").write_text(setup_include(corner, band, mismatch, schedule, stop_ns, ring_cm))
    ngspice(corner, PATHS_DECK, name)
    return measure.read_wrdata(corner.folder / "dcc_paths.dat")


# Measurements

def duty_and_mean(time, value, level, start, stop):
    """Duty (0 to 1) at level and mean value over the whole periods between start and stop.

    The periods start at the first crossing after start, rising or falling, so a window of one
    and a half periods always holds one. Each half period must hold exactly one crossing. An
    output that stays on one side of level for the whole window has a duty of 0 or 1 (a trim code
    far enough from balance stops the clock).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    edges = sorted([(edge, 1) for edge in rises if start <= edge <= stop] + [(edge, 0) for edge in falls if start <= edge <= stop])
    inside = value[(time >= start) & (time <= stop)]
    if not edges and (np.all(inside > level) or np.all(inside < level)):
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        wave = np.interp(grid, time, value)
        mean = np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(grid)) / (stop - start)
        return float(inside[0] > level), float(mean)
    if any(a[1] == b[1] for a, b in zip(edges, edges[1:])):
        raise measure.MeasureError(f"two crossings in the same direction between {start:g} and {stop:g} s")
    whole = (len(edges) - 1) // 2 * 2
    if whole < 2:
        raise measure.MeasureError(f"no whole period between {start:g} and {stop:g} s")
    edges = edges[:whole + 1]
    first, last = edges[0][0], edges[-1][0]
    high = sum(b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1)
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    wave = np.interp(grid, time, value)
    mean = np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(grid)) / (last - first)
    return high / (last - first), float(mean)


def period(time, value, level, start, stop):
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasureError(f"no whole period between {start:g} and {stop:g} s")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def band_for(target_hz, probes):
    """Band whose period is nearest the target, from two probe runs, with the period linear in band."""
    (band_a, hz_a), (band_b, hz_b) = probes
    if min(hz_a, hz_b) <= 0 or band_a == band_b:
        raise BenchError(f"the probe runs gave no usable frequencies: {probes}")
    slope = (1 / hz_b - 1 / hz_a) / (band_b - band_a)
    if slope <= 0:
        raise BenchError(f"the ring does not slow down as the band rises: {probes}")
    band = band_a + (1 / target_hz - 1 / hz_a) / slope
    return int(min(max(round(band), 0), 2 ** BAND_BITS - 1))


def interpolate(codes, values):
    """Values at every DCC code, linear between the measured codes, which must span 0 to 31."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.shape != values.shape or codes.size < 2:
        raise BenchError("interpolation needs a value at each of at least two codes")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != 2 ** DCC_BITS - 1:
        raise BenchError(f"the codes must rise from 0 to {2 ** DCC_BITS - 1}: {codes.tolist()}")
    if not np.all(np.isfinite(values)):
        raise BenchError("a value to interpolate is not finite")
    return np.interp(np.arange(2 ** DCC_BITS), codes, values)


def trip_levels(low, high, count):
    """count levels inside (low, high), evenly spaced."""
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def narrow(bracket, levels, decisions):
    """The new bracket after the comparator decided at levels.

    bracket is (low, high, sense): HIGH is 1 above the trip when sense is +1 and below it when
    sense is -1. decisions are the HIGH outputs (0 or 1) at levels, which rise.
    """
    low, high, sense = bracket
    if sense not in (1, -1):
        raise BenchError(f"sense must be +1 or -1, not {sense}")
    if len(levels) != len(decisions) or any(b <= a for a, b in zip(levels, levels[1:])):
        raise BenchError("the levels must rise and carry one decision each")
    above = [decision == (1 if sense > 0 else 0) for decision in decisions]
    if any(earlier and not later for earlier, later in zip(above, above[1:])):
        raise BenchError(f"the comparator flips more than once between {levels[0]:g} and {levels[-1]:g} V: {decisions}")
    points = [low] + list(levels) + [high]
    states = [False] + above + [True]
    turn = states.index(True)
    return points[turn - 1], points[turn], sense


def first_bracket(levels, decisions):
    """Bracket and sense from decisions at levels that span the search range."""
    if any(b <= a for a, b in zip(levels, levels[1:])) or len(levels) != len(decisions) or len(levels) < 2:
        raise BenchError("the levels must rise and carry one decision each")
    if decisions[0] == decisions[-1]:
        raise BenchError(f"the comparator reads {decisions[0]} at both {levels[0]:g} and {levels[-1]:g} V, so its trip is outside")
    sense = 1 if decisions[-1] == 1 else -1
    return narrow((levels[0], levels[-1], sense), list(levels[1:-1]), list(decisions[1:-1]))


def high_table(differences, trip, sense):
    """HIGH at every code from the averages' difference (P minus N) at that code."""
    return [int(sense * (difference - trip) > 0) for difference in differences]


def trip_code(table, sense_of_code):
    """Highest code that reads below 50%, or -1 when none does. sense_of_code is what HIGH reads
    when the duty is above 50% (1 with CHOP low, 0 with CHOP high)."""
    below = [code for code, high in enumerate(table) if high != sense_of_code]
    return max(below) if below else -1


def worst(duties):
    """Lowest and highest duty over seeds and outputs. duties maps a seed to its (P, N) duties."""
    if not duties:
        raise BenchError("no duty to judge")
    values = [value for pair in duties.values() for value in pair]
    if len(values) != 2 * len(duties) or not all(math.isfinite(value) for value in values):
        raise BenchError("every seed needs a finite duty on both outputs")
    return min(values), max(values)


# Bench steps

def write_mismatch(corner, extra=None):
    netlist = pathlib.Path(corner.netlist).read_text()
    text = ["* seeded copies written by mdll.dcc_bench"]
    for seed in SEEDS:
        for cell in SEEDED_CELLS:
            text.append(seeded_cell(netlist, cell, seed, extra.get(cell) if extra else None))
    path = corner.folder / "dcc_mismatch.inc"
    path.write_text("\n".join(text))
    return path


def probe_band(corner):
    """Band nearest 3.2 GHz, and the common mode of the running ring's stage 1 outputs.

    When the first two probes put the band outside them, a third probe at that band refines it
    from the two probes nearest the target, because the period is not quite linear in band.
    """
    def ring_hz(wave):
        return 1 / period(wave["time"], wave["v(xring.o1p)"] - wave["v(xring.o1n)"], 0.0, 0.3e-9, PROBE_NS * 1e-9)

    probes = []
    for band in PROBE_BANDS:
        wave = run_ring(corner, band)
        probes.append((band, ring_hz(wave)))
    band = band_for(TARGET_HZ, probes)
    if band not in range(min(PROBE_BANDS), max(PROBE_BANDS) + 1):
        wave = run_ring(corner, band)
        probes.append((band, ring_hz(wave)))
        nearest = sorted(probes, key=lambda probe: abs(1 / probe[1] - 1 / TARGET_HZ))[:2]
        if nearest[0][0] != nearest[1][0]:
            band = band_for(TARGET_HZ, nearest)
    return band, common_mode(wave["time"], (wave["v(xring.o1p)"] + wave["v(xring.o1n)"]) / 2,
                             wave["v(xring.o1p)"] - wave["v(xring.o1n)"], 0.0, 0.3e-9, PROBE_NS * 1e-9)


def common_mode(time, value, clock, level, start, stop):
    """Mean of value over the whole periods of clock between start and stop."""
    rises = measure.crossings(time, clock, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasureError(f"no whole period between {start:g} and {stop:g} s")
    grid = np.concatenate(([rises[0]], time[(time > rises[0]) & (time < rises[-1])], [rises[-1]]))
    wave = np.interp(grid, time, value)
    return float(np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(grid)) / (rises[-1] - rises[0]))


def sweep(corner, ring, codes):
    steps = [(START_NS + index * (SETTLE_NS + WINDOW_NS), code) for index, code in enumerate(codes)]
    steps[0] = (0.0, codes[0])
    schedule = {slot: steps for slot in range(1, len(SEEDS) + 1)}
    stop = START_NS + len(codes) * (SETTLE_NS + WINDOW_NS)
    wave = run_paths(corner, ring, schedule, stop, "dcc_sweep")
    half = corner.vdd / 2
    results = {seed: {"p": [], "n": [], "mean_p": [], "mean_n": []} for seed in SEEDS}
    for index in range(len(codes)):
        start = START_NS + index * (SETTLE_NS + WINDOW_NS) + SETTLE_NS
        window = (start * 1e-9, (start + WINDOW_NS) * 1e-9)
        for slot, seed in enumerate(SEEDS, 1):
            for side in ("p", "n"):
                duty, mean = duty_and_mean(wave["time"], wave[f"v({side}{slot})"], half, *window)
                results[seed][side].append(duty)
                results[seed][f"mean_{side}"].append(mean)
    with open(corner.folder / "dcc_sweep.csv", "w") as stream:
        stream.write("seed,code,duty_p,duty_n,mean_p_v,mean_n_v\n")
        for seed in SEEDS:
            for index, code in enumerate(codes):
                row = results[seed]
                stream.write(f"{seed},{code},{row['p'][index]:.5f},{row['n'][index]:.5f},"
                             f"{row['mean_p'][index]:.5f},{row['mean_n'][index]:.5f}\n")
    last = (stop - WINDOW_NS) * 1e-9, stop * 1e-9
    ring_hz = 1 / period(wave["time"], wave["v(p0)"], half, START_NS * 1e-9, stop * 1e-9)
    nominal = [duty_and_mean(wave["time"], wave[f"v({side}0)"], half, *last)[0] for side in ("p", "n")]
    return results, ring_hz, nominal


def trip_include(corner, cell, levels):
    """levels holds two rows of four levels, CHOP low then high."""
    names = [f"level{chop}_{index + 1}={levels[chop][index]:.6e}" for chop in (0, 1) for index in range(4)]
    return "\n".join([
        "* written by mdll.dcc_bench",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        cell,
        ".param " + " ".join(names),
        "",
    ])


def trip_points(corner, seed, extra=None):
    """Trip of the seed's comparator in INP minus INN, with CHOP low and high, and the sense of HIGH."""
    netlist = pathlib.Path(corner.netlist).read_text()
    cell = seeded_cell(netlist, "duty_det", seed, extra).replace(f"duty_det_seed{seed}", "duty_det_dut")
    first = [-TRIP_SPAN_V + 2 * TRIP_SPAN_V * index / 3 for index in range(4)]
    levels = [first, first]
    brackets = [None, None]
    for round_index in range(TRIP_ROUNDS):
        (corner.folder / "dcc_trip.inc").write_text(trip_include(corner, cell, levels))
        text = ngspice(corner, TRIP_DECK, f"dcc_trip_seed{seed}_round{round_index + 1}")
        decisions = read_decisions(text, corner.vdd)
        for chop in (0, 1):
            if brackets[chop] is None:
                brackets[chop] = first_bracket(levels[chop], decisions[chop])
            else:
                brackets[chop] = narrow(brackets[chop], levels[chop], decisions[chop])
        levels = [trip_levels(brackets[chop][0], brackets[chop][1], 4) for chop in (0, 1)]
    return [((low + high) / 2, sense) for low, high, sense in brackets]


def read_decisions(text, vdd):
    """HIGH (0 or 1) of the four comparators in each chop state from the trip run's log."""
    decisions = [[], []]
    for chop in (0, 1):
        for index in range(1, 5):
            name = f"high{chop}{index}"
            found = [line.split("=")[1].split()[0] for line in text.splitlines()
                     if "=" in line and line.split("=")[0].strip().lower() == name]
            if len(found) != 1:
                raise BenchError(f"the trip run printed {name} {len(found)} times")
            try:
                value = float(found[0])
            except ValueError:
                raise BenchError(f"the trip run printed {name} as {found[0]!r}") from None
            if not (value < 0.2 * vdd or value > 0.8 * vdd):
                raise BenchError(f"HIGH of {name} sits at {value:.3f} V, between the levels")
            decisions[chop].append(int(value > vdd / 2))
    return decisions


TESTBENCH = """`timescale 1ps / 1ps
module dcc_tb;
    localparam int SEEDS = {seeds};
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [31:0] table_low [SEEDS];
    logic [31:0] table_high [SEEDS];
    logic [SEEDS-1:0] high = '0;
    logic [SEEDS-1:0] chop, done;
    logic [4:0] dcc [SEEDS];
    int cycles = 0;

    always #1250 clk = !clk;

    for (genvar s = 0; s < SEEDS; s++) begin : seed
        duty_loop #(.SETTLE({settle})) dut (.clk(clk), .rst_n(rst_n), .start(start), .high(high[s]),
                                           .dcc(dcc[s]), .chop(chop[s]), .done(done[s]));
        // duty_det decides on each REF edge from the code then applied
        always @(posedge clk) high[s] <= chop[s] ? table_high[s][dcc[s]] : table_low[s][dcc[s]];
    end

    initial begin
        $readmemh("dcc_tables_low.hex", table_low);
        $readmemh("dcc_tables_high.hex", table_high);
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start = 1'b1;
        while (done != '1 && cycles < {limit}) begin
            @(posedge clk);
            cycles++;
        end
        for (int s = 0; s < SEEDS; s++)
            $display("seed %0d dcc %0d done %0d cycles %0d", s, dcc[s], done[s], cycles);
        $display("testbench_complete");
        $finish;
    end
endmodule
"""


def close_loop(corner, tables):
    """Chosen DCC code of each seed from the logic's duty loop under Icarus.

    tables holds, for each seed in order, HIGH at every code with CHOP low and with CHOP high.
    """
    if not DUTY_LOOP.exists():
        raise BenchError(f"{DUTY_LOOP} is missing")
    folder = corner.folder
    for name, index in (("low", 0), ("high", 1)):
        rows = [f"{sum(bit << code for code, bit in enumerate(pair[index])):08x}" for pair in tables]
        (folder / f"dcc_tables_{name}.hex").write_text("\n".join(rows) + "\n")
    limit = 2 * DCC_BITS * (SETTLE_CYCLES + 4) + 50
    (folder / "dcc_tb.sv").write_text(TESTBENCH.format(seeds=len(tables), settle=SETTLE_CYCLES, limit=limit))
    built = subprocess.run(["iverilog", "-g2012", "-o", "dcc_tb.vvp", "-s", "dcc_tb", str(DUTY_LOOP), "dcc_tb.sv"],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", "dcc_tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "dcc_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed (exit {done.returncode}); see {folder / 'dcc_tb.log'}")
    return read_codes(done.stdout, len(tables))


def read_codes(log, count):
    """Chosen code and cycles of each seed from the testbench log; every loop must have finished."""
    if "testbench_complete" not in log:
        raise BenchError("the duty loop testbench did not finish")
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "seed" and words[2] == "dcc":
            rows[int(words[1])] = (int(words[3]), int(words[5]), int(words[7]))
    if sorted(rows) != list(range(count)):
        raise BenchError(f"the testbench reported seeds {sorted(rows)}, not 0 to {count - 1}")
    unfinished = [index for index, (_, finished, _) in rows.items() if not finished]
    if unfinished:
        raise BenchError(f"the duty loop did not finish for seed slots {unfinished}")
    return [rows[index][0] for index in range(count)], max(row[2] for row in rows.values())


def final_duty(corner, ring, codes):
    schedule = {slot: [(0.0, code)] for slot, code in enumerate(codes, 1)}
    stop = START_NS + SETTLE_NS + WINDOW_NS
    wave = run_paths(corner, ring, schedule, stop, "dcc_final")
    window = ((START_NS + SETTLE_NS) * 1e-9, stop * 1e-9)
    found = {seed: [duty_and_mean(wave["time"], wave[f"v({side}{slot})"], corner.vdd / 2, *window) for side in ("p", "n")]
             for slot, seed in enumerate(SEEDS, 1)}
    with open(corner.folder / "dcc_final.csv", "w") as stream:
        stream.write("seed,code,duty_p,duty_n,mean_p_v,mean_n_v\n")
        for seed, code in zip(SEEDS, codes):
            (duty_p, mean_p), (duty_n, mean_n) = found[seed]
            stream.write(f"{seed},{code},{duty_p:.5f},{duty_n:.5f},{mean_p:.5f},{mean_n:.5f}\n")
    return {seed: (pair[0][0] * 100, pair[1][0] * 100) for seed, pair in found.items()}


def main():
    started = children_cpu()
    status = 0
    try:
        corner = Corner()
        # Recorded runs outside CI: DCC_CASE=r2 adds a 3-sigma shift to the VIP input device of
        # every comparator, and DCC_CODES=all sweeps every DCC code.
        case = os.environ.get("DCC_CASE", "")
        if case not in ("", "r2"):
            raise BenchError(f"unknown DCC_CASE {case!r}")
        extra = {R2_DEVICE[0]: {R2_DEVICE[1]: R2_SIGMAS}} if case == "r2" else None
        codes = tuple(range(2 ** DCC_BITS)) if os.environ.get("DCC_CODES") == "all" else SWEEP_CODES
        mismatch = write_mismatch(corner, extra)

        band, ring_cm = probe_band(corner)
        print(f"band = {band}")
        print(f"ring_cm_v = {ring_cm:.4f}")
        ring = (mismatch, band, ring_cm)
        results, ring_hz, nominal = sweep(corner, ring, codes)
        print(f"ring_ghz = {ring_hz / 1e9:.4f}")
        print(f"nominal_duty_p_pct = {nominal[0] * 100:.3f}")
        print(f"nominal_duty_n_pct = {nominal[1] * 100:.3f}")

        tables, trips = [], []
        for seed in SEEDS:
            row = results[seed]
            difference = interpolate(codes, np.subtract(row["mean_p"], row["mean_n"]))
            (trip_low, sense_low), (trip_high, sense_high) = trip_points(corner, seed, extra.get("duty_det") if extra else None)
            tables.append((high_table(difference, trip_low, sense_low), high_table(difference, trip_high, sense_high)))
            trips.append((trip_low, sense_low, trip_high, sense_high))
            duty_p = interpolate(codes, row["p"])
            print(f"seed{seed}_duty_p_code0_pct = {duty_p[0] * 100:.3f}")
            print(f"seed{seed}_duty_p_code31_pct = {duty_p[-1] * 100:.3f}")
            print(f"seed{seed}_trip_chop0_mv = {trip_low * 1e3:.2f}")
            print(f"seed{seed}_trip_chop1_mv = {trip_high * 1e3:.2f}")
            print(f"seed{seed}_trip_code_chop0 = {trip_code(tables[-1][0], 1)}")
            print(f"seed{seed}_trip_code_chop1 = {trip_code(tables[-1][1], 0)}")
        rises = all(results[seed]["p"][-1] > results[seed]["p"][0] and results[seed]["n"][-1] < results[seed]["n"][0]
                    for seed in SEEDS)
        print(f"code_raises_p = {int(rises)}")
        print(f"sense_chop0 = {min(trip[1] for trip in trips)}")
        print(f"sense_chop1 = {max(trip[3] for trip in trips)}")
        print(f"trip_offset_max_mv = {max(abs(trip[0]) for trip in trips) * 1e3:.2f}")

        chosen, cycles = close_loop(corner, tables)
        print(f"loop_cycles = {cycles}")
        for seed, code in zip(SEEDS, chosen):
            print(f"seed{seed}_code = {code}")

        duties = final_duty(corner, ring, chosen)
        for seed in SEEDS:
            print(f"seed{seed}_duty_p_pct = {duties[seed][0]:.3f}")
            print(f"seed{seed}_duty_n_pct = {duties[seed][1]:.3f}")
        common = max(abs((duty_p + duty_n) / 2 - 50) for duty_p, duty_n in duties.values())
        print(f"common_error_max_pct = {common:.3f}")
        low, high = worst(duties)
        print(f"duty_min_pct = {low:.3f}")
        print(f"duty_max_pct = {high:.3f}")

        # tail bias, judged at ss with R and C at -20%
        bias = bias_figures.measure_bias(corner)
        bias.update(bias_figures.against_tt(corner, bias))
        for name, value in bias.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"dcc bench: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
