import math
import types

import numpy as np
import pytest

from mdll import reload_bench
from mdll import reload_measure as rm
from mdll.measure import MeasureError

PERIOD = 312.5e-12
STEP = 0.5e-12


def sine(delay, period=PERIOD, amplitude=0.15, stop=3e-9):
    """A differential sine whose rising zero crossings lie at delay + k * period."""
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.sin(2 * math.pi * (time - delay) / period)


def ramp(time, moment, slope, high=0.25):
    """A differential step that rises through zero at moment with the given slope, clipped at +-high."""
    return np.clip((time - moment) * slope, -high, high)


def test_ring_period_of_a_known_sine_and_a_still_ring():
    time, value = sine(40e-12, period=400e-12)
    assert rm.ring_period(time, [value, -value], 0.5e-9) == pytest.approx(400e-12, abs=0.01e-12)
    with pytest.raises(MeasureError):
        rm.ring_period(time, [np.zeros_like(time)], 0.0)


def test_reload_crossings_pick_the_eighth_edge_next_to_ref_in_either_order():
    time, feedback = sine(100e-12)
    for ref_moment in (2.6e-9 - 7e-12, 2.6e-9 + 9e-12):
        edges = rm.reload_crossings(time, ramp(time, ref_moment, 4e9), feedback, PERIOD)
        assert edges["ref"] == pytest.approx(ref_moment, abs=0.05e-12)
        assert edges["fb"] == pytest.approx(2.6e-9, abs=0.05e-12)
        assert edges["fb_previous"] == pytest.approx(2.6e-9 - PERIOD / 2, abs=0.05e-12)
        assert edges["fb_next"] == pytest.approx(2.6e-9 + PERIOD / 2, abs=0.05e-12)


def test_reload_crossings_pick_the_numbered_reload():
    # REF rises at 0.4 ns (the launch) and every 2.5 ns after, FB crosses 3 ps late
    time = np.arange(0, 5.7e-9, STEP)
    reference = np.where(time < 0.4e-9 - 0.625e-9, -0.2, 0.2 * np.sin(2 * math.pi * (time - 0.4e-9) / 2.5e-9))
    _, feedback = sine(0.4e-9 + 3e-12, stop=5.7e-9)
    for reload, moment in ((0, 0.4e-9), (1, 2.9e-9), (2, 5.4e-9), (None, 5.4e-9)):
        edges = rm.reload_crossings(time, reference, feedback, PERIOD, reload)
        assert edges["ref"] == pytest.approx(moment, abs=0.05e-12)
        assert edges["fb"] - edges["ref"] == pytest.approx(3e-12, abs=0.05e-12)
    with pytest.raises(MeasureError):
        rm.reload_crossings(time, reference, feedback, PERIOD, 3)


def test_reload_crossings_refuse_a_missing_ref_or_a_far_feedback():
    time, feedback = sine(100e-12)
    with pytest.raises(MeasureError):
        rm.reload_crossings(time, np.full_like(time, -0.2), feedback, PERIOD)
    with pytest.raises(MeasureError):
        rm.reload_crossings(time, ramp(time, 2.6e-9, 4e9), np.full_like(time, 0.1), PERIOD)


def test_select_margins_take_the_earlier_crossing_for_the_rise_and_the_later_for_the_fall():
    edges = {"ref": 1000e-12, "fb": 1010e-12, "fb_previous": 844e-12, "fb_next": 1166e-12}
    margins = rm.select_margins(edges, 950e-12, 1070e-12)
    assert margins == pytest.approx({"open_after_previous": 106e-12, "open_before_edge": 50e-12,
                                     "close_after_edge": 60e-12, "close_before_next": 96e-12})
    swapped = dict(edges, ref=1010e-12, fb=1000e-12)
    assert rm.select_margins(swapped, 950e-12, 1070e-12) == pytest.approx(margins)
    late = rm.select_margins(edges, 1005e-12, 1070e-12)
    assert late["open_before_edge"] == pytest.approx(-5e-12)


