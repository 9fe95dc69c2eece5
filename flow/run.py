#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "flow"
DESIGN = "novrix_sequencer"

# the compute clock, timed only as the reference of the row outputs
FORWARDED_CLOCKS = {"gclk"}

FLOW_MINUTES = 30
TIMING_MINUTES = 5


class ReportError(Exception):
    pass


def route_violations(report, log):
    """Violations in the detailed router's report, checked against the count in its log."""
    count = 0
    inside = False
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
            inside = True
        elif inside and re.match(r"\t(srcs:|bbox = |comment:)", line):
            pass
        elif line.strip():
            raise ReportError(f"route report line {number} not understood: {line!r}")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise ReportError("the detailed router's log gives no final violation count")
    if re.search(r"\[ERROR ", log):
        raise ReportError("the detailed router's log holds an error")
    if int(totals[-1]) != count:
        raise ReportError(f"the route report lists {count} violations and its log counts {totals[-1]}")
    return count


def worst_slacks(log, forwarded=FORWARDED_CLOCKS):
    """Worst setup and hold slack, in ns, from one corner's timing log."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", log, re.M):
        if kind in slacks:
            raise ReportError(f"two worst {kind} slacks in one report")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack {value!r} is not a number") from None
        if not math.isfinite(slacks[kind]) or abs(slacks[kind]) > 1e6:
            raise ReportError(f"worst {kind} slack {value} means nothing is timed")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"no worst {kind} slack in the report")

    # check_setup lists each problem with its pins indented below it
    for warning, names in re.findall(r"^(Warning: There (?:is|are) .*?\.)\n((?:  \S.*\n?)*)", log, re.M):
        names = set(names.split())
        if not names or names - forwarded:
            raise ReportError(f"timing setup: {warning.strip()} {' '.join(sorted(names - forwarded))}")
    if "check_setup done" not in log:
        raise ReportError("the timing report ends before its setup check")
    return slacks["max"], slacks["min"]


def make_variables(text, names):
    """Values printed by the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow gives no value for {', '.join(missing)}")
    return values


def read(file):
    if not file.is_file():
        raise ReportError(f"the flow left no {file}")
    return file.read_text(errors="replace")


def read_figures(build, place, corners):
    """The bench's figures from the router's report and log and each corner's timing log."""
    figures = {"route_violations": route_violations(read(build / "reports" / place / "5_route_drc.rpt"),
                                                    read(build / "logs" / place / "5_2_route.log"))}
    for corner in corners:
        setup, hold = worst_slacks(read(build / f"timing_{corner}.log"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def run(command, log, minutes, **options):
    with open(log, "w") as sink:
        try:
            return subprocess.run(command, stdout=sink, stderr=subprocess.STDOUT, timeout=minutes * 60,
                                  **options).returncode
        except subprocess.TimeoutExpired:
            raise ReportError(f"{command[0]} ran out of its {minutes} minutes, see {log}") from None


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow on the sequencer, with route and timing figures")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "flow")
    arguments = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise ReportError(f"missing tool: {tool}")
    if not (flow_home / "Makefile").is_file():
        raise ReportError(f"no flow Makefile in {flow_home}")

    # a fresh build every time
    build = arguments.build.resolve()
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)

    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
            f"WORK_HOME={build}", f"NUM_CORES={min(2, os.cpu_count() or 1)}"]

    # stock flow
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_log = build / "flow.log"
    if run(make, flow_log, FLOW_MINUTES, cwd=build, env=environment) != 0:
        raise ReportError(f"the flow failed, see {flow_log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"flow: {time.monotonic() - started:.0f} s wall, {cpu:.0f} s CPU")

    variables = build / "variables.log"
    names = ["PLATFORM", "CORNERS", "FLOW_VARIANT"]
    if run([*make, *[f"print-{name}" for name in names]], variables, 2, cwd=build, env=environment) != 0:
        raise ReportError(f"the flow's variables could not be read, see {variables}")
    values = make_variables(variables.read_text(), names)
    corners = values["CORNERS"]
    if corners != ["slow", "fast"]:
        raise ReportError(f"the flow's corners are {' '.join(corners)}, not slow and fast")
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    if run([*make, *[f"print-{name}" for name in names]], variables, 2, cwd=build, env=environment) != 0:
        raise ReportError(f"the flow's Liberty files could not be read, see {variables}")
    libraries = make_variables(variables.read_text(), names)

    place = Path(values["PLATFORM"][0], DESIGN, values["FLOW_VARIANT"][0])
    results = build / "results" / place
    for file in (results / "6_final.odb", results / "6_final.spef"):
        if not file.is_file():
            raise ReportError(f"the flow left no {file}")

    # timing, one corner loaded at a time so that gclk's latency is that corner's own
    for corner in corners:
        log = build / f"timing_{corner}.log"
        corner_environment = dict(environment, FLOW_LIBERTY=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]),
                                  FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                                  FLOW_SDC=str(SOURCE / f"{DESIGN}.sdc"))
        command = ["openroad", "-no_init", "-no_splash", "-exit", str(SOURCE / "timing.tcl")]
        if run(command, log, TIMING_MINUTES, cwd=build, env=corner_environment) != 0:
            raise ReportError(f"timing at the {corner} corner failed, see {log}")

    for name, value in read_figures(build, place, corners).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
