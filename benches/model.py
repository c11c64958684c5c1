"""Block benches at the corner and seed that signoff gives, then the behavioural model and the trim."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "trim"))
import houla  # noqa: E402
import procedure  # noqa: E402

SPECTRUM_SAMPLES = 65536
SIGNAL_BIN = 51  # 996 Hz, odd so that every sample phase of the sine is distinct
AMPLITUDE_V = 0.5  # -6 dBFS
SETTLE_SAMPLES = 1024
LONG_CODES = 65536
NOISE_SEED_BASE = 7000
REPEAT_SEED_BASE = 9000
REPEATS = 200
PRIOR_SAMPLES = 200  # a part may convert up to 199 samples between READY and its trim


def long_gain_error_pct(modulator, code):
    """Gain error at a trim code from 65536 codes at each of +-80 % of full scale, from reset."""
    return procedure.gain_error_pct(procedure.ModelPart(modulator), code, average=LONG_CODES)


def spectrum_codes(modulator, code):
    modulator.set_trim(code)
    modulator.reset()
    count = SETTLE_SAMPLES + SPECTRUM_SAMPLES
    phase = 2 * np.pi * SIGNAL_BIN * (np.arange(count) - SETTLE_SAMPLES) / SPECTRUM_SAMPLES
    return modulator.run(AMPLITUDE_V * np.sin(phase))[SETTLE_SAMPLES:]


def repeated_trims(blocks, seed):
    """Repeated trims of one part, each with its own noise, from the state that a random DC input converted
    for a random number of samples leaves: the count of rejections and the spans read."""
    rng = np.random.default_rng([REPEAT_SEED_BASE, seed])
    rejected, spans = 0, []
    for repeat in range(REPEATS):
        part = procedure.ModelPart(houla.Modulator(blocks, seed=[REPEAT_SEED_BASE, seed, repeat]))
        count = int(rng.integers(PRIOR_SAMPLES))
        fraction = rng.uniform(-procedure.TRIM_INPUT, procedure.TRIM_INPUT)
        if count:
            part.convert(fraction, count)
        result = procedure.trim(part)
        spans.append(result.span_pct)
        if not result.accepted:
            rejected += 1
            print(f"model: repeat {repeat} after {count} samples at {fraction:+.3f}: {result.reason}",
                  file=sys.stderr)
    return rejected, np.array(spans)


def evaluate(blocks, seed):
    """Trim the part, then its figures: SNDR at the trimmed code and the gain error before and after."""
    part = procedure.ModelPart(houla.Modulator(blocks, seed=NOISE_SEED_BASE + seed))
    result = procedure.trim(part)
    repeats_rejected, spans = repeated_trims(blocks, seed)
    modulator = houla.Modulator(blocks, seed=NOISE_SEED_BASE + 1000 + seed)
    codes = spectrum_codes(modulator, result.code)
    return {
        "sndr_db": houla.sndr_db(houla.levels_of(codes), SIGNAL_BIN),
        "gain_error_untrimmed_pct": abs(long_gain_error_pct(modulator, houla.UNTRIMMED_CODE)),
        "gain_error_trimmed_pct": abs(long_gain_error_pct(modulator, result.code)),
        "trim_code": result.code,
        "trim_rejected": (0 if result.accepted else 1) + repeats_rejected,
        "trim_span_pct": result.span_pct,
        "trim_repeat_span_sigma_pct": spans.std(),
        "trim_read_untrimmed_pct": result.error_untrimmed_pct,
        "trim_read_trimmed_pct": result.error_trimmed_pct,
        "noise_inband_v2": houla.sampled_noise_v2(modulator.blocks) / houla.OSR,
    }, result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        print(f"model: environment: {error}", file=sys.stderr)
        return 1
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

    import model_blocks
    try:
        blocks = model_blocks.measure(header, netlist, run_dir)
        blocks["temp_c"] = temp_c
        (run_dir / "blocks.json").write_text(json.dumps(blocks, indent=1))
        figures, result = evaluate(blocks, seed)
    except Exception as error:  # a failed block bench or a garbled figure voids the run
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    if not result.accepted:
        print(f"model: trim rejects the part: {result.reason}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
