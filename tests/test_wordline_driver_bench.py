import pytest

from standin import run_measures

TIMING = {"wl_delay_rise_ps", "wl_delay_fall_ps", "wl_rise_ps", "wl_fall_ps", "wl_width_error_a_ps",
          "wl_width_error_b_ps", "wl_width_error_d_ps", "wl_width_mismatch_pct"}


def test_delays_edges_widths_and_off_levels(tmp_path):
    run = run_measures("wordline_driver.sp", "wordline_b_longer.sp", tmp_path)
    assert run.errors == []
    assert run["wl_delay_rise_ps"] == pytest.approx(50, abs=2)
    assert run["wl_delay_fall_ps"] == pytest.approx(40, abs=2)
    assert run["wl_rise_ps"] == pytest.approx(80, abs=2)
    assert run["wl_fall_ps"] == pytest.approx(48, abs=2)
    assert run["wl_width_error_a_ps"] == pytest.approx(-10, abs=2)
    assert run["wl_width_error_b_ps"] == pytest.approx(19, abs=2)
    assert run["wl_width_error_d_ps"] == pytest.approx(-40, abs=2)
    assert run["wl_clamped_max_mv"] == pytest.approx(30, abs=1)
    assert run["wl_unselected_max_mv"] == pytest.approx(20, abs=1)
    assert run["wl_vddp_off_max_mv"] == pytest.approx(10, abs=1)


@pytest.mark.parametrize("case, mismatch", [
    ("wordline_b_longer.sp", 10),
    ("wordline_b_shorter.sp", 100 * 29 / 319),
])
def test_pulse_mismatch_is_the_size_of_the_difference_in_both_orders(case, mismatch, tmp_path):
    run = run_measures("wordline_driver.sp", case, tmp_path)
    assert run["wl_width_mismatch_pct"] == pytest.approx(mismatch, abs=0.2)


def test_missing_word_line_prints_no_figure(tmp_path):
    run = run_measures("wordline_driver.sp", "wordline_no_wl.sp", tmp_path)
    assert run.errors
    assert run.figures() == set()


def test_missing_supply_prints_no_timing_figure(tmp_path):
    run = run_measures("wordline_driver.sp", "wordline_no_supply.sp", tmp_path)
    assert run.errors
    assert not run.figures() & TIMING


def test_missing_write_back_pulse_prints_no_width_error(tmp_path):
    run = run_measures("wordline_driver.sp", "wordline_no_d_pulse.sp", tmp_path)
    assert run.errors
    assert "wl_width_error_d_ps" not in run.figures()
