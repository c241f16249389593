import math

import numpy as np
import pytest

from mdll import measure

PERIOD = 312.5e-12


def square(period, high_fraction, count, step=1e-12, rise=20e-12, delay=0.0):
    """A trapezoid clock from 0 to 1 whose rising edges cross 0.5 at delay + k * period."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time - delay + rise / 2, period)
    high = high_fraction * period
    value = np.clip(np.minimum(phase / rise, (high + rise - phase) / rise), 0, 1)
    return time, value


def test_crossings_find_both_edges_of_a_known_clock():
    time, value = square(PERIOD, 0.4, 6, delay=50e-12)
    rising = measure.crossings(time, value, 0.5, "rise")
    falling = measure.crossings(time, value, 0.5, "fall")
    assert rising == pytest.approx(50e-12 + PERIOD * np.arange(rising.size), abs=0.05e-12)
    assert falling - rising[: falling.size] == pytest.approx(np.full(falling.size, 0.4 * PERIOD), abs=0.05e-12)


def test_crossings_refuse_an_unknown_edge_and_a_short_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [1.0])


def test_reload_error_sign_follows_which_edge_comes_first():
    reference = np.array([1e-9, 3.5e-9])
    early = measure.reload_errors(reference, reference - 3e-12, PERIOD)
    late = measure.reload_errors(reference, reference + 5e-12, PERIOD)
    assert early == pytest.approx([-3e-12, -3e-12])
    assert late == pytest.approx([5e-12, 5e-12])


def test_reload_error_is_nan_where_the_ring_is_still():
    errors = measure.reload_errors([1e-9, 5e-9], [5.002e-9], PERIOD)
    assert math.isnan(errors[0]) and errors[1] == pytest.approx(2e-12)


def test_settle_cycle_counts_from_the_last_excursion():
    assert measure.settle_cycle([9, -8, 1, 2, -1, 0.5], 3) == 2
    assert measure.settle_cycle([1, 2, 9], 3) is None
    assert measure.settle_cycle([np.nan, 1, 1], 3) == 1
    assert measure.settle_cycle([0, -30, -17, -19, -18], 3, center=-18) == 2
    assert measure.settle_cycle([0, -30, -17, -19, -18], 3, center=18) is None


def test_held_lock_needs_lock_and_a_settled_error_in_the_whole_window():
    lock = [0, 0, 1, 1, 1, 1]
    settled = [20, 9, 1, -1, 2, -2]
    assert measure.held_lock(lock, settled, 4, 5)
    assert not measure.held_lock(lock, settled, 5, 5)
    assert not measure.held_lock([1, 1, 1, 1, 0, 1], settled, 4, 5)
    assert not measure.held_lock(lock, [20, 9, 1, -6, 2, -2], 4, 3)
    # a static offset is settled; a ramp of the same size is not
    assert measure.held_lock(lock, [0, 0, -18, -20, -18, -19], 4, 5)
    assert not measure.held_lock(lock, [0, 0, -4, -10, -16, -22], 4, 5)
    assert not measure.held_lock(lock, [0, 0, 1, np.nan, 1, 1], 4, 5)
    with pytest.raises(measure.MeasureError):
        measure.held_lock([1, 1], [0, 0], 4, 5)


def pm_edges(amplitude, ratio=8, cycles=16, offset=0.2e-9):
    index = np.arange(ratio * cycles)
    return offset + index * PERIOD + amplitude * np.cos(2 * math.pi * index / ratio + 0.3)


def test_spur_of_a_known_phase_modulation():
    # A 1 ps peak time error at f/8 is a phase of 2 pi 1/312.5 rad, whose sideband is half of it.
    expected = 20 * math.log10(math.pi * 1e-12 / PERIOD)
    assert measure.spur_dbc(pm_edges(1e-12), 8) == pytest.approx(expected, abs=0.05)
    assert measure.spur_dbc(pm_edges(2e-12), 8) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_ignores_a_tone_at_another_rate_and_a_clean_clock():
    index = np.arange(128)
    other = 0.2e-9 + index * PERIOD + 1e-12 * np.cos(2 * math.pi * index / 4)
    assert measure.spur_dbc(other, 8) < -90
    assert measure.spur_dbc(pm_edges(0.0), 8) < -90


def test_spur_refuses_too_few_or_falling_edges():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(pm_edges(1e-12)[:12], 8)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(pm_edges(1e-12)[::-1], 8)


def test_power_of_a_known_supply_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(time, current, 0.7, 0, 4e-9) == pytest.approx(0.7, rel=1e-3)
    assert measure.power_mw(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1, rel=1e-3)
    assert measure.power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(1.4, rel=1e-2)


def test_power_refuses_a_reversed_current_and_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, np.full(time.size, 1e-3), 0.7, 0, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, np.full(time.size, -1e-3), 0.7, 5e-9, 20e-9)


def test_wrdata_reader_takes_good_files_and_refuses_garbled_ones(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) i(vdd)\n 0 0.1 -1e-3\n 1e-12 0.2 -1e-3\n")
    columns = measure.read_wrdata(good)
    assert columns["v(a)"] == pytest.approx([0.1, 0.2])
    repeated = tmp_path / "repeated.dat"
    repeated.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n 1e-12 0.3\n 2e-12 0.4\n")
    columns = measure.read_wrdata(repeated)
    assert columns["time"] == pytest.approx([0, 1e-12, 2e-12]) and columns["v(a)"] == pytest.approx([0.1, 0.3, 0.4])
    for name, text in (("short.dat", " time v(a)\n 0 0.1\n 1e-12\n"), ("word.dat", " time v(a)\n 0 x\n"),
                       ("empty.dat", ""), ("back.dat", " time v(a)\n 1e-12 0\n 0 1\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.dat")


def test_select_window_of_a_known_pulse():
    eighth = np.array([1e-9, 3.5e-9])
    rises = eighth - 40e-12
    falls = eighth + 90e-12
    opens, closes = measure.select_window(rises, falls, eighth)
    assert opens == pytest.approx(40e-12, abs=1e-15)
    assert closes == pytest.approx(90e-12, abs=1e-15)
    # a swapped rise and fall reads as a different window
    opens, closes = measure.select_window(eighth - 90e-12, eighth + 40e-12, eighth)
    assert (opens, closes) == pytest.approx((90e-12, 40e-12), abs=1e-15)


def test_select_window_takes_the_nearest_edges_about_each_eighth_edge():
    eighth = np.array([1e-9])
    rises = np.array([0.5e-9, 0.97e-9, 1.2e-9])
    falls = np.array([0.9e-9, 1.05e-9, 1.3e-9])
    assert measure.select_window(rises, falls, eighth) == pytest.approx((30e-12, 50e-12), abs=1e-15)


def test_select_window_refuses_a_missing_edge():
    with pytest.raises(measure.MeasureError):
        measure.select_window([1.1e-9], [1.2e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.select_window([0.9e-9], [0.95e-9], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.select_window([0.9e-9], [1.1e-9], [])


def test_model_error_is_the_largest_difference_as_a_share_of_the_step():
    transistors = [-20.0, -15.0, -9.0, -4.0]
    assert measure.model_error_pct([-20.0, -14.0, -9.0, -4.0], transistors, 20) == pytest.approx(5.0)
    assert measure.model_error_pct([-18.0, -15.0, -9.0, -4.0], transistors, 20) == pytest.approx(10.0)
    # worst found in either order and of either sign
    early, late = [-20.0, -15.0, -9.0, -8.0], [-16.0, -15.0, -9.0, -4.0]
    assert measure.model_error_pct(early, transistors, 20) == pytest.approx(20.0)
    assert measure.model_error_pct(late, transistors, 20) == pytest.approx(20.0)
    assert measure.model_error_pct(transistors, early, 20) == pytest.approx(20.0)
    # a model with the step's sign flipped is far off
    assert measure.model_error_pct([20.0, 15.0, 9.0, 4.0], transistors, 20) == pytest.approx(200.0)


def test_model_error_refuses_unequal_missing_or_empty_records():
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([1.0, 2.0], [1.0, 2.0, 3.0], 20)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([1.0, np.nan], [1.0, 2.0], 20)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([], [], 20)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([1.0], [1.0], 0)


def test_edges_per_cycle_counts_from_lag_after_each_reference_edge():
    ref = np.array([0.0, 10.0, 20.0])
    edges = np.array([0.5, 1.5, 9.0, 10.5, 12.0, 15.0, 19.9, 20.2])
    assert list(measure.edges_per_cycle(ref, edges, 0.3)) == [3, 5]
    assert list(measure.edges_per_cycle(ref, edges, 0.0)) == [3, 4]


def test_edges_per_cycle_refuses_a_garbled_reference():
    with pytest.raises(measure.MeasureError):
        measure.edges_per_cycle([5.0], [1.0], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.edges_per_cycle([5.0, 1.0], [1.0], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.edges_per_cycle([0.0, 1.0], [0.5], -0.1)


def test_cycle_periods_of_a_known_pattern():
    # eight periods a REF cycle, the third 2 ps long and the seventh 2 ps short
    pattern = np.full(8, 312.5e-12)
    pattern[2] += 2e-12
    pattern[6] -= 2e-12
    edges = np.concatenate(([0.0], np.cumsum(np.tile(pattern, 4)))) + 1e-9
    ref_edges = 1e-9 + np.arange(3) * 2.5e-9 - 10e-12
    periods = measure.cycle_periods(edges, ref_edges, 8)
    assert periods == pytest.approx(pattern, abs=1e-15)
    assert measure.cycle_periods(edges, ref_edges + 320e-12, 8) == pytest.approx(np.roll(pattern, -1), abs=1e-15)


def test_cycle_periods_refuse_a_short_run_and_a_missing_reference():
    edges = 1e-9 + np.arange(17) * 312.5e-12
    with pytest.raises(measure.MeasureError):
        measure.cycle_periods(edges, [1e-9 + 2.5e-9], 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_periods(edges, [], 8)


def test_cycle_edges_of_a_known_pattern():
    pattern = np.full(8, 312.5e-12)
    pattern[0] -= 1.5e-12
    pattern[7] += 1.5e-12
    edges = np.concatenate(([0.0], np.cumsum(np.tile(pattern, 4)))) + 1e-9 + 40e-12
    bounds = 1e-9 + np.arange(4) * 2.5e-9
    rows = measure.cycle_edges(edges, bounds, 8)
    assert rows.shape == (3, 9)
    assert rows[:, 0] - bounds[:-1] == pytest.approx(np.full(3, 40e-12), abs=1e-15)
    assert np.diff(rows, axis=1) == pytest.approx(np.tile(pattern, (3, 1)), abs=1e-15)


def test_cycle_edges_refuse_a_doubled_or_lost_edge_and_a_short_run():
    edges = 1e-9 + 40e-12 + np.arange(33) * 312.5e-12
    bounds = 1e-9 + np.arange(4) * 2.5e-9
    with pytest.raises(measure.MeasureError, match=r"\[8, 9, 8\]"):
        measure.cycle_edges(np.sort(np.append(edges, 1e-9 + 2.5e-9 + 500e-12)), bounds, 8)
    with pytest.raises(measure.MeasureError, match=r"\[8, 8, 7\]"):
        measure.cycle_edges(np.delete(edges, 20), bounds, 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(edges[:24], bounds, 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(edges, bounds[::-1], 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_edges(edges, bounds[:1], 8)


def test_cycle_ripple_is_the_mean_of_each_cycles_peak_to_peak():
    time = np.arange(0, 5e-9, 1e-12)
    ring = np.sin(2 * np.pi * time / 312.5e-12)
    for first, second in ((1e-3, 2e-3), (2e-3, 1e-3)):
        value = 0.3 + np.where(time < 2.5e-9, first, second) * ring
        assert measure.cycle_ripple(time, value, [0.0, 2.5e-9, 5e-9 - 1e-12]) == pytest.approx(3e-3, rel=1e-4)


def test_cycle_ripple_refuses_cycles_outside_the_run_and_garbled_columns():
    time = np.arange(0, 5e-9, 1e-12)
    value = np.full(time.size, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.cycle_ripple(time, value, [1e-9, 6e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_ripple(time, value[:-1], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_ripple(time, value, [2e-9, 1e-9])
