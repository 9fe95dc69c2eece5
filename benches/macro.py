#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16
EDGE = 50e-12
IBIAS = 10e-6
FIRST_PATTERN = 0xA5C3
SECOND_PATTERN = 0x6F09
FILL_PATTERN = 0x5A96
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)=.*)?\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|failed!|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open|no such vector|Warning from checkvalid")


class BenchError(Exception):
    pass


@dataclass
class Operation:
    kind: str
    a: int = 0
    b: int = 0
    d: int = 0
    data: int = 0

    @property
    def code(self):
        return {"idle": 0, "write": 1, "read": 2, "xor": 3}[self.kind]


@dataclass
class Expectation:
    cycle: int
    kind: str
    dout: int


@dataclass
class Plan:
    initial: list
    operations: list
    expected: list = field(default_factory=list)
    final: list = field(default_factory=list)


def complement(word):
    return ~word & (1 << BITS) - 1


def run_sequence(initial, operations):
    """The macro's function, one operation a cycle: returns what dout must show and the final rows."""
    rows, expected = list(initial), []
    for cycle, operation in enumerate(operations):
        if operation.kind == "write":
            rows[operation.d] = operation.data
        elif operation.kind == "read":
            expected.append(Expectation(cycle, "read", rows[operation.a]))
        elif operation.kind == "xor":
            result = rows[operation.a] ^ rows[operation.b]
            rows[operation.d] = result
            expected.append(Expectation(cycle, "xor", result))
    return expected, rows


def full_plan():
    p, q = FIRST_PATTERN, SECOND_PATTERN
    initial = [FILL_PATTERN if row % 2 else complement(FILL_PATTERN) for row in range(WORDS)]
    operations = [
        Operation("write", d=0, data=p),
        Operation("write", d=1, data=q),
        Operation("write", d=2, data=complement(p)),
        Operation("write", d=3, data=complement(q)),
        Operation("xor", a=0, b=3, d=4),
        Operation("xor", a=0, b=1, d=5),
        Operation("idle"),
        Operation("read", a=2),
        Operation("xor", a=2, b=1, d=6),
        Operation("xor", a=2, b=3, d=2),
        Operation("read", a=5),
        Operation("read", a=4),
    ]
    return plan_of(initial, operations)


def preloaded_plan():
    p, q = FIRST_PATTERN, SECOND_PATTERN
    initial = [FILL_PATTERN if row % 2 else complement(FILL_PATTERN) for row in range(WORDS)]
    initial[0:4] = [p, q, complement(p), complement(q)]
    operations = [
        Operation("xor", a=0, b=1, d=4),
        Operation("xor", a=2, b=3, d=5),
        Operation("xor", a=0, b=3, d=6),
        Operation("xor", a=2, b=1, d=7),
        Operation("read", a=4),
    ]
    return plan_of(initial, operations)


def idle_after_write(plan):
    """(cycle, row) of each idle cycle that follows a cycle writing that row back."""
    return [(cycle, plan.operations[cycle - 1].d) for cycle, operation in enumerate(plan.operations)
            if operation.kind == "idle" and cycle > 0 and plan.operations[cycle - 1].kind in ("write", "xor")]


def first_xor(plan):
    return next((cycle for cycle, operation in enumerate(plan.operations) if operation.kind == "xor"), None)


def split(plan, at):
    """Two plans that run one after the other, the second starting from the rows the first leaves."""
    return [plan_of(plan.initial, plan.operations[:at]), plan_of(rows_before(plan, at), plan.operations[at:])]


def plan_of(initial, operations):
    expected, final = run_sequence(initial, operations)
    return Plan(initial, operations, expected, final)


def covers_every_pair(plan):
    """Whether every column sees all four operand pairs across the plan's XORs."""
    seen = [set() for _ in range(BITS)]
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            rows = rows_before(plan, cycle)
            for bit in range(BITS):
                seen[bit].add((rows[operation.a] >> bit & 1, rows[operation.b] >> bit & 1))
    return all(len(pairs) == 4 for pairs in seen)


def rows_before(plan, cycle):
    return run_sequence(plan.initial, plan.operations[:cycle])[1]


# stimulus

def edge_time(period, cycle):
    """Rising edge of a cycle. One period of reset comes first."""
    return period * (cycle + 1)


