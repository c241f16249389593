"""Select window, COM, waveform match and static error at the stage-1 mux, from transistor waveforms."""

import math
import re

import numpy as np

from mdll.measure import MeasureError, crossings

SLOPE_SPAN = 3e-12


def all_crossings(time, value, level=0.0):
    """Rising and falling crossings of level, merged in time order."""
    both = np.concatenate((crossings(time, value, level, "rise"), crossings(time, value, level, "fall")))
    return np.sort(both)


def ring_period(time, signals, start):
    """Mean ring period from the crossings of each signal after start, both edges, each edge on its own.

    signals is a list of differential waveforms of one ring; a signal needs two crossings of one
    edge after start to count.
    """
    estimates = []
    for value in signals:
        for edge in ("rise", "fall"):
            found = crossings(time, value, 0.0, edge)
            found = found[found > start]
            if found.size >= 2:
                estimates.append((found[-1] - found[0]) / (found.size - 1))
    if not estimates:
        raise MeasureError("the ring made less than one period after the start")
    return float(np.mean(estimates))


def nearest(edges, moment, within):
    """The edge nearest to moment, which must lie within +-within of it."""
    edges = np.asarray(edges, float)
    if edges.size == 0:
        raise MeasureError("no edge to pick from")
    pick = edges[np.argmin(np.abs(edges - moment))]
    if abs(pick - moment) > within:
        raise MeasureError(f"no edge within {within * 1e12:.0f} ps of {moment * 1e9:.4f} ns")
    return float(pick)


def reload_crossings(time, reference, feedback, period, reload=None):
    """REF's rising crossing at a reload, FB's eighth-edge crossing next to it, and FB's crossings
    just before and after that one.

    reload counts REF's rising crossings at the mux from 0, the launch, so 1 is the first reload;
    None takes the last one in the run.
    """
    ref_edges = crossings(time, reference, 0.0, "rise")
    if ref_edges.size == 0:
        raise MeasureError("REF never crosses at the mux")
    if reload is None:
        ref_edge = float(ref_edges[-1])
    elif 0 <= reload < ref_edges.size:
        ref_edge = float(ref_edges[reload])
    else:
        raise MeasureError(f"REF crosses {ref_edges.size} times at the mux, so there is no reload {reload}")
    eighth = nearest(crossings(time, feedback, 0.0, "rise"), ref_edge, period / 2)
    every = all_crossings(time, feedback)
    before, after = every[every < eighth - 1e-13], every[every > eighth + 1e-13]
    if before.size == 0 or after.size == 0:
        raise MeasureError("FB lacks a crossing before or after its eighth edge")
    return {"ref": ref_edge, "fb": eighth, "fb_previous": float(before[-1]), "fb_next": float(after[0])}


def select_margins(edges, sel_rise, sel_fall):
    """The four margins of the select window against the crossings, in seconds.

    SEL must rise after FB's previous crossing and before both eighth-edge crossings, and fall
    after both of them and before FB's next crossing. A negative margin is on the wrong side.
    """
    early, late = min(edges["ref"], edges["fb"]), max(edges["ref"], edges["fb"])
    return {
        "open_after_previous": sel_rise - edges["fb_previous"],
        "open_before_edge": early - sel_rise,
        "close_after_edge": sel_fall - late,
        "close_before_next": edges["fb_next"] - sel_fall,
    }


def select_edges(time, sel, half, moment, period):
    """SEL's rising crossing nearest to moment, within one period, and its next falling crossing."""
    rise = nearest(crossings(time, sel, half, "rise"), moment, period)
    falls = crossings(time, sel, half, "fall")
    falls = falls[falls > rise]
    if falls.size == 0:
        raise MeasureError("SEL does not fall after it rises")
    return rise, float(falls[0])


def excursion(time, value, start, stop):
    """Largest departure of value from its level at start, over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    level = np.interp(start, time, value)
    return float(np.max(np.abs(value[inside] - level)))


def slope_at(time, value, moment, span=SLOPE_SPAN):
    """Slope of value at moment, from the points +-span about it, in V/s."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= moment - span and moment + span <= time[-1]):
        raise MeasureError("a slope needs points on both sides of the crossing")
    return float((np.interp(moment + span, time, value) - np.interp(moment - span, time, value)) / (2 * span))


