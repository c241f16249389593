"""Tail bias figures from benches/model_bias.sp: the bias loop, the output stage's headroom, ring
stage 3's gain and the free ring's swing, with the replica swing over mismatch seeds at ss."""

import math
import pathlib

import numpy as np

from mdll import measure
from mdll.bench import BenchError, case_swing, run_ngspice
from mdll.reload_bench import SEEDS, mismatch_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model_bias.sp"
RING_LEVEL = ROOT / "benches" / "ring.inc"
OP_LINES = ("vdd_v", "tail_v", "repo_v", "noutp_vdssat_v", "noutn_vdssat_v", "stage_imbalance_v",
            "n3_gm_s", "n3_gds_s", "n8_gm_s", "n8_gds_s", "n1_gds_s", "load_ohm")
RING_LINES = ("ring_ghz", "ring_swing_v", "tail_mean_v", "tail_ripple_v")
IMBALANCE_LIMIT_V = 5e-3
SEED_CORNER = ("ss", 1.0)


# Figures from the log

def read_lines(text, names):
    """Values of 'name = number' lines; each name must appear exactly once with a finite number."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if name in names:
            found.setdefault(name, []).append(value)
    values = {}
    for name in names:
        seen = found.get(name, [])
        if len(seen) != 1:
            raise BenchError(f"the bias deck printed {name} {len(seen)} times, not once")
        try:
            values[name] = float(seen[0].split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"the bias deck printed {name} as {seen[0]!r}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"the bias deck printed {name} as {seen[0]!r}")
    return values


def stage_gain(gm_fb, gds_fb, gm_latch, gds_latch, gds_ref, load_ohm):
    """DC gain magnitude of a ring stage's half circuit at the balanced point. The latch device
    adds a negative conductance, so a denominator at or below zero means the stage is bistable."""
    conductance = 1 / load_ohm + gds_fb + gds_latch + gds_ref - gm_latch
    if conductance <= 0:
        raise BenchError(f"ring stage 3 is bistable at its balanced point: the latch's gm {gm_latch * 1e3:.4g} mS "
                         f"outweighs the load and output conductance "
                         f"{(conductance + gm_latch) * 1e3:.4g} mS")
    return gm_fb / conductance


def amp_margins(vdd, tail, vdssat_p, vdssat_n):
    """Room the output pMOS and nMOS have above saturation at TAIL, and the smaller of the two."""
    high = vdd - tail - vdssat_p
    low = tail - vdssat_n
    return high, low, min(high, low)


def swing_pct(swing, reference):
    return 100 * (swing / reference - 1)


def loop_figures(frequency, real, imag):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (degrees) of a loop gain T.

    T must be positive at the lowest frequency, where the phase is taken as zero and unwrapped from
    there. Where T falls through unity more than once, the last crossing counts.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(real, float) + 1j * np.asarray(imag, float)
    if frequency.size < 2 or frequency.shape != loop.shape or np.any(np.diff(frequency) <= 0):
        raise BenchError("the loop gain needs two or more points at rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise BenchError("the loop gain holds a value that is not finite")
    if loop[0].real <= 0:
        raise BenchError(f"the bias loop has positive feedback at {frequency[0]:g} Hz (T = {loop[0]:.4g})")
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if falls.size == 0:
        raise BenchError(f"the bias loop gain does not fall through 0 dB between {frequency[0]:g} and "
                         f"{frequency[-1]:g} Hz (from {gain_db[0]:.1f} to {gain_db[-1]:.1f} dB)")
    index = falls[-1]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index:index + 2])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return float(gain_db[0]), float(unity), float(180 + at_unity)


# Runs

def run_deck(corner, tag, netlist=None, seed=None, op_only=False):
    """Run the deck in the corner's folder and return its log text; an error or a missing end mark raises."""
    lines = [f".option seed={seed}"] if seed is not None else []
    lines += [f'.include "{corner.header}"', f'.include "{netlist or corner.netlist}"', f'.include "{RING_LEVEL}"']
    if op_only:
        lines.append(".csparam op_only=1")
    include = corner.folder / "model_bias.inc"
    include.write_text("\n".join(lines) + "\n")
    (corner.folder / "model_bias_loop.dat").unlink(missing_ok=True)
    log = corner.folder / f"model_bias_{tag}.log"
    returncode, text = run_ngspice(DECK, corner.folder, log, include)
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line
               or "Timestep too small" in line or "solution failed" in line.lower()]
    if returncode or trouble or "run_complete" not in text:
        raise BenchError(f"ngspice failed in model_bias {tag} (exit {returncode}): {trouble[:2] or 'no end mark'}; see {log}")
    return text


