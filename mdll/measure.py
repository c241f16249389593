"""Edge times, lock, spur and power from transistor waveforms."""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure: missing, garbled or too short."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}") from None
    if len(names) < 2 or not rows:
        raise MeasureError(f"{path} holds no waveform")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has a row whose length is not {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} has a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"the time column of {path} runs backwards")
    # ngspice writes a point again at one time for each event-driven iteration; the last one stands
    last = np.append(np.diff(table[:, 0]) > 0, True)
    return {name.lower(): table[last, column] for column, name in enumerate(names)}


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, by linear interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a crossing needs a time and a value column of equal length")
    before, after = value[:-1], value[1:]
    hits = np.flatnonzero((before < 0) & (after >= 0) if edge == "rise" else (before > 0) & (after <= 0))
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def reload_errors(ref_edges, fb_edges, period):
    """For each REF edge, the nearest feedback edge minus the REF edge.

    Negative means the ring's own edge came first, so the ring is fast. A REF edge with no
    feedback edge within half a ring period gives nan (the ring was not running there).
    """
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if period <= 0:
        raise MeasureError("the ring period must be positive")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    for index, edge in enumerate(ref_edges):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[index] = nearest - edge
    return errors


def edges_per_cycle(ref_edges, edges, lag):
    """Edges in each REF cycle, counted from lag after one REF edge to lag after the next."""
    ref_edges, edges = np.asarray(ref_edges, float), np.asarray(edges, float)
    if ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("counting edges a cycle needs two or more rising REF edges")
    if lag < 0:
        raise MeasureError("the count window must start after the REF edge")
    bounds = ref_edges + lag
    return np.array([np.count_nonzero((edges > start) & (edges <= stop)) for start, stop in zip(bounds[:-1], bounds[1:])])


def settle_cycle(errors, band, center=0.0):
    """Index of the first error after which every error stays within +-band of center, or None."""
    errors = np.asarray(errors, float)
    outside = np.flatnonzero(~(np.abs(errors - center) <= band))
    if outside.size == 0:
        return 0
    first = outside[-1] + 1
    return int(first) if first < errors.size else None


def held_lock(lock_levels, errors, window, band):
    """True when LOCK is high at every REF edge of the last window cycles and every reload error
    there lies within +-band of their median, so the phase has settled. The static part of the
    error is the spur's business, not the lock's."""
    lock_levels, errors = np.asarray(lock_levels, float), np.asarray(errors, float)
    if window < 1 or lock_levels.size < window or errors.size < window:
        raise MeasureError(f"a locked window of {window} cycles needs that many REF edges")
    settled = errors[-window:]
    if not np.all(np.isfinite(settled)):
        return False
    return bool(np.all(lock_levels[-window:] > 0.5) and np.all(np.abs(settled - np.median(settled)) <= band))


def spur_dbc(edges, ratio):
    """Level of the phase-modulation tone at 1/ratio of the clock rate, in dBc.

    The edges are one clock edge a period. The tone's sideband is |mean(phi_k exp(-j 2 pi k / ratio))|,
    where phi_k is the edge's time error against a straight-line fit, in radians of the mean period.
    """
    edges = np.asarray(edges, float)
    count = edges.size // ratio * ratio
    if ratio < 2 or count < 2 * ratio:
        raise MeasureError(f"a spur at 1/{ratio} of the clock needs at least {2 * ratio} edges")
    edges = edges[:count]
    index = np.arange(count)
    slope, offset = np.polyfit(index, edges, 1)
    if slope <= 0:
        raise MeasureError("the edges do not rise in time")
    phase = 2 * math.pi * (edges - (offset + slope * index)) / slope
    sideband = abs(np.mean(phase * np.exp(-2j * math.pi * index / ratio)))
    return 20 * math.log10(max(sideband, 1e-12))


