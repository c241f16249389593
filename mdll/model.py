"""Edge-time model of the reference-reload ring, one REF edge at a time."""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys

import numpy as np

RATIO = 8
BANDS = 32
FINE_MAX = 127
WINDOW_PERIOD_PS = 312.5
KEYS = ("corner", "wscale", "vdd", "ring_ghz_fine0", "ring_ghz_fine127", "fine_ps_per_code",
        "fine_dnl_lsb", "detector_offset_ps", "reload_error_ps", "reload_carry", "window_open_ps",
        "window_close_ps", "source")
# A reload carries this share of the REF edge's error at the detector into the next cycle at most
CARRY_LIMIT = 0.5


class ParameterError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _band_list(value, name, allow_null=False):
    if not isinstance(value, list) or len(value) != BANDS:
        raise ParameterError(f"{name} must list {BANDS} numbers, one a band")
    if allow_null:
        return [None if item is None else _number(item, name) for item in value]
    return [_number(item, name) for item in value]


def check_params(params):
    """Validate a parameter dict and add the period tables (ps) the model uses."""
    if not isinstance(params, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")

    fine0 = np.array(_band_list(params["ring_ghz_fine0"], "ring_ghz_fine0"))
    fine127 = np.array(_band_list(params["ring_ghz_fine127"], "ring_ghz_fine127"))
    if np.any(fine0 <= 0) or np.any(fine127 <= 0):
        raise ParameterError("ring frequencies must be positive")
    if np.any(fine127 >= fine0):
        raise ParameterError("a higher fine code must slow the ring in every band")
    steps = _band_list(params["fine_ps_per_code"], "fine_ps_per_code", allow_null=True)
    if any(step is not None and step <= 0 for step in steps):
        raise ParameterError("fine_ps_per_code must be positive where given")
    for key in ("wscale", "vdd", "fine_dnl_lsb", "detector_offset_ps", "reload_error_ps",
                "window_open_ps", "window_close_ps"):
        params[key] = _number(params[key], key)
    if params["window_open_ps"] <= 0 or params["window_close_ps"] <= 0:
        raise ParameterError("the select window must open before and close after the eighth edge")
    params["reload_carry"] = _number(params["reload_carry"], "reload_carry")
    if abs(params["reload_carry"]) > CARRY_LIMIT:
        raise ParameterError(f"reload_carry must lie within {CARRY_LIMIT} of zero, not {params['reload_carry']}")

    params["period0_ps"] = 1000.0 / fine0
    params["period127_ps"] = 1000.0 / fine127
    params["fine_step_ps"] = steps
    return params


def load_params(path):
    path = pathlib.Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return check_params(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def ring_period_ps(params, band, fine):
    """Ring period T(band, fine), linear in fine code between the two measured ends.

    Where a band has a measured step near mid code, that slope is used about the mid point.
    """
    if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
        raise ValueError(f"codes out of range: band {band}, fine {fine}")
    low = params["period0_ps"][band]
    high = params["period127_ps"][band]
    step = params["fine_step_ps"][band]
    if step is None:
        return low + (high - low) * fine / FINE_MAX
    return 0.5 * (low + high) + step * (fine - FINE_MAX / 2)


def ref_fine_code(params, band, ref_mhz):
    """Fine code (real) whose eight ring periods equal one REF period."""
    target = 1e6 / ref_mhz / RATIO
    low = params["period0_ps"][band]
    high = params["period127_ps"][band]
    step = params["fine_step_ps"][band]
    if step is None:
        return (target - low) / (high - low) * FINE_MAX
    return FINE_MAX / 2 + (target - 0.5 * (low + high)) / step


def ref_mhz_for_code(params, band, fine):
    return 1e6 / (RATIO * ring_period_ps(params, band, fine))


@dataclasses.dataclass
class Edge:
    """What happens at one REF edge: the decision on the ring cycle that ends here and the next launch."""
    ref_ps: float
    launch_ps: float
    period_ps: float
    eighth_ps: float
    error_ps: float
    early: int
    miss: int
    passed: int
    decided: bool
    reload: bool

    def ring_edges_ps(self):
        """The eight ring edges of the cycle launched at this REF edge."""
        return self.launch_ps + self.period_ps * np.arange(1, RATIO + 1)


class EdgeLoop:
    """The ring, the selector and the detector, seen at REF edges.

    The logic gives the codes and FORCE at every REF edge. The codes read just after an edge set the period
    of the cycle launched at that edge, while the flags decided at the edge reach the logic's inputs only
    after it, so a vote acts at the earliest on the cycle after the one already in flight.
    """

    def __init__(self, params):
        self.params = params
        self.running = False
        self.anchor_ps = 0.0
        self.period_ps = 0.0
        self.last_ref_ps = -math.inf
        self.history = []

    def window(self, period_ps):
        scale = period_ps / WINDOW_PERIOD_PS
        return self.params["window_open_ps"] * scale, self.params["window_close_ps"] * scale

    def error(self, eighth_ps, ref_ps):
        """Reload error at the mux for an eighth edge against a REF edge, both at the detector."""
        return (eighth_ps - ref_ps - self.params["detector_offset_ps"]
                + self.params["reload_error_ps"])

    def edge(self, ref_ps, force, band, fine):
        period = ring_period_ps(self.params, band, fine)
        early = miss = passed = 0
        decided = reload = False
        eighth = error = math.nan

        if force:
            # FORCE holds SEL high with div8 preset, so the ring waits on REF
            self.running = False
            launch = ref_ps
        elif not self.running:
            # First edge after release launches the ring
            self.running = True
            reload = True
            launch = ref_ps
        else:
            decided = True
            cycle = RATIO * self.period_ps
            opens, closes = self.window(self.period_ps)

            half = 0.5 * (ref_ps - self.last_ref_ps)

            # First window still open at this REF edge, and first window that opens while REF is low
            k = max(1, math.ceil((ref_ps - closes - self.anchor_ps) / cycle))
            stall = max(1, math.ceil((ref_ps - half + opens - self.anchor_ps) / cycle))

            # A window that opens while REF is low stalls the ring, because stage 1 then follows
            # REF and holds it low. SEL stays high until REF rises and reloads the ring, with the
            # detector seeing that window's eighth edge against REF even if it came long before.
            eighth = self.anchor_ps + min(k, stall) * cycle
            last_closed = self.anchor_ps + (k - 1) * cycle

            if eighth - opens <= ref_ps:
                reload = True
                error = self.error(eighth, ref_ps)
                early = int(eighth - ref_ps < self.params["detector_offset_ps"])
                launch = ref_ps

                # A reload inside the window leaves a share of the ring's lead on REF in the next
                # cycle, so an early eighth edge launches the next cycle late. A ring that stalled
                # from an earlier window has come to rest and carries nothing.
                if k <= stall:
                    launch = ref_ps - self.params["reload_carry"] * (eighth - ref_ps)
            else:
                # REF outside every window. PASSED is left only for a window that opened while
                # REF was high and closed in its low half.
                miss = 1
                passed = int(k > 1 and last_closed + closes > ref_ps - half)
                error = self.error(last_closed if passed else eighth, ref_ps)

                # Relaunch by the selector. If SEL rises while REF is still high (a slow ring),
                # stage 1 switches to REF at SEL's rise and the next cycle starts there. A window
                # that opens in REF's next low half stalls the ring, and the next REF edge reloads
                # it as above, so until then the ring keeps its own phase.
                if eighth - opens < ref_ps + half:
                    launch = eighth - opens
                else:
                    launch = last_closed if k > 1 else self.anchor_ps

        self.anchor_ps = launch
        self.period_ps = period
        self.last_ref_ps = ref_ps
        record = Edge(ref_ps, launch, period, eighth, error, early, miss, passed, decided, reload)
        self.history.append(record)
        return record


def ref_edges_ps(ref_mhz, cycles, phase_ps=None):
    """REF edge times for a nominal frequency, with an optional phase (ps) added at every edge."""
    edges = np.arange(cycles) * (1e6 / ref_mhz)
    if phase_ps is not None:
        edges = edges + np.asarray(phase_ps, dtype=float)[:cycles]
    return edges


def phase_step_ps(cycles, at, step_ps):
    phase = np.zeros(cycles)
    phase[at:] = step_ps
    return phase


def run_open(params, edges_ps, band, fine, force_cycles=1):
    """Open-loop run at fixed codes: FORCE for the first edges, then free running with reload."""
    loop = EdgeLoop(params)
    return [loop.edge(ref, index < force_cycles, band, fine) for index, ref in enumerate(edges_ps)]


# Parameters from block runs
def logged_figure(path, name):
    """One figure printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", pathlib.Path(path).read_text())
    if len(found) != 1:
        raise ParameterError(f"{path}: expected one line '{name} = ...', found {len(found)}")
    return float(found[0])


def params_from_runs(ring_folder, detector_log, divider_log, reload_error_ps, reload_carry, corner, source):
    """Parameter set from a ring sweep (every band at fine 0 and 127), a detector run and a divider run."""
    ring_folder = pathlib.Path(ring_folder)

    def ring(band, fine):
        return logged_figure(ring_folder / f"{corner}_band_{band:.1f}_fine_{fine:.1f}" / "run.log", "freq_ghz")

    params = {
        "corner": corner, "wscale": 1.0, "vdd": 0.7,
        "ring_ghz_fine0": [ring(band, 0) for band in range(BANDS)],
        "ring_ghz_fine127": [ring(band, FINE_MAX) for band in range(BANDS)],
        "fine_ps_per_code": [None] * BANDS,
        "fine_dnl_lsb": 0.0,
        "detector_offset_ps": logged_figure(detector_log, "offset_ps"),
        "reload_error_ps": reload_error_ps,
        "reload_carry": reload_carry,
        "window_open_ps": logged_figure(divider_log, "sel_lead_ps"),
        "window_close_ps": logged_figure(divider_log, "sel_lag_ps"),
        "source": source}
    check_params(dict(params))
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a parameter file from block runs.")
    parser.add_argument("ring_folder")
    parser.add_argument("detector_log")
    parser.add_argument("divider_log")
    parser.add_argument("--reload-error-ps", type=float, required=True)
    parser.add_argument("--reload-carry", type=float, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--source", required=True)
    args = parser.parse_args(argv)
    try:
        params = params_from_runs(args.ring_folder, args.detector_log, args.divider_log,
                                  args.reload_error_ps, args.reload_carry, args.corner, args.source)
    except (OSError, ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    params["vdd"] = args.vdd
    print(json.dumps(params, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
