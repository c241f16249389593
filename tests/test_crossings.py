import math

import pytest

from mdll import crossings as cx

SLOW_COLD = cx.CROSSINGS[0]
RUNS = {run.name: run for run in cx.RUNS}
BIAS_ROWS = {
    "ring_swing": {"name": "ring_swing", "figure": "model.ring_swing_pct", "min": -15, "max": 15, "unit": "%"},
    "stage_gain": {"name": "stage_gain", "figure": "model.stage_gain", "min": 2},
    "amp_margin": {"name": "amp_margin", "figure": "model.amp_margin_mv", "min": 50, "unit": "mV"},
    "bias_phase_margin": {"name": "bias_phase_margin", "figure": "model.bias_phase_margin_deg", "min": 45, "unit": "deg"},
}
# The tail bias rows are judged only where the table holds them, so they are added by hand below.
ROWS = {name: row for name, row in cx.rows().items() if name not in BIAS_ROWS}

RING_LOG = """\
No. of Data Rows : 1508
freq_ghz = 3.6766
swing_mv = 188.467
iring_ua = 1787.55
Note: Simulation executed from .control section
"""

DETECTOR_FIGURES = {"offset_ps": 0.1, "passed_when_fast": 1, "passed_at_lock": 0,
                    "passed_when_slow": 0, "miss_when_slow": 1}


def run_folder(tmp_path, crossing, run, log_name, log_text, output):
    folder = cx.crossing_folder(crossing)
    point = folder / run.name / "spec" / run.bench / "point"
    point.mkdir(parents=True)
    if log_text is not None:
        (point / log_name).write_text(log_text)
    words = cx.command(run, crossing)
    (folder / f"{run.name}.txt").write_text(" ".join(words) + "\nnote: \n" + output)
    return folder


def test_a_known_log_gives_its_figures():
    figures = cx.read_figures(RING_LOG + "itail8_ua = 2.9744180000e+02\ntrise = 3.6e-11 targ= 6.2e-09 trig= 6.1e-09\n")
    assert figures["freq_ghz"] == pytest.approx(3.6766)
    assert figures["iring_ua"] == pytest.approx(1787.55)
    assert figures["itail8_ua"] == pytest.approx(297.4418)
    assert figures["trise"] == pytest.approx(3.6e-11)


def test_a_garbled_or_missing_figure_can_not_pass():
    figures = cx.read_figures("freq_ghz = failed\nswing_mv = nan\n")
    with pytest.raises(cx.CrossingError):
        cx.figure(figures, "freq_ghz")
    with pytest.raises(cx.CrossingError):
        cx.figure(figures, "swing_mv")
    with pytest.raises(cx.CrossingError):
        cx.figure(figures, "iring_ua")
    status, judged = cx.judge(RUNS["ring_band0"], SLOW_COLD, figures, ROWS)
    assert status == cx.MISS
    assert judged[0][1].startswith(cx.MISS)


def test_an_aborted_run_is_caught_in_its_log():
    cx.check_log(RING_LOG)
    with pytest.raises(cx.CrossingError):
        cx.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\nrun simulation(s) aborted\nfreq_ghz = 3.5\n")


def test_ring_ends_are_judged_on_the_range_rows():
    top, bottom = RUNS["ring_band0"], RUNS["ring_band31"]
    assert cx.judge(top, SLOW_COLD, {"freq_ghz": 3.68}, ROWS)[0] == cx.PASS
    assert cx.judge(top, SLOW_COLD, {"freq_ghz": 1.84}, ROWS)[0] == cx.MISS
    assert cx.judge(bottom, SLOW_COLD, {"freq_ghz": 1.84}, ROWS)[0] == cx.PASS
    assert cx.judge(bottom, SLOW_COLD, {"freq_ghz": 3.68}, ROWS)[0] == cx.MISS


