import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import agree  # noqa: E402

from traces import VDD, codes_for  # noqa: E402

# Stand-in simulator: reads the deck's input and trace path and writes codes whose mean level
# is the input plus an offset taken from AGREE_OFFSETS, or a broken trace when asked.
FAKE_NGSPICE = r'''#!{python}
import os, re, sys
sys.path.insert(0, {tests!r})
from traces import codes_for, write_trace
deck = open(sys.argv[-1]).read()
vin = float(re.search(r"^\.param vin_frac=(\S+)", deck, re.M).group(1))
trace = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
mode = os.environ.get("AGREE_MODE", "good")
if mode == "crash" and vin > 0:
    sys.exit(1)
if mode == "missing" and vin < 0:
    sys.exit(0)
if mode == "garbled" and vin == 0:
    open(trace, "w").write("time v(code2) v(code1) v(code0) v(valid) v(ready)\n0 0 0 x 0 0\n")
    sys.exit(0)
offset = dict(zip((0.0, 0.5, -0.5), map(float, os.environ["AGREE_OFFSETS"].split(","))))[vin]
write_trace(trace, list(codes_for(vin + offset)) + [2] * 4)
'''


@pytest.mark.parametrize("order", list(itertools.permutations([0.01, 0.03, 0.06])))
def test_worst_of_three_in_every_order(order):
    # level offsets of 1, 3 and 6 % of full scale read as 0.5, 1.5 and 3.0 % of the 2.0 range
    results = []
    for vin_frac, offset in zip(agree.FRACTIONS, order):
        found = codes_for(vin_frac + offset)
        assert found.mean() == pytest.approx(2 + 2 * (vin_frac + offset), abs=1 / 128)
        results.append((vin_frac, found))
    assert agree.worst_error(results) == pytest.approx(max(order) * 50, abs=0.4)


def test_negative_error_counts_as_magnitude():
    results = [(0.0, codes_for(0.0)), (0.5, codes_for(0.5 - 0.0625)), (-0.5, codes_for(-0.5 + 0.015625))]
    assert agree.worst_error(results) == pytest.approx(3.125)


def test_missing_run_fails():
    with pytest.raises(ValueError):
        agree.worst_error([(0.0, codes_for(0.0)), (0.5, codes_for(0.5))])


def test_labels():
    assert [agree.label(v) for v in agree.FRACTIONS] == ["p00", "p05", "m05"]


# Stand-in model: mean codes at 0, +0.5 and -0.5 from AGREE_MODEL, or a failed block bench.
WRAPPER = r'''
import os, sys
sys.path.insert(0, {benches!r})
import agree


def model_means(header, netlist, run_dir, temp_c):
    if os.environ["AGREE_MODEL"] == "fail":
        raise RuntimeError("block bench failed")
    return dict(zip(agree.FRACTIONS, map(float, os.environ["AGREE_MODEL"].split(","))))


agree.model_means = model_means
sys.exit(agree.main())
'''


@pytest.mark.parametrize("order", list(itertools.permutations([0.02, -0.06, 0.1])))
def test_model_error_is_the_worst_in_every_order(order):
    transistor = {0.0: 2.0, 0.5: 3.0, -0.5: 1.0}
    model = {f: transistor[f] + shift for f, shift in zip(agree.FRACTIONS, order)}
    # 0.1 of a code is 2.5 % of the four-code range
    assert agree.model_error(model, transistor) == pytest.approx(2.5)
    assert agree.model_error(transistor, model) == pytest.approx(2.5)


def test_model_error_needs_every_input():
    with pytest.raises(ValueError):
        agree.model_error({0.0: 2.0, 0.5: 3.0}, {0.0: 2.0, 0.5: 3.0, -0.5: 1.0})
    with pytest.raises(ValueError):
        agree.model_error({0.0: 2.0, 0.5: 3.0, -0.5: 1.0}, {0.0: 2.0, 0.5: 3.0, 0.8: 1.0})


def test_model_means_from_reset_follow_the_input(monkeypatch, tmp_path):
    import model_blocks
    monkeypatch.setattr(model_blocks, "measure", lambda header, netlist, run_dir: agree.houla.ideal_blocks())
    means = agree.model_means("h", "n", tmp_path, 27.0)
    for vin_frac in agree.FRACTIONS:
        assert means[vin_frac] == pytest.approx(2 + 2 * vin_frac * 1.001, abs=2 / 128)


def run_agree(tmp_path, mode, offsets="0,0,0", model="2,3,1"):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=str(ROOT / "tests")))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"),
               SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27", AGREE_MODE=mode, AGREE_OFFSETS=offsets,
               AGREE_MODEL=model)
    wrapper = tmp_path / "agree_with_stub_model.py"
    wrapper.write_text(WRAPPER.format(benches=str(ROOT / "benches")))
    return subprocess.run([sys.executable, str(wrapper)], env=env, cwd=ROOT, capture_output=True, text=True)


def test_command_prints_worst(tmp_path):
    result = run_agree(tmp_path, "good", "0.0078125,-0.03125,0.015625")
    assert result.returncode == 0, result.stderr
    assert "transistor_error_fsr_pct = 1.5625" in result.stdout
    assert "mean_code_p05 = 2.93750" in result.stdout
    # transistor means 2.015625, 2.9375, 1.03125 against the model's 2, 3 and 1
    assert "model_error_fsr_pct = 1.5625" in result.stdout


def test_command_fails_when_the_model_fails(tmp_path):
    result = run_agree(tmp_path, "good", model="fail")
    assert result.returncode != 0
    assert "model_error_fsr_pct" not in result.stdout


@pytest.mark.parametrize("mode", ["crash", "missing", "garbled"])
def test_command_fails_on_a_bad_run(tmp_path, mode):
    result = run_agree(tmp_path, mode)
    assert result.returncode != 0
    assert "transistor_error_fsr_pct" not in result.stdout


def test_command_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "agree.py")], env=env, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "transistor_error_fsr_pct" not in result.stdout


def test_deck_keeps_every_subcircuit():
    text = agree.deck(0.5, "/h.spice", "/n.spice", "/t/codes.txt")
    lines = [line.strip().lower() for line in text.splitlines()]
    opened = sum(line.startswith(".subckt") for line in lines)
    assert opened > 0
    assert opened == sum(line.startswith(".ends") for line in lines)
    assert lines.count(".control") == 1 and lines.count(".endc") == 1 and lines.count(".end") == 1
    assert lines.index(".endc") < lines.index(".end") == len(lines) - 1
    assert ".param vin_frac=0.5" in lines
    assert any(line.startswith("wrdata /t/codes.txt") for line in lines)
