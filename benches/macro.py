#!/usr/bin/env python3
import argparse
import bisect
import itertools
import os
import random
import re
import signal
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "netlist" / "novrix_macro.spice"
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
EDGE = 50e-12
RESET_RELEASE = 2e-9
FIRST_EDGE = 4e-9
# With 0.5 ns, ngspice stopped at ff_hot with its timestep too small as the latches' dout hold closed.
# 0.25 ns ran through and cost 4% more CPU at tt.
MAX_STEP = 0.25e-9
# The default chgtol of 1e-14 C is above the charge of most devices here, so at reltol=1e-3 the truncation test let
# steps run across the snaps of the delay line's stages, after which the run stopped with its timestep too small.
# 1e-15 C puts the test back on the devices' own charge, at 60% of the CPU that reltol=1e-4 took.
OPTIONS = ".options klu rshunt=1e12 reltol=1e-3 chgtol=1e-15"
FIRST_PATTERN = 0xA5C3
SECOND_PATTERN = 0x6F09
FILL_PATTERN = 0x5A96
SLOW_PERIOD = 20e-9
FAST_PERIOD = 10e-9
FAST_ROW_SHIFT = 4
DOUT_SAMPLE = 0.3e-9
ROWS_SAMPLE = 0.8e-9
KINDS = ("idle", "write", "read", "xor")
LEAST_CYCLES = 5
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the trim search starts at the code that the trim bench chose at each corner on the extracted column (README, Results)
LIKELY_TRIM_CODES = {"tt": 6, "ss_cold": 7, "ff_hot": 7, "sf_cold": 7, "fs_hot": 6}

# The column's netlist, and the wire that a schematic column lacks: each bitline's wiring capacitance in Magic's
# extraction of the drawn column (README, Layout), put on the bitline to ground.
COLUMN = ROOT / "netlist" / "novrix_column.spice"
COLUMN_INCLUDE = "novrix_column.spice"
BITLINE_WIRE = {"bl": "25f", "blb": "25f"}
# An extracted column is flat: the net n of its block x1 is x1_n, as signoff names it in the decks it writes.
COLUMN_SUBCKT = re.compile(r"^\s*\.subckt\s+novrix_column\s", re.I | re.M)
COLUMN_PROBE = re.compile(r"\b(xcol\w*)\.(x[a-z]+\d*)\.([a-z_0-9]+)\b")

# supply meters of the macro copy: block, instances, supply pin, metered net
METERS = (
    ("array", r"xcolumn\d+", "vdd", "vdd_columns"),
    ("column_periphery", r"xcolumn\d+", "vddp", "vddp_columns"),
    ("sequencer", r"xsequencer", "vddp", "vddp_sequencer"),
)
# The columns' array supply is a global net on a source of its own in the deck, not a meter hung on vdd,
# because a zero-volt source on the supply node slowed the whole-macro transient several times over with KLU.
# The bench's vdd is ideal, so both sources hold the same level.
OWN_SOURCE = {"array"}
BLOCKS = ("array", "column_periphery", "rows", "sequencer", "bias")
NOT_JUDGED = ("energy, the bitline at word line B and the operand pairs of each column, which are the fixed plans' figures; "
              "word lines in idle cycles after a read or an idle cycle; stored bits before the closing edge, so a wrong "
              "write that a later write covers shows only where a read or XOR of that row shows it")

SEQUENCE_CASES = ("every_pair", "back_to_back_xors_differ", "xor_of_written_row", "read_write_idle",
                  "xor_after_read_of_other_rows", "xor_in_place")

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)=.*)?\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|failed!|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open|no such vector|Warning from checkvalid|source stepping failed|Transient op failed")
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
TRANSIENT_TIME = re.compile(r"^Transient analysis time = (\S+)\s*$", re.M)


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
    return ~word & MASK


def run_sequence(initial, operations):
    """The macro's function, one operation a cycle: what dout must show at the end of each cycle, and the final rows.
    dout holds the last compute's or read's result through the write and idle cycles after it."""
    rows, expected, shown = list(initial), [], None
    for cycle, operation in enumerate(operations):
        if operation.kind == "write":
            rows[operation.d] = operation.data
        elif operation.kind == "read":
            shown = rows[operation.a]
            expected.append(Expectation(cycle, "read", shown))
            continue
        elif operation.kind == "xor":
            shown = rows[operation.a] ^ rows[operation.b]
            rows[operation.d] = shown
            expected.append(Expectation(cycle, "xor", shown))
            continue
        if shown is not None:
            expected.append(Expectation(cycle, "hold", shown))
    return expected, rows


def preloaded_rows():
    p, q = FIRST_PATTERN, SECOND_PATTERN
    rows = [FILL_PATTERN if row % 2 else complement(FILL_PATTERN) for row in range(WORDS)]
    rows[0:4] = [p, q, complement(p), complement(q)]
    return rows


def full_plan():
    operations = [
        Operation("xor", a=0, b=1, d=5),
        Operation("xor", a=0, b=3, d=6),
        Operation("read", a=5),
        Operation("write", d=4, data=complement(FIRST_PATTERN)),
        Operation("idle"),
        Operation("xor", a=4, b=3, d=4),
        Operation("read", a=6),
        Operation("xor", a=2, b=1, d=7),
    ]
    return plan_of(preloaded_rows(), operations)


