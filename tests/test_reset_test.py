import os
import re
import shutil
import subprocess
import sys

from standin import CASES, ROOT


def project_copy(destination):
    for folder in ("benches", "rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


def reset_test(project):
    result = subprocess.run([sys.executable, str(project / "benches" / "reset_test.py")], cwd=project,
                            capture_output=True, text=True, timeout=300,
                            env={**os.environ, "SIGNOFF_DIR": str(project / "build")})
    return result, dict(re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout))


def test_register_left_out_of_reset_is_counted(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(CASES / "reset_row_d_not_reset.patch")], cwd=project,
                   check=True)
    result, figures = reset_test(project)
    assert result.returncode == 0, result.stderr
    assert int(figures["unknown_outputs"]) > 0
    assert "unknown row_d[0]" in result.stdout


def test_testbench_that_does_not_compile_prints_no_figure(tmp_path):
    project = project_copy(tmp_path)
    testbench = project / "tb" / "novrix_reset_tb.sv"
    testbench.write_text(testbench.read_text().replace("endmodule", ""))
    result, figures = reset_test(project)
    assert result.returncode != 0
    assert figures == {}
