import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402

CASES = ROOT / "tests" / "cases"


def correct_values(plan, period, supply=1.2):
    values = {"supply": supply}
    for expectation in plan.expected:
        for bit in range(macro.BITS):
            values[f"dout_c{expectation.cycle}_b{bit}"] = supply * (expectation.dout >> bit & 1)
    for row in range(macro.WORDS):
        for bit in range(macro.BITS):
            values[f"q_r{row}_b{bit}"] = supply * (plan.final[row] >> bit & 1)
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            values[f"charge_c{cycle}"] = -2.5e-12
            values[f"bias_c{cycle}"] = 0.2e-12
        if operation.kind == "idle" and cycle > 0 and plan.operations[cycle - 1].kind in ("write", "xor"):
            values[f"idle_wordline_c{cycle}"] = 0.01
    first = next(cycle for cycle, operation in enumerate(plan.operations) if operation.kind == "xor")
    values[f"bitline_c{first}"] = supply / 2 + 0.05
    return values


# function model

def test_xor_results_follow_the_written_rows():
    plan = macro.full_plan()
    p, q = macro.FIRST_PATTERN, macro.SECOND_PATTERN
    xors = [expectation.dout for expectation in plan.expected if expectation.kind == "xor"]
    assert xors == [p ^ macro.complement(q), p ^ q, macro.complement(p) ^ q, macro.complement(p) ^ macro.complement(q)]
    assert plan.final[2] == p ^ q
    reads = [expectation.dout for expectation in plan.expected if expectation.kind == "read"]
    assert reads[1] == macro.complement(reads[2])


def test_plans_cover_every_operand_pair_in_every_column():
    assert macro.covers_every_pair(macro.full_plan())
    assert macro.covers_every_pair(macro.preloaded_plan())
    single = macro.plan_of([0] * macro.WORDS, [macro.Operation("xor", a=0, b=1, d=2)])
    assert not macro.covers_every_pair(single)


def test_read_of_one_is_followed_by_xor_of_one_and_zero():
    plan = macro.full_plan()
    kinds = [operation.kind for operation in plan.operations]
    read = kinds.index("read")
    assert kinds[read + 1] == "xor"
    rows = macro.rows_before(plan, read + 1)
    operation = plan.operations[read + 1]
    assert any(rows[operation.a] >> bit & 1 and not rows[operation.b] >> bit & 1 for bit in range(macro.BITS))


# stimulus

def test_pwl_holds_then_moves_in_one_edge():
    assert macro.pwl([(0.0, 0.0), (1e-9, 1.2), (3e-9, 0.0)]) == \
        "pwl(0 0 1.0000e-09 0 1.0500e-09 1.2 3.0000e-09 1.2 3.0500e-09 0)"


def test_inputs_change_half_a_nanosecond_after_the_falling_edge():
    plan = macro.plan_of([0] * macro.WORDS, [macro.Operation("idle"), macro.Operation("write", d=5, data=1)])
    levels = macro.pin_levels(plan, 20e-9, 1.2)
    start = macro.edge_time(20e-9, 1) - 10e-9 + 0.5e-9
    assert levels["op0"] == [(0.0, 0.0), (start, 1.2)]
    assert levels["op1"] == [(0.0, 0.0)]
    assert levels["addr_d0"] == [(0.0, 0.0), (start, 1.2)] and levels["addr_d1"] == [(0.0, 0.0)]
    assert levels["din0"][-1] == (start, 1.2)


# figures

def test_correct_run_has_no_errors_and_its_energy():
    plan = macro.full_plan()
    figures = macro.judge(plan, correct_values(plan, 20e-9), 20e-9)
    assert figures["errors"] == 0 and figures["xor_errors"] == 0
    assert figures["energy_pj"] == pytest.approx(3.24)
    assert figures["bitline_at_wordline_b_mv"] == pytest.approx(50)


def test_one_wrong_xor_output_bit_counts_once_in_both_figures():
    plan = macro.full_plan()
    values = correct_values(plan, 20e-9)
    cycle = next(expectation.cycle for expectation in plan.expected if expectation.kind == "xor")
    values[f"dout_c{cycle}_b7"] = 1.2 - values[f"dout_c{cycle}_b7"]
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["xor_errors"] == 1


def test_disturbed_operand_row_is_an_error_but_not_an_xor_error():
    plan = macro.full_plan()
    values = correct_values(plan, 20e-9)
    values["q_r1_b3"] = 1.2 - values["q_r1_b3"]
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["xor_errors"] == 0 and figures["stored_errors"] == 1


