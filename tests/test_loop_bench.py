import json
import pathlib
import re
import subprocess

import numpy as np
import pytest

from mdll import loop_bench, model

TARGET_PERIOD = 1 / loop_bench.TARGET_HZ


def test_bisection_finds_the_slowest_code_that_reaches_the_target():
    def falling(code):
        return loop_bench.TARGET_HZ * (1.2 - 0.01 * code)

    assert loop_bench.slowest_reaching(falling, 7) == 20
    assert loop_bench.slowest_reaching(lambda code: 0.0, 7) == 0
    assert loop_bench.slowest_reaching(lambda code: 2 * loop_bench.TARGET_HZ, 5) == 31


def linear_ring(lock_code, step_s):
    runs = []

    def frequency(code):
        runs.append(code)
        return 1 / (TARGET_PERIOD + step_s * (code - lock_code))

    return frequency, runs


@pytest.mark.parametrize("lock_code", [3.3, 41.7, 88.25, 120.6])
def test_fine_search_lands_on_a_linear_ring_in_a_few_runs(lock_code):
    frequency, runs = linear_ring(lock_code, 0.25e-12)
    code, step = loop_bench.fine_for_target(frequency)
    assert code == pytest.approx(lock_code, abs=1e-6)
    assert step == pytest.approx(0.25e-12, rel=1e-6)
    assert len(runs) <= loop_bench.FINE_RUNS


def test_fine_search_follows_a_curved_ring_to_within_a_code():
    def frequency(code):
        return loop_bench.TARGET_HZ * (1.12 - 0.002 * code - 4e-6 * code ** 2)

    lock_code = (-0.002 + np.sqrt(0.002 ** 2 + 4 * 4e-6 * 0.12)) / (2 * 4e-6)
    code, step = loop_bench.fine_for_target(frequency)
    assert code == pytest.approx(lock_code, abs=0.5)
    assert step > 0


def test_fine_search_refuses_a_target_outside_the_band_and_a_reversed_ring():
    frequency, _ = linear_ring(150, 0.25e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.fine_for_target(frequency)
    frequency, _ = linear_ring(60, -0.25e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.fine_for_target(frequency)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.fine_for_target(lambda code: 0.0)


class FakeCorner:
    name, wscale, vdd = "tt", 1.0, 0.7


def test_model_parameters_put_the_lock_code_on_the_target_period():
    found = {"reload_error_ps": -5.5, "window_open_ps": 40.0, "window_close_ps": 60.0}
    params = loop_bench.model_params(FakeCorner(), 8, 90, 0.3e-12, found, 0.15)
    checked = model.check_params(params)
    assert checked["reload_carry"] == 0.15
    assert model.ring_period_ps(checked, 8, 90) == pytest.approx(TARGET_PERIOD * 1e12, abs=1e-6)
    assert model.ring_period_ps(checked, 8, 91) - model.ring_period_ps(checked, 8, 90) == pytest.approx(0.3, rel=1e-6)
    assert params["reload_error_ps"] == -5.5 and params["detector_offset_ps"] == 0.0


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.Corner()


def test_source_edges_follow_the_reference_period():
    assert loop_bench.source_edge_s(0) == pytest.approx(0.5e-9)
    assert loop_bench.source_edge_s(4) - loop_bench.source_edge_s(3) == pytest.approx(2.5e-9)


def option_lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith((".option", ".tran"))]


class NamedCorner:
    def __init__(self, name, whole=False):
        self.name, self.whole, self.vdd = name, whole, 0.7


def test_ring_runs_and_the_loop_deck_integrate_alike():
    ring, loop = option_lines(loop_bench.RING_DECK), option_lines(loop_bench.LOOP_DECK)
    assert not [line for line in ring if "method" in line]
    whole = loop_bench.method_line(NamedCorner("tt", whole=True))
    assert [line for line in loop if "method" in line] == [whole] == [".option method=gear maxord=1"]
    assert ring[-1].split()[1] == "{ring_step}" and loop[-1].split()[1] == "2p"
    assert loop_bench.ring_step(NamedCorner("tt", whole=True)) == 2e-12


def test_ring_runs_keep_2_ps_at_ff():
    assert loop_bench.ring_step(NamedCorner("tt")) == loop_bench.ring_step(NamedCorner("ss")) == 5e-12
    assert loop_bench.ring_step(NamedCorner("ff")) == 2e-12


def test_ring_runs_and_the_locked_run_integrate_alike():
    locked = option_lines(loop_bench.LOCKED_DECK)
    assert not [line for line in locked if "method" in line]
    assert loop_bench.method_line(NamedCorner("tt")) == ".option method=trap"
    assert loop_bench.method_line(NamedCorner("ss")) == ".option method=trap"
    assert loop_bench.method_line(NamedCorner("ff")) == ".option method=trap"


def vectors(text, name):
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_loop_deck_vectors_match_the_logic_wrapper():
    deck = loop_bench.LOOP_DECK.read_text()
    wrapper = (loop_bench.ROOT / "rtl" / "mdll_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]", wrapper)]
    inputs, outputs = vectors(deck, "Alogic")
    assert [len(inputs), len(outputs)] == widths
    to_logic = vectors(deck, "Atologic")
    from_logic = vectors(deck, "Afromlogic")
    assert to_logic[1] == inputs and from_logic[0] == outputs


