"""Production gain trim of HOULA: span check of the trim pins, gain estimate, code choice, remeasure."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import houla  # noqa: E402

FULL_SCALE_V = 1.0
TRIM_INPUT = 0.8
WAIT_SAMPLES = 64
AVERAGE_CODES = 1024
SPAN_PCT = 3.0
SPAN_TOLERANCE_PCT = 0.1  # half of the 0.2 % that the lowest stuck pin takes off the span
LIMIT_PCT = 0.25


@dataclass
class Result:
    code: int
    accepted: bool
    reason: str
    span_pct: float
    error_untrimmed_pct: float
    error_trimmed_pct: float


class ModelPart:
    """A part on the tester, simulated by the behavioural model: trim pins and a held DC input."""

    def __init__(self, modulator):
        self.modulator = modulator
        self.modulator.reset()

    def set_trim(self, code):
        self.modulator.set_trim(code)

    def convert(self, fraction, count):
        return self.modulator.run(np.full(count, fraction * FULL_SCALE_V))


def triangle_mean(values):
    """Mean under a triangular window, weight min(n + 1, count - n) for value n."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a triangle mean needs at least two finite values")
    ramp = np.arange(1, len(values) + 1)
    weights = np.minimum(ramp, ramp[::-1])
    return float(weights @ values / weights.sum())


def gain_error_pct(part, code, average=AVERAGE_CODES, triangle=False):
    """Gain error at a trim code from `average` codes at +80 % and -80 % of full scale, each a plain mean or
    a triangle mean."""
    part.set_trim(code)
    means = []
    for fraction in (TRIM_INPUT, -TRIM_INPUT):
        codes = part.convert(fraction, WAIT_SAMPLES + average)
        if len(codes) != WAIT_SAMPLES + average:
            raise ValueError(f"{len(codes)} codes returned, {WAIT_SAMPLES + average} asked for")
        levels = houla.levels_of(codes[WAIT_SAMPLES:])
        means.append(triangle_mean(levels) if triangle else levels.mean())
    return 100 * ((means[0] - means[1]) / (2 * TRIM_INPUT) - 1)


def nearest_code(own_error_pct):
    """The trim code whose gain step best cancels the part's own gain error."""
    own = own_error_pct / 100
    return min(range(houla.TRIM_CODES), key=lambda k: abs((1 + own) * (1 + houla.trim_gain(k)) - 1))


def trim(part):
    # TRIM PINS
    # A stuck pin shortens the span between codes 0 and 15 by 0.2 %, 0.4 %, 0.8 % or 1.6 %. The span is
    # taken relative to the mean gain of the two codes, so that the part's own error does not scale it.
    # A plain mean carries the change of the first integrator's state across its window, which makes the
    # span scatter by 0.03 % from one starting state to the next. A triangle mean cancels that term.
    low = 1 + gain_error_pct(part, 0, triangle=True) / 100
    high = 1 + gain_error_pct(part, houla.TRIM_CODES - 1, triangle=True) / 100
    span = 100 * (high - low) / ((high + low) / 2)

    # GAIN
    untrimmed = gain_error_pct(part, houla.UNTRIMMED_CODE)
    if abs(span - SPAN_PCT) > SPAN_TOLERANCE_PCT:
        return Result(houla.UNTRIMMED_CODE, False, f"trim span {span:.3f} %, {SPAN_PCT} % expected", span,
                      untrimmed, untrimmed)
    own = 100 * ((1 + untrimmed / 100) / (1 + houla.trim_gain(houla.UNTRIMMED_CODE)) - 1)
    code = nearest_code(own)

    # REMEASURE
    trimmed = gain_error_pct(part, code)
    if abs(trimmed) > LIMIT_PCT:
        return Result(code, False, f"trimmed gain error {trimmed:.3f} %", span, untrimmed, trimmed)
    return Result(code, True, "", span, untrimmed, trimmed)
