import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import access  # noqa: E402
import params  # noqa: E402
import rtl  # noqa: E402

CASES = ROOT / "tests" / "cases"
VECTOR = CASES / "chacha20_quarter_round.txt"


def column_measures(**changes):
    # 50 uA at VDD, 40 uA at half; 20 uA takes 30 fF from 1.08 V to 0.6 V in 0.72 ns; sense 0.15 and 0.12 ns
    values = {"i_full": -50e-6, "i_half": -40e-6, "cap_upper": 0.10e-9, "cap_half": 0.82e-9,
              "se_rise": 0.5e-9, "sa_rise": 0.65e-9, "sb_rise": 0.62e-9}
    values.update(changes)
    return values


def timing_measures(**changes):
    values = {"gclk_rise": 1.0e-9}
    for code in range(params.CODES):
        pulse = 0.2e-9 * 1.16 ** code
        a_rise = 2.4e-9
        values.update({f"a_rise{code}": a_rise, f"a_fall{code}": a_rise + pulse, f"b_rise{code}": a_rise + pulse + 0.17e-9,
                       f"b_fall{code}": a_rise + 2 * pulse + 0.17e-9, f"se_rise{code}": a_rise + 2 * pulse + 0.14e-9,
                       f"se_fall{code}": a_rise + 2 * pulse + 0.44e-9})
    values.update(changes)
    return values


def test_column_parameters_known_answer():
    values = params.column_parameters(column_measures(), 1.2)
    assert values["i_read_full_ua"] == pytest.approx(50)
    assert values["i_read_half_ua"] == pytest.approx(40)
    assert values["c_bitline_ff"] == pytest.approx(30)
    assert values["sense_delay_and_ns"] == pytest.approx(0.15)
    assert values["sense_delay_nor_ns"] == pytest.approx(0.12)


def test_timing_parameters_known_answer():
    values = params.timing_parameters(timing_measures())
    assert values["start_code0_ns"] == pytest.approx(1.4)
    assert values["pulse_a_code0_ns"] == pytest.approx(0.2)
    assert values["pulse_b_code7_ns"] == pytest.approx(0.2 * 1.16 ** 7)
    assert values["gap_code3_ns"] == pytest.approx(0.17)
    assert values["sense_start_code5_ns"] == pytest.approx(-0.03)
    assert values["sense_width_code2_ns"] == pytest.approx(0.3)


def test_parameters_pass_good_measures():
    values = params.parameters(params.column_parameters(column_measures(), 1.2), params.timing_parameters(timing_measures()), 1.2)
    assert values["sense_threshold_v"] == pytest.approx(0.54)
    assert set(values) == set(params.NAMES)


@pytest.mark.parametrize("changes", [
    {"i_full": -40e-6, "i_half": -50e-6},   # current rising as the bitline falls
    {"i_full": 50e-6, "i_half": 40e-6},     # sign of the source current swapped
    {"cap_upper": 0.82e-9, "cap_half": 0.10e-9},  # edges swapped
    {"sa_rise": 0.4e-9},                    # output before the enable
])
def test_parameters_reject_wrong_column_measures(changes):
    with pytest.raises(params.ParameterError):
        params.parameters(params.column_parameters(column_measures(**changes), 1.2), params.timing_parameters(timing_measures()), 1.2)


@pytest.mark.parametrize("changes", [
    {"a_fall3": 2.3e-9},                    # word line A falls before it rises
    {"se_rise6": 2.0e-9},                   # sense enable before word line B
])
def test_parameters_reject_wrong_edges(changes):
    with pytest.raises(params.ParameterError):
        params.parameters(params.column_parameters(column_measures(), 1.2), params.timing_parameters(timing_measures(**changes)), 1.2)


def test_missing_measure_fails():
    measures = column_measures()
    del measures["sb_rise"]
    with pytest.raises(params.ParameterError):
        params.column_parameters(measures, 1.2)


def test_parameter_file_round_trip(tmp_path):
    values = params.parameters(params.column_parameters(column_measures(), 1.2), params.timing_parameters(timing_measures()), 1.2)
    path = tmp_path / "params.txt"
    path.write_text(params.parameter_text(values, "tt"))
    read = params.read_parameter_file(path)
    assert read["c_bitline_ff"] == pytest.approx(30, rel=1e-5)
    assert read["pulse_a_code7_ns"] == pytest.approx(values["pulse_a_code7_ns"], rel=1e-5)


