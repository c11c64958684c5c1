import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()
COLD = (CASES / "timing_cold.rpt").read_text()
CHECKS = (CASES / "checks.log").read_text()
FINISH = (CASES / "finish.json").read_text()


def all_figures(slow=SLOW, fast=FAST, cold=COLD, drc="", checks=CHECKS, finish=FINISH):
    return report.figures(slow, fast, cold, drc, checks, finish)


def session(*lines):
    return "\n".join(["[INFO ORD-0030] Using 2 thread(s).", "check_setup begin", "check_setup end", *lines, ""])


# TIMING
def test_known_reports():
    assert report.slacks(SLOW) == pytest.approx((9.2246, 0.4315), abs=1e-6)
    assert report.slacks(FAST) == pytest.approx((9.6863, 0.1732), abs=1e-6)
    assert report.slacks(COLD) == pytest.approx((9.1370, 0.2997), abs=1e-6)
    found = all_figures()
    assert found["slack_slow_ns"] == pytest.approx(0.4315, abs=1e-6)
    assert found["slack_fast_ns"] == pytest.approx(0.1732, abs=1e-6)
    assert found["slack_cold_ns"] == pytest.approx(0.2997, abs=1e-6)
    assert found["violations"] == 0


@pytest.mark.parametrize("setup, hold", [(-0.25, 1.5), (1.5, -0.25), (2.0, 0.125), (0.125, 2.0)])
@pytest.mark.parametrize("hold_first", [False, True])
def test_worst_of_setup_and_hold(setup, hold, hold_first):
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    text = session(*(reversed(lines) if hold_first else lines))
    assert report.slacks(text) == (setup, hold)
    assert all_figures(slow=text)["slack_slow_ns"] == min(setup, hold)
    assert all_figures(fast=text)["slack_fast_ns"] == min(setup, hold)
    found = all_figures(cold=text)
    assert found["slack_cold_ns"] == min(setup, hold)
    assert (found["setup_slack_cold_ns"], found["hold_slack_cold_ns"]) == (setup, hold)
    assert found["slack_slow_ns"] == pytest.approx(0.4315, abs=1e-6)


@pytest.mark.parametrize("corner", ["slow", "fast", "cold"])
def test_each_corner_reads_its_own_report(corner):
    found = all_figures(**{corner: session("worst slack max 3.5", "worst slack min 0.0625")})
    for other in {"slow", "fast", "cold"} - {corner}:
        assert found[f"slack_{other}_ns"] > 0.1
    assert found[f"slack_{corner}_ns"] == 0.0625


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\nworst slack min 1.0\n",
    session("worst slack max 1.0"),
    session("worst slack min 1.0"),
    session("worst slack max INF", "worst slack min 1.0"),
    session("worst slack max 1.0.2", "worst slack min 1.0"),
    session("worst slack max 1.0", "worst slack min 1.0", "worst slack max 0.5"),
    session("[ERROR STA-1571] No network has been linked.", "worst slack max 1.0", "worst slack min 1.0"),
    session("[WARNING ORD-2008] net n1 not found in the SPEF.", "worst slack max 1.0", "worst slack min 1.0"),
    "check_setup begin\nWarning: There are 32 output ports missing set_output_delay.\n  code[0]\n"
    "check_setup end\nworst slack max 1.0\nworst slack min 1.0\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(report.ReportError):
        report.slacks(text)


@pytest.mark.parametrize("corner", ["slow", "fast", "cold"])
def test_a_bad_corner_fails_the_figures(corner):
    with pytest.raises(report.ReportError):
        all_figures(**{corner: session("worst slack max 1.0")})


# SIZE
def test_known_finish_metrics():
    assert report.size(FINISH) == {"instance_count": 193, "cell_area_um2": pytest.approx(1702.88, abs=1e-6),
                                   "die_area_um2": pytest.approx(4939.28, abs=1e-6)}
    found = all_figures()
    assert (found["instance_count"], found["cell_area_um2"]) == (193, pytest.approx(1702.88, abs=1e-6))


def metrics(**changes):
    table = {"finish__design__instance__count__stdcell": 12, "finish__design__instance__area__stdcell": 250.5,
             "finish__design__die__area": 1000.25}
    table.update(changes)
    return json.dumps({key: value for key, value in table.items() if value is not None})


