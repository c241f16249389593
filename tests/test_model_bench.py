import math
import os
import stat

import numpy as np
import pytest

from mdll import measure, model_bench as bench


def sine(period, stop, step=1e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * math.pi * time / period + phase)


def two_tone(first, second, switch, stop, step=1e-12):
    """A sine whose period changes at the switch time, phase continuous."""
    time = np.arange(0, stop, step)
    rate = np.where(time < switch, 1 / first, 1 / second)
    phase = 2 * math.pi * np.cumsum(rate) * step + 0.3
    return time, np.sin(phase)


# ring periods

def test_mean_period_of_a_sine_is_its_period_not_half():
    time, value = sine(300e-12, 2e-9)
    assert bench.mean_period(bench.all_crossings(time, value)) == pytest.approx(300e-12, rel=1e-4)


def test_periods_around_a_switch_come_back_in_order():
    time, value = two_tone(300e-12, 330e-12, 1e-9, 2.5e-9)
    before, after = bench.periods_around_switch(time, value, 1e-9)
    assert before == pytest.approx(300e-12, rel=1e-3)
    assert after == pytest.approx(330e-12, rel=1e-3)

    time, value = two_tone(330e-12, 300e-12, 1e-9, 2.5e-9)
    before, after = bench.periods_around_switch(time, value, 1e-9)
    assert (before, after) == (pytest.approx(330e-12, rel=1e-3), pytest.approx(300e-12, rel=1e-3))


def test_a_run_too_short_after_the_switch_fails():
    time, value = two_tone(300e-12, 330e-12, 1e-9, 1.4e-9)
    with pytest.raises(measure.MeasureError):
        bench.periods_around_switch(time, value, 1e-9)
    with pytest.raises(measure.MeasureError):
        bench.mean_period([1e-9, 1.2e-9])


# sweep figures

def bands(spans=0.10, step=0.05, top=3.8):
    """32 bands falling by step GHz, each spanning spans GHz, so adjacent bands overlap by spans - step."""
    fine0 = top - step * np.arange(bench.BANDS)
    return fine0, fine0 - spans


def test_overlap_share_of_evenly_spaced_bands():
    fine0, fine127 = bands(spans=0.10, step=0.05)
    assert bench.band_overlap_pct(fine0, fine127) == pytest.approx(50.0)


def test_overlap_picks_the_worst_joint_inside_the_range_in_either_place():
    fine0, fine127 = bands(spans=0.10, step=0.05)
    outside, inside = fine0.copy(), fine0.copy()
    # the joint of bands 9 and 10 lies above 3.2 GHz, that of bands 19 and 20 inside the range
    outside[10] -= 0.03
    inside[20] -= 0.03
    assert bench.band_overlap_pct(outside, fine127) == pytest.approx(50.0)
    assert bench.band_overlap_pct(inside, fine127) == pytest.approx(20.0)

    # two dips inside the range, of unequal depth, in both orders
    first, second = fine0.copy(), fine0.copy()
    first[16] -= 0.02
    first[22] -= 0.04
    second[16] -= 0.04
    second[22] -= 0.02
    assert bench.band_overlap_pct(first, fine127) == pytest.approx(10.0)
    assert bench.band_overlap_pct(second, fine127) == pytest.approx(10.0)


def test_a_gap_between_bands_gives_a_negative_overlap():
    fine0, fine127 = bands(spans=0.04, step=0.05)
    assert bench.band_overlap_pct(fine0, fine127) == pytest.approx(-25.0)


def test_overlap_refuses_a_short_or_upside_down_sweep():
    fine0, fine127 = bands()
    with pytest.raises(measure.MeasureError):
        bench.band_overlap_pct(fine0[:31], fine127[:31])
    with pytest.raises(measure.MeasureError):
        bench.band_overlap_pct(fine127, fine0)
    with pytest.raises(measure.MeasureError):
        bench.band_overlap_pct(fine0 + 10, fine127 + 10)