def measure_bias(corner):
    """Figures of one run of the deck at the corner, in mV, dB, MHz and degrees. The margins and the
    stage gain are those of the operating point, TAIL's mean and ripple those of the free ring."""
    text = run_deck(corner, "figures")
    point = read_lines(text, OP_LINES)
    ring = read_lines(text, RING_LINES)
    if abs(point["stage_imbalance_v"]) > IMBALANCE_LIMIT_V:
        raise BenchError(f"ring stage 3 sits {point['stage_imbalance_v'] * 1e3:.3g} mV off balance at the operating point")
    wave = measure.read_wrdata(corner.folder / "model_bias_loop.dat")
    try:
        gain_db, unity_hz, margin_deg = loop_figures(wave["frequency"], wave["loop_re"], wave["loop_im"])
    except KeyError as missing:
        raise BenchError(f"the loop gain file lacks {missing}") from None
    high, low, smaller = amp_margins(point["vdd_v"], point["tail_v"], point["noutp_vdssat_v"], point["noutn_vdssat_v"])
    return {
        "ring_swing_mv": ring["ring_swing_v"] * 1e3,
        "bias_ring_ghz": ring["ring_ghz"],
        "stage_gain": stage_gain(point["n3_gm_s"], point["n3_gds_s"], point["n8_gm_s"], point["n8_gds_s"],
                                 point["n1_gds_s"], point["load_ohm"]),
        "tail_mv": ring["tail_mean_v"] * 1e3,
        "tail_ripple_mv": ring["tail_ripple_v"] * 1e3,
        "replica_swing_mv": (point["vdd_v"] - point["repo_v"]) * 1e3,
        "amp_margin_high_mv": high * 1e3,
        "amp_margin_low_mv": low * 1e3,
        "amp_margin_mv": smaller * 1e3,
        "bias_loop_gain_db": gain_db,
        "bias_ugf_mhz": unity_hz / 1e6,
        "bias_phase_margin_deg": margin_deg,
    }


def seed_replica_swings(corner):
    """Replica swing (mV) at the operating point of each mismatch seed, every device of the netlist seeded."""
    netlist = corner.folder / "model_bias_seeded.spice"
    netlist.write_text(mismatch_netlist(pathlib.Path(corner.netlist).read_text()))
    swings = []
    for seed in SEEDS:
        point = read_lines(run_deck(corner, f"seed{seed}", netlist, seed, op_only=True), ("vdd_v", "repo_v"))
        swings.append((point["vdd_v"] - point["repo_v"]) * 1e3)
    return swings


def against_tt(corner, found, seeds=False):
    """The ring swing against the tt ring swing of the model case file, and with seeds, at ss with the
    estimated wires, the lowest and highest replica swing of the seeds against the tt replica swing, in %."""
    shares = {"ring_swing_pct": swing_pct(found["ring_swing_mv"], case_swing("ring_swing_mv"))}
    if seeds and (corner.name, corner.wscale) == SEED_CORNER:
        reference = case_swing("replica_swing_mv")
        seeded = [swing_pct(swing, reference) for swing in seed_replica_swings(corner)]
        shares.update(replica_swing_seed_min_pct=min(seeded), replica_swing_seed_max_pct=max(seeded))
    return shares
