#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import params  # noqa: E402
import rtl  # noqa: E402

ROOT = rtl.ROOT
TESTBENCH = ROOT / "tb" / "novrix_logic_tb.sv"
VECTOR = ROOT / "tests" / "cases" / "chacha20_quarter_round.txt"


def main():
    try:
        folder, vdd, header, netlist, corner = params.signoff_run()
        parameter_file = params.write_parameters(folder, vdd, header, netlist, corner)
        image = rtl.compile_bench(TESTBENCH, folder / "logic")
        code = params.macro.LIKELY_TRIM_CODES.get(corner, params.macro.LIKELY_TRIM_CODES["tt"])
        text = rtl.run_bench(image, folder / "logic", [f"+params={parameter_file}", f"+trim={code}", f"+vector={VECTOR}"])
        found = rtl.figures(text, ["checks", "failures"])
    except (params.ParameterError, params.macro.BenchError, rtl.RtlError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    if found["checks"] < 1:
        print("Error: the testbench made no check", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"checks = {found['checks']:.0f}")
    print(f"failures = {found['failures']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
