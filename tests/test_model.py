import json
import math

import numpy as np
import pytest

from mdll import model, model_runs

REF_MHZ = 400.0
REF_PS = 1e6 / REF_MHZ


def flat_params(ghz=3.2, step_ghz=0.05, offset=0.0, static=0.0, carry=0.0):
    """Every band at the same frequency so a test can place the ring exactly."""
    return model.check_params({
        "corner": "tt", "wscale": 1.0, "vdd": 0.7,
        "ring_ghz_fine0": [ghz + step_ghz] * 32, "ring_ghz_fine127": [ghz - step_ghz] * 32,
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.2,
        "detector_offset_ps": offset, "reload_error_ps": static, "reload_carry": carry,
        "window_open_ps": 60.0, "window_close_ps": 90.0, "source": "test"})


def ring_at(period_ps, carry=0.0):
    """Parameters whose fine code 0 runs at exactly the given period."""
    params = flat_params(carry=carry)
    params["period0_ps"] = np.full(32, period_ps)
    params["period127_ps"] = np.full(32, period_ps + 127 * 0.25)
    return params


def run(params, cycles=6, phase=None):
    return model.run_open(params, model.ref_edges_ps(REF_MHZ, cycles, phase), band=0, fine=0)


def test_ring_at_an_eighth_of_ref_has_no_error():
    decided = [edge for edge in run(ring_at(REF_PS / 8)) if edge.decided]
    assert len(decided) == 4
    assert all(abs(edge.error_ps) < 1e-9 and edge.reload and not edge.miss for edge in decided)


@pytest.mark.parametrize("period_step, error", [(1.0, 8.0), (-1.0, -8.0)])
def test_one_ps_of_period_gives_eight_ps_every_cycle(period_step, error):
    decided = [edge for edge in run(ring_at(REF_PS / 8 + period_step)) if edge.decided]
    assert [round(edge.error_ps, 6) for edge in decided] == [error] * 4
    assert all(edge.early == (error < 0) for edge in decided)


def test_static_error_and_detector_offset():
    params = ring_at(REF_PS / 8 + 0.5)
    params["reload_error_ps"] = -3.0
    params["detector_offset_ps"] = 2.0
    edge = [edge for edge in run(params) if edge.decided][0]
    assert edge.error_ps == pytest.approx(4.0 - 2.0 - 3.0)
    assert edge.early == 0
    params["detector_offset_ps"] = 5.0
    assert [edge for edge in run(params) if edge.decided][0].early == 1


def test_force_holds_the_ring_on_ref():
    params = ring_at(REF_PS / 8 + 2.0)
    edges = model.ref_edges_ps(REF_MHZ, 5)
    loop = model.EdgeLoop(params)
    held = [loop.edge(ref, True, 0, 0) for ref in edges[:3]]
    assert not any(edge.decided for edge in held)
    assert all(edge.launch_ps == ref for edge, ref in zip(held, edges))
    launch = loop.edge(edges[3], False, 0, 0)
    assert launch.reload and not launch.decided
    assert loop.edge(edges[4], False, 0, 0).error_ps == pytest.approx(16.0)


def window_open_ps(period_ps):
    return 60.0 * period_ps / model.WINDOW_PERIOD_PS


def test_slow_ring_restarts_at_the_window_opening():
    period = REF_PS / 8 * 1.2
    edges = run(ring_at(period))
    launch, first, second = edges[1], edges[2], edges[3]
    assert launch.reload and not launch.decided
    assert first.miss == 1 and first.passed == 0 and not first.reload
    assert first.error_ps == pytest.approx(8 * period - REF_PS)

    # SEL rises while REF is high, so stage 1 takes REF there
    assert first.launch_ps == pytest.approx(launch.launch_ps + 8 * period - window_open_ps(period))
    assert second.miss == 1 and second.passed == 0
    assert second.error_ps == pytest.approx(2 * (8 * period - REF_PS) - window_open_ps(period))
    assert second.error_ps > first.error_ps


