import json
import os
import pathlib
import stat

import pytest

from mdll import bench


def fake_ngspice(tmp_path, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    return f"{fake.parent}{os.pathsep}{os.environ['PATH']}"


def test_klu_first_and_sparse_after_a_failed_operating_point(tmp_path, monkeypatch):
    # the fake fails the operating point unless the include asks for sparse
    script = ("if grep -q 'option sparse' deck.inc; then echo run_complete; exit 0; fi\n"
              "echo 'Error: The operating point could not be simulated successfully.'\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    include = tmp_path / "deck.inc"
    include.write_text(".param band=3")
    code, text = bench.run_ngspice(tmp_path / "deck.sp", tmp_path, tmp_path / "deck.log", include)
    assert code == 0 and "run_complete" in text
    assert include.read_text() == ".param band=3\n.option sparse\n"


def test_klu_is_kept_when_the_run_fails_for_another_reason(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Timestep too small'\nexit 1\n"))
    include = tmp_path / "deck.inc"
    include.write_text(".param band=3\n")
    code, text = bench.run_ngspice(tmp_path / "deck.sp", tmp_path, tmp_path / "deck.log", include)
    assert code == 1 and "Timestep too small" in text
    assert include.read_text().endswith(".option klu\n") and text.count("Timestep") == 1


def test_both_solvers_failing_returns_the_last_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Transient op failed'\nexit 1\n"))
    include = tmp_path / "deck.inc"
    include.write_text(".param band=3\n")
    code, text = bench.run_ngspice(tmp_path / "deck.sp", tmp_path, tmp_path / "deck.log", include)
    assert code == 1 and "op failed" in text and include.read_text().endswith(".option sparse\n")


def case_folder(tmp_path, carry=0.18, **changes):
    """A case folder with model_ss.json fitted to the netlists as they are now."""
    record = json.loads(pathlib.Path("tests/cases/model_tt.json").read_text())
    record.update({"corner": "ss", "reload_carry": carry, "netlists": bench.model_cases.netlist_hashes(),
                   **changes})
    (tmp_path / "model_ss.json").write_text(json.dumps(record))
    return tmp_path


class SlowCorner:
    name, wscale, vdd = "ss", 1.0, 0.7


def test_the_carry_comes_from_the_case_file_of_the_corner(tmp_path):
    cases = case_folder(tmp_path)
    assert bench.case_carry(SlowCorner(), cases) == 0.18
    (cases / "model_ss_w2.json").write_text((cases / "model_ss.json").read_text().replace('"reload_carry": 0.18',
                                                                                         '"reload_carry": -0.05'))
    doubled = SlowCorner()
    doubled.wscale = 2.0
    assert bench.case_carry(doubled, cases) == -0.05


def test_a_stale_missing_or_garbled_case_file_fails(tmp_path):
    hashes = bench.model_cases.netlist_hashes()
    stale = dict(hashes, **{next(iter(hashes)): "0" * 64})
    with pytest.raises(bench.BenchError, match="stale"):
        bench.case_carry(SlowCorner(), case_folder(tmp_path, netlists=stale))
    with pytest.raises(bench.BenchError):
        bench.case_carry(SlowCorner(), tmp_path / "nowhere")
    (tmp_path / "model_ss.json").write_text('{"corner": "ss", "reload_carry": 0.1')
    with pytest.raises(bench.BenchError):
        bench.case_carry(SlowCorner(), tmp_path)
    record = json.loads(pathlib.Path("tests/cases/model_tt.json").read_text())
    record.pop("reload_carry", None)
    record["netlists"] = hashes
    (tmp_path / "model_ss.json").write_text(json.dumps(record))
    with pytest.raises(bench.BenchError):
        bench.case_carry(SlowCorner(), tmp_path)
    odd = SlowCorner()
    odd.wscale = 1.5
    with pytest.raises(bench.BenchError):
        bench.case_carry(odd, case_folder(tmp_path))
