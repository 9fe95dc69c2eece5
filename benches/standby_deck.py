#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "standby.sp"
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
FILL = 0x5A96
ROW_A, ROW_B, ROW_D = 3, 12, 9
OPERAND_A, OPERAND_B = 0xA5C3, 0x6F09
EDGE = "50e-12"


@dataclass(frozen=True)
class Names:
    """How the measures reach the macro's nodes, so that a stand-in can take its place."""
    source: str = "v(xmacro.vssa)"
    array_supply: str = "v(xmacro.xcolumn0.vdda)"
    periphery: str = "v(xmacro.vddp)"
    supply_current: str = "i(vdd)"

    # The column is the drawn one's extraction (signoff/novrix.toml), which is flat: its cell x's node q is x_q.
    # signoff renames such probes only under an instance of the column at the deck's top, not inside the macro.
    def cell(self, row, bit, side):
        return f"v(xmacro.xcolumn{bit}.xcell{row}_{side})"

    def dout(self, bit):
        return f"v(dout{bit})"


def stored_rows():
    rows = [FILL if row % 2 else ~FILL & MASK for row in range(WORDS)]
    rows[ROW_A], rows[ROW_B] = OPERAND_A, OPERAND_B
    rows[ROW_D] = ~(OPERAND_A ^ OPERAND_B) & MASK
    return rows


def rows_after_xor(rows):
    result = list(rows)
    result[ROW_D] = rows[ROW_A] ^ rows[ROW_B]
    return result


def operand_pairs(a, b):
    return {(a >> bit & 1, b >> bit & 1) for bit in range(BITS)}


def parameters():
    return """.param vdd=1.32
* trim code 7, which the trim search finds at ff_hot, where CI runs this deck; other corners set theirs with --at
.param ibias_ua=10 trim_code=7 period=20n

* settled sleep, readings a microsecond apart
.param first_reading=500n reading_gap=1u
.param sleeping_array_supply={vdd - 0.3}
.param quiet_end={first_reading + reading_gap}

* Lead of ibias over the first compute edge, from the mirror's gate charge C (V_GS + 5 I/gm) / I at the worst
* corner, fitted from 5 to 10 uA with the pin starting from ground.
.param bias_lead={0.31e-12 / (ibias_ua * 1e-6) + 20e-9}

* wake: rst_n low, sleep released, rst_n released, two idle cycles, XOR, one idle cycle
.param wake_span=60n
.param xor_edge={quiet_end + max(bias_lead, wake_span) + 5e-9}
.param bias_on={xor_edge - bias_lead}
.param reset_fall={xor_edge - wake_span}
.param sleep_fall={reset_fall + 2e-9}
.param reset_rise={reset_fall + 10e-9}
.param first_edge={xor_edge - 2 * period}
.param xor_inputs={xor_edge - period / 2 + 0.5e-9}
.param idle_inputs={xor_edge + period / 2 + 0.5e-9}
.param finish={xor_edge + 2 * period - 0.3e-9}
.csparam supply={vdd}
.csparam first_reading={first_reading}
.csparam quiet_end={quiet_end}
.csparam xor_edge={xor_edge}
.csparam period={period}
.csparam bias_lead={bias_lead}
.csparam finish={finish}
"""


def step(rise, fall=None):
    """A PWL level from 0 to vdd at rise, and back at fall, each in one edge time."""
    words = ["0 0", f"{{{rise}}} 0", f"{{{rise}+{EDGE}}} {{vdd}}"]
    if fall:
        words += [f"{{{fall}}} {{vdd}}", f"{{{fall}+{EDGE}}} 0"]
    return "pwl(" + " ".join(words) + ")"


def address_pins():
    """The address pins that the XOR drives high, each with the row that needs it."""
    pins = []
    for name, row in (("a", ROW_A), ("b", ROW_B), ("d", ROW_D)):
        pins += [f"addr_{name}{bit}" for bit in range(4) if row >> bit & 1]
    return pins


