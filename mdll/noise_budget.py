"""Random jitter estimate of the MDLL from the ring's impulse sensitivity, stage noise and detector noise."""

import argparse
import json
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from mdll import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
RATIO = 8
REF_HZ = 300e6              # lowest REF, so the longest reload interval
BAND_BITS, FINE_BITS = 5, 7
STAGES = 4
BAND_LOW_HZ, BAND_HIGH_HZ = 1e6, 200e6
LOOP_BANDWIDTH_HZ = 40e6    # the fine loop's limit, used when the model gives no figure

# kick train
KICKS = 20
KICK_Q = 0.1e-15            # about 2% of the node's charge swing
SETTLE_NS = 1.2
QUIET_PERIODS = 3           # unkicked periods before the first kick
SPACING = 1                 # periods between kicks, before the step in phase
SETTLED = 0.5               # edges this many periods after a kick count as settled
TAIL_STEP = 1e-6
TAIL_DELAY_PERIODS = 3      # from the last kick to the TAIL step
TAIL_SETTLE_PERIODS = 2
TAIL_PERIODS = 2
STEP_PS = 5.0

DRIFT = 3                   # polynomial order of the ring's slow drift in the kick fit
HARMONICS = 5
POINTS = 12                 # bias points over one cycle for .noise
GRID = 256                  # phase grid for the cycle averages


class NoiseError(Exception):
    pass


# ngspice