def test_carry_ratio_finds_the_largest_and_smallest_carry_in_either_order():
    period = 200.0 + 10.0 * np.arange(bench.BANDS)
    assert bench.carry_ratio(period) == (pytest.approx(1.0), pytest.approx(1.0))

    steps = np.full(bench.BANDS - 1, 10.0)
    steps[7] = 12.0     # carry into bit 3
    steps[15] = 9.0     # carry into bit 4
    large, small = bench.carry_ratio(np.concatenate([[200.0], 200.0 + np.cumsum(steps)]))
    assert (large, small) == (pytest.approx(1.2), pytest.approx(0.9))

    steps[7], steps[15] = 9.0, 12.0
    large, small = bench.carry_ratio(np.concatenate([[200.0], 200.0 + np.cumsum(steps)]))
    assert (large, small) == (pytest.approx(1.2), pytest.approx(0.9))


def test_carry_ratio_refuses_a_band_code_that_speeds_the_ring():
    with pytest.raises(measure.MeasureError):
        bench.carry_ratio(300.0 - np.arange(bench.BANDS))
    with pytest.raises(measure.MeasureError):
        bench.carry_ratio(np.arange(10.0))


def test_faster_bands_finds_a_band_that_speeds_the_ring_at_either_fine_end():
    fine0 = 5.0 - 0.1 * np.arange(bench.BANDS)
    fine127 = fine0 - 0.5
    assert bench.faster_bands(fine0, fine127) == []
    faster = fine0.copy()
    faster[4] = faster[2]          # bit 1 with bit 2's capacitor: band 4 as fast as band 2
    assert bench.faster_bands(faster, fine127) == [4]
    slower = fine127.copy()
    slower[9] = slower[8]          # equal is not slower
    assert bench.faster_bands(fine0, slower) == [9]
    assert bench.faster_bands(faster, slower) == [4, 9]


def test_faster_bands_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        bench.faster_bands(np.arange(10.0), np.arange(10.0))


def test_fine_dnl_of_a_binary_bank():
    ideal = {code: 300.0 + 0.2 * code for code in bench.DNL_CODES}
    dnl, lsb = bench.fine_dnl(ideal)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert lsb == pytest.approx(0.2)

    # the MSB one LSB light: the 63 to 64 step is zero, so the DNL there is -1
    light = {**ideal, 64: 300.0 + 0.2 * 63}
    dnl, lsb = bench.fine_dnl(light)
    assert lsb == pytest.approx(0.2 * 126 / 127)
    assert dnl == pytest.approx(1.0)

    # bit 0 at one and a half times its weight: the 1 to 2 step is half an LSB short
    heavy = {**ideal, 1: 300.3}
    dnl, lsb = bench.fine_dnl(heavy)
    assert lsb == pytest.approx(25.5 / 127)
    assert dnl == pytest.approx(1 - 0.1 / lsb)


def test_fine_dnl_needs_every_bit():
    periods = {code: 300.0 + code for code in bench.DNL_CODES if code != 8}
    with pytest.raises(measure.MeasureError):
        bench.fine_dnl(periods)


def test_code_for_a_target_inside_a_band():
    fine0, fine127 = bands(spans=0.10, step=0.05)
    band, fine = bench.code_for(3.2, fine0, fine127)
    assert fine0[band] >= 3.2 >= fine127[band]
    assert abs(3.2 - (fine0[band] + fine127[band]) / 2) <= 0.025 + 1e-9
    assert 0 <= fine <= bench.FINE_MAX
    assert bench.code_for(9.0, fine0, fine127) == (0, 0)
    assert bench.code_for(0.5, fine0, fine127) == (bench.BANDS - 1, bench.FINE_MAX)


# detector offset

def test_bisection_brackets_the_flip():
    low, high = bench.find_flip(lambda skew: skew > 3.3, -16, 16, 8)
    assert low < 3.3 <= high
    assert high - low == pytest.approx(32 / 256)
    with pytest.raises(measure.MeasureError):
        bench.find_flip(lambda skew: skew < 3.3, -16, 16, 8)
    with pytest.raises(measure.MeasureError):
        bench.find_flip(lambda skew: True, -16, 16, 8)


