"""Reload bench: select window, COM, waveform match and static reload error at the stage-1 mux.

Three short ring runs fit the ring period to the codes and give the codes for 3.2 and 2.4 GHz at
the corner, and more ring runs check them (up to three at 3.2 GHz, one at 2.4 GHz). The core deck
then runs one launch from FORCE and five reloads at each frequency. After the third reload it
moves the fine code to the balance code, where FB minus REF at the mux equals the static error
below, so the fifth reload is one the locked loop makes. The window, COM and waveform figures are
taken at the first and at the fifth reload. Run it through signoff, which sets the corner:
    signoff sim signoff/mdll.toml reload --corner tt

We don't run the loop until the detector balances, which would take some 40 REF cycles of the
core. At balance the sampler in the detector sees its clock edge and its data crossing a fixed
skew apart, its own offset. FB minus REF at the mux is then that offset plus the REF path (mux
crossing to sampler clock) minus the FB path (mux crossing to the crossing of the sampler's data
pair). The core runs give both paths at the real reload, and a skew search on the detector fed by
its converters gives the offset at the same inner nodes, so the sum is the same quantity that the
loop settles to. The balance code of the core runs is found from the same sum, with the paths of
a ring run, so it is known before the core runs. Each mismatch seed reruns only the ring deck,
whose REF edge and first FB edge give the seed's paths, and adds their change from the nominal
ring run to the nominal error. The sampler's own offset keeps its nominal value there, because by
our estimate its 16-fin input pair moves it by a few tenths of a picosecond, against several
picoseconds from the 2-fin converters. With other wire loads than the estimate (wscale) the seeds
are not run, since no row reads them there.
"""

import pathlib
import re
import subprocess
import sys

import numpy as np

from mdll import measure
from mdll.bench import BenchError, Corner, children_cpu
from mdll import reload_measure as rm

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RATIO = 8
BAND_BITS, FINE_BITS = 5, 7
REFERENCES = {"3g2": 400e6, "2g4": 300e6}
PROBES = ((8, 64), (8, 0), (16, 64))
RELEASE = 20e-12            # ring deck: the selector leaves REF
TOGGLE_AT = 0.27e-9         # ring deck: REF rises here
TOGGLE_WIDTH = 0.2e-9
OFFSET_SPAN_PS = 4
OFFSET_STEPS = 5
SEEDS = (11, 23, 37, 41, 53, 67, 79, 97)
# REF cycles of a core run, and the reload after which the deck moves the code. A reload leaves
# a tenth to a quarter of FB's error in the next cycle, so the late first reload still moves the
# second by 1 to 3 ps at ss, and the code is taken from the third. The fourth reload comes after a
# cycle that ran partly at the old code and is not measured.
CYCLES = 5
ADJUST_AFTER = 3
RELOADS = {"first": 1, "locked": CYCLES}
# Fine codes a checked code may be off. A code off by one moves the first reload by about 2 ps at
# ss, against 10 ps or so that the ring's first period from rest adds.
CODE_TOLERANCE = 1
CODE_CHECKS = 3             # quiet runs at 3.2 GHz at most
SIGMA_ONE_FIN = 0.015
# Maximum steps. Runs that only give a ring period take 2 ps. At ff trap stalls at the
# detector's decisions with 2 ps, at the first one in every core run and once in a toggled
# ring run, so there the core runs and the ring deck's figure runs take 1.5 ps
# (doc/notes/ff-step.md).
PERIOD_STEP = 2e-12
FIGURE_STEPS = {"ff": {"reload": 1.5e-12, "reload_ring": 1.5e-12}}
STALL_STEP = 2 / 3            # share of the step for the one rerun after a stall




def code_params(band, fine):
    """.param lines for the band and fine bits."""
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise BenchError(f"band {band} fine {fine} is out of range")
    band_bits = " ".join(f"b{bit}={band >> bit & 1}" for bit in reversed(range(BAND_BITS)))
    fine_bits = " ".join(f"f{bit}={fine >> bit & 1}" for bit in reversed(range(FINE_BITS)))
    return f".param {band_bits}\n.param {fine_bits}\n"


