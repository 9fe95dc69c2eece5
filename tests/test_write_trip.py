import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ("trip_bl_mv", "trip_blb_mv", "trip_mv", "trip_below_half_mv")


def run_bench(case, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    title, rest = (ROOT / "benches" / "write_trip.sp").read_text().split("\n", 1)
    shutil.copy(CASES / case, tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.include {case}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", output)}
    return errors, figures


@pytest.mark.parametrize("case, bl, blb", [("write_trip_bl_low.sp", 300, 450), ("write_trip_blb_low.sp", 450, 300)])
def test_floor_takes_the_lower_side_and_half_supply_the_higher(case, bl, blb, tmp_path):
    errors, figures = run_bench(case, tmp_path)
    assert errors == []
    assert figures["trip_bl_mv"] == pytest.approx(bl, abs=3)
    assert figures["trip_blb_mv"] == pytest.approx(blb, abs=3)
    assert figures["trip_mv"] == pytest.approx(300, abs=3)
    assert figures["trip_below_half_mv"] == pytest.approx(150, abs=3)


def test_cell_that_never_flips_prints_no_figure(tmp_path):
    errors, figures = run_bench("write_trip_never_flips.sp", tmp_path)
    assert any("never flipped from blb" in line for line in errors)
    assert not set(FIGURES) & set(figures)


def test_missing_storage_node_prints_no_figure(tmp_path):
    errors, figures = run_bench("write_trip_no_storage_node.sp", tmp_path)
    assert errors
    assert not set(FIGURES) & set(figures)
