#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the first XOR of the column bench at one corner, rerun from the run folder that `signoff sim` left
# usage: bitline_plot.py RUN_FOLDER OUTPUT.png [CORNER], where RUN_FOLDER holds spec/column/CORNER/run.sp and spice/
SIGNALS = ["v(wl_ad)", "v(wlb)", "v(se)", "v(xcol.bl)", "v(xcol.blb)", "v(xsecond.bl)", "v(xsecond.blb)"]
WINDOW_NS = (0.5, 4.5)

run_folder, output = Path(sys.argv[1]), Path(sys.argv[2])
corner = sys.argv[3] if len(sys.argv) > 3 else "tt"
deck = run_folder / "spec" / "column" / corner / "run.sp"
if not deck.is_file():
    sys.exit(f"bitline plot: no column run at {corner} under {run_folder}")

text = deck.read_text()
final_tran = "tran 10p 41.6n 0 20p"
if text.count(final_tran) != 1:
    sys.exit("bitline plot: the column deck's final transient was not found")
saves = ".save " + " ".join(SIGNALS)

with tempfile.TemporaryDirectory() as scratch:
    data = Path(scratch) / "bitlines.txt"
    copy = text.replace(".control", saves + "\n.control", 1)
    copy = copy.replace(final_tran, f"{final_tran}\nwrdata {data} {' '.join(SIGNALS)}\nquit")
    copy = copy.replace(".include cells.spice", f".include {deck.parent / 'cells.spice'}")
    (Path(scratch) / "plot.sp").write_text(copy)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder / "spice"))
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=scratch, env=environment, capture_output=True, text=True,
                          timeout=600)
    if done.returncode != 0 or not data.is_file():
        sys.exit(f"bitline plot: ngspice failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = [[float(word) for word in line.split()] for line in data.read_text().splitlines() if line.strip()]

time = [row[0] * 1e9 for row in rows]
columns = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(SIGNALS)}
keep = [index for index, value in enumerate(time) if WINDOW_NS[0] <= value <= WINDOW_NS[1]]
pick = lambda name: [columns[name][index] for index in keep]
span = [time[index] for index in keep]

figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
for name, label in (("v(wl_ad)", "word line A (row 0)"), ("v(wlb)", "word line B (row 1)"), ("v(se)", "sense enable")):
    axes[0].plot(span, pick(name), label=label)
axes[1].plot(span, pick("v(xsecond.bl)"), label="bl")
axes[1].plot(span, pick("v(xsecond.blb)"), label="blb")
axes[2].plot(span, pick("v(xcol.bl)"), label="bl")
axes[2].plot(span, pick("v(xcol.blb)"), label="blb")
axes[0].set(ylabel="V", title=f"first XOR, column bench, extracted column, ideal controls, {corner}")
axes[1].set(ylabel="V", title="1 XOR 1: blb discharged twice, the AND side fires")
axes[2].set(ylabel="V", xlabel="time (ns)", title="0 XOR 1: each line discharged once, neither side fires")
for axis in axes:
    axis.legend(fontsize="small", loc="lower left")
    axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(output, dpi=90)
print(output)
