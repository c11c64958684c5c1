import math
import os
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks as mb  # noqa: E402

# Stand-in simulator: writes the files and figures that each model deck would, from known values.
# FAKE_MODE breaks one deck on request.
FAKE_NGSPICE = r'''#!{python}
import math, os, sys
from pathlib import Path
deck = Path(sys.argv[-1])
name = deck.stem
mode = os.environ.get("FAKE_MODE", "good")
first = deck.read_text().splitlines()[1]
if not first.startswith(".include "):
    sys.exit(3)
if mode == "crash_" + name:
    sys.exit(1)
if mode == "error_" + name:
    print("Error: timestep too small")
    sys.exit(0)

def table(path, columns, rows):
    lines = [" ".join(["scale"] + columns)] + [" ".join("%.12e" % v for v in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")

if name == "ota":
    rows = []
    for i in range(161):
        f = 10 * 10 ** (i / 20)
        t1 = 800 / (1 + 1j * f / 12.5e3)
        t2 = 400 / (1 + 1j * f / 25e3)
        rows.append((f, t1.real, t1.imag, t2.real, t2.imag))
    table("loop.txt", ["t1_re", "t1_im", "t2_re", "t2_im"], rows)
    rows = [(10 * 10 ** (i / 40), 4e-16 + 4e-12 / (10 * 10 ** (i / 40))) for i in range(201)]
    table("noise.txt", ["inoise"], rows)
    total = 4e-16 * (1e6 - 10) + 4e-12 * math.log(1e5)
    if mode == "noise_units":
        total = math.sqrt(total)
    print("inoise_total = %.6e" % total)
    rows = []
    for edge in (1e-6, 2e-6):
        for i in range(601):
            t = edge + i * 0.5e-9
            if t < edge + 1e-9:
                x = 0.5 * (t - edge) / 1e-9
            else:
                x = max(0.5 - (2e7 if edge == 1e-6 else 3e7) * (t - edge - 1e-9), -0.5)
            rows.append((t, x))
    if mode != "silent_step":
        table("step.txt", ["x"], rows)
    print("edge_0 = 1e-06\nedge_1 = 2e-06\nphase_width = 2.9e-07")
elif name == "string_comparators":
    rows = []
    for j in range(5):
        for k in range(16):
            rows.append((j * 16 + k, k, j, (j - 2) / 2 * 0.9375 / (1 - 0.015 + 0.002 * k), 1.0))
    table("levels.txt", ["v(code)", "v(sel)", "level", "reference"], rows)
    for k, (threshold, offset) in enumerate(zip((-0.1875, -0.0625, 0.0625, 0.1875), (0.004, -0.002, 0.001, -0.008))):
        print("threshold_%d = %.6f" % (k, threshold))
        print("flip_%d = %.6f" % (k, threshold + offset))
elif name == "caps":
    values = dict(cin1=0.96e-12, cdac1=1.024e-12, cf1=1.92e-12, c2s=0.256e-12, c2d=0.128e-12, cf2=0.512e-12)
    for cap, value in values.items():
        print("%s_p = %.6e" % (cap, value * 1.01))
        print("%s_n = %.6e" % (cap, value * 0.99))
'''


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("{python}", sys.executable))
    fake.chmod(0o755)
    cells = tmp_path / "pdk" / mb.STD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return header, netlist, run_dir


# WHOLE MEASURE ON THE STAND-IN

def test_measure_known_answers(fake_run):
    params = mb.measure(*fake_run)
    assert sorted(params) == sorted([
        "ota_loop_gain_int1", "ota_loop_gain_int2", "ota_unity_int1_hz", "ota_unity_int2_hz",
        "ota_slew_v_per_s", "ota_noise_white_v2_per_hz", "ota_noise_inband_v2", "comparator_offsets_v",
        "thresholds_v", "dac_levels_v", "vref_v", "caps_f"])
    assert params["ota_loop_gain_int1"] == pytest.approx(800, rel=1e-3)
    assert params["ota_loop_gain_int2"] == pytest.approx(400, rel=1e-3)
    assert params["ota_unity_int1_hz"] == pytest.approx(12.5e3 * math.sqrt(800 ** 2 - 1), rel=1e-2)
    assert params["ota_unity_int2_hz"] == pytest.approx(25e3 * math.sqrt(400 ** 2 - 1), rel=1e-2)
    assert params["ota_slew_v_per_s"] == pytest.approx(3e7, rel=1e-6)
    assert params["ota_noise_white_v2_per_hz"] == pytest.approx(4e-16 + 4e-18, rel=1e-6)
    assert params["ota_noise_inband_v2"] == pytest.approx(4e-16 * 9990 + 4e-12 * math.log(1000), rel=1e-4)
    assert params["comparator_offsets_v"] == pytest.approx([0.004, -0.002, 0.001, -0.008], abs=1e-9)
    assert params["thresholds_v"] == pytest.approx([-0.1875, -0.0625, 0.0625, 0.1875])
    assert len(params["dac_levels_v"]) == 16 and all(len(row) == 5 for row in params["dac_levels_v"])
    assert params["dac_levels_v"][0][4] == pytest.approx(0.9375 / 0.985)
    assert params["dac_levels_v"][15][0] == pytest.approx(-0.9375 / 1.015)
    assert params["dac_levels_v"][7][3] == pytest.approx(0.5 * 0.9375 / 0.999)
    assert params["vref_v"] == 1.0
    assert params["caps_f"] == pytest.approx(dict(cin1=0.96e-12, cdac1=1.024e-12, cf1=1.92e-12,
                                                  c2s=0.256e-12, c2d=0.128e-12, cf2=0.512e-12))
    assert all(isinstance(value, float) for value in params["thresholds_v"] + params["comparator_offsets_v"])