def pin_levels(plan, period, vdd):
    """{pin: [(time, volts)]}: inputs change half a nanosecond after each falling edge."""
    levels = {}

    def put(pin, time, bit):
        levels.setdefault(pin, [(0.0, 0.0)])
        if levels[pin][-1][1] != bit * vdd:
            levels[pin].append((time, bit * vdd))

    for pin in [f"op{n}" for n in range(2)] + [f"addr_{r}{n}" for r in "abd" for n in range(4)] + [f"din{n}" for n in range(BITS)]:
        put(pin, 0.0, 0)
    for cycle, operation in enumerate(plan.operations):
        start = edge_time(period, cycle) - period / 2 + 0.5e-9
        for n in range(2):
            put(f"op{n}", start, operation.code >> n & 1)
        for name, row in (("a", operation.a), ("b", operation.b), ("d", operation.d)):
            for n in range(4):
                put(f"addr_{name}{n}", start, row >> n & 1)
        if operation.kind == "write":
            for n in range(BITS):
                put(f"din{n}", start, operation.data >> n & 1)
    return levels


def pwl(points):
    """A piecewise-linear source that holds each level and moves to the next in one edge time."""
    words = [f"0 {points[0][1]:.4g}"]
    for (_, before), (time, volts) in zip(points, points[1:]):
        words += [f"{time:.4e} {before:.4g}", f"{time + EDGE:.4e} {volts:.4g}"]
    return "pwl(" + " ".join(words) + ")"


def deck_text(plan, period, trim_code, vdd, header, netlist):
    cycles = len(plan.operations)
    stop = edge_time(period, cycles) + 0.5e-9
    lines = [f"* novrix macro, {cycles} cycles of {period * 1e9:.3g} ns, trim code {trim_code}",
             f".include {header}", f".include {netlist}",
             f".include {KIT_CELLS}", f".include {ROOT}/netlist/novrix_macro.spice", ""]
    lines += [".options klu rshunt=1e12", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]

    lines += ["* clock, reset and inputs through kit buffers on the bench supply"]
    lines.append(f"vclock clock_source 0 pulse(0 {{vdd}} {edge_time(period, 0):.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})")
    lines.append("xclock_buffer clk clock_source vbench 0 sg13g2_buf_4")
    lines.append(f"vreset rst_n_source 0 pwl(0 0 {period * 0.75:.4e} 0 {period * 0.75 + EDGE:.4e} {{vdd}})")
    lines.append("xreset_buffer rst_n rst_n_source vbench 0 sg13g2_buf_1")
    for pin, points in pin_levels(plan, period, vdd).items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(points)}")
        lines.append(f"x{pin}_buffer {pin} {pin}_source vbench 0 sg13g2_buf_1")
    for n in range(3):
        lines.append(f"vtrim{n} trim{n}_source 0 {{vdd * {trim_code >> n & 1}}}")
        lines.append(f"xtrim{n}_buffer trim{n} trim{n}_source vbench 0 sg13g2_buf_1")
    lines += ["vsleep sleep_source 0 0", "xsleep_buffer sleep sleep_source vbench 0 sg13g2_buf_1"]
    lines += [f"ibias vbench ibias_meter {IBIAS:g}", "ribias vbench ibias_meter 10meg", "vibias_meter ibias_meter ibias 0", ""]

    pins = ("clk rst_n op0 op1 " + " ".join(f"addr_{r}{n}" for r in "abd" for n in range(4)) + " "
            + " ".join(f"din{n}" for n in range(BITS)) + " " + " ".join(f"dout{n}" for n in range(BITS)) + " trim0 trim1 trim2 sleep ibias vdd 0")
    lines += ["* macro, with a kit inverter on each output", f"xmacro {pins} novrix_macro"]
    lines += [f"xload{n} dout_load{n} dout{n} vbench 0 sg13g2_inv_1" for n in range(BITS)]
    lines.append("")

    lines.append("* stored state at the start")
    for row in range(WORDS):
        for bit in range(BITS):
            level = plan.initial[row] >> bit & 1
            lines.append(f".ic v(xmacro.xcolumn{bit}.xcell{row}.q)={level * vdd:.4g} v(xmacro.xcolumn{bit}.xcell{row}.qb)={(1 - level) * vdd:.4g}")
    lines.append("")

    saved = [f"v(dout{n})" for n in range(BITS)] + ["v(vdd)", "i(vdd)", "i(vibias_meter)"]
    saved += [f"v(xmacro.xcolumn{bit}.xcell{row}.q)" for row in range(WORDS) for bit in range(BITS)]
    saved += ["v(xmacro.xcolumn0.bl)", "v(xmacro.xcolumn0.blb)"] + [f"v(xmacro.wl{row})" for row in range(WORDS)]
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    lines.append(f".tran 0.1n {stop:.4e} 0 0.5n")
    lines.append("")

    lines += measures(plan, period, vdd)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measures(plan, period, vdd):
    lines = []
    for expectation in plan.expected:
        sample = edge_time(period, expectation.cycle + 1) - 0.3e-9
        lines += [f".meas tran dout_c{expectation.cycle}_b{bit} find v(dout{bit}) at={sample:.4e}" for bit in range(BITS)]
    end = edge_time(period, len(plan.operations)) + 0.4e-9
    lines += [f".meas tran q_r{row}_b{bit} find v(xmacro.xcolumn{bit}.xcell{row}.q) at={end:.4e}" for row in range(WORDS) for bit in range(BITS)]
    lines.append(".meas tran supply find v(vdd) at=1e-10")
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            start = edge_time(period, cycle)
            lines.append(f".meas tran charge_c{cycle} integ i(vdd) from={start:.4e} to={start + period:.4e}")
            lines.append(f".meas tran bias_c{cycle} integ i(vibias_meter) from={start:.4e} to={start + period:.4e}")
    for cycle, row in idle_after_write(plan):
        # the low phase only, because the write-back before it closes its word line just after the edge
        start = edge_time(period, cycle) + period / 2
        lines.append(f".meas tran idle_wordline_c{cycle} max v(xmacro.wl{row}) from={start:.4e} to={start + period / 2:.4e}")
    first = first_xor(plan)
    if first is None:
        return lines
    operation = plan.operations[first]
    column = next(bit for bit in range(BITS) if not rows_before(plan, first)[operation.a] >> bit & 1)
    lines.append(f".meas tran bitline_c{first} find v(xmacro.xcolumn{column}.bl) when v(xmacro.wl{operation.b})={vdd / 2:.4g} rise=1 from={edge_time(period, first):.4e}")
    return lines