def edge_wave(edges, stop, names, step=0.5e-12, vdd=0.7):
    """Square waves with 10 ps ramps rising at the given times, one per name."""
    time = np.arange(0, stop, step)
    wave = {"time": time}
    for name, rising in zip(names, edges):
        level = np.zeros_like(time)
        for start, end in rising:
            level += np.clip((time - start) / 10e-12 + 0.5, 0, 1) - np.clip((time - end) / 10e-12 + 0.5, 0, 1)
        wave[name] = level * vdd
    return wave


def test_detector_offset_is_d_minus_ck_at_the_pins_where_early_turns_on(monkeypatch, tmp_path):
    path_ps, flip_ps = 5.0, -1.5          # pins see 5 ps minus the source skew; EARLY on below -1.5 ps

    def fake_run(corner, deck, parameters, tag):
        skew = float(parameters.split()[1].split("=")[1])
        pins = path_ps - skew
        wave = edge_wave([[(0.7e-9, 1.0e-9)], [(0.7e-9 + pins * 1e-12, 1.0e-9)]], 1.0e-9, ["v(ck)", "v(d)"])
        wave["v(early)"] = np.full(wave["time"].size, 0.7 if pins < flip_ps else 0.0)
        return wave

    monkeypatch.setattr(bench, "run_deck", fake_run)
    corner = type("Corner", (), {"vdd": 0.7})()
    assert bench.detector_offset_ps(corner) == pytest.approx(flip_ps, abs=0.1)


@pytest.mark.parametrize("path_ps, flip_ps, runs", [(0.5, 0.3, 8), (0.5, -0.3, 8), (-9.0, 0.4, 11), (9.0, -0.4, 12)])
def test_detector_search_widens_only_when_early_does_not_flip_near_zero(monkeypatch, path_ps, flip_ps, runs):
    asked = []

    def fake_run(corner, deck, parameters, tag):
        skew = float(parameters.split()[1].split("=")[1])
        asked.append(skew)
        pins = path_ps - skew
        wave = edge_wave([[(0.7e-9, 1.0e-9)], [(0.7e-9 + pins * 1e-12, 1.0e-9)]], 1.0e-9, ["v(ck)", "v(d)"])
        wave["v(early)"] = np.full(wave["time"].size, 0.7 if pins < flip_ps else 0.0)
        return wave

    monkeypatch.setattr(bench, "run_deck", fake_run)
    assert bench.detector_offset_ps(type("Corner", (), {"vdd": 0.7})()) == pytest.approx(flip_ps, abs=0.07)
    assert len(asked) == runs


def test_pin_skew_sign_and_missing_edges():
    wave = edge_wave([[(1.0e-9, 1.2e-9)], [(0.996e-9, 1.2e-9)]], 1.5e-9, ["v(ck)", "v(d)"])
    assert bench.pin_skew(wave, 0.35, 0.5e-9) == pytest.approx(-4e-12, abs=0.05e-12)
    wave["v(d)"][:] = 0
    with pytest.raises(measure.MeasureError):
        bench.pin_skew(wave, 0.35, 0.5e-9)


# core runs

def core_wave():
    """One decision: REF at the mux at 3.0 ns, FB eighth edge 10 ps early, SEL rising 30 ps before it and
    falling 160 ps after it, CK and D 55 and 53 ps after their mux crossings, then EARLY high, MISS and PASSED low."""
    wave = edge_wave(
        [[(2.96e-9, 3.15e-9)], [(0.5e-9, 1.75e-9), (3.0e-9, 4.25e-9)],
         [(start, start + 156e-12) for start in 2.99e-9 + 312.5e-12 * np.arange(-2, 3)],
         [(0.555e-9, 1.8e-9), (3.055e-9, 4.3e-9)], [(3.043e-9, 3.2e-9)]],
        4.5e-9, ["v(sel)", "refd_level", "fbd_level", "v(ck)", "v(d)"])
    wave["refd"] = wave.pop("refd_level") - 0.35
    wave["fbd"] = wave.pop("fbd_level") - 0.35
    time = wave["time"]
    wave["v(early)"] = np.where(time > 3.1e-9, 0.7, 0.0)
    wave["v(miss)"] = np.zeros_like(time)
    wave["v(passed)"] = np.where(time > 3.1e-9, 0.0, 0.7)
    return wave