def run_deck(folder, deck, include):
    """Write a deck's include into the folder and run the deck from benches/ there."""
    folder = pathlib.Path(folder)
    stem = pathlib.Path(deck).stem
    (folder / f"{stem}.inc").write_text(include)
    log = folder / f"{stem}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / deck)], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
               or "Timestep too small" in line or ("failed" in line and "stepping" not in line)]
    if done.returncode or trouble or "run_complete" not in text:
        raise NoiseError(f"ngspice failed in {deck} (exit {done.returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


def includes(header, netlist, levels=True):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if levels:
        lines += [f'.include "{ROOT / "benches" / "ring.inc"}"', f'.include "{ROOT / "benches" / "mdll_core.inc"}"']
    return "\n".join(lines) + "\n"


# Ring codes

def pick_codes(params, target_hz):
    """Band and fine code nearest the target, interpolating the period of each band linearly in
    fine code."""
    try:
        fast = np.asarray(params["ring_ghz_fine0"], float) * 1e9
        slow = np.asarray(params["ring_ghz_fine127"], float) * 1e9
    except (KeyError, TypeError, ValueError):
        raise NoiseError("the corner's parameters have no ring_ghz_fine0 and ring_ghz_fine127 tables") from None
    if fast.shape != (2 ** BAND_BITS,) or slow.shape != fast.shape or not np.all(np.isfinite(fast) & np.isfinite(slow)):
        raise NoiseError("the ring tables must hold one finite frequency for each of the 32 bands")
    top = 2 ** FINE_BITS - 1
    covering = np.flatnonzero((slow <= target_hz) & (target_hz <= fast))
    if covering.size:
        position = (1 / target_hz - 1 / fast[covering]) / (1 / slow[covering] - 1 / fast[covering])
        best = int(np.argmin(np.abs(position - 0.5)))
        return int(covering[best]), min(max(int(round(position[best] * top)), 0), top)

    # No band reaches the target (a gap or a range fault, which the range rows report), so we
    # estimate at the nearest code any band reaches.
    misses = np.concatenate([np.abs(fast - target_hz), np.abs(slow - target_hz)])
    nearest = int(np.argmin(misses))
    return nearest % fast.size, 0 if nearest < fast.size else top


# Impulse sensitivity

def kick_schedule(period):
    """Kick centres and signed charges. The kicks are SPACING periods and one step of phase apart, so
    that they step through the cycle, and alternate in sign, so that a slow drift of the ring
    can't pass for the sensitivity's mean."""
    spacing = period * (SPACING + 1 / KICKS)
    start = SETTLE_NS * 1e-9 + QUIET_PERIODS * period
    times = start + spacing * np.arange(KICKS)
    charges = KICK_Q * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    return times, charges, spacing


def kick_shifts(edges, kick_times, period, until=None, settled=SETTLED):
    """Time shift (s) that each kick leaves on the edge train of one transient.

    edges maps each edge class (a node pair and direction) to its crossing times. Every edge is
    fitted as its class offset, a common period, a slow cubic drift and the sum of the shifts of
    the kicks before it. Edges within settled periods after a kick, and edges after until, are
    left out.
    """
    kick_times = np.asarray(kick_times, float)
    if kick_times.size < 2:
        raise NoiseError("the ISF needs at least two kicks")
    if not period > 0:
        raise NoiseError("the ring period must be positive")
    start = kick_times[0] - 3 * period
    stop = kick_times[-1] + 3 * period if until is None else until

    rows, times = [], []
    names = sorted(edges)
    for column, name in enumerate(names):
        crossing = np.asarray(edges[name], float)
        crossing = crossing[(crossing > start) & (crossing < stop)]
        if crossing.size < 4:
            raise NoiseError(f"edge class {name} has too few edges around the kicks")
        cycle = np.round((crossing - crossing[0]) / period)
        if np.any(np.diff(cycle) != 1):
            raise NoiseError(f"edge class {name} skips or repeats a cycle")
        # cycles counted from a common start, so the drift terms hold no measured edge time after the first
        cycle = cycle + (crossing[0] - start) / period
        for when, count in zip(crossing, cycle):
            since = when - kick_times
            if np.any((since > 0) & (since < settled * period)):
                continue
            row = np.zeros(len(names) + DRIFT + kick_times.size)
            row[column] = 1
            row[len(names):len(names) + DRIFT] = (count * period / (stop - start)) ** np.arange(1, DRIFT + 1)
            row[len(names) + DRIFT:] = since >= settled * period
            rows.append(row)
            times.append(when - start)
    design, times = np.array(rows), np.array(times)
    if design.shape[0] < design.shape[1] + 4:
        raise NoiseError("too few settled edges to separate the kicks")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    return solution[len(names) + DRIFT:]


def kick_phases(reference, kick_times, period):
    """Phase of each kick (rad): its time after the last reference edge."""
    reference, kick_times = np.asarray(reference, float), np.asarray(kick_times, float)
    before = np.searchsorted(reference, kick_times) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first reference edge")
    return 2 * math.pi * ((kick_times - reference[before]) / period % 1.0)


def fit_isf(phases, shifts, charges, period, harmonics=HARMONICS):
    """Phase shift per unit charge (rad/C) as a Fourier series in the kick's phase.

    A later edge is a phase lag, so a kick's phase shift is minus its time shift in radians. The
    kicks alternate in sign, which lets a shift common to every kick, and so not linear in the
    charge, be fitted apart and dropped. That common shift may change slowly along the train,
    because it trades with the ring's drift in the edge fit, so it gets a slope over the kicks
    (given in time order).
    """
    phases, shifts, charges = (np.asarray(value, float) for value in (phases, shifts, charges))
    if not (phases.shape == shifts.shape == charges.shape) or np.any(charges == 0):
        raise NoiseError("every kick needs a phase, a shift and a charge")
    if phases.size < 2 * harmonics + 4:
        raise NoiseError(f"{phases.size} kicks can't fit {harmonics} harmonics")
    if np.all(charges > 0) or np.all(charges < 0):
        raise NoiseError("the kicks must alternate in sign")
    unit = np.max(np.abs(charges))
    lag = -2 * math.pi * shifts / period
    weight = charges / unit
    columns = [weight] + [weight * np.cos(h * phases) for h in range(1, harmonics + 1)] \
        + [weight * np.sin(h * phases) for h in range(1, harmonics + 1)]
    order = np.linspace(-1, 1, phases.size)
    design = np.array(columns + [np.ones_like(weight), order]).T
    solution, *_ = np.linalg.lstsq(design, lag, rcond=None)
    residual = lag - design @ solution
    series = solution[:-2] / unit
    common = solution[-2] + solution[-1] * order
    return {
        "dc": float(series[0]),
        "cos": series[1:harmonics + 1].tolist(),
        "sin": series[harmonics + 1:].tolist(),
        "common_rad": float(np.mean(common)),
        "points": ((lag - common) / charges).tolist(),
        "residual": float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean((lag - common) ** 2))),
    }


def isf_series(fit, phases):
    phases = np.asarray(phases, float)
    value = np.full(phases.shape, fit["dc"])
    for h, (a, b) in enumerate(zip(fit["cos"], fit["sin"]), start=1):
        value += a * np.cos(h * phases) + b * np.sin(h * phases)
    return value


def periodic(phases, values, grid):
    """Linear interpolation around the cycle."""
    return np.interp(grid, phases, values, period=2 * math.pi)


# Noise sources