def test_detector_rows_and_the_sign_of_its_offset():
    run = RUNS["detector"]
    assert cx.judge(run, SLOW_COLD, DETECTOR_FIGURES, ROWS)[0] == cx.PASS
    for offset in (-1.5, 1.5):
        assert cx.judge(run, SLOW_COLD, DETECTOR_FIGURES | {"offset_ps": offset}, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, DETECTOR_FIGURES | {"passed_at_lock": 1}, ROWS)[0] == cx.MISS


def test_window_margins_take_the_smallest_in_either_order():
    run = RUNS["divider"]
    good = {"period_ratio": 8.0, "sel_glitch_mv": 0.2, "force_dip_mv": 0.5}
    margins = {"sel_lead_ps": 61.0, "sel_lag_ps": 94.0, "first_lead_ps": 61.0, "first_lag_ps": 94.0}
    assert cx.judge(run, SLOW_COLD, good | margins, ROWS)[0] == cx.PASS
    for name in margins:
        assert cx.judge(run, SLOW_COLD, good | margins | {name: -3.0}, ROWS)[0] == cx.MISS
    assert cx.smallest(-3.0, 61.0) == cx.smallest(61.0, -3.0) == -3.0
    assert cx.largest(80.0, 0.5) == cx.largest(0.5, 80.0) == 80.0
    assert cx.judge(run, SLOW_COLD, good | margins | {"period_ratio": 4.0}, ROWS)[0] == cx.MISS


def test_bias_code_order_and_settling():
    run = RUNS["bias"]
    figures = {"itail0_ua": 140.0, "itail8_ua": 231.0, "itail15_ua": 276.0, "settle_ns": 9.0}
    assert cx.judge(run, SLOW_COLD, figures, ROWS)[0] == cx.PASS
    swapped = figures | {"itail0_ua": 276.0, "itail15_ua": 140.0}
    assert cx.judge(run, SLOW_COLD, swapped, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, figures | {"settle_ns": 40.0}, ROWS)[0] == cx.MISS


def test_converter_rails_scale_with_the_crossing_supply():
    run = RUNS["cml"]
    figures = {"c2c_out_high_mv": 660.0, "c2c_out_low_mv": -5.0}
    assert cx.judge(run, SLOW_COLD, figures, ROWS)[0] == cx.PASS
    assert cx.judge(run, SLOW_COLD, figures | {"c2c_out_high_mv": 330.0}, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, {"c2c_out_high_mv": -5.0, "c2c_out_low_mv": 660.0}, ROWS)[0] == cx.MISS


def test_duty_decision_follows_the_sign_of_the_average():
    run = RUNS["duty"]
    figures = {"duty_p_pct": 50.2, "duty_n_pct": 50.0, "high": 1, "high_31n": 1, "avg_diff_mv": 0.49}
    assert cx.judge(run, SLOW_COLD, figures, ROWS)[0] == cx.PASS
    assert cx.judge(run, SLOW_COLD, figures | {"avg_diff_mv": -0.49}, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, figures | {"high_31n": 0}, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, figures | {"duty_p_pct": 58.0, "duty_n_pct": 42.0}, ROWS)[0] == cx.MISS


def test_a_stretch_row_is_shown_but_does_not_gate():
    run = RUNS["reload"]
    figures = {"select_margin_pct": 129, "com_mv": 10, "toggle_shift_ps": 0.2, "swing_error_pct": 1,
               "slope_error_pct": -2, "static_nominal_ps": 1.1, "static_error_ps": 9.0}
    status, judged = cx.judge(run, SLOW_COLD, figures, ROWS)
    assert status == cx.PASS
    assert [verdict for check, verdict, stretch in judged if stretch] == [cx.MISS]
    assert cx.judge(run, SLOW_COLD, figures | {"select_margin_pct": 65}, ROWS)[0] == cx.MISS