def cycle_periods(edges, ref_edges, ratio):
    """Mean length of each of the ratio clock periods of a REF cycle, in s.

    Period 1 of a cycle runs from the first clock edge after its REF edge to the next one, so a
    reference-rate pattern in the ring shows as unequal entries that sum to the REF period.
    """
    edges, ref_edges = np.asarray(edges, float), np.asarray(ref_edges, float)
    if ratio < 2 or ref_edges.size == 0:
        raise MeasureError("the periods of a REF cycle need a ratio of 2 or more and a REF edge")
    rows = []
    for ref_edge in ref_edges:
        first = int(np.searchsorted(edges, ref_edge, side="right"))
        if first + ratio >= edges.size:
            raise MeasureError(f"fewer than {ratio} clock periods follow the REF edge at {ref_edge:g} s")
        rows.append(np.diff(edges[first:first + ratio + 1]))
    return np.mean(rows, axis=0)


def cycle_edges(edges, bounds, ratio):
    """The ratio + 1 clock edges of each REF cycle, one row a cycle, in s.

    A cycle runs from the first clock edge after its REF edge to the first one after the next,
    so bounds holds the REF edge that closes the last cycle too. A cycle that holds other than
    ratio clock periods raises, as a lost or doubled edge would shift every later period.
    """
    edges, bounds = np.asarray(edges, float), np.asarray(bounds, float)
    if ratio < 2 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("the edges of a REF cycle need a ratio of 2 or more and two or more rising REF edges")
    firsts = np.searchsorted(edges, bounds, side="right")
    if firsts[-1] >= edges.size:
        raise MeasureError(f"no clock edge follows the REF edge at {bounds[-1]:g} s")
    counts = np.diff(firsts)
    if np.any(counts != ratio):
        raise MeasureError(f"the REF cycles hold {counts.tolist()} clock periods, not {ratio} each")
    return np.array([edges[first:first + ratio + 1] for first in firsts[:-1]])


def cycle_ripple(time, value, bounds):
    """Mean over the cycles between successive bounds of the peak-to-peak of value in each."""
    time, value, bounds = np.asarray(time, float), np.asarray(value, float), np.asarray(bounds, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a ripple needs a time and a value column of equal length")
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0) or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError("a ripple needs two or more rising REF edges inside the run")
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = value[(time > start) & (time < stop)]
        ends = np.interp([start, stop], time, value)
        spans.append(np.ptp(np.concatenate((ends, inside))))
    return float(np.mean(spans))


def power_mw(time, current, volts, start, stop):
    """Average power drawn from a supply source over [start, stop], in mW.

    ngspice gives a source's current as flowing into its positive node, so a supply that
    delivers power shows a negative current.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the power window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    flow = np.interp(grid, time, current)
    average = np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(grid)) / (stop - start)
    watts = -average * volts
    if watts <= 0:
        raise MeasureError(f"the supply takes power in ({watts * 1e3:.3g} mW), so its current is misread")
    return watts * 1e3


def select_window(rises, falls, eighth_edges):
    """Mean lead of the SEL rise before each eighth-edge crossing and mean lag of the SEL fall after it, in s.

    Each eighth edge takes the last SEL rise before it and the first SEL fall after it.
    """
    rises, falls, eighth_edges = (np.asarray(values, float) for values in (rises, falls, eighth_edges))
    if eighth_edges.size == 0:
        raise MeasureError("a select window needs at least one eighth edge")
    leads, lags = [], []
    for edge in eighth_edges:
        before, after = rises[rises < edge], falls[falls > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"no SEL rise before or no SEL fall after the eighth edge at {edge:g} s")
        leads.append(edge - before[-1])
        lags.append(after[0] - edge)
    return float(np.mean(leads)), float(np.mean(lags))


def model_error_pct(model, transistors, step):
    """Largest per-cycle difference between model and transistor edge times, as a share of the step, in %."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.size == 0 or model.shape != transistors.shape:
        raise MeasureError(f"the model gives {model.size} cycles and the transistors {transistors.size}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a cycle of the phase step has no edge time")
    if step == 0:
        raise MeasureError("the phase step must not be zero")
    return float(np.max(np.abs(model - transistors)) / abs(step) * 100)
