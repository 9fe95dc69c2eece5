#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import params  # noqa: E402
import rtl  # noqa: E402

macro = params.macro
ROOT = rtl.ROOT
TESTBENCH = ROOT / "tb" / "novrix_access_tb.sv"
SPAN = "6n"


def transistor_deck(vdd, code, header, netlist, column):
    """One compute on the column with the delay line and word-line drivers of the trim bench, at a fixed code.
    Rows 0 and 1 hold 1 in xcol_and and 0 in xcol_nor, so AND fires in the first and NOR in the second. The second
    column adds one column's load to the control lines, beyond the 15 that the bench lumps."""
    bench = macro.inlined(ROOT / "benches" / "column_bench.inc", column)
    lines = [
        f"* novrix access time on transistors at trim code {code}",
        f".include {header}", f".include {netlist}", f".include {macro.KIT_CELLS}", bench,
        f".param trim_code={code} vdd={vdd}",
        "xdriver_a vddp 0 0 pa pb wb_column clamp wla vddp 0 novrix_wordline_driver",
        "xdriver_b 0 vddp 0 pa pb wb_column clamp wlb vddp 0 novrix_wordline_driver",
        "xdriver_d 0 0 vddp pa pb wb_column clamp wld vddp 0 novrix_wordline_driver",
        "xload_a 0 wla 0 0 sg13_lv_nmos w=6u l=0.13u",
        "xload_b 0 wlb 0 0 sg13_lv_nmos w=6u l=0.13u",
        "xload_d 0 wld 0 0 sg13_lv_nmos w=6u l=0.13u",
        "xwire_a wla 0 cparasitic c=10f",
        "xwire_b wlb 0 cparasitic c=10f",
        "xwire_d wld 0 cparasitic c=10f",
    ]
    for name in ("xcol_and", "xcol_nor"):
        lines.append(f"{name} wla wlb wld 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n se capture capture_n clr 0 clamp 0 0 wb_column "
                     f"{name}_dout vdd vddp vssa 0 novrix_column")
    lines += [
        ".ic v(xcol_and.xcell0.q)={vdd} v(xcol_and.xcell0.qb)=0 v(xcol_and.xcell1.q)={vdd} v(xcol_and.xcell1.qb)=0",
        ".ic v(xcol_nor.xcell0.q)=0 v(xcol_nor.xcell0.qb)={vdd} v(xcol_nor.xcell1.q)=0 v(xcol_nor.xcell1.qb)={vdd}",
        ".save v(wla) v(xcol_and.sa) v(xcol_nor.sb)",
        ".control",
        f"tran 20p {SPAN} 0 10p",
        f"let half = {vdd} / 2",
        "meas tran line_a when v(wla)=$&half rise=1",
        "meas tran and_valid when v(xcol_and.sa)=$&half rise=1",
        "meas tran nor_valid when v(xcol_nor.sb)=$&half rise=1",
        "let transistor_access_and_ns = 1e9 * (and_valid - line_a)",
        "let transistor_access_nor_ns = 1e9 * (nor_valid - line_a)",
        "echo transistor_access_and_ns = $&transistor_access_and_ns",
        "echo transistor_access_nor_ns = $&transistor_access_nor_ns",
        "rusage", ".endc", ".end", ""]
    text = "\n".join(lines)
    return macro.flat_probes(text) if column is None else text


def access_error(model_ns, transistor_ns):
    """Model against transistors in percent, each the later of its AND and NOR outputs."""
    if min(*model_ns, *transistor_ns) <= 0:
        raise rtl.RtlError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    model, transistor = max(model_ns), max(transistor_ns)
    return model, transistor, 100 * (model - transistor) / transistor


def main():
    try:
        folder, vdd, header, netlist, corner = params.signoff_run()
        if corner not in macro.LIKELY_TRIM_CODES:
            raise params.ParameterError(f"no trim code for corner '{corner}'")
        code = macro.LIKELY_TRIM_CODES[corner]
        parameter_file = params.write_parameters(folder, vdd, header, netlist, corner)
        image = rtl.compile_bench(TESTBENCH, folder / "access")
        text = rtl.run_bench(image, folder / "access", [f"+params={parameter_file}", f"+trim={code}"])
        if "Error" in text:
            raise rtl.RtlError(next(line for line in text.splitlines() if "Error" in line))
        modelled = rtl.figures(text, ["model_access_and_ns", "model_access_nor_ns", "model_bitline_at_b_v"])
        extracted = macro.column_is_extracted(Path(netlist).read_text())
        column = macro.column_view(folder, extracted)
        simulated = macro.read_values(macro.simulate(transistor_deck(vdd, code, header, netlist, column),
                                                     folder / "access", "column"))
        transistor_ns = [macro.need(simulated, f"transistor_access_{output}_ns") for output in ("and", "nor")]
        model, transistor, error = access_error([modelled["model_access_and_ns"], modelled["model_access_nor_ns"]],
                                                transistor_ns)
    except (params.ParameterError, macro.BenchError, rtl.RtlError, OSError) as failure:
        print(f"Error: {failure}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"model_access_and_ns = {modelled['model_access_and_ns']:.4f}")
    print(f"model_access_nor_ns = {modelled['model_access_nor_ns']:.4f}")
    print(f"transistor_access_and_ns = {transistor_ns[0]:.4f}")
    print(f"transistor_access_nor_ns = {transistor_ns[1]:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"transistor_access_ns = {transistor:.4f}")
    print(f"access_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