def preloaded_plan():
    operations = [
        Operation("xor", a=0, b=1, d=4),
        Operation("xor", a=2, b=3, d=5),
        Operation("xor", a=0, b=3, d=6),
        Operation("xor", a=2, b=1, d=7),
        Operation("read", a=4),
    ]
    return plan_of(preloaded_rows(), operations)


def schematic_sequence():
    """full_plan at 50 MHz, then the XORs and read of preloaded_plan at 100 MHz in the same run: the plan, one period
    a cycle, and the first 100 MHz cycle. full_plan leaves the operand rows 0 to 3 of preloaded_plan untouched.
    The 100 MHz XORs write rows 8 to 11 and the read follows them, because full_plan leaves rows 4 to 7 holding
    exactly the words that preloaded_plan writes there, and a write-back that failed to flip a cell would go unseen."""
    slow, fast = full_plan(), preloaded_plan()
    split = len(slow.operations)
    moved = [replace(operation, d=operation.d + FAST_ROW_SHIFT) if operation.kind == "xor"
             else replace(operation, a=operation.a + FAST_ROW_SHIFT) if operation.kind == "read" else operation
             for operation in fast.operations]
    plan = plan_of(slow.initial, slow.operations + moved)
    if [expectation.dout for expectation in plan.expected if expectation.cycle >= split] != [expectation.dout for expectation in fast.expected]:
        raise BenchError("the 50 MHz part changes the operands of the 100 MHz part")
    return plan, [SLOW_PERIOD] * split + [FAST_PERIOD] * len(fast.operations), split


def plan_of(initial, operations):
    expected, final = run_sequence(initial, operations)
    return Plan(initial, operations, expected, final)


def rows_before(plan, cycle):
    return run_sequence(plan.initial, plan.operations[:cycle])[1]


def idle_after_write(plan):
    """(cycle, row) of each idle cycle that follows a cycle writing that row back."""
    return [(cycle, plan.operations[cycle - 1].d) for cycle, operation in enumerate(plan.operations)
            if operation.kind == "idle" and cycle > 0 and plan.operations[cycle - 1].kind in ("write", "xor")]


def first_xor(plan):
    return next((cycle for cycle, operation in enumerate(plan.operations) if operation.kind == "xor"), None)


# coverage of the sequence

def covers_every_pair(plan):
    """Whether every column sees all four operand pairs across the plan's XORs."""
    seen = [set() for _ in range(BITS)]
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            rows = rows_before(plan, cycle)
            for bit in range(BITS):
                seen[bit].add((rows[operation.a] >> bit & 1, rows[operation.b] >> bit & 1))
    return all(len(pairs) == 4 for pairs in seen)


def latched(plan, cycle):
    """AND and NOR words that an XOR latches."""
    operation = plan.operations[cycle]
    rows = rows_before(plan, cycle)
    first, second = rows[operation.a], rows[operation.b]
    return first & second, complement(first | second)


def sequence_cases(plan):
    """The cases of SEQUENCE_CASES that the plan contains."""
    cases = {"every_pair"} if covers_every_pair(plan) else set()
    operations = plan.operations
    kinds = [operation.kind for operation in operations]
    for cycle, operation in enumerate(operations):
        before = operations[cycle - 1] if cycle > 0 else None
        if operation.kind == "read" and kinds[cycle + 1:cycle + 3] == ["write", "idle"]:
            cases.add("read_write_idle")
        if operation.kind != "xor":
            continue
        operands = (operation.a, operation.b)
        if operation.d == operation.a:
            cases.add("xor_in_place")
        if before and before.kind == "xor":
            (and_before, nor_before), (and_now, nor_now) = latched(plan, cycle - 1), latched(plan, cycle)
            if (and_before ^ and_now) | (nor_before ^ nor_now) == MASK:
                cases.add("back_to_back_xors_differ")
        if before and before.kind == "read" and before.a not in operands:
            cases.add("xor_after_read_of_other_rows")
        stores = [earlier for earlier in operations[:cycle] if earlier.kind in ("write", "xor")]
        if stores and stores[-1].kind == "write" and stores[-1].d in operands:
            cases.add("xor_of_written_row")
    return cases


# drawn sequences

def draw_operation(draw):
    kind = draw.choice(KINDS)
    if kind == "write":
        return Operation(kind, d=draw.randrange(WORDS), data=draw.getrandbits(BITS))
    if kind == "read":
        return Operation(kind, a=draw.randrange(WORDS))
    if kind == "xor":
        return Operation(kind, a=draw.randrange(WORDS), b=draw.randrange(WORDS), d=draw.randrange(WORDS))
    return Operation(kind)


def sequence_needs(operations):
    """What a drawn sequence still lacks, in words: a read followed by a write, an idle cycle, two XORs in a row."""
    kinds = [operation.kind for operation in operations]
    pairs = set(zip(kinds, kinds[1:]))
    missing = []
    if ("read", "write") not in pairs:
        missing.append("a read followed by a write")
    if "idle" not in kinds:
        missing.append("an idle cycle")
    if kinds.count("xor") < 2 or ("xor", "xor") not in pairs:
        missing.append("an XOR that follows an XOR")
    return missing


