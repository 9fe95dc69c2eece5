import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402

CASES = ROOT / "tests" / "cases"
P, Q = macro.FIRST_PATTERN, macro.SECOND_PATTERN
NOT_P, NOT_Q = macro.complement(P), macro.complement(Q)

# charges of one XOR cycle, in coulombs, and what they give at 1.2 V, in pJ; vdd and the array's own source
# deliver 2.5 pC between them
CHARGES = {"charge": -1.5e-12, "array": -1.0e-12, "bias": 0.2e-12, "column_periphery": 0.6e-12, "sequencer": 0.4e-12}
BLOCK_PJ = {"array": 1.2, "column_periphery": 0.72, "rows": 0.6, "sequencer": 0.48, "bias": 0.24}


def right_bits(plan, supply=1.2):
    """Every dout sample and stored bit right, and no idle word line open."""
    values = {"supply": supply}
    for expectation in plan.expected:
        for bit in range(macro.BITS):
            values[f"dout_c{expectation.cycle}_b{bit}"] = supply * (expectation.dout >> bit & 1)
    for row in range(macro.WORDS):
        for bit in range(macro.BITS):
            values[f"q_r{row}_b{bit}"] = supply * (plan.final[row] >> bit & 1)
    for cycle, _ in macro.idle_after_write(plan):
        values[f"idle_wordline_c{cycle}"] = 0.01
    return values


def correct_values(plan, supply=1.2):
    values = right_bits(plan, supply)
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            values.update({f"{name}_c{cycle}": charge for name, charge in CHARGES.items()})
    values[f"bitline_c{macro.first_xor(plan)}"] = supply / 2 + 0.05
    return values


def scaled(values, cycle, factor):
    """values with every charge of one cycle scaled, so that cycle's energy and each of its blocks scale alike."""
    values = dict(values)
    for name in CHARGES:
        values[f"{name}_c{cycle}"] *= factor
    return values


# function model

def test_full_plan_results_and_final_rows():
    plan = macro.full_plan()
    assert plan.initial[0:4] == [P, Q, NOT_P, NOT_Q]
    assert [(e.cycle, e.kind, e.dout) for e in plan.expected] == [
        (0, "xor", P ^ Q), (1, "xor", P ^ NOT_Q), (2, "read", P ^ Q), (3, "hold", P ^ Q),
        (4, "hold", P ^ Q), (5, "xor", NOT_P ^ NOT_Q), (6, "read", P ^ NOT_Q), (7, "xor", NOT_P ^ Q)]
    assert plan.final[4:8] == [NOT_P ^ NOT_Q, P ^ Q, P ^ NOT_Q, NOT_P ^ Q]
    assert plan.final[0:4] == plan.initial[0:4] and plan.final[8:] == plan.initial[8:]


def test_dout_holds_only_after_a_result():
    operations = [macro.Operation("idle"), macro.Operation("read", a=1), macro.Operation("write", d=2, data=7), macro.Operation("idle")]
    plan = macro.plan_of([0, 5, 0] + [0] * 13, operations)
    assert [(e.cycle, e.kind, e.dout) for e in plan.expected] == [(1, "read", 5), (2, "hold", 5), (3, "hold", 5)]


def test_plans_cover_every_operand_pair_in_every_column():
    assert macro.covers_every_pair(macro.full_plan())
    assert macro.covers_every_pair(macro.preloaded_plan())
    single = macro.plan_of(macro.preloaded_rows(), [macro.Operation("xor", a=0, b=1, d=5), macro.Operation("xor", a=2, b=3, d=6)])
    assert not macro.covers_every_pair(single)


def test_full_plan_holds_every_sequence_case():
    plan = macro.full_plan()
    assert len(plan.operations) == 8
    assert macro.sequence_cases(plan) == set(macro.SEQUENCE_CASES)


@pytest.mark.parametrize("missing, cycle, operation", [
    ({"back_to_back_xors_differ", "every_pair"}, 1, macro.Operation("xor", a=2, b=3, d=6)),
    ({"read_write_idle"}, 4, macro.Operation("read", a=5)),
    ({"xor_of_written_row", "every_pair"}, 3, macro.Operation("write", d=8, data=NOT_P)),
    ({"xor_in_place"}, 5, macro.Operation("xor", a=4, b=3, d=8)),
    ({"xor_after_read_of_other_rows", "every_pair"}, 7, macro.Operation("xor", a=2, b=6, d=7)),
    ({"every_pair"}, 7, macro.Operation("xor", a=0, b=1, d=7)),
])
def test_each_sequence_case_is_missed_without_its_cycle(missing, cycle, operation):
    operations = list(macro.full_plan().operations)
    operations[cycle] = operation
    assert set(macro.SEQUENCE_CASES) - macro.sequence_cases(macro.plan_of(macro.preloaded_rows(), operations)) == missing


def test_preloaded_plan_runs_four_xors_and_a_read():
    plan = macro.preloaded_plan()
    assert [operation.kind for operation in plan.operations] == ["xor"] * 4 + ["read"]
    assert [e.dout for e in plan.expected] == [P ^ Q, NOT_P ^ NOT_Q, P ^ NOT_Q, NOT_P ^ Q, P ^ Q]


# stimulus

def test_pwl_holds_then_moves_in_one_edge():
    assert macro.pwl([(0.0, 0.0), (1e-9, 1.2), (3e-9, 0.0)]) == \
        "pwl(0 0 1.0000e-09 0 1.0500e-09 1.2 3.0000e-09 1.2 3.0500e-09 0)"