def test_the_worst_status_wins_in_either_order():
    assert cx.worst([cx.PASS, cx.MISS]) == cx.worst([cx.MISS, cx.PASS]) == cx.MISS
    assert cx.worst([cx.PASS, cx.TOOL]) == cx.worst([cx.TOOL, cx.PASS]) == cx.TOOL
    assert cx.worst([cx.TOOL, cx.MISS]) == cx.worst([cx.MISS, cx.TOOL]) == cx.MISS
    assert cx.worst([]) == cx.MISS


def test_signoff_output_with_a_fault_or_nothing_is_a_fault():
    assert cx.signoff_fault("ring ss band=0.0 fine=0.0: freq_ghz=3.6766, swing_mv=188.47\n", "ring") == ""
    assert "Timestep" in cx.signoff_fault("ring ss temp=-20.0: ngspice: Timestep too small; see x/run.log\n", "ring")
    assert cx.signoff_fault("SIGNOFF ERROR: the deck of bench bias never uses {cscale}\n", "bias")
    assert cx.signoff_fault("", "ring")


def test_a_missing_log_or_a_faulted_run_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "OUT", tmp_path / "build" / "crossings")
    run = RUNS["ring_band0"]
    output = "ring ss temp=-20.0 band=0.0 fine=0.0: freq_ghz=3.6766\nexit 0\n"
    run_folder(tmp_path, SLOW_COLD, run, "run.log", None, output)
    assert cx.attempt(run, SLOW_COLD, ROWS, judge_only=True).status == cx.MISS

    (tmp_path / "build").rename(tmp_path / "old")
    run_folder(tmp_path, SLOW_COLD, run, "run.log", RING_LOG, output)
    result = cx.attempt(run, SLOW_COLD, ROWS, judge_only=True)
    assert result.status == cx.PASS
    assert result.figures["freq_ghz"] == pytest.approx(3.6766)

    aborted = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" + RING_LOG
    log = next((cx.crossing_folder(SLOW_COLD) / run.name / "spec" / run.bench).glob("*/run.log"))
    log.write_text(aborted)
    assert cx.attempt(run, SLOW_COLD, ROWS, judge_only=True).status == cx.MISS
    log.write_text(RING_LOG)

    faulted = "ring ss temp=-20.0 band=0.0 fine=0.0: ngspice: Timestep too small; see run.log\nexit 1\n"
    (cx.crossing_folder(SLOW_COLD) / f"{run.name}.txt").write_text(
        " ".join(cx.command(run, SLOW_COLD)) + "\nnote: \n" + faulted)
    assert cx.attempt(run, SLOW_COLD, ROWS, judge_only=True).status == cx.MISS


def test_crossing_conditions_against_their_corners():
    named = {one.name: dict(cx.changes(one)) for one in cx.CROSSINGS}
    assert named["slow_cold"] == {"temp": -20}
    assert named["fast_hot_low"] == {"temp": 105, "vdd": 0.665}
    assert named["slow_passives_low"] == {"rscale": 0.8, "cscale": 0.8}
    assert named["fast_passives_high"] == {"rscale": 1.2, "cscale": 1.2}
    assert named["fast_hot_high"] == {"temp": 105}
    words = cx.command(RUNS["ring_band31"], cx.CROSSINGS[1])
    assert words[words.index("--at") + 1:][:3] == ["temp=105", "--at", "vdd=0.665"]
    assert "band=31" in words and "fine=127" in words


def test_a_refused_scale_is_a_tool_limit_only_where_a_block_uses_it():
    refusal = "SIGNOFF ERROR: the deck of bench {} never uses {{cscale}}, which this row or its corners set\n"
    with pytest.raises(cx.ToolLimit):
        cx.refused(RUNS["bias"], refusal.format("bias"), [])
    assert cx.refused(RUNS["divider"], refusal.format("divider"), []) == "cscale"
    assert cx.refused(RUNS["divider"], "divider ss: period_ratio=8\n", []) is None
    assert math.isnan(cx.read_figures("x = inf\n")["x"])


