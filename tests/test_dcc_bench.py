import math

import numpy as np
import pytest

from mdll import dcc_bench, measure

PERIOD = 312.5e-12


def square(duty, periods=4, step=1e-12, vdd=0.7, edge=20e-12, delay=50e-12):
    """Trapezoid clock with linear edges whose crossings at VDD/2 give exactly duty."""
    corners_t, corners_v = [0.0], [0.0]
    for index in range(periods):
        rise = delay + index * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.arange(0, delay + periods * PERIOD, step)
    return time, np.interp(time, corners_t, corners_v)


# Duty and mean over whole periods

def test_duty_of_a_known_clock_and_its_complement():
    time, value = square(0.40)
    duty, mean = dcc_bench.duty_and_mean(time, value, 0.35, 0.2e-9, 1.2e-9)
    assert duty == pytest.approx(0.40, abs=1e-3)
    assert mean == pytest.approx(0.40 * 0.7, abs=2e-3)
    duty, mean = dcc_bench.duty_and_mean(time, 0.7 - value, 0.35, 0.2e-9, 1.2e-9)
    assert duty == pytest.approx(0.60, abs=1e-3)
    assert mean == pytest.approx(0.60 * 0.7, abs=2e-3)


def test_duty_does_not_depend_on_where_the_window_starts():
    time, value = square(0.33)
    for start in np.linspace(0.2e-9, 0.5e-9, 7):
        duty, _ = dcc_bench.duty_and_mean(time, value, 0.35, start, start + 0.6e-9)
        assert duty == pytest.approx(0.33, abs=1e-3)


