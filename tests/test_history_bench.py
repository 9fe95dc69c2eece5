import pytest

from standin import run_measures

LEFT_BEHIND = pytest.mark.xfail(strict=True, reason="the history bench prints its error count after a failed measure")


def test_alternating_results_give_no_errors(tmp_path):
    run = run_measures("history.sp", "history_right.sp", tmp_path)
    assert run.errors == []
    assert run["errors"] == 0


def test_wrong_dout_cell_and_latch_count_once_each(tmp_path):
    run = run_measures("history.sp", "history_three_wrong.sp", tmp_path)
    assert run.errors == []
    assert run["errors"] == 3


@pytest.mark.xfail(strict=True, reason="dout is sampled 0.1 ns before the next rising edge, so a dout that changes "
                                       "with that edge and the latch clear is never seen")
def test_dout_that_does_not_hold_across_the_next_edge_is_an_error(tmp_path):
    run = run_measures("history.sp", "history_dout_early.sp", tmp_path)
    assert run["errors"] >= 6


@pytest.mark.parametrize("case", [
    pytest.param("history_no_nor_latch.sp", marks=LEFT_BEHIND),
    pytest.param("history_no_supply.sp", marks=LEFT_BEHIND),
])
def test_missing_node_prints_no_figure(case, tmp_path):
    run = run_measures("history.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == set()