# results

def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log. Any error or failed measure raises."""
    problems = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if problems:
        raise BenchError(f"ngspice: {problems[0]}")
    values = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"unreadable value: {line.strip()}") from None
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"no value for {name}")
    return values[name]


def judge(plan, values, period):
    """The bench's figures from the measured values."""
    supply = need(values, "supply")
    if not 0.5 < supply < 2.0:
        raise BenchError(f"supply reads {supply} V")
    half = supply / 2
    figures = {}
    wrong_dout = {"xor": 0, "read": 0}
    for expectation in plan.expected:
        for bit in range(BITS):
            seen = need(values, f"dout_c{expectation.cycle}_b{bit}") > half
            wrong_dout[expectation.kind] += seen != bool(expectation.dout >> bit & 1)
    wrong_rows, wrong_results = 0, 0
    results = {operation.d for operation in plan.operations if operation.kind == "xor"}
    for row in range(WORDS):
        for bit in range(BITS):
            seen = need(values, f"q_r{row}_b{bit}") > half
            wrong = seen != bool(plan.final[row] >> bit & 1)
            wrong_rows += wrong
            wrong_results += wrong and row in results
    idle_openings = sum(need(values, f"idle_wordline_c{cycle}") > half for cycle, _ in idle_after_write(plan))
    figures["errors"] = wrong_dout["xor"] + wrong_dout["read"] + wrong_rows + idle_openings
    figures["xor_errors"] = wrong_dout["xor"] + wrong_results
    figures["dout_errors_xor"] = wrong_dout["xor"]
    figures["dout_errors_read"] = wrong_dout["read"]
    figures["stored_errors"] = wrong_rows
    figures["idle_wordline_openings"] = idle_openings

    energies = []
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            energy = cycle_energy(need(values, f"charge_c{cycle}"), need(values, f"bias_c{cycle}"), supply)
            figures[f"energy_cycle{cycle}_pj"] = energy * 1e12
            energies.append(energy)
    if energies:
        figures["energy_pj"] = worst_energy(energies) * 1e12
    first = first_xor(plan)
    if first is not None:
        figures["bitline_at_wordline_b_mv"] = (need(values, f"bitline_c{first}") - half) * 1000
    return figures