def test_select_edges_find_the_window_around_the_crossings():
    time = np.arange(0, 2e-9, STEP)
    sel = np.where((time > 0.95e-9) & (time < 1.1e-9), 0.7, 0.0)
    rise, fall = rm.select_edges(time, sel, 0.35, 1.0e-9, PERIOD)
    assert rise == pytest.approx(0.95e-9, abs=STEP) and fall == pytest.approx(1.1e-9, abs=STEP)
    with pytest.raises(MeasureError):
        rm.select_edges(time, np.where(time > 0.95e-9, 0.7, 0.0), 0.35, 1.0e-9, PERIOD)
    with pytest.raises(MeasureError):
        rm.select_edges(time, sel, 0.35, 1.8e-9, PERIOD)


def test_excursion_of_a_known_dip():
    time = np.arange(0, 1e-9, STEP)
    com = 0.29 - 0.05 * np.exp(-((time - 0.5e-9) / 10e-12) ** 2)
    assert rm.excursion(time, com, 0.4e-9, 0.6e-9) == pytest.approx(0.05, rel=1e-3)
    assert rm.excursion(time, com + 0.1 * (time > 0.55e-9), 0.4e-9, 0.6e-9) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(MeasureError):
        rm.excursion(time, com, 0.9e-9, 1.2e-9)


def test_slope_and_swing_of_known_waveforms():
    time = np.arange(0, 1e-9, STEP)
    assert rm.slope_at(time, ramp(time, 0.5e-9, 4e9), 0.5e-9) == pytest.approx(4e9, rel=1e-6)
    assert rm.slope_at(time, -ramp(time, 0.5e-9, 2e9), 0.5e-9) == pytest.approx(-2e9, rel=1e-6)
    time, value = sine(0.0, amplitude=0.16)
    assert rm.swing_at(time, value, 1.5e-9, PERIOD / 2) == pytest.approx(0.16, rel=1e-3)
    with pytest.raises(MeasureError):
        rm.swing_at(time, value, 2.95e-9, PERIOD / 2)
    with pytest.raises(MeasureError):
        rm.slope_at(time, value, 0.0)


def test_mismatch_is_ref_against_fb_with_its_sign():
    assert rm.mismatch_pct(0.22, 0.2) == pytest.approx(10.0)
    assert rm.mismatch_pct(0.2, 0.22) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(MeasureError):
        rm.mismatch_pct(0.2, 0.0)
    with pytest.raises(MeasureError):
        rm.mismatch_pct(float("nan"), 0.2)


def test_crossing_shift_after_a_toggle():
    time, quiet = sine(100e-12)
    moved = np.where(time < 1e-9, quiet, 0.15 * np.sin(2 * math.pi * (time - 100e-12 - 0.3e-12) / PERIOD))
    assert rm.crossing_shift(time, quiet, time, moved, 1e-9, 2.9e-9) == pytest.approx(0.3e-12, abs=0.01e-12)
    assert rm.crossing_shift(time, moved, time, quiet, 1e-9, 2.9e-9) == pytest.approx(-0.3e-12, abs=0.01e-12)
    assert rm.crossing_shift(time, quiet, time, quiet, 1e-9, 2.9e-9) == 0.0
    with pytest.raises(MeasureError):
        rm.crossing_shift(time, quiet, time, np.where(time < 1e-9, quiet, 0.2), 1e-9, 2.9e-9)


def test_worst_keeps_the_sign_and_ignores_the_order():
    assert rm.worst([1.0, -3.0, 2.0]) == -3.0
    assert rm.worst([2.0, -3.0, 1.0]) == -3.0
    assert rm.worst([-1.0, 3.0]) == 3.0
    assert rm.worst([3.0, -1.0]) == 3.0
    with pytest.raises(MeasureError):
        rm.worst([])
    with pytest.raises(MeasureError):
        rm.worst([1.0, float("nan")])


def test_static_error_follows_the_slower_path():
    # REF's path is 5 ps shorter, so FB must come 5 ps early, less the sampler's own 1 ps
    assert rm.static_error(1e-12, 60e-12, 65e-12) == pytest.approx(-4e-12)
    assert rm.static_error(1e-12, 65e-12, 60e-12) == pytest.approx(6e-12)