def swing_at(time, value, moment, half_width):
    """Half the peak-to-peak of a differential signal within +-half_width of moment, so the
    single-ended swing, in V."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= moment - half_width) & (time <= moment + half_width)
    if not (time[0] <= moment - half_width and moment + half_width <= time[-1]) or np.count_nonzero(inside) < 3:
        raise MeasureError("the swing window is not inside the run")
    return float((value[inside].max() - value[inside].min()) / 2)


def mismatch_pct(ref_value, fb_value):
    """REF against FB in percent of FB."""
    if fb_value == 0 or not math.isfinite(fb_value) or not math.isfinite(ref_value):
        raise MeasureError("a waveform figure of FB is zero or not finite")
    return 100.0 * (ref_value / fb_value - 1.0)


def crossing_shift(time_quiet, value_quiet, time_toggled, value_toggled, start, stop):
    """Largest shift of the crossings in [start, stop] between a run with the unselected input
    quiet and one where it toggles. Both runs must show the same crossings there."""
    shifts = []
    for edge in ("rise", "fall"):
        quiet = crossings(time_quiet, value_quiet, 0.0, edge)
        toggled = crossings(time_toggled, value_toggled, 0.0, edge)
        quiet = quiet[(quiet >= start) & (quiet <= stop)]
        toggled = toggled[(toggled >= start - 50e-12) & (toggled <= stop + 50e-12)]
        for moment in quiet:
            if toggled.size == 0:
                raise MeasureError("the toggled run lost a crossing")
            pick = toggled[np.argmin(np.abs(toggled - moment))]
            if abs(pick - moment) > 50e-12:
                raise MeasureError("the toggled run lost a crossing")
            shifts.append(pick - moment)
    if not shifts:
        raise MeasureError("no crossing to compare after the toggle")
    return float(max(shifts, key=abs))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite value to pick the worst from")
    return max(values, key=abs)


def static_error(offset, ref_delay, fb_delay):
    """FB's crossing minus REF's crossing at the mux at which the detector balances.

    The detector balances when its D pin edge comes offset after its CK pin edge. The converters
    delay REF by ref_delay and FB by fb_delay, so FB must cross offset + ref_delay - fb_delay after REF.
    """
    return offset + ref_delay - fb_delay


def balance_code(held, error, target, code_step, top=127):
    """The fine code, not yet rounded, at which FB minus REF at the mux moves from error (at the
    held code) to target. A higher code slows the ring, so each code adds code_step to the
    REF-cycle error. The code must fall within 0 to top after rounding."""
    values = (held, error, target, code_step)
    if not all(math.isfinite(value) for value in values) or code_step <= 0:
        raise MeasureError("the code step must be positive and every value finite")
    code = held - (error - target) / code_step
    if not -0.5 <= code < top + 0.5:
        raise MeasureError(f"the balance code {code:.1f} lies outside 0 to {top}")
    return code


def fine_code(levels, vdd):
    """The fine code that the active-low fine lines hold, levels given MSB first."""
    code = 0
    for level in levels:
        if not math.isfinite(level) or 0.25 * vdd < level < 0.75 * vdd:
            raise MeasureError(f"a fine line sits at {level:.3g} V, between the levels")
        code = 2 * code + int(level < vdd / 2)
    if not levels:
        raise MeasureError("no fine line to read")
    return code


def operating_point(text):
    """Node voltages of an ngspice ASCII raw file of one operating point, device-internal nodes left out."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        variables = [line.split() for line in lines[start:start + count]]
        values = [float(line.split()[-1]) for line in lines[values_at:values_at + count]]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError("the operating point file is garbled") from None
    if len(values) != count or any(len(fields) != 3 for fields in variables):
        raise MeasureError("the operating point file is cut short")
    voltages = {name[2:-1]: value for (_, name, kind), value in zip(variables, values)
                if kind == "voltage" and name.startswith("v(") and "#" not in name}
    if not voltages or not all(math.isfinite(value) for value in voltages.values()):
        raise MeasureError("the operating point holds no finite node voltage")
    return voltages


def nodeset_lines(voltages):
    """.nodeset lines that start Newton at a known operating point."""
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items())


# band_bank instances of ring_core and the node pair each one loads, P side first
BAND_BANKS = {"xb1": ("o1p", "o1n"), "xb2": ("o2p", "o2n"), "xb3": ("o3p", "o3n"), "xb4": ("o4p", "o4n"),
              "xba": ("xcore.refap", "xcore.refan"), "xbr": ("refp", "refn")}
BAND_BITS = 5


def rest_swings(voltages, prefix):
    """Each band_bank pair's node difference, N side minus P side, at an operating point of
    the ring at rest; prefix is the ring instance's path, such as 'xring.'."""
    swings = {}
    for bank, (plus, minus) in BAND_BANKS.items():
        try:
            swing = voltages[prefix + minus] - voltages[prefix + plus]
        except KeyError as missing:
            raise MeasureError(f"the operating point lacks the ring node {missing}") from None
        if not math.isfinite(swing) or abs(swing) < 0.05:
            raise MeasureError(f"the ring is not at rest at {prefix}{plus}: {swing:.3g} V across the pair")
        # ngspice passes over an .ic on a node it doesn't have, so a renamed bank would go unseen
        for _, net in switch_nets(bank, prefix):
            if net not in voltages:
                raise MeasureError(f"the operating point lacks the band switch net {net}")
        swings[bank] = swing
    return swings


def switch_nets(bank, prefix, band=0):
    """(side, net) for the switch net of every off bit of one band_bank pair, P side first."""
    return [(side, f"{prefix}xcore.{bank}{side}.x{bit}") for side in "pn" for bit in range(BAND_BITS)
            if not band >> bit & 1]


def band_net_lines(swings, band, prefix):
    """.ic lines that start the switch net of every off band bit where REF toggling under FORCE
    leaves it: around 0 V over a REF cycle, so half the pair's swing below 0 on a node resting
    low and above 0 on a node resting high. The capacitor's share of the net is taken as 1."""
    if not 0 <= band < 2 ** BAND_BITS:
        raise MeasureError(f"band {band} is out of range")
    if set(swings) != set(BAND_BANKS):
        raise MeasureError("the swings do not cover every band_bank pair")
    lines = []
    for bank, swing in swings.items():
        for side, net in switch_nets(bank, prefix, band):
            sign = -1 if side == "p" else 1
            lines.append(f".ic v({net})={sign * swing / 2:.5g}\n")
    return "".join(lines)


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """The named 'name = number' lines of a log; each must be there exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasureError("a figure in the log is not finite")
    return found
