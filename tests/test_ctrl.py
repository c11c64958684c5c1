import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_ctrl_testbench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "tests/ctrl_tb.sv", "rtl/ctrl.sv"],
                   cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0
    assert "FAIL" not in run.stdout
    assert [line for line in run.stdout.splitlines() if line.startswith("PASS ")]
