import os
import stat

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