def test_balance_code_moves_against_the_error_and_stays_in_range():
    # 5 ps late against a balance at -1 ps, with 2 ps a code: three codes faster
    assert rm.balance_code(64, 5e-12, -1e-12, 2e-12) == pytest.approx(61.0)
    assert rm.balance_code(64, -1e-12, 5e-12, 2e-12) == pytest.approx(67.0)
    assert rm.balance_code(0, 0.9e-12, 0.0, 2e-12) == pytest.approx(-0.45)
    with pytest.raises(MeasureError):
        rm.balance_code(1, 5e-12, 0.0, 2e-12)
    with pytest.raises(MeasureError):
        rm.balance_code(126, -5e-12, 0.0, 2e-12)
    with pytest.raises(MeasureError):
        rm.balance_code(64, 5e-12, 0.0, -2e-12)
    with pytest.raises(MeasureError):
        rm.balance_code(64, float("nan"), 0.0, 2e-12)


def test_fine_code_reads_active_low_lines_msb_first():
    levels = [0.0, 0.7, 0.7, 0.7, 0.7, 0.02, 0.69]
    assert rm.fine_code(levels, 0.7) == 0b1000010
    assert rm.fine_code(levels[::-1], 0.7) == 0b0100001
    assert rm.fine_code([0.7] * 7, 0.7) == 0
    with pytest.raises(MeasureError):
        rm.fine_code([0.0, 0.35, 0.7], 0.7)
    with pytest.raises(MeasureError):
        rm.fine_code([], 0.7)
    with pytest.raises(MeasureError):
        rm.fine_code([float("nan")], 0.7)


def test_figures_read_each_named_line_once():
    text = "noise\nlow_pin_ps = 0.7683\nhigh_pin_ps = 1.0066\nearly_votes = 3\n"
    assert rm.figures(text, ["low_pin_ps", "early_votes"]) == {"low_pin_ps": 0.7683, "early_votes": 3.0}
    with pytest.raises(MeasureError):
        rm.figures(text, ["low_inner_ps"])
    with pytest.raises(MeasureError):
        rm.figures(text + "low_pin_ps = 1\n", ["low_pin_ps"])
    with pytest.raises(MeasureError):
        rm.figures("low_pin_ps = x1\n", ["low_pin_ps"])
    with pytest.raises(MeasureError):
        rm.figures("low_pin_ps = nan\n", ["low_pin_ps"])


def test_mismatch_netlist_gives_every_device_its_own_sigma():
    text = ("* cell\nN1 OUTN INP SREF VSS nmos_lvt l=20n nfin=64\n"
            "NM3 VDD N_M3_g N_M3_s VDD pmos_lvt l=2e-08 nfin=2 $x=0.071 $y=0.189\n"
            "Nx a b c d nmos_lvt l=20n nfin=2 m=2\nR1 VDD OUTP {1.1k*rscale}\n")
    lines = reload_bench.mismatch_netlist(text).splitlines()
    assert "delvtrand={agauss(0,0.001875,1)}" in lines[1]
    assert "delvtrand={agauss(0,0.0106066,1)}" in lines[2] and lines[2].endswith("$x=0.071 $y=0.189")
    assert "delvtrand={agauss(0,0.0075,1)}" in lines[3]
    assert lines[4] == "R1 VDD OUTP {1.1k*rscale}"
    with pytest.raises(reload_bench.BenchError):
        reload_bench.mismatch_netlist("R1 a b 1k\n")


def test_code_params_are_msb_first_and_refuse_a_code_that_does_not_fit():
    text = reload_bench.code_params(8, 71)
    assert ".param b4=0 b3=1 b2=0 b1=0 b0=0" in text
    assert ".param f6=1 f5=0 f4=0 f3=0 f2=1 f1=1 f0=1" in text
    with pytest.raises(reload_bench.BenchError):
        reload_bench.code_params(32, 0)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.code_params(0, 128)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.Corner()


