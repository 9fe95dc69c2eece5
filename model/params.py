#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402

CODES = 8
MAX_STEP = "10p"
READ_CURRENT_PROBE = 0.9e-9
HALF_CURRENT_PROBE = 2.9e-9
CAPACITANCE_CURRENT_UA = 20.0
SENSE_EDGE = 0.5e-9
OTHER_LINE_FRACTION = 0.2

# The sense pair switches with 0.6 VDD between its bitlines and holds with 0.3 VDD (architecture, Budgets), so the
# model fires a sense inverter halfway between the two.
SENSE_THRESHOLD_FRACTION = 0.45

NAMES = ["vdd_v", "i_read_full_ua", "i_read_half_ua", "c_bitline_ff", "sense_delay_and_ns", "sense_delay_nor_ns",
         "sense_threshold_v"] + [f"{window}_code{code}_ns" for code in range(CODES)
                                 for window in ("start", "pulse_a", "gap", "pulse_b", "sense_start", "sense_width")]


COLUMN_MEASURES = ("i_full", "i_half", "cap_upper", "cap_half", "se_rise", "sa_rise", "sb_rise")
TIMING_EDGES = ("a_rise", "a_fall", "b_rise", "b_fall", "se_rise", "se_fall")


class ParameterError(Exception):
    pass


def measured(values, name):
    if name not in values:
        raise ParameterError(f"no value for {name}")
    return values[name]


def column_parameters(values, vdd):
    """Read current, bitline capacitance and sense delays from the column deck's measures, in seconds, amperes and
    volts. A source that delivers current reads negative in ngspice. The constant current takes the bitline from
    0.9 VDD to half the supply."""
    get = lambda name: measured(values, name)  # noqa: E731
    return {
        "i_read_full_ua": -1e6 * get("i_full"),
        "i_read_half_ua": -1e6 * get("i_half"),
        "c_bitline_ff": CAPACITANCE_CURRENT_UA * 1e-6 * (get("cap_half") - get("cap_upper")) / (0.4 * vdd) * 1e15,
        "sense_delay_and_ns": 1e9 * (get("sa_rise") - get("se_rise")),
        "sense_delay_nor_ns": 1e9 * (get("sb_rise") - get("se_rise")),
    }


def timing_parameters(values):
    """Compute windows of every code from the edges, in seconds, at half the supply."""
    result = {}
    for code in range(CODES):
        edge = {name: measured(values, f"{name}{code}") for name in TIMING_EDGES}
        result.update({
            f"start_code{code}_ns": 1e9 * (edge["a_rise"] - measured(values, "gclk_rise")),
            f"pulse_a_code{code}_ns": 1e9 * (edge["a_fall"] - edge["a_rise"]),
            f"gap_code{code}_ns": 1e9 * (edge["b_rise"] - edge["a_fall"]),
            f"pulse_b_code{code}_ns": 1e9 * (edge["b_fall"] - edge["b_rise"]),
            f"sense_start_code{code}_ns": 1e9 * (edge["se_rise"] - edge["b_fall"]),
            f"sense_width_code{code}_ns": 1e9 * (edge["se_fall"] - edge["se_rise"]),
        })
    return result


def column_line(name, lines, extra=""):
    """A column instance: lines maps a column pin to its node, every other control sits at ground."""
    pins = [f"wl{row}" for row in range(16)] + ["pre_n", "se", "capture", "capture_n", "clr", "rd", "clamp", "din",
                                                 "wsel", "wb", "dout", "vdd", "vddp", "vssa", "vss"]
    nodes = {"capture_n": "vdd", "vdd": "vdd", "vddp": "vdd", "pre_n": "vdd", "dout": f"{name}_dout", **lines}
    return f"{name} " + " ".join(nodes.get(pin, "0") for pin in pins) + f" novrix_column{extra}"