DEVICE = re.compile(r"^(N\S*(?:\s+\S+){4}\s+[np]mos_lvt\b)([^$]*)(.*)$", re.IGNORECASE)
FINS = re.compile(r"\b(nfin|nf|m)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def mismatch_netlist(text):
    """The netlist with a threshold offset on every ASAP7 device, drawn per instance by agauss
    with a sigma of 15 mV over the root of its fins (nfin x fingers x m)."""
    lines, count = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            sizes = {key.lower(): float(value) for key, value in FINS.findall(match.group(2))}
            fins = sizes.get("nfin", 1) * sizes.get("nf", 1) * sizes.get("m", 1)
            line = (f"{match.group(1)}{match.group(2).rstrip()} "
                    f"delvtrand={{agauss(0,{SIGMA_ONE_FIN / fins ** 0.5:.6g},1)}} {match.group(3)}").rstrip()
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError("the netlist has no ASAP7 device to give a mismatch")
    return "\n".join(lines) + "\n"


def include_text(corner, params, netlist=None, seed=None):
    """The small include that a deck reads from the run folder."""
    lines = []
    if seed is not None:
        # ngspice keeps the first seed it reads, and the header sets one of its own
        lines.append(f".option seed={seed}")
    lines += [f'.include "{corner.header}"', f'.include "{netlist or corner.netlist}"',
              f'.include "{BENCHES / "ring.inc"}"', f'.include "{BENCHES / "mdll_core.inc"}"']
    return "\n".join(lines) + "\n" + params


class Decks:
    """Runs the decks of one corner. The first run of a deck leaves its operating point, which
    later runs of that deck get as nodesets: without them Newton needs gmin stepping, some 4 s
    of CPU a run."""

    def __init__(self, corner):
        self.corner = corner
        self.figure_steps = FIGURE_STEPS.get(corner.name, {})
        self.nodesets = {}
        self.swings = None

    def figure_step(self, deck):
        return self.figure_steps.get(deck, PERIOD_STEP)

    def run(self, deck, params_text, tag, simulated, step=PERIOD_STEP, solvers=("klu", "sparse")):
        """Run benches/DECK.sp in the run folder after writing its include; any error, abort or
        missing end mark raises. The data file is renamed to TAG.dat, and the CPU of the run goes
        into cpu.csv with the simulated time.

        The operating point of these decks fails now and then with either solver (a mismatch seed
        at ss with KLU, the first core deck with the default), so a failed operating point is tried
        once more with the next solver. A run that stops with "timestep too small" is run once more
        with two thirds of its step. Trap stalls at the detector's decisions at ff, and whether a
        run meets the stall changes with its operating point (doc/notes/reload-bench.md). The step
        used goes into cpu.csv.
        """
        folder = self.corner.folder
        steps = (step, step * STALL_STEP)
        for used in steps:
            for attempt, solver in enumerate(solvers):
                (folder / f"{deck}.inc").write_text(params_text + self.nodesets.get(deck, "")
                                                    + f".param max_step={used:.3g}\n.option {solver}\n")
                log = folder / f"{tag}.log"
                before = children_cpu()
                with open(log, "w") as stream:
                    done = subprocess.run(["ngspice", "-b", str(BENCHES / f"{deck}.sp")], cwd=folder,
                                          stdout=stream, stderr=subprocess.STDOUT)
                cpu = children_cpu() - before
                with open(folder / "cpu.csv", "a") as table:
                    table.write(f"{tag},{deck},{solver},{used * 1e12:.3g},{simulated * 1e9:.4f},{cpu:.2f},"
                                f"{cpu / (simulated * 1e9):.2f}\n")
                text = log.read_text(errors="replace")
                trouble = [line for line in text.splitlines()
                           if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
                           or "Timestep too small" in line or "solution failed" in line or "failed!" in line]
                if "operating point could not be simulated" in text and attempt + 1 < len(solvers):
                    continue
                if "Timestep too small" in text and used != steps[-1]:
                    # kept, since the rerun writes over the log
                    log.replace(folder / f"{tag}_stalled.log")
                    break
                if done.returncode or trouble or "run_complete" not in text:
                    raise BenchError(f"ngspice failed in {tag} with {solver} (exit {done.returncode}): "
                                     f"{trouble[:2] or 'no end mark'}; see {log}")
                point = folder / f"{deck}_op.raw"
                if point.exists():
                    if deck not in self.nodesets:
                        self.nodesets[deck] = rm.nodeset_lines(rm.operating_point(point.read_text()))
                    point.replace(folder / f"{tag}_op.raw")
                data = folder / f"{deck}.dat"
                if data.exists():
                    data.replace(folder / f"{tag}.dat")
                return text
        raise BenchError(f"{tag} ran at no step")


def waveform(corner, tag, stop):
    """A run's waveforms, which must reach its stop time: ngspice can end a transient early
    without an error line."""
    wave = measure.read_wrdata(corner.folder / f"{tag}.dat")
    if wave["time"][-1] < stop - 1e-12:
        raise BenchError(f"{tag} ended at {wave['time'][-1] * 1e9:.4g} ns, before its stop at {stop * 1e9:.4g} ns")
    return wave


# Ring runs

def settle_band_nets(decks):
    """The ring at rest, run only to its operating point, whose node pairs set where every later
    run starts the switch nets of the off band bits.

    Under FORCE the ring follows REF, which keeps toggling, so over many REF cycles each switch
    net settles around 0 V through its keeper while its node swings about the pair's mean. An
    operating point with REF held low leaves the nets at 0 V instead, some 0.1 V from where the
    ring finds them at a release, and they then relax through the keepers for several ns and
    slow the ring's first periods (doc/notes/reload-first-cycle.md)."""
    params = code_params(*PROBES[0]) + (f".param release={RELEASE:.6g} stop={RELEASE / 2:.6g} "
                                        f"toggle_at=1e-9 toggle_width={TOGGLE_WIDTH:.6g}\n")
    decks.run("reload_ring", include_text(decks.corner, params), "rest", RELEASE / 2)
    point = decks.corner.folder / "rest_op.raw"
    if not point.exists():
        raise BenchError("the ring deck wrote no operating point")
    decks.swings = rm.rest_swings(rm.operating_point(point.read_text()), "xring.")


def ring_run(decks, band, fine, stop, toggle=False, netlist=None, seed=None, tag=None, step=PERIOD_STEP):
    toggle_at = TOGGLE_AT if toggle else stop + 1e-9
    params = code_params(band, fine) + (f".param release={RELEASE:.6g} stop={stop:.6g} "
                                        f"toggle_at={toggle_at:.6g} toggle_width={TOGGLE_WIDTH:.6g}\n")
    params += rm.band_net_lines(decks.swings, band, "xring.")
    tag = tag or f"ring_b{band}_f{fine}"
    decks.run("reload_ring", include_text(decks.corner, params, netlist, seed), tag, stop, step)
    return waveform(decks.corner, tag, stop)


def free_period(wave, band, fine):
    """Free-running period, from the crossings after the ring's first period."""
    time = wave["time"]
    first = measure.crossings(time, wave["first"], 0.0, "rise")
    if first.size < 2:
        raise measure.MeasureError(f"the ring made no full period at band {band} fine {fine}")
    return rm.ring_period(time, [wave["first"], wave["fbd"]], first[1] - 1e-12)


def fit_codes(decks, say):
    """Three probe runs fit the period as a + b band + c fine; the codes for each REF put the
    fine code nearest mid-range."""
    probes = {}
    for band, fine in PROBES:
        # each band adds about 4.5% of the band-8 period at every corner
        same_band = [value for (other, _), value in probes.items() if other == band]
        first = probes.get(PROBES[0], 460e-12)
        guess = max(same_band) if same_band else first * (1 + 0.045 * (band - PROBES[0][0]))
        try:
            probes[(band, fine)] = free_period(ring_run(decks, band, fine, RELEASE + 2.4 * guess), band, fine)
        except measure.MeasureError:
            probes[(band, fine)] = free_period(ring_run(decks, band, fine, RELEASE + 4.8 * guess), band, fine)
        say(f"ring_b{band}_f{fine}_ps = {probes[(band, fine)] * 1e12:.2f}")
    (band_low, fine_middle), (_, fine_low), (band_high, _) = PROBES
    per_band = (probes[(band_high, fine_middle)] - probes[(band_low, fine_middle)]) / (band_high - band_low)
    per_fine = (probes[(band_low, fine_middle)] - probes[(band_low, fine_low)]) / (fine_middle - fine_low)
    if per_band <= 0 or per_fine <= 0:
        raise BenchError("the ring period does not rise with the codes")
    offset = probes[(band_low, fine_middle)] - per_band * band_low - per_fine * fine_middle
    codes = {}
    for name, reference in REFERENCES.items():
        target = 1 / (RATIO * reference)
        middle = 2 ** (FINE_BITS - 1)
        band = int(np.clip(round((target - offset - per_fine * middle) / per_band), 0, 2 ** BAND_BITS - 1))
        codes[name] = list(moved_code(band, round((target - offset - per_band * band) / per_fine), per_band / per_fine))
    return codes, per_fine, per_band / per_fine


def moved_code(band, fine, band_step):
    """A fine code past either end moves to the next band, band_step fine codes back."""
    top = 2 ** FINE_BITS - 1
    if fine < 0 and band > 0:
        band, fine = band - 1, fine + band_step
    elif fine > top and band < 2 ** BAND_BITS - 1:
        band, fine = band + 1, fine - band_step
    return band, int(np.clip(round(fine), 0, top))


def sampler_paths(wave, vdd, ref_edge, fb_edge, within, clock="v(xpd.clk)"):
    """REF crossing to the sampler clock, and FB crossing to the data pair's crossing nearest
    that clock edge, which is the one the sampler weighs."""
    time = wave["time"]
    clocks = measure.crossings(time, wave[clock], vdd / 2, "rise")
    clocks = clocks[clocks > ref_edge]
    if clocks.size == 0 or clocks[0] - ref_edge > within:
        raise BenchError("the detector's sampler clock missed the REF edge")
    data = rm.nearest(measure.crossings(time, wave["sampled"], 0.0, "rise"), clocks[0], within)
    return float(clocks[0] - ref_edge), float(data - fb_edge)


def first_edges(wave, period):
    """The REF edge of a ring run and the first FB rising crossing after half a period."""
    time = wave["time"]
    ref_edges = measure.crossings(time, wave["refd"], 0.0, "rise")
    fb_edges = measure.crossings(time, wave["fbd"], 0.0, "rise")
    fb_edges = fb_edges[fb_edges > RELEASE + period / 2]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("the ring run lacks its REF edge or an FB edge")
    return float(ref_edges[0]), float(fb_edges[0])


# Core runs

def core_run(decks, name, band, fine, reference, target, code_step):
    """The core run with its code adjustment: the waveforms, and the error at the reload before the
    adjustment and the code that the deck chose from it, both checked against the waveforms."""
    params = code_params(band, fine) + (f".param ref_hz={reference:.6g} cycles={CYCLES} adjust_after={ADJUST_AFTER} "
                                        f"held={fine} target={target:.6g} code_step={code_step:.6g}\n")
    params += rm.band_net_lines(decks.swings, band, "xcore.xring.")
    # as the deck's stop: launch, the REF cycles, three quarters of a ring period and 90 ps
    stop = 0.15e-9 + CYCLES / reference + 0.75 / (RATIO * reference) + 90e-12
    tag = f"core_{name}"
    text = decks.run("reload", include_text(decks.corner, params), tag, stop, decks.figure_step("reload"))
    wave = waveform(decks.corner, tag, stop)
    try:
        error, held = adjustment(text, wave, decks.corner.vdd, 1 / (RATIO * reference), fine, target, code_step)
    except BenchError as problem:
        raise BenchError(f"{tag}: {problem}") from None
    return wave, error, held


def adjustment(text, wave, vdd, period, fine, target, code_step, after=ADJUST_AFTER):
    """FB minus REF at the reload before the adjustment and the fine code held after it, once the
    deck's log agrees with the waveforms on both. ngspice keeps an old value when a meas fails,
    so the deck's figures are taken again here."""
    adjusted = rm.figures(text, ["adjusted_error_ps", "adjusted_fine"])
    before = rm.reload_crossings(wave["time"], wave["refd"], wave["fbd"], period, after)
    error = before["fb"] - before["ref"]
    if abs(error * 1e12 - adjusted["adjusted_error_ps"]) > 0.2:
        raise BenchError(f"the deck read {adjusted['adjusted_error_ps']:.4g} ps at reload {after}, "
                         f"the waveforms {error * 1e12:.4g} ps")
    balance = rm.balance_code(fine, error, target, code_step, 2 ** FINE_BITS - 1)
    if abs(adjusted["adjusted_fine"] - balance) > 0.55:
        raise BenchError(f"the deck chose fine {adjusted['adjusted_fine']:.0f} for a balance at {balance:.2f}")
    held = rm.fine_code([wave[f"v(f{bit})"][-1] for bit in reversed(range(FINE_BITS))], vdd)
    if held != adjusted["adjusted_fine"]:
        raise BenchError(f"the fine lines hold {held} at the end, not {adjusted['adjusted_fine']:.0f}")
    return error, held


def mux_figures(wave, vdd, reference, reload):
    """Figures of one reload at the mux, with the sampler path delays; reload 1 is the first."""
    if reload < 1:
        raise BenchError("the launch is no reload")
    time = wave["time"]
    period = 1 / (RATIO * reference)
    half = vdd / 2
    edges = rm.reload_crossings(time, wave["refd"], wave["fbd"], period, reload)
    sel_rise, sel_fall = rm.select_edges(time, wave["v(xcore.sel)"], half, (edges["ref"] + edges["fb"]) / 2, period)
    margins = rm.select_margins(edges, sel_rise, sel_fall)

    com = wave["v(xcore.xring.xcore.xs1.com)"]
    com_move = max(rm.excursion(time, com, sel_rise - 10e-12, sel_rise + period / 8),
                   rm.excursion(time, com, sel_fall - 10e-12, sel_fall + period / 8))

    ref_swing = rm.swing_at(time, wave["refd"], edges["ref"], period / 2)
    fb_swing = rm.swing_at(time, wave["fbd"], edges["fb"], period / 2)
    ref_slope = rm.slope_at(time, wave["refd"], edges["ref"])
    fb_slope = rm.slope_at(time, wave["fbd"], edges["fb"])
    ref_path, fb_path = sampler_paths(wave, vdd, edges["ref"], edges["fb"], period, clock="v(xcore.xpd.clk)")

    # ring frequency over the REF cycle before this reload, its first period left out
    previous = measure.crossings(time, wave["refd"], 0.0, "rise")[reload - 1]
    launched = measure.crossings(time, wave["fbd"], 0.0, "rise")
    launched = launched[(launched > previous) & (launched < edges["fb"] - period / 2)][1:]
    if launched.size < 2:
        raise BenchError("the ring made too few periods between launch and reload")
    ring_ghz = (launched.size - 1) / (launched[-1] - launched[0]) * 1e-9
    return {
        **{f"{key}_ps": value * 1e12 for key, value in margins.items()},
        "margin_pct": 100 * min(margins.values()) / (period / 8),
        "ring_ghz": ring_ghz,
        "launch_error_ps": (edges["fb"] - edges["ref"]) * 1e12,
        "com_mv": com_move * 1e3,
        "ref_swing_mv": ref_swing * 1e3,
        "fb_swing_mv": fb_swing * 1e3,
        "swing_error_pct": rm.mismatch_pct(ref_swing, fb_swing),
        "ref_slope_mv_ps": ref_slope * 1e-9,
        "fb_slope_mv_ps": fb_slope * 1e-9,
        "slope_error_pct": rm.mismatch_pct(ref_slope, fb_slope),
        "ref_path_ps": ref_path * 1e12,
        "fb_path_ps": fb_path * 1e12,
    }


# Detector offset

def sampler_offset(decks):
    """Clock-to-data skew at the sampler's inner nodes where EARLY flips, and the same at the pins."""
    params = f".param span_ps={OFFSET_SPAN_PS} steps={OFFSET_STEPS}\n"
    text = decks.run("reload_offset", include_text(decks.corner, params), "offset", OFFSET_STEPS * 0.45e-9,
                     step=1e-12, solvers=("sparse", "klu"))
    found = rm.figures(text, ["early_votes", "late_votes", "low_pin_ps", "high_pin_ps", "low_inner_ps", "high_inner_ps"])
    if found["early_votes"] < 1 or found["late_votes"] < 1:
        raise BenchError(f"EARLY did not flip within +-{OFFSET_SPAN_PS} ps of skew")
    return (found["low_inner_ps"] + found["high_inner_ps"]) / 2, (found["low_pin_ps"] + found["high_pin_ps"]) / 2


def main():
    started = children_cpu()
    status = 0

    def say(line):
        print(line, flush=True)

    try:
        corner = Corner()
        decks = Decks(corner)
        ring_step = decks.figure_step("reload_ring")
        settle_band_nets(decks)
        codes, per_fine, per_band_codes = fit_codes(decks, say)

        # 3.2 GHz code checked on the ring, which is also the quiet run of the toggle test
        band, fine = codes["3g2"]
        period = 1 / (RATIO * REFERENCES["3g2"])
        stop = TOGGLE_AT + TOGGLE_WIDTH + 1.2 * period
        for check in range(CODE_CHECKS):
            quiet = ring_run(decks, band, fine, stop, tag="quiet", step=ring_step)
            step = int(round((period - free_period(quiet, band, fine)) / per_fine))
            if abs(step) <= CODE_TOLERANCE or check + 1 == CODE_CHECKS:
                break
            band, fine = moved_code(band, fine + step, per_band_codes)
            codes["3g2"] = [band, fine]
        say(f"ring_free_ghz_3g2 = {1e-9 / free_period(quiet, band, fine):.5g}")

        # 2.4 GHz code checked alike, since the fit reaches the slow end of the bands at ff. A
        # moved code is not run again here: the core run gives its frequency (ring_ghz_first_2g4).
        band, fine = codes["2g4"]
        slow_period = 1 / (RATIO * REFERENCES["2g4"])
        slow = ring_run(decks, band, fine, RELEASE + 2.4 * slow_period, tag="slow")
        say(f"ring_fit_ghz_2g4 = {1e-9 / free_period(slow, band, fine):.5g}")
        step = int(round((slow_period - free_period(slow, band, fine)) / per_fine))
        if abs(step) > CODE_TOLERANCE:
            codes["2g4"] = list(moved_code(band, fine + step, per_band_codes))
        band, fine = codes["3g2"]
        toggled = ring_run(decks, band, fine, stop, toggle=True, tag="toggled", step=ring_step)
        ref_edge, fb_edge = first_edges(toggled, period)
        shift = rm.crossing_shift(quiet["time"], quiet["first"], toggled["time"], toggled["first"], ref_edge, stop - 20e-12)
        say(f"toggle_shift_ps = {abs(shift) * 1e12:.4g}")
        toggled_ref_path, toggled_fb_path = sampler_paths(toggled, corner.vdd, ref_edge, fb_edge, period)

        inner, pins = sampler_offset(decks)
        say(f"sampler_offset_ps = {inner:.4g}")
        say(f"detector_offset_ps = {pins:.4g}")

        # Balance of the core runs, from the ring run's paths at 3.2 GHz for both frequencies.
        # The core's own paths at the locked reload put it up to 0.5 ps later, which the
        # residual shows.
        target = rm.static_error(inner * 1e-12, toggled_ref_path, toggled_fb_path)
        code_step = RATIO * per_fine
        say(f"balance_target_ps = {target * 1e12:.4g}")
        say(f"code_step_ps = {code_step * 1e12:.4g}")

        found, nominal, locked = {}, {}, {}
        for name, reference in REFERENCES.items():
            band, fine = codes[name]
            say(f"band_{name} = {band}")
            say(f"fine_{name} = {fine}")
            wave, held_error, held = core_run(decks, name, band, fine, reference, target, code_step)
            say(f"launch_error_ps_adjust_{name} = {held_error * 1e12:.4g}")
            say(f"fine_locked_{name} = {held}")
            found[name] = {when: mux_figures(wave, corner.vdd, reference, reload) for when, reload in RELOADS.items()}
            for when, figures in found[name].items():
                for key, value in figures.items():
                    say(f"{key}_{when}_{name} = {value:.4g}")

            # static error from each reload's own paths; at the locked reload, what is left of it
            first, last = found[name]["first"], found[name]["locked"]
            nominal[name] = rm.static_error(inner * 1e-12, first["ref_path_ps"] * 1e-12, first["fb_path_ps"] * 1e-12)
            locked[name] = rm.static_error(inner * 1e-12, last["ref_path_ps"] * 1e-12, last["fb_path_ps"] * 1e-12)
            say(f"static_{name}_ps = {nominal[name] * 1e12:.4g}")
            say(f"static_locked_{name}_ps = {locked[name] * 1e12:.4g}")
            say(f"residual_locked_{name}_ps = {last['launch_error_ps'] - locked[name] * 1e12:.4g}")

        for when in RELOADS:
            figures = [found[name][when] for name in found]
            say(f"select_margin_{when}_pct = {min(figure['margin_pct'] for figure in figures):.4g}")
            say(f"com_{when}_mv = {max(figure['com_mv'] for figure in figures):.4g}")
            say(f"swing_error_{when}_pct = {rm.worst(figure['swing_error_pct'] for figure in figures):.4g}")
            say(f"slope_error_{when}_pct = {rm.worst(figure['slope_error_pct'] for figure in figures):.4g}")
        figures = [found[name][when] for name in found for when in RELOADS]
        say(f"select_margin_pct = {min(figure['margin_pct'] for figure in figures):.4g}")
        say(f"com_mv = {max(figure['com_mv'] for figure in figures):.4g}")
        say(f"swing_error_pct = {rm.worst(figure['swing_error_pct'] for figure in figures):.4g}")
        say(f"slope_error_pct = {rm.worst(figure['slope_error_pct'] for figure in figures):.4g}")
        say(f"static_nominal_ps = {abs(rm.worst(nominal.values())) * 1e12:.4g}")
        say(f"static_locked_ps = {abs(rm.worst(locked.values())) * 1e12:.4g}")

        if corner.wscale != 1.0:
            return status

        # Seeds move the paths; the sampler's own offset is taken from the nominal search.
        # A seed run stops 40 ps after the later sampler edge of the toggled run. The seeds
        # move those edges by under 15 ps at every corner.
        seeded = []
        ref_edge, fb_edge = first_edges(toggled, period)
        seed_stop = max(ref_edge + toggled_ref_path, fb_edge + toggled_fb_path) + 40e-12
        for seed in SEEDS:
            netlist = corner.folder / f"cells_seed{seed}.spice"
            netlist.write_text(mismatch_netlist(pathlib.Path(corner.netlist).read_text()))
            wave = ring_run(decks, *codes["3g2"], seed_stop, toggle=True, netlist=netlist, seed=seed,
                            tag=f"seed{seed}", step=ring_step)
            ref_edge, fb_edge = first_edges(wave, period)
            ref_path, fb_path = sampler_paths(wave, corner.vdd, ref_edge, fb_edge, period)
            error = nominal["3g2"] + (ref_path - fb_path) - (toggled_ref_path - toggled_fb_path)
            seeded.append(error)
            say(f"static_seed{seed}_ps = {error * 1e12:.4g}")

        say(f"static_error_ps = {abs(rm.worst(seeded)) * 1e12:.4g}")
    except (BenchError, measure.MeasureError) as error:
        print(f"reload bench: {error}", file=sys.stderr)
        status = 1
    finally:
        print(f"cpu_s = {children_cpu() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