def synthetic_loop(error_s, drift_s=0.0, lock_from=4, code=90, vdd=0.7):
    """Waveforms of a locked loop: REF edges every 2.5 ns from 1.5 ns, the ring's eighth edge error_s
    after each (plus drift_s more every cycle), SEL from 40 ps before to 90 ps after it."""
    time = np.arange(0, 60e-9, 1e-12)
    ref_period, ring_period = 2.5e-9, 2.5e-9 / 8
    first_ref = 1.5e-9
    cycle = np.floor((time - first_ref + ref_period / 2) / ref_period)
    offset = error_s + drift_s * np.clip(cycle, 0, None)
    ring_phase = time - first_ref - offset
    eighth = first_ref + cycle * ref_period + offset
    sel = vdd * np.clip(np.minimum((time - eighth + 40e-12) / 10e-12, (eighth + 90e-12 - time) / 10e-12) + 0.5, 0, 1)
    wave = {
        "time": time,
        "refd": np.sin(2 * np.pi * (time - first_ref) / ref_period),
        "fbd": np.sin(2 * np.pi * ring_phase / ring_period),
        "first": np.sin(2 * np.pi * ring_phase / ring_period),
        "v(ckoutp)": vdd / 2 * (1 + np.sin(2 * np.pi * ring_phase / ring_period)),
        "v(force)": np.where(time < 1e-9, vdd, 0.0),
        "v(lock)": np.where(time > first_ref + (lock_from - 0.5) * ref_period, vdd, 0.0),
        "v(xcore.sel)": sel,
        "supply": np.full(time.size, -2e-3),
    }
    for bit in range(loop_bench.FINE_BITS):
        wave[f"v(f{bit})"] = np.full(time.size, vdd * (1 - (code >> bit & 1)))
    return wave


STEP_S = 1.5e-9 + 12 * 2.5e-9 - 0.1e-9


def test_loop_figures_of_a_known_locked_loop():
    found, record = loop_bench.figures(synthetic_loop(-5e-12), 0.7, STEP_S)
    assert found["locked"] == 1
    assert found["lock_cycle"] == 4
    assert found["reload_error_ps"] == pytest.approx(-5.0, abs=0.05)
    assert found["window_open_ps"] == pytest.approx(40.0, abs=0.1)
    assert found["window_close_ps"] == pytest.approx(90.0, abs=0.1)
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert found["fine_locked"] == 90
    assert found["spur_dbc"] < -60
    assert record["step_index"] == 12
    assert record["ref_edge_s"].size == 12 + loop_bench.STEP_CYCLES


def test_loop_figures_read_a_late_ring_as_positive_and_a_drift_as_unlocked():
    found, _ = loop_bench.figures(synthetic_loop(7e-12), 0.7, STEP_S)
    assert found["reload_error_ps"] == pytest.approx(7.0, abs=0.05) and found["locked"] == 1
    found, _ = loop_bench.figures(synthetic_loop(-5e-12, drift_s=-1.5e-12), 0.7, STEP_S)
    assert found["locked"] == 0
    found, _ = loop_bench.figures(synthetic_loop(-5e-12, lock_from=7), 0.7, STEP_S)
    assert found["locked"] == 0 and found["lock_cycle"] == 7


def test_loop_figures_refuse_a_run_too_short_or_never_released():
    wave = synthetic_loop(-5e-12)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.figures(wave, 0.7, STEP_S + 20 * 2.5e-9)
    wave["v(force)"] = np.full(wave["time"].size, 0.7)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.figures(wave, 0.7, STEP_S)


def test_standin_file_is_cut_to_the_named_blocks():
    text = loop_bench.standin_text(["bbpd", "div8"])
    assert ".subckt bbpd CK D SEL EARLY MISS PASSED VDD VSS" in text and ".subckt div8 " in text
    assert ".subckt ring_stage" not in text and ".model stand_dac" in text
    with pytest.raises(loop_bench.BenchError):
        loop_bench.standin_text(["nokit_block"])


# Delays of the synthetic run's places after the ring's eighth edge
PLACE_DELAYS = {"first": 40e-12, "tap": 80e-12, "v(ckoutp)": 210e-12}


