import hashlib
import json
import pathlib

import pytest

from mdll import model, model_cases

CASES = pathlib.Path(__file__).parent / "cases"
COMMITTED = [CASES / f"model_{corner}{suffix}.json" for corner in ("tt", "ss", "ff") for suffix in ("", "_w2")]


def bench_params(tmp_path, wscale=2.0):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({
        "corner": "tt", "wscale": wscale, "vdd": 0.7,
        "ring_ghz_fine0": [5.0 - 0.1 * band for band in range(32)],
        "ring_ghz_fine127": [4.8 - 0.1 * band for band in range(32)],
        "fine_ps_per_code": [None] * 7 + [0.22] + [None] * 24, "fine_dnl_lsb": 0.1,
        "detector_offset_ps": -0.08, "reload_error_ps": 0.07, "reload_carry": 0.09, "window_open_ps": 71.0,
        "window_close_ps": 83.0, "source": "signoff sim signoff/mdll.toml model --corner tt --at wscale=2"}))
    return path


def netlists(tmp_path):
    folder = tmp_path / "analog"
    folder.mkdir()
    (folder / "ring_stage.sp").write_text("* ring stage\n.subckt ring_stage a b\n.ends\n")
    (folder / "div8.sp").write_text("* div8\n.subckt div8 a b\n.ends\n")
    (folder / "README.md").write_text("not a netlist\n")
    return folder


def test_a_case_reads_back_with_its_generator_and_hashes(tmp_path):
    folder = netlists(tmp_path)
    target = tmp_path / "model_tt_w2.json"
    model_cases.make_case(bench_params(tmp_path), target, folder)

    params = model.load_params(target)
    assert params["source"] == "signoff sim signoff/mdll.toml model --corner tt --at wscale=2"
    assert params["generator"].startswith("make model-cases: MODEL_CARRY=fit signoff sim signoff/mdll.toml model --corner tt "
                                          "--at temp=25 --at wscale=2.0, then python3 -m mdll.model_cases")
    expected = hashlib.sha256((folder / "div8.sp").read_bytes()).hexdigest()
    assert sorted(params["netlists"]) == ["div8.sp", "ring_stage.sp"]
    assert params["netlists"]["div8.sp"] == expected
    assert params["window_close_ps"] == 83.0
    assert model_cases.stale_netlists(target, folder) == []


def test_an_edited_added_or_removed_netlist_makes_a_case_stale(tmp_path):
    folder = netlists(tmp_path)
    target = tmp_path / "case.json"
    model_cases.make_case(bench_params(tmp_path), target, folder)

    (folder / "div8.sp").write_text("* div8, resized\n.subckt div8 a b\n.ends\n")
    (folder / "ring_stage.sp").unlink()
    (folder / "sel_gen.sp").write_text("* sel_gen\n")
    assert [name for name, _ in model_cases.stale_netlists(target, folder)] == \
        ["div8.sp", "ring_stage.sp", "sel_gen.sp"]


def test_a_missing_or_garbled_input_fails(tmp_path, capsys):
    target = tmp_path / "case.json"
    assert model_cases.main([str(tmp_path / "absent.json"), str(target)]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "ring_ghz_fine0": [3.2,')
    assert model_cases.main([str(garbled), str(target)]) == 1
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text('{"corner": "tt"}')
    assert model_cases.main([str(incomplete), str(target)]) == 1

    assert not target.exists()
    errors = capsys.readouterr().err.strip().splitlines()
    assert len(errors) == 3 and all(line.startswith("model cases: ") for line in errors)


def test_no_netlists_fails(tmp_path):
    (tmp_path / "analog").mkdir()
    with pytest.raises(model.ParameterError, match="no netlists"):
        model_cases.make_case(bench_params(tmp_path), tmp_path / "case.json", tmp_path / "analog")


def test_check_passes_on_the_committed_cases():
    assert model_cases.main(["--check", *map(str, COMMITTED)]) == 0


def test_check_fails_on_an_altered_hash_or_no_hashes(tmp_path, capsys):
    record = json.loads(COMMITTED[0].read_text())
    record["netlists"]["ring_stage.sp"] = "0" * 64
    altered = tmp_path / "altered.json"
    altered.write_text(json.dumps(record))
    assert model_cases.main(["--check", str(altered)]) == 1
    assert "analog/ring_stage.sp changed" in capsys.readouterr().out

    del record["netlists"]
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(record))
    assert model_cases.main(["--check", str(bare)]) == 1
    assert model_cases.main(["--check", str(tmp_path / "absent.json")]) == 1


def test_every_committed_case_holds_a_carry():
    for path in COMMITTED:
        params = model.load_params(path)
        assert 0.0 < params["reload_carry"] < 0.3, path


def test_the_generator_names_the_corner_temperature(tmp_path):
    assert (model_cases.corner_temp("tt"), model_cases.corner_temp("ss"), model_cases.corner_temp("ff")) == (25, 105, -20)
    with pytest.raises(model.ParameterError):
        model_cases.corner_temp("sf")
    (tmp_path / "limits.toml").write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(model.ParameterError):
        model_cases.corner_temp("tt", tmp_path / "limits.toml")
