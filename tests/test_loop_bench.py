import pytest

from mdll import loop_bench


def test_bits_are_msb_first_and_refuse_a_code_that_does_not_fit():
    assert loop_bench.bits(8, 5) == "0 vdd 0 0 0"
    assert loop_bench.bits(1, 5) == "0 0 0 0 vdd"
    assert loop_bench.bits(6, 3, high="hi", low="lo") == "hi hi lo"
    with pytest.raises(loop_bench.BenchError):
        loop_bench.bits(32, 5)


def test_bisection_finds_the_slowest_code_that_reaches_the_target():
    def falling(code):
        return loop_bench.TARGET_HZ * (1.2 - 0.01 * code)

    assert loop_bench.slowest_reaching(falling, 7) == 20
    assert loop_bench.slowest_reaching(lambda code: 0.0, 7) == 0
    assert loop_bench.slowest_reaching(lambda code: 2 * loop_bench.TARGET_HZ, 5) == 31


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.Corner()