def combine(parts):
    """One set of figures from the figures of plans run one after the other: counts add, the worst energy is kept,
    each cycle's energy is renamed by its place in the whole sequence, and the first bitline figure stands."""
    whole, offset = {}, 0
    for plan, figures in parts:
        for name, value in figures.items():
            cycle = re.fullmatch(r"energy_cycle(\d+)_pj", name)
            if cycle:
                whole[f"energy_cycle{int(cycle[1]) + offset}_pj"] = value
            elif name == "energy_pj":
                whole[name] = max(whole.get(name, value), value)
            elif name == "bitline_at_wordline_b_mv":
                whole.setdefault(name, value)
            else:
                whole[name] = whole.get(name, 0) + value
        offset += len(plan.operations)
    for name in ("errors", "xor_errors", "energy_pj"):
        if name not in whole:
            raise BenchError(f"no {name} in any part of the sequence")
    return whole


def cycle_energy(charge, bias_charge, supply):
    """Energy of one cycle from the integrals of the supply and bias currents. A source that delivers
    charge reads a negative current in ngspice, so its charge is negated; the bias is counted at the supply."""
    delivered = -charge
    if delivered <= 0 or bias_charge < 0:
        raise BenchError(f"cycle charge {delivered:.3e} C and bias charge {bias_charge:.3e} C cannot both be drawn")
    return (delivered + bias_charge) * supply


def worst_energy(energies):
    if not energies:
        raise BenchError("no XOR cycle to take energy from")
    return max(energies)


def trim_result(values):
    code = need(values, "trim_code")
    if code not in range(8):
        raise BenchError(f"trim search gave code {code}")
    return int(code), need(values, "bitline_error_mv")


# running

def simulate(deck, folder, name, minutes):
    return simulate_all([(deck, folder, name)], minutes)[0]


def simulate_all(runs, minutes):
    """Run the decks side by side, one ngspice process each, and read their values."""
    started = []
    for deck, folder, name in runs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = open(folder / f"{name}.log", "w")
        started.append((subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log))
    deadline = time.monotonic() + minutes * 60
    try:
        for process, _ in started:
            process.wait(timeout=max(1.0, deadline - time.monotonic()))
    except subprocess.TimeoutExpired:
        raise BenchError(f"a macro deck ran past {minutes} minutes") from None
    finally:
        for process, log in started:
            if process.poll() is None:
                process.kill()
            log.close()
    values = []
    for (deck, folder, name), (process, _) in zip(runs, started):
        if process.returncode != 0:
            raise BenchError(f"ngspice exit code {process.returncode} in {name}; see {folder / name}.log")
        values.append(read_values((folder / f"{name}.log").read_text()))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--preload", action="store_true")
    parser.add_argument("--minutes", type=float, default=66)
    args = parser.parse_args(argv)
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder, vdd = Path(folder), float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise BenchError("SIGNOFF_VDD must be set")

    trim_deck = "\n".join([f"* novrix trim search at {os.environ.get('SIGNOFF_CORNER', '')}", f".include {header}", f".include {netlist}",
                           f".include {KIT_CELLS}", f".include {ROOT}/benches/trim_column.inc", f".param trim_code=3 vdd={vdd}",
                           f".include {ROOT}/benches/trim_search.inc", ".end", ""])
    trim_values = simulate(trim_deck, folder / "trim", "trim", 5)
    code, trim_error = trim_result(trim_values)

    # The whole sequence runs as two decks side by side, the second preloaded with what the first leaves,
    # because one deck of twelve cycles runs past the time that CI allows.
    parts = [preloaded_plan()] if args.preload else split(full_plan(), 7)
    runs = [(deck_text(part, args.period, code, vdd, header, netlist), folder / f"macro{index}", "macro") for index, part in enumerate(parts)]
    values = simulate_all(runs, args.minutes)
    figures = combine([(part, judge(part, part_values, args.period)) for part, part_values in zip(parts, values)])
    print(f"trim_code = {code}")
    print(f"trim_bitline_error_mv = {trim_error:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"macro bench: {error}", file=sys.stderr)
        sys.exit(1)