def test_fast_ring_stalls_on_ref_low_and_reloads_early():
    period = REF_PS / 8 / 1.2
    edges = run(ring_at(period))
    launch, first, second = edges[1], edges[2], edges[3]
    assert launch.reload and not launch.decided

    # The window opens and would close in REF's low half, so REF reloads the stalled ring
    for edge in (first, second):
        assert edge.reload and edge.early == 1 and edge.miss == 0 and edge.passed == 0
    assert first.launch_ps == pytest.approx(launch.launch_ps + REF_PS)
    assert second.launch_ps == pytest.approx(launch.launch_ps + 2 * REF_PS)
    assert first.error_ps == pytest.approx(8 * period - REF_PS)
    assert first.error_ps == pytest.approx(-REF_PS / 6)
    assert second.error_ps == pytest.approx(first.error_ps)


def test_stall_error_carries_offset_and_static_error():
    params = ring_at(REF_PS / 8 / 1.2)
    params["reload_error_ps"] = -3.0
    params["detector_offset_ps"] = 2.0
    first = run(params)[2]
    assert first.reload and first.early == 1
    assert first.error_ps == pytest.approx(8 * REF_PS / 8 / 1.2 - REF_PS - 2.0 - 3.0)


@pytest.mark.parametrize("share", [0.6, 0.24])
def test_much_faster_ring_stalls_at_its_first_window_in_ref_low(share):
    # At 0.24 the windows at 3 and 4 cycles both open in REF's low half and close before REF
    cycle = REF_PS * share
    edges = run(ring_at(cycle / 8))
    launch, first = edges[1], edges[2]
    stalled = launch.launch_ps + cycle * math.ceil(REF_PS / 2 / cycle)
    assert first.reload and first.early == 1 and first.miss == 0 and first.passed == 0
    assert first.eighth_ps == pytest.approx(stalled)
    assert first.error_ps == pytest.approx(stalled - launch.launch_ps - REF_PS)
    assert first.error_ps == pytest.approx({0.6: -1000.0, 0.24: -700.0}[share])


def cycle_opening_at(offset_ps):
    """Eight ring periods whose first window opens offset_ps after REF falls."""
    return (REF_PS / 2 + offset_ps) / (1 - 60.0 / model.WINDOW_PERIOD_PS / 8)


def test_window_from_ref_high_into_ref_low_reads_passed():
    # Window 1 opens 5 ps before REF falls and closes in the low half, window 2 opens after REF
    cycle = cycle_opening_at(-5.0)
    edges = run(ring_at(cycle / 8))
    launch, first = edges[1], edges[2]
    assert first.miss == 1 and first.passed == 1 and not first.reload
    assert first.error_ps == pytest.approx(-1224.4, abs=0.1)
    assert first.launch_ps == pytest.approx(launch.launch_ps + 2 * cycle - window_open_ps(cycle / 8))


def test_window_opening_just_after_ref_falls_stalls():
    cycle = cycle_opening_at(5.0)
    edges = run(ring_at(cycle / 8))
    launch, first = edges[1], edges[2]
    assert first.reload and first.early == 1 and first.miss == 0 and first.passed == 0
    assert first.error_ps == pytest.approx(-1214.1, abs=0.1)
    assert first.launch_ps == pytest.approx(launch.launch_ps + REF_PS)


def test_ring_slow_by_over_half_a_ref_period_reloads_every_second_edge():
    period = REF_PS / 8 * 1.7
    edges = run(ring_at(period))
    launch, first, second, third = edges[1], edges[2], edges[3], edges[4]
    assert first.miss == 1 and first.passed == 0 and first.early == 0
    assert first.error_ps == pytest.approx(8 * period - REF_PS)
    assert first.launch_ps == pytest.approx(launch.launch_ps)

    # Its window opens in the next low half, so the ring stalls and that REF edge reloads it early
    assert second.reload and second.miss == 0 and second.passed == 0 and second.early == 1
    assert second.error_ps == pytest.approx(8 * period - 2 * REF_PS)
    assert second.launch_ps == pytest.approx(launch.launch_ps + 2 * REF_PS)
    assert third.miss == 1 and third.error_ps == pytest.approx(first.error_ps)