def column_deck(vdd, header, netlist, column):
    """Read current, bitline capacitance and sense delay on the column, precharge off throughout.
    xcol_read holds its bitlines with sources and opens row 0, which holds 0; xcol_cap discharges its bitline with a
    constant current; xcol_and and xcol_nor start their bitlines split and enable the sense pair."""
    include = [f".include {column}"] if column else []
    lines = [
        "* novrix model parameters: read current, bitline capacitance and sense delay",
        f".include {header}", f".include {netlist}", *include,
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "vwl wl_on 0 {vdd}",
        f"vse se 0 pulse(0 {{vdd}} {SENSE_EDGE - 30e-12:.4e} 60p 60p 2n 10n)",
        column_line("xcol_read", {"wl0": "wl_on"}),
        column_line("xcol_cap", {}),
        column_line("xcol_and", {"se": "se"}),
        column_line("xcol_nor", {"se": "se"}),
        "vread_bl xcol_read.bl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd / 2} 3n {vdd / 2})",
        "vread_blb xcol_read.blb 0 {vdd}",
        f"icap xcol_cap.bl 0 {CAPACITANCE_CURRENT_UA}u",
        ".ic v(xcol_read.xcell0.q)=0 v(xcol_read.xcell0.qb)={vdd}",
        ".ic v(xcol_cap.bl)={vdd} v(xcol_cap.blb)={vdd}",
        f".ic v(xcol_and.bl)={{vdd}} v(xcol_and.blb)={{{OTHER_LINE_FRACTION}*vdd}}",
        f".ic v(xcol_nor.bl)={{{OTHER_LINE_FRACTION}*vdd}} v(xcol_nor.blb)={{vdd}}",
        ".options klu",
        ".save v(se) v(xcol_cap.bl) v(xcol_and.sa) v(xcol_nor.sb) i(vread_bl)",
        ".control",
        f"tran 10p 3n 0 {MAX_STEP}",
        f"let half = {vdd} / 2",
        f"let upper = 0.9 * {vdd}",
        f"meas tran i_full find i(vread_bl) at={READ_CURRENT_PROBE}",
        f"meas tran i_half find i(vread_bl) at={HALF_CURRENT_PROBE}",
        "meas tran cap_upper when v(xcol_cap.bl)=$&upper fall=1",
        "meas tran cap_half when v(xcol_cap.bl)=$&half fall=1",
        "meas tran se_rise when v(se)=$&half rise=1",
        "meas tran sa_rise when v(xcol_and.sa)=$&half rise=1",
        "meas tran sb_rise when v(xcol_nor.sb)=$&half rise=1",
        *[f"echo {name} = $&{name}" for name in COLUMN_MEASURES],
        "rusage", ".endc", ".end", ""]
    text = "\n".join(lines)
    return macro.flat_probes(text) if column is None else text


def timing_deck(vdd, header, netlist):
    """The delay line and the drivers of word lines A and B and of sense enable, one copy for each trim code, in one
    read-like compute with the write-back held off. Loads are those of the delay line bench."""
    lines = [
        "* novrix model parameters: compute windows of every trim code",
        f".include {header}", f".include {netlist}",
        f".param vdd={vdd}",
        ".subckt novrix_timing_copy clk gclk ibias trim0 trim1 trim2 wla wlb se vddp vss",
        "xdelay clk gclk vss ibias trim0 trim1 trim2 vss pa pb se_early pre_early wb clr_early vddp vss novrix_delay_line",
        "cpa pa vss 40f",
        "cpb pb vss 40f",
        "xreplica_se vddp vss vss se_early vss vss vss se vddp vss novrix_wordline_driver",
        "xdriver_a vddp vss vss pa pb vss vss wla vddp vss novrix_wordline_driver",
        "xdriver_b vss vddp vss pa pb vss vss wlb vddp vss novrix_wordline_driver",
        "xload_a vss wla vss vss sg13_lv_nmos w=6.4u l=0.13u",
        "xload_b vss wlb vss vss sg13_lv_nmos w=6.4u l=0.13u",
        "xwire_a wla vss cparasitic c=10f",
        "xwire_b wlb vss cparasitic c=10f",
        "xload_se_n vss se vss vss sg13_lv_nmos w=16u l=0.13u",
        "xload_se_p vddp se vddp vddp sg13_lv_pmos w=15.5u l=0.13u",
        "xwire_se se vss cparasitic c=12f",
        ".ends",
        "vsupply vddp 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)",
        "vgclk gclk_source 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)",
    ]
    for code in range(CODES):
        bits = [(code >> bit) & 1 for bit in range(3)]
        lines += [
            f"rclk{code} clk_source clk{code} 200",
            f"rgclk{code} gclk_source gclk{code} 200",
            f"ibias{code} bench ibias{code} 10u",
            f"rbias{code} bench ibias{code} 10meg",
            *[f"rtrim{code}_{bit} {'vddp' if level else '0'} trim{code}_{bit} 1k" for bit, level in enumerate(bits)],
            f"xcopy{code} clk{code} gclk{code} ibias{code} trim{code}_0 trim{code}_1 trim{code}_2 "
            f"wla{code} wlb{code} se{code} vddp 0 novrix_timing_copy",
        ]
    lines += [".options klu", ".save v(gclk_source) " + " ".join(f"v(wla{c}) v(wlb{c}) v(se{c})" for c in range(CODES)),
              ".control", f"tran 10p 7n 0 {MAX_STEP}", f"let half = {vdd} / 2",
              "meas tran gclk_rise when v(gclk_source)=$&half rise=1", "echo gclk_rise = $&gclk_rise"]
    for code in range(CODES):
        lines += [
            f"meas tran a_rise{code} when v(wla{code})=$&half rise=1",
            f"meas tran a_fall{code} when v(wla{code})=$&half fall=1",
            f"meas tran b_rise{code} when v(wlb{code})=$&half rise=1",
            f"meas tran b_fall{code} when v(wlb{code})=$&half fall=1",
            f"meas tran se_rise{code} when v(se{code})=$&half rise=1",
            f"meas tran se_fall{code} when v(se{code})=$&half fall=1",
            *[f"echo {edge}{code} = $&{edge}{code}" for edge in TIMING_EDGES],
        ]
    lines += ["rusage", ".endc", ".end", ""]
    return "\n".join(lines)