def test_a_reload_miss_falls_on_the_blocks_that_its_row_judges():
    run = RUNS["reload"]
    figures = {"select_margin_pct": 129, "com_mv": 10, "toggle_shift_ps": 0.2, "swing_error_pct": 12,
               "slope_error_pct": -2, "static_nominal_ps": 1.1, "static_error_ps": 9.0}
    status, judged = cx.judge(run, SLOW_COLD, figures, ROWS)
    result = cx.Result(run, SLOW_COLD, status, figures, judged, "")
    assert status == cx.MISS
    assert result.block_status("ref_buffer") == result.block_status("ring_stage") == cx.MISS
    assert result.block_status("sel_gen") == result.block_status("bbpd") == cx.PASS
    assert result.block_status("div8") is None
    faulted = cx.Result(run, SLOW_COLD, cx.MISS, figures, judged, "", "bench stopped", faulted=True)
    assert faulted.block_status("sel_gen") == cx.MISS


PASSIVES_LOW = cx.CROSSINGS[2]
MODEL_FIGURES = {"ring_fmin_ghz": 1.9, "ring_fmax_ghz": 3.4, "band_overlap_pct": 23.4, "cold_lock_us": 0.9,
                 "relock_cycles": 12, "band_carry_max_lsb": 1.04}
MODEL_LOG = "".join(f"{name} = {value}\n" for name, value in MODEL_FIGURES.items()) + "cpu_s = 471.2\n"


def test_model_stand_in_is_judged_on_the_range_and_lock_rows():
    run = RUNS["model"]
    assert cx.judge(run, PASSIVES_LOW, MODEL_FIGURES, ROWS)[0] == cx.PASS
    swapped = MODEL_FIGURES | {"ring_fmin_ghz": 3.4, "ring_fmax_ghz": 1.9}
    assert cx.judge(run, PASSIVES_LOW, swapped, ROWS)[0] == cx.MISS
    for name, value in (("ring_fmin_ghz", 2.6), ("ring_fmax_ghz", 3.1), ("band_overlap_pct", 5.0),
                        ("cold_lock_us", 4.0), ("relock_cycles", 100)):
        assert cx.judge(run, PASSIVES_LOW, MODEL_FIGURES | {name: value}, ROWS)[0] == cx.MISS
    unlocked = {name: value for name, value in MODEL_FIGURES.items() if name != "cold_lock_us"}
    status, judged = cx.judge(run, PASSIVES_LOW, unlocked, ROWS)
    assert status == cx.MISS
    assert "not printed" in dict((check.row, verdict) for check, verdict, _ in judged)["cold_lock"]


def test_dcc_stand_in_is_judged_on_the_duty_rows():
    run = RUNS["dcc"]
    figures = {"duty_min_pct": 49.1, "duty_max_pct": 50.8}
    assert cx.judge(run, PASSIVES_LOW, figures, ROWS)[0] == cx.PASS
    assert cx.judge(run, PASSIVES_LOW, figures | {"duty_min_pct": 24.5}, ROWS)[0] == cx.MISS
    assert cx.judge(run, PASSIVES_LOW, figures | {"duty_max_pct": 53.0}, ROWS)[0] == cx.MISS
    assert cx.judge(run, PASSIVES_LOW, {"duty_max_pct": 50.8}, ROWS)[0] == cx.MISS


def test_stand_ins_run_where_the_passives_move_and_the_model_where_the_range_ends():
    passives = {"slow_passives_low", "fast_passives_high"}
    assert {one.name for one in cx.CROSSINGS if RUNS["dcc"].made_at(one)} == passives
    assert {one.name for one in cx.CROSSINGS if RUNS["model"].made_at(one)} == passives | {"fast_hot_high"}
    words = cx.command(RUNS["model"], cx.CROSSINGS[4])
    assert words[words.index("--corner") + 1] == "ff" and {"temp=105", "wscale=1"} <= set(words)
    assert not {"vdd=0.735", "rscale=0.8", "cscale=0.8"} & set(words)
    # The rows at ff and 105 °C set temp, so the model run names the crossing's own temperature too.
    assert "temp=-20" in cx.command(RUNS["model"], cx.CROSSINGS[3])
    assert not any(word.startswith("temp=") for word in cx.command(RUNS["dcc"], cx.CROSSINGS[3]))
    assert all(RUNS["ring_band0"].made_at(one) for one in cx.CROSSINGS)
    words = cx.command(RUNS["dcc"], cx.CROSSINGS[3])
    assert {"rscale=1.2", "cscale=1.2", "wscale=1"} <= set(words)
    assert words[words.index("--corner") + 1] == "ff"