def drawn_plan(seed, cycles):
    """The stored rows and then whole sequences of operations, drawn from the seed until a sequence lacks nothing."""
    if cycles < LEAST_CYCLES:
        raise BenchError(f"{cycles} cycles cannot hold a read followed by a write, an idle cycle and two XORs in a row")
    draw = random.Random(seed)
    initial = [draw.getrandbits(BITS) for _ in range(WORDS)]
    while True:
        operations = [draw_operation(draw) for _ in range(cycles)]
        if not sequence_needs(operations):
            return plan_of(initial, operations)


def operation_text(operation):
    if operation.kind == "write":
        return f"write {operation.data:#06x} to {operation.d}"
    if operation.kind == "read":
        return f"read {operation.a}"
    if operation.kind == "xor":
        return f"xor {operation.a} {operation.b} to {operation.d}"
    return "idle"


# metered macro

def metered_macro(text, folder, column=COLUMN):
    """The macro netlist with the supply pins of the sequencer and the columns on nets of their own, each fed from
    its supply through a zero-volt meter, or from a global net that the deck supplies (OWN_SOURCE). Relative
    includes become absolute, because the copy lives elsewhere. The column's include becomes column, or goes
    where column is None, because the deck's netlist has the extracted column."""
    lines, subcircuit, instance, macros = [], None, None, 0
    renamed = {block: 0 for block, *_ in METERS}
    for line in text.split("\n"):
        words = line.lower().split()
        if words and words[0] == ".include" and Path(line.split()[1]).name == COLUMN_INCLUDE:
            if column is None:
                continue
            line = f"{line.split()[0]} {Path(column).resolve()}"
        elif words and words[0] == ".include" and not Path(line.split()[1]).is_absolute():
            line = f"{line.split()[0]} {(folder / line.split()[1]).resolve()}"
        if words and not words[0].startswith("+"):
            instance = words[0]
        if words[:1] == [".subckt"]:
            subcircuit = words[1]
            if subcircuit == "novrix_macro":
                lines += [f".global {net}" for block, _, _, net in METERS if block in OWN_SOURCE]
                macros += 1
        if subcircuit == "novrix_macro":
            for block, pattern, supply, net in METERS:
                if re.fullmatch(pattern, instance or ""):
                    line, count = re.subn(rf"(?<!\S){supply}(?!\S)", net, line)
                    renamed[block] += count
            if words[:1] == [".ends"]:
                lines += [f"vmeter_{block} {supply} {net} 0" for block, _, supply, net in METERS if block not in OWN_SOURCE]
        if words[:1] == [".ends"]:
            subcircuit = None
        lines.append(line)
    if macros != 1:
        raise BenchError(f"the netlist defines novrix_macro {macros} times, not once")
    if renamed != {"array": WORDS, "column_periphery": WORDS, "sequencer": 1}:
        raise BenchError(f"supply pins renamed for the meters: {renamed}")
    return "\n".join(lines)


def meter_current(block):
    return f"i(vmeter_{block})" if block in OWN_SOURCE else f"i(v.xmacro.vmeter_{block})"


def column_is_extracted(netlist_text):
    """True when the netlist that signoff gives the bench defines the column, which it does only from the layout."""
    return bool(COLUMN_SUBCKT.search(netlist_text))


def flat_probes(text):
    """Probes into a column's blocks named as in the extracted, flat column: xcolumn3.xcell4.q becomes xcolumn3.xcell4_q."""
    return COLUMN_PROBE.sub(r"\1.\2_\3", text)


def wired_column(text):
    """The schematic column with the drawn bitlines' wire on each bitline."""
    lines = text.split("\n")
    ends = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "novrix_column"]]
    if len(ends) != 1:
        raise BenchError(f"the column netlist ends novrix_column {len(ends)} times, not once")
    wire = ["* each bitline's wire in the drawn column's extraction, to ground"]
    wire += [f"xwire_{net} {net} vss cparasitic c={value}" for net, value in BITLINE_WIRE.items()]
    return "\n".join(lines[:ends[0]] + wire + lines[ends[0]:])


def inlined(path, column):
    """A bench include with its relative includes written in place, recursively, and the column's netlist replaced
    by column, or left out where column is None."""
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words[:1] == [".include"] and not Path(words[1]).is_absolute():
            target = (path.parent / words[1]).resolve()
            if target.name == COLUMN_INCLUDE:
                if column is not None:
                    lines.append(f".include {Path(column).resolve()}")
                continue
            lines += inlined(target, column).split("\n")
            continue
        lines.append(line)
    return "\n".join(lines)


def column_view(folder, extracted):
    """The column that the bench's decks include: None where the deck's netlist holds the extracted column, or else
    the schematic column with the drawn bitlines' wire, written into the bench's folder."""
    if extracted:
        return None
    column = folder / "macro" / "novrix_column_wired.spice"
    column.parent.mkdir(parents=True, exist_ok=True)
    column.write_text(wired_column(COLUMN.read_text()))
    return column


