import json
import math

import numpy as np
import pytest

from mdll import bench, measure, model, model_cases
from mdll import bias_start as start

STEP = 1e-12
FINAL = 0.4
TAU = 3e-9
REF_DELAY = 0.1e-9


def start_wave(errors_ps=(2.0, 2.0, 2.0), ring_ps=312.5, bumps=(), cycles=start.SETTLE_CYCLES):
    """A run as the deck writes it: EN at its source time, TAIL rising from it with one time constant,
    REF at the mux 0.1 ns after each source edge, and FB a sine whose rising crossings come errors_ps
    after the REF crossings of the reloads. bumps adds (time, height) triangles of 0.2 ns to TAIL."""
    times = start.schedule(settle_cycles=cycles)
    time = np.arange(0, times["stop"], STEP)
    period = 1 / start.REF_HZ
    first = start.REF_START + REF_DELAY
    refd = np.sin(2 * math.pi * (time - first) / period)

    fbd = np.sin(2 * math.pi * (time - first) / (ring_ps * 1e-12))
    references = first + period * np.arange(1, 40)
    for reload, error in enumerate(errors_ps, 1):
        reference = references[references > times["launch"] + period / 2][reload - 1]
        inside = (time > reference - period + 0.2e-9) & (time <= reference + 0.1e-9)
        fbd[inside] = np.sin(2 * math.pi * (time[inside] - reference - error * 1e-12) / (ring_ps * 1e-12))

    enable = times["enable"]
    tail = np.where(time > enable, FINAL * (1 - np.exp(-(time - enable) / TAU)), 0.0)
    for moment, height in bumps:
        tail = tail + height * np.clip(1 - np.abs(time - moment) / 0.1e-9, 0, None)
    # EN passes VDD/2 for a few ps at the start, as the kit buffer does from zero nodes
    en = np.where((time > enable) | ((time > 2e-12) & (time < 5e-12)), 0.7, 0.0)
    wave = {"time": time, "refd": refd, "fbd": fbd, "v(en)": en,
            "v(tail)": tail, "isense": 1e-3 * tail ** 2}
    return wave, times


# settling and levels

def test_settle_time_of_an_exponential_from_below_and_from_above():
    time = np.arange(0, 40e-9, STEP)
    rising = FINAL * (1 - np.exp(-time / TAU))
    assert start.settle_time(time, rising, 0.0, FINAL) == pytest.approx(TAU * math.log(100), abs=2e-12)

    falling = FINAL * (1 + 0.5 * np.exp(-time / TAU))
    assert start.settle_time(time, falling, 0.0, FINAL) == pytest.approx(TAU * math.log(50), abs=2e-12)
    assert start.settle_time(time, falling, 1e-9, FINAL) == pytest.approx(TAU * math.log(50) - 1e-9, abs=2e-12)


def test_a_value_outside_the_band_at_the_end_has_not_settled():
    time = np.arange(0, 3 * TAU, STEP)
    with pytest.raises(measure.MeasureError):
        start.settle_time(time, FINAL * (1 - np.exp(-time / TAU)), 0.0, FINAL)


