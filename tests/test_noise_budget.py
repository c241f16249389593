import json
import math

import numpy as np
import pytest

from mdll import noise_budget as nb

CARRIER = 2.4e9
PERIOD = 1 / CARRIER


# Integration

def test_flat_spectrum_integrates_to_known_jitter():
    frequency = np.logspace(5, 10, 300)
    density = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (200e6 - 1e6)) / (2 * math.pi * CARRIER)
    assert nb.integrated_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_falling_spectrum_integrates_to_known_jitter():
    frequency = np.logspace(5, 10, 20000)
    density = 1e2 / frequency ** 2
    expected = math.sqrt(1e2 * (1 / 1e6 - 1 / 200e6)) / (2 * math.pi * CARRIER)
    assert nb.integrated_jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(7, 10, 50), np.full(50, 1e-12)),           # misses 1 MHz
    (np.logspace(5, 10, 50), np.full(50, -1e-12)),          # negative
    (np.logspace(5, 10, 50)[::-1], np.full(50, 1e-12)),     # falling frequencies
    (np.logspace(5, 10, 50), np.full(49, 1e-12)),           # lengths differ
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(nb.NoiseError):
        nb.integrated_jitter(frequency, density, CARRIER)


def test_reload_shape():
    reload_s = 8 * PERIOD
    low = 1e3
    assert nb.reload_shape([low], reload_s)[0] == pytest.approx((2 * math.pi * low * reload_s) ** 2 / 3, rel=1e-3)
    assert nb.reload_shape([1 / reload_s], reload_s)[0] == pytest.approx(2.0, rel=1e-9)


def test_reload_shape_against_reset_random_walk():
    rng = np.random.default_rng(7)
    reload, segment = 64, 4096
    steps = rng.standard_normal(2 ** 19)
    phase = np.cumsum(steps.reshape(-1, reload), axis=1).ravel()
    window = np.hanning(segment)
    blocks = phase.reshape(-1, segment)
    blocks = (blocks - blocks.mean(axis=1, keepdims=True)) * window
    density = np.mean(np.abs(np.fft.rfft(blocks, axis=1)) ** 2, axis=0) / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment)
    chosen = (frequency > 0.04) & (frequency < 0.25)
    free = 1 / (2 * np.sin(math.pi * frequency[chosen])) ** 2
    ratio = density[chosen] / (free * nb.reload_shape(frequency[chosen], reload))
    assert np.mean(ratio) == pytest.approx(1.0, abs=0.1)


# Impulse sensitivity from a synthetic edge train

def synthetic_train(sensitivity, common_s=0.0, kicks=20):
    """Edges of eight classes with a slow drift in time, each kick adding its phase shift at once."""
    times, charges, _ = nb.kick_schedule(PERIOD)
    times, charges = times[:kicks], charges[:kicks]
    phases = 2 * math.pi * ((times - 0.0) / PERIOD % 1.0)
    shifts = -sensitivity(phases) * charges * PERIOD / (2 * math.pi) + common_s
    count = np.arange(int((times[-1] + 6 * PERIOD) / PERIOD))
    edges = {}
    for index in range(8):
        cycles = count + index / 8
        nominal = cycles * PERIOD + 1e-15 * cycles ** 2
        moved = nominal + np.array([np.sum(shifts[times < when]) for when in nominal])
        edges[f"class{index}"] = moved
    reference = count * PERIOD
    return edges, reference, times, charges


def test_isf_recovers_known_shift_and_sign():
    def sensitivity(phase):
        return 8e13 * np.cos(phase) + 1e13

    edges, reference, times, charges = synthetic_train(sensitivity, common_s=0.2e-12)
    phases = nb.kick_phases(reference, times, PERIOD)
    shifts = nb.kick_shifts(edges, times, PERIOD)
    fit = nb.fit_isf(phases, shifts, charges, PERIOD)
    assert fit["dc"] == pytest.approx(1e13, rel=0.02)
    assert fit["cos"][0] == pytest.approx(8e13, rel=0.01)
    assert abs(fit["sin"][0]) < 1e12
    assert fit["common_rad"] == pytest.approx(-2 * math.pi * 0.2e-12 / PERIOD, rel=0.01)
    assert fit["residual"] < 0.01


def test_kick_that_delays_edges_has_negative_sensitivity():
    edges, reference, times, charges = synthetic_train(lambda phase: np.full(phase.shape, -5e13))
    shifts = nb.kick_shifts(edges, times, PERIOD)
    assert shifts[0] > 0 and shifts[1] < 0
    fit = nb.fit_isf(nb.kick_phases(reference, times, PERIOD), shifts, charges, PERIOD)
    assert fit["dc"] == pytest.approx(-5e13, rel=0.01)


