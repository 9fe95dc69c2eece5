import pytest

from standin import run_measures


def test_supply_levels_currents_and_wake(tmp_path):
    run = run_measures("sleep_switch.sp", "sleep_switch_right.sp", tmp_path)
    assert run.errors == []
    assert run["vddp_droop_mv"] == pytest.approx(30, abs=1)
    assert run["vddp_spike_droop_mv"] == pytest.approx(80, abs=1)
    assert run["vssa_awake_mv"] == pytest.approx(10, abs=1)
    assert run["vssa_sleep_mv"] == pytest.approx(300, abs=1)
    assert run["vssa_sleep_drift_mv"] == pytest.approx(10, abs=1)
    assert run["header_off_na"] == pytest.approx(200, abs=5)
    assert run["switch_sleep_na"] == pytest.approx(400, abs=5)
    assert run["sleep_supply_na"] == pytest.approx(600, abs=5)
    assert run["clamp_errors"] == 0
    assert run["wake_ns"] == pytest.approx(98, abs=2)
    assert run["vssa_woken_mv"] == pytest.approx(5, abs=1)


def test_each_wrong_clamp_state_counts_once(tmp_path):
    run = run_measures("sleep_switch.sp", "sleep_switch_two_wrong_clamps.sp", tmp_path)
    assert run.errors == []
    assert run["clamp_errors"] == 2


def test_missing_clamp_prints_no_clamp_errors(tmp_path):
    run = run_measures("sleep_switch.sp", "sleep_switch_no_clamp_n.sp", tmp_path)
    assert run.errors
    assert "clamp_errors" not in run.figures()


def test_missing_supply_meter_prints_no_current(tmp_path):
    run = run_measures("sleep_switch.sp", "sleep_switch_no_supply_meter.sp", tmp_path)
    assert run.errors
    assert not run.figures() & {"switch_sleep_na", "sleep_supply_na"}


def test_supply_that_never_wakes_prints_no_wake_time(tmp_path):
    run = run_measures("sleep_switch.sp", "sleep_switch_never_wakes.sp", tmp_path)
    assert run.errors
    assert "wake_ns" not in run.figures()
