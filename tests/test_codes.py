import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402

from traces import VDD, write_trace  # noqa: E402


def test_known_mean(tmp_path):
    sequence = [4, 3] * 64 + [0] * 10
    write_trace(tmp_path / "codes.txt", sequence)
    found = codes.valid_codes(codes.read_trace(tmp_path / "codes.txt"), VDD)
    assert list(found) == sequence[:128]
    assert found.mean() == pytest.approx(3.5)
    # mean level 0.75 against an input of 0.8: 0.05 of a 2.0 range
    assert codes.error_fsr_pct(found, 0.8) == pytest.approx(2.5)


def test_sign_of_input_matters():
    low = np.full(128, 1)  # level -0.5
    assert codes.error_fsr_pct(low, -0.5) == pytest.approx(0.0)
    assert codes.error_fsr_pct(low, 0.5) == pytest.approx(50.0)


def test_error_is_a_magnitude_both_ways():
    high = np.array([3] * 128)  # level 0.5
    assert codes.error_fsr_pct(high, 0.4) == pytest.approx(5.0)
    assert codes.error_fsr_pct(high, 0.6) == pytest.approx(5.0)


def test_too_few_codes_fail(tmp_path):
    write_trace(tmp_path / "codes.txt", [2] * 100)
    with pytest.raises(codes.TraceError):
        codes.valid_codes(codes.read_trace(tmp_path / "codes.txt"), VDD)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" ".join(codes.COLUMNS) + "\n0 0 0 0 0 0\n1e-9 0 x 0 0 0\n")
    with pytest.raises(codes.TraceError):
        codes.read_trace(path)
    path.write_text("time v(code2)\n0 0\n")
    with pytest.raises(codes.TraceError):
        codes.read_trace(path)


def test_script_fails_without_trace(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VIN_FRAC="0.8")
    script = Path(codes.__file__)
    result = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_fsr_pct" not in result.stdout


def test_script_prints_figure(tmp_path):
    write_trace(tmp_path / "codes.txt", [3] * 130)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_VIN_FRAC="0.5")
    result = subprocess.run([sys.executable, codes.__file__], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error_fsr_pct = 0.0000" in result.stdout
