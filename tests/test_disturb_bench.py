import pytest

from standin import run_measures

@pytest.mark.parametrize("case, disturbance", [
    ("disturb_first_low_node_rises.sp", 250),
    ("disturb_last_high_node_drops.sp", 280),
    ("disturb_low_node_of_high_cell_rises.sp", 260),
    ("disturb_high_node_of_high_cell_drops.sp", 270),
])
def test_disturbance_is_the_largest_move_of_either_node_in_any_cell(case, disturbance, tmp_path):
    run = run_measures("disturb.sp", case, tmp_path)
    assert run.errors == []
    assert run["disturbance_mv"] == pytest.approx(disturbance, abs=2)
    assert run["flips"] == 0


def test_cells_that_end_on_the_other_side_are_flips(tmp_path):
    run = run_measures("disturb.sp", "disturb_two_flips.sp", tmp_path)
    assert run.errors == []
    assert run["flips"] == 2
    assert run["disturbance_mv"] == pytest.approx(1200, abs=2)


@pytest.mark.parametrize("case", ["disturb_no_qb.sp", "disturb_no_supply.sp"])
def test_missing_node_prints_no_figure(case, tmp_path):
    run = run_measures("disturb.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == set()


def test_search_without_a_code_prints_no_figure(tmp_path):
    run = run_measures("disturb.sp", "disturb_no_trim_code.sp", tmp_path)
    assert run.figures() == set()