@pytest.mark.parametrize("mode", ["crash_ota", "crash_caps", "error_ota", "error_string_comparators",
                                  "noise_units"])
def test_measure_fails_on_a_broken_deck(fake_run, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(mb.BlockError):
        mb.measure(*fake_run)


def test_one_ota_instance_serves_every_figure():
    # with mismatch each instance is another draw, so loop gains, noise and slew must share one
    instances = []
    for name, _ in mb.DECK_LIST:
        text = (mb.DECKS / f"{name}.sp").read_text().replace("\n+", " ")
        for line in text.splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[0][0] in "xX" and fields[-1] in ("ota", "houla_core", "loop_fixture"):
                instances.append((name, fields[0], fields[-1]))
    assert [(name, kind) for name, _, kind in instances] == [("ota", "ota")]


def test_slew_transient_starts_out_of_reset():
    # an inductor keeps the current of the operating point, and under the reset an offset OTA drives one
    text = (mb.DECKS / "ota.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("vcrst "))
    assert line.split("pwl(")[1].split()[:2] == ["0", "0"]


def test_decks_run_one_at_a_time(fake_run):
    assert mb.PARALLEL == 1


def test_measure_fails_without_header(fake_run):
    header, netlist, run_dir = fake_run
    header.unlink()
    with pytest.raises(mb.BlockError):
        mb.measure(header, netlist, run_dir)


def test_measure_fails_without_standard_cells(fake_run, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(mb.BlockError):
        mb.measure(*fake_run)


def test_figure_lines_name_every_value(fake_run):
    lines = mb.figure_lines(mb.measure(*fake_run))
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names)) == 7 + 4 + 4 + 80 + 1 + 6
    assert "dac_level_15_4" in names and "comparator_offsets_v_3" in names and "cap_cf2_f" in names


# PRINTED FIGURES

def test_read_figures_known_answer():
    text = "Warning: x\nflip_0 = -0.197944\n  threshold_0 = 1.5E-01 \nother = 3\n"
    assert mb.read_figures(text, ["flip_0", "threshold_0"]) == {"flip_0": -0.197944, "threshold_0": 0.15}


@pytest.mark.parametrize("text", ["flip_0 = 0.1\n", "flip_0 = 0.1\nthreshold_0 = abc\n",
                                  "flip_0 = 0.1\nthreshold_0 = nan\n", "flip_0 = 0.1\nflip_0 = 0.2\nthreshold_0 = 1\n"])
def test_read_figures_missing_garbled_or_twice_fails(text):
    with pytest.raises(mb.BlockError):
        mb.read_figures(text, ["flip_0", "threshold_0"])


# TABLES

def test_read_table_known_answer(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency  a  b \n 1.0e+01 2.0 -3.0\n 2.0e+01 4.0 5.5\n")
    table = mb.read_table(path, ("a", "b"))
    assert table == {"scale": [10.0, 20.0], "a": [2.0, 4.0], "b": [-3.0, 5.5]}


@pytest.mark.parametrize("text", ["", "frequency a b\n", "frequency a c\n1 2 3\n", "frequency a b\n1 2\n",
                                  "frequency a b\n1 2 x\n", "frequency a b\n1 2 inf\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(mb.BlockError):
        mb.read_table(path, ("a", "b"))


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(mb.BlockError):
        mb.read_table(tmp_path / "none.txt", ("a",))


# LOOP GAIN

def sampled_loop(gain, pole, dip=0.0, sign=1):
    frequency = [10 * 10 ** (i / 20) for i in range(161)]
    # a high-pass dip stands for the fixture's DC paths
    loop = [sign * gain / (1 + 1j * f / pole) * (1j * f / (dip + 1j * f) if dip else 1) for f in frequency]
    return frequency, [t.real for t in loop], [t.imag for t in loop]


def test_loop_gain_takes_the_plateau_over_the_dip():
    frequency, real, imag = sampled_loop(750, 12e3, dip=3.0)
    assert abs(complex(real[0], imag[0])) < 730
    assert mb.loop_gain(frequency, real, imag) == pytest.approx(750, rel=2e-3)


def test_loop_gain_of_positive_feedback_fails():
    with pytest.raises(mb.BlockError):
        mb.loop_gain(*sampled_loop(750, 12e3, sign=-1))


def test_loop_gain_without_low_frequencies_fails():
    frequency, real, imag = sampled_loop(750, 12e3)
    with pytest.raises(mb.BlockError):
        mb.loop_gain(frequency[80:], real[80:], imag[80:])


@pytest.mark.parametrize("gain, pole", [(750, 12e3), (1500, 12e3), (300, 40e3)])
def test_unity_frequency_of_a_single_pole(gain, pole):
    assert mb.unity_frequency(*sampled_loop(gain, pole)) == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=5e-3)


def test_unity_frequency_without_crossing_fails():
    frequency, real, imag = sampled_loop(750, 12e3)
    with pytest.raises(mb.BlockError):
        mb.unity_frequency(frequency[:100], real[:100], imag[:100])


# NOISE

GRID = [10 * 10 ** (i / 40) for i in range(201)]


def test_integral_of_white_and_flicker():
    assert mb.integrate_power_law(GRID, [3e-16] * len(GRID), 10, 1e4) == pytest.approx(3e-16 * 9990, rel=1e-9)
    flicker = [2e-12 / f for f in GRID]
    assert mb.integrate_power_law(GRID, flicker, 10, 1e4) == pytest.approx(2e-12 * math.log(1000), rel=1e-9)
    # limits between grid points
    assert mb.integrate_power_law(GRID, flicker, 15, 150) == pytest.approx(2e-12 * math.log(10), rel=1e-9)


@pytest.mark.parametrize("low, high", [(5, 1e4), (10, 2e6)])
def test_integral_outside_the_sweep_fails(low, high):
    with pytest.raises(mb.BlockError):
        mb.integrate_power_law(GRID, [1e-16] * len(GRID), low, high)


def test_integral_of_a_negative_density_fails():
    density = [1e-16] * len(GRID)
    density[50] = -1e-16
    with pytest.raises(mb.BlockError):
        mb.integrate_power_law(GRID, density, 10, 1e4)


def test_density_at_a_point():
    assert mb.density_at(GRID, [5e-12 / f for f in GRID], 1e6) == pytest.approx(5e-18, rel=1e-9)
    assert mb.density_at(GRID, [5e-12 / f for f in GRID], 123.0) == pytest.approx(5e-12 / 123, rel=1e-9)
    with pytest.raises(mb.BlockError):
        mb.density_at(GRID, [1e-16] * len(GRID), 2e6)


# SLEW

def step_wave(edge, rate, sign=1, jump=0.3):
    """A jump of `jump` in 1 ns away from the target, then a ramp at `rate` to the target."""
    time_points, values = [], []
    start, target = 0.0, -sign * 0.5
    for i in range(601):
        t = edge + i * 0.5e-9
        if t <= edge + 1e-9:
            x = start + sign * jump * (t - edge) / 1e-9
        else:
            x = start + sign * jump - sign * rate * (t - edge - 1e-9)
            x = max(x, target) if sign > 0 else min(x, target)
        time_points.append(t)
        values.append(x)
    return time_points, values


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_skips_the_charge_sharing_jump(sign):
    time_points, values = step_wave(1e-6, 2.5e7, sign)
    assert mb.slew_rate(time_points, values, [1e-6], 290e-9) == pytest.approx(2.5e7, rel=1e-6)


@pytest.mark.parametrize("rates", [(2e7, 4e7), (4e7, 2e7)])
def test_slew_takes_the_faster_window(rates):
    first = step_wave(1e-6, rates[0])
    second = step_wave(2e-6, rates[1], -1)
    time_points, values = first[0] + second[0], first[1] + second[1]
    assert mb.slew_rate(time_points, values, [1e-6, 2e-6], 290e-9) == pytest.approx(4e7, rel=1e-6)


def test_slew_without_points_fails():
    time_points, values = step_wave(1e-6, 2e7)
    with pytest.raises(mb.BlockError):
        mb.slew_rate(time_points, values, [5e-6], 290e-9)


# STRING

def sweep(order):
    table = {"v(code)": [], "v(sel)": [], "level": []}
    for k, j in order:
        table["v(code)"].append(float(k))
        table["v(sel)"].append(float(j))
        table["level"].append(100 * k + j)
    return table


def test_dac_levels_in_any_order():
    pairs = [(k, j) for j in range(5) for k in range(16)]
    random.Random(7).shuffle(pairs)
    levels = mb.dac_levels(sweep(pairs))
    assert levels[3][4] == 304 and levels[15][0] == 1500 and levels[0][2] == 2


@pytest.mark.parametrize("change", ["drop", "twice", "off_grid", "out_of_range"])
def test_dac_levels_incomplete_or_off_grid_fails(change):
    pairs = [(k, j) for j in range(5) for k in range(16)]
    if change == "drop":
        pairs = pairs[:-1]
    elif change == "twice":
        pairs[5] = pairs[6]
    table = sweep(pairs)
    if change == "off_grid":
        table["v(code)"][3] = 2.5
    elif change == "out_of_range":
        table["v(sel)"][3] = 5.0
    with pytest.raises(mb.BlockError):
        mb.dac_levels(table)


def test_reference_must_hold():
    assert mb.reference({"reference": [1.0, 1.0]}) == 1.0
    with pytest.raises(mb.BlockError):
        mb.reference({"reference": [1.0, 0.999]})


# LOGS

def test_log_with_an_error_fails(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("Warning: Eta0 = -0.002 is negative.\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(mb.BlockError):
        mb.check_log("x", log)
    log.write_text("Warning: Eta0 = -0.002 is negative.\nflip_0 = 0.1\n")
    assert "flip_0" in mb.check_log("x", log)


def test_stale_table_is_not_read(fake_run, monkeypatch):
    header, netlist, run_dir = fake_run
    mb.measure(header, netlist, run_dir)
    monkeypatch.setenv("FAKE_MODE", "silent_step")
    with pytest.raises(mb.BlockError):
        mb.measure(header, netlist, run_dir)


def test_missing_simulator_fails(fake_run, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(mb.BlockError):
        mb.measure(*fake_run)


# COMPARATOR SEARCH
# The deck's own search runs in ngspice on behavioural comparators whose flips are known, so both
# brackets and the failure of a comparator that never flips can be seen in a fraction of a second.

THRESHOLDS = (-0.1875, -0.0625, 0.0625, 0.1875)
SEARCH_STEP = 0.128 / 2 ** 11


def search_deck(path, flips):
    text = (mb.DECKS / "string_comparators.sp").read_text()
    search = text[text.index("* SEARCH"):text.index(".endc")]
    lines = ["canned comparators"]
    for k, flip in enumerate(flips):
        lines.append(f"vdiff{k} diff{k} 0 dc 0")
        if flip == "high":
            lines.append(f"bq{k} q{k} 0 v = 1.8")
        elif flip == "low":
            lines.append(f"bq{k} q{k} 0 v = 0")
        else:
            lines.append(f"bq{k} q{k} 0 v = v(diff{k}) > {flip!r} ? 1.8 : 0")
        lines.append(f"rq{k} q{k} 0 1k")
    lines += [".control"] + [f"set th{k} = \"{threshold!r}\"" for k, threshold in enumerate(THRESHOLDS)]
    lines += [search, ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_search(tmp_path, flips):
    deck = search_deck(tmp_path / "search.sp", flips)
    log = mb.run_decks([("search", deck)], tmp_path)["search"]
    return mb.read_figures(log, [f"flip_{k}" for k in range(4)]), log.count("Initial Transient Solution")


def test_search_inside_the_middle_bracket(tmp_path):
    flips = [t + d for t, d in zip(THRESHOLDS, (0.0041, -0.0093, 0.0157, -0.0121))]
    found, runs = run_search(tmp_path, flips)
    assert runs == 9
    for k, flip in enumerate(flips):
        assert found[f"flip_{k}"] == pytest.approx(flip, abs=SEARCH_STEP)


@pytest.mark.parametrize("shift", [0.0402, -0.0517])
def test_search_falls_back_to_the_whole_bracket(tmp_path, shift):
    flips = [t + d for t, d in zip(THRESHOLDS, (0.0041, shift, -0.0063, 0.0011))]
    found, runs = run_search(tmp_path, flips)
    assert runs == 9 + 11
    for k, flip in enumerate(flips):
        assert found[f"flip_{k}"] == pytest.approx(flip, abs=SEARCH_STEP)


@pytest.mark.parametrize("stuck", [0.0702, -0.0661, "high", "low"])
def test_comparator_that_never_flips_fails(tmp_path, stuck):
    flips = [THRESHOLDS[0] + 0.002, THRESHOLDS[1], THRESHOLDS[2] - 0.003,
             THRESHOLDS[3] + stuck if isinstance(stuck, float) else stuck]
    with pytest.raises(mb.BlockError, match="comparator 3 reads"):
        run_search(tmp_path, flips)
