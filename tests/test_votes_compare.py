import numpy as np
import pytest

from mdll import model, votes_compare

HEADER = "ref_mhz,band,decision,early,miss,passed\n"


def ring_at(period_ps):
    """Every band's fine code 64 at the given period."""
    params = model.check_params({
        "corner": "ss", "wscale": 1.0, "vdd": 0.665,
        "ring_ghz_fine0": [3.3] * 32, "ring_ghz_fine127": [3.1] * 32,
        "fine_ps_per_code": [None] * 32, "fine_dnl_lsb": 0.2,
        "detector_offset_ps": 0.0, "reload_error_ps": 0.0, "reload_carry": 0.0,
        "window_open_ps": 60.0, "window_close_ps": 90.0, "source": "test"})
    params["period0_ps"] = np.full(32, period_ps - 64 * 0.25)
    params["period127_ps"] = np.full(32, period_ps + 63 * 0.25)
    return params


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return path


def test_votes_are_read_by_case_in_order(tmp_path):
    path = write(tmp_path / "votes.csv", ["300,8,1,0,1,0", "300,8,2,1,0,0", "400,16,1,0,1,0"])
    assert votes_compare.read_votes(path) == {(300.0, 8): [(0, 1, 0), (1, 0, 0)], (400.0, 16): [(0, 1, 0)]}


@pytest.mark.parametrize("rows", [["300,8,2,0,1,0"], ["300,8,1,0,2,0"], ["300,8,1,0,x,0"], ["300,8,1,0,1"], []])
def test_garbled_votes_fail(tmp_path, rows):
    with pytest.raises(votes_compare.VotesError):
        votes_compare.read_votes(write(tmp_path / "votes.csv", rows))


def test_missing_votes_or_columns_fail(tmp_path):
    with pytest.raises(votes_compare.VotesError):
        votes_compare.read_votes(tmp_path / "none.csv")
    (tmp_path / "short.csv").write_text("ref_mhz,band,decision,early,miss\n300,8,1,0,1\n")
    with pytest.raises(votes_compare.VotesError):
        votes_compare.read_votes(tmp_path / "short.csv")


def test_ring_on_ref_reloads_and_a_ring_far_slow_misses_then_reads_early():
    on_ref = votes_compare.model_votes(ring_at(2500.0 / 8), 400.0, 8, 6)
    assert len(on_ref) == 6 and not any(miss or passed for _, miss, passed in on_ref)
    # 8 periods of 3900 ps against REF at 2500 ps: the window opens in REF's next low half
    slow = votes_compare.model_votes(ring_at(3900.0 / 8), 400.0, 8, 6)
    assert slow == [(0, 1, 0), (1, 0, 0)] * 3


def test_comparison_counts_flags_and_alike_decisions():
    params = ring_at(3900.0 / 8)
    measured = {(400.0, 8): [(0, 1, 0), (1, 0, 0), (0, 1, 0), (0, 1, 0)]}
    case, = votes_compare.compare(params, measured)
    assert case["transistors"] == [1, 3, 0] and case["model"] == [2, 2, 0]
    assert case["agree"] == 3 and case["decisions"] == 4