def synthetic_locked(errors=(-1e-12, 1e-12, 1e-12), codes=(45, 46, 46), step_s=20e-12, early_wrong=False,
                     drop_sel=None, vdd=0.7, swing_s=0.0, patterns=None):
    """Waveforms of a run started in lock: FORCE released at 1 ns, REF edges every 2.5 ns from
    1.5 ns (edge 0 the launch), the ring relaunched by each REF edge. Its eighth edge lands
    errors[0] after REF up to edge 6, errors[1] up to edge 10 and errors[2] after, and the fine
    lines hold codes[0], then codes[1] from 0.3 ns after edge 5 and codes[2] from 0.3 ns after
    edge 9. REF edge 14 moves late by step_s, and EARLY follows the error's sign (or the wrong
    one). SEL runs from 40 ps before to 90 ps after each eighth edge. Stage 1, the tap and CKOUTP
    follow the ring by PLACE_DELAYS, so period 1 of each row starts at the reload. With swing_s,
    the ring periods up to edge 6 swing by that much about their mean, the first four of a cycle
    long and the last four short. patterns maps a vector to the eight period deviations it takes
    from edge 7 on. TAIL ripples by 2 mV peak to peak in cycle 11 and 4 mV in cycle 12."""
    step_cycle = loop_bench.STEP_EDGE - 1
    ref_period, ring_period = 2.5e-9, 2.5e-9 / 8
    time = np.arange(0, 1.5e-9 + (step_cycle + 3) * ref_period, 1e-12)
    first_ref = 1.5e-9

    def by_edge(edge, values):
        return np.where(edge < 7, values[0], np.where(edge < 11, values[1], values[2]))

    # cycle boundaries at a peak of the ring's sine, so a phase jump there adds no crossing
    cycle = np.floor((time - first_ref + ref_period / 2 - ring_period / 4) / ref_period)
    moved = np.where(cycle >= step_cycle, step_s, 0.0)
    launched = np.where(cycle > step_cycle, step_s, 0.0)
    error = by_edge(cycle, errors)
    since_ref = time - first_ref - error - launched
    # +swing over the first four ring periods after the reload and -swing over the last four
    position = np.mod(since_ref, ref_period) / ring_period
    wobble = np.where(since_ref < 7 * ref_period, swing_s, 0.0) * np.minimum(position, 8 - position)
    ring_phase = since_ref - wobble

    def ring(vector):
        if vector not in (patterns or {}):
            return np.sin(2 * np.pi * ring_phase / ring_period)
        marks = np.arange(9) * ring_period
        edges = marks + np.concatenate(([0.0], np.cumsum(patterns[vector])))
        into = np.mod(since_ref, ref_period)
        patterned = since_ref - into + np.interp(into, edges, marks)
        return np.sin(2 * np.pi * np.where(since_ref < 7 * ref_period, ring_phase, patterned) / ring_period)

    def delayed(vector):
        return np.interp(time - PLACE_DELAYS[vector], time, ring(vector))

    eighth = first_ref + cycle * ref_period + error + launched
    sel = vdd * np.clip(np.minimum((time - eighth + 40e-12) / 10e-12, (eighth + 90e-12 - time) / 10e-12) + 0.5, 0, 1)
    if drop_sel is not None:
        sel[cycle == drop_sel] = 0.0
    ref_time = time - first_ref - moved
    cycle_of_ref = np.floor((time - first_ref) / ref_period)
    decision = np.floor((time - first_ref) / ref_period)
    error_at = by_edge(decision, errors)
    error_at = np.where(decision == step_cycle, error_at - step_s, error_at)
    early = (error_at < 0) != early_wrong
    code = np.where(time < first_ref + 5 * ref_period + 0.3e-9, codes[0],
                    np.where(time < first_ref + 9 * ref_period + 0.3e-9, codes[1], codes[2]))
    wave = {
        "time": time,
        "refd": np.sin(2 * np.pi * ref_time / ref_period),
        "fbd": ring("fbd"),
        "first": delayed("first"),
        "tap": delayed("tap"),
        "v(ckoutp)": vdd / 2 * (1 + delayed("v(ckoutp)")),
        "v(xcore.tail)": 0.3 + np.select([cycle_of_ref == 11, cycle_of_ref == 12], [1e-3, 2e-3])
        * np.sin(2 * np.pi * (time - first_ref) / ring_period),
        "v(force)": np.where(time < 1e-9, vdd, 0.0),
        "v(xcore.sel)": sel,
        "v(early)": np.where(early, vdd, 0.0),
        "v(miss)": np.zeros(time.size),
        "v(passed)": np.zeros(time.size),
        "supply": np.full(time.size, -3e-3),
    }
    for bit in range(loop_bench.FINE_BITS):
        wave[f"v(f{bit})"] = vdd * (1 - (code.astype(int) >> bit & 1))
    for block, amps in BLOCK_CURRENTS.items():
        wave[f"p_{block}"] = np.full(time.size, -amps)
    return wave


