#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
VALUE = re.compile(r"^(t_code(\d)_ns|bitline_error_code(\d)) = (\S+)$", re.M)


def read(log):
    if not log.exists():
        raise SystemExit(f"missing {log}; run signoff run signoff/novrix.toml first")
    pulse, error = {}, {}
    for match in VALUE.finditer(log.read_text()):
        if match[2] is not None:
            pulse[int(match[2])] = float(match[4])
        else:
            error[int(match[3])] = float(match[4])
    return pulse, error


def main(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        pulse, _ = read(run / "delay_line" / corner / "run.log")
        _, error = read(run / "trim" / corner / "run.log")
        if len(pulse) != 8 or not error:
            raise SystemExit(f"incomplete figures at {corner}")
        left.plot(sorted(pulse), [pulse[code] for code in sorted(pulse)], marker="o", label=corner)
        right.plot(sorted(error), [error[code] for code in sorted(error)], marker="o", label=corner)
    left.set(xlabel="trim code", ylabel="word-line pulse T (ns)", title="delay line, schematic")
    right.axhspan(-120, 120, color="0.9")
    right.set(xlabel="trim code", ylabel="bitline - VDD/2 at word line B (mV)", title="column deck, extracted column")
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