def test_size_keeps_count_and_areas_apart():
    assert report.size(metrics()) == {"instance_count": 12, "cell_area_um2": 250.5, "die_area_um2": 1000.25}


@pytest.mark.parametrize("text", [
    metrics(finish__design__instance__count__stdcell=None),
    metrics(finish__design__instance__area__stdcell=None),
    metrics(finish__design__die__area=None),
    metrics(finish__design__instance__count__stdcell="193"),
    metrics(finish__design__instance__count__stdcell=12.5),
    metrics(finish__design__instance__count__stdcell=True),
    metrics(finish__design__instance__count__stdcell=0),
    metrics(finish__design__instance__area__stdcell=-250.5),
    metrics(finish__design__die__area=float("nan")),
    metrics(finish__design__instance__area__stdcell=1500.0),
    metrics()[:-1] + ', "finish__design__die__area": 900}',
    metrics()[:-20],
    "[]",
    "",
])
def test_garbled_finish_metrics_fail(text):
    with pytest.raises(report.ReportError):
        report.size(text)


# LAYOUT CHECKS
def test_known_drc_report():
    assert report.drc_count((CASES / "drc_shorts.rpt").read_text()) == 4
    assert report.drc_count("") == 0


@pytest.mark.parametrize("text", ["\tsrcs: net:a net:b\n", "violation type: Short\nrouting failed\n"])
def test_garbled_drc_fails(text):
    with pytest.raises(report.ReportError):
        report.drc_count(text)


def test_antenna_count():
    assert report.antenna_count(CHECKS) == 0
    assert report.antenna_count(CHECKS.replace("Found 0 net", "Found 3 net")) == 3


@pytest.mark.parametrize("text", [
    CHECKS.replace("drc check written\n", ""),
    CHECKS.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    CHECKS + "[INFO ANT-0002] Found 0 net violations.\n",
    CHECKS + "[ERROR DRT-0001] Unexpected failure.\n",
])
def test_garbled_checks_fail(text):
    with pytest.raises(report.ReportError):
        report.antenna_count(text)


# COMMAND
def run_report(tmp_path, slow=SLOW, checks=CHECKS, drc="", cold=COLD, finish=FINISH):
    files = {"slow": slow, "fast": FAST, "cold": cold, "checks": checks, "drc": drc, "finish": finish}
    args = []
    for name, text in files.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        args += [f"--{name}", str(tmp_path / name)]
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), *args],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run_report(tmp_path, checks=CHECKS.replace("Found 0 net", "Found 2 net"),
                        drc=(CASES / "drc_shorts.rpt").read_text())
    assert result.returncode == 0, result.stderr
    assert "slack_slow_ns = 0.4315\n" in result.stdout
    assert "slack_fast_ns = 0.1732\n" in result.stdout
    assert "slack_cold_ns = 0.2997\n" in result.stdout
    assert "violations = 6\n" in result.stdout
    assert "instance_count = 193\n" in result.stdout
    assert "cell_area_um2 = 1702.8800\n" in result.stdout
    assert "die_area_um2 = 4939.2800\n" in result.stdout


@pytest.mark.parametrize("report_name, garbled", [
    ("slow", SLOW.replace("worst slack min 0.4315", "worst slack min")),
    ("cold", COLD.replace("worst slack min 0.2997", "worst slack min")),
    ("finish", FINISH.replace('"finish__design__die__area": 4939.28,', "")),
])
@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_command_prints_nothing_on_a_bad_report(tmp_path, report_name, garbled, case):
    result = run_report(tmp_path, **{report_name: None if case == "missing" else garbled})
    assert result.returncode != 0
    assert result.stdout == ""


# SCRIPT
FAKE_MAKE = "#!/bin/sh\necho fake make >&2\nexit {code}\n"


@pytest.mark.parametrize("code", [1, 0])
def test_script_fails_without_a_finished_flow(tmp_path, code):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "make").write_text(FAKE_MAKE.format(code=code))
    (bin_dir / "make").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
               FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run(["bash", str(ROOT / "flow" / "ctrl.sh")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout and "violations" not in result.stdout
    assert ("failed" if code else "missing") in result.stderr


def test_script_needs_a_run_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", str(ROOT / "flow" / "ctrl.sh")], env=env, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
