import pytest

from mdll import model, rail_check

PARAMS = model.load_params("tests/cases/model_tt.json")


def test_points_hit_their_code_inside_the_reference_range():
    points = rail_check.rail_points(PARAMS)
    assert points
    for band, code, mhz in points:
        assert 300 <= mhz <= 400
        assert model.ref_fine_code(PARAMS, band, mhz) == pytest.approx(code, abs=0.01)


def test_higher_code_is_a_lower_reference():
    points = rail_check.rail_points(PARAMS, codes=(118.0, 127.0), low=0, high=1e4)
    by_band = {}
    for band, code, mhz in points:
        by_band.setdefault(band, {})[code] = mhz
    assert all(codes[127.0] < codes[118.0] for codes in by_band.values())


def test_range_filters_and_an_empty_range_gives_nothing():
    everything = rail_check.rail_points(PARAMS, low=0, high=1e4)
    assert len(everything) == model.BANDS * len(rail_check.CODES)
    assert rail_check.rail_points(PARAMS, low=400, high=300) == []


def test_a_missing_parameter_file_fails(tmp_path):
    assert rail_check.main([str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
