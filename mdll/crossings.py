"""Block benches at the crossings of the specification's ranges, run outside CI.

Each leaf block's shortest bench runs once at each crossing and wire scale through 'signoff sim',
with one output folder a run under build/crossings. The figures are read from the run logs,
judged against the specification's rows where a row covers them and against the block's own
functional checks elsewhere, and written to doc/crossings.md.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib

from mdll import margins

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/mdll.toml"
LIMITS = "signoff/mdll.limits.toml"
OUT = pathlib.Path("build/crossings")
DOC = pathlib.Path("doc/crossings.md")
COMMAND = "make crossings"

PASS, MISS, TOOL = "pass", "miss", "tool"


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    temp: float
    vdd: float
    rscale: float
    cscale: float
    about: str
    wscale: float = 1.0

    @property
    def label(self):
        return f"{self.name} at wscale {self.wscale:g}"


# The estimate and the doubled wire loads of the specification's rows
WIRE_SCALES = (1.0, 2.0)

CROSSINGS = (
    Crossing("slow_cold", "ss", -20, 0.665, 1.2, 1.2, "slow transistors, cold, low supply, passives high"),
    Crossing("fast_hot_low", "ff", 105, 0.665, 0.8, 0.8, "fast transistors, hot, low supply, passives low"),
    Crossing("slow_passives_low", "ss", 105, 0.665, 0.8, 0.8, "slow transistors against low passives"),
    Crossing("fast_passives_high", "ff", -20, 0.735, 1.2, 1.2, "fast transistors against high passives"),
    Crossing("fast_hot_high", "ff", 105, 0.735, 0.8, 0.8, "fast transistors, hot, high supply, passives low"),
)


def at_scales(crossings=CROSSINGS, scales=WIRE_SCALES):
    return tuple(dataclasses.replace(one, wscale=scale) for scale in scales for one in crossings)


def crossing_folder(crossing):
    return OUT / f"wscale_{crossing.wscale:g}" / crossing.name


class CrossingError(Exception):
    """A run that gives no figure to judge: missing, garbled or cut short."""


# Figures from logs

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# ngspice ends with exit code 0 after an abort, so the log itself is searched.
ABORTED = ("simulation(s) aborted", "Timestep too small", "doAnalyses:")


def read_figures(text):
    """Every 'name = value' line of a log, the last value of each name; a value that is not a
    finite number is kept as nan, so that judging it fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        figures[match.group(1).lower()] = value if math.isfinite(value) else math.nan
    return figures


def check_log(text):
    """Raise when an ngspice log shows an abort."""
    for line in text.splitlines():
        if any(mark in line for mark in ABORTED):
            raise CrossingError(f"the run was cut short: {line.strip()}")


def figure(figures, name):
    """One figure, which must have been printed as a finite number."""
    if name not in figures:
        raise CrossingError(f"{name} was not printed")
    if math.isnan(figures[name]):
        raise CrossingError(f"{name} is not a finite number")
    return figures[name]


def signoff_fault(output, bench):
    """The fault that 'signoff sim' printed for the bench's run, or "" when it printed figures."""
    if error := re.search(r"(?m)^SIGNOFF ERROR: (.*)$", output):
        return error.group(1)
    summaries = re.findall(rf"(?m)^{re.escape(bench)} \S+(?: \S+=\S+)*: (.*)$", output)
    if not summaries:
        return "signoff printed no result for the run"
    bad = [line for line in summaries if not re.match(r"\w+=\S", line)]
    return bad[0] if bad else ""


def run_logs(folder, bench):
    """The logs that one 'signoff sim' run left in its folder."""
    found = sorted((folder / "spec" / bench).glob("*/run.log")) + sorted((folder / "spec" / bench).glob("*/command.log"))
    if not found:
        raise CrossingError(f"no run log under {folder}/spec/{bench}")
    return found


# Criteria

def rows():
    """The [[spec]] rows of the configuration and the locked limits, by name."""
    return {row["name"]: row for row in margins.rows_of((CONFIG, LIMITS))}


@dataclasses.dataclass
class Check:
    """A criterion on printed figures. With row set it is that row of the specification or the
    project, and otherwise one of the block's own functional checks, given by rule. An optional
    check is left out while the table holds no such row."""
    figures: tuple
    text: str = ""
    row: str = ""
    rule: object = None
    blocks: tuple = ()
    scales: tuple = WIRE_SCALES
    optional: bool = False

    def judge(self, figures, crossing, known_rows):
        values = [figure(figures, name) for name in self.figures]
        if self.row:
            limits = known_rows.get(self.row)
            if limits is None:
                raise CrossingError(f"there is no row {self.row}")
            low, high = limits.get("min", -math.inf), limits.get("max", math.inf)
            return low <= values[0] <= high
        return bool(self.rule(*values, crossing))

    def describe(self, known_rows):
        if not self.row:
            return self.text
        limits = known_rows.get(self.row, {})
        bounds = []
        if "min" in limits:
            bounds.append(f"at least {limits['min']:g}")
        if "max" in limits:
            bounds.append(f"at most {limits['max']:g}")
        unit = f" {limits['unit']}" if limits.get("unit") else ""
        return f"row {self.row}: {self.figures[0]} {' and '.join(bounds)}{unit}"


