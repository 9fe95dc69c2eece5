import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL_SOURCES = [ROOT / "model" / "novrix_macro_model.sv", ROOT / "model" / "novrix_column_model.sv",
                 ROOT / "rtl" / "novrix_sequencer.sv", KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
FINISHED = re.compile(r"\$finish called at")
TIME_LIMIT = 600


class RtlError(Exception):
    pass


def compile_bench(testbench, folder):
    """Compile a testbench with the model and the sequencer. The kit's cell models carry specify blocks that this
    Icarus cannot take, and no timing check is wanted from them, so specify is switched off."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(testbench).stem}.vvp"
    for source in [Path(testbench), *MODEL_SOURCES]:
        if not source.is_file():
            raise RtlError(f"no source {source}")
    result = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), str(testbench),
                             *map(str, MODEL_SOURCES)], capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise RtlError(f"iverilog exit code {result.returncode}; see {folder / 'iverilog.log'}")
    return image


def run_bench(image, folder, plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=TIME_LIMIT)
    text = result.stdout + result.stderr
    (folder / f"{Path(image).stem}.log").write_text(text)
    if result.returncode != 0:
        raise RtlError(f"vvp exit code {result.returncode}; see {folder / Path(image).stem}.log")
    return text


def figures(text, names):
    """The named 'name = number' lines of a finished run, each printed exactly once."""
    if not FINISHED.search(text):
        raise RtlError("the testbench did not reach $finish")
    printed = {}
    for name, value in FIGURE.findall(text):
        if name in printed:
            raise RtlError(f"{name} printed twice")
        printed[name] = value
    result = {}
    for name in names:
        if name not in printed:
            raise RtlError(f"no {name} in the testbench's output")
        try:
            result[name] = float(printed[name])
        except ValueError:
            raise RtlError(f"unreadable {name}: {printed[name]}") from None
    return result
