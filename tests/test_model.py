import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import houla  # noqa: E402

SAMPLES = 65536
BIN = 51


def drawn_ntf():
    """NTF of the loop with c = 15/32: double zero at DC, poles at |z| = 0.25."""
    return np.array([1.0, 1.0]), np.roots([1.0, -1 / 16, 1 / 16]), 1.0


def mean_level(blocks, volts, count=16384, code=houla.UNTRIMMED_CODE):
    modulator = houla.Modulator(blocks, trim_code=code, noise=False)
    return houla.levels_of(modulator.run(np.full(count + 64, volts))[64:]).mean()


# IDEAL LOOP
def test_ideal_sqnr_matches_delta_sigma_toolbox():
    from pydsm import delsig
    signal = houla.sine(SAMPLES, BIN, 0.5)
    ours = houla.sndr_db(houla.levels_of(houla.Modulator(houla.ideal_blocks(), noise=False).run(signal)), BIN)
    # the toolbox's 5-level quantizer gives -4 to 4, so its full scale is 4
    toolbox, *_ = delsig.simulateDSM(4 * signal, drawn_ntf(), nlev=5)
    theirs = houla.sndr_db(toolbox / 4, BIN)
    assert 83 < theirs < 87
    assert ours == pytest.approx(theirs, abs=1.0)


@pytest.mark.parametrize("fraction", [0.3, -0.3, 0.7])
def test_dc_mean_follows_input_and_trim_gain(fraction):
    blocks = houla.ideal_blocks()
    for code in (0, 8, 15):
        expected = fraction * (1 + houla.trim_gain(code))
        assert mean_level(blocks, fraction, code=code) == pytest.approx(expected, abs=2e-4)


def test_input_capacitor_sets_gain_once():
    # Cin1 one percent large reads one percent of gain, not two and not minus one
    blocks = houla.ideal_blocks()
    blocks["caps_f"]["cin1"] *= 1.01
    ratio = mean_level(blocks, 0.5) / mean_level(houla.ideal_blocks(), 0.5)
    assert ratio == pytest.approx(1.01, abs=5e-4)


def test_dac_capacitor_lowers_gain():
    blocks = houla.ideal_blocks()
    blocks["caps_f"]["cdac1"] *= 1.01
    ratio = mean_level(blocks, 0.5) / mean_level(houla.ideal_blocks(), 0.5)
    assert ratio == pytest.approx(1 / 1.01, abs=5e-4)


def test_low_loop_gain_lowers_gain_by_its_inverse():
    blocks = houla.ideal_blocks()
    blocks["ota_loop_gain_int1"] = 500.0
    blocks["ota_loop_gain_int2"] = 500.0
    ratio = mean_level(blocks, 0.5) / mean_level(houla.ideal_blocks(), 0.5)
    assert 1 - 2.5 / 500 < ratio < 1


def one_sample_from(blocks, x1, x2):
    """Integrator outputs after one sample with no input and the DAC at zero, from a set state."""
    modulator = houla.Modulator(blocks, noise=False)
    modulator.state = (x1, x2, x2, 2, 0.0)
    modulator.run([0.0])
    return modulator.state[0], modulator.state[1]


def test_finite_loop_gain_leaks_each_integrator():
    # T0 = 500: integrator 1 keeps 1 - (31/61)/500 of its charge, integrator 2 1 - (6/14)/500
    blocks = houla.ideal_blocks()
    blocks["ota_loop_gain_int1"] = 500.0
    blocks["ota_loop_gain_int2"] = 500.0
    x1, _ = one_sample_from(blocks, 0.1, 0.0)
    assert x1 / 0.1 == pytest.approx(0.9990, abs=5e-5)
    _, x2 = one_sample_from(blocks, 0.0, 0.1)
    assert x2 / 0.1 == pytest.approx(0.99914, abs=5e-6)
    # and none with the ideal loop
    assert one_sample_from(houla.ideal_blocks(), 0.1, 0.1) == pytest.approx((0.1, 0.1 + 0.1 / 2), rel=1e-9)