def test_window_and_reload_at_the_decision():
    found = bench.window_and_reload(core_wave(), 0.5e-9, 400e6, 0.35)
    assert found["open_ps"] == pytest.approx(30.0, abs=0.1)
    assert found["close_ps"] == pytest.approx(160.0, abs=0.1)
    assert found["mux_error_ps"] == pytest.approx(-10.0, abs=0.1)
    assert found["pin_skew_ps"] == pytest.approx(-12.0, abs=0.1)


def test_a_window_that_opens_after_the_eighth_edge_reads_negative():
    wave = core_wave()
    wave["v(sel)"][(wave["time"] > 2.9e-9) & (wave["time"] < 3.0e-9)] = 0.0
    found = bench.window_and_reload(wave, 0.5e-9, 400e6, 0.35)
    assert found["open_ps"] == pytest.approx(-10.0, abs=0.5)
    assert found["close_ps"] == pytest.approx(160.0, abs=0.1)


def test_a_window_away_from_the_eighth_edge_is_refused():
    wave = core_wave()
    wave["v(sel)"][:] = 0.0
    wave["v(sel)"][(wave["time"] > 2.5e-9) & (wave["time"] < 2.6e-9)] = 0.7
    with pytest.raises(measure.MeasureError):
        bench.window_and_reload(wave, 0.5e-9, 400e6, 0.35)


def test_votes_are_read_after_the_decision():
    assert bench.votes(core_wave(), 0.5e-9, 400e6, 0.35) == {"early": 1, "miss": 0, "passed": 0}
    with pytest.raises(measure.MeasureError):
        bench.votes(core_wave(), 0.5e-9, 250e6, 0.35)


def step_wave(errors_ps, period=2.5e-9, ring=312.5e-12):
    """REF at the mux every period from 3.0 ns, the ring reloaded at each REF edge, its eighth edge
    the given errors (ps) off the REF edges 1, 2 and 3 after a launch at 0.5 ns."""
    references = 3.0e-9 + period * np.arange(3)
    feedback = [edge for reference, error in zip(references, errors_ps)
                for edge in reference + error * 1e-12 + ring * np.arange(-3, 1)]
    wave = edge_wave([[(reference, reference + period / 2) for reference in np.append(0.5e-9, references)],
                      [(edge, edge + ring / 2) for edge in feedback]], 9.0e-9, ["refd_level", "fbd_level"])
    wave["refd"] = wave.pop("refd_level") - 0.35
    wave["fbd"] = wave.pop("fbd_level") - 0.35
    return wave


def test_mux_errors_at_the_three_edges_in_order():
    errors = bench.mux_errors(step_wave([1.5, -18.0, 4.5]), 0.5e-9, 400e6, 3)
    assert errors == [pytest.approx(1.5, abs=0.05), pytest.approx(-18.0, abs=0.05), pytest.approx(4.5, abs=0.05)]
    with pytest.raises(measure.MeasureError):
        bench.mux_errors(step_wave([1.5, -18.0, 4.5]), 0.5e-9, 400e6, 4)


def test_reload_carry_of_a_known_step():
    # 20 ps step, 0.17 of it carried, on a ring whose errors drift by 1.5 ps a cycle
    assert bench.reload_carry([-19.0, 4.9], [1.0, 1.5]) == pytest.approx(0.17, abs=1e-12)
    assert bench.reload_carry([-19.0, 1.5], [1.0, 1.5]) == 0.0
    assert bench.reload_carry([-16.0, -2.0], [0.0, 0.0], 20.0) == pytest.approx(-0.125)


