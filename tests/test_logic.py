import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

COPIED = ("rtl", "model", "benches/logic", "benches/logic.py")

# Stand-in for vvp: prints what LOGIC_VVP_OUTPUT holds and exits with LOGIC_VVP_STATUS.
FAKE_VVP = r'''#!{python}
import os, sys
sys.stdout.write(os.environ["LOGIC_VVP_OUTPUT"].replace("|", "\n"))
sys.exit(int(os.environ["LOGIC_VVP_STATUS"]))
'''


@pytest.fixture(scope="module", autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"


def project_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    for item in COPIED:
        source = ROOT / item
        (copy / item).parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, copy / item)
        else:
            shutil.copy2(source, copy / item)
    if patch:
        subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(ROOT / patch)],
                       cwd=copy, check=True, capture_output=True)
        assert (copy / "rtl/ctrl.sv").read_text() != (ROOT / "rtl/ctrl.sv").read_text()
    return copy


def run_bench(copy, tmp_path, **environment):
    run_dir = tmp_path / "run"
    run_dir.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    env.update(environment)
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=600)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    return {name.strip(): int(value) for name, value in (line.split("=") for line in lines)}


# WHOLE BENCH
def test_clean_control_passes(tmp_path):
    found = figures(run_bench(project_copy(tmp_path), tmp_path))
    assert found == {"failures": 0, "unknown_outputs": 0}
    log = (tmp_path / "run" / "logic_tb.log").read_text()
    assert "mean level of 128 codes 0.50000" in log
    assert "mean level of 128 codes -0.81250" in log


def test_reversed_dac_select_fails_the_loop(tmp_path):
    found = figures(run_bench(project_copy(tmp_path, "tests/cases/reversed_select.patch"), tmp_path))
    assert found["failures"] > 0
    assert "differ from the ideal loop" in (tmp_path / "run" / "logic_tb.log").read_text()


def test_overlapping_phases_fail(tmp_path):
    found = figures(run_bench(project_copy(tmp_path, "tests/faults/overlapping_phases.patch"), tmp_path))
    assert found["failures"] > 0
    log = (tmp_path / "run" / "logic_tb.log").read_text()
    assert "overlap" in log
    assert "phase B starts while phase A is on" in log


def test_phase_b_on_cf2_at_reset_release_fails(tmp_path):
    found = figures(run_bench(project_copy(tmp_path, "tests/cases/late_p2_in_reset.patch"), tmp_path))
    assert found["failures"] > 0
    log = (tmp_path / "run" / "logic_tb.log").read_text()
    assert "P2 is 1 in slot 15 of sample 5, expected 0" in log
    assert "after the OTA left the integrators" in log


def test_unreset_output_counts_as_unknown(tmp_path):
    found = figures(run_bench(project_copy(tmp_path, "tests/cases/unreset_valid.patch"), tmp_path))
    assert found["unknown_outputs"] == 1
    assert "VALID is x" in (tmp_path / "run" / "reset_tb.log").read_text()


def test_compile_error_fails(tmp_path):
    copy = project_copy(tmp_path)
    source = copy / "rtl/ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    result = run_bench(project_copy(tmp_path), tmp_path, SIGNOFF_DIR="")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("output, status", [
    ("failures = 0|unknown_outputs = 0|", 1),
    ("failures = many|unknown_outputs = 0|", 0),
    ("checks = 10|", 0),
    ("", 0),
])
def test_bad_simulator_output_fails(tmp_path, output, status):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "vvp"
    fake.write_text(FAKE_VVP.format(python=sys.executable))
    fake.chmod(0o755)
    result = run_bench(project_copy(tmp_path), tmp_path, PATH=f"{bin_dir}:{os.environ['PATH']}",
                       LOGIC_VVP_OUTPUT=output, LOGIC_VVP_STATUS=str(status))
    assert result.returncode != 0
    assert result.stdout == ""


# CORE MODEL
def test_core_model_known_answers(tmp_path):
    image = tmp_path / "core_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "benches/logic/core_tb.sv", "model/houla_core.sv"],
                   cwd=ROOT, check=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert logic.read_count(run.stdout, "failures") == 0, run.stdout
    assert run.stdout.count("houla_core ") == 5, run.stdout


# COUNT PARSING
def test_count_read_among_other_lines():
    text = "input 0.50, trim 8: mean level of 128 codes 0.50000\nchecks = 900\nfailures = 12\n$finish called\n"
    assert logic.read_count(text, "failures") == 12
    assert logic.read_count(text, "checks") == 900


@pytest.mark.parametrize("text", [
    "checks = 900\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures =\n",
    "failures = 3 of 4\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")
