import pytest

from standin import run_measures


def test_search_finds_the_known_pulse_and_right_values_give_no_errors(tmp_path):
    run = run_measures("column.sp", "column_right.sp", tmp_path)
    assert run.errors == []
    assert run["pulse_ns"] == pytest.approx(0.39, abs=0.007)
    assert abs(run["bitline_error_mv"]) < 4
    assert run["errors"] == 0


def test_wrong_latch_cell_and_dout_count_once_each(tmp_path):
    run = run_measures("column.sp", "column_three_wrong.sp", tmp_path)
    assert run.errors == []
    assert run["errors"] == 3


def test_a_bitline_that_rises_with_the_pulse_drives_the_search_to_its_end(tmp_path):
    run = run_measures("column.sp", "column_wrong_slope.sp", tmp_path)
    assert run["pulse_ns"] > 0.99
    assert run["bitline_error_mv"] > 300


def test_no_word_line_gives_an_error_and_no_figure(tmp_path):
    run = run_measures("column.sp", "column_no_wordline.sp", tmp_path)
    assert run.errors
    assert run.figures() == set()