def test_sampler_paths_weigh_the_data_crossing_nearest_the_clock():
    time = np.arange(0, 1e-9, STEP)
    wave = {"time": time, "v(xpd.clk)": np.where(time > 0.47e-9, 0.7, 0.0),
            "sampled": ramp(time, 0.49e-9, 20e9) + ramp(time, 0.2e-9, 20e9) - ramp(time, 0.3e-9, 20e9)}
    ref_path, fb_path = reload_bench.sampler_paths(wave, 0.7, 0.4e-9, 0.41e-9, PERIOD)
    assert ref_path == pytest.approx(70e-12, abs=STEP) and fb_path == pytest.approx(80e-12, abs=0.1e-12)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.sampler_paths(wave, 0.7, 0.8e-9, 0.81e-9, PERIOD)


def test_a_fine_code_past_either_end_moves_one_band():
    assert reload_bench.moved_code(2, -20, 90.0) == (1, 70)
    assert reload_bench.moved_code(2, 140, 90.0) == (3, 50)
    assert reload_bench.moved_code(2, 64, 90.0) == (2, 64)
    assert reload_bench.moved_code(0, -20, 90.0) == (0, 0)
    assert reload_bench.moved_code(31, 140, 90.0) == (31, 127)


OPERATING_POINT = """Title: ring
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xring.o1p)\tvoltage
\t2\tv(n.xring.xs1.n1#di)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(xring.o1n)\tvoltage
Values:
 0\t7.000000000000000e-01
\t4.500000000000000e-01
\t1.000000000000000e-01
\t-5.000000000000000e-03
\t6.990000000000000e-01
"""


def test_operating_point_keeps_circuit_nodes_in_their_own_places():
    voltages = rm.operating_point(OPERATING_POINT)
    assert voltages == {"vdd": 0.7, "xring.o1p": 0.45, "xring.o1n": 0.699}
    assert rm.nodeset_lines(voltages).splitlines() == [
        ".nodeset v(vdd)=0.7", ".nodeset v(xring.o1p)=0.45", ".nodeset v(xring.o1n)=0.699"]


def test_operating_point_refuses_a_cut_or_garbled_file():
    with pytest.raises(MeasureError):
        rm.operating_point(OPERATING_POINT[:-40])
    with pytest.raises(MeasureError):
        rm.operating_point(OPERATING_POINT.replace("4.500000000000000e-01", "x"))
    with pytest.raises(MeasureError):
        rm.operating_point("")
    with pytest.raises(MeasureError):
        rm.operating_point(OPERATING_POINT.replace("6.990000000000000e-01", "nan"))


REST = {"xring.o1p": 0.42, "xring.o1n": 0.66, "xring.o2p": 0.43, "xring.o2n": 0.65,
        "xring.o3p": 0.43, "xring.o3n": 0.65, "xring.o4p": 0.44, "xring.o4n": 0.65,
        "xring.xcore.refap": 0.47, "xring.xcore.refan": 0.665, "xring.refp": 0.46, "xring.refn": 0.66}
REST.update({f"xring.xcore.{bank}{side}.x{bit}": 0.0 for bank in rm.BAND_BANKS for side in "pn" for bit in range(5)})


def test_rest_swings_are_n_minus_p_for_every_bank():
    swings = rm.rest_swings(REST, "xring.")
    assert swings["xb1"] == pytest.approx(0.24) and swings["xb4"] == pytest.approx(0.21)
    assert swings["xba"] == pytest.approx(0.195) and swings["xbr"] == pytest.approx(0.20)
    with pytest.raises(MeasureError):
        rm.rest_swings(REST, "xcore.xring.")
    with pytest.raises(MeasureError):
        rm.rest_swings(dict(REST, **{"xring.o2p": 0.65}), "xring.")
    renamed = {name: value for name, value in REST.items() if not name.startswith("xring.xcore.xb3n.")}
    with pytest.raises(MeasureError):
        rm.rest_swings(renamed, "xring.")


def test_band_nets_start_only_off_bits_at_half_the_swing_with_the_node_sign():
    swings = rm.rest_swings(REST, "xring.")
    lines = rm.band_net_lines(swings, 0b10110, "xcore.xring.").splitlines()
    assert len(lines) == 2 * 6 * 2
    assert ".ic v(xcore.xring.xcore.xb1p.x0)=-0.12" in lines
    assert ".ic v(xcore.xring.xcore.xb1n.x3)=0.12" in lines
    assert ".ic v(xcore.xring.xcore.xbrn.x0)=0.1" in lines
    assert not any(".x1)" in line or ".x2)" in line or ".x4)" in line for line in lines)
    assert rm.band_net_lines(swings, 31, "xring.") == ""
    assert len(rm.band_net_lines(swings, 0, "xring.").splitlines()) == 60
    with pytest.raises(MeasureError):
        rm.band_net_lines(swings, 32, "xring.")
    with pytest.raises(MeasureError):
        rm.band_net_lines({"xb1": 0.24}, 3, "xring.")