# Supply probe currents of the synthetic run, 2.8 mA of its 3 mA
BLOCK_CURRENTS = {"bias": 0.1e-3, "ref_buffer": 0.2e-3, "ring": 1.5e-3, "div8": 0.3e-3, "sel_gen": 0.1e-3,
                  "bbpd": 0.2e-3, "out_buffer": 0.4e-3}


LOCKED_STEP_S = 1.5e-9 + (loop_bench.STEP_EDGE - 1) * 2.5e-9 - 0.1e-9


def test_the_run_holds_three_windows_and_the_step_in_order():
    assert loop_bench.FIRST_WINDOW_EDGE == 4 and loop_bench.STEP_EDGE == 15


def test_locked_figures_of_a_known_run():
    found, record = loop_bench.locked_figures(synthetic_locked(), 0.7, LOCKED_STEP_S, probed=True)
    assert found["count_ok"] == 1 and found["sign_ok"] == 1 and found["step_vote_early"] == 1
    assert found["bracket_ok"] == 1
    assert (found["fine_first"], found["fine_a"], found["fine_b"], found["fine_held"]) == (45, 45, 46, 46)
    assert (found["early_votes_1"], found["early_votes_2"], found["early_votes_3"]) == (3, 0, 0)
    assert found["reload_error_a_ps"] == pytest.approx(-1.0, abs=0.05)
    assert found["reload_error_b_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["reload_error_ps"] == pytest.approx(1.0, abs=0.05)
    assert found["window_open_ps"] == pytest.approx(40.0, abs=0.1)
    assert found["window_close_ps"] == pytest.approx(90.0, abs=0.1)
    assert found["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert found["power_ring_mw"] == pytest.approx(1.05, rel=1e-3)
    assert found["power_duty_det_mw"] == pytest.approx(0.14, rel=1e-3)
    assert found["ring_period_b1_ps"] == pytest.approx(312.5, abs=0.05)
    assert record["step_index"] == 14
    errors = record["reload_error_s"] * 1e12
    assert errors[14] == pytest.approx(-19.0, abs=0.05)
    assert errors[15] == pytest.approx(1.0, abs=0.05)
    assert list(record["fb_count"]) == [8] * (record["ref_edge_s"].size - 1)


def test_the_third_window_steps_on_when_the_second_agrees_with_the_first():
    found, _ = loop_bench.locked_figures(synthetic_locked((-3e-12, -1e-12, 1e-12), (45, 46, 47)), 0.7, LOCKED_STEP_S)
    assert found["bracket_ok"] == 1 and (found["fine_a"], found["fine_b"]) == (46, 47)
    assert found["reload_error_a_ps"] == pytest.approx(-1.0, abs=0.05)
    found, _ = loop_bench.locked_figures(synthetic_locked((1e-12, -1e-12, -1e-12), (46, 45, 45)), 0.7, LOCKED_STEP_S)
    assert found["bracket_ok"] == 1 and (found["fine_a"], found["fine_b"]) == (46, 45)


def test_a_window_is_judged_by_its_last_vote():
    # the error still settling after the step to 46 reads late at the first two votes of window 2
    wave = synthetic_locked((-3e-12, -1e-12, 1e-12), (45, 46, 47))
    start, stop = 1.5e-9 + 7 * 2.5e-9, 1.5e-9 + 8.5 * 2.5e-9
    wave["v(early)"][(wave["time"] > start) & (wave["time"] < stop)] = 0.0
    found, _ = loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)
    assert found["early_votes_2"] == 1
    assert found["bracket_ok"] == 1 and (found["fine_a"], found["fine_b"]) == (46, 47)


def test_the_spur_is_the_worse_windows_and_the_periods_show_its_pattern():
    for swing in (0.5e-12, 2e-12):
        found, _ = loop_bench.locked_figures(synthetic_locked(swing_s=swing), 0.7, LOCKED_STEP_S)
        assert found["spur_a_dbc"] > found["spur_b_dbc"] + 10
        assert found["spur_dbc"] == found["spur_a_dbc"]
        assert found["ring_period_a1_ps"] == pytest.approx(312.5 + swing * 1e12, abs=0.05)
        assert found["ring_period_a5_ps"] == pytest.approx(312.5 - swing * 1e12, abs=0.05)
        assert sum(found[f"ring_period_a{slot}_ps"] for slot in range(1, 9)) == pytest.approx(2500.0, abs=0.1)
        assert sum(found[f"ring_period_b{slot}_ps"] for slot in range(1, 9)) == pytest.approx(2500.0, abs=0.1)
    swapped, _ = loop_bench.locked_figures(synthetic_locked((1e-12, -1e-12, -1e-12), (46, 45, 45), swing_s=0.5e-12),
                                           0.7, LOCKED_STEP_S)
    assert swapped["bracket_ok"] == 1 and swapped["spur_dbc"] == swapped["spur_a_dbc"]


# Period deviations of window b at stage 1, the tap and CKOUTP, each its own
PLACE_PATTERNS_S = {"first": np.array([-0.7, 0.2, 0.2, -0.2, 0.1, 0.2, 0.2, 0.0]) * 1e-12,
                    "tap": np.array([-1.0, 0.3, 0.2, -0.3, 0.2, 0.2, 0.2, 0.2]) * 1e-12,
                    "v(ckoutp)": np.array([-1.5, 0.2, 0.2, -0.4, 0.3, 0.2, 0.2, 0.8]) * 1e-12}


def test_period_rows_of_a_known_pattern_at_each_place():
    found, _ = loop_bench.locked_figures(synthetic_locked(patterns=PLACE_PATTERNS_S), 0.7, LOCKED_STEP_S)
    for place, vector in (("stage1", "first"), ("tap", "tap"), ("out", "v(ckoutp)")):
        row = [found[f"period_{place}_{slot}_ps"] for slot in range(1, 9)]
        assert row == pytest.approx(PLACE_PATTERNS_S[vector] * 1e12, abs=0.01)
    ring = np.array([found[f"ring_period_b{slot}_ps"] for slot in range(1, 9)])
    out = [found[f"period_out_{slot}_ps"] for slot in range(1, 9)]
    assert out == pytest.approx(ring - ring.mean(), abs=1e-6)
    assert found["tail_ripple_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("place, vector, top", [("stage1", "first", 0.0), ("tap", "tap", 0.0),
                                                 ("out", "v(ckoutp)", 0.7)])