def stimulus():
    lines = ["* host pins through kit buffers on the bench supply",
             "vsleep sleep_source 0 pwl(0 {vdd} {sleep_fall} {vdd} {sleep_fall+50e-12} 0)",
             "xsleep_buffer sleep sleep_source vbench 0 sg13g2_buf_1",
             "vreset rst_n_source 0 pwl(0 {vdd} {reset_fall} {vdd} {reset_fall+50e-12} 0 {reset_rise} 0 {reset_rise+50e-12} {vdd})",
             "xreset_buffer rst_n rst_n_source vbench 0 sg13g2_buf_1",
             "vclock clock_source 0 pulse(0 {vdd} {first_edge} 50p 50p {period/2-50e-12} {period})",
             "xclock_buffer clk clock_source vbench 0 sg13g2_buf_4"]
    for pin in ["op0", "op1"] + address_pins():
        lines.append(f"v{pin} {pin}_source 0 {step('xor_inputs', 'idle_inputs')}")
        lines.append(f"x{pin}_buffer {pin} {pin}_source vbench 0 sg13g2_buf_1")
    for bit in range(3):
        lines.append(f"vtrim{bit} trim{bit}_source 0 {{vdd * (floor(trim_code / {1 << bit}) - 2 * floor(trim_code / {2 << bit}))}}")
        lines.append(f"xtrim{bit}_buffer trim{bit} trim{bit}_source vbench 0 sg13g2_buf_1")
    lines += ["vlow low_source 0 0", "xlow_buffer low low_source vbench 0 sg13g2_buf_4"]
    lines += ["",
              "* A reference that is off leaves the mirror gate at ground, as after a long sleep, so the source",
              "* impedance goes to ground and the mirror starts from the worst state.",
              "ibias vbench ibias pwl(0 0 {bias_on-100e-12} 0 {bias_on} {ibias_ua*1e-6})",
              "ribias ibias 0 10meg"]
    return lines


def macro_instance():
    driven = set(["op0", "op1"] + address_pins())
    pins = ["clk", "rst_n", "op0", "op1"]
    pins += [pin if pin in driven else "low" for pin in (f"addr_{name}{bit}" for name in "abd" for bit in range(4))]
    pins += ["low"] * BITS + [f"dout{bit}" for bit in range(BITS)] + ["trim0", "trim1", "trim2", "sleep", "ibias", "vdd", "0"]
    lines = ["* macro, with a kit inverter on each output"]
    words = ["xmacro"] + pins + ["novrix_macro"]
    lines += [" ".join(words[start:start + 20]) if start == 0 else "+ " + " ".join(words[start:start + 20])
              for start in range(0, len(words), 20)]
    lines += [f"xload{bit} dout_load{bit} dout{bit} vbench 0 sg13g2_inv_1" for bit in range(BITS)]
    return lines


def initial_state(rows, names=Names()):
    lines = ["* Only the high node of each cell is held, so that the operating point leaves the low node and vssa",
             "* at their sleeping levels instead of pinning the array source to ground. The high node starts near the",
             "* sleeping array supply, which at the cold corners would take milliseconds to fall from vdd."]
    for row in range(WORDS):
        for bit in range(BITS):
            side = "q" if rows[row] >> bit & 1 else "qb"
            lines.append(f".ic {names.cell(row, bit, side)}={{sleeping_array_supply}}")
    return lines


