import json
import math
import os
import pathlib
import stat

import numpy as np
import pytest

from mdll import bias_figures as bias
from mdll import bench, model_cases
from mdll.bench import BenchError, Corner


def sweep(poles_hz, gain, start=10.0, stop=100e9, per_decade=40):
    """Loop gain of a DC gain over real poles, on the deck's log grid."""
    frequency = np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles_hz:
        loop /= 1 + 1j * frequency / pole
    return frequency, loop.real, loop.imag


# loop figures

def test_two_pole_loop_gives_its_crossing_and_phase_margin():
    gain, first, second = 100.0, 1e3, 100e3
    # |T| = 1 where (1 + u/f1^2)(1 + u/f2^2) = gain^2, u = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    dc_db, unity_hz, margin_deg = bias.loop_figures(*sweep((first, second), gain))
    assert dc_db == pytest.approx(40.0, abs=1e-3)
    assert unity_hz == pytest.approx(unity, rel=5e-3)
    assert margin_deg == pytest.approx(margin, abs=0.2)
    assert 50 < margin_deg < 55


def test_phase_is_unwrapped_past_minus_180():
    # three equal poles: |T| = 1 at 9.95 times the pole, where the phase is -252.8 degrees
    dc_db, unity_hz, margin_deg = bias.loop_figures(*sweep((1e6, 1e6, 1e6), 1000.0))
    assert unity_hz == pytest.approx(1e6 * math.sqrt(99), rel=5e-3)
    assert margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.3)
    assert margin_deg < 0


def test_no_crossing_or_positive_feedback_fails():
    with pytest.raises(BenchError, match="does not fall through 0 dB"):
        bias.loop_figures(*sweep((1e3,), 0.5))
    with pytest.raises(BenchError, match="does not fall through 0 dB"):
        bias.loop_figures(*sweep((1e3,), 1e12, stop=1e6))
    frequency, real, imag = sweep((1e3, 100e3), 100.0)
    with pytest.raises(BenchError, match="positive feedback"):
        bias.loop_figures(frequency, -real, -imag)
    with pytest.raises(BenchError):
        bias.loop_figures(frequency[::-1], real, imag)


# operating-point figures

def test_stage_gain_from_known_gm_and_gds():
    # 1 mS load, 0.2 mS of output conductance, 0.7 mS of latch gm: 2 mS over 0.5 mS
    assert bias.stage_gain(2e-3, 0.1e-3, 0.7e-3, 0.06e-3, 0.04e-3, 1000.0) == pytest.approx(4.0)
    assert bias.stage_gain(2e-3, 0.1e-3, 0.0, 0.06e-3, 0.04e-3, 1000.0) == pytest.approx(2e-3 / 1.2e-3)


def test_a_latch_that_outweighs_the_load_is_bistable():
    with pytest.raises(BenchError, match="bistable"):
        bias.stage_gain(2e-3, 0.1e-3, 1.3e-3, 0.06e-3, 0.04e-3, 1000.0)
    balanced = 1 / 1000.0 + 0.1e-3 + 0.06e-3 + 0.04e-3
    with pytest.raises(BenchError, match="bistable"):
        bias.stage_gain(2e-3, 0.1e-3, balanced, 0.06e-3, 0.04e-3, 1000.0)


def test_smaller_margin_is_picked_in_both_orders():
    high, low, smaller = bias.amp_margins(0.7, 0.45, 0.2, 0.19)
    assert (high, low, smaller) == (pytest.approx(0.05), pytest.approx(0.26), pytest.approx(0.05))
    high, low, smaller = bias.amp_margins(0.7, 0.3, 0.1, 0.25)
    assert (high, low, smaller) == (pytest.approx(0.3), pytest.approx(0.05), pytest.approx(0.05))


def test_swing_share_against_the_tt_swing():
    assert bias.swing_pct(200.0, 250.0) == pytest.approx(-20.0)
    assert bias.swing_pct(275.0, 250.0) == pytest.approx(10.0)
    assert bias.swing_pct(250.0, 250.0) == 0.0


# log lines

def test_figure_lines_are_read_once_each():
    text = "tail_v = 0.45\nxtail_v = 9\nNote: ring_swing_v = 0.2 is not a figure\nring_swing_v = 1.9E-01 \n"
    assert bias.read_lines(text, ("tail_v", "ring_swing_v")) == {"tail_v": 0.45, "ring_swing_v": 0.19}


def test_a_missing_repeated_or_garbled_line_fails():
    with pytest.raises(BenchError, match="tail_v 0 times"):
        bias.read_lines("ring_swing_v = 0.2\n", ("tail_v", "ring_swing_v"))
    with pytest.raises(BenchError, match="2 times"):
        bias.read_lines("tail_v = 0.45\ntail_v = 0.46\n", ("tail_v",))
    for garbled in ("tail_v = abc\n", "tail_v = nan\n", "tail_v =\n", "tail_v = inf\n"):
        with pytest.raises(BenchError, match="printed tail_v as"):
            bias.read_lines(garbled, ("tail_v",))


# the deck through a stand-in ngspice

LOG = """vdd_v = 0.7
tail_v = 0.45
repo_v = 0.47
noutp_vdssat_v = 0.12
noutn_vdssat_v = 0.19
stage_imbalance_v = 1e-08
n3_gm_s = 0.002
n3_gds_s = 0.0001
n8_gm_s = 0.0007
n8_gds_s = 6e-05
n1_gds_s = 4e-05
load_ohm = 1000
ring_ghz = 2.3
ring_swing_v = 0.227
tail_mean_v = 0.452
tail_ripple_v = 0.004
run_complete
"""