def test_swapped_errors_read_as_a_step_that_did_not_land():
    # the moved edge and the one after swapped: the step reads 3.4 ps the wrong way, and the share
    # would come out as 1 / 0.17
    with pytest.raises(bench.BenchError):
        bench.reload_carry([4.4, -19.0], [1.0, 1.0])
    with pytest.raises(bench.BenchError):
        bench.reload_carry([1.0, 1.0], [-19.0, 4.4])


@pytest.mark.parametrize("stepped", [[-12.0, 2.0], [-27.0, 2.0], [21.0, 2.0], [1.0, 1.0], [float("nan"), 2.0],
                                     [-19.0], [-19.0, 2.0, 3.0]])
def test_a_step_that_did_not_land_fails(stepped):
    with pytest.raises(bench.BenchError):
        bench.reload_carry(stepped, [1.0, 1.0])


def test_core_schedule_steps_ref_in_its_low_half_before_the_moved_edge():
    schedule = bench.core_schedule(400e6, lock_cycles=bench.LOCK_CYCLES)
    period = 2.5e-9
    moved = schedule["launches"][0] + bench.STEP_EDGE * period
    assert moved - period / 2 < schedule["ref_step_at"] < moved - bench.REF_STEP_PS * 1e-12
    # the three decisions of the lock code come before FORCE rises for the next code
    assert schedule["hold2"] > schedule["launches"][0] + 3.5 * period


def test_core_schedule_releases_force_while_ref_is_low():
    schedule = bench.core_schedule(400e6)
    period = 2.5e-9
    first = bench.REF_START_NS * 1e-9
    launches = schedule["launches"]
    assert launches[0] > bench.FIRST_LAUNCH_NS * 1e-9 - 1e-15
    for launch in launches:
        assert (launch - first) / period == pytest.approx(round((launch - first) / period))
    for release, launch in zip(("release1", "release2", "release3"), launches):
        assert launch - period / 2 < schedule[release] < launch
    # FORCE rises again only after the decision of the code before has been read
    assert schedule["hold2"] > launches[0] + 1.5 * period
    assert schedule["hold3"] > launches[1] + 1.5 * period
    assert schedule["stop"] > launches[2] + 1.5 * period


def test_without_the_step_the_code_pairs_launch_two_cycles_apart():
    plain = bench.core_schedule(400e6)["launches"]
    stepped = bench.core_schedule(400e6, lock_cycles=bench.LOCK_CYCLES)["launches"]
    assert np.diff(plain) == pytest.approx([5e-9, 5e-9])
    assert np.diff(stepped) == pytest.approx([10e-9, 5e-9])
    assert plain[0] == stepped[0]


def test_a_settle_time_on_a_ref_edge_launches_at_that_edge():
    assert bench.core_schedule(400e6, 3.0)["launches"][0] == pytest.approx(3.0e-9)
    assert bench.core_schedule(400e6, 10.5)["launches"][0] == pytest.approx(10.5e-9)
    assert bench.core_schedule(400e6, 10.6)["launches"][0] == pytest.approx(13.0e-9)


RING_LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xbias.enb                          9.92029e-07
xbias.pbias                            0.30276
tail                                  0.507433
xring.o1p                                  0.7
vdd#branch                         -0.00536386

