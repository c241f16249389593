import pytest

from mdll import model, model_runs


def stepped_params(step_ps, carries_ps=None):
    """Bands 10 ps apart at fine 0, each with a fine span of 127 * step_ps."""
    carries_ps = carries_ps or [10.0] * 31
    fine0 = [300.0]
    for carry in carries_ps:
        fine0.append(fine0[-1] + carry)
    fine127 = [period + 127 * step_ps for period in fine0]
    return model.check_params({
        "corner": "tt", "wscale": 1.0, "vdd": 0.7,
        "ring_ghz_fine0": [1000.0 / period for period in fine0],
        "ring_ghz_fine127": [1000.0 / period for period in fine127],
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.1,
        "detector_offset_ps": 0.0, "reload_error_ps": 0.0, "reload_carry": 0.0,
        "window_open_ps": 60.0, "window_close_ps": 90.0, "source": "test"})


def test_controller_constants_come_from_the_logic():
    assert model_runs.SEARCH_FINE == 16
    assert model_runs.BAND_STEP == 89
    assert model_runs.controller_constant("WATCHDOG") == 256
    assert model_runs.controller_constant("MEASURE_MAX") == 64


def test_int_and_sized_constants_both_read(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("localparam int         LIMIT = 40;\nlocalparam logic [6:0] CODE = 7'd9;\n")
    assert model_runs.controller_constant("LIMIT", source) == 40
    assert model_runs.controller_constant("CODE", source) == 9


@pytest.mark.parametrize("text", ["", "localparam logic [6:0] SEARCH_FINE = 16;",
                                  "localparam logic [6:0] SEARCH_FINE = 7'd16;\n"
                                  "localparam logic [6:0] SEARCH_FINE = 7'd17;"])
def test_missing_or_doubled_constant_fails(tmp_path, text):
    source = tmp_path / "ctrl.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        model_runs.controller_constant("SEARCH_FINE", source)


def test_carry_in_fine_codes():
    # 10 ps between bands over 0.125 ps a code is 80 codes, 0.25 ps a code is 40
    assert model_runs.carry_codes(stepped_params(0.125), 5) == pytest.approx(80.0)
    assert model_runs.carry_codes(stepped_params(0.25), 5) == pytest.approx(40.0)


def test_ref_point_past_the_rail_extends_the_band():
    params = stepped_params(0.25)
    inside = model_runs.ref_mhz_at(params, 3, 100)
    assert inside == pytest.approx(model.ref_mhz_for_code(params, 3, 100))
    beyond = model_runs.ref_mhz_at(params, 3, 131)
    assert beyond == pytest.approx(1e6 / (8 * (330.0 + 131 * 0.25)))
    assert model_runs.ref_mhz_at(params, 3, -4) > model_runs.ref_mhz_at(params, 3, 0)


@pytest.mark.parametrize("carries", [(10.0, 12.0), (12.0, 10.0)])
def test_landing_takes_the_worst_carry_in_either_order(carries):
    # two alternating carries; the larger one sets the high margin
    params = stepped_params(0.125, list(carries) * 15 + [carries[0]])
    found = model_runs.landing(params)
    assert found["landing_carry_codes"] == pytest.approx(96.0)
    assert found["landing_low_margin"] == 16 - 4 - 7
    assert found["landing_high_margin"] == pytest.approx(127 - 4 - 7 - 16 - 96.0)


def test_landing_bands_lie_in_the_ref_range():
    params = stepped_params(0.125)
    bands = model_runs.landing_bands(params)
    for band in bands:
        assert model.ref_mhz_for_code(params, band + 1, 16) <= 400.0
        assert model.ref_mhz_for_code(params, band, 16) >= 300.0
    assert bands == sorted(bands) and len(bands) >= 3
    with pytest.raises(model_runs.RunError):
        model_runs.landing_bands(params, 100.0, 120.0)


def test_junction_points_sit_on_the_rails_and_the_next_search_point():
    params = stepped_params(0.125)
    points = model_runs.junction_mhz(params)
    band = model_runs.landing_bands(params)[2]
    assert round(model_runs.ref_mhz_at(params, band, 126.5), 4) in points
    assert round(model_runs.ref_mhz_at(params, band + 1, 16.5), 4) in points
    assert all(300.0 <= mhz <= 400.0 for mhz in points)


@pytest.mark.parametrize("order", [(30, 44), (44, 30)])
def test_worst_relock_in_either_order(order):
    jobs = [{"ref_mhz": 350.0, "band": 4, "fine": index, "limit": 150} for index in range(2)]
    results = [{"cycles": cycles} for cycles in order]
    cycles, worst = model_runs.relock_figures(jobs, results)
    assert cycles == list(order)
    assert worst["cycles"] == 44 and worst["fine"] == order.index(44)


def test_relock_that_never_locks_counts_as_its_limit():
    jobs = [{"ref_mhz": 350.0, "band": 4, "fine": 0, "limit": 150},
            {"ref_mhz": 350.0, "band": 4, "fine": 1, "limit": 150}]
    cycles, worst = model_runs.relock_figures(jobs, [{"cycles": 40}, {"cycles": None}])
    assert cycles == [40, 150] and worst["fine"] == 1


@pytest.mark.parametrize("landing, error", [(80, 0.0), (77, 3.0), (91, 11.0)])
def test_hop_landing_against_the_period_it_left(landing, error):
    # bands 10 ps apart at 0.125 ps a code: band 6 at code 0 has the period of band 5 at code 80
    params = stepped_params(0.125)
    results = [{"hops": [{"band": 6, "fine": landing - 80, "left_band": 5, "left_fine": 0}]}] if False else \
              [{"hops": [{"band": 5, "fine": landing, "left_band": 6, "left_fine": 0}]}, {"hops": []}]
    assert model_runs.hop_landings(params, results) == [pytest.approx(error)]


def test_hop_landing_in_both_directions():
    params = stepped_params(0.125)
    results = [{"hops": [{"band": 6, "fine": 30, "left_band": 5, "left_fine": 127},
                         {"band": 4, "fine": 83, "left_band": 5, "left_fine": 0}]}]
    assert model_runs.hop_landings(params, results) == [pytest.approx(17.0), pytest.approx(3.0)]


def test_rail_points_cover_both_rails_both_ways():
    params = stepped_params(0.125)
    points = model_runs.rail_relock_points(params)
    held = {point[1] for point in points}
    assert {1.5, 8.5, 118.5, 125.5} <= held and all(1 <= code <= 126 for code in held)
    assert len(points) == len(model_runs.RAIL_HELD) * 2 * 4
    balances = {round(point[2] - point[1], 2) for point in points}
    assert balances == {offset + fraction - 0.5 for offset in (8, -8) for fraction in (0.0, 0.25, 0.5, 0.75)}


def test_restore_bound_from_the_logic():
    # 2 + 1 + 8 + (256 + 2 + 64 + 2) + 2 + 5 * (16 + 2 + 2) + (256 + 2 + 64 + 2)
    assert model_runs.restore_bound(256, 64, 16, 8) == 761
    assert model_runs.restore_bound(100, 10, 8, 4) == 2 + 1 + 4 + 114 + 2 + 60 + 114
    assert model_runs.register_reset("settle_exit") == 8
    assert model_runs.RESTORE_BOUND == 761


@pytest.mark.parametrize("text", ["", "settle_exit <= reg_wdata;",
                                  "settle_exit <= 8'd8;\nsettle_exit <= 8'd9;"])
def test_missing_or_doubled_register_reset_fails(tmp_path, text):
    source = tmp_path / "regs.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        model_runs.register_reset("settle_exit", source)


def test_rail_quarter_jobs_cover_both_rails_in_quarter_codes():
    params = stepped_params(0.125)
    jobs = model_runs.rail_quarter_jobs(params)
    assert len(jobs) == 40
    band = model_runs.target_band(params, model_runs.RAIL_MHZ)[0]
    assert {job["band"] for job in jobs} == {band}
    top = [job for job in jobs if job["balance"] > 64]
    bottom = [job for job in jobs if job["balance"] < 64]
    assert sorted({job["balance"] for job in top}) == [126.0, 126.25, 126.5, 126.75, 127.0]
    assert sorted({job["balance"] for job in bottom}) == [0.0, 0.25, 0.5, 0.75, 1.0]
    assert {job["fine"] for job in top} == {119, 126} and {job["fine"] for job in bottom} == {8, 1}
    assert sum(job["flip"] == [0] for job in jobs) == 20 and sum(job["flip"] == [] for job in jobs) == 20
    for job in jobs:
        assert job["ref_mhz"] == pytest.approx(model_runs.ref_mhz_at(params, band, job["balance"]))
        assert job["limit"] == model_runs.RESTORE_BOUND and job["kind"] == "rail_quarter"
    # 127.0 sits a quarter code slower than 126.75, and a code holds 0.125 ps of the ring period
    period = {job["balance"]: 1e6 / (8 * job["ref_mhz"]) for job in jobs}
    assert period[127.0] - period[126.75] == pytest.approx(0.25 * 0.125)
    assert period[0.25] - period[0.0] == pytest.approx(0.25 * 0.125)


def record(band=5, lock=0, cal_fail=0, force_edge=0):
    return {"band": band, "lock": lock, "cal_fail": cal_fail, "force_edge": force_edge}


@pytest.mark.parametrize("previous, now, end", [
    (record(), record(lock=1), "lock"),
    (record(), record(cal_fail=1), "cal_fail"),
    (record(band=5), record(band=6), "hop"),
    (record(band=5), record(band=4), "hop"),
    (record(band=5), record(band=16, force_edge=1), None),
    (record(), record(), None),
    (None, record(band=6), None)])
def test_sequence_end(previous, now, end):
    assert model_runs.sequence_end(previous, now) == end


def quarter_jobs(count, limit=761):
    return [{"band": 5, "fine": 119, "balance": 126.25, "limit": limit} for _ in range(count)]


@pytest.mark.parametrize("order", [(21, 40), (40, 21)])
def test_rail_quarter_worst_in_either_order(order):
    results = [{"cycles": cycles, "end": end} for cycles, end in zip(order, ("hop", "lock"))]
    figures, cycles = model_runs.rail_quarter_figures(quarter_jobs(2), results)
    assert figures == {"rail_quarter_hung": 0, "rail_quarter_cycles": 40}
    assert cycles == list(order)


@pytest.mark.parametrize("order", [(None, 30), (30, None)])
def test_hung_rail_quarter_counts_as_its_bound(order):
    results = [{"cycles": cycles, "end": None if cycles is None else "cal_fail"} for cycles in order]
    figures, _ = model_runs.rail_quarter_figures(quarter_jobs(2), results)
    assert figures == {"rail_quarter_hung": 1, "rail_quarter_cycles": 761}


@pytest.mark.parametrize("results", [
    [], [{"cycles": 30, "end": "hop"}], [{"cycles": 30}, {"cycles": 30, "end": "hop"}],
    [{"end": "hop"}, {"cycles": 30, "end": "hop"}], [None, {"cycles": 30, "end": "hop"}],
    [{"cycles": 30, "end": "dither"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": 800, "end": "lock"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": 0, "end": "lock"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": True, "end": "lock"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": "30", "end": "lock"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": None, "end": "lock"}, {"cycles": 30, "end": "hop"}],
    [{"cycles": 30, "end": None}, {"cycles": 30, "end": "hop"}]])
def test_garbled_rail_quarter_results_fail(results):
    with pytest.raises(model_runs.RunError):
        model_runs.rail_quarter_figures(quarter_jobs(2), results)


def test_no_rail_quarter_jobs_fail():
    with pytest.raises(model_runs.RunError):
        model_runs.rail_quarter_figures([], [])