def test_cycle_energy_counts_delivered_charge_and_bias():
    assert macro.cycle_energy(-2.5e-12, 0.2e-12, 1.2) == pytest.approx(3.24e-12)
    with pytest.raises(macro.BenchError):
        macro.cycle_energy(2.5e-12, 0.2e-12, 1.2)


def test_worst_energy_in_both_orders():
    assert macro.worst_energy([1e-12, 2e-12]) == 2e-12
    assert macro.worst_energy([2e-12, 1e-12]) == 2e-12
    with pytest.raises(macro.BenchError):
        macro.worst_energy([])


def test_missing_value_fails():
    plan = macro.full_plan()
    values = correct_values(plan, 20e-9)
    del values["q_r15_b15"]
    with pytest.raises(macro.BenchError):
        macro.judge(plan, values, 20e-9)


def test_failed_measure_and_garbled_value_fail():
    with pytest.raises(macro.BenchError):
        macro.read_values("dout_c5_b0 = 1.2\n meas tran dout_c5_b1 find v(dout1) at=1e-9 failed!\n")
    with pytest.raises(macro.BenchError):
        macro.read_values("dout_c5_b0 = 1.2x\n")
    assert macro.read_values("dout_c5_b0 = 1.2\nother text\n") == {"dout_c5_b0": 1.2}


def test_trim_code_out_of_range_fails():
    with pytest.raises(macro.BenchError):
        macro.trim_result({"trim_code": -1, "bitline_error_mv": 1e6})
    assert macro.trim_result({"trim_code": 5, "bitline_error_mv": -12.0}) == (5, -12.0)


# trim search on stand-in bitlines

def search(case, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    copy = tmp_path / "tests" / "cases"
    shutil.copytree(CASES, copy)
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "trim_search.inc", tmp_path / "benches")
    done = subprocess.run(["ngspice", "-b", case], cwd=copy, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def test_search_picks_nearest_code_on_a_rising_bitline(tmp_path):
    values = macro.read_values(search("trim_search_rising.sp", tmp_path))
    assert macro.trim_result(values) == (4, pytest.approx(20))


def test_search_picks_nearest_code_on_a_falling_bitline(tmp_path):
    values = macro.read_values(search("trim_search_falling.sp", tmp_path))
    assert macro.trim_result(values) == (4, pytest.approx(-20))


def test_search_without_word_line_fails(tmp_path):
    with pytest.raises(macro.BenchError):
        macro.read_values(search("trim_search_no_wordline.sp", tmp_path))


def test_search_walks_down_to_the_lowest_code(tmp_path):
    values = macro.read_values(search("trim_search_low_end.sp", tmp_path))
    assert macro.trim_result(values) == (0, pytest.approx(50))


def test_search_walks_up_to_the_highest_code(tmp_path):
    values = macro.read_values(search("trim_search_high_end.sp", tmp_path))
    assert macro.trim_result(values) == (7, pytest.approx(40))


def test_split_sequence_ends_where_the_whole_does():
    plan = macro.full_plan()
    first, second = macro.split(plan, 7)
    assert second.initial == macro.rows_before(plan, 7)
    assert second.final == plan.final
    assert [e.dout for e in first.expected + second.expected] == [e.dout for e in plan.expected]


def test_word_line_opened_in_an_idle_cycle_is_an_error():
    first, _ = macro.split(macro.full_plan(), 7)
    values = correct_values(first, 20e-9)
    values["idle_wordline_c6"] = 1.1
    figures = macro.judge(first, values, 20e-9)
    assert figures["errors"] == 1 and figures["idle_wordline_openings"] == 1


def test_combined_figures_add_counts_and_keep_the_worst_energy_in_both_orders():
    first, second = macro.split(macro.full_plan(), 7)
    low = {"errors": 1, "xor_errors": 0, "energy_pj": 3.0, "energy_cycle4_pj": 3.0, "bitline_at_wordline_b_mv": 10.0}
    high = {"errors": 2, "xor_errors": 1, "energy_pj": 3.5, "energy_cycle1_pj": 3.5, "bitline_at_wordline_b_mv": -20.0}
    for parts in ([(first, low), (second, high)], [(first, high), (second, low)]):
        whole = macro.combine(parts)
        assert whole["errors"] == 3 and whole["xor_errors"] == 1 and whole["energy_pj"] == 3.5
    whole = macro.combine([(first, low), (second, high)])
    assert whole["energy_cycle8_pj"] == 3.5 and whole["bitline_at_wordline_b_mv"] == 10.0
    with pytest.raises(macro.BenchError):
        macro.combine([(first, {"errors": 0})])