def test_a_place_read_the_wrong_way_round_is_refused(place, vector, top):
    wave = synthetic_locked()
    wave[vector] = top - wave[vector]
    with pytest.raises(loop_bench.BenchError, match=f"the {place} edges"):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_places_out_of_order_are_refused():
    wave = synthetic_locked()
    wave["first"], wave["tap"] = wave["tap"], wave["first"]
    with pytest.raises(loop_bench.BenchError, match="the tap edges"):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_a_doubled_edge_in_window_b_is_refused():
    # a dip to -1 at a peak of the tap in cycle 12 adds a rising edge there
    wave = synthetic_locked()
    time = wave["time"]
    rises = loop_bench.measure.crossings(time, wave["tap"], 0.0, "rise")
    peak = rises[rises > 1.5e-9 + 12 * 2.5e-9][2] + 2.5e-9 / 32
    wave["tap"][np.abs(time - peak) < 3e-12] = -1.0
    with pytest.raises(loop_bench.measure.MeasureError, match=r"\[8, 9\]"):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


@pytest.mark.parametrize("vector", ["first", "tap", "v(xcore.tail)"])
def test_a_vector_missing_for_the_period_rows_fails(vector):
    wave = synthetic_locked()
    del wave[vector]
    with pytest.raises(loop_bench.BenchError, match=re.escape(vector)):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_block_power_keeps_each_probe_apart_and_needs_every_one():
    wave = synthetic_locked()
    wave["p_out_buffer"], wave["p_bbpd"] = wave["p_bbpd"], wave["p_out_buffer"]
    found = loop_bench.block_power_mw(wave, 0.7, 2e-9, 20e-9)
    assert found["power_out_buffer_mw"] == pytest.approx(0.14, rel=1e-3)
    assert found["power_bbpd_mw"] == pytest.approx(0.28, rel=1e-3)
    del wave["p_sel_gen"]
    with pytest.raises(KeyError):
        loop_bench.block_power_mw(wave, 0.7, 2e-9, 20e-9)
    assert "power_ring_mw" not in loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)[0]


def test_probed_core_puts_each_block_on_its_own_probe():
    core = loop_bench.probed_core(loop_bench.CORE.read_text())
    assert core.count("\n.subckt mdll_core ") == 1 and core.rstrip().endswith(".ends")
    for subckt, block in loop_bench.PROBED_BLOCKS.items():
        rail = f"VP_{block.upper()}"
        assert f"Vp{block} {rail} VDD 0" in core
        assert re.search(rf"(?m) {rail} VSS {subckt}$", core)
    assert re.search(r"(?m) VDD VSS duty_det$", core)
    assert len(re.findall(r"(?m) VDD VSS \w+$", core)) == 1


def test_probed_core_needs_every_block_once():
    text = loop_bench.CORE.read_text()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.probed_core(text.replace("VDD VSS bbpd", "VDD VSS nokit_bbpd"))
    twice = text.replace("Xpd CK D SEL", "Xpd2 CK D SEL EARLY2 MISS2 PASSED2 VDD VSS bbpd\nXpd CK D SEL")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.probed_core(twice)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.probed_core(text.replace(".subckt mdll_core ", ".subckt nokit_core "))


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))