def test_window_edges_decide_reload():
    # Window of 60 ps before and 90 ps after the eighth edge at 3.2 GHz, scaled with the period
    assert run(ring_at(REF_PS / 8 + 58 / 8))[2].reload
    assert run(ring_at(REF_PS / 8 + 62 / 8))[2].miss
    assert run(ring_at(REF_PS / 8 - 85 / 8))[2].reload

    # Past the window's close a fast ring stalls on REF low and still reloads
    late = run(ring_at(REF_PS / 8 - 95 / 8))[2]
    assert late.reload and late.early == 1 and not late.miss and not late.passed
    assert late.error_ps == pytest.approx(-95.0)


def test_phase_step_moves_one_cycle_only():
    phase = model.phase_step_ps(8, 5, 20.0)
    errors = [edge.error_ps for edge in run(ring_at(REF_PS / 8), 8, phase)]
    assert errors[5] == pytest.approx(-20.0)
    assert errors[6] == pytest.approx(0.0) and errors[7] == pytest.approx(0.0)


def step_errors(carry, step_ps, period_ps=REF_PS / 8, offset=0.0, static=0.0):
    params = ring_at(period_ps, carry)
    params["detector_offset_ps"] = offset
    params["reload_error_ps"] = static
    return [edge.error_ps for edge in run(params, 10, model.phase_step_ps(10, 5, step_ps))]


@pytest.mark.parametrize("carry", [0.17, -0.1, 0.4])
def test_reload_carry_moves_the_next_error_by_its_share_of_the_step(carry):
    # against the same ring without the step, which settles on 8 / (1 + carry) ps at the detector
    step = 20.0
    moved = np.array(step_errors(carry, step, REF_PS / 8 + 1.0, offset=2.0, static=-3.0))
    steady = np.array(step_errors(carry, 0.0, REF_PS / 8 + 1.0, offset=2.0, static=-3.0))
    assert steady[-1] == pytest.approx(8.0 / (1 + carry) - 2.0 - 3.0, abs=0.01)
    assert np.array_equal(moved[2:5], steady[2:5])
    assert moved[5] - steady[5] == pytest.approx(-step, abs=1e-9)
    assert moved[6] - steady[6] == pytest.approx(carry * step, abs=1e-9)
    # and the share of that share one reload later
    assert moved[7] - steady[7] == pytest.approx(-carry ** 2 * step, abs=1e-9)


def test_no_carry_gives_a_full_reset():
    errors = step_errors(0.0, 20.0, REF_PS / 8 + 1.0)
    assert errors[5] == pytest.approx(8.0 - 20.0, abs=1e-12)
    assert errors[6:] == [pytest.approx(8.0, abs=1e-12)] * 4


def test_a_late_ref_edge_makes_the_next_error_larger():
    late, early = step_errors(0.2, 20.0), step_errors(0.2, -20.0)
    assert late[6] > 0 > early[6]
    assert late[6] == pytest.approx(4.0) and early[6] == pytest.approx(-4.0)


def test_a_stalled_ring_carries_nothing():
    plain = run(ring_at(REF_PS / 8 / 1.2))
    carried = run(ring_at(REF_PS / 8 / 1.2, 0.3))
    assert carried[2].reload and carried[2].early == 1
    assert [edge.launch_ps for edge in carried] == [edge.launch_ps for edge in plain]


def test_period_interpolates_and_uses_measured_step():
    params = flat_params(ghz=3.0, step_ghz=0.1)
    low, high = 1000 / 3.1, 1000 / 2.9
    assert model.ring_period_ps(params, 3, 0) == pytest.approx(low)
    assert model.ring_period_ps(params, 3, 127) == pytest.approx(high)
    assert model.ring_period_ps(params, 3, 63.5) == pytest.approx((low + high) / 2)
    params["fine_step_ps"][3] = 0.2
    assert model.ring_period_ps(params, 3, 64.5) - model.ring_period_ps(params, 3, 63.5) == pytest.approx(0.2)
    assert model.ref_fine_code(params, 3, model.ref_mhz_for_code(params, 3, 40.25)) == pytest.approx(40.25)


def test_bandwidth_crossing_in_both_orders():
    frequencies = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert model_runs.bandwidth_mhz([1.0, 1.0, 0.9, 0.5, 0.2], frequencies, 1.0) == pytest.approx(
        math.exp(math.log(4) + (0.9 - 2 ** -0.5) / 0.4 * math.log(2)))
    assert model_runs.bandwidth_mhz([1.0, 0.9, 0.6, 0.5, 0.2], frequencies, 1.0) < 4.0
    assert model_runs.bandwidth_mhz([2.0, 1.8, 1.2, 1.0, 0.4], frequencies, 2.0) < 4.0
    assert model_runs.bandwidth_mhz([1.0, 1.0, 1.0, 0.9, 0.8], frequencies, 1.0) == 16.0