def stand_in(tmp_path, monkeypatch, log):
    (tmp_path / "log.txt").write_text(log)
    frequency, real, imag = sweep((1e3, 100e3), 100.0)
    rows = "".join(f"{f:.10e} {r:.10e} {i:.10e}\n" for f, r, i in zip(frequency, real, imag))
    (tmp_path / "loop.dat").write_text(" frequency loop_re loop_im\n" + rows)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncp {tmp_path / 'loop.dat'} model_bias_loop.dat\ncat {tmp_path / 'log.txt'}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_WSCALE": "1.0"})


def test_the_bench_figures_come_from_the_deck_lines(tmp_path, monkeypatch):
    found = bias.measure_bias(stand_in(tmp_path, monkeypatch, LOG))
    assert found["ring_swing_mv"] == pytest.approx(227.0)
    assert found["stage_gain"] == pytest.approx(4.0)
    assert found["replica_swing_mv"] == pytest.approx(230.0)
    assert found["amp_margin_high_mv"] == pytest.approx(130.0)
    assert found["amp_margin_low_mv"] == pytest.approx(260.0)
    assert found["amp_margin_mv"] == pytest.approx(130.0)
    assert found["tail_mv"] == pytest.approx(452.0)
    assert found["tail_ripple_mv"] == pytest.approx(4.0)
    assert found["bias_loop_gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert 50 < found["bias_phase_margin_deg"] < 55
    include = (tmp_path / "run" / "model_bias.inc").read_text()
    assert '.include "h"' in include and "op_only" not in include


@pytest.mark.parametrize("change", [("ring_swing_v = 0.227\n", ""), ("n8_gm_s = 0.0007", "n8_gm_s = -nan"),
                                    ("run_complete\n", ""), ("n8_gm_s = 0.0007", "n8_gm_s = 0.0013"),
                                    ("stage_imbalance_v = 1e-08", "stage_imbalance_v = 0.03")])
def test_a_missing_or_garbled_deck_line_fails_the_bench(tmp_path, monkeypatch, change):
    corner = stand_in(tmp_path, monkeypatch, LOG.replace(*change))
    with pytest.raises(BenchError):
        bias.measure_bias(corner)


# swing against tt

def tt_case(tmp_path, **changes):
    record = json.loads(pathlib.Path("tests/cases/model_tt.json").read_text())
    for key in ("ring_swing_mv", "replica_swing_mv"):
        record.pop(key, None)
    record.update({"netlists": model_cases.netlist_hashes(), **changes})
    (tmp_path / "model_tt.json").write_text(json.dumps(record))
    return tmp_path


def test_the_tt_swings_come_from_the_case_file(tmp_path):
    folder = tt_case(tmp_path, ring_swing_mv=227.5, replica_swing_mv=314.0)
    assert model_cases.recorded_swing("ring_swing_mv", folder) == 227.5
    assert model_cases.recorded_swing("replica_swing_mv", folder) == 314.0


def test_a_case_file_without_a_swing_or_a_stale_one_fails(tmp_path):
    with pytest.raises(model_cases.model.ParameterError, match="no ring_swing_mv"):
        model_cases.recorded_swing("ring_swing_mv", tt_case(tmp_path))
    with pytest.raises(model_cases.model.ParameterError, match="no replica_swing_mv"):
        model_cases.recorded_swing("replica_swing_mv", tt_case(tmp_path, ring_swing_mv=227.5))
    for value in ("227", -1.0, None, True):
        with pytest.raises(model_cases.model.ParameterError, match="no ring_swing_mv"):
            model_cases.recorded_swing("ring_swing_mv", tt_case(tmp_path, ring_swing_mv=value))
    hashes = model_cases.netlist_hashes()
    stale = dict(hashes, **{next(iter(hashes)): "0" * 64})
    with pytest.raises(model_cases.model.ParameterError, match="stale"):
        model_cases.recorded_swing("ring_swing_mv", tt_case(tmp_path, ring_swing_mv=227.5, netlists=stale))
    with pytest.raises(BenchError, match="stale"):
        bench.case_swing("ring_swing_mv", tmp_path)
    with pytest.raises(BenchError, match="no ring_swing_mv"):
        bench.case_swing("ring_swing_mv", tmp_path / "nowhere")


class FakeCorner:
    def __init__(self, name, wscale):
        self.name, self.wscale = name, wscale


def test_seeds_run_at_ss_with_the_estimated_wires_alone(monkeypatch):
    monkeypatch.setattr(bias, "case_swing", lambda key: {"ring_swing_mv": 200.0, "replica_swing_mv": 300.0}[key])
    monkeypatch.setattr(bias, "seed_replica_swings", lambda corner: [190.0, 230.0, 180.0, 210.0])
    assert bias.against_tt(FakeCorner("ss", 2.0), {"ring_swing_mv": 210.0}, seeds=True) == {"ring_swing_pct": pytest.approx(5.0)}
    assert list(bias.against_tt(FakeCorner("tt", 1.0), {"ring_swing_mv": 210.0}, seeds=True)) == ["ring_swing_pct"]
    assert list(bias.against_tt(FakeCorner("ss", 1.0), {"ring_swing_mv": 210.0})) == ["ring_swing_pct"]
    found = bias.against_tt(FakeCorner("ss", 1.0), {"ring_swing_mv": 190.0}, seeds=True)
    assert found == {"ring_swing_pct": pytest.approx(-5.0), "replica_swing_seed_min_pct": pytest.approx(-40.0),
                     "replica_swing_seed_max_pct": pytest.approx(100 * (230 / 300 - 1))}
