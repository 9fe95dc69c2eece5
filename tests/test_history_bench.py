import pytest

from standin import run_measures

def test_alternating_results_give_no_errors(tmp_path):
    run = run_measures("history.sp", "history_right.sp", tmp_path)
    assert run.errors == []
    assert run["errors"] == 0


def test_wrong_dout_cell_and_latch_count_once_each(tmp_path):
    run = run_measures("history.sp", "history_three_wrong.sp", tmp_path)
    assert run.errors == []
    assert run["errors"] == 3


def test_dout_that_does_not_hold_across_the_next_edge_is_an_error(tmp_path):
    run = run_measures("history.sp", "history_dout_early.sp", tmp_path)
    assert run["errors"] == 8


@pytest.mark.parametrize("case", ["history_no_nor_latch.sp", "history_no_supply.sp", "history_no_trim_code.sp"])
def test_missing_node_prints_no_figure(case, tmp_path):
    run = run_measures("history.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == set()