def supply_lines():
    return ["vdd vdd 0 {vdd}"] + [f"vmeter_{block} {net} 0 {{vdd}}" for block, _, _, net in METERS if block in OWN_SOURCE]


# stimulus

def edge_times(periods):
    """Rising clock edges: one that starts each cycle, then the one that closes the sequence."""
    return list(itertools.accumulate(periods, initial=FIRST_EDGE))


def falling_edge(periods, cycle):
    return edge_times(periods)[cycle] + periods[cycle] / 2


def clock_line(periods):
    """A pulse when every cycle has the same period, which keeps the single-period decks as they were, otherwise a
    PWL whose closing pulse keeps the last period."""
    if len(set(periods)) == 1:
        period = periods[0]
        return f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})"
    words = ["0 0"]
    for edge, period in zip(edge_times(periods), [*periods, periods[-1]]):
        words += [f"{edge:.4e} 0", f"{edge + EDGE:.4e} {{vdd}}", f"{edge + period / 2:.4e} {{vdd}}", f"{edge + period / 2 + EDGE:.4e} 0"]
    return f"vclock clock_source 0 pwl({' '.join(words)})"


def describe(periods):
    return ", then ".join(f"{len(list(group))} cycles of {period * 1e9:.3g} ns" for period, group in itertools.groupby(periods))


def pin_levels(plan, periods, vdd):
    """{pin: [(time, volts)]}: the first cycle's inputs stand from the start, each later cycle's change half a
    nanosecond after the falling edge before it, and op returns to idle for the edge that closes the sequence."""
    levels = {}

    def put(pin, time, bit):
        points = levels.setdefault(pin, [(0.0, bit * vdd)])
        if points[-1][1] != bit * vdd:
            points.append((time, bit * vdd))

    for cycle, operation in enumerate(plan.operations + [Operation("idle")]):
        start = 0.0 if cycle == 0 else falling_edge(periods, cycle - 1) + 0.5e-9
        for n in range(2):
            put(f"op{n}", start, operation.code >> n & 1)
        if cycle == 0 or operation.kind != "idle":
            for name, row in (("a", operation.a), ("b", operation.b), ("d", operation.d)):
                for n in range(4):
                    put(f"addr_{name}{n}", start, row >> n & 1)
        if cycle == 0 or operation.kind == "write":
            for n in range(BITS):
                put(f"din{n}", start, operation.data >> n & 1)
    return levels


def pwl(points):
    """A piecewise-linear source that holds each level and moves to the next in one edge time."""
    words = [f"0 {points[0][1]:.4g}"]
    for (_, before), (time, volts) in zip(points, points[1:]):
        words += [f"{time:.4e} {before:.4g}", f"{time + EDGE:.4e} {volts:.4g}"]
    return "pwl(" + " ".join(words) + ")"


def bitline_column(plan):
    """A column whose operand A holds 0 in the first XOR, so that its BL stands near half the supply at word line B."""
    first = first_xor(plan)
    if first is None:
        return None
    operand = rows_before(plan, first)[plan.operations[first].a]
    return next((bit for bit in range(BITS) if not operand >> bit & 1), None)