def test_the_probe_currents_join_the_run_at_tt_alone(tmp_path):
    write_columns(tmp_path / "loop_locked.dat", ["time", "supply"], [(0, -3e-3), (1e-12, -3e-3)])
    write_columns(tmp_path / "loop_power.dat", ["time", "p_ring"], [(0, -1e-3), (1e-12, -2e-3)])
    typical, fast = NamedCorner("tt"), NamedCorner("ff")
    typical.folder = fast.folder = tmp_path
    wave = loop_bench.read_locked(typical)
    assert list(wave["p_ring"]) == [-1e-3, -2e-3] and list(wave["supply"]) == [-3e-3, -3e-3]
    assert "p_ring" not in loop_bench.read_locked(fast)
    write_columns(tmp_path / "loop_power.dat", ["time", "p_ring"], [(0, -1e-3), (2e-12, -2e-3)])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_locked(typical)
    (tmp_path / "loop_power.dat").unlink()
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.read_locked(typical)


def test_only_the_probed_corners_get_the_probed_core():
    lines = loop_bench.probe_lines(NamedCorner("tt"))
    assert lines[0] == ".param probes=1" and ".subckt mdll_core" in lines[1]
    assert lines[2].split() == [".save"] + [f"i(v.xcore.vp{block})" for block in loop_bench.POWER_BLOCKS]
    assert "v(xcore.vp_ring)=0.7" in lines[3]
    assert loop_bench.probe_lines(NamedCorner("ff")) == [".param probes=0"]


def test_votes_of_the_wrong_sign_fail_the_step_and_the_bracket():
    for errors, codes in (((-3e-12, 3e-12, 3e-12), (45, 46, 46)), ((3e-12, -3e-12, -3e-12), (46, 45, 45))):
        found, _ = loop_bench.locked_figures(synthetic_locked(errors, codes), 0.7, LOCKED_STEP_S)
        assert found["sign_ok"] == 1 and found["bracket_ok"] == 1
        found, _ = loop_bench.locked_figures(synthetic_locked(errors, codes, early_wrong=True), 0.7, LOCKED_STEP_S)
        assert found["sign_ok"] == 0 and found["bracket_ok"] == 0
    wave = synthetic_locked()
    wave["v(miss)"][(wave["time"] > 1.5e-9 + 12 * 2.5e-9) & (wave["time"] < 1.5e-9 + 12.5 * 2.5e-9)] = 0.7
    assert loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)[0]["sign_ok"] == 0


def test_the_bracket_needs_neighbouring_codes_on_either_side_of_the_balance():
    all_early, _ = loop_bench.locked_figures(synthetic_locked((-3e-12, -2e-12, -1e-12), (45, 46, 47)), 0.7,
                                             LOCKED_STEP_S)
    assert all_early["bracket_ok"] == 0
    apart, _ = loop_bench.locked_figures(synthetic_locked(codes=(45, 47, 47)), 0.7, LOCKED_STEP_S)
    assert apart["bracket_ok"] == 0


def test_brackets_reads_the_last_votes_in_both_orders():
    assert loop_bench.brackets([-1, -1, 1], [1, 1, -1])
    assert not loop_bench.brackets([-1, -1, -1], [1, 1, 1])
    assert not loop_bench.brackets([1, 1, 1], [1, 1, 1]) and not loop_bench.brackets([1, 1, -1], [-1, -1, -1])
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.brackets([], [-1])


def test_window_votes_count_miss_as_late_and_passed_as_early():
    votes = {"early": np.array([1, 0, 0, 1, 0]), "miss": np.array([0, 0, 0, 1, 0]),
             "passed": np.array([0, 0, 1, 0, 0])}
    assert list(loop_bench.window_votes(votes, slice(1, 5))) == [1, -1, 1, -1]


def test_locked_figures_catch_a_missing_select_pulse_and_a_moving_code():
    found, _ = loop_bench.locked_figures(synthetic_locked(drop_sel=3), 0.7, LOCKED_STEP_S)
    assert found["count_ok"] == 0
    wave = synthetic_locked()
    late = wave["time"] > 1.5e-9 + 12 * 2.5e-9
    for bit in range(loop_bench.FINE_BITS):
        wave[f"v(f{bit})"][late] = 0.7 * (1 - (47 >> bit & 1))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_locked_figures_refuse_a_short_or_never_released_run():
    wave = synthetic_locked()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S + 2 * 2.5e-9)
    wave["v(force)"] = np.full(wave["time"].size, 0.7)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_the_first_window_starts_from_the_free_running_code_by_corner():
    assert loop_bench.locked_code(47.94, "tt") == 48
    assert loop_bench.locked_code(47.94, "ss") == 47
    assert loop_bench.locked_code(47.94, "ff") == 47
    assert loop_bench.locked_code(126.9, "tt") == 127
    assert loop_bench.locked_code(47.94, "tt", 2.0) == 49
    assert loop_bench.locked_code(47.94, "ss", 2.0) == 49
    assert loop_bench.locked_code(47.94, "ff", 2.0) == 47


