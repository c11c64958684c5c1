"""Writes the datasheet's plots into doc/ from typical-corner runs of the benches and from CI's values.

Run from the project's root (`make plots`) after `make test`, which leaves CI's values in
build/signoff/houla/spec/values.csv.
"""

import csv
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import houla  # noqa: E402
import model as model_bench  # noqa: E402

CONFIG = "signoff/houla.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
SIZE = (6.4, 3.6)


def simulate(bench, corner="tt"):
    """Runs one bench at one corner through signoff and returns its run folder."""
    out = OUT / bench
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return out, out / "spec" / bench / corner


def rerun_with_trace(out, run, after, trace, vectors):
    """Reruns a bench's deck with a wrdata line after the first line that matches `after`."""
    lines = (run / "run.sp").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if re.match(after, line.strip()))
    lines.insert(index + 1, f"wrdata {trace} {' '.join(vectors)}")
    deck = run / "plot.sp"
    deck.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=env, check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(run / trace)
    return data[:, 0], data[:, 1::2]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


# MODEL SPECTRUM
def spectrum():
    out, run = simulate("model")
    blocks = json.loads((run / "blocks.json").read_text())
    modulator = houla.Modulator(blocks, seed=model_bench.NOISE_SEED_BASE)
    values = houla.levels_of(model_bench.spectrum_codes(modulator, houla.UNTRIMMED_CODE))
    count = len(values)
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(window * values)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * houla.SAMPLE_RATE / count
    sndr = houla.sndr_db(values, model_bench.SIGNAL_BIN)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(houla.SAMPLE_RATE / (2 * houla.OSR), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(100, houla.SAMPLE_RATE / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dB of the tone)")
    axes.set_title(f"Model, tt, nominal blocks, -6 dBFS at 996 Hz: SNDR {sndr:.1f} dB", fontsize=10)
    save(figure, "model_spectrum.png")


# SETTLING STEP
def settling():
    out, run = simulate("settle")
    time, values = rerun_with_trace(out, run, r"^tran ", "plot_settle.txt", ["v(x1)", "v(x2)"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, values[:, 0] * 1e3, label="x1 (integrator 1)", linewidth=0.8)
    axes.plot(time * 1e6, values[:, 1] * 1e3, label="x2 (integrator 2)", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential state (mV)")
    axes.set_title("Full-scale step from reset, tt, OTA extracted (settle bench)")
    axes.legend()
    save(figure, "settling_step.png")


# LOOP GAIN
def loop_gain():
    out, run = simulate("stability")
    frequency, values = rerun_with_trace(out, run, r"^let t2ph", "plot_loop.txt", ["t1db", "t1ph", "t2db", "t2ph"])
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for column, name in ((0, "integrator 1"), (2, "integrator 2")):
        magnitude.semilogx(frequency, values[:, column], label=name, linewidth=0.9)
        phase.semilogx(frequency, values[:, column + 1], label=name, linewidth=0.9)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("OTA loop gain in both integrator configurations, tt, OTA extracted")
    magnitude.legend()
    phase.set_ylabel("phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, "loop_gain.png")


# WAKE-UP
def wake():
    out, run = simulate("wake")
    time, values = rerun_with_trace(out, run, r"^run$", "plot_wake.txt",
                                    ["@m.xcore.xbias.xmout.msky130_fd_pr__nfet_01v8[id]", "v(xcore.outp)",
                                     "v(xcore.outn)"])
    figure, (bias, mode) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    bias.plot(time * 1e6, values[:, 0] * 1e6, linewidth=0.8)
    bias.set_ylabel("bias current (uA)")
    bias.set_title("Power-down release with RST held, tt (wake bench)")
    mode.plot(time * 1e6, 0.5 * (values[:, 1] + values[:, 2]), linewidth=0.8)
    mode.set_ylabel("OTA output common mode (V)")
    mode.set_xlabel("time (us)")
    mode.set_xlim(0, 8)
    save(figure, "wakeup.png")


# GAIN ERROR BEFORE AND AFTER TRIM
def gain_trim():
    values = ROOT / "build" / "signoff" / "houla" / "spec" / "values.csv"
    rows = list(csv.DictReader(values.open()))
    figure, axes = plt.subplots(figsize=SIZE)
    for name, marker in (("gain_error_untrimmed", "o"), ("gain_error_trimmed", "s")):
        picked = [row for row in rows if row["row"] == name]
        if not picked:
            raise SystemExit(f"no {name} figures in {values}")
        axes.plot([row["where"].replace(" sample ", " s") for row in picked], [float(row["value"]) for row in picked],
                  marker, label=name.replace("_", " "))
    axes.axhline(0.25, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylabel("gain error magnitude (%)")
    axes.set_title("Model with fixed-seed mismatch, every corner and seed (CI run)")
    axes.tick_params(axis="x", labelrotation=90, labelsize=6)
    axes.legend()
    save(figure, "gain_trim.png")


if __name__ == "__main__":
    steps = {"spectrum": spectrum, "settling": settling, "loop_gain": loop_gain, "wake": wake,
             "gain_trim": gain_trim}
    for name in sys.argv[1:] or steps:
        steps[name]()
