import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "trim"))
import houla  # noqa: E402
import procedure  # noqa: E402


def blocks_with_gain_error(own_error_pct):
    """Nominal blocks at 85 C with Cin1 scaled, so that the part's own gain error is known."""
    blocks = houla.ideal_blocks(temp_c=85.0)
    blocks["caps_f"]["cin1"] *= 1 + own_error_pct / 100
    return blocks


class StuckPin(procedure.ModelPart):
    """A part whose trim pin `pin` reads `level` whatever the tester drives."""

    def __init__(self, modulator, pin, level):
        super().__init__(modulator)
        self.pin, self.level = pin, level

    def set_trim(self, code):
        applied = (code & ~(1 << self.pin)) | (self.level << self.pin)
        self.modulator.set_trim(applied)


def part(own_error_pct, seed=1, stuck=None):
    modulator = houla.Modulator(blocks_with_gain_error(own_error_pct), seed=seed)
    if stuck is None:
        return procedure.ModelPart(modulator)
    return StuckPin(modulator, *stuck)


def true_error_pct(own_error_pct, code):
    return 100 * ((1 + own_error_pct / 100) * (1 + houla.trim_gain(code)) - 1)


# ESTIMATOR
@pytest.mark.parametrize("own", [0.6, -0.9])
def test_gain_estimate_known_answer(own):
    for code in (0, 8, 15):
        found = procedure.gain_error_pct(part(own), code)
        assert found == pytest.approx(true_error_pct(own, code), abs=0.08)


def test_estimate_waits_before_it_averages():
    assert procedure.WAIT_SAMPLES == 64 and procedure.AVERAGE_CODES == 1024


def test_triangle_mean_known_answers():
    # weights 1 2 3 3 2 1 over 12
    assert procedure.triangle_mean([1, 0, 0, 0, 0, 0]) == pytest.approx(1 / 12)
    assert procedure.triangle_mean([0, 0, 1, 0, 0, 0]) == pytest.approx(3 / 12)
    assert procedure.triangle_mean([0, 0, 0, 0, 0, -1]) == pytest.approx(-1 / 12)
    assert procedure.triangle_mean([0.5] * 1024) == pytest.approx(0.5)
    assert procedure.triangle_mean(np.arange(1024)) == pytest.approx(511.5)


@pytest.mark.parametrize("values", [[], [1.0], [0.5, float("nan"), 0.5], [[0.5, 0.5], [0.5, 0.5]]])
def test_triangle_mean_refuses_a_garbled_record(values):
    with pytest.raises(ValueError):
        procedure.triangle_mean(values)


class ShortPart(procedure.ModelPart):
    def convert(self, fraction, count):
        return super().convert(fraction, count)[:-1]


def test_estimate_refuses_a_short_record():
    with pytest.raises(ValueError):
        procedure.gain_error_pct(ShortPart(houla.Modulator(houla.ideal_blocks())), 8)


@pytest.mark.parametrize("own, code", [(-1.0, 13), (1.2, 2), (-0.45, 10), (0.45, 5), (0.05, 7), (-0.05, 8)])
def test_nearest_code(own, code):
    assert procedure.nearest_code(own) == code


# GOOD PARTS
@pytest.mark.parametrize("own", [0.0, -1.0, 1.2, 0.35])
def test_good_part_passes(own):
    result = procedure.trim(part(own))
    assert result.accepted, result.reason
    assert abs(result.span_pct - procedure.SPAN_PCT) < procedure.SPAN_TOLERANCE_PCT
    # half a step plus the estimator's scatter
    assert abs(true_error_pct(own, result.code)) <= 0.16
    assert abs(result.error_trimmed_pct) <= procedure.LIMIT_PCT


@pytest.mark.parametrize("own, code", [(0.15, 7), (-0.45, 10), (-1.05, 13), (0.75, 4)])
def test_trim_picks_the_code_of_the_own_error(own, code):
    # each own error lies 0.05 % below a tie, so a reading that keeps code 8's +0.1 % picks the next code down
    result = procedure.trim(part(own))
    assert result.accepted, result.reason
    assert result.code == code


@pytest.mark.parametrize("own, accepted", [(1.70, True), (1.85, False), (-1.65, True), (-1.80, False)])
def test_trim_limit_at_the_ends_of_the_range(own, accepted):
    # at code 0 the part reads +0.17 % and +0.32 %, at code 15 -0.18 % and -0.33 %
    result = procedure.trim(part(own))
    assert result.code == (0 if own > 0 else 15)
    assert result.accepted == accepted, result.reason
    if not accepted:
        assert "trimmed gain error" in result.reason


@pytest.mark.parametrize("own", [-2.0, 2.3])
def test_good_part_outside_the_trim_range_is_rejected(own):
    result = procedure.trim(part(own))
    assert not result.accepted
    assert "trimmed gain error" in result.reason


def test_span_does_not_depend_on_the_state_before_the_trim():
    # plain means of 1024 codes scatter the span by about 0.03 % over these starting states
    rng = np.random.default_rng(21)
    spans = []
    for repeat in range(60):
        converted = part(0.3, seed=100 + repeat)
        count = int(rng.integers(200))
        if count:
            converted.convert(rng.uniform(-procedure.TRIM_INPUT, procedure.TRIM_INPUT), count)
        result = procedure.trim(converted)
        assert result.accepted, result.reason
        spans.append(result.span_pct)
    assert np.std(spans) < 0.005
    assert np.max(np.abs(np.array(spans) - procedure.SPAN_PCT)) < 0.02


# STUCK PINS
@pytest.mark.parametrize("pin", range(4))
@pytest.mark.parametrize("level", [0, 1])
def test_stuck_pin_is_rejected(pin, level):
    result = procedure.trim(part(-0.5, stuck=(pin, level)))
    assert not result.accepted
    assert "span" in result.reason
    assert result.span_pct == pytest.approx(procedure.SPAN_PCT - 0.2 * 2 ** pin, abs=0.02)


def test_stuck_pin_case_of_the_second_review():
    # TRIM[3] low and -0.5 % of its own: code 8 reads code 0, and the old check let it ship at -0.6 %
    result = procedure.trim(part(-0.5, stuck=(3, 0)))
    assert not result.accepted
    assert result.error_untrimmed_pct == pytest.approx(-2.0, abs=0.1)