def saved(names=Names()):
    vectors = [names.dout(bit) for bit in range(BITS)] + [names.supply_current, names.source, names.array_supply,
                                                           names.periphery, "v(ibias)"]
    vectors += [names.cell(row, bit, side) for row in range(WORDS) for bit in range(BITS) for side in ("q", "qb")]
    return [".save " + " ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8)]


def measures(rows, names=Names()):
    """The control block. Each figure comes from one expression, so that a failed measure leaves it undefined
    and its line empty, and the leakage is printed only from inside the checks that it passed."""
    expected = rows_after_xor(rows)
    result = rows[ROW_A] ^ rows[ROW_B]
    lines = [".control", "run", "let last = length(time) - 1", "let half = supply / 2", "",
             "* settled sleep",
             f"meas tran vssa_first find {names.source} at=$&first_reading",
             f"meas tran vssa_second find {names.source} at=$&quiet_end",
             f"meas tran vdda_first find {names.array_supply} at=$&first_reading",
             f"meas tran vdda_second find {names.array_supply} at=$&quiet_end",
             f"meas tran sleep_charge integ {names.supply_current} from=$&first_reading to=$&quiet_end",
             f"meas tran periphery_sleep avg {names.periphery} from=$&first_reading to=$&quiet_end",
             "let array_source_first_mv = vssa_first * 1000",
             "let array_source_second_mv = vssa_second * 1000",
             "let source_drift_mv = array_source_second_mv - array_source_first_mv",
             "let array_supply_first_mv = vdda_first * 1000",
             "let array_supply_second_mv = vdda_second * 1000",
             "let supply_drift_mv = array_supply_second_mv - array_supply_first_mv",
             "let leakage_ua = -sleep_charge / (quiet_end - first_reading) * 1e6",
             "let periphery_sleep_mv = periphery_sleep * 1000",
             "let bias_lead_ns = bias_lead * 1e9",
             'echo "array_source_first_mv = $&array_source_first_mv"',
             'echo "array_source_second_mv = $&array_source_second_mv"',
             'echo "source_drift_mv = $&source_drift_mv"',
             'echo "array_supply_first_mv = $&array_supply_first_mv"',
             'echo "array_supply_second_mv = $&array_supply_second_mv"',
             'echo "supply_drift_mv = $&supply_drift_mv"',
             'echo "periphery_sleep_mv = $&periphery_sleep_mv"',
             'echo "bias_lead_ns = $&bias_lead_ns"',
             "let settled = (abs(source_drift_mv) le 5) and (abs(supply_drift_mv) le 5)",
             "let drawn = leakage_ua gt 0",
             "if settled",
             "  if drawn",
             '    echo "leakage_ua = $&leakage_ua"',
             "  else",
             '    echo "Error: vdd delivered no current in sleep"',
             "  end",
             "else",
             '  echo "Error: vssa or vdda moved by more than 5 mV between its readings, so the sleep current is not settled"',
             "end",
             "",
             f"* XOR of rows {ROW_A} and {ROW_B} into row {ROW_D}, dout at the end of its cycle and of the idle cycle after it",
             "let xor_sample = xor_edge + period - 0.3e-9"]
    lines += [f"meas tran dout_xor{bit} find {names.dout(bit)} at=$&xor_sample" for bit in range(BITS)]
    at_end = [f"((dout_xor{bit} gt half) ne {result >> bit & 1})" for bit in range(BITS)]
    held = [f"(({names.dout(bit)}[last] gt half) ne {result >> bit & 1})" for bit in range(BITS)]
    lines += ["let xor_end_errors = " + " + ".join(at_end), "let xor_hold_errors = " + " + ".join(held),
              "let wake_xor_errors = xor_end_errors + xor_hold_errors", "", "* every cell after the write-back, both nodes"]
    for row in range(WORDS):
        cells = []
        for bit in range(BITS):
            level = expected[row] >> bit & 1
            cells.append(f"((({names.cell(row, bit, 'q')}[last] gt half) ne {level})"
                         f" or (({names.cell(row, bit, 'qb')}[last] gt half) ne {1 - level}))")
        lines.append(f"let stored_row{row} = " + " + ".join(cells))
    lines += ["let stored_errors = " + " + ".join(f"stored_row{row}" for row in range(WORDS)),
              "let finished = time[last] ge finish - 1e-12",
              "if finished",
              '  echo "wake_xor_errors = $&wake_xor_errors"',
              '  echo "stored_errors = $&stored_errors"',
              "else",
              '  echo "Error: the run stopped before the end of the idle cycle after the XOR"',
              "end",
              "rusage", ".endc"]
    return lines


def deck_text():
    rows = stored_rows()
    lines = ["* novrix standby: sleep current on a settled array supply and source, then a wake with ibias at its latest turn-on and an XOR",
             "* written by benches/standby_deck.py (make benches/standby.sp), not by hand",
             parameters().rstrip("\n"),
             "* chgtol as in the macro bench. At ss_cold the default gmin of 1e-12 S on every junction outweighs the",
             "* sleeping devices' own leakage and the operating point was not found, so gmin is 1e-15 S.",
             ".options klu reltol=1e-3 chgtol=1e-15 gmin=1e-15", ".include ../netlist/novrix_macro.spice", "",
             "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]
    lines += stimulus() + [""] + macro_instance() + [""] + initial_state(rows) + [""] + saved() + [""]
    lines += ["* With a 20 ns maximum step the idle wake cycles took steps of 2 to 3 ns up to the XOR's clock edge, and",
              "* after a 4 us sleep at fs_hot the run stopped at that edge with its timestep too small. 1 ns ran through.",
              ".tran 1n {finish} 0 1n", ""] + measures(rows) + [".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=DECK)
    args = parser.parse_args(argv)
    args.output.write_text(deck_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
