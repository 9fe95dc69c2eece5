import pytest

from standin import run_measures

@pytest.mark.parametrize("case, delay", [("decoder_rise_slowest.sp", 150), ("decoder_fall_slowest.sp", 170)])
def test_worst_delay_is_the_slowest_rise_or_fall(case, delay, tmp_path):
    run = run_measures("decoder.sp", case, tmp_path)
    assert run.errors == []
    assert run["decoder_errors"] == 0
    assert run["decoder_delay_ps"] == pytest.approx(delay, abs=2)


def test_weak_selected_and_stray_unselected_outputs_count_once_each(tmp_path):
    run = run_measures("decoder.sp", "decoder_two_wrong_outputs.sp", tmp_path)
    assert run.errors == []
    assert run["decoder_errors"] == 2


@pytest.mark.parametrize("case", ["decoder_no_s9.sp", "decoder_no_supply.sp"])
def test_missing_node_prints_no_figure(case, tmp_path):
    run = run_measures("decoder.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == set()


def test_output_that_never_rises_prints_no_delay(tmp_path):
    run = run_measures("decoder.sp", "decoder_s6_never_rises.sp", tmp_path)
    assert run.errors
    assert "decoder_delay_ps" not in run.figures()