def test_settle_parameters_put_the_balance_where_the_window_says():
    found = {"reload_error_ps": 1.0, "window_open_ps": 60.0, "window_close_ps": 100.0}
    params = loop_bench.settle_params(FakeCorner(), 8, 45, 0.25e-12, found, 0.0)
    checked = model.check_params(dict(params))
    # 1 ps late at 2 ps a code: the balance is half a code fast of the held code
    assert model.ref_fine_code(checked, 8, 400.0) == pytest.approx(44.5, abs=1e-6)
    errors = loop_bench.model_open_step(checked, 8, 45, loop_bench.STEP_EDGE)
    assert errors[0] == pytest.approx(1.0 - 20.0, abs=1e-6)
    assert errors[1:] == pytest.approx(1.0, abs=1e-6)
    found["reload_error_ps"] = -1.0
    checked = model.check_params(loop_bench.settle_params(FakeCorner(), 8, 45, 0.25e-12, found, 0.0))
    assert model.ref_fine_code(checked, 8, 400.0) == pytest.approx(45.5, abs=1e-6)


def test_settle_parameters_carry_the_case_files_share_of_the_step():
    # with a carry of 0.2 the window's 1 ps needs 1.2 ps of the ring's own error, 0.6 codes
    found = {"reload_error_ps": 1.0, "window_open_ps": 60.0, "window_close_ps": 100.0}
    checked = model.check_params(loop_bench.settle_params(FakeCorner(), 8, 45, 0.25e-12, found, 0.2))
    assert checked["reload_carry"] == 0.2
    assert model.ref_fine_code(checked, 8, 400.0) == pytest.approx(44.4, abs=1e-6)
    cycles = 60
    edges = model.ref_edges_ps(400.0, cycles, model.phase_step_ps(cycles, cycles - 3, 20.0))
    errors = [edge.error_ps for edge in model.run_open(checked, edges, 8, 45)]
    assert errors[-4] == pytest.approx(1.0, abs=1e-6)
    assert errors[-3] == pytest.approx(1.0 - 20.0, abs=1e-6)
    assert errors[-2] == pytest.approx(1.0 + 0.2 * 20.0, abs=1e-6)


def test_model_open_step_follows_the_step_edge():
    found = {"reload_error_ps": 0.0, "window_open_ps": 60.0, "window_close_ps": 100.0}
    params = model.check_params(loop_bench.model_params(FakeCorner(), 8, 60, 0.25e-12, found, 0.0))
    errors = loop_bench.model_open_step(params, 8, 60, loop_bench.STEP_EDGE)
    assert errors.size == loop_bench.LOCKED_STEP_CYCLES
    assert errors[0] == pytest.approx(-20.0, abs=1e-6) and errors[2] == pytest.approx(0.0, abs=1e-6)


def locked_attempts(monkeypatch, stalls, name="tt", message="Timestep too small"):
    """The integrations that run_locked asks for when its first `stalls` runs stall."""
    written, runs = [], []
    monkeypatch.setattr(loop_bench, "bias_point", lambda corner: ".ic v(xcore.tail)=0.5")
    monkeypatch.setattr(loop_bench, "write_include", lambda corner, name, lines: written.append(lines[-2:]))
    monkeypatch.setattr(loop_bench, "read_locked", lambda corner: "wave")

    def ngspice(corner, deck, name):
        runs.append(name)
        if len(runs) <= stalls:
            raise loop_bench.BenchError(message)
        return "run_complete"

    monkeypatch.setattr(loop_bench, "ngspice", ngspice)
    corner = NamedCorner(name)
    corner.folder = pathlib.Path("run")
    found = loop_bench.run_locked(corner, 20, 34)
    return written, found


def test_a_stall_is_kept_in_its_log_and_not_printed(monkeypatch, tmp_path, capsys):
    written = []
    monkeypatch.setattr(loop_bench, "bias_point", lambda corner: ".ic v(xcore.tail)=0.5")
    monkeypatch.setattr(loop_bench, "write_include", lambda corner, name, lines: written.append(lines[-2:]))
    monkeypatch.setattr(loop_bench, "read_locked", lambda corner: "wave")

    def ngspice(corner, deck, name):
        (tmp_path / "loop_locked.log").write_text(f"run {len(written)}\n")
        if len(written) == 1:
            raise loop_bench.BenchError("ngspice failed in loop_locked (exit 1): ['Timestep too small']")
        return "run_complete"

    monkeypatch.setattr(loop_bench, "ngspice", ngspice)
    corner = NamedCorner("tt")
    corner.folder = tmp_path
    assert loop_bench.run_locked(corner, 20, 34)[2] == 1
    assert (tmp_path / "loop_locked_stalled1.log").read_text() == "run 1\n"
    assert (tmp_path / "loop_locked.log").read_text() == "run 2\n"
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err == ""