def test_duty_needs_a_whole_period_and_a_clean_waveform():
    time, value = square(0.5)
    with pytest.raises(measure.MeasureError):
        dcc_bench.duty_and_mean(time, value, 0.35, 0.3e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        dcc_bench.duty_and_mean(time, value, 0.35, 0.2e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        dcc_bench.duty_and_mean(time, value, 0.35, 0.0, 0.2e-9)


def test_a_stopped_output_has_a_duty_of_zero_or_one():
    time = np.arange(0, 1.3e-9, 1e-12)
    assert dcc_bench.duty_and_mean(time, np.full_like(time, 0.69), 0.35, 0.2e-9, 1.2e-9) == pytest.approx((1.0, 0.69))
    assert dcc_bench.duty_and_mean(time, np.full_like(time, 0.02), 0.35, 0.2e-9, 1.2e-9) == pytest.approx((0.0, 0.02))


def test_common_mode_over_whole_periods_of_the_clock():
    time, clock = square(0.5)
    value = 0.58 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    assert dcc_bench.common_mode(time, value, clock, 0.35, 0.1e-9, 1.3e-9) == pytest.approx(0.58, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        dcc_bench.common_mode(time, value, clock, 0.35, 0.1e-9, 0.3e-9)


def test_period_of_a_known_clock():
    time, value = square(0.5)
    assert dcc_bench.period(time, value, 0.35, 0.1e-9, 1.3e-9) == pytest.approx(PERIOD, rel=1e-3)


# Band from two probe runs

def test_band_for_the_target_from_two_probes():
    def hertz(band):
        return 1 / (250e-12 + 10e-12 * band)

    probes = [(4, hertz(4)), (12, hertz(12))]
    assert dcc_bench.band_for(hertz(7), probes) == 7
    assert dcc_bench.band_for(hertz(7), probes[::-1]) == 7
    assert dcc_bench.band_for(1e12, probes) == 0
    assert dcc_bench.band_for(1e6, probes) == 31
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.band_for(3.2e9, [(4, hertz(12)), (12, hertz(4))])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.band_for(3.2e9, [(4, 0.0), (12, hertz(12))])


# Interpolation over the DCC codes

def test_interpolation_between_the_measured_codes():
    values = dcc_bench.interpolate([0, 8, 16, 24, 31], [0.0, 8.0, 16.0, 32.0, 46.0])
    assert values.shape == (32,)
    assert values[4] == pytest.approx(4.0)
    assert values[20] == pytest.approx(24.0)
    assert values[31] == pytest.approx(46.0)


def test_interpolation_refuses_bad_codes_and_values():
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.interpolate([0, 16, 8, 31], [0, 1, 2, 3])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.interpolate([4, 16, 31], [0, 1, 2])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.interpolate([0, 16, 31], [0, math.nan, 2])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.interpolate([0, 31], [0, 1, 2])


# Trip point search

def comparator(trip, sense):
    return lambda level: int(sense * (level - trip) > 0)


@pytest.mark.parametrize("trip, sense", [(-0.0113, 1), (0.0071, 1), (0.0071, -1), (-0.0307, -1)])
def test_trip_search_finds_a_known_trip_and_sense(trip, sense):
    decide = comparator(trip, sense)
    levels = [-0.048, -0.016, 0.016, 0.048]
    bracket = dcc_bench.first_bracket(levels, [decide(level) for level in levels])
    for _ in range(2):
        levels = dcc_bench.trip_levels(bracket[0], bracket[1], 4)
        bracket = dcc_bench.narrow(bracket, levels, [decide(level) for level in levels])
    assert bracket[2] == sense
    assert bracket[0] <= trip <= bracket[1]
    assert bracket[1] - bracket[0] == pytest.approx(0.096 / 75)


def test_trip_search_refuses_a_trip_outside_the_range_or_a_second_flip():
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.first_bracket([-0.048, -0.016, 0.016, 0.048], [1, 1, 1, 1])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.first_bracket([-0.048, -0.016, 0.016, 0.048], [0, 1, 0, 1])
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.narrow((-0.016, 0.016, 1), [-0.01, 0.0, 0.01], [1, 0, 1])


def test_decisions_are_read_from_the_log_and_a_missing_one_fails():
    lines = [f"high{chop}{index} = {0.7 if index > 2 else 1e-6}" for chop in (0, 1) for index in range(1, 5)]
    assert dcc_bench.read_decisions("\n".join(lines), 0.7) == [[0, 0, 1, 1], [0, 0, 1, 1]]
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_decisions("\n".join(lines[1:]), 0.7)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_decisions("\n".join(lines).replace("high13 = 0.7", "high13 = 0.35"), 0.7)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_decisions("\n".join(lines).replace("high13 = 0.7", "high13 = nonsense"), 0.7)


# HIGH tables and trip codes

def test_high_table_follows_the_sense_of_each_chop_state():
    differences = np.linspace(-0.1, 0.1, 32)
    low = dcc_bench.high_table(differences, 0.01, 1)
    high = dcc_bench.high_table(differences, -0.01, -1)
    assert low[:16] == [0] * 16 and low[-1] == 1
    assert high[0] == 1 and high[-1] == 0
    assert dcc_bench.trip_code(low, 1) == 17
    assert dcc_bench.trip_code(high, 0) == 13
    assert dcc_bench.trip_code([1] * 32, 1) == -1


# Worst over seeds and outputs

def test_worst_picks_the_extremes_in_either_order():
    assert dcc_bench.worst({1: (49.0, 51.5), 2: (50.2, 48.7)}) == (48.7, 51.5)
    assert dcc_bench.worst({2: (50.2, 48.7), 1: (49.0, 51.5)}) == (48.7, 51.5)
    assert dcc_bench.worst({1: (51.5, 49.0), 2: (48.7, 50.2)}) == (48.7, 51.5)


def test_worst_refuses_missing_or_garbled_duties():
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.worst({})
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.worst({1: (50.0, math.nan)})
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.worst({1: (50.0,)})


# Mismatch

NETLIST = """.subckt other A VSS
N1 A A VSS VSS nmos_lvt l=20n nfin=2
.ends
.subckt cell A B VDD VSS
N1 A B VSS VSS nmos_lvt l=20n nfin=4 $ comment
N2 B A VDD VDD pmos_lvt l=20n nfin=2 nf=2 m=4
R1 A B {1k*rscale}
.ends cell
"""


def test_seeded_cell_gives_every_device_a_fixed_shift_scaled_by_its_fins():
    text = dcc_bench.seeded_cell(NETLIST, "cell", 3)
    assert text.splitlines()[0] == ".subckt cell_seed3 A B VDD VSS"
    assert text.splitlines()[-1] == ".ends cell_seed3"
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand" in line]
    assert len(shifts) == 2
    assert shifts[0] == pytest.approx(dcc_bench.threshold_shift(3, "cell", "N1", 4))
    assert shifts[1] == pytest.approx(dcc_bench.threshold_shift(3, "cell", "N2", 16))
    assert "R1 A B {1k*rscale}" in text
    assert text == dcc_bench.seeded_cell(NETLIST, "cell", 3)
    assert text != dcc_bench.seeded_cell(NETLIST, "cell", 4)


def test_threshold_shifts_have_the_sigma_of_their_fin_count():
    draws = np.array([dcc_bench.threshold_shift(seed, "cell", "N1", 4) for seed in range(4000)])
    assert np.std(draws) == pytest.approx(15e-3 / 2, rel=0.05)
    assert abs(np.mean(draws)) < 0.5e-3


def test_an_extra_shift_lands_on_the_named_device_only():
    plain = dcc_bench.seeded_cell(NETLIST, "cell", 3)
    shifted = dcc_bench.seeded_cell(NETLIST, "cell", 3, {"N1": 3.0})
    before = [float(line.split("delvtrand=")[1]) for line in plain.splitlines() if "delvtrand" in line]
    after = [float(line.split("delvtrand=")[1]) for line in shifted.splitlines() if "delvtrand" in line]
    assert after[0] - before[0] == pytest.approx(3 * 15e-3 / 2)
    assert after[1] == before[1]
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.seeded_cell(NETLIST, "cell", 3, {"N9": 3.0})


def test_seeding_refuses_a_missing_cell_or_a_device_without_fins():
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.seeded_cell(NETLIST, "nocell", 1)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.seeded_cell(NETLIST.replace("nfin=4", "w=80n"), "cell", 1)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.seeded_cell(NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01"), "cell", 1)


# Code sources and the loop's log

def test_code_sources_carry_the_inverted_bits_in_time_order():
    text = dcc_bench.code_sources({2: [(0.0, 16), (1.0, 1)]}, 0.7)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vd24"] == "Vd24 d24s 0 PWL(0 0.0000 1.0000n 0.0000 1.0200n 0.7000)"
    assert lines["Vd20"] == "Vd20 d20s 0 PWL(0 0.7000 1.0000n 0.7000 1.0200n 0.0000)"
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.code_sources({1: [(0.0, 32)]}, 0.7)


def test_codes_are_read_from_the_testbench_log():
    log = "seed 0 dcc 17 done 1 cycles 431\nseed 1 dcc 5 done 1 cycles 431\ntestbench_complete\n"
    assert dcc_bench.read_codes(log, 2) == ([17, 5], 431)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_codes(log.replace("done 1 cycles 431\nseed 1", "done 0 cycles 431\nseed 1"), 2)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_codes(log, 3)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.read_codes(log.replace("testbench_complete", ""), 2)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(dcc_bench.BenchError):
        dcc_bench.Corner()