def scaled_row(name, wscale, known_rows):
    """The row that holds at the wire scale: its twin that sets this wscale where the table has
    one (range_low_w2 for range_low), and the row itself elsewhere."""
    if name not in known_rows or math.isclose(wscale, 1.0):
        return name
    figure = known_rows[name].get("figure")
    twins = [other for other, row in known_rows.items()
             if row.get("figure") == figure and wscale in scales_of(row.get("at", {}).get("wscale"))]
    twins.sort(key=lambda other: (other != f"{name}_w{wscale:g}", not other.startswith(name), other))
    return twins[0] if twins else name


def scales_of(value):
    if value is None:
        return ()
    return tuple(float(one) for one in (value if isinstance(value, list) else [value]))


def smallest(*values):
    return min(values)


def largest(*values):
    return max(values)


def rising(*values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def high_agrees(high, high_before, avg_diff_mv):
    """HIGH holds one answer over the last 10 ns and gives the sign of the averaged difference."""
    return high == high_before and high == (1 if avg_diff_mv > 0 else 0)


# SETTLE_EXIT is 8 REF cycles by default, 20 ns at 400 MHz.
SETTLE_NS = 20.0
# The trim moves the duty by about 5% either way at ff, its smallest range.
MID_CODE_DUTY = (45.0, 55.0)

# Replica bias, printed by the model and dcc benches
TAIL_BIAS = tuple(Check((name,), row=row, blocks=blocks, optional=True) for row, name, blocks in (
    ("ring_swing", "ring_swing_pct", ("bias_dac", "ring_stage")),
    ("stage_gain", "stage_gain", ("bias_dac", "ring_stage")),
    ("amp_margin", "amp_margin_mv", ("bias_dac",)),
    ("bias_phase_margin", "bias_phase_margin_deg", ("bias_dac",))))

CHECKS = {
    "ring_band0": (Check(("freq_ghz",), row="range_high"),),
    "ring_band31": (Check(("freq_ghz",), row="range_low"),),
    "bias": (
        Check(("itail0_ua", "itail8_ua", "itail15_ua"), "tail current rises from code 0 to 8 to 15",
              rule=lambda low, middle, high, crossing: rising(low, middle, high)),
        Check(("settle_ns",), f"tail current settles within {SETTLE_NS:g} ns of EN (SETTLE_EXIT, 8 REF cycles at 400 MHz)",
              rule=lambda settle, crossing: 0 < settle <= SETTLE_NS),
    ),
    "cml": (
        Check(("c2c_out_high_mv", "c2c_out_low_mv"), "output reaches within 10% of each rail at 3.2 GHz",
              rule=lambda high, low, crossing: high >= 900 * crossing.vdd and low <= 100 * crossing.vdd),
    ),
    "divider": (
        Check(("period_ratio",), "SEL repeats every 8 CK periods (period_ratio 8 within 0.01)",
              rule=lambda ratio, crossing: abs(ratio - 8) <= 0.01),
        Check(("sel_lead_ps", "sel_lag_ps", "first_lead_ps", "first_lag_ps"),
              "SEL opens before and closes after the eighth edge, steady and after the launch (smallest above 0)",
              rule=lambda lead, lag, first_lead, first_lag, crossing: smallest(lead, lag, first_lead, first_lag) > 0),
        Check(("sel_glitch_mv", "force_dip_mv"), "SEL held under FORCE and quiet between windows (largest below 10% of VDD)",
              rule=lambda glitch, dip, crossing: largest(glitch, dip) < 100 * crossing.vdd),
    ),
    "detector": tuple(Check((name,), row=row) for row, name in (
        ("detector_offset", "offset_ps"), ("passed_when_fast", "passed_when_fast"),
        ("no_passed_in_lock", "passed_at_lock"), ("no_passed_when_slow", "passed_when_slow"),
        ("miss_when_slow", "miss_when_slow"))),
    "duty": (
        Check(("duty_p_pct", "duty_n_pct"), "CKOUT_P and CKOUT_N complementary (duties add to 100% within 1%)",
              rule=lambda positive, negative, crossing: abs(positive + negative - 100) <= 1),
        Check(("duty_p_pct",), f"duty at the middle code {MID_CODE_DUTY[0]:g} to {MID_CODE_DUTY[1]:g}%, inside the trim's reach",
              rule=lambda duty, crossing: MID_CODE_DUTY[0] <= duty <= MID_CODE_DUTY[1]),
        Check(("high", "high_31n", "avg_diff_mv"), "HIGH steady from 31 to 41 ns and of the sign of avg_diff_mv",
              rule=lambda high, before, difference, crossing: high_agrees(high, before, difference)),
    ),
    # The window is placed by the converter and sel_gen, the REF pair comes from ref_buffer
    # through two replica stages, and the static error adds the detector's own offset.
    "reload": tuple(Check((name,), row=row, blocks=blocks) for row, name, blocks in (
        ("reload_select_margin", "select_margin_pct", ("sel_gen", "cml2cmos")),
        ("reload_com", "com_mv", ("ring_stage",)),
        ("reload_toggle", "toggle_shift_ps", ("ring_stage",)),
        ("reload_swing", "swing_error_pct", ("ref_buffer", "ring_stage")),
        ("reload_slope", "slope_error_pct", ("ref_buffer", "ring_stage")),
        ("reload_static_nominal", "static_nominal_ps", ("ref_buffer", "ring_stage", "cml2cmos", "bbpd")))) + (
        # The bench leaves its mismatch seeds out with doubled wires, so static_error_ps is
        # printed at the estimate only.
        Check(("static_error_ps",), row="reload_static", blocks=("ref_buffer", "ring_stage", "cml2cmos", "bbpd"),
              scales=(1.0,)),),
    "model": tuple(Check((name,), row=row) for row, name in (
        ("range_low", "ring_fmin_ghz"), ("range_high", "ring_fmax_ghz"), ("band_overlap", "band_overlap_pct"),
        ("cold_lock", "cold_lock_us"), ("relock", "relock_cycles"))) + TAIL_BIAS,
    "dcc": (Check(("duty_min_pct",), row="duty_low"), Check(("duty_max_pct",), row="duty_high")) + TAIL_BIAS,
}


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    bench: str
    blocks: tuple
    shown: tuple = ()
    at: tuple = ()
    stands_in: tuple = ()
    crossings: tuple = ()

    def made_at(self, crossing):
        return not self.crossings or crossing.name in self.crossings


PASSIVE_CROSSINGS = ("slow_passives_low", "fast_passives_high")
# The slowest code runs fastest with fast transistors hot at the high supply, so the model bench's band
# sweep and cold lock from 300 to 400 MHz run there as well.
MODEL_CROSSINGS = PASSIVE_CROSSINGS + ("fast_hot_high",)


RUNS = (
    Run("ring_band0", "ring", ("ring_stage", "band_bank", "fine_bank"), ("swing_mv", "iring_ua"), (("band", 0), ("fine", 0))),
    Run("ring_band31", "ring", ("ring_stage", "band_bank", "fine_bank"), ("swing_mv", "iring_ua"), (("band", 31), ("fine", 127))),
    Run("bias", "bias", ("bias_dac", "ref_buffer"), ("refp_swing_mv", "ref_delay_ps", "ref_skew_ps")),
    Run("cml", "cml", ("cml2cmos",), ("c2c_delay_ps", "c2c_delay_fall_ps", "c2c_duty_pct")),
    Run("divider", "divider", ("div8", "sel_gen"), ("sel_width_ps", "sel_rise_ps", "tc_delay_ps")),
    Run("detector", "detector", ("bbpd",), ("tdecide_ps", "ibbpd_ua")),
    Run("duty", "duty", ("dcc_trim", "out_buffer", "duty_det")),
    Run("reload", "reload", ("ref_buffer", "sel_gen", "ring_stage", "cml2cmos", "bbpd"), ("ring_free_ghz_3g2", "ring_fit_ghz_2g4", "band_3g2", "band_2g4")),
    # Stand-ins for the deck runs that signoff can't set where the passives move
    Run("model", "model", ("ring_stage", "band_bank", "fine_bank", "bias_dac"), ("band_carry_max_lsb", "ring_swing_mv", "tail_mv"),
        (), ("ring_band0", "ring_band31", "bias"), MODEL_CROSSINGS),
    Run("dcc", "dcc", ("dcc_trim", "out_buffer", "duty_det", "bias_dac"),
        ("band", "ring_ghz", "common_error_max_pct", "ring_swing_mv", "tail_mv"), (), ("duty",), PASSIVE_CROSSINGS),
)


# Running

def corner_of(name):
    with open(ROOT / LIMITS, "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    return corners[name]


def changes(crossing):
    """The conditions in which the crossing differs from its sign-off corner."""
    corner = corner_of(crossing.corner)
    own = {"temp": corner["temp"], "vdd": corner["vdd"]} | corner.get("params", {})
    wanted = {"temp": crossing.temp, "vdd": crossing.vdd, "rscale": crossing.rscale, "cscale": crossing.cscale,
              "wscale": crossing.wscale}
    return tuple((name, value) for name, value in wanted.items() if not math.isclose(own[name], value))


def row_conditions(bench):
    """Conditions that some row of the bench sets in its 'at' (temp for the model bench's rows at
    ff and 105 °C, for example)."""
    names = set()
    for row in rows().values():
        if row.get("figure", "").startswith(f"{bench}."):
            names.update(row.get("at", {}))
    return names


def command(run, crossing, dropped=()):
    conditions = dict(changes(crossing))
    # Name the wire scale, and every condition that a row of the bench sets, even at the corner's
    # own value, because signoff sim otherwise adds a run at each value that such a row sets, and the
    # figures of both runs would be read from one folder. A deck that never writes the wire scale
    # keeps the corner's.
    if "wscale" not in conditions and writes(run.bench, "wscale"):
        conditions["wscale"] = crossing.wscale
    for name in sorted(row_conditions(run.bench) & {"temp", "vdd", "rscale", "cscale"} - set(conditions)):
        conditions[name] = getattr(crossing, name)
    words = ["signoff", "sim", CONFIG, run.bench, "--corner", crossing.corner]
    for name, value in (*conditions.items(), *run.at):
        if name not in dropped:
            words += ["--at", f"{name}={value:g}"]
    return words + ["--out", str(crossing_folder(crossing) / run.name)]


def deck_lines(bench):
    """Lines of a deck bench and of its project includes, continuations joined and the control
    block left out, or None for a command bench."""
    with open(ROOT / CONFIG, "rb") as stream:
        entry = next(one for one in tomllib.load(stream)["bench"] if one["name"] == bench)
    if "deck" not in entry:
        return None
    lines, todo, seen = [], [ROOT / entry["deck"]], set()
    while todo:
        path = todo.pop()
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower() in (".include", ".inc"):
                todo.append(path.parent / words[1].strip("'\""))
            lines.append(line)
    return lines


def deck_cells(bench):
    """Leaf blocks that a deck bench instantiates, or None for a command bench."""
    lines = deck_lines(bench)
    if lines is None:
        return None
    blocks = {path.stem.lower() for path in (ROOT / "analog").glob("*.sp")}
    found = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1].lower() in blocks:
            found.add(words[-1].lower())
    return found


def writes(bench, parameter):
    """Whether a bench can take the parameter. A command bench reads it from its environment,
    and a deck must write it outside its comments."""
    lines = deck_lines(bench)
    if lines is None:
        return True
    body = " ".join(re.split(r"\s[$;]", line)[0] for line in lines if not line.lstrip().startswith("*"))
    return bool(re.search(rf"(?i)\b{parameter}\b", body))


def cells_using(blocks, parameter):
    """Blocks whose netlist holds a value scaled by the parameter (comments left out)."""
    using = []
    for block in sorted(blocks):
        lines = (ROOT / "analog" / f"{block}.sp").read_text(errors="replace").splitlines()
        body = " ".join(re.split(r"\s[$;]", line)[0] for line in lines if not line.lstrip().startswith("*"))
        if re.search(rf"\b{parameter}\b", body):
            using.append(block)
    return using


UNUSED = re.compile(r"never uses \{(rscale|cscale|wscale)\}")


class ToolLimit(Exception):
    def __init__(self, reason, words):
        super().__init__(reason)
        self.words = words


def refused(run, output, words):
    """The parameter that signoff refused for the run's deck, or None. Raises ToolLimit where a
    block inside the deck scales by it, since the crossing then can't be set."""
    unused = UNUSED.search(output)
    if not unused:
        return None
    # signoff looks for the parameter in the deck's own text only. Where no block of the deck
    # scales anything by it either, the crossing's value changes nothing and is left out.
    parameter = unused.group(1)
    if using := cells_using(deck_cells(run.bench) or (), parameter):
        raise ToolLimit(f"signoff sim refuses --at {parameter} because the deck of {run.bench} never writes "
                        f"{{{parameter}}}, while {', '.join(using)} inside it {'scale' if len(using) > 1 else 'scales'} by it", words)
    return parameter


def saved_run(run, crossing):
    """Command, note and signoff output of the last run, as simulate saved them."""
    text = (ROOT / crossing_folder(crossing) / f"{run.name}.txt").read_text(errors="replace")
    first, note, output = (text.split("\n", 2) + ["", ""])[:3]
    return shlex.split(first), note.removeprefix("note:").strip(), output


def call(words):
    """Run a command and return its output, its exit code and the CPU seconds of it and its children."""
    with tempfile.TemporaryFile("w+") as stream:
        process = subprocess.Popen(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        return stream.read(), process.returncode, usage.ru_utime + usage.ru_stime


def spent(output):
    """CPU seconds that a saved run recorded, or nan."""
    found = re.search(r"(?m)^cpu_s (\S+)$", output)
    return float(found.group(1)) if found else math.nan


def simulate(run, crossing):
    """Run one bench at one crossing and wire scale. Returns (command words, note, signoff output)."""
    folder = ROOT / crossing_folder(crossing)
    folder.mkdir(parents=True, exist_ok=True)
    dropped, note = [], ""
    while True:
        words = command(run, crossing, dropped)
        output, code, cpu = call(words)
        output += f"exit {code}\ncpu_s {cpu:.1f}\n"
        (folder / f"{run.name}.txt").write_text(f"{shlex.join(words)}\nnote: {note}\n{output}")
        parameter = refused(run, output, words)
        if parameter is None or parameter in dropped:
            return words, note, output
        dropped.append(parameter)
        note = f"no block of this bench scales by {' or '.join(dropped)}, so the corner's value stands"


@dataclasses.dataclass
class Result:
    run: Run
    crossing: Crossing
    status: str
    figures: dict
    judged: list
    command: str
    reason: str = ""
    cpu: float = math.nan
    faulted: bool = False

    def block_status(self, block):
        """The block's status in this run: the run's own where it faulted or could not be set,
        else the worst check that judges the block, with a stretch row counted as passed, or None
        where no check does."""
        if self.status == TOOL or self.faulted:
            return self.status
        verdicts = [PASS if stretch or verdict == PASS else MISS for check, verdict, stretch in self.judged
                    if block in (check.blocks or self.run.blocks)]
        return worst(verdicts) if verdicts else None


def resolve(check, wscale, known_rows):
    """The check as judged at a wire scale, on the row that holds there, or None where it is not
    judged at that scale."""
    if not any(math.isclose(wscale, scale) for scale in check.scales):
        return None
    if not check.row:
        return check
    check = dataclasses.replace(check, row=scaled_row(check.row, wscale, known_rows))
    return None if check.optional and check.row not in known_rows else check


def checks_at(run, wscale, known_rows):
    return [one for one in (resolve(check, wscale, known_rows) for check in CHECKS[run.name]) if one]


def judge(run, crossing, figures, known_rows):
    """Judge the figures of one run; any check that can't be judged is a miss, and a run with
    no check is one too."""
    judged = []
    for check in checks_at(run, crossing.wscale, known_rows):
        stretch = known_rows.get(check.row, {}).get("stretch", False)
        try:
            verdict = PASS if check.judge(figures, crossing, known_rows) else MISS
        except CrossingError as error:
            # A stretch row relaxes its limit, not the need for its figure.
            verdict, stretch = f"{MISS} ({error})", False
        judged.append((check, verdict, stretch))
    gating = [verdict for _, verdict, stretch in judged if not stretch]
    return (PASS if judged and all(verdict == PASS for verdict in gating) else MISS), judged


def outcome(run, crossing, output, known_rows, words, note=""):
    """Judge a finished run from signoff's output and the logs in its folder. The figures of a
    faulted or aborted run are still shown and judged, but the run is a miss."""
    troubles = [note, signoff_fault(output, run.bench)]
    figures = {}
    try:
        for log in run_logs(ROOT / crossing_folder(crossing) / run.name, run.bench):
            text = log.read_text(errors="replace")
            figures |= read_figures(text)
            check_log(text)
    except CrossingError as error:
        troubles.append(str(error))
    status, judged = judge(run, crossing, figures, known_rows)
    faulted = any(troubles[1:])
    return Result(run, crossing, MISS if faulted else status, figures, judged, shlex.join(words),
                  " ".join(part for part in troubles if part), faulted=faulted)


def attempt(run, crossing, known_rows, judge_only):
    try:
        if judge_only:
            words, note, output = saved_run(run, crossing)
            refused(run, output, words)
        else:
            words, note, output = simulate(run, crossing)
    except ToolLimit as limit:
        return Result(run, crossing, TOOL, {}, [], shlex.join(limit.words), str(limit))
    except OSError as error:
        return Result(run, crossing, MISS, {}, [], shlex.join(command(run, crossing)), f"not run ({error.strerror}: {error.filename})",
                      faulted=True)
    result = outcome(run, crossing, output, known_rows, words, note)
    result.cpu = spent(output)
    return result


# Document

def number(value):
    return f"{value:.4g}" if isinstance(value, float) and math.isfinite(value) else str(value)


def worst(statuses):
    """A block or crossing passes only when every run that judges it passes."""
    statuses = list(statuses)
    if not statuses:
        return MISS
    for status in (MISS, TOOL):
        if status in statuses:
            return status
    return PASS


def block_cell(results, block, crossing):
    """The block's entry at a crossing: the worst of the runs there that judge it. Where a stand-in
    ran and holds the block, the runs that signoff could not set leave no entry of their own."""
    found = [result for result in results if result.crossing == crossing and block in result.run.blocks]
    if any(result.run.stands_in and result.status != TOOL for result in found):
        found = [result for result in found if result.status != TOOL]
    statuses = [status for status in (result.block_status(block) for result in found) if status]
    return worst(statuses) if statuses else "not run"


def figures_cell(result):
    names = list(dict.fromkeys([name for check, _, _ in result.judged for name in check.figures] + list(result.run.shown)))
    return ", ".join(f"{name} {number(result.figures[name])}" for name in names if name in result.figures)


def checks_cell(result, known_rows):
    parts = []
    for check, verdict, stretch in result.judged:
        if verdict != PASS:
            reason = verdict.removeprefix(MISS).strip(" ()")
            parts.append(check.describe(known_rows) + (f" ({reason})" if reason else "") + " (stretch, not gating)" * stretch)
    return "; ".join(parts)


INTRODUCTION = """\
# Block benches at the crossings

This page is generated by `{command}` (`python3 -m mdll.crossings`) from the runs it leaves in `build/crossings`. Edit the script, not the page.

The sign-off corners pair slow transistors with a hot chip and high passives, and fast transistors with a cold chip and low passives. The specification's ranges allow the other pairings as well, so before the corners count as closed we run each block's shortest bench once at the five crossings below. Fast transistors, hot, at the high supply (fast_hot_high) is where the slowest code runs fastest, so it bounds the low end of the range. Every crossing is run with the wire loads at their estimate (wscale 1) and again with them doubled (wscale 2), the two wire scales of the specification's rows. These runs are outside CI and the crossings are not sign-off corners.

| Crossing | Process | Temperature (°C) | VDD (V) | rscale | cscale | What it pairs |
|---|---|---|---|---|---|---|
{crossings}

Each run is one `signoff sim` of a bench at the sign-off corner of the same process, with `--at` for every condition in which the crossing differs from that corner. The ss corner already sets rscale and cscale to 1.2 and the ff corner to 0.8, so at slow_cold, fast_hot_low and fast_hot_high only the temperature and supply move, and at the other two only rscale and cscale move. The ring bench runs twice, at band 0 with fine 0 and at band 31 with fine 127, since `--at band=... --at fine=...` is written after the deck's own `.param band=16 fine=64` and therefore overrides it.

Every run also names its wire scale with `--at wscale=...`, even at the corner's own value of 1. Without it `signoff sim` adds a run at each wire scale that a row of the bench sets (the reload rows at ss and ff, for example), and the figures of both runs would be read from one folder. The ring deck never writes `{{wscale}}`, so at wscale 1 it is left at the corner's value. In the same way a run names every condition that a row of its bench sets, so the model bench, whose rows at ff and 105 °C set the temperature, always names its temperature.

## How a run is judged

A run passes when signoff printed its figures, no log shows an abort, every judged figure is a finite number and every check holds. Anything else is a miss, so a bench that crashes, stops early or prints nothing never passes. A stretch row gates nothing, but a figure that it needs and that is missing or not a number is a miss all the same. A check marked as a row takes the limits of that row from the project's configuration or the locked specification when the script runs. The range rows are stated on the model bench's band sweep, and here they are judged on the ring bench at the two ends of the code range. The other checks are the blocks' own functional checks and hold no limit of the specification.

With doubled wires a row check takes the row's twin at wscale 2 where the specification has one (range_low_w2 for range_low, which is a stretch row), and the row itself where it has none. The last column of the table below names the check at wscale 2.

| Bench run | Blocks | Check | Kind | {scale_names} |
|---|---|---|---|{scale_rules}
{criteria}

The reload bench also holds the ring with its banks, the converters and the detector around the stage-1 mux. Its fit of the 3.2 and 2.4 GHz codes fails when the ring can't reach them, so it covers the range at every crossing as well. With doubled wires it leaves its mismatch seeds out, so reload_static is judged at wscale 1 only.

The model and dcc benches run at slow_passives_low and fast_passives_high, where they stand in for the ring, bias and duty runs that signoff can't set (see the last section). The model bench also runs at fast_hot_high, for its sweep of every band and its cold lock from 300 to 400 MHz, and stands in there for the ring runs with doubled wires. They are command benches and get rscale, cscale and wscale through their environment. The model bench's ring sweep covers ring_stage, band_bank, fine_bank and bias_dac at every band, and the dcc bench covers dcc_trim, out_buffer, duty_det and bias_dac behind the ring. Both also print the figures of the replica bias (ring_swing_pct, stage_gain, amp_margin_mv and bias_phase_margin_deg), which are judged on the rows ring_swing, stage_gain, amp_margin and bias_phase_margin wherever the configuration holds those rows.

Note that the ring deck reads its frequency between 1.5 and 3 ns and needs two rising crossings there. A ring slower than about 1.3 GHz (a period over 0.75 ns) can therefore give no frequency, and that run is then a miss like any other run without its figure.

## Results

A block's entry is the worst of the checks that judge it at that crossing, with a stretch row counted as passed. Where a stand-in ran and holds the block, the tool entries of that block are dropped. A reload row counts against the blocks it measures (the select margin against sel_gen and cml2cmos, the swing and slope against ref_buffer and ring_stage), and a run that faulted counts against every block it holds. The causes of the misses found so far are discussed in the design notes on the ring's swing with low passives and on the REF swing at the crossings.
{sections}
{cpu} {tree}
{tool}"""

SECTION = """
### {title}

| Block | {crossing_names} |
|---|{crossing_rules}
{blocks}

| Bench run | Crossing | Blocks | Figures | Result | CPU (s) | Command |
|---|---|---|---|---|---|---|
{results}
"""

SCALE_TITLES = {1.0: "Wire loads at their estimate (wscale 1)", 2.0: "Wire loads doubled (wscale 2)"}

TOOL_TEXT = """
## Runs that signoff can't set

`signoff sim` checks that a deck uses every parameter set with `--at`, but it looks only at the deck's own text and its includes, not at the blocks that the deck instantiates. Where a bench's blocks scale their resistors, capacitors or wire loads while the deck itself never writes `{rscale}`, `{cscale}` or `{wscale}`, signoff refuses the crossing's value, and the run is listed as tool above with the blocks concerned. Writing an unused parameter into a deck only to pass the check would hide the problem, so those runs are not made. The reload bench is a command bench and runs at every crossing with every parameter set, and the model and dcc benches stand in for the refused runs at the two crossings that move the passives.

The ring deck never writes `{wscale}`, so with doubled wires both ring runs are tool at every crossing. At slow_cold and fast_hot_low no stand-in runs, and the ring's blocks keep that entry there.

Where no block of a bench scales anything by the refused parameter (the divider and the detector), the crossing's value can't change the circuit. The run is then made without it, and its result says so.
"""


def kind_of(check, known_rows):
    if not check.row:
        return "functional"
    kind = "row of the specification" if check.row in LOCKED_ROWS else "row of the project"
    return kind + " (stretch, not gating)" * bool(known_rows.get(check.row, {}).get("stretch"))


def at_other_scale(check, estimate, known_rows):
    if check is None:
        return "not judged"
    if estimate is not None and check.row == estimate.row:
        return "as at wscale 1"
    return f"row {check.row}, {kind_of(check, known_rows)}"


def criteria_rows(known_rows):
    lines = []
    others = WIRE_SCALES[1:]
    for run in RUNS:
        for check in CHECKS[run.name]:
            estimate = resolve(check, WIRE_SCALES[0], known_rows)
            scaled = [resolve(check, scale, known_rows) for scale in others]
            shown = estimate or next((one for one in scaled if one), None)
            if shown is None:
                continue
            columns = " | ".join(at_other_scale(one, estimate, known_rows) for one in scaled)
            lines.append(f"| {run.name} | {', '.join(run.blocks)} | {shown.describe(known_rows)} | "
                         f"{kind_of(shown, known_rows)} | {columns} |")
    return "\n".join(lines)


LOCKED_ROWS = {row["name"] for row in margins.rows_of((LIMITS,))}


def result_line(result, known_rows):
    stand_in = f"stand-in for {', '.join(result.run.stands_in)}" if result.run.stands_in else ""
    detail = "; ".join(part for part in (stand_in, result.reason, checks_cell(result, known_rows)) if part)
    verdict = result.status + (f", {detail}" if detail else "")
    return (f"| {result.run.name} | {result.crossing.name} | {', '.join(result.run.blocks)} | {figures_cell(result)} | "
            f"{verdict.replace('|', '/')} | {number(result.cpu) if math.isfinite(result.cpu) else ''} | `{result.command}` |")


def scale_section(results, known_rows, wscale):
    here = [result for result in results if math.isclose(result.crossing.wscale, wscale)]
    crossings = at_scales(CROSSINGS, (wscale,))
    blocks = [f"| {block} | " + " | ".join(block_cell(here, block, crossing) for crossing in crossings) + " |"
              for block in sorted({block for run in RUNS for block in run.blocks})]
    return SECTION.format(
        title=SCALE_TITLES.get(wscale, f"Wire scale {wscale:g}"),
        crossing_names=" | ".join(one.name for one in crossings), crossing_rules="---|" * len(crossings),
        blocks="\n".join(blocks), results="\n".join(result_line(result, known_rows) for result in here))


def write_doc(results, known_rows, path=DOC):
    crossings = "\n".join(f"| {one.name} | {one.corner} | {one.temp:g} | {one.vdd:g} | {one.rscale:g} | {one.cscale:g} | {one.about} |"
                          for one in CROSSINGS)
    scales = sorted({result.crossing.wscale for result in results})
    total = sum(result.cpu for result in results if math.isfinite(result.cpu))
    unknown = sum(not math.isfinite(result.cpu) for result in results if result.status != TOOL)
    try:
        tree = (ROOT / OUT / "tree.txt").read_text().strip()
    except OSError:
        tree = "The commit that the runs started from was not recorded."
    text = INTRODUCTION.format(
        tree=tree, command=COMMAND, crossings=crossings, criteria=criteria_rows(known_rows),
        scale_names=" | ".join(f"At wscale {scale:g}" for scale in WIRE_SCALES[1:]), scale_rules="---|" * len(WIRE_SCALES[1:]),
        sections="".join(scale_section(results, known_rows, scale) for scale in scales),
        cpu=f"The runs took {total:.0f} CPU seconds in all." if not unknown else
            f"The runs that recorded their CPU took {total:.0f} seconds in all, and {unknown} recorded none.",
        tool=TOOL_TEXT if any(result.status == TOOL for result in results) else "")
    (ROOT / path).write_text(text)


def tree_state():
    """The commit that the runs start from, and the files of the design that differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.rstrip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no", "--", "analog", "benches", "mdll", "signoff").splitlines()]
    text = f"The runs started from commit {commit}"
    return text + (f", with local changes to {', '.join(f'`{name}`' for name in changed)}." if changed else ".")


LONGEST = ("model", "reload", "dcc")


def main(argv=None):
    global OUT
    parser = argparse.ArgumentParser(description="block benches at the crossings of the specification's ranges")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (each runs one ngspice at a time)")
    parser.add_argument("--crossings", default=",".join(one.name for one in CROSSINGS))
    parser.add_argument("--scales", default=",".join(f"{scale:g}" for scale in WIRE_SCALES), help="wire scales (wscale)")
    parser.add_argument("--runs", default=",".join(run.name for run in RUNS))
    parser.add_argument("--judge-only", action="store_true", help="judge the runs already in the run folder")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="run folder")
    parser.add_argument("--doc", type=pathlib.Path, default=DOC, help="page to write")
    args = parser.parse_args(argv)
    OUT = args.out
    try:
        scales = [float(word) for word in args.scales.split(",")]
    except ValueError:
        parser.error(f"--scales takes numbers: {args.scales}")
    chosen = [one for one in at_scales(CROSSINGS, scales) if one.name in args.crossings.split(",")]
    runs = [run for run in RUNS if run.name in args.runs.split(",")]
    known_rows = rows()
    if not args.judge_only:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        (ROOT / OUT / "tree.txt").write_text(tree_state() + "\n")

    # Longest first, so that the command benches overlap the short ones.
    work = sorted(((run, crossing) for crossing in chosen for run in runs if run.made_at(crossing)),
                  key=lambda pair: LONGEST.index(pair[0].bench) if pair[0].bench in LONGEST else len(LONGEST))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(attempt, run, crossing, known_rows, args.judge_only): (run, crossing) for run, crossing in work}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            print(f"{result.crossing.label} {result.run.name}: {result.status} {result.reason}".rstrip(), flush=True)
    places = [one.name for one in CROSSINGS]
    names = [run.name for run in RUNS]
    results = sorted((future.result() for future in futures), key=lambda result: (
        result.crossing.wscale, places.index(result.crossing.name), names.index(result.run.name)))
    write_doc(results, known_rows, args.doc)
    print(f"wrote {args.doc}")
    return 0 if all(result.status == PASS for result in results) else 1

if __name__ == "__main__":
    sys.exit(main())