No. of Data Rows : 12
"""


def test_bias_start_reads_the_bias_nodes_and_tail_alone():
    nodes = bench.bias_start(RING_LOG)
    assert nodes == {"xbias.enb": pytest.approx(9.92029e-07), "xbias.pbias": pytest.approx(0.30276),
                     "tail": pytest.approx(0.507433)}


def test_bias_start_refuses_a_log_without_the_solution_or_pbias():
    with pytest.raises(measure.MeasureError):
        bench.bias_start(RING_LOG.replace("Initial Transient Solution", "Initial Solution"))
    with pytest.raises(measure.MeasureError):
        bench.bias_start(RING_LOG.replace("xbias.pbias ", "xbias.other "))
    with pytest.raises(measure.MeasureError):
        bench.bias_start(RING_LOG.replace("0.30276", "nan-ish"))


def test_bias_settled():
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time, "v(tail)": 0.59 * (1 - np.exp(-time / 1e-9))}
    assert bench.bias_settled(wave, 8e-9)
    assert not bench.bias_settled(wave, 2e-9)


# records and failures

def record_inputs():
    corner = type("Corner", (), {"name": "tt", "wscale": 1.0, "vdd": 0.7})()
    sweep = {"fine0": list(3.8 - 0.05 * np.arange(32)), "fine127": list(3.7 - 0.05 * np.arange(32))}
    window = {"open_ps": 40.0, "close_ps": 60.0}
    return corner, sweep, window


def test_params_record_is_complete_and_refuses_garbage():
    corner, sweep, window = record_inputs()
    record = bench.params_record(corner, sweep, [None] * 32, 0.3, -0.5, 1.2, 0.16, window, "command")
    assert len(record["ring_ghz_fine0"]) == 32 and record["detector_offset_ps"] == -0.5
    assert record["reload_carry"] == 0.16
    with pytest.raises(bench.BenchError):
        bench.params_record(corner, sweep, [None] * 31, 0.3, -0.5, 1.2, 0.16, window, "command")
    with pytest.raises(bench.BenchError):
        bench.params_record(corner, sweep, [None] * 32, float("nan"), -0.5, 1.2, 0.16, window, "command")
    with pytest.raises(bench.BenchError):
        bench.params_record(corner, sweep, [None] * 32, 0.3, -0.5, 1.2, float("inf"), window, "command")


def test_the_bench_refuses_to_run_outside_signoff():
    with pytest.raises(bench.BenchError):
        bench.Corner({})


def test_a_run_without_its_end_mark_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Note: no such model'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    corner = bench.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_WSCALE": "1.0"})
    with pytest.raises(bench.BenchError):
        bench.run_deck(corner, "model_ring", ".param band=0\n", "check")


def test_vote_sequence_reads_each_decision_and_refuses_a_short_run():
    time = np.arange(0, 12e-9, 1e-12)
    references = 0.5e-9 + 2.5e-9 * np.arange(5)
    refd = np.sin(2 * math.pi * (time - 0.5e-9) / 2.5e-9 - 1e-9)
    decision = np.searchsorted(references, time)
    wave = {"time": time, "refd": refd,
            "v(early)": np.where(decision % 2 == 1, 0.7, 0.0),
            "v(miss)": np.where(decision == 3, 0.7, 0.0),
            "v(passed)": np.zeros_like(time)}
    found = bench.vote_sequence(wave, 0.5e-9, 400e6, 0.35, 3)
    assert list(found["early"]) == [0, 1, 0]
    assert list(found["miss"]) == [0, 1, 0]
    assert list(found["passed"]) == [0, 0, 0]
    with pytest.raises(measure.MeasureError):
        bench.vote_sequence(wave, 0.5e-9, 400e6, 0.35, 5)


def test_more_crossings_after_the_switch_average_two_periods():
    time, value = two_tone(300e-12, 330e-12, 1e-9, 3e-9)
    before, after = bench.periods_around_switch(time, value, 1e-9, count=5)
    assert (before, after) == (pytest.approx(300e-12, rel=1e-3), pytest.approx(330e-12, rel=1e-3))
    with pytest.raises(measure.MeasureError):
        bench.periods_around_switch(time, value, 1e-9, count=50)



def test_a_detector_run_that_stops_before_the_decision_fails(monkeypatch):
    def fake_run(corner, deck, parameters, tag):
        wave = edge_wave([[(0.8e-9, 1.0e-9)], [(0.8e-9, 1.0e-9)]], 0.85e-9, ["v(ck)", "v(d)"])
        wave["v(early)"] = np.zeros(wave["time"].size)
        return wave

    monkeypatch.setattr(bench, "run_deck", fake_run)
    with pytest.raises(measure.MeasureError):
        bench.detector_offset_ps(type("Corner", (), {"vdd": 0.7})())


# time steps

def stalling(stalls_at):
    """A run that stalls at the given steps, with a log of the steps it was asked for."""
    asked = []

    def attempt(step):
        asked.append(step)
        if step in stalls_at:
            raise bench.BenchError(f"stalled at {step}")
        return step

    return attempt, asked


def test_step_ladder_gives_up_the_long_step_after_two_stalls_in_a_row():
    ladder = bench.StepLadder((5e-12, 2e-12))
    attempt, asked = stalling({5e-12})
    assert [ladder.run(attempt) for _ in range(4)] == [2e-12] * 4
    assert asked == [5e-12, 2e-12, 5e-12, 2e-12, 2e-12, 2e-12]


def test_step_ladder_keeps_the_long_step_after_a_single_stall():
    ladder = bench.StepLadder((5e-12, 2e-12))
    attempt, asked = stalling({5e-12})
    assert ladder.run(attempt) == 2e-12
    attempt, asked = stalling(set())
    assert [ladder.run(attempt) for _ in range(3)] == [5e-12] * 3
    attempt, asked = stalling({5e-12})
    assert ladder.run(attempt) == 2e-12 and asked == [5e-12, 2e-12]
    assert ladder.steps == [5e-12, 2e-12]


def test_step_ladder_fails_when_the_shortest_step_stalls():
    ladder = bench.StepLadder((5e-12, 2e-12))
    attempt, asked = stalling({5e-12, 2e-12})
    with pytest.raises(bench.BenchError):
        ladder.run(attempt)
    assert asked == [5e-12, 2e-12]


def test_initial_solution_reads_every_node_and_stops_at_the_branches():
    nodes = bench.initial_solution(RING_LOG.replace("xring.o1p ", "xring.xs1.n1#di "))
    assert list(nodes) == ["vdd", "xbias.enb", "xbias.pbias", "tail"]
    assert list(bench.initial_solution(RING_LOG)) == ["vdd", "xbias.enb", "xbias.pbias", "tail", "xring.o1p"]
    assert nodes["tail"] == pytest.approx(0.507433)
    with pytest.raises(measure.MeasureError):
        bench.initial_solution(RING_LOG.replace("0.507433", "0.5o7"))
    with pytest.raises(measure.MeasureError):
        bench.initial_solution(RING_LOG.replace("0.507433", "nan"))
    with pytest.raises(measure.MeasureError):
        bench.initial_solution("Doing analysis\nNo. of Data Rows : 12\n")


def test_the_ring_nodeset_holds_each_node_of_the_solution():
    text = bench.reload_measure.nodeset_lines(bench.initial_solution(RING_LOG))
    assert text.splitlines()[1:4] == [".nodeset v(xbias.enb)=9.92029e-07", ".nodeset v(xbias.pbias)=0.30276",
                                      ".nodeset v(tail)=0.507433"]
    assert len(text.splitlines()) == 5


def core_attempts(tmp_path, monkeypatch, name, failing):
    corner = bench.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": name, "SIGNOFF_VDD": "0.7", "SIGNOFF_WSCALE": "1.0"})
    tried = []

    def fake_run(corner, deck, parameters, tag):
        method = parameters.split(".option method=")[1].split("\n")[0]
        step = parameters.split(".param step=")[1].split("\n")[0]
        tried.append((method, step))
        if len(tried) <= failing:
            raise bench.BenchError("Timestep too small")
        time = np.linspace(0, 20e-9, 101)
        return {"time": time, "v(tail)": np.full_like(time, 0.5)}

    monkeypatch.setattr(bench, "run_deck", fake_run)
    bench.run_core(corner, [(8, 40)] * 3, {"tail": 0.5, "xbias.pbias": 0.3})
    return tried


def test_the_core_run_tries_trap_then_backward_euler(tmp_path, monkeypatch):
    assert core_attempts(tmp_path, monkeypatch, "tt", 0) == [("trap", "2e-12")]
    assert core_attempts(tmp_path, monkeypatch, "ss", 2) == [("trap", "2e-12"), ("gear maxord=1", "2e-12"),
                                                             ("gear maxord=1", "1e-12")]
    assert core_attempts(tmp_path, monkeypatch, "ff", 1) == [("trap", "1.5e-12"), ("gear maxord=1", "1e-12")]
    with pytest.raises(bench.BenchError):
        core_attempts(tmp_path, monkeypatch, "ff", 2)


def test_the_ref_step_reaches_the_deck_only_when_asked(tmp_path, monkeypatch):
    corner = bench.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_WSCALE": "1.0"})
    written = []

    def fake_run(corner, deck, parameters, tag):
        written.append(parameters)
        time = np.linspace(0, 30e-9, 101)
        return {"time": time, "v(tail)": np.full_like(time, 0.5)}

    monkeypatch.setattr(bench, "run_deck", fake_run)
    _, plain = bench.run_core(corner, [(8, 40)] * 3, {"tail": 0.5})
    _, stepped = bench.run_core(corner, [(8, 40)] * 3, {"tail": 0.5}, step_ps=20.0)
    assert "ref_step=0p" in written[0] and "ref_step=20p" in written[1]
    assert stepped["hold2"] - plain["hold2"] == pytest.approx(5e-9)


def test_fine_for_follows_the_bit_weights():
    period_at = {0: 300.0, 1: 300.25, 2: 300.5, 4: 301.0, 8: 302.0, 16: 304.0, 32: 308.0, 64: 316.0}
    assert bench.fine_for(310.0, period_at) == 40
    assert bench.fine_for(290.0, period_at) == 0 and bench.fine_for(340.0, period_at) == 127
    # a heavy bit 6 puts 64 above 63 by 5 LSB, so a target nearer 63 takes 63
    heavy = {**period_at, 64: 317.0}
    assert bench.fine_for(316.3, heavy) == 63 and bench.fine_for(316.8, heavy) == 64
    with pytest.raises(measure.MeasureError):
        bench.fine_for(310.0, {0: 300.0, 64: 316.0})


def stopped_bench(monkeypatch, capsys, fine0):
    """Output and status of the bench's main with a given band sweep, past which nothing may run."""
    class Stub:
        name, wscale, vdd = "tt", 1.0, 0.7
    monkeypatch.setattr(bench, "Corner", Stub)
    monkeypatch.setattr(bench, "ring_operating_point", lambda corner: {"tail": 0.5})
    monkeypatch.setattr(bench, "sweep_rings", lambda corner, ladder, nodeset: {"fine0": list(fine0),
                                                                               "fine127": list(fine0 - 0.6)})

    def later(*args, **kwargs):
        raise AssertionError("the bench ran on past the band check")
    monkeypatch.setattr(bench, "sweep_fine", later)
    status = bench.main([])
    return status, capsys.readouterr()


def test_the_bench_stops_after_the_band_figures_when_a_band_speeds_the_ring(monkeypatch, capsys):
    fine0 = 5.0 - 0.1 * np.arange(bench.BANDS)
    fine0[4] = fine0[2]
    status, out = stopped_bench(monkeypatch, capsys, fine0)
    assert status == 0
    assert "band_overlap_pct = " in out.out and "cpu_s = " in out.out and "fine_dnl_lsb" not in out.out
    assert "bands [4]" in out.err


def test_a_monotonic_sweep_goes_on_to_the_fine_runs(monkeypatch, capsys):
    with pytest.raises(AssertionError, match="band check"):
        stopped_bench(monkeypatch, capsys, 5.0 - 0.1 * np.arange(bench.BANDS))
