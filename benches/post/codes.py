"""Mean of the first valid codes of a whole-macro run, against its DC input."""

import os
import sys

import numpy as np

CODES_COUNTED = 128
FULL_SCALE_RANGE = 2.0  # levels -1 to +1
COLUMNS = ("time", "v(code2)", "v(code1)", "v(code0)", "v(valid)", "v(ready)")


class TraceError(ValueError):
    pass


def read_trace(path):
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise TraceError(f"{path}: columns {header}, expected {list(COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TraceError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise TraceError(f"{path}: no waveform")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def valid_codes(trace, vdd, count=CODES_COUNTED, clock_period=1 / 10.24e6):
    """Codes read half a clock after each rising VALID edge, first `count` of them."""
    time = trace["time"]
    high = trace["v(valid)"] > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if rising.size < count:
        raise TraceError(f"{rising.size} valid codes, {count} needed")
    codes = []
    for index in rising[:count]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = trace["v(valid)"][index], trace["v(valid)"][index + 1]
        edge = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
        strobe = edge + clock_period / 2
        bits = [np.interp(strobe, time, trace[f"v(code{bit})"]) > vdd / 2 for bit in (2, 1, 0)]
        code = 4 * bits[0] + 2 * bits[1] + bits[2]
        if code > 4:
            raise TraceError(f"code {code} at {strobe:.4g} s")
        codes.append(code)
    return np.array(codes)


def error_fsr_pct(codes, vin_frac):
    levels = (np.asarray(codes) - 2) / 2
    return abs(levels.mean() - vin_frac) / FULL_SCALE_RANGE * 100


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vin_frac = float(os.environ["SIGNOFF_VIN_FRAC"])
        codes = valid_codes(read_trace(os.path.join(run_dir, "codes.txt")), vdd)
    except (KeyError, OSError, TraceError, ValueError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    print(f"mean_code = {codes.mean():.5f}")
    print(f"error_fsr_pct = {error_fsr_pct(codes, vin_frac):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
