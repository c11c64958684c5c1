"""Three whole-macro runs from reset at 0 and +-50% of full scale against the behavioural model."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import codes  # noqa: E402
import houla  # noqa: E402
from decks import inline  # noqa: E402

FRACTIONS = (0.0, 0.5, -0.5)
TRIM_CODE = 8  # as benches/convert.sp
FULL_SCALE_V = 1.0
CODE_SPAN = 4  # codes 0 to 4 span the full-scale range


def label(vin_frac):
    """Figure suffix of an input: +0.5 is p05, -0.5 is m05, 0 is p00."""
    return f"{vin_frac:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")


def read_codes(trace, vdd):
    return codes.valid_codes(codes.read_trace(trace), vdd)


def worst_error(results):
    """Largest error over (input, codes) pairs, % of the full-scale range."""
    if len(results) != len(FRACTIONS):
        raise ValueError(f"{len(results)} runs, {len(FRACTIONS)} expected")
    return max(codes.error_fsr_pct(found, vin_frac) for vin_frac, found in results)


def model_means(header, netlist, run_dir, temp_c):
    """Mean code of the model's first 128 codes from reset at each input, nominal blocks, no noise."""
    import model_blocks
    blocks = model_blocks.measure(header, netlist, run_dir)
    blocks["temp_c"] = temp_c
    modulator = houla.Modulator(blocks, trim_code=TRIM_CODE, noise=False)
    means = {}
    for vin_frac in FRACTIONS:
        modulator.reset()
        means[vin_frac] = float(modulator.run(np.full(codes.CODES_COUNTED, vin_frac * FULL_SCALE_V)).mean())
    return means


def model_error(model, transistor):
    """Largest difference of mean codes between model and transistors, % of the full-scale range."""
    if sorted(model) != sorted(FRACTIONS) or sorted(transistor) != sorted(FRACTIONS):
        raise ValueError(f"means at {sorted(model)} and {sorted(transistor)}, {sorted(FRACTIONS)} expected")
    return max(abs(model[f] - transistor[f]) for f in FRACTIONS) / CODE_SPAN * 100


def deck(vin_frac, header, netlist, trace):
    body = inline(ROOT / "benches" / "convert.sp")[1:]
    body = [line for line in body if not (line.startswith("wrdata") or line.strip().lower() in (".end", ".endc"))]
    control = body.index(".control")
    return "\n".join(
        [f"HOULA conversion from reset at {vin_frac:+.2f} of full scale",
         f".include {header}", f".include {netlist}", f".param vin_frac={vin_frac}"]
        + body[:control]
        + [".control", "set num_threads=1"]
        + body[control + 1:]
        + [f"wrdata {trace} v(code2) v(code1) v(code0) v(valid) v(ready)", "quit", ".endc", ".end", ""])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"agree: environment: {error}", file=sys.stderr)
        return 1
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))

    # The sign-off counts one simulator a job, so the runs go one after another.
    runs = []
    for index, vin_frac in enumerate(FRACTIONS):
        trace = run_dir / f"codes_{index}.txt"
        path = run_dir / f"convert_{index}.sp"
        path.write_text(deck(vin_frac, header, netlist, trace))
        with open(run_dir / f"convert_{index}.log", "w") as log:
            code = subprocess.call(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
        runs.append((vin_frac, trace, code))

    failed = False
    model_dir = run_dir / "model"
    model_dir.mkdir(exist_ok=True)
    try:
        model = model_means(header, netlist, model_dir, temp_c)
    except Exception as error:  # a failed block bench or a garbled figure voids the comparison
        print(f"agree: model: {type(error).__name__}: {error}", file=sys.stderr)
        failed = True

    results = []
    for vin_frac, trace, code in runs:
        if code != 0:
            print(f"agree: ngspice failed at {vin_frac:+.2f}", file=sys.stderr)
            failed = True
            continue
        try:
            results.append((vin_frac, read_codes(trace, vdd)))
        except (OSError, codes.TraceError) as error:
            print(f"agree: {vin_frac:+.2f}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    for vin_frac, found in results:
        print(f"mean_code_{label(vin_frac)} = {found.mean():.5f}")
    print(f"transistor_error_fsr_pct = {worst_error(results):.4f}")
    for vin_frac in FRACTIONS:
        print(f"model_mean_code_{label(vin_frac)} = {model[vin_frac]:.5f}")
    transistor = {vin_frac: float(found.mean()) for vin_frac, found in results}
    print(f"model_error_fsr_pct = {model_error(model, transistor):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