def test_first_inputs_stand_from_the_start_and_later_ones_follow_the_falling_edge():
    plan = macro.plan_of([0] * macro.WORDS, [macro.Operation("read", a=3), macro.Operation("write", d=5, data=1)])
    levels = macro.pin_levels(plan, [20e-9] * 2, 1.2)
    second = macro.FIRST_EDGE + 20e-9 - 10e-9 + 0.5e-9
    closing = macro.FIRST_EDGE + 40e-9 - 10e-9 + 0.5e-9
    assert levels["op1"] == [(0.0, 1.2), (second, 0.0)]
    assert levels["op0"] == [(0.0, 0.0), (second, 1.2), (closing, 0.0)]
    assert levels["addr_a0"] == [(0.0, 1.2), (second, 0.0)] and levels["addr_a2"] == [(0.0, 0.0)]
    assert levels["addr_d0"] == [(0.0, 0.0), (second, 1.2)] and levels["addr_d1"] == [(0.0, 0.0)]
    assert levels["din0"] == [(0.0, 0.0), (second, 1.2)] and levels["din1"] == [(0.0, 0.0)]


def test_idle_cycle_keeps_the_addresses():
    plan = macro.plan_of([0] * macro.WORDS, [macro.Operation("xor", a=1, b=2, d=3), macro.Operation("idle")])
    levels = macro.pin_levels(plan, [20e-9] * 2, 1.2)
    assert levels["addr_a0"] == [(0.0, 1.2)] and levels["addr_d1"] == [(0.0, 1.2)]
    assert levels["op0"][-1] == (pytest.approx(macro.FIRST_EDGE + 10.5e-9), 0.0)


def test_deck_meters_bias_step_and_rusage(tmp_path):
    plan = macro.full_plan()
    deck = macro.deck_text(plan, [20e-9] * 8, 2, 1.2, "header.spice", "cells.spice", tmp_path / "metered.spice", 2e-6)
    lines = deck.split("\n")
    assert lines[0].startswith("*") and ".options klu rshunt=1e12 reltol=1e-3 chgtol=1e-15" in lines
    assert "ibias vbench ibias_meter 2e-06" in lines
    assert "vdd vdd 0 {vdd}" in lines and "vmeter_array vdd_columns 0 {vdd}" in lines
    assert f".include {tmp_path / 'metered.spice'}" in lines and "novrix_macro.spice" not in deck
    assert ".meas tran array_c0 integ i(vmeter_array) from=4.0000e-09 to=2.4000e-08" in lines
    assert ".meas tran column_periphery_c0 integ i(v.xmacro.vmeter_column_periphery) from=4.0000e-09 to=2.4000e-08" in lines
    assert ".meas tran sequencer_c7 integ i(v.xmacro.vmeter_sequencer) from=1.4400e-07 to=1.6400e-07" in lines
    assert ".meas tran dout_c3_b0 find v(dout0) at=8.3700e-08" in lines
    assert ".meas tran q_r0_b0 find v(xmacro.xcolumn0.xcell0.q) at=1.6480e-07" in lines
    assert ".meas tran idle_wordline_c4 max v(xmacro.wl4) from=9.4000e-08 to=1.0400e-07" in lines
    assert ".meas tran bitline_c0 find v(xmacro.xcolumn2.bl) when v(xmacro.wl1)=0.6 rise=1 from=4.0000e-09" in lines
    control = lines[lines.index(".control"):]
    assert control == [".control", "tran 0.1n 1.6500e-07 0 2.5e-10", "rusage all", ".endc", ".end", ""]


# metered macro

def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(text, name):
    line = next(line for line in logical_lines(text) if line.lower().startswith(f".subckt {name} "))
    return line.split()[2:]


def test_metered_copy_differs_from_the_macro_only_by_meters_and_supply_nets():
    original = macro.MACRO.read_text()
    copy = macro.metered_macro(original, macro.MACRO.parent)
    assert macro.MACRO.read_text() == original
    meters = [line for line in copy.split("\n") if line.startswith(("vmeter_", ".global"))]
    assert meters == [".global vdd_columns", "vmeter_column_periphery vddp vddp_columns 0",
                      "vmeter_sequencer vddp vddp_sequencer 0"]
    assert copy.split("\n").index(".global vdd_columns") + 1 == copy.split("\n").index(
        next(line for line in copy.split("\n") if line.startswith(".subckt novrix_macro")))
    kept = [line for line in copy.split("\n") if not line.startswith(("vmeter_", ".global"))]
    before = original.split("\n")
    assert len(kept) == len(before)
    for old, new in zip(before, kept):
        if old.startswith(".include"):
            assert Path(new.split()[1]) == (macro.MACRO.parent / old.split()[1]).resolve()
            continue
        assert len(old.split()) == len(new.split())
        for old_word, new_word in zip(old.split(), new.split()):
            assert old_word == new_word or (old_word, new_word) in {
                ("vdd", "vdd_columns"), ("vddp", "vddp_columns"), ("vddp", "vddp_sequencer")}

    # renamed words are exactly the supply pins of the columns and the sequencer
    column_ports = ports((ROOT / "netlist" / "novrix_column.spice").read_text(), "novrix_column")
    sequencer_ports = ports((ROOT / "build" / "netlist" / "novrix_sequencer.spice").read_text(), "novrix_sequencer")
    instances = {line.split()[0]: line.split()[1:-1] for line in logical_lines(copy) if line.startswith("x")}
    for bit in range(macro.BITS):
        pins = dict(zip(column_ports, instances[f"xcolumn{bit}"]))
        assert pins["vdd"] == "vdd_columns" and pins["vddp"] == "vddp_columns"
        assert sum("_columns" in net for net in pins.values()) == 2
    pins = dict(zip(sequencer_ports, instances["xsequencer"]))
    assert [port for port, net in pins.items() if net == "vddp_sequencer"] == ["vddp"]
    assert "vddp_" not in " ".join(instances["xrows"])


