import pytest

from standin import run_measures

def test_right_outputs_give_no_errors_and_both_margins(tmp_path):
    run = run_measures("sense.sp", "sense_sa_hold_higher.sp", tmp_path)
    assert run.errors == []
    assert run["sense_errors"] == 0
    assert run["switch_margin_mv"] == pytest.approx(400, abs=5)
    assert run["hold_margin_mv"] == pytest.approx(300, abs=5)


def test_each_wrong_latch_bit_counts_once(tmp_path):
    run = run_measures("sense.sp", "sense_three_wrong_bits.sp", tmp_path)
    assert run.errors == []
    assert run["sense_errors"] == 3


@pytest.mark.parametrize("case", ["sense_sa_hold_higher.sp", "sense_sb_hold_higher.sp"])
def test_hold_margin_takes_the_higher_output(case, tmp_path):
    run = run_measures("sense.sp", case, tmp_path)
    assert run["hold_margin_mv"] == pytest.approx(300, abs=5)


@pytest.mark.parametrize("case", ["sense_sa_hold_higher.sp", "sense_sb_hold_higher.sp"])
def test_switch_margin_takes_the_weaker_output(case, tmp_path):
    run = run_measures("sense.sp", case, tmp_path)
    assert run["switch_margin_mv"] == pytest.approx(400, abs=5)


@pytest.mark.parametrize("case", ["sense_no_nor_latch.sp", "sense_no_sb.sp", "sense_no_supply.sp"])
def test_missing_node_prints_no_figure(case, tmp_path):
    run = run_measures("sense.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == set()