# COMPARATORS
def first_code(blocks, volts):
    """From reset, x2 after the first sample is a quarter of the input (Cin1/Cf1 and C2s/Cf2 are 1/2)."""
    return int(houla.Modulator(blocks, noise=False).run([volts])[0])


def test_first_sample_reaches_a_quarter_of_the_input():
    blocks = houla.ideal_blocks()
    assert [first_code(blocks, v) for v in (-0.8, -0.3, -0.2, 0.2, 0.3, 0.8)] == [0, 1, 2, 2, 3, 4]


def test_comparator_offset_moves_its_trip_point_by_its_sign():
    # comparator 2 trips at 62.5 + 20 mV and comparator 1 at -62.5 - 20 mV, so x2 = +-75 mV stays at code 2
    blocks = houla.ideal_blocks()
    blocks["comparator_offsets_v"] = [0.0, -0.02, 0.02, 0.0]
    assert first_code(blocks, 0.3) == 2
    assert first_code(blocks, -0.3) == 2
    # and the other way round, both trip early
    blocks["comparator_offsets_v"] = [0.0, 0.02, -0.02, 0.0]
    assert first_code(blocks, 0.2) == 3
    assert first_code(blocks, -0.2) == 1


# SETTLING
def test_settling_partial_in_the_linear_range():
    # 1 MHz gives tau = 159 ns against a 293 ns phase, so 15.9 % of the step is still missing
    tau = 1 / (2 * math.pi * 1e6)
    assert houla.settled(0.0, 0.01, 1e6, 1e9) == pytest.approx(0.01 * (1 - math.exp(-houla.PHASE_TIME / tau)),
                                                                rel=1e-9)
    assert houla.settled(0.0, 0.01, 1e6, 1e9) == pytest.approx(0.00841, abs=1e-5)
    assert houla.settled(0.2, 0.19, 1e6, 1e9) == pytest.approx(0.19 + 0.01 * math.exp(-houla.PHASE_TIME / tau),
                                                                rel=1e-9)


def test_settling_slews_then_settles():
    # 1 V at 5 V/us: slews for 1 V / slew - tau = 41 ns, then settles linearly from 0.796 V short
    tau = 1 / (2 * math.pi * 1e6)
    slewing = 1.0 / 5e6 - tau
    expected = 1.0 - 5e6 * tau * math.exp(-(houla.PHASE_TIME - slewing) / tau)
    assert houla.settled(0.0, 1.0, 1e6, 5e6) == pytest.approx(expected, rel=1e-9)
    assert houla.settled(0.0, 1.0, 1e6, 5e6) == pytest.approx(0.837, abs=1e-3)
    assert houla.settled(0.0, -1.0, 1e6, 5e6) == pytest.approx(-expected, rel=1e-9)


def test_settling_linear_and_slewing():
    tau = 1 / (2 * math.pi * 20e6)
    small = houla.settled(0.0, 0.01, 20e6, 1e9)
    assert 0.01 - small == pytest.approx(0.01 * math.exp(-houla.PHASE_TIME / tau), rel=1e-6)
    # 1 V at 2 V/us slews for 500 ns, longer than the phase
    assert houla.settled(0.0, 1.0, 20e6, 2e6) == pytest.approx(2e6 * houla.PHASE_TIME, rel=1e-9)
    assert houla.settled(0.0, -1.0, 20e6, 2e6) == pytest.approx(-2e6 * houla.PHASE_TIME, rel=1e-9)