def split_spectrum(frequency, density, carrier):
    """White level (at the carrier) and flicker coefficient (excess at 1 MHz times 1 MHz) of a
    power density."""
    white = float(np.exp(np.interp(np.log(carrier), np.log(frequency), np.log(density))))
    low = float(np.exp(np.interp(np.log(BAND_LOW_HZ), np.log(frequency), np.log(density))))
    return white, max(low - white, 0.0) * BAND_LOW_HZ


def stage_point(folder, header, netlist, band, fine, point):
    include = includes(header, netlist, levels=False) + (
        f".param band={band} fine={fine}\n"
        f".param fbp={point['o2p']:.6f} fbn={point['o2n']:.6f} outp={point['o3p']:.6f} outn={point['o3n']:.6f}"
        f" tail={point['tail']:.6f}\n")
    run_deck(folder, "noise_stage.sp", include)
    table = measure.read_wrdata(pathlib.Path(folder) / "noise_stage.dat")
    node = measure.read_wrdata(pathlib.Path(folder) / "noise_node.dat")
    return table["frequency"], {side: table[side] ** 2 for side in ("outp", "outn", "difference")}, float(node["capacitance"][0])


# Phase noise

def white_diffusion(sensitivity, noise_p, noise_n, noise_d):
    """Phase diffusion rate (rad^2/s) of one stage from white noise currents into its two outputs.

    All arrays are on one phase grid, the densities single-sided in A^2/Hz. The N output sees the
    P output's sensitivity half a cycle later, and the cross density comes from the difference.
    """
    other = np.roll(sensitivity, -sensitivity.size // 2)
    cross = (noise_p + noise_n - noise_d) / 2
    rate = sensitivity ** 2 * noise_p + other ** 2 * noise_n + 2 * sensitivity * other * cross
    return float(np.mean(rate)) / 2


def flicker_gain(sensitivity, flicker_p, flicker_n):
    """Squared mean of the sensitivity weighted by each output's flicker amplitude, summed over the
    two outputs. The flicker of each output is taken as one source whose size follows the cycle."""
    other = np.roll(sensitivity, -sensitivity.size // 2)
    return float(np.mean(sensitivity * np.sqrt(flicker_p)) ** 2 + np.mean(other * np.sqrt(flicker_n)) ** 2)


def reload_shape(frequency, reload_s):
    """Ratio of the reloaded ring's phase noise to the free-running one when the accumulated phase
    is cleared every reload_s."""
    x = 2 * math.pi * np.asarray(frequency, float) * reload_s
    return 2 * (1 - np.sinc(x / math.pi))


def spectra(record, frequency):
    """Single-sided phase noise (rad^2/Hz) of each source at the given offsets."""
    f = np.asarray(frequency, float)
    omega2 = (2 * math.pi * f) ** 2
    carrier = record["carrier_hz"]
    ring_white = 2 * STAGES * record["white_diffusion"] / omega2
    ring_flicker = STAGES * record["flicker_gain"] / f / omega2
    tail = np.exp(np.interp(np.log(f), np.log(record["tail_frequency_hz"]), np.log(record["tail_v2_hz"])))
    bias = record["tail_gain_hz_per_v"] ** 2 * tail / f ** 2
    reloaded = (ring_white + ring_flicker + bias) * reload_shape(f, RATIO / carrier)
    detector = ((2 * math.pi * carrier) ** 2 * 2 * record["detector_s"] ** 2 / (carrier / RATIO)
                / (1 + (f / record["loop_bandwidth_hz"]) ** 2))
    return {
        "ring_white": ring_white,
        "ring_flicker": ring_flicker,
        "bias": bias,
        "ring_reloaded": reloaded,
        "detector": detector,
        "total": reloaded + detector,
    }


def integrated_jitter(frequency, density, carrier, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms time jitter (s) of a single-sided phase noise density (rad^2/Hz) over [low, high]."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the spectrum needs rising frequencies with one density each")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("the spectrum has a negative or non-finite density")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density)
    variance = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def offsets():
    return np.logspace(np.log10(BAND_LOW_HZ), np.log10(BAND_HIGH_HZ), 400)


def figures(record):
    frequency = offsets()
    parts = spectra(record, frequency)
    carrier = record["carrier_hz"]
    free = parts["ring_white"] + parts["ring_flicker"] + parts["bias"]
    gamma = isf_series(record["isf"], np.linspace(0, 2 * math.pi, GRID, endpoint=False)) * record["charge_swing_c"]
    accumulated = math.sqrt(STAGES * record["white_diffusion"] * RATIO / carrier) / (2 * math.pi * carrier)
    return {
        "jitter_ps": integrated_jitter(frequency, parts["total"], carrier) * 1e12,
        "jitter_ring_ps": integrated_jitter(frequency, parts["ring_reloaded"], carrier) * 1e12,
        "jitter_detector_ps": integrated_jitter(frequency, parts["detector"], carrier) * 1e12,
        "ring_pn_1mhz_dbc": 10 * math.log10(free[0] / 2),
        "ring_accumulated_ps": accumulated * 1e12,
        "detector_fs": record["detector_s"] * 1e15,
        "isf_gamma_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "isf_gamma_dc": float(np.mean(gamma)),
        "isf_fit_residual": record["isf"]["residual"],
        "noise_ring_ghz": carrier / 1e9,
    }


# Runs

def isf_run(folder, header, netlist, band, fine, period_guess):
    times, charges, spacing = kick_schedule(period_guess)
    tail_start = times[-1] + TAIL_DELAY_PERIODS * period_guess
    stop = tail_start + (TAIL_SETTLE_PERIODS + TAIL_PERIODS + 0.25) * period_guess
    include = includes(header, netlist) + (
        f".param band={band} fine={fine}\n"
        f".param kick_q={KICK_Q:.4g} kick_start={times[0]:.6g} kick_period={spacing:.6g} kick_count={KICKS}\n"
        f".param tail_start={tail_start:.6g} tail_step={TAIL_STEP:.4g} stop={stop:.6g} step={STEP_PS}p\n")
    run_deck(folder, "noise_isf.sp", include)
    wave = measure.read_wrdata(pathlib.Path(folder) / "noise_isf.dat")
    return wave, times, charges, tail_start, stop


def edge_classes(wave):
    classes = {}
    for stage in range(1, STAGES + 1):
        difference = wave[f"v(xring.o{stage}p)"] - wave[f"v(xring.o{stage}n)"]
        for edge in ("rise", "fall"):
            classes[f"o{stage}_{edge}"] = measure.crossings(wave["time"], difference, 0.0, edge)
    return classes


def between(values, start, stop):
    values = np.asarray(values, float)
    return values[(values > start) & (values < stop)]


def ring_period(classes, start, stop):
    """Mean period over every edge class within [start, stop]."""
    gaps = []
    for crossing in classes.values():
        gaps.extend(np.diff(between(crossing, start, stop)))
    if len(gaps) < 4:
        raise NoiseError(f"the ring gives too few edges from {start * 1e9:.3g} to {stop * 1e9:.3g} ns")
    return float(np.mean(gaps))


def edge_slope(time, value, level, start, stop):
    """Median slope (V/s) of the rising crossings of level within [start, stop]."""
    slopes = []
    for when in between(measure.crossings(time, value, level, "rise"), start, stop):
        index = int(np.searchsorted(time, when))
        if 0 < index < time.size:
            slopes.append((value[index] - value[index - 1]) / (time[index] - time[index - 1]))
    if not slopes:
        raise NoiseError("the detector input D has no rising edge")
    return float(np.median(slopes))


def rise_time(time, value, low, high):
    """Median 10 to 90% rise time of a waveform that swings between low and high."""
    starts = measure.crossings(time, value, low + 0.1 * (high - low), "rise")
    ends = measure.crossings(time, value, low + 0.9 * (high - low), "rise")
    spans = [ends[ends > begin][0] - begin for begin in starts if np.any(ends > begin)]
    if not spans:
        raise NoiseError("a ring node shows no whole rising edge in the quiet stretch")
    return float(np.median(spans))


def header_kelvin(header):
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            try:
                return float(words[1]) + 273.15
            except ValueError:
                break
    raise NoiseError(f"the header {header} sets no temperature")


def estimate(header, netlist, folder, corner_params, codes=None):
    """Random jitter figures at one corner (an estimate), with the record for the plot in folder.
    The ring code comes from the corner's ring tables unless codes gives (band, fine). Raises
    NoiseError when any part can't be run or read."""
    try:
        return budget(header, netlist, folder, corner_params, codes)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    except KeyError as missing:
        raise NoiseError(f"a waveform or table lacks {missing}") from None


def budget(header, netlist, folder, corner_params, codes):
    folder = pathlib.Path(folder)
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise NoiseError(f"no file {path}")
    if isinstance(corner_params, (str, pathlib.Path)):
        try:
            corner_params = json.loads(pathlib.Path(corner_params).read_text())
        except (OSError, ValueError) as error:
            raise NoiseError(f"can't read the corner's parameters: {error}") from None
    if not isinstance(corner_params, dict):
        raise NoiseError("the corner's parameters must be a mapping")
    band, fine = pick_codes(corner_params, REF_HZ * RATIO) if codes is None else (int(codes[0]), int(codes[1]))
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise NoiseError(f"band {band} fine {fine} is not a ring code")

    # kick transient
    # The kicks step through the cycle only if their spacing follows the real period, so a ring
    # that runs off the target gets a second run spaced from the period of the first.
    guess = 1 / (REF_HZ * RATIO)
    for attempt in range(2):
        wave, kick_times, kick_charges, tail_start, stop = isf_run(folder, header, netlist, band, fine, guess)
        time = wave["time"]
        classes = edge_classes(wave)
        reference = classes["o3_rise"]
        quiet = (SETTLE_NS * 1e-9, kick_times[0] - 0.25 * guess)
        period = ring_period(classes, *quiet)
        phases = kick_phases(reference, kick_times, period)
        if np.max(np.diff(np.sort(np.append(phases, phases.min() + 2 * math.pi)))) <= 4 * math.pi / KICKS:
            break
        guess = period
    else:
        raise NoiseError("the kicks leave a gap in the cycle")
    carrier = 1 / period
    shifts = kick_shifts(classes, kick_times, period, until=tail_start)
    isf = fit_isf(phases, shifts, kick_charges, period)

    # frequency against TAIL
    before = (kick_times[-1] + SETTLED * period, tail_start)
    after = (tail_start + TAIL_SETTLE_PERIODS * period, stop)
    tail = wave["v(tail)"]
    volts = (np.mean(tail[(time > after[0]) & (time < after[1])]) - np.mean(tail[(time > before[0]) & (time < before[1])]))
    if not volts > 0:
        raise NoiseError("the current step into TAIL did not raise it")
    tail_gain = (1 / ring_period(classes, *after) - 1 / ring_period(classes, *before)) / volts

    # stage noise at points of one quiet cycle
    grid = np.linspace(0, 2 * math.pi, GRID, endpoint=False)
    edges = between(reference, *quiet)
    if edges.size < 2:
        raise NoiseError("the quiet stretch before the kicks holds less than a cycle")
    start = edges[-2]
    point_phases = 2 * math.pi * np.arange(POINTS) / POINTS
    white = {side: [] for side in ("outp", "outn", "difference")}
    flicker = {side: [] for side in ("outp", "outn", "difference")}
    capacitance = []
    for phase in point_phases:
        at = start + phase / (2 * math.pi) * period
        point = {name: float(np.interp(at, time, wave[f"v(xring.{name})"])) for name in ("o2p", "o2n", "o3p", "o3n")}
        point["tail"] = float(np.interp(at, time, tail))
        frequency, densities, node = stage_point(folder, header, netlist, band, fine, point)
        capacitance.append(node)
        for side, density in densities.items():
            level, coefficient = split_spectrum(frequency, density, carrier)
            white[side].append(level)
            flicker[side].append(coefficient)
    on_grid = {side: periodic(point_phases, np.array(values), grid) for side, values in white.items()}
    flicker_grid = {side: periodic(point_phases, np.array(values), grid) for side, values in flicker.items()}
    isf_grid = isf_series(isf, grid)
    diffusion = white_diffusion(isf_grid, on_grid["outp"], on_grid["outn"], on_grid["difference"])
    gain = flicker_gain(isf_grid, flicker_grid["outp"], flicker_grid["outn"])
    swing = np.ptp(wave["v(xring.o3p)"][(time > start) & (time < start + period)])
    charge_swing = float(np.mean(capacitance)) * swing
    if not charge_swing > 0:
        raise NoiseError("the node O3P shows no charge swing")

    # bias noise
    run_deck(folder, "noise_tail.sp", includes(header, netlist) + f".param band={band} fine={fine}\n")
    table = measure.read_wrdata(folder / "noise_tail.dat")
    tail_frequency, tail_density = table["frequency"], table["tail"] ** 2

    # detector
    quiet_mask = (time > quiet[0]) & (time < quiet[1])
    node = wave["v(xring.o4p)"][quiet_mask]
    high, low = float(np.max(node)), float(np.min(node))
    edge = rise_time(time[quiet_mask], node, low, high)
    run_deck(folder, "noise_detector.sp", includes(header, netlist, levels=False)
             + f".param high={high:.6f} low={low:.6f} period={period:.6g} edge={edge:.4g}\n")
    table = measure.read_wrdata(folder / "noise_detector.dat")
    inputs = {name: float(table[name][0]) for name in ("c_d", "c_ck")}
    if min(inputs.values()) <= 0:
        raise NoiseError(f"the detector's input capacitance reads {inputs}")
    data = measure.read_wrdata(folder / "noise_detector_d.dat")
    vdd = float(np.max(data["v(d)"]))
    slope = edge_slope(data["time"], data["v(d)"], vdd / 2, 0, data["time"][-1])
    kelvin = header_kelvin(header)
    detector = math.sqrt(sum(BOLTZMANN * kelvin / value for value in inputs.values())) / slope

    record = {
        "corner": corner_params.get("corner", os.environ.get("SIGNOFF_CORNER", "")),
        "band": band, "fine": fine, "carrier_hz": carrier,
        "isf": isf, "kick_phase_rad": phases.tolist(), "kick_c": kick_charges.tolist(),
        "point_phase_rad": point_phases.tolist(),
        "white_a2_hz": {side: list(values) for side, values in white.items()},
        "flicker_a2": {side: list(values) for side, values in flicker.items()},
        "white_diffusion": diffusion, "flicker_gain": gain,
        "tail_gain_hz_per_v": tail_gain,
        "tail_frequency_hz": tail_frequency.tolist(), "tail_v2_hz": tail_density.tolist(),
        "node_c_f": float(np.mean(capacitance)), "charge_swing_c": charge_swing,
        "detector_c_f": inputs, "detector_slope_v_per_s": slope, "detector_s": detector, "kelvin": kelvin,
        "loop_bandwidth_hz": float(corner_params.get("loop_bandwidth_mhz") or LOOP_BANDWIDTH_HZ / 1e6) * 1e6,
    }
    found = figures(record)
    record["figures"] = found
    (folder / "noise_budget.json").write_text(json.dumps(record, indent=1))
    return found


# Plot

def newest_record():
    found = sorted(ROOT.glob("build/signoff/*/spec/*/*/noise_budget.json"), key=lambda path: path.stat().st_mtime)
    slow = [path for path in found if path.parent.name == "ss"]
    if not found:
        raise NoiseError("no noise_budget.json under build/signoff: run the model bench, or give --record")
    return (slow or found)[-1]


def plot(record_path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        record = json.loads(pathlib.Path(record_path).read_text())
    except (OSError, ValueError) as error:
        raise NoiseError(f"can't read the noise record {record_path}: {error}") from None
    frequency = offsets()
    try:
        parts = spectra(record, frequency)
        found = record["figures"]
        title = (f"Phase noise estimate, {record['corner']} corner, {record['carrier_hz'] / 1e9:.2f} GHz: "
                 f"{found['jitter_ps']:.2f} ps rms, 1 to 200 MHz")
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"the noise record {record_path} is incomplete: {error}") from None
    labels = {"ring_white": "ring stages, white (free-running)", "ring_flicker": "ring stages, flicker (free-running)",
              "bias": "TAIL bias (free-running)", "detector": "detector through the fine loop",
              "total": "total after the reload"}
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for key, label in labels.items():
        axes.semilogx(frequency, 10 * np.log10(parts[key] / 2), label=label,
                      linewidth=2.2 if key == "total" else 1.2)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.noise_budget")
    parser.add_argument("--plot", metavar="OUT.png", help="draw the phase noise by source from a record")
    parser.add_argument("--record", help="noise record of a run (noise_budget.json); by default the newest "
                        "under build/signoff, at ss where there is one")
    parser.add_argument("--params", help="model parameters of the corner (JSON), for a run under signoff")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("BAND", "FINE"),
                        help="ring code for 2.4 GHz, in place of the tables of --params")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if arguments.plot:
        try:
            plot(arguments.record or newest_record(), arguments.plot)
        except NoiseError as error:
            print(f"noise budget: {error}", file=sys.stderr)
            return 1
        return 0

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = 0
    try:
        try:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise NoiseError(f"{missing} is not set: run this bench through signoff") from None
        if not (arguments.params or arguments.codes):
            raise NoiseError("--params or --codes is needed to pick the ring code")
        params = arguments.params or {"corner": os.environ.get("SIGNOFF_CORNER", "")}
        for name, value in estimate(header, netlist, folder, params, arguments.codes).items():
            print(f"{name} = {value:.6g}")
    except (NoiseError, measure.MeasureError) as error:
        print(f"noise budget: {error}", file=sys.stderr)
        status = 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
