import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import standby_deck  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "standby_cases.toml").read_text())
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class FlatNames(standby_deck.Names):
    """Stand-in cells at the top level of the deck."""

    def cell(self, row, bit, side):
        return f"v({side}_r{row}_b{bit})"


def bit_of(word, bit):
    return word >> bit & 1


def standin(case, ibias_ua=None):
    """A deck with the standby deck's timing and measures around sources that play the macro's nodes."""
    rows = standby_deck.stored_rows()
    expected = standby_deck.rows_after_xor(rows)
    levels = {(row, bit): (bit_of(expected[row], bit) * 1320.0, (1 - bit_of(expected[row], bit)) * 1320.0)
              for row in range(standby_deck.WORDS) for bit in range(standby_deck.BITS)}
    for row, bit, q_mv, qb_mv in case.get("cells", []):
        levels[row, bit] = (q_mv, qb_mv)
    parameters = standby_deck.parameters()
    if ibias_ua is not None:
        parameters = parameters.replace(".param ibias_ua=10 ", f".param ibias_ua={ibias_ua} ")
    lines = ["* stand-in for the standby deck", parameters, "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}"]
    current = case["sleep_ua"]
    lines.append(f"isleep vdd 0 pwl(0 3u {{first_reading-2e-9}} 3u {{first_reading-1e-9}} {current}u"
                 f" {{quiet_end}} {current}u {{quiet_end+1e-9}} 2u)")
    if case.get("missing") != "source":
        first, second = case["source_mv"]
        lines.append(f"vsource vssa 0 pwl(0 0.4 {{first_reading-1e-9}} 0.4 {{first_reading}} {first}m"
                     f" {{quiet_end}} {second}m {{quiet_end+1e-9}} 0)")
    if case.get("missing") != "array_supply":
        first, second = case.get("supply_mv", [1020.0, 1021.0])
        lines.append(f"vsupply vdda 0 pwl(0 1.32 {{first_reading-1e-9}} 1.32 {{first_reading}} {first}m"
                     f" {{quiet_end}} {second}m {{quiet_end+1e-9}} 1.32)")
    lines.append("vperiphery vddp 0 4m")
    for bit in range(standby_deck.BITS):
        at_end, held = bit_of(case["dout_xor"], bit) * 1.32, bit_of(case["dout_hold"], bit) * 1.32
        lines.append(f"vdout{bit} dout{bit} 0 pwl(0 0 {{xor_edge}} 0 {{xor_edge+1e-9}} {at_end}"
                     f" {{xor_edge+period}} {at_end} {{xor_edge+period+1e-9}} {held})")
    for (row, bit), (q_mv, qb_mv) in levels.items():
        if case.get("missing") == "cell" and (row, bit) == (7, 7):
            continue
        lines.append(f"vq_r{row}_b{bit} q_r{row}_b{bit} 0 {q_mv}m")
        lines.append(f"vqb_r{row}_b{bit} qb_r{row}_b{bit} 0 {qb_mv}m")
    sources = ("ibias ", "ribias ", "vsleep ", "vreset ", "vclock ", "vop0 ")
    lines += [line for line in standby_deck.stimulus() if line.startswith(sources)]
    lines.append(f".tran 1n {case.get('finish', '{finish}')} 0 20n")
    control = standby_deck.measures(rows, FlatNames(source="v(vssa)", array_supply="v(vdda)", periphery="v(vddp)"))
    edges = [f"let bias_half_volts = {(ibias_ua or 10) * 1e-6 * 10e6 / 2}",
             "meas tran bias_half when v(ibias)=$&bias_half_volts rise=1",
             "meas tran reset_fall when v(rst_n_source)=$&half fall=1",
             "meas tran sleep_fall when v(sleep_source)=$&half fall=1",
             "meas tran reset_rise when v(rst_n_source)=$&half rise=1",
             "meas tran first_clock when v(clock_source)=$&half rise=1",
             "meas tran xor_op when v(op0_source)=$&half rise=1"]
    for name in ("bias_half", "quiet_end", "reset_fall", "sleep_fall", "reset_rise", "first_clock", "xor_op"):
        edges += [f"let before_xor = (xor_edge - {name}) * 1e9", f'echo "{name}_ns = $&before_xor"']
    lines += control[:4] + edges + control[4:]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (folder / "standin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    errors = [line for line in output.splitlines() if re.match(r"\s*Error", line) or "failed!" in line]
    return figures, errors


# the committed deck

def test_sleeping_array_supply_starts_below_vdd():
    text = standby_deck.deck_text()
    assert ".param sleeping_array_supply={vdd - 0.3}" in text.splitlines()
    assert "v(xmacro.xcolumn0.vdda)" in " ".join(line for line in text.splitlines() if line.startswith(".save"))


def test_committed_deck_is_what_the_script_writes():
    assert standby_deck.DECK.read_text() == standby_deck.deck_text()


def test_deck_uses_klu_a_maximum_step_and_rusage():
    text = standby_deck.deck_text()
    assert ".options klu reltol=1e-3 chgtol=1e-15 gmin=1e-15" in text.splitlines()
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and len(tran[0].split()) == 5
    assert text.splitlines()[-3:] == ["rusage", ".endc", ".end"]


def test_only_the_high_node_of_every_cell_is_held():
    rows = standby_deck.stored_rows()
    held = re.findall(r"^\.ic v\(xmacro\.xcolumn(\d+)\.xcell(\d+)_(qb?)\)=\{sleeping_array_supply\}$",
                      standby_deck.deck_text(), re.M)
    assert len(held) == standby_deck.WORDS * standby_deck.BITS
    assert {(int(row), int(bit)) for bit, row, _ in held} == {(row, bit) for row in range(16) for bit in range(16)}
    for bit, row, side in held:
        assert side == ("q" if bit_of(rows[int(row)], int(bit)) else "qb")


def test_xor_meets_every_operand_pair_and_flips_every_bit_of_its_row():
    rows = standby_deck.stored_rows()
    a, b, d = (rows[row] for row in (standby_deck.ROW_A, standby_deck.ROW_B, standby_deck.ROW_D))
    assert standby_deck.operand_pairs(a, b) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert (a ^ b) ^ d == standby_deck.MASK
    assert a ^ b != standby_deck.MASK
    after = standby_deck.rows_after_xor(rows)
    assert [row for row in range(16) if after[row] != rows[row]] == [standby_deck.ROW_D]


def test_address_pins_follow_the_rows():
    assert standby_deck.address_pins() == ["addr_a0", "addr_a1", "addr_b2", "addr_b3", "addr_d0", "addr_d3"]


# the measures on stand-ins

@pytest.mark.parametrize("name", sorted(CASES))
def test_measures_on_stand_ins(name, tmp_path):
    case = CASES[name]
    figures, errors = simulate(standin(case), tmp_path)
    if "error" in case:
        assert any(case["error"] in line for line in errors), errors
        assert not set(case["absent"]) & set(figures)
    else:
        assert errors == []
    for figure, tolerance in (("leakage_ua", 0.002), ("source_drift_mv", 0.01), ("supply_drift_mv", 0.01),
                              ("wake_xor_errors", 0), ("stored_errors", 0)):
        if figure in case:
            assert figures[figure] == pytest.approx(case[figure], abs=tolerance)


@pytest.mark.parametrize("ibias_ua, lead_ns", [(10, 51.0), (5, 82.0)])
def test_bias_turns_on_one_lead_before_the_xor_edge(ibias_ua, lead_ns, tmp_path):
    figures, errors = simulate(standin(CASES["settled"], ibias_ua), tmp_path)
    assert errors == []
    assert figures["bias_lead_ns"] == pytest.approx(lead_ns, abs=0.01)
    assert figures["bias_half_ns"] == pytest.approx(lead_ns + 0.05, abs=0.02)


@pytest.mark.parametrize("ibias_ua", [10, 5])
def test_wake_follows_sleep_readings_in_order(ibias_ua, tmp_path):
    figures, errors = simulate(standin(CASES["settled"], ibias_ua), tmp_path)
    assert errors == []
    assert figures["quiet_end_ns"] >= figures["bias_half_ns"] > 0
    assert figures["quiet_end_ns"] >= figures["reset_fall_ns"]
    order = [figures[f"{name}_ns"] for name in ("reset_fall", "sleep_fall", "reset_rise", "first_clock", "xor_op")]
    assert order == pytest.approx([59.975, 57.975, 49.975, 39.975, 9.475], abs=0.01)
