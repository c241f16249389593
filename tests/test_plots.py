import json

import pytest

from mdll import plots


def record(tmp_path, corner, wscale, folder=""):
    path = tmp_path / (folder or f"{corner}_{wscale}") / "params.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "corner": corner, "wscale": wscale, "vdd": 0.7,
        "ring_ghz_fine0": [5.0 - 0.1 * band for band in range(32)],
        "ring_ghz_fine127": [4.8 - 0.1 * band for band in range(32)],
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.1, "detector_offset_ps": 0.0,
        "reload_error_ps": 0.0, "reload_carry": 0.0, "window_open_ps": 60.0, "window_close_ps": 90.0,
        "source": "test"}))
    return path


def test_tuning_curves_draw_each_corner(tmp_path):
    picture = tmp_path / "tuning.png"
    plots.tuning_curves(picture, [record(tmp_path, "tt", 1.0), record(tmp_path, "ss", 2.0)])
    assert picture.stat().st_size > 1000


def test_a_run_at_another_temperature_gets_its_own_panel(tmp_path):
    records = [record(tmp_path, "ff", 1.0, "ff"), record(tmp_path, "ff", 2.0, "ff_wscale_2.0"),
               record(tmp_path, "ff", 1.0, "ff_temp_105.0"), record(tmp_path, "ss", 1.0, "ss_temp_105.0_wscale_1.0")]
    assert plots.tuning_curves(tmp_path / "a.png", records) == [("ss", None), ("ff", None), ("ff", 105.0)]
    assert plots.tuning_curves(tmp_path / "b.png", records[::-1]) == [("ss", None), ("ff", None), ("ff", 105.0)]
    assert plots.run_temperature(tmp_path / "ff_temp_-20.0_wscale_1.0" / "params.json") == -20.0
    assert plots.run_temperature(tmp_path / "ff_wscale_2.0" / "params.json") is None


def test_tuning_curves_refuse_a_garbled_or_foreign_record(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "ring_ghz_fine0": [3.2,')
    with pytest.raises(SystemExit):
        plots.tuning_curves(tmp_path / "a.png", [garbled])
    with pytest.raises(SystemExit):
        plots.tuning_curves(tmp_path / "b.png", [record(tmp_path, "typical", 1.0)])
