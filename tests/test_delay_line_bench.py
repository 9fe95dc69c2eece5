import pytest

from standin import run_measures

# the two stand-ins put every worst at the other end of the code range or on the other edge
SHARED = {"t1_ns": 1.12, "gap_ns": 0.10, "gap_max_ns": 0.17, "sense_ns": 0.37, "release_ns": 0.25,
          "write_wait_ns": 0.15, "precharge_after_read_v": 0.02, "pa_pb_mismatch_pct": 4.0, "trim_span": 1.0 / 0.3,
          "edge_ps": 60.0, "stray_pulse_v": 0.05, "cycle_energy_pj": 1.2,
          **{f"t_code{code}_ns": 0.3 + 0.1 * code for code in range(8)}}
EXPECTED = {
    "delay_line_worst_late.sp": {**SHARED, "precharge_ns": 0.77, "end_ns": 3.71},
    "delay_line_worst_early.sp": {**SHARED, "precharge_ns": 0.82, "end_ns": 3.57},
}
TOLERANCE = {"edge_ps": 1.0, "precharge_after_read_v": 0.002, "stray_pulse_v": 0.002, "pa_pb_mismatch_pct": 0.05,
             "trim_span": 0.01, "cycle_energy_pj": 0.01}


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_windows_widths_and_worst_of_each_in_both_orders(case, tmp_path):
    run = run_measures("delay_line.sp", case, tmp_path)
    assert run.errors == []
    assert run.figures() == run.names - {"measure_failures"}
    for name, value in EXPECTED[case].items():
        assert run[name] == pytest.approx(value, abs=TOLERANCE.get(name, 0.005)), name


@pytest.mark.parametrize("case", ["delay_line_no_wla.sp", "delay_line_no_read_clock.sp",
                                  "delay_line_read_sense_past_end.sp"])
def test_failed_edge_prints_only_the_failure_count(case, tmp_path):
    run = run_measures("delay_line.sp", case, tmp_path)
    assert run.errors
    assert run.figures() == {"measure_failures"}
    assert run["measure_failures"] > 0


def test_missing_supply_meter_prints_no_energy(tmp_path):
    run = run_measures("delay_line.sp", "delay_line_no_supply_meter.sp", tmp_path)
    assert run.errors
    assert "cycle_energy_pj" not in run.figures()