def test_transfer_of_a_tracking_ring_is_one():
    length, index = 400, 5
    phases = 50.0 * np.sin(2 * np.pi * index * np.arange(length) / length)
    ring = (REF_PS + np.diff(np.append(phases, phases[0]))) / 8
    assert model_runs.transfer({"bin": index, "phases": list(phases), "periods": list(ring)}) == \
        pytest.approx(1.0)
    half = REF_PS / 8 + (ring - REF_PS / 8) / 2
    assert model_runs.transfer({"bin": index, "phases": list(phases), "periods": list(half)}) == \
        pytest.approx(0.5)


def write(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    return path


def good(tmp_path):
    params = flat_params()
    for key in ("period0_ps", "period127_ps", "fine_step_ps"):
        params.pop(key)
    return params


def test_good_file_loads(tmp_path):
    assert model.load_params(write(tmp_path, json.dumps(good(tmp_path))))["wscale"] == 1.0


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("reload_error_ps"),
    lambda p: p.pop("reload_carry"),
    lambda p: p.update(reload_carry=None),
    lambda p: p.update(reload_carry="0.1"),
    lambda p: p.update(reload_carry=0.6),
    lambda p: p.update(reload_carry=-0.6),
    lambda p: p.update(ring_ghz_fine0=p["ring_ghz_fine0"][:31]),
    lambda p: p.update(ring_ghz_fine127=["3.1"] * 32),
    lambda p: p.update(window_open_ps=None),
    lambda p: p.update(ring_ghz_fine127=p["ring_ghz_fine0"]),
    lambda p: p.update(fine_ps_per_code=[-0.1] * 32),
])
def test_damaged_file_fails(tmp_path, damage):
    params = good(tmp_path)
    damage(params)
    with pytest.raises(model.ParameterError):
        model.load_params(write(tmp_path, json.dumps(params)))


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_params(write(tmp_path, '{"corner": "tt", "ring_ghz_fine0": [3.2,'))
    with pytest.raises(model.ParameterError):
        model.load_params(write(tmp_path, "[]"))
    with pytest.raises(model.ParameterError):
        model.load_params(tmp_path / "absent.json")


def linear_params(path):
    """Bands 14.45 ps apart and a fine span of two band steps, written where the simulator can read it."""
    band_ps, fine_ps, base_ps = 14.45, 0.2276, 189.8
    params = {
        "corner": "tt", "wscale": 1.0, "vdd": 0.7,
        "ring_ghz_fine0": [1000 / (base_ps + band * band_ps) for band in range(32)],
        "ring_ghz_fine127": [1000 / (base_ps + band * band_ps + 127 * fine_ps) for band in range(32)],
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.2, "detector_offset_ps": 1.0,
        "reload_error_ps": -2.0, "reload_carry": 0.15, "window_open_ps": 61.0, "window_close_ps": 94.0, "source": "test"}
    path.write_text(json.dumps(params))
    return path


def test_logic_relocks_around_the_model(tmp_path):
    path = linear_params(tmp_path / "params.json")
    params = model.load_params(path)
    jobs = [{"kind": "relock", "ref_mhz": model.ref_mhz_for_code(params, 10, 60.5), "band": 10, "fine": 60 + offset,
             "limit": 80} for offset in (8, -8)]
    results = model_runs.simulate(path, tmp_path / "run", jobs)
    assert [result["band"] for result in results] == [10, 10]
    assert all(result["cycles"] is not None and result["cycles"] <= 50 for result in results)
    assert all(abs(result["fine"] - 60.5) <= 2 for result in results)


def test_phase_step_with_the_logic(tmp_path):
    path = linear_params(tmp_path / "params.json")
    errors = model_runs.phase_step(path, tmp_path / "run", 10, 60, 20.0, 4)
    assert len(errors) == 4
    assert -26.0 < errors[0] < -14.0
    assert all(abs(error + 2.0) < 5.0 for error in errors[1:])