def result(name, crossing, status, figures=None, faulted=False):
    run = RUNS[name]
    if status == cx.TOOL:
        return cx.Result(run, crossing, cx.TOOL, {}, [], "", "refused")
    judged = cx.judge(run, crossing, figures, ROWS)[1]
    return cx.Result(run, crossing, status, figures, judged, "", faulted=faulted)


def test_a_stand_in_replaces_the_tool_entries_of_its_blocks():
    ring = result("ring_band0", PASSIVES_LOW, cx.TOOL)
    bias = result("bias", PASSIVES_LOW, cx.TOOL)
    model = result("model", PASSIVES_LOW, cx.PASS, MODEL_FIGURES)
    for results in ([ring, bias, model], [model, bias, ring]):
        assert cx.block_cell(results, "band_bank", PASSIVES_LOW) == cx.PASS
        assert cx.block_cell(results, "bias_dac", PASSIVES_LOW) == cx.PASS
        # no stand-in holds ref_buffer
        assert cx.block_cell(results, "ref_buffer", PASSIVES_LOW) == cx.TOOL
        assert cx.block_cell(results, "band_bank", SLOW_COLD) == "not run"
    assert cx.block_cell([ring], "band_bank", PASSIVES_LOW) == cx.TOOL

    slow = result("model", PASSIVES_LOW, cx.MISS, MODEL_FIGURES | {"ring_fmax_ghz": 3.1})
    assert cx.block_cell([ring, slow], "fine_bank", PASSIVES_LOW) == cx.MISS
    assert cx.block_cell([slow, ring], "fine_bank", PASSIVES_LOW) == cx.MISS
    faulted = result("model", PASSIVES_LOW, cx.MISS, MODEL_FIGURES, faulted=True)
    assert cx.block_cell([ring, faulted], "ring_stage", PASSIVES_LOW) == cx.MISS
    dcc = result("dcc", PASSIVES_LOW, cx.PASS, {"duty_min_pct": 49.1, "duty_max_pct": 50.8})
    assert cx.block_cell([bias, dcc, slow], "bias_dac", PASSIVES_LOW) == cx.MISS
    assert cx.block_cell([bias, dcc], "bias_dac", PASSIVES_LOW) == cx.PASS


def test_a_saved_stand_in_run_is_judged_from_its_command_log(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "OUT", tmp_path / "build" / "crossings")
    run = RUNS["model"]
    output = "model ss cscale=0.8 rscale=0.8 wscale=1.0: ring_fmax_ghz=3.4, ring_fmin_ghz=1.9\nexit 0\ncpu_s 480.0\n"
    assert cx.signoff_fault(output, "model") == ""
    run_folder(tmp_path, PASSIVES_LOW, run, "command.log", MODEL_LOG, output)
    found = cx.attempt(run, PASSIVES_LOW, ROWS, judge_only=True)
    assert found.status == cx.PASS
    assert found.cpu == pytest.approx(480.0)
    doc = tmp_path / "crossings.md"
    cx.write_doc([found, result("ring_band0", PASSIVES_LOW, cx.TOOL)], ROWS, path=doc)
    text = doc.read_text()
    assert "| band_bank | not run | not run | pass | not run |" in text
    assert "pass, stand-in for ring_band0, ring_band31, bias" in text

    failed = "model ss cscale=0.8 rscale=0.8 wscale=1.0: command failed (exit 1); see command.log\nexit 1\n"
    (cx.crossing_folder(PASSIVES_LOW) / f"{run.name}.txt").write_text(" ".join(cx.command(run, PASSIVES_LOW)) + "\nnote: \n" + failed)
    assert cx.attempt(run, PASSIVES_LOW, ROWS, judge_only=True).status == cx.MISS


