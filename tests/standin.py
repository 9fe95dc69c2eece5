import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class Run:
    def __init__(self, output, names):
        self.output = output
        self.names = names
        self.errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
        self.printed = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", output))

    def __getitem__(self, name):
        if name not in self.printed:
            pytest.fail(f"{name} was not printed:\n{self.output}")
        return float(self.printed[name])

    def figures(self):
        """Bench figures printed with a value, whether or not it reads as a number."""
        return self.names & set(self.printed)


def control_block(bench):
    """The bench's title and its measuring block: its last control block, after any that only set up a search."""
    text = (ROOT / "benches" / bench).read_text()
    blocks = re.findall(r"(?ms)^\.control\s*\n.*?^\.endc\s*\n", text)
    if not blocks:
        pytest.fail(f"{bench} has no control block")
    return text.split("\n", 1)[0], blocks[-1]


def figure_names(control):
    return set(re.findall(r'(?m)^\s*echo\s+"?(\w+) = ', control))


def run_measures(bench, case, tmp_path):
    """The bench's own control block on a stand-in circuit from tests/cases."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    title, control = control_block(bench)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n{(CASES / case).read_text()}\n{control}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return Run(done.stdout + done.stderr, figure_names(control))