def fake_ngspice(tmp_path, monkeypatch, logs):
    """Decks of a fake corner whose ngspice writes the given logs in turn; the steps it was run
    with are collected from the include."""
    steps = []

    def run(command, cwd, stdout, stderr):
        include = (tmp_path / "reload_ring.inc").read_text()
        steps.append(float(include.split("max_step=")[1].split()[0]))
        stdout.write(logs[len(steps) - 1])
        return types.SimpleNamespace(returncode=0)

    monkeypatch.setattr(reload_bench.subprocess, "run", run)
    monkeypatch.setattr(reload_bench, "children_cpu", lambda: 0.0)
    corner = types.SimpleNamespace(name="ff", folder=tmp_path)
    return reload_bench.Decks(corner), steps


STALL = "doAnalyses: TRAN:  Timestep too small; time = 4.07e-10\nrun simulation(s) aborted\n"


def test_a_stalled_run_is_run_once_more_at_two_thirds_of_its_step(tmp_path, monkeypatch):
    decks, steps = fake_ngspice(tmp_path, monkeypatch, [STALL, "run_complete\n"])
    assert "run_complete" in decks.run("reload_ring", "", "toggled", 1e-9, step=1.5e-12)
    assert steps == pytest.approx([1.5e-12, 1e-12])
    assert "Timestep too small" in (tmp_path / "toggled_stalled.log").read_text()
    assert "Timestep too small" not in (tmp_path / "toggled.log").read_text()


def test_a_second_stall_or_a_missing_end_mark_fails(tmp_path, monkeypatch):
    decks, _ = fake_ngspice(tmp_path, monkeypatch, [STALL, STALL])
    with pytest.raises(reload_bench.BenchError):
        decks.run("reload_ring", "", "toggled", 1e-9, step=1.5e-12)
    decks, steps = fake_ngspice(tmp_path, monkeypatch, ["no end\n"])
    with pytest.raises(reload_bench.BenchError):
        decks.run("reload_ring", "", "quiet", 1e-9, step=2e-12)
    assert len(steps) == 1


REF_PERIOD = 8 * PERIOD
LAUNCH = 0.4e-9


def core_wave(late_first=5e-12, late_after=-3e-12, reloads=4, fine=65, vdd=0.7):
    """A core run in the deck's names: REF launches at LAUNCH and reloads every REF period, FB
    crosses late_first after REF up to the first reload and late_after from the second on, SEL
    opens 40 ps before each REF crossing and shuts 60 ps after it, the sampler clock follows REF
    by 45 ps and its data follows FB by 50 ps. COM dips 10 mV at the first reload's window."""
    time = np.arange(0, LAUNCH + reloads * REF_PERIOD + 0.4e-9, STEP)

    def feedback(moment):
        late = np.where(moment < LAUNCH + 1.5 * REF_PERIOD + PERIOD / 4, late_first, late_after)
        return 0.18 * np.sin(2 * math.pi * (moment - LAUNCH - late) / PERIOD)

    reference = 0.2 * np.clip(20 * np.sin(2 * math.pi * (time - LAUNCH) / REF_PERIOD), -1, 1)
    reference[time < LAUNCH - REF_PERIOD / 4] = -0.2
    edges = LAUNCH + REF_PERIOD * np.arange(1, reloads + 1)
    sel = np.zeros_like(time)
    clock = np.zeros_like(time)
    for edge in edges:
        sel[(time > edge - 40e-12) & (time < edge + 60e-12)] = vdd
        clock[(time > edge + 45e-12) & (time < edge + 245e-12)] = vdd
    com = 0.25 - 0.01 * np.exp(-((time - (edges[0] - 35e-12)) / 3e-12) ** 2)
    wave = {"time": time, "refd": reference, "fbd": feedback(time), "sampled": feedback(time - 50e-12),
            "v(xcore.sel)": sel, "v(xcore.xring.xcore.xs1.com)": com, "v(xcore.xpd.clk)": clock}
    for bit in range(7):
        wave[f"v(f{bit})"] = np.full_like(time, 0.0 if fine >> bit & 1 else vdd)
    return wave