def deck_text(plan, periods, trim_code, vdd, header, netlist, macro, ibias=10e-6, max_step=MAX_STEP, checkpoints=()):
    if len(periods) != len(plan.operations):
        raise BenchError(f"{len(periods)} periods for {len(plan.operations)} cycles")
    stop = edge_times(periods)[-1] + 1e-9
    lines = [f"* novrix macro, {describe(periods)}, trim code {trim_code}",
             f".include {header}", f".include {netlist}", f".include {KIT_CELLS}", f".include {macro}", ""]
    lines += [OPTIONS, *supply_lines(), "vbench vbench 0 {vdd}", ""]

    lines += ["* clock, reset and inputs through kit buffers on the bench supply"]
    lines.append(clock_line(periods))
    lines.append("xclock_buffer clk clock_source vbench 0 sg13g2_buf_4")
    lines.append(f"vreset rst_n_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {{vdd}})")
    lines.append("xreset_buffer rst_n rst_n_source vbench 0 sg13g2_buf_1")
    for pin, points in pin_levels(plan, periods, vdd).items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(points)}")
        lines.append(f"x{pin}_buffer {pin} {pin}_source vbench 0 sg13g2_buf_1")
    for n in range(3):
        lines.append(f"vtrim{n} trim{n}_source 0 {{vdd * {trim_code >> n & 1}}}")
        lines.append(f"xtrim{n}_buffer trim{n} trim{n}_source vbench 0 sg13g2_buf_1")
    lines += ["vsleep sleep_source 0 0", "xsleep_buffer sleep sleep_source vbench 0 sg13g2_buf_1"]
    lines += [f"ibias vbench ibias_meter {ibias:g}", "ribias vbench ibias_meter 10meg", "vibias_meter ibias_meter ibias 0", ""]

    pins = ("clk rst_n op0 op1 " + " ".join(f"addr_{r}{n}" for r in "abd" for n in range(4)) + " "
            + " ".join(f"din{n}" for n in range(BITS)) + " " + " ".join(f"dout{n}" for n in range(BITS)) + " trim0 trim1 trim2 sleep ibias vdd 0")
    lines += ["* macro with its supply meters, and a kit inverter on each output", f"xmacro {pins} novrix_macro"]
    lines += [f"xload{n} dout_load{n} dout{n} vbench 0 sg13g2_inv_1" for n in range(BITS)]
    lines.append("")

    # Only the high node of each cell is held. With both nodes held the operating point took 2.4 times as long.
    lines.append("* stored state at the start")
    for row in range(WORDS):
        for bit in range(BITS):
            side = "q" if plan.initial[row] >> bit & 1 else "qb"
            lines.append(f".ic v(xmacro.xcolumn{bit}.xcell{row}.{side})={vdd:.4g}")
    lines.append("")

    column = bitline_column(plan)
    saved = [f"v(dout{n})" for n in range(BITS)] + ["v(vdd)", "i(vdd)", "i(vibias_meter)"]
    saved += [meter_current(block) for block, *_ in METERS]
    saved += [f"v(xmacro.xcolumn{bit}.xcell{row}.q)" for row in range(WORDS) for bit in range(BITS)]
    if column is not None:
        saved += [f"v(xmacro.xcolumn{column}.bl)", f"v(xmacro.xcolumn{column}.blb)"]
    saved += [f"v(xmacro.wl{row})" for row in range(WORDS)]
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    lines.append("")

    lines += measures(plan, periods, vdd, checkpoints)
    lines += ["", ".control", f"tran 0.1n {stop:.4e} 0 {max_step:.3g}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(plan, periods, vdd, checkpoints=()):
    """The deck's measures. A checkpoint cycle also has every stored bit measured where its dout is, just before
    the next edge, because the edge after it starts another compute rather than closing the sequence."""
    edges, lines = edge_times(periods), []
    for expectation in plan.expected:
        sample = edges[expectation.cycle + 1] - DOUT_SAMPLE
        lines += [f".meas tran dout_c{expectation.cycle}_b{bit} find v(dout{bit}) at={sample:.4e}" for bit in range(BITS)]
    for cycle in checkpoints:
        sample = edges[cycle + 1] - DOUT_SAMPLE
        lines += [f".meas tran q_c{cycle}_r{row}_b{bit} find v(xmacro.xcolumn{bit}.xcell{row}.q) at={sample:.4e}"
                  for row in range(WORDS) for bit in range(BITS)]
    end = edges[-1] + ROWS_SAMPLE
    lines += [f".meas tran q_r{row}_b{bit} find v(xmacro.xcolumn{bit}.xcell{row}.q) at={end:.4e}" for row in range(WORDS) for bit in range(BITS)]
    lines.append(".meas tran supply find v(vdd) at=1e-10")
    for cycle, operation in enumerate(plan.operations):
        if operation.kind == "xor":
            lines += energy_measures(cycle, edges[cycle], edges[cycle + 1])
    for cycle, row in idle_after_write(plan):
        # the low phase only, because the write-back before it closes its word line just after the edge
        start = falling_edge(periods, cycle)
        lines.append(f".meas tran idle_wordline_c{cycle} max v(xmacro.wl{row}) from={start:.4e} to={start + periods[cycle] / 2:.4e}")
    column = bitline_column(plan)
    if column is not None:
        first = first_xor(plan)
        wordline_b = plan.operations[first].b
        lines.append(f".meas tran bitline_c{first} find v(xmacro.xcolumn{column}.bl) when v(xmacro.wl{wordline_b})={vdd / 2:.4g} rise=1 "
                     f"from={edges[first]:.4e}")
    return lines


def energy_measures(cycle, start, stop):
    window = f"from={start:.4e} to={stop:.4e}"
    lines = [f".meas tran charge_c{cycle} integ i(vdd) {window}", f".meas tran bias_c{cycle} integ i(vibias_meter) {window}"]
    return lines + [f".meas tran {block}_c{cycle} integ {meter_current(block)} {window}" for block, *_ in METERS]


# results

def read_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log. Any error or failed measure raises."""
    problem = first_failure(text)
    if problem:
        raise BenchError(f"ngspice: {problem}")
    return measured_values(text)


def measured_values(text):
    values = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"unreadable value: {line.strip()}") from None
    return values


def first_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    return next((line.strip() for line in text.split("\n") if FAILURE.search(line)), None)


def stop_time(text):
    """Time in seconds at which a transient stopped with its timestep too small, or None."""
    match = STOP.search(text)
    if not match:
        return None
    try:
        return float(match[1])
    except ValueError:
        raise BenchError(f"unreadable stop time: {match[0]}") from None


def cycle_at(periods, time):
    """The cycle that a time falls in: -1 before the first edge, len(periods) from the edge that closes the sequence."""
    return bisect.bisect_right(edge_times(periods), time) - 1


def stop_text(plan, periods, time):
    cycle = cycle_at(periods, time)
    if cycle < 0:
        return f"{time * 1e9:.2f} ns, before the first edge"
    after = (time - edge_times(periods)[cycle]) * 1e9
    if cycle == len(plan.operations):
        return f"{time * 1e9:.2f} ns, {after:.2f} ns after the closing edge"
    return f"{time * 1e9:.2f} ns in cycle {cycle} ({plan.operations[cycle].kind}), {after:.2f} ns after its edge"


def cpu_seconds(text):
    """Analysis CPU time of a deck and the part of it spent in the transient, from ngspice's rusage."""
    total, transient = ANALYSIS_TIME.findall(text), TRANSIENT_TIME.findall(text)
    if not total or not transient:
        raise BenchError("no rusage in the ngspice log")
    try:
        return float(total[-1]), float(transient[-1])
    except ValueError:
        raise BenchError(f"unreadable rusage: {total[-1]}, {transient[-1]}") from None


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
    wrong_dout = {"xor": 0, "read": 0, "hold": 0}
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
    figures["errors"] = sum(wrong_dout.values()) + wrong_rows + idle_openings
    figures["xor_errors"] = wrong_dout["xor"] + wrong_results
    for kind, count in wrong_dout.items():
        figures[f"dout_errors_{kind}"] = count
    figures["stored_errors"] = wrong_rows
    figures["idle_wordline_openings"] = idle_openings

    cycles = [cycle for cycle, operation in enumerate(plan.operations) if operation.kind == "xor"]
    if cycles:
        blocks = {cycle: block_energies(values, cycle, supply) for cycle in cycles}
        totals = {cycle: sum(energies.values()) for cycle, energies in blocks.items()}
        for cycle in cycles:
            figures[f"energy_cycle{cycle}_pj"] = totals[cycle] * 1e12
        worst = worst_cycle(totals)
        figures["energy_pj"] = totals[worst] * 1e12
        figures["energy_worst_cycle"] = worst
        figures["energy_mean_pj"] = sum(totals.values()) / len(cycles) * 1e12
        for block in BLOCKS:
            figures[f"energy_{block}_pj"] = blocks[worst][block] * 1e12
            figures[f"energy_{block}_mean_pj"] = sum(energies[block] for energies in blocks.values()) / len(cycles) * 1e12
    first = first_xor(plan)
    if first is not None:
        figures["bitline_at_wordline_b_mv"] = (need(values, f"bitline_c{first}") - half) * 1000
    return figures


def judge_schematic(plan, values, split):
    """Figures of the combined run, whose cycles from split on run at 100 MHz. The 50 MHz part is judged like the
    macro bench, on the stored bits measured at its last cycle, and gives the energy figures. xor_100mhz_errors
    counts the wrong dout bits of the 100 MHz XORs and the wrong bits, at the end, of the rows that they write."""
    fast = [cycle for cycle in range(split, len(plan.operations)) if plan.operations[cycle].kind == "xor"]
    if split < 1 or not fast:
        raise BenchError(f"no 100 MHz XOR after {split} cycles at 50 MHz")
    slow = plan_of(plan.initial, plan.operations[:split])
    snapshot = {name: value for name, value in values.items() if not name.startswith("q_")}
    snapshot.update({f"q_r{row}_b{bit}": need(values, f"q_c{split - 1}_r{row}_b{bit}") for row in range(WORDS) for bit in range(BITS)})
    figures = {name if name.startswith(("energy_", "bitline_")) else f"{name}_50mhz": value
               for name, value in judge(slow, snapshot, SLOW_PERIOD).items()}

    supply = need(values, "supply")
    half = supply / 2
    for cycle in fast:
        figures[f"energy_cycle{cycle}_pj"] = sum(block_energies(values, cycle, supply).values()) * 1e12
    wrong_dout = {expectation.cycle: wrong_bits(values, f"dout_c{expectation.cycle}", expectation.dout, half)
                  for expectation in plan.expected if expectation.cycle >= split}
    wrong_rows = {row: wrong_bits(values, f"q_r{row}", plan.final[row], half) for row in range(WORDS)}
    results = {plan.operations[cycle].d for cycle in fast}
    idle_openings = sum(need(values, f"idle_wordline_c{cycle}") > half for cycle, _ in idle_after_write(plan) if cycle >= split)
    figures["xor_100mhz_errors"] = sum(wrong_dout[cycle] for cycle in fast) + sum(wrong_rows[row] for row in results)
    figures["errors_100mhz"] = sum(wrong_dout.values()) + sum(wrong_rows.values()) + idle_openings
    return figures


def judge_drawn(plan, periods, values, stop=None):
    """Figures and wrong words of a drawn sequence: dout at the end of every cycle that has a result to show, every
    stored bit after the closing edge, and the word line of each idle cycle after a write-back. After a stop only
    what was sampled before it is judged, and stored_errors is left out."""
    supply = need(values, "supply")
    if not 0.5 < supply < 2.0:
        raise BenchError(f"supply reads {supply} V")
    half = supply / 2
    edges = edge_times(periods)

    def sampled(time):
        return stop is None or time < stop

    wrong, dout_errors = [], 0
    for expectation in plan.expected:
        if sampled(edges[expectation.cycle + 1] - DOUT_SAMPLE):
            seen = seen_word(values, f"dout_c{expectation.cycle}", half)
            if seen != expectation.dout:
                dout_errors += bin(seen ^ expectation.dout).count("1")
                wrong.append(f"cycle {expectation.cycle} ({expectation.kind}) dout {seen:#06x}, {expectation.dout:#06x} expected, "
                             f"bits {bit_list(seen ^ expectation.dout)}")
    idle_openings = 0
    for cycle, row in idle_after_write(plan):
        if sampled(edges[cycle + 1]) and need(values, f"idle_wordline_c{cycle}") > half:
            idle_openings += 1
            wrong.append(f"cycle {cycle} (idle) word line {row} opened")
    figures = {"errors": dout_errors + idle_openings, "dout_errors": dout_errors, "idle_wordline_openings": idle_openings}
    if sampled(edges[-1] + ROWS_SAMPLE):
        stored_errors = 0
        for row in range(WORDS):
            seen = seen_word(values, f"q_r{row}", half)
            if seen != plan.final[row]:
                stored_errors += bin(seen ^ plan.final[row]).count("1")
                wrong.append(f"row {row} holds {seen:#06x}, {plan.final[row]:#06x} expected, bits {bit_list(seen ^ plan.final[row])}")
        figures["stored_errors"] = stored_errors
        figures["errors"] += stored_errors
    return figures, wrong


def seen_word(values, name, half):
    """The word that the measures name_b0 to name_b15 show."""
    return sum((need(values, f"{name}_b{bit}") > half) << bit for bit in range(BITS))


def bit_list(word):
    return " ".join(str(bit) for bit in range(BITS) if word >> bit & 1)


def wrong_bits(values, name, word, half):
    """How many of the measures name_b0 to name_b15 lie on the wrong side of half the supply for word."""
    return sum((need(values, f"{name}_b{bit}") > half) != bool(word >> bit & 1) for bit in range(BITS))


def cycle_energy(charge, bias_charge, supply):
    """Energy of one cycle from the integrals of the supply and bias currents. A source that delivers
    charge reads a negative current in ngspice, so its charge is negated; the bias is counted at the supply."""
    delivered = -charge
    if delivered <= 0 or bias_charge < 0:
        raise BenchError(f"cycle charge {delivered:.3e} C and bias charge {bias_charge:.3e} C cannot both be drawn")
    return (delivered + bias_charge) * supply


def block_energies(values, cycle, supply):
    """{block: joules} of one XOR cycle. A block on a source of its own reads a negative charge, like vdd, and the
    two sources together deliver what vdd alone delivers to the product. The rows' share is that charge less the
    metered blocks, so the blocks add up to cycle_energy."""
    own = sum(need(values, f"{block}_c{cycle}") for block in OWN_SOURCE)
    total = cycle_energy(need(values, f"charge_c{cycle}") + own, need(values, f"bias_c{cycle}"), supply)
    charges = {block: need(values, f"{block}_c{cycle}") * (-1 if block in OWN_SOURCE else 1) for block, *_ in METERS}
    charges["bias"] = need(values, f"bias_c{cycle}")
    charges["rows"] = total / supply - sum(charges.values())
    negative = [block for block, charge in charges.items() if charge < 0]
    if negative:
        raise BenchError(f"cycle {cycle}: {', '.join(negative)} delivered charge instead of drawing it")
    return {block: charges[block] * supply for block in BLOCKS}


def worst_cycle(energies):
    """The cycle of the highest energy in {cycle: energy}."""
    if not energies:
        raise BenchError("no XOR cycle to take energy from")
    return max(energies, key=energies.get)


def trim_deck(corner, vdd, header, netlist, column=COLUMN):
    """The trim search on one column: column is the column's netlist, or None on the extracted column, which the
    deck's netlist holds and whose probes are named flat."""
    start = LIKELY_TRIM_CODES.get(corner, 3)
    bench = inlined(ROOT / "benches" / "trim_column.inc", column)
    text = "\n".join([f"* novrix trim search at {corner}", f".include {header}", f".include {netlist}", f".include {KIT_CELLS}",
                      bench, f".param trim_code=3 vdd={vdd}",
                      ".control", f"set trim_start_code = {start}", ".endc",
                      f".include {ROOT}/benches/trim_search.inc", ".control", "rusage", ".endc", ".end", ""])
    return flat_probes(text) if column is None else text


def trim_result(values):
    code = need(values, "trim_code")
    if code not in range(8):
        raise BenchError(f"trim search gave code {code}")
    return int(code), need(values, "bitline_error_mv")


# running

def simulate(deck, folder, name):
    """Run one deck and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    if process.returncode != 0:
        raise BenchError(f"ngspice exit code {process.returncode} in {name}; see {folder / name}.log")
    return (folder / f"{name}.log").read_text()


def metered_copy(folder, column):
    """The metered macro on column, or on the extracted column that the deck's netlist holds where column is None."""
    macro = folder / "macro" / "novrix_macro_metered.spice"
    macro.parent.mkdir(parents=True, exist_ok=True)
    macro.write_text(metered_macro(MACRO.read_text(), MACRO.parent, column))
    return macro


def run_drawn(plan, periods, seed, trim, header, netlist, folder, vdd, ibias, column):
    """Run a drawn sequence and record its line in sequence.txt, a stop or a failure included. 1 when ngspice failed."""
    heading = f"seed {seed} {os.environ.get('SIGNOFF_CORNER', '')}: " + ", ".join(operation_text(operation) for operation in plan.operations)
    print(heading)
    print("stored at the start: " + " ".join(f"{word:#06x}" for word in plan.initial))
    print(f"not judged: {NOT_JUDGED}")
    try:
        code, trim_error = trim_result(read_values(simulate(trim, folder / "trim", "trim")))
        print(f"column_extracted = {int(column is None)}")
        print(f"trim_code = {code}")
        print(f"trim_bitline_error_mv = {trim_error:.4g}")
        deck = deck_text(plan, periods, code, vdd, header, netlist, metered_copy(folder, column), ibias)
        deck = flat_probes(deck) if column is None else deck

        # a stop or a non-zero exit is recorded, so the log is read in both cases
        try:
            log, exit_error = simulate(deck, folder / "macro", "macro"), None
        except BenchError as error:
            log, exit_error = (folder / "macro" / "macro.log").read_text(errors="replace"), str(error)
        failure = first_failure(log) or exit_error
        stop = stop_time(log) if failure else None

        figures, wrong = {}, []
        if stop or not failure:
            try:
                figures, wrong = judge_drawn(plan, periods, measured_values(log), stop)
            except BenchError as error:
                if not stop:
                    raise
                print(f"not judged before the stop: {error}")
        outcome = drawn_outcome(figures, stop_text(plan, periods, stop) if stop else None, failure)
    except BenchError as error:
        (folder / "sequence.txt").write_text(f"{heading}; not run to the end: {error}\n")
        raise

    for line in wrong:
        print(f"wrong: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if stop:
        print(f"stop_ns = {stop * 1e9:.4g}")
        print(f"stop_cycle = {cycle_at(periods, stop)}")
    (folder / "sequence.txt").write_text(f"{heading}; {outcome}\n")
    print(outcome)
    return 1 if failure else 0


def drawn_outcome(figures, stop_place, failure):
    """The result part of a drawn sequence's line. stop_place says where a stop fell, failure is the log's first failure."""
    errors, stored = figures.get("errors"), figures.get("stored_errors")
    words = ["errors not judged" if errors is None else f"errors {errors}{' before the stop' if stop_place else ''}",
             "stored errors not judged" if stored is None else f"stored errors {stored}"]
    if stop_place:
        words.append(f"stop at {stop_place}: {failure}")
    else:
        words.append(f"ngspice failed: {failure}" if failure else "no stop")
    return ", ".join(words)


def stop_on_terminate(number, frame):
    raise SystemExit(128 + number)


def main(argv=None):
    parser = argparse.ArgumentParser()
    sequence = parser.add_mutually_exclusive_group(required=True)
    sequence.add_argument("--period", type=float)
    sequence.add_argument("--schematic-sequence", action="store_true")
    parser.add_argument("--preload", action="store_true")
    parser.add_argument("--ibias", type=float, default=10e-6)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--cycles", type=int)
    args = parser.parse_args(argv)
    if (args.seed is None) != (args.cycles is None):
        raise BenchError("--seed and --cycles go together")
    if args.seed is not None and (args.period is None or args.preload):
        raise BenchError("--seed draws its own sequence and takes --period, without --preload or --schematic-sequence")
    drawn = drawn_plan(args.seed, args.cycles) if args.seed is not None else None
    if args.schematic_sequence and args.preload:
        raise BenchError("--preload has no meaning with --schematic-sequence")
    if not 0 < args.ibias <= 10e-6:
        raise BenchError(f"ibias {args.ibias} A is outside (0, 10 uA]")
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder, vdd = Path(folder), float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise BenchError("SIGNOFF_VDD must be set")

    # a terminated bench takes its ngspice run down with it
    signal.signal(signal.SIGTERM, stop_on_terminate)

    extracted = column_is_extracted(Path(netlist).read_text())
    column = column_view(folder, extracted)
    trim = trim_deck(os.environ.get("SIGNOFF_CORNER", ""), vdd, header, netlist, column)
    if drawn:
        return run_drawn(drawn, [args.period] * args.cycles, args.seed, trim, header, netlist, folder, vdd, args.ibias,
                         column)
    code, trim_error = trim_result(read_values(simulate(trim, folder / "trim", "trim")))

    if args.schematic_sequence:
        plan, periods, split = schematic_sequence()
        checkpoints = (split - 1,)
    else:
        plan = preloaded_plan() if args.preload else full_plan()
        periods, checkpoints = [args.period] * len(plan.operations), ()
    deck = deck_text(plan, periods, code, vdd, header, netlist, metered_copy(folder, column), args.ibias,
                     checkpoints=checkpoints)
    deck = flat_probes(deck) if extracted else deck
    log = simulate(deck, folder / "macro", "macro")
    values = read_values(log)
    figures = judge_schematic(plan, values, split) if args.schematic_sequence else judge(plan, values, args.period)
    total, transient = cpu_seconds(log)
    print(f"column_extracted = {int(extracted)}")
    print(f"trim_code = {code}")
    print(f"trim_bitline_error_mv = {trim_error:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"macro_cpu_s = {total:.4g}")
    print(f"macro_transient_cpu_s = {transient:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"macro bench: {error}", file=sys.stderr)
        sys.exit(1)