def test_kicks_of_one_sign_fail():
    with pytest.raises(nb.NoiseError):
        nb.fit_isf(np.linspace(0, 6, 20), np.zeros(20), np.full(20, 1e-16), PERIOD)


def test_too_few_edges_fail():
    times, _, _ = nb.kick_schedule(PERIOD)
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts({"only": np.array([1e-9, 2e-9])}, times, PERIOD)


def test_skipped_cycle_fails():
    edges, _, times, _ = synthetic_train(lambda phase: np.zeros(phase.shape))
    edges["class0"] = np.delete(edges["class0"], 12)
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(edges, times, PERIOD)


# Noise sources

def test_white_diffusion_uncorrelated_and_correlated():
    grid = np.ones(64)
    level = 3e-23
    uncorrelated = nb.white_diffusion(2e13 * grid, level * grid, level * grid, 2 * level * grid)
    assert uncorrelated == pytest.approx((2e13) ** 2 * level, rel=1e-12)
    # equal currents into both outputs cancel where the two sensitivities are opposite
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    opposite = nb.white_diffusion(2e13 * np.cos(phase), level * grid, level * grid, 0 * grid)
    assert opposite == pytest.approx(0, abs=1e-9 * uncorrelated)


def test_split_spectrum():
    frequency = np.logspace(5, 10, 41)
    density = 2e-23 + 4e-17 / frequency
    white, flicker = nb.split_spectrum(frequency, density, CARRIER)
    assert white == pytest.approx(2e-23, rel=1e-3)
    assert flicker == pytest.approx(4e-17, rel=1e-3)


# Inputs

def test_codes_from_ring_tables():
    fast = [5.0 - 0.1 * band for band in range(32)]
    slow = [4.8 - 0.1 * band for band in range(32)]
    band, fine = nb.pick_codes({"ring_ghz_fine0": fast, "ring_ghz_fine127": slow}, 2.4e9)
    assert band in (24, 25, 26)
    period = 1 / fast[band] + (1 / slow[band] - 1 / fast[band]) * fine / 127
    assert 1 / period == pytest.approx(2.4, abs=0.002)


def test_codes_nearest_the_target_when_no_band_reaches_it():
    fast = [5.0 - 0.1 * band for band in range(32)]
    slow = [4.8 - 0.1 * band for band in range(32)]
    tables = {"ring_ghz_fine0": fast, "ring_ghz_fine127": slow}
    assert nb.pick_codes(tables, 1.0e9) == (31, 127)
    assert nb.pick_codes(tables, 6.0e9) == (0, 0)


@pytest.mark.parametrize("params", [
    {},
    {"ring_ghz_fine0": [3.0] * 31, "ring_ghz_fine127": [2.0] * 31},
    {"ring_ghz_fine0": ["fast"] * 32, "ring_ghz_fine127": [2.0] * 32},
])
def test_bad_ring_tables_fail(params):
    with pytest.raises(nb.NoiseError):
        nb.pick_codes(params, 2.4e9)


def test_missing_header_fails(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.estimate(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), tmp_path, {})


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(nb.NoiseError):
        nb.header_kelvin(header)


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "noise_budget.json"
    record.write_text("{ not json")
    with pytest.raises(nb.NoiseError):
        nb.plot(record, tmp_path / "out.png")
    assert nb.main(["--plot", str(tmp_path / "out.png"), "--record", str(record)]) == 1


def test_record_without_figures_fails(tmp_path):
    record = tmp_path / "noise_budget.json"
    record.write_text(json.dumps({"corner": "ss", "carrier_hz": CARRIER}))
    assert nb.main(["--plot", str(tmp_path / "out.png"), "--record", str(record)]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_from_record(tmp_path):
    record = {
        "corner": "ss", "carrier_hz": CARRIER, "white_diffusion": 1e5, "flicker_gain": 1e9,
        "tail_gain_hz_per_v": 2e9,
        "tail_frequency_hz": [1e5, 1e10], "tail_v2_hz": [4e-16, 1e-16],
        "detector_s": 1e-13, "loop_bandwidth_hz": 40e6,
        "isf": {"dc": 0.0, "cos": [1e14], "sin": [0.0], "residual": 0.0}, "charge_swing_c": 5e-15,
    }
    record["figures"] = nb.figures(record)
    path = tmp_path / "noise_budget.json"
    path.write_text(json.dumps(record))
    assert nb.main(["--plot", str(tmp_path / "out.png"), "--record", str(path)]) == 0
    assert (tmp_path / "out.png").stat().st_size > 1000
    assert 0 < record["figures"]["jitter_ps"] < 100