def test_mux_figures_at_the_first_and_the_fourth_reload():
    wave = core_wave()
    first = reload_bench.mux_figures(wave, 0.7, 400e6, 1)
    locked = reload_bench.mux_figures(wave, 0.7, 400e6, 4)
    assert first["launch_error_ps"] == pytest.approx(5, abs=0.05)
    assert locked["launch_error_ps"] == pytest.approx(-3, abs=0.05)
    # the rise is held against the earlier crossing, the fall against the later one
    assert first["open_before_edge_ps"] == pytest.approx(40, abs=0.6)
    assert locked["open_before_edge_ps"] == pytest.approx(37, abs=0.6)
    assert first["close_after_edge_ps"] == pytest.approx(55, abs=0.6)
    assert locked["close_after_edge_ps"] == pytest.approx(60, abs=0.6)
    assert first["open_after_previous_ps"] == pytest.approx(111.25, abs=0.6)
    assert first["close_before_next_ps"] == pytest.approx(101.25, abs=0.6)
    assert first["margin_pct"] == pytest.approx(100 * 40 / 39.0625, abs=2)
    assert locked["margin_pct"] == pytest.approx(100 * 37 / 39.0625, abs=2)
    assert first["com_mv"] == pytest.approx(10, abs=0.2) and locked["com_mv"] == pytest.approx(0, abs=0.01)
    assert first["ring_ghz"] == pytest.approx(3.2, abs=0.001) and locked["ring_ghz"] == pytest.approx(3.2, abs=0.001)
    for figures in (first, locked):
        assert figures["swing_error_pct"] == pytest.approx(100 * (0.2 / 0.18 - 1), abs=0.1)
        ref_slope, fb_slope = 0.2 * 20 * 2 * math.pi / REF_PERIOD, 0.18 * 2 * math.pi / PERIOD
        assert figures["slope_error_pct"] == pytest.approx(100 * (ref_slope / fb_slope - 1), abs=0.5)
        assert figures["ref_path_ps"] == pytest.approx(45, abs=0.6)
        assert figures["fb_path_ps"] == pytest.approx(50, abs=0.1)


def test_mux_figures_refuse_the_launch_and_a_reload_past_the_run():
    wave = core_wave(reloads=2)
    with pytest.raises(MeasureError):
        reload_bench.mux_figures(wave, 0.7, 400e6, 4)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.mux_figures(wave, 0.7, 400e6, 0)


def test_adjustment_agrees_with_the_deck_or_fails():
    # 3 ps early at the second reload, balance at -1 ps, 2 ps a code: one code slower than 64
    wave = core_wave(fine=65)
    log = "ref_cross = 5.4e-09\nadjusted_error_ps = -3.01\nadjusted_fine = 65\n"
    error, held = reload_bench.adjustment(log, wave, 0.7, PERIOD, 64, -1e-12, 2e-12)
    assert error == pytest.approx(-3e-12, abs=0.05e-12) and held == 65
    with pytest.raises(reload_bench.BenchError):
        reload_bench.adjustment(log.replace("-3.01", "-1.2"), wave, 0.7, PERIOD, 64, -1e-12, 2e-12)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.adjustment(log.replace("= 65", "= 66"), core_wave(fine=66), 0.7, PERIOD, 64, -1e-12, 2e-12)
    with pytest.raises(reload_bench.BenchError):
        reload_bench.adjustment(log, core_wave(fine=64), 0.7, PERIOD, 64, -1e-12, 2e-12)
    with pytest.raises(MeasureError):
        reload_bench.adjustment("adjusted_fine = 65\n", wave, 0.7, PERIOD, 64, -1e-12, 2e-12)
    with pytest.raises(MeasureError):
        reload_bench.adjustment(log, core_wave(reloads=1), 0.7, PERIOD, 64, -1e-12, 2e-12)