# NOISE
def test_sampled_noise_known_answer():
    blocks = houla.check_blocks(houla.ideal_blocks(temp_c=85.0))
    cin1, cdac1 = 15 * houla.UNIT_CAP, 16 * houla.UNIT_CAP
    kt = houla.BOLTZMANN * 358.15
    assert houla.sampled_noise_v2(blocks) == pytest.approx(4 * kt * (cin1 + cdac1) / cin1 ** 2, rel=1e-9)
    # in band at OSR 64, the budget's 6.4e-10 V2
    assert houla.sampled_noise_v2(blocks) / houla.OSR == pytest.approx(6.4e-10, rel=0.03)
    blocks["ota_noise_inband_v2"] = 1e-10
    added = houla.sampled_noise_v2(blocks) - 4 * kt * (cin1 + cdac1) / cin1 ** 2
    assert added == pytest.approx(1e-10 * houla.OSR * ((cin1 + cdac1) / cin1) ** 2, rel=1e-9)


def test_white_ota_noise_over_the_noise_bandwidth():
    # a single pole at the unity-gain frequency has a noise bandwidth of pi/2 times that frequency
    blocks = houla.check_blocks(houla.ideal_blocks(temp_c=85.0))
    sampling = houla.sampled_noise_v2(blocks)
    blocks["ota_noise_white_v2_per_hz"] = 4e-16
    blocks["ota_unity_int1_hz"] = 10e6
    added = houla.sampled_noise_v2(blocks) - sampling
    assert added == pytest.approx(4e-16 * math.pi / 2 * 10e6 * (31 / 15) ** 2, rel=1e-9)


# SNDR ROUTINE
@pytest.mark.parametrize("sigma", [1e-3, 1e-4])
def test_sndr_of_sine_in_known_noise(sigma):
    rng = np.random.default_rng(3)
    values = houla.sine(SAMPLES, BIN, 0.5) + rng.normal(0.0, sigma, SAMPLES)
    expected = 10 * math.log10((0.5 ** 2 / 2) / (sigma ** 2 / houla.OSR))
    assert houla.sndr_db(values, BIN) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_only_the_band():
    # noise above the band is left out: the same noise at 2 x fs / (2 OSR) and up changes nothing
    rng = np.random.default_rng(4)
    base = houla.sine(SAMPLES, BIN, 0.5) + rng.normal(0.0, 1e-3, SAMPLES)
    spectrum = np.fft.rfft(rng.normal(0.0, 1e-2, SAMPLES))
    spectrum[:SAMPLES // houla.OSR] = 0
    outside = np.fft.irfft(spectrum, SAMPLES)
    assert houla.sndr_db(base + outside, BIN) == pytest.approx(houla.sndr_db(base, BIN), abs=0.3)


def test_sndr_sees_a_harmonic():
    values = houla.sine(SAMPLES, BIN, 0.5) + houla.sine(SAMPLES, 3 * BIN, 0.5e-3)
    assert houla.sndr_db(values, BIN) == pytest.approx(60.0, abs=0.2)


def test_sndr_refuses_a_bin_outside_the_band():
    with pytest.raises(ValueError):
        houla.sndr_db(houla.sine(SAMPLES, 600, 0.5), 600)


# BLOCK FIGURES
@pytest.mark.parametrize("key", ["ota_loop_gain_int1", "thresholds_v", "dac_levels_v", "caps_f", "vref_v"])
def test_missing_block_figure_fails(key):
    blocks = houla.ideal_blocks()
    del blocks[key]
    with pytest.raises(houla.BlockError):
        houla.Modulator(blocks)


@pytest.mark.parametrize("change", [
    lambda b: b.update(ota_unity_int1_hz=float("nan")),
    lambda b: b.update(ota_slew_v_per_s="fast"),
    lambda b: b["comparator_offsets_v"].pop(),
    lambda b: b["dac_levels_v"][3].reverse(),
    lambda b: b["caps_f"].update(cf1=-1e-12),
    lambda b: b.update(thresholds_v=[0.1875, 0.0625, -0.0625, -0.1875]),
])
def test_garbled_block_figure_fails(change):
    blocks = copy.deepcopy(houla.ideal_blocks())
    change(blocks)
    with pytest.raises(houla.BlockError):
        houla.Modulator(blocks)


def test_trim_code_outside_range_fails():
    with pytest.raises(ValueError):
        houla.Modulator(houla.ideal_blocks(), trim_code=16)
