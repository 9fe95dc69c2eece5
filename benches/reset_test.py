#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [
    ROOT / "tb" / "novrix_reset_tb.sv",
    ROOT / "rtl" / "novrix_sequencer.sv",
    KIT_VERILOG / "sg13g2_stdcell.v",
    KIT_VERILOG / "sg13g2_udp.v",
]
CASES = ("running", "stopped_low", "stopped_high", "stopped_in_compute", "write_cut")
TIMEOUT = 60

# Icarus before 13 leaves the delayed clock and data of the kit's timing checks undriven, so every clock
# gate would read as unknown. Such a compile is refused rather than counted.
UNDRIVEN = re.compile(r"delayed signal .* will not be driven")
FIGURE = re.compile(r"^(checks|unknown_outputs|high_outputs) = (\d+)$", re.M)


def fail(message, log=""):
    if log:
        sys.stderr.write(log if log.endswith("\n") else log + "\n")
    sys.stderr.write(f"reset test: {message}\n")
    sys.exit(1)


def run(command, work):
    try:
        return subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} did not finish within {TIMEOUT} s")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            fail(f"missing {source}")

    # compile
    image = work / "novrix_reset_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", str(image), "-s", "novrix_reset_tb", *map(str, SOURCES)], work)
    log = compiled.stdout + compiled.stderr
    (work / "iverilog.log").write_text(log)
    if compiled.returncode != 0 or not image.is_file():
        fail(f"iverilog exited with {compiled.returncode}", log)
    if UNDRIVEN.search(log):
        fail("this iverilog does not drive the kit models' delayed signals, use Icarus Verilog 13 or newer", log)

    # one run per case, each from power-up
    totals = {"checks": 0, "unknown_outputs": 0, "high_outputs": 0}
    for case in CASES:
        result = run(["vvp", "-n", str(image), f"+case={case}"], work)
        output = result.stdout + result.stderr
        (work / f"{case}.log").write_text(output)
        if result.returncode != 0:
            fail(f"case {case}: vvp exited with {result.returncode}", output)
        if re.search(r"^(VVP ERROR|error)\b", output, re.M | re.I):
            fail(f"case {case}: the simulation reported an error", output)
        summary = re.search(rf"^case {case}: .*$", output, re.M)
        figures = dict(FIGURE.findall(output))
        if summary is None or set(figures) != set(totals):
            fail(f"case {case}: the simulation did not print its counts", output)
        if int(figures["checks"]) == 0:
            fail(f"case {case}: no check ran", output)
        for line in output.splitlines():
            if line.startswith(("unknown ", "high ")):
                print(f"{case}: {line}")
        print(summary.group(0))
        for name in totals:
            totals[name] += int(figures[name])

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