DOUBLED = cx.at_scales(scales=(2.0,))
SLOW_COLD_W2, PASSIVES_LOW_W2 = DOUBLED[0], DOUBLED[2]
BIASED_ROWS = ROWS | BIAS_ROWS
BIAS_FIGURES = {"ring_swing_mv": 262.0, "ring_swing_pct": 4.1, "stage_gain": 2.6, "tail_mv": 118.0,
                "amp_margin_mv": 71.0, "bias_phase_margin_deg": 58.0}
DCC_FIGURES = {"duty_min_pct": 49.1, "duty_max_pct": 50.8}


def test_every_crossing_runs_at_both_wire_scales():
    assert [(one.name, one.wscale) for one in cx.at_scales()] == (
        [(one.name, 1.0) for one in cx.CROSSINGS] + [(one.name, 2.0) for one in cx.CROSSINGS])
    assert dict(cx.changes(SLOW_COLD_W2)) == {"temp": -20, "wscale": 2.0}
    assert cx.crossing_folder(SLOW_COLD) != cx.crossing_folder(SLOW_COLD_W2)


def test_each_run_names_its_wire_scale_where_the_bench_takes_it():
    assert not cx.writes("ring", "wscale")
    assert all(cx.writes(bench, "wscale") for bench in ("bias", "cml", "divider", "detector", "duty"))
    assert cx.writes("model", "wscale") and cx.writes("reload", "wscale")

    def scale_words(name, crossing):
        words = cx.command(RUNS[name], crossing)
        return [words[index + 1] for index, word in enumerate(words) if word == "--at" and words[index + 1].startswith("wscale=")]

    assert scale_words("ring_band0", SLOW_COLD) == []
    assert scale_words("ring_band0", SLOW_COLD_W2) == ["wscale=2"]
    for name in ("cml", "reload"):
        assert scale_words(name, SLOW_COLD) == ["wscale=1"]
        assert scale_words(name, SLOW_COLD_W2) == ["wscale=2"]
    for name in ("model", "dcc"):
        assert scale_words(name, PASSIVES_LOW) == ["wscale=1"]
        assert scale_words(name, PASSIVES_LOW_W2) == ["wscale=2"]
    assert "build/crossings/wscale_2/slow_cold/cml" in cx.command(RUNS["cml"], SLOW_COLD_W2)


def test_a_deck_without_wscale_is_a_tool_limit_with_doubled_wires(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "OUT", tmp_path / "build" / "crossings")
    run = RUNS["ring_band31"]
    refusal = "SIGNOFF ERROR: the deck of bench ring never uses {wscale}, which this row or its corners set\nexit 2\n"
    with pytest.raises(cx.ToolLimit, match="wscale"):
        cx.refused(run, refusal, cx.command(run, SLOW_COLD_W2))
    run_folder(tmp_path, SLOW_COLD_W2, run, "run.log", None, refusal)
    result = cx.attempt(run, SLOW_COLD_W2, ROWS, judge_only=True)
    assert result.status == cx.TOOL
    assert "ring_stage" in result.reason
    assert cx.block_cell([result], "band_bank", SLOW_COLD_W2) == cx.TOOL
    assert cx.block_cell([result], "band_bank", SLOW_COLD) == "not run"