def test_metered_copy_of_a_macro_without_the_named_supply_fails():
    with pytest.raises(macro.BenchError, match="sequencer"):
        macro.metered_macro((CASES / "macro_renamed_supply.spice").read_text(), CASES)
    text = (CASES / "macro_standin.spice").read_text()
    with pytest.raises(macro.BenchError):
        macro.metered_macro(text.replace(".subckt novrix_macro", ".subckt other_macro"), CASES)
    with pytest.raises(macro.BenchError):
        macro.metered_macro(text + text[text.index(".subckt novrix_macro"):], CASES)


def test_meters_read_known_currents_in_ngspice(tmp_path):
    """Stand-in resistors draw 1 uA a column from the array supply, 0.5 uA a column and 2 uA for the sequencer from
    the switched supply, and 1 uA for the rows themselves, for 20 ns at 1.2 V."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "metered.spice").write_text(macro.metered_macro((CASES / "macro_standin.spice").read_text(), CASES))
    deck = ["* meters on a stand-in macro", ".param vdd=1.2", ".include metered.spice", *macro.supply_lines(),
            "xmacro vdd 0 novrix_macro",
            "vibias_meter bias 0 0", ".meas tran supply find v(vdd) at=1n", *macro.energy_measures(0, 0, 20e-9),
            ".control", "tran 1n 20n 0 1n", "rusage all", ".endc", ".end", ""]
    (tmp_path / "meters.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "meters.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = macro.read_values(done.stdout + done.stderr)
    assert values["array_c0"] == pytest.approx(-16 * 1e-6 * 20e-9, rel=1e-3)
    assert values["charge_c0"] == pytest.approx(-(16 * 0.5e-6 + 2e-6 + 1e-6) * 20e-9, rel=1e-3)
    assert values["column_periphery_c0"] == pytest.approx(16 * 0.5e-6 * 20e-9, rel=1e-3)
    assert values["sequencer_c0"] == pytest.approx(2e-6 * 20e-9, rel=1e-3)
    values["bias_c0"] = 0.0
    blocks = macro.block_energies(values, 0, 1.2)
    assert blocks["rows"] == pytest.approx(1e-6 * 20e-9 * 1.2, rel=1e-2)
    assert blocks["array"] == pytest.approx(16 * 1e-6 * 20e-9 * 1.2, rel=1e-3)
    assert macro.cpu_seconds(done.stdout)[0] >= 0


# figures

def test_correct_run_has_no_errors_and_its_energy_by_block():
    plan = macro.full_plan()
    figures = macro.judge(plan, correct_values(plan), 20e-9)
    assert figures["errors"] == 0 and figures["xor_errors"] == 0 and figures["dout_errors_hold"] == 0
    assert figures["energy_pj"] == pytest.approx(3.24) and figures["energy_mean_pj"] == pytest.approx(3.24)
    for block, energy in BLOCK_PJ.items():
        assert figures[f"energy_{block}_pj"] == pytest.approx(energy)
        assert figures[f"energy_{block}_mean_pj"] == pytest.approx(energy)
    assert figures["bitline_at_wordline_b_mv"] == pytest.approx(50)


@pytest.mark.parametrize("high, low", [(0, 7), (7, 0)])
def test_worst_cycle_gives_the_blocks_of_that_cycle_in_both_orders(high, low):
    plan = macro.full_plan()
    values = scaled(scaled(correct_values(plan), high, 1.5), low, 0.5)
    figures = macro.judge(plan, values, 20e-9)
    assert figures["energy_worst_cycle"] == high
    assert figures["energy_pj"] == pytest.approx(3.24 * 1.5)
    assert figures[f"energy_cycle{low}_pj"] == pytest.approx(3.24 * 0.5)
    assert figures["energy_mean_pj"] == pytest.approx(3.24 * (1.5 + 0.5 + 2) / 4)
    for block, energy in BLOCK_PJ.items():
        assert figures[f"energy_{block}_pj"] == pytest.approx(energy * 1.5)
        assert figures[f"energy_{block}_mean_pj"] == pytest.approx(energy)


def test_block_that_delivers_charge_fails():
    plan = macro.full_plan()
    values = correct_values(plan)
    values["sequencer_c5"] = -0.1e-12
    with pytest.raises(macro.BenchError, match="sequencer"):
        macro.judge(plan, values, 20e-9)
    values = correct_values(plan)
    values["array_c5"] = 0.1e-12
    with pytest.raises(macro.BenchError, match="array"):
        macro.judge(plan, values, 20e-9)
    values = correct_values(plan)
    values["column_periphery_c5"] = 3e-12
    with pytest.raises(macro.BenchError, match="rows"):
        macro.judge(plan, values, 20e-9)


def test_one_wrong_xor_output_bit_counts_once_in_both_figures():
    plan = macro.full_plan()
    values = correct_values(plan)
    values["dout_c1_b7"] = 1.2 - values["dout_c1_b7"]
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["xor_errors"] == 1 and figures["dout_errors_xor"] == 1


def test_dout_falling_after_a_read_is_a_hold_error_only():
    plan = macro.full_plan()
    values = correct_values(plan)
    for bit in range(macro.BITS):
        values[f"dout_c3_b{bit}"] = 0.0
    figures = macro.judge(plan, values, 20e-9)
    assert figures["dout_errors_hold"] == bin(P ^ Q).count("1") == 8
    assert figures["errors"] == 8 and figures["xor_errors"] == 0 and figures["dout_errors_read"] == 0


def test_disturbed_operand_row_is_an_error_but_not_an_xor_error():
    plan = macro.full_plan()
    values = correct_values(plan)
    values["q_r1_b3"] = 1.2 - values["q_r1_b3"]
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["xor_errors"] == 0 and figures["stored_errors"] == 1


def test_wrong_result_row_is_an_xor_error():
    plan = macro.full_plan()
    values = correct_values(plan)
    values["q_r4_b0"] = 1.2 - values["q_r4_b0"]
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["xor_errors"] == 1


def test_word_line_opened_in_an_idle_cycle_is_an_error():
    plan = macro.full_plan()
    values = correct_values(plan)
    values["idle_wordline_c4"] = 1.1
    figures = macro.judge(plan, values, 20e-9)
    assert figures["errors"] == 1 and figures["idle_wordline_openings"] == 1


def test_cycle_energy_counts_delivered_charge_and_bias():
    assert macro.cycle_energy(-2.5e-12, 0.2e-12, 1.2) == pytest.approx(3.24e-12)
    with pytest.raises(macro.BenchError):
        macro.cycle_energy(2.5e-12, 0.2e-12, 1.2)


def test_worst_cycle_in_both_orders():
    assert macro.worst_cycle({0: 1e-12, 5: 2e-12}) == 5
    assert macro.worst_cycle({0: 2e-12, 5: 1e-12}) == 0
    with pytest.raises(macro.BenchError):
        macro.worst_cycle({})


def test_missing_value_fails():
    plan = macro.full_plan()
    for name in ("q_r15_b15", "dout_c4_b0", "column_periphery_c7", "bias_c0"):
        values = correct_values(plan)
        del values[name]
        with pytest.raises(macro.BenchError):
            macro.judge(plan, values, 20e-9)


def test_failed_measure_and_garbled_value_fail():
    with pytest.raises(macro.BenchError):
        macro.read_values("dout_c5_b0 = 1.2\n meas tran dout_c5_b1 find v(dout1) at=1e-9 failed!\n")
    with pytest.raises(macro.BenchError):
        macro.read_values("dout_c5_b0 = 1.2x\n")
    assert macro.read_values("dout_c5_b0 = 1.2\nother text\n") == {"dout_c5_b0": 1.2}


def test_operating_point_by_transient_passes_only_when_it_finished():
    log = "Note: Transient op started\nNote: Transient op finished successfully\nsupply = 1.2\n"
    assert macro.read_values(log) == {"supply": 1.2}
    with pytest.raises(macro.BenchError, match="Transient op failed"):
        macro.read_values("Note: Transient op started\nWarning: Transient op failed\nsupply = 1.2\n")
    with pytest.raises(macro.BenchError, match="source stepping failed"):
        macro.read_values("Note: Starting source stepping\nWarning: source stepping failed\nsupply = 1.2\n")


def test_cpu_time_from_rusage():
    log = (CASES / "macro_rusage.log").read_text()
    assert macro.cpu_seconds(log) == (612.5, 490.25)
    with pytest.raises(macro.BenchError):
        macro.cpu_seconds(log.replace("Transient analysis time", "Transient time"))
    with pytest.raises(macro.BenchError):
        macro.cpu_seconds(log.replace("= 612.5", "= 6x2.5"))


def test_bias_above_the_datasheet_or_off_is_refused():
    for ibias in ("11e-6", "0"):
        with pytest.raises(macro.BenchError, match="ibias"):
            macro.main(["--period", "20e-9", "--ibias", ibias])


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


@pytest.mark.parametrize("case, code, error, walk", [
    ("trim_search_falling.sp", 4, -20, "34"),
    ("trim_search_up_start_nearest.sp", 4, -70, "34"),
    ("trim_search_stops_at_crossing.sp", 3, -70, "32"),
    ("trim_search_down_start_nearest.sp", 3, -10, "32"),
    ("trim_search_low_end.sp", 0, -50, "3210"),
    ("trim_search_high_end.sp", 7, 40, "34567"),
    ("trim_search_start_code.sp", 2, -30, "654321"),
    ("trim_search_below_half_too_far.sp", 3, 10, "34"),
])
def test_search_walks_by_the_sign_of_the_error_to_the_nearest_code_at_or_below_half(case, code, error, walk, tmp_path):
    output = search(case, tmp_path)
    assert macro.trim_result(macro.read_values(output)) == (code, pytest.approx(error))
    assert "".join(re.findall(r"^bitline_error_code(\d) = ", output, re.M)) == walk


@pytest.mark.parametrize("case", ["trim_search_no_wordline.sp", "trim_search_lost_wordline.sp", "trim_search_rising.sp"])
def test_search_that_loses_its_measure_or_its_direction_fails(case, tmp_path):
    output = search(case, tmp_path)
    with pytest.raises(macro.BenchError):
        macro.read_values(output)
    assert not re.search(r"^(trim_code|bitline_error_mv) = ", output, re.M)


def test_search_starts_at_the_likely_code_of_the_corner():
    deck = macro.trim_deck("sf_cold", 1.08, "header.lib", "netlist.spice")
    assert "set trim_start_code = 7" in deck
    assert "set trim_start_code = 6" in macro.trim_deck("tt", 1.2, "header.lib", "netlist.spice")
    assert deck.index("set trim_start_code") < deck.index("trim_search.inc")
    assert "set trim_start_code = 3" in macro.trim_deck("", 1.2, "header.lib", "netlist.spice")


# the extracted column

EXTRACTED = ".subckt novrix_column wl0 wl1 vdd vss\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends novrix_column\n"


def test_column_is_extracted_only_where_the_netlist_defines_it():
    assert macro.column_is_extracted("* cells\n" + EXTRACTED)
    assert macro.column_is_extracted(EXTRACTED.upper())
    assert not macro.column_is_extracted("* cells\n.subckt novrix_column_wired a b\n.ends\n")
    assert not macro.column_is_extracted("* cells\nxcolumn0 a b novrix_column\n")
    assert not macro.column_is_extracted("")


def test_flat_probes_name_only_nets_inside_a_column_block():
    text = (".ic v(xmacro.xcolumn3.xcell14.qb)=1.2 v(xcol.xcell0.q)=0 v(xcol_10.xcell1.q)=0\n"
            ".save v(xmacro.xcolumn3.bl) v(xmacro.wl4) v(xcol.bl)\n"
            ".meas tran s find v(xmacro.xcolumn12.xsense.sa) at=1n")
    assert macro.flat_probes(text) == (
        ".ic v(xmacro.xcolumn3.xcell14_qb)=1.2 v(xcol.xcell0_q)=0 v(xcol_10.xcell1_q)=0\n"
        ".save v(xmacro.xcolumn3.bl) v(xmacro.wl4) v(xcol.bl)\n"
        ".meas tran s find v(xmacro.xcolumn12.xsense_sa) at=1n")


def test_trim_deck_on_the_extracted_column_leaves_out_the_schematic_column():
    schematic = macro.trim_deck("tt", 1.2, "header.lib", "netlist.spice")
    wired = macro.trim_deck("tt", 1.2, "header.lib", "netlist.spice", Path("/tmp/wired.spice"))
    extracted = macro.trim_deck("tt", 1.2, "header.lib", "netlist.spice", None)
    assert f".include {macro.COLUMN}" in schematic and str(macro.COLUMN) not in extracted
    assert ".include /tmp/wired.spice" in wired and str(macro.COLUMN) not in wired
    assert "v(xcol.xcell0.q)=0" in schematic and "v(xcol.xcell0.q)=0" in wired and "v(xcol.xcell0_q)=0" in extracted
    assert "xcell0.q" not in extracted
    # everything else is the same deck: the column bench's surroundings are written in place in all three
    assert "novrix_delay_line" in extracted and "novrix_delay_line" in schematic
    assert len(schematic.split("\n")) == len(wired.split("\n")) == len(extracted.split("\n")) + 1


def test_column_view_is_the_wired_schematic_column_or_none(tmp_path):
    assert macro.column_view(tmp_path, True) is None
    column = macro.column_view(tmp_path, False)
    assert column.parent.parent == tmp_path and column.read_text() == macro.wired_column(macro.COLUMN.read_text())


def test_metered_macro_takes_the_wired_column_or_none():
    original = macro.MACRO.read_text()
    wired = macro.metered_macro(original, macro.MACRO.parent, Path("/tmp/wired.spice"))
    assert ".include /tmp/wired.spice" in wired and str(macro.COLUMN) not in wired
    dropped = macro.metered_macro(original, macro.MACRO.parent, None)
    assert "novrix_column.spice" not in dropped and "wired" not in dropped
    assert len(dropped.split("\n")) == len(wired.split("\n")) - 1


def test_wired_column_puts_the_drawn_wire_on_both_bitlines():
    text = macro.wired_column(macro.COLUMN.read_text())
    lines = text.split("\n")
    ends = lines.index(".ends novrix_column")
    assert lines[ends - 2:ends] == ["xwire_bl bl vss cparasitic c=25f", "xwire_blb blb vss cparasitic c=25f"]
    assert text.count("cparasitic") == 2
    with pytest.raises(macro.BenchError):
        macro.wired_column(text.replace(".ends novrix_column", ".ends"))
    with pytest.raises(macro.BenchError):
        macro.wired_column(text + text)


# schematic sequence

def schematic_values(plan, split, supply=1.2):
    values = correct_values(plan, supply)
    before = macro.rows_before(plan, split)
    for row in range(macro.WORDS):
        for bit in range(macro.BITS):
            values[f"q_c{split - 1}_r{row}_b{bit}"] = supply * (before[row] >> bit & 1)
    return values


def flipped(values, name, supply=1.2):
    values = dict(values)
    values[name] = supply - values[name]
    return values


def fast_part_elsewhere():
    """full_plan, then two 100 MHz XORs into rows 8 and 9, which the 50 MHz part leaves alone, so that the stored
    rows at the end of each part differ."""
    operations = macro.full_plan().operations + [macro.Operation("xor", a=0, b=1, d=8), macro.Operation("xor", a=2, b=1, d=9)]
    return macro.plan_of(macro.preloaded_rows(), operations), 8


def test_schematic_sequence_runs_full_plan_then_the_preloaded_plan():
    plan, periods, split = macro.schematic_sequence()
    assert split == 8
    assert plan.operations[:split] == macro.full_plan().operations
    assert [(o.kind, o.a, o.b, o.d) for o in plan.operations[split:]] == [
        ("xor", 0, 1, 8), ("xor", 2, 3, 9), ("xor", 0, 3, 10), ("xor", 2, 1, 11), ("read", 8, 0, 0)]
    before = macro.rows_before(plan, split)
    assert all(before[row] != plan.final[row] for row in range(8, 12))
    assert before[4:8] == plan.final[4:8]
    assert periods == [20e-9] * 8 + [10e-9] * 5
    assert [(e.cycle, e.kind, e.dout) for e in plan.expected if e.cycle >= split] == [
        (8, "xor", P ^ Q), (9, "xor", NOT_P ^ NOT_Q), (10, "xor", P ^ NOT_Q), (11, "xor", NOT_P ^ Q), (12, "read", P ^ Q)]


def test_schematic_sequence_refuses_a_first_part_that_writes_the_operands(monkeypatch):
    operations = [macro.Operation("write", d=2, data=0)]
    monkeypatch.setattr(macro, "full_plan", lambda: macro.plan_of(macro.preloaded_rows(), operations))
    with pytest.raises(macro.BenchError, match="operands"):
        macro.schematic_sequence()


def test_edge_times_follow_each_cycle_period():
    _, periods, _ = macro.schematic_sequence()
    expected = [4, 24, 44, 64, 84, 104, 124, 144, 164, 174, 184, 194, 204, 214]
    assert macro.edge_times(periods) == pytest.approx([edge * 1e-9 for edge in expected])
    assert macro.edge_times([10e-9, 20e-9]) == pytest.approx([4e-9, 14e-9, 34e-9])
    assert macro.falling_edge(periods, 7) == pytest.approx(154e-9)
    assert macro.falling_edge(periods, 8) == pytest.approx(169e-9)


def test_uniform_clock_stays_a_pulse():
    assert macro.clock_line([20e-9] * 3) == "vclock clock_source 0 pulse(0 {vdd} 4.0000e-09 5.000e-11 5.000e-11 9.9500e-09 2.0000e-08)"


def test_mixed_clock_rises_at_each_edge_and_falls_half_its_own_period_later():
    assert macro.clock_line([20e-9, 10e-9]) == (
        "vclock clock_source 0 pwl(0 0 "
        "4.0000e-09 0 4.0500e-09 {vdd} 1.4000e-08 {vdd} 1.4050e-08 0 "
        "2.4000e-08 0 2.4050e-08 {vdd} 2.9000e-08 {vdd} 2.9050e-08 0 "
        "3.4000e-08 0 3.4050e-08 {vdd} 3.9000e-08 {vdd} 3.9050e-08 0)")


def test_inputs_of_a_100mhz_cycle_follow_the_falling_edge_of_the_cycle_before():
    operations = [macro.Operation("read", a=1), macro.Operation("read", a=2), macro.Operation("read", a=3)]
    plan = macro.plan_of([0] * macro.WORDS, operations)
    levels = macro.pin_levels(plan, [20e-9, 10e-9, 10e-9], 1.2)
    assert levels["addr_a0"] == [(0.0, 1.2), (pytest.approx(14.5e-9), 0.0), (pytest.approx(29.5e-9), 1.2)]
    assert levels["addr_a1"] == [(0.0, 0.0), (pytest.approx(14.5e-9), 1.2)]
    assert levels["op1"] == [(0.0, 1.2), (pytest.approx(39.5e-9), 0.0)]


def test_schematic_deck_times_its_measures_on_both_periods(tmp_path):
    plan, periods, split = macro.schematic_sequence()
    deck = macro.deck_text(plan, periods, 2, 1.2, "header.spice", "cells.spice", tmp_path / "metered.spice", checkpoints=(split - 1,))
    lines = deck.split("\n")
    assert lines[0] == "* novrix macro, 8 cycles of 20 ns, then 5 cycles of 10 ns, trim code 2"
    assert lines.count(".options klu rshunt=1e12 reltol=1e-3 chgtol=1e-15") == 1 and sum(line.startswith("vclock ") for line in lines) == 1
    assert ".meas tran charge_c7 integ i(vdd) from=1.4400e-07 to=1.6400e-07" in lines
    assert ".meas tran charge_c8 integ i(vdd) from=1.6400e-07 to=1.7400e-07" in lines
    assert ".meas tran array_c11 integ i(vmeter_array) from=1.9400e-07 to=2.0400e-07" in lines
    assert ".meas tran dout_c7_b0 find v(dout0) at=1.6370e-07" in lines
    assert ".meas tran dout_c8_b0 find v(dout0) at=1.7370e-07" in lines
    assert ".meas tran dout_c12_b15 find v(dout15) at=2.1370e-07" in lines
    assert ".meas tran q_c7_r4_b0 find v(xmacro.xcolumn0.xcell4.q) at=1.6370e-07" in lines
    assert ".meas tran q_r4_b0 find v(xmacro.xcolumn0.xcell4.q) at=2.1480e-07" in lines
    assert sum(line.startswith(".meas tran q_c") for line in lines) == macro.WORDS * macro.BITS
    assert ".meas tran idle_wordline_c4 max v(xmacro.wl4) from=9.4000e-08 to=1.0400e-07" in lines
    assert lines[lines.index(".control") + 1] == "tran 0.1n 2.1500e-07 0 2.5e-10"
    with pytest.raises(macro.BenchError, match="periods"):
        macro.deck_text(plan, periods[:-1], 2, 1.2, "header.spice", "cells.spice", tmp_path / "metered.spice")


def test_uniform_decks_have_no_checkpoint(tmp_path):
    plan = macro.preloaded_plan()
    deck = macro.deck_text(plan, [10e-9] * 5, 2, 1.2, "header.spice", "cells.spice", tmp_path / "metered.spice")
    assert "q_c" not in deck and " pulse(" in deck


def test_correct_schematic_run_has_no_errors_and_its_energy_by_block():
    plan, _, split = macro.schematic_sequence()
    figures = macro.judge_schematic(plan, schematic_values(plan, split), split)
    assert figures["xor_100mhz_errors"] == 0 and figures["errors_100mhz"] == 0
    assert figures["errors_50mhz"] == 0 and figures["xor_errors_50mhz"] == 0
    assert "errors" not in figures and "xor_errors" not in figures
    assert figures["energy_pj"] == pytest.approx(3.24)
    for block, energy in BLOCK_PJ.items():
        assert figures[f"energy_{block}_pj"] == pytest.approx(energy)
    assert figures["energy_cycle8_pj"] == pytest.approx(3.24) and figures["energy_cycle11_pj"] == pytest.approx(3.24)
    assert figures["bitline_at_wordline_b_mv"] == pytest.approx(50)


@pytest.mark.parametrize("high, low", [(1, 5), (5, 1)])
def test_schematic_energy_is_the_worst_50mhz_cycle_in_both_orders(high, low):
    plan, _, split = macro.schematic_sequence()
    values = scaled(scaled(schematic_values(plan, split), high, 1.5), low, 0.5)
    values = scaled(values, 9, 3)
    figures = macro.judge_schematic(plan, values, split)
    assert figures["energy_worst_cycle"] == high
    assert figures["energy_pj"] == pytest.approx(3.24 * 1.5)
    assert figures["energy_mean_pj"] == pytest.approx(3.24 * (1.5 + 0.5 + 2) / 4)
    assert figures["energy_cycle9_pj"] == pytest.approx(3.24 * 3)
    for block, energy in BLOCK_PJ.items():
        assert figures[f"energy_{block}_pj"] == pytest.approx(energy * 1.5)


def test_100mhz_cycles_count_only_their_xors_and_result_rows():
    plan, _, split = macro.schematic_sequence()
    values = schematic_values(plan, split)
    for name, fast_xor, fast, slow in [
            ("dout_c8_b3", 1, 1, 0), ("dout_c11_b15", 1, 1, 0), ("dout_c12_b0", 0, 1, 0), ("dout_c7_b0", 0, 0, 1),
            ("q_r11_b2", 1, 1, 0), ("q_r8_b0", 1, 1, 0), ("q_r1_b9", 0, 1, 0), ("q_r4_b0", 0, 1, 0), ("q_r12_b0", 0, 1, 0),
            ("q_c7_r5_b1", 0, 0, 1), ("idle_wordline_c4", 0, 0, 1)]:
        figures = macro.judge_schematic(plan, flipped(values, name), split)
        assert (figures["xor_100mhz_errors"], figures["errors_100mhz"], figures["errors_50mhz"]) == (fast_xor, fast, slow), name


def test_stored_rows_are_judged_at_the_end_of_each_part():
    plan, split = fast_part_elsewhere()
    values = schematic_values(plan, split)
    assert macro.rows_before(plan, split)[8] != plan.final[8]
    figures = macro.judge_schematic(plan, values, split)
    assert figures["xor_100mhz_errors"] == 0 and figures["errors_50mhz"] == 0
    figures = macro.judge_schematic(plan, flipped(values, "q_r8_b0"), split)
    assert figures["xor_100mhz_errors"] == 1 and figures["errors_50mhz"] == 0
    figures = macro.judge_schematic(plan, flipped(values, "q_r4_b0"), split)
    assert figures["xor_100mhz_errors"] == 0 and figures["errors_100mhz"] == 1
    figures = macro.judge_schematic(plan, flipped(values, "q_c7_r4_b0"), split)
    assert figures["xor_errors_50mhz"] == 1 and figures["xor_100mhz_errors"] == 0


def test_schematic_run_with_a_missing_value_or_no_fast_xor_fails():
    plan, _, split = macro.schematic_sequence()
    for name in ("q_c7_r15_b15", "q_r6_b3", "dout_c11_b0", "dout_c12_b15", "charge_c10", "supply"):
        values = schematic_values(plan, split)
        del values[name]
        with pytest.raises(macro.BenchError):
            macro.judge_schematic(plan, values, split)
    with pytest.raises(macro.BenchError, match="100 MHz"):
        macro.judge_schematic(plan, schematic_values(plan, split), 12)
    with pytest.raises(macro.BenchError, match="100 MHz"):
        macro.judge_schematic(plan, schematic_values(plan, split), 0)


def test_schematic_sequence_takes_no_period_and_no_preload():
    with pytest.raises(macro.BenchError, match="preload"):
        macro.main(["--schematic-sequence", "--preload"])
    for argv in (["--schematic-sequence", "--period", "20e-9"], ["--preload"]):
        with pytest.raises(SystemExit):
            macro.main(argv)


# drawn sequences



def makefile_seeds():
    text = (ROOT / "Makefile").read_text()
    return [int(seed) for seed in re.search(r"^SEQUENCE_SEEDS \?= (.+)$", text, re.M)[1].split()]


def test_same_seed_draws_the_same_plan_and_two_seeds_differ():
    first, second = makefile_seeds()
    assert macro.drawn_plan(first, 8) == macro.drawn_plan(first, 8)
    assert macro.drawn_plan(first, 8).operations != macro.drawn_plan(second, 8).operations
    assert macro.drawn_plan(first, 8).initial != macro.drawn_plan(second, 8).initial


@pytest.mark.parametrize("seed", [*makefile_seeds(), 0, 1, 2, 3, 4, 5])
@pytest.mark.parametrize("cycles", [5, 8, 12])
def test_drawn_plan_holds_a_read_then_a_write_an_idle_and_an_xor_after_an_xor(seed, cycles):
    plan = macro.drawn_plan(seed, cycles)
    kinds = [operation.kind for operation in plan.operations]
    pairs = list(zip(kinds, kinds[1:]))
    assert len(kinds) == cycles and macro.sequence_needs(plan.operations) == []
    assert ("read", "write") in pairs and ("xor", "xor") in pairs and "idle" in kinds and kinds.count("xor") >= 2
    for operation in plan.operations:
        assert all(0 <= row < macro.WORDS for row in (operation.a, operation.b, operation.d))
        assert 0 <= operation.data <= macro.MASK
    assert all(0 <= word <= macro.MASK for word in plan.initial) and len(plan.initial) == macro.WORDS


def test_sequence_needs_names_what_is_missing():
    operations = macro.full_plan().operations
    assert macro.sequence_needs(operations) == []
    without_idle = [macro.Operation("read", a=1) if operation.kind == "idle" else operation for operation in operations]
    assert macro.sequence_needs(without_idle) == ["an idle cycle"]
    apart = [macro.Operation("xor", a=0, b=1, d=5), macro.Operation("read", a=5), macro.Operation("write", d=4, data=1),
             macro.Operation("idle"), macro.Operation("xor", a=4, b=3, d=4)]
    assert macro.sequence_needs(apart) == ["an XOR that follows an XOR"]
    assert macro.sequence_needs(apart[::-1]) == ["a read followed by a write", "an XOR that follows an XOR"]


@pytest.mark.parametrize("cycles", [4, 0, -8])
def test_too_few_cycles_fail(cycles):
    with pytest.raises(macro.BenchError, match="cycles"):
        macro.drawn_plan(7, cycles)
    with pytest.raises(macro.BenchError, match="cycles"):
        macro.main(["--seed", "7", "--cycles", str(cycles), "--period", "20e-9"])


@pytest.mark.parametrize("argv", [["--seed", "7", "--period", "20e-9"], ["--cycles", "8", "--period", "20e-9"],
                                  ["--seed", "7", "--cycles", "8", "--period", "20e-9", "--preload"],
                                  ["--seed", "7", "--cycles", "8", "--schematic-sequence"]])
def test_seed_takes_cycles_and_a_period_without_the_fixed_plans(argv):
    with pytest.raises(macro.BenchError, match="--"):
        macro.main(argv)


def test_drawn_deck_is_the_macro_deck(tmp_path):
    plan = macro.drawn_plan(7, 8)
    lines = macro.deck_text(plan, [20e-9] * 8, 3, 1.2, "header.spice", "cells.spice", tmp_path / "metered.spice").split("\n")
    assert macro.OPTIONS in lines and f"tran 0.1n 1.6500e-07 0 {macro.MAX_STEP:.3g}" in lines
    level = plan.initial[5] & 1
    assert f".ic v(xmacro.xcolumn0.xcell5.{'q' if level else 'qb'})=1.2" in lines
    assert not any(line.startswith(f".ic v(xmacro.xcolumn0.xcell5.{'qb' if level else 'q'})") for line in lines)
    for cycle, row in macro.idle_after_write(plan):
        assert any(line.startswith(f".meas tran idle_wordline_c{cycle} max v(xmacro.wl{row}) ") for line in lines)


def test_correct_drawn_run_has_no_errors():
    plan = macro.drawn_plan(7, 8)
    figures, wrong = macro.judge_drawn(plan, [20e-9] * 8, right_bits(plan))
    assert figures == {"errors": 0, "dout_errors": 0, "idle_wordline_openings": 0, "stored_errors": 0} and wrong == []
    assert macro.drawn_outcome(figures, None, None) == "errors 0, stored errors 0, no stop"


def test_drawn_run_names_its_wrong_bits():
    plan = macro.drawn_plan(7, 8)
    expectation = plan.expected[1]
    values = right_bits(plan)
    for name in (f"dout_c{expectation.cycle}_b3", f"dout_c{expectation.cycle}_b12", "q_r9_b0"):
        values[name] = 1.2 - values[name]
    cycle, row = macro.idle_after_write(plan)[0]
    values[f"idle_wordline_c{cycle}"] = 1.1
    figures, wrong = macro.judge_drawn(plan, [20e-9] * 8, values)
    assert figures == {"errors": 4, "dout_errors": 2, "idle_wordline_openings": 1, "stored_errors": 1}
    assert wrong == [f"cycle {expectation.cycle} ({expectation.kind}) dout {expectation.dout ^ 0x1008:#06x}, "
                     f"{expectation.dout:#06x} expected, bits 3 12",
                     f"cycle {cycle} (idle) word line {row} opened",
                     f"row 9 holds {plan.final[9] ^ 1:#06x}, {plan.final[9]:#06x} expected, bits 0"]


def test_drawn_run_with_a_missing_value_fails():
    plan = macro.drawn_plan(7, 8)
    for name in ("supply", "q_r15_b15", f"dout_c{plan.expected[-1].cycle}_b0"):
        values = right_bits(plan)
        del values[name]
        with pytest.raises(macro.BenchError):
            macro.judge_drawn(plan, [20e-9] * 8, values)


def test_stop_time_and_its_cycle_from_the_log():
    log = (CASES / "macro_sequence_stop.log").read_text()
    assert macro.stop_time(log) == pytest.approx(108.617e-9)
    assert macro.first_failure(log).startswith("doAnalyses: TRAN:  Timestep too small; time = 1.08617e-07")
    with pytest.raises(macro.BenchError, match="Timestep too small"):
        macro.read_values(log)
    periods = [20e-9] * 8
    assert macro.cycle_at(periods, macro.stop_time(log)) == 5
    plan = macro.full_plan()
    assert macro.stop_text(plan, periods, macro.stop_time(log)) == "108.62 ns in cycle 5 (xor), 4.62 ns after its edge"
    assert macro.stop_time(log.replace("Timestep too small", "Timestep fine")) is None
    with pytest.raises(macro.BenchError, match="stop time"):
        macro.stop_time(log.replace("1.08617e-07", "1.0e-0e7"))


def test_stop_before_the_first_edge_and_after_the_closing_edge():
    periods, plan = [20e-9] * 8, macro.full_plan()
    assert macro.cycle_at(periods, 3.9e-9) == -1 and macro.cycle_at(periods, 4e-9) == 0
    assert macro.cycle_at(periods, 163.9e-9) == 7 and macro.cycle_at(periods, 164.5e-9) == 8
    assert macro.stop_text(plan, periods, 2.4e-9) == "2.40 ns, before the first edge"
    assert macro.stop_text(plan, periods, 164.5e-9) == "164.50 ns, 0.50 ns after the closing edge"


def test_stopped_run_is_judged_before_the_stop_only():
    plan = macro.full_plan()
    log = (CASES / "macro_sequence_stop.log").read_text()
    stop, values = macro.stop_time(log), right_bits(plan)
    later = [name for name in values if name.startswith("q_r") or
             name.startswith("dout_c") and int(name[6:].split("_")[0]) >= 5]
    for name in later:
        del values[name]
    values["dout_c1_b0"] = 1.2 - values["dout_c1_b0"]
    figures, wrong = macro.judge_drawn(plan, [20e-9] * 8, values, stop)
    assert figures == {"errors": 1, "dout_errors": 1, "idle_wordline_openings": 0} and len(wrong) == 1
    place = macro.stop_text(plan, [20e-9] * 8, stop)
    assert macro.drawn_outcome(figures, place, macro.first_failure(log)) == (
        "errors 1 before the stop, stored errors not judged, stop at 108.62 ns in cycle 5 (xor), 4.62 ns after its edge: "
        + macro.first_failure(log))
    assert macro.drawn_outcome({}, None, "Warning: Transient op failed") == (
        "errors not judged, stored errors not judged, ngspice failed: Warning: Transient op failed")