def test_garbled_and_short_parameter_files_fail(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read_parameter_file(CASES / "model_params_no_capacitance.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "model_params_even.txt").read_text().replace("c_bitline_ff 40", "c_bitline_ff forty"))
    with pytest.raises(params.ParameterError):
        params.read_parameter_file(garbled)


def test_access_error_known_answer_and_worst_in_both_orders():
    assert access.access_error([1.1, 0.9], [1.0, 0.8]) == pytest.approx((1.1, 1.0, 10.0))
    assert access.access_error([0.9, 1.1], [0.8, 1.0]) == pytest.approx((1.1, 1.0, 10.0))
    assert access.access_error([0.9, 0.8], [1.0, 0.8])[2] == pytest.approx(-10.0)


def test_access_error_rejects_missing_time():
    with pytest.raises(rtl.RtlError):
        access.access_error([1.0, 0.0], [1.0, 1.0])


def test_figures_need_a_finished_run():
    finished = "checks = 10\nfailures = 0\ntb.sv:1: $finish called at 1 (1ps)\n"
    assert rtl.figures(finished, ["checks", "failures"]) == {"checks": 10, "failures": 0}
    for text in ["checks = 10\nfailures = 0\n", "checks = 10\n$finish called at 1\n",
                 "checks = 10\nfailures = none\n$finish called at 1\n", "failures = 0\nfailures = 0\n$finish called at 1\n"]:
        with pytest.raises(rtl.RtlError):
            rtl.figures(text, ["checks", "failures"])


def run_testbench(testbench, parameter_file, tmp_path, extra=()):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    image = rtl.compile_bench(testbench, tmp_path)
    return rtl.run_bench(image, tmp_path, [f"+params={parameter_file}", *extra])


def test_model_access_known_answer(tmp_path):
    # 0.3 + 0.2 + 0.3 - 0.03 ns to sense enable, then 0.15 ns for AND and 0.12 ns for NOR; bitline A at 1.2 - 0.3 V
    text = run_testbench(ROOT / "tb" / "novrix_access_tb.sv", CASES / "model_params_even.txt", tmp_path, ["+trim=5"])
    found = rtl.figures(text, ["model_access_and_ns", "model_access_nor_ns", "model_bitline_at_b_v"])
    assert found["model_access_and_ns"] == pytest.approx(0.92, abs=1e-3)
    assert found["model_access_nor_ns"] == pytest.approx(0.89, abs=1e-3)
    assert found["model_bitline_at_b_v"] == pytest.approx(0.9, abs=1e-3)
    assert "Error" not in text


def test_logic_bench_passes_on_even_parameters(tmp_path):
    text = run_testbench(ROOT / "tb" / "novrix_logic_tb.sv", CASES / "model_params_even.txt", tmp_path,
                         ["+trim=3", f"+vector={VECTOR}"])
    assert rtl.figures(text, ["checks", "failures"])["failures"] == 0


def test_logic_bench_fails_when_the_pulse_is_short(tmp_path):
    text = run_testbench(ROOT / "tb" / "novrix_logic_tb.sv", CASES / "model_params_short_pulse.txt", tmp_path,
                         ["+trim=3", f"+vector={VECTOR}"])
    assert rtl.figures(text, ["checks", "failures"])["failures"] > 100


def test_model_stops_without_a_parameter(tmp_path):
    with pytest.raises(rtl.RtlError):
        text = run_testbench(ROOT / "tb" / "novrix_logic_tb.sv", CASES / "model_params_no_capacitance.txt", tmp_path,
                             ["+trim=3", f"+vector={VECTOR}"])
        rtl.figures(text, ["checks", "failures"])


def test_quarter_round_vector_is_checked(tmp_path):
    wrong = tmp_path / "wrong_vector.txt"
    wrong.write_text(VECTOR.read_text().replace("5881c4bb", "5881c4ba"))
    text = run_testbench(ROOT / "tb" / "novrix_logic_tb.sv", CASES / "model_params_even.txt", tmp_path,
                         ["+trim=3", f"+vector={wrong}"])
    assert rtl.figures(text, ["checks", "failures"])["failures"] == 1