def test_doubled_wires_take_the_twin_row_where_there_is_one():
    assert cx.scaled_row("range_high", 1.0, ROWS) == "range_high"
    assert cx.scaled_row("range_high", 2.0, ROWS) == "range_high_w2"
    assert cx.scaled_row("reload_select_margin", 2.0, ROWS) == "reload_select_margin_w2"
    assert cx.scaled_row("reload_toggle", 2.0, ROWS) == "reload_toggle"
    assert cx.scaled_row("stage_gain", 2.0, ROWS) == "stage_gain"
    other = {"range_high_other": ROWS["range_high_w2"] | {"name": "range_high_other", "at": {"wscale": [1.0, 2.0]}}}
    assert cx.scaled_row("range_high", 2.0, ROWS | other) == "range_high_w2"
    assert cx.scaled_row("range_high", 2.0, other | ROWS) == "range_high_w2"


def test_a_stretch_twin_is_shown_but_its_missing_figure_still_fails():
    run = RUNS["model"]
    status, judged = cx.judge(run, PASSIVES_LOW_W2, MODEL_FIGURES | {"ring_fmax_ghz": 3.1}, ROWS)
    assert status == cx.PASS
    assert [(check.row, verdict) for check, verdict, stretch in judged if stretch and verdict != cx.PASS] == [("range_high_w2", cx.MISS)]
    assert cx.judge(run, PASSIVES_LOW, MODEL_FIGURES | {"ring_fmax_ghz": 3.1}, ROWS)[0] == cx.MISS
    for broken in ({"ring_fmax_ghz": math.nan}, {}):
        figures = {name: value for name, value in MODEL_FIGURES.items() if name != "ring_fmax_ghz"} | broken
        assert cx.judge(run, PASSIVES_LOW_W2, figures, ROWS)[0] == cx.MISS
    result = cx.Result(run, PASSIVES_LOW_W2, cx.PASS, MODEL_FIGURES, judged, "")
    assert result.block_status("band_bank") == cx.PASS


def test_reload_with_doubled_wires_gates_on_its_twins_and_skips_the_seeds():
    run = RUNS["reload"]
    figures = {"select_margin_pct": 112, "com_mv": 14, "toggle_shift_ps": 0.3, "swing_error_pct": 3,
               "slope_error_pct": -4, "static_nominal_ps": 1.4}
    status, judged = cx.judge(run, SLOW_COLD_W2, figures, ROWS)
    assert status == cx.PASS
    assert "reload_static" not in {check.row for check, _, _ in judged}
    assert {"reload_select_margin_w2", "reload_toggle"} <= {check.row for check, _, _ in judged}
    assert cx.judge(run, SLOW_COLD_W2, figures | {"select_margin_pct": 95}, ROWS)[0] == cx.MISS
    assert cx.judge(run, SLOW_COLD, figures, ROWS)[0] == cx.MISS


def test_tail_bias_rows_are_judged_only_where_the_table_holds_them():
    for name, figures in (("model", MODEL_FIGURES), ("dcc", DCC_FIGURES)):
        run = RUNS[name]
        assert cx.judge(run, PASSIVES_LOW, figures, ROWS)[0] == cx.PASS
        status, judged = cx.judge(run, PASSIVES_LOW, figures, BIASED_ROWS)
        assert status == cx.MISS
        assert {check.row for check, verdict, _ in judged if "not printed" in verdict} == set(BIAS_ROWS)
        assert cx.judge(run, PASSIVES_LOW, figures | BIAS_FIGURES, BIASED_ROWS)[0] == cx.PASS
        assert cx.judge(run, PASSIVES_LOW_W2, figures | BIAS_FIGURES, BIASED_ROWS)[0] == cx.PASS


@pytest.mark.parametrize("name, value", [
    ("ring_swing_pct", 16.0), ("ring_swing_pct", -16.0), ("stage_gain", 1.9), ("amp_margin_mv", 48.0),
    ("bias_phase_margin_deg", 41.0), ("stage_gain", math.nan), ("amp_margin_mv", None)])
def test_tail_bias_limits_and_broken_figures(name, value):
    figures = MODEL_FIGURES | BIAS_FIGURES | {name: value}
    if value is None:
        del figures[name]
    for crossing in (PASSIVES_LOW, PASSIVES_LOW_W2):
        assert cx.judge(RUNS["model"], crossing, figures, BIASED_ROWS)[0] == cx.MISS