def test_final_level_is_the_average_over_the_last_span():
    time = np.arange(0, 10e-9, STEP)
    period = 2.5e-9
    value = FINAL + 0.01 * np.sin(2 * math.pi * time / period)
    assert start.final_level(time, value, period) == pytest.approx(FINAL, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        start.final_level(time[:1000], value[:1000], period)


def test_rise_time_and_a_signal_that_never_rises():
    time = np.arange(0, 2e-9, STEP)
    assert start.rise_time(time, np.where(time > 1e-9, 0.7, 0.0), 0.35) == pytest.approx(1e-9, abs=STEP)
    with pytest.raises(measure.MeasureError):
        start.rise_time(time, np.zeros_like(time), 0.35)
    with pytest.raises(measure.MeasureError):
        start.rise_time(time, np.where(time > 1e-9, 0.7, 0.0), 0.35, after=1.5e-9)


# whole run

def test_figures_of_a_known_run():
    wave, times = start_wave(errors_ps=(6.0, -4.0, -3.0))
    found = start.figures(wave, times, 0.7)
    assert found["en_ns"] == pytest.approx(times["enable"] * 1e9, abs=2e-3)

    # TAIL still creeps up over the last REF cycle, whose average is the final value
    period = 1 / start.REF_HZ
    end = times["stop"] - STEP - times["enable"]
    final = FINAL * (1 - TAU / period * (math.exp(-(end - period) / TAU) - math.exp(-end / TAU)))
    assert found["tail_final_mv"] == pytest.approx(final * 1e3, abs=1e-4)
    assert found["tail_settle_ns"] == pytest.approx(-TAU * math.log(1 - 0.99 * final / FINAL) * 1e9, abs=2e-3)
    assert found["tail_overshoot_mv"] == pytest.approx((FINAL * (1 - math.exp(-end / TAU)) - final) * 1e3, abs=1e-4)

    # the release lies eight cycles after EN
    release = FINAL * (1 - math.exp(-start.SETTLE_CYCLES * period / TAU))
    assert found["tail_release_mv"] == pytest.approx((release - final) * 1e3, abs=1e-3)
    assert found["tail_release_pct"] == pytest.approx(100 * (release - final) / final, abs=1e-3)
    current = found["stage_current_release_pct"]
    assert current == pytest.approx(100 * ((release / final) ** 2 - 1), abs=0.01)
    assert current == pytest.approx(2 * found["tail_release_pct"], rel=0.01)

    assert [found[f"reload_error_{index}_ps"] for index in (1, 2, 3)] == pytest.approx([6.0, -4.0, -3.0], abs=0.02)
    assert found["ring_ghz_cycle2"] == pytest.approx(3.2, rel=1e-4)
    assert found["ring_offset_ps"] == pytest.approx(0.0, abs=0.05)


def test_a_slow_ring_reads_eight_long_periods_as_its_offset():
    found = start.figures(*start_wave(ring_ps=313.0), 0.7)
    assert found["ring_ghz_cycle3"] == pytest.approx(1 / 0.313, rel=1e-4)
    assert found["ring_offset_ps"] == pytest.approx(4.0, abs=0.05)


def test_overshoot_is_the_higher_of_two_peaks_in_either_order():
    for bumps in (((20e-9, 0.020), (24e-9, 0.035)), ((20e-9, 0.035), (24e-9, 0.020))):
        wave, times = start_wave(bumps=bumps)
        found = start.figures(wave, times, 0.7)
        peak = max(FINAL * (1 - math.exp(-(moment - times["enable"]) / TAU)) + height for moment, height in bumps)
        final = found["tail_final_mv"] / 1e3
        assert found["tail_overshoot_mv"] == pytest.approx((peak - final) * 1e3, abs=0.05)
        assert found["tail_overshoot_pct"] == pytest.approx(100 * (peak - final) / final, abs=0.02)


def test_a_longer_settle_leaves_tail_closer_at_the_release():
    short = start.figures(*start_wave(), 0.7)
    long = start.figures(*start_wave(cycles=16), 0.7)
    assert abs(long["tail_release_mv"]) < abs(short["tail_release_mv"])


def test_a_missing_vector_fails():
    wave, times = start_wave()
    for name in ("isense", "v(tail)", "fbd"):
        partial = {key: value for key, value in wave.items() if key != name}
        with pytest.raises(measure.MeasureError, match=name.replace("(", r"\(").replace(")", r"\)")):
            start.figures(partial, times, 0.7)


def test_a_run_cut_before_the_third_reload_fails():
    wave, times = start_wave()
    cut = wave["time"] < times["launch"] + 2.2 / start.REF_HZ
    with pytest.raises(measure.MeasureError):
        start.figures({key: value[cut] for key, value in wave.items()}, times, 0.7)


def test_a_ring_that_stops_fails():
    wave, times = start_wave()
    wave["fbd"] = np.where(wave["time"] > times["launch"], -0.1, wave["fbd"])
    with pytest.raises(measure.MeasureError):
        start.figures(wave, times, 0.7)


# schedule

def test_en_and_the_release_come_while_ref_is_low_and_eight_cycles_apart():
    period = 1 / start.REF_HZ
    times = start.schedule()
    for name in ("enable", "release"):
        phase = (times[name] - start.REF_START) % period
        assert period / 2 < phase < period
    assert times["release"] - times["enable"] == pytest.approx(8 * period)
    assert (times["launch"] - start.REF_START) / period == pytest.approx(round((times["launch"] - start.REF_START) / period))
    assert times["stop"] > times["launch"] + 3 * period


# codes

def test_settings_from_the_environment():
    assert start.settings({}) == (8, None)
    assert start.settings({"BIAS_START_CYCLES": "16", "BIAS_START_BAND": "20", "BIAS_START_FINE": "46"}) == (16, (20, 46))
    for bad in ({"BIAS_START_BAND": "20"}, {"BIAS_START_FINE": "46"}, {"BIAS_START_CYCLES": "eight"},
                {"BIAS_START_CYCLES": "0"}, {"BIAS_START_BAND": "x", "BIAS_START_FINE": "1"}):
        with pytest.raises(bench.BenchError):
            start.settings(bad)


def test_the_bench_runs_only_under_signoff(capsys):
    assert start.main({}) == 1
    assert "run this bench through signoff" in capsys.readouterr().err


def params_file(path, netlists):
    fine0 = [4.0 - 0.08 * band for band in range(model.BANDS)]
    record = {"corner": "ss", "wscale": 1.0, "vdd": 0.665,
              "ring_ghz_fine0": fine0, "ring_ghz_fine127": [value - 0.3 for value in fine0],
              "fine_ps_per_code": [None] * model.BANDS, "fine_dnl_lsb": 0.1, "detector_offset_ps": 0.0,
              "reload_error_ps": 0.0, "reload_carry": 0.1, "window_open_ps": 50.0, "window_close_ps": 80.0,
              "source": "test", "netlists": model_cases.netlist_hashes(netlists)}
    path.write_text(json.dumps(record))
    return model.load_params(path)


def test_case_code_puts_eight_ring_periods_within_a_fine_step_of_ref(tmp_path):
    netlists = tmp_path / "analog"
    netlists.mkdir()
    (netlists / "block.sp").write_text("* block\n")
    params = params_file(tmp_path / "model_ss.json", netlists)
    band, fine = start.case_code(tmp_path / "model_ss.json")
    step = (params["period127_ps"][band] - params["period0_ps"][band]) / model.FINE_MAX
    assert abs(model.ring_period_ps(params, band, fine) - 312.5) <= step / 2 + 1e-9


def test_a_stale_case_file_fails(tmp_path):
    netlists = tmp_path / "analog"
    netlists.mkdir()
    (netlists / "block.sp").write_text("* block\n")
    params_file(tmp_path / "model_ss.json", netlists)
    corner = bench.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_WSCALE": "1.0"})
    assert start.pick_code(corner, tmp_path, netlists)[2] == "model_ss.json"

    (netlists / "block.sp").write_text("* block, changed\n")
    with pytest.raises(bench.BenchError, match="block.sp"):
        start.pick_code(corner, tmp_path, netlists)


# runs

def test_the_run_falls_back_along_the_ladder_and_must_reach_its_stop(tmp_path, monkeypatch):
    corner = bench.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "0.735", "SIGNOFF_WSCALE": "1.0"})
    times = start.schedule()
    tried = []

    def run_deck(corner, deck, parameters, tag, stop=times["stop"]):
        tried.append(tag)
        if tag.startswith("trap"):
            raise bench.BenchError("Timestep too small")
        return {"time": np.array([0.0, stop])}

    monkeypatch.setattr(start.model_bench, "run_deck", run_deck)
    _, integration = start.run_start(corner, 20, 46, times)
    assert tried == ["trap_1ps", "gear_1ps"] and integration == ("gear maxord=1", 1e-12)

    monkeypatch.setattr(start.model_bench, "run_deck", lambda *arguments: {"time": np.array([0.0, times["stop"] / 2])})
    with pytest.raises(bench.BenchError, match="ended"):
        start.run_start(corner, 20, 46, times)