def test_a_stalled_locked_run_runs_again_at_shorter_steps(monkeypatch):
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 0)
    assert written == [[".param locked_step=2p", ".option method=trap chgtol=1e-16"]] and fallback == 0
    assert step_s == pytest.approx(loop_bench.source_edge_s(loop_bench.STEP_EDGE))
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 1)
    assert written[-1] == [".param locked_step=1.8p", ".option method=trap"] and fallback == 1
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 2)
    assert written[-1] == [".param locked_step=1p", ".option method=gear maxord=1"] and fallback == 2
    with pytest.raises(loop_bench.BenchError):
        locked_attempts(monkeypatch, 3)
    written, _ = locked_attempts(monkeypatch, 0, name="ss")
    assert written == [[".param locked_step=2p", ".option method=trap"]]


def test_the_ring_runs_leave_out_the_locked_runs_chgtol():
    assert loop_bench.method_line(NamedCorner("tt")) == ".option method=trap"


def test_at_ff_the_locked_run_starts_at_1_5_ps(monkeypatch):
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 0, "ff")
    assert written == [[".param locked_step=1.5p", ".option method=trap chgtol=1e-16"]] and fallback == 0
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 1, "ff")
    assert written[-1] == [".param locked_step=1p", ".option method=trap"] and fallback == 1
    written, (wave, step_s, fallback) = locked_attempts(monkeypatch, 2, "ff")
    assert written[-1] == [".param locked_step=1p", ".option method=gear maxord=1"] and fallback == 2
    with pytest.raises(loop_bench.BenchError):
        locked_attempts(monkeypatch, 3, "ff")


def test_a_locked_run_that_fails_otherwise_is_not_run_again(monkeypatch):
    with pytest.raises(loop_bench.BenchError, match="no end mark"):
        locked_attempts(monkeypatch, 1, message="ngspice failed in loop_locked (exit 1): no end mark")


def test_a_stall_ends_the_locked_deck_after_one_transient(tmp_path):
    # the real deck, with a stand-in core that stalls between the first and second window slots
    (tmp_path / "loop_locked.inc").write_text((pathlib.Path(__file__).parent / "cases" / "stall_core.inc").read_text())
    done = subprocess.run(["ngspice", "-b", str(loop_bench.LOCKED_DECK)], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert log.count("Timestep too small") == 1
    assert log.count("now using transient initial conditions") == 1
    assert "window_slot 0" in log and "window_slot 1" not in log
    assert re.search(r"stall: the transient ended at 1\.15\d*E-08 s", log)
    assert "run_complete" not in log


def test_the_locked_deck_runs_to_its_end_without_a_stall(tmp_path):
    # the same stand-in core with its stall moved past the stop: every window slot runs and the
    # end check does not take the last point, within rounding of the stop, for a stall
    text = (pathlib.Path(__file__).parent / "cases" / "stall_core.inc").read_text()
    assert text.count("time > 11.5n") == 1
    (tmp_path / "loop_locked.inc").write_text(text.replace("time > 11.5n", "time > 1"))
    done = subprocess.run(["ngspice", "-b", str(loop_bench.LOCKED_DECK)], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert "Timestep too small" not in log and "stall:" not in log
    assert "window_slot 6" in log
    assert "run_complete" in log


def test_a_fine_line_between_its_levels_is_refused():
    wave = synthetic_locked()
    wave["v(f3)"][:] = 0.35
    with pytest.raises(loop_bench.measure.MeasureError):
        loop_bench.locked_figures(wave, 0.7, LOCKED_STEP_S)


def test_the_decoded_held_code_goes_into_the_settling_job(monkeypatch, tmp_path):
    found, _ = loop_bench.locked_figures(synthetic_locked(), 0.7, LOCKED_STEP_S)
    assert type(found["fine_held"]) is int and found["fine_held"] == 46
    jobs = []

    def simulate(params_path, folder, job_list, name):
        # the real run writes its jobs as JSON
        jobs.append(json.loads(json.dumps(job_list)))
        return [{"trace": [], "lock_cycles": None}]

    monkeypatch.setattr(loop_bench.model_runs, "simulate", simulate)
    corner = NamedCorner("tt")
    corner.folder, corner.wscale = tmp_path, 1.0
    params = loop_bench.settle_params(corner, 20, found["fine_held"], 2.1e-12 / 8, found, 0.1)
    loop_bench.settle_run(corner, params, 20, found["fine_held"] + loop_bench.SETTLE_START)
    assert jobs[0][0]["fine"] == 46 + loop_bench.SETTLE_START


class SlowCorner:
    name, wscale, vdd = "ss", 1.0, 0.7


def test_the_two_run_bench_fails_on_a_missing_case_file_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_bench.bench.model_cases, "CASES", tmp_path)
    monkeypatch.setattr(loop_bench, "find_codes", lambda corner: pytest.fail("a ring run started"))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.two_runs(SlowCorner())