def test_tail_bias_figures_from_a_known_log():
    log = "".join(f"{name} = {value}\n" for name, value in (MODEL_FIGURES | BIAS_FIGURES).items())
    figures = cx.read_figures(log + "bias_phase_margin_deg = failed\n")
    assert figures["stage_gain"] == pytest.approx(2.6)
    assert figures["ring_swing_pct"] == pytest.approx(4.1)
    status, judged = cx.judge(RUNS["model"], PASSIVES_LOW, figures, BIASED_ROWS)
    assert status == cx.MISS
    assert "not a finite number" in dict((check.row, verdict) for check, verdict, _ in judged)["bias_phase_margin"]


def test_tail_bias_limits_come_from_the_configuration(tmp_path, monkeypatch):
    table = tmp_path / "mdll.toml"
    table.write_text("".join(
        f'[[spec]]\nname = "{row["name"]}"\nfigure = "{row["figure"]}"\nmin = {row["min"] + (0.5 if row["name"] == "stage_gain" else 0)}\n'
        + (f'max = {row["max"]}\n' if "max" in row else "") for row in BIAS_ROWS.values()))
    monkeypatch.setattr(cx, "CONFIG", str(table))
    known = cx.rows()
    assert known["stage_gain"]["min"] == 2.5
    assert "range_low" in known
    figures = DCC_FIGURES | BIAS_FIGURES | {"stage_gain": 2.2}
    assert cx.judge(RUNS["dcc"], PASSIVES_LOW, figures, BIASED_ROWS)[0] == cx.PASS
    assert cx.judge(RUNS["dcc"], PASSIVES_LOW, figures, known)[0] == cx.MISS


def test_a_tail_bias_miss_falls_on_the_bias_and_not_on_the_duty_blocks():
    run = RUNS["dcc"]
    figures = DCC_FIGURES | BIAS_FIGURES | {"amp_margin_mv": 30.0}
    status, judged = cx.judge(run, PASSIVES_LOW, figures, BIASED_ROWS)
    result = cx.Result(run, PASSIVES_LOW, status, figures, judged, "")
    assert status == cx.MISS
    assert result.block_status("bias_dac") == cx.MISS
    assert result.block_status("dcc_trim") == result.block_status("duty_det") == cx.PASS


def test_the_page_has_a_section_for_each_wire_scale(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "OUT", tmp_path / "build" / "crossings")
    estimate = result("model", PASSIVES_LOW, cx.PASS, MODEL_FIGURES)
    doubled = cx.Result(RUNS["model"], PASSIVES_LOW_W2, cx.PASS, MODEL_FIGURES | {"ring_fmax_ghz": 3.1},
                        cx.judge(RUNS["model"], PASSIVES_LOW_W2, MODEL_FIGURES | {"ring_fmax_ghz": 3.1}, ROWS)[1], "")
    ring = cx.Result(RUNS["ring_band0"], SLOW_COLD_W2, cx.TOOL, {}, [], "", "refused")
    doc = tmp_path / "crossings.md"
    cx.write_doc([estimate, doubled, ring], ROWS, path=doc)
    text = doc.read_text()
    first = text.index("### Wire loads at their estimate (wscale 1)")
    second = text.index("### Wire loads doubled (wscale 2)")
    assert first < second
    assert "| band_bank | not run | not run | pass | not run |" in text[first:second]
    assert "| band_bank | tool | not run | pass | not run |" in text[second:]
    assert "row range_high_w2: ring_fmax_ghz at least 3.2 GHz (stretch, not gating)" in text[second:]
    assert "| row range_high_w2, row of the specification (stretch, not gating) |" in text
    assert "| not judged |" in text
    assert "row stage_gain" not in text
    cx.write_doc([estimate], BIASED_ROWS, path=doc)
    assert "row stage_gain: stage_gain at least 2" in doc.read_text()