def parameters(column_values, timing_values, vdd):
    """The parameter file's values, checked for sign and order: a bitline that charges under a read, or a window that
    closes before it opens, means the deck measured the wrong edge."""
    values = {"vdd_v": vdd, "sense_threshold_v": SENSE_THRESHOLD_FRACTION * vdd}
    for name in NAMES:
        if name in values:
            continue
        source = timing_values if "_code" in name else column_values
        if name not in source:
            raise ParameterError(f"no value for {name}")
        values[name] = source[name]
    if not values["i_read_full_ua"] > values["i_read_half_ua"] > 0:
        raise ParameterError(f"read current {values['i_read_full_ua']:.3g} uA at VDD and {values['i_read_half_ua']:.3g} uA "
                             "at half the supply: it must be positive and fall with the bitline")
    if not 1 < values["c_bitline_ff"] < 500:
        raise ParameterError(f"bitline capacitance {values['c_bitline_ff']:.3g} fF")
    # sense enable may rise at the columns a little before word line B has fallen there
    for name in NAMES:
        if name.endswith("_ns") and not name.startswith("sense_start") and not values[name] > 0:
            raise ParameterError(f"{name} = {values[name]:.4g}: not a positive delay")
    for code in range(CODES):
        if not values[f"pulse_b_code{code}_ns"] + values[f"sense_start_code{code}_ns"] > 0:
            raise ParameterError(f"code {code}: sense enable rises before word line B")
    return values


def parameter_text(values, corner):
    return f"# corner {corner}\n" + "".join(f"{name} {values[name]:.6g}\n" for name in NAMES)


def read_parameter_file(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ParameterError(f"unreadable parameter line: {line}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"unreadable parameter line: {line}") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    return values


def extract(folder, vdd, header, netlist, corner):
    """Run both decks and return the parameter values."""
    extracted = macro.column_is_extracted(Path(netlist).read_text())
    column = macro.column_view(folder, extracted)
    column_values = macro.read_values(macro.simulate(column_deck(vdd, header, netlist, column), folder / "params", "column"))
    timing_values = macro.read_values(macro.simulate(timing_deck(vdd, header, netlist), folder / "params", "timing"))
    return parameters(column_parameters(column_values, vdd), timing_parameters(timing_values), vdd)


def signoff_run():
    """The run's folder, supply, header, netlist and corner, as signoff sets them for a command bench."""
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not (header and netlist and folder) or vdd <= 0:
        raise ParameterError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    return Path(folder), vdd, header, netlist, os.environ.get("SIGNOFF_CORNER", "")


def write_parameters(folder, vdd, header, netlist, corner):
    """Simulate the blocks and write the run's parameter file into its folder."""
    parameter_file = folder / "params.txt"
    parameter_file.write_text(parameter_text(extract(folder, vdd, header, netlist, corner), corner))
    return parameter_file


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate the column's blocks and write the model's parameter file.")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        folder, vdd, header, netlist, corner = signoff_run()
        values = extract(folder, vdd, header, netlist, corner)
    except (ParameterError, macro.BenchError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(parameter_text(values, corner))
    for name in NAMES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
