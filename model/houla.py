"""Behavioural model of the HOULA modulator, fed by block simulations at one corner and seed."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 1.28e6
OSR = 64
PHASE_TIME = 6 * 48.828125e-9  # closed-loop part of each phase, slots 1 to 6
TRIM_CODES = 16
UNTRIMMED_CODE = 8
CAPACITORS = ("cin1", "cdac1", "cf1", "c2s", "c2d", "cf2")
UNIT_CAP = 67e-15
DRAWN_UNITS = {"cin1": 15, "cdac1": 16, "cf1": 30, "c2s": 4, "c2d": 2, "cf2": 8}
T0 = 15.0 / 16.0


class BlockError(ValueError):
    """A block figure is missing, garbled or out of any sensible range."""


def trim_gain(code):
    """Gain step of a trim code, -1.5 % to +1.5 % in 0.2 % steps."""
    return -0.015 + 0.002 * code


def ideal_blocks(vref=1.0, temp_c=27.0):
    """Block figures of the loop as drawn, with no error of any block."""
    levels = []
    for code in range(TRIM_CODES):
        t = T0 / (1.0 + trim_gain(code))
        levels.append([vref * t * (j - 2) / 2 for j in range(5)])
    return {
        "ota_loop_gain_int1": 1e12,
        "ota_loop_gain_int2": 1e12,
        "ota_unity_int1_hz": 1e12,
        "ota_unity_int2_hz": 1e12,
        "ota_slew_v_per_s": 1e15,
        "ota_noise_white_v2_per_hz": 0.0,
        "ota_noise_inband_v2": 0.0,
        "comparator_offsets_v": [0.0] * 4,
        "thresholds_v": [vref * x for x in (-0.1875, -0.0625, 0.0625, 0.1875)],
        "dac_levels_v": levels,
        "vref_v": vref,
        "caps_f": {name: DRAWN_UNITS[name] * UNIT_CAP for name in CAPACITORS},
        "temp_c": temp_c,
    }


def _number(blocks, key, low, high):
    if key not in blocks:
        raise BlockError(f"block figure {key} is missing")
    value = blocks[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"block figure {key} is not a number: {value!r}")
    if not low <= value <= high:
        raise BlockError(f"block figure {key} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def _numbers(values, key, count, low, high):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise BlockError(f"block figure {key} must hold {count} numbers")
    return [_number({key: v}, key, low, high) for v in values]


def check_blocks(blocks):
    """The block figures as floats, or BlockError for a missing or garbled one."""
    vref = _number(blocks, "vref_v", 0.5, 1.5)
    checked = {"vref_v": vref, "temp_c": _number(blocks, "temp_c", -60.0, 150.0)}
    for key in ("ota_loop_gain_int1", "ota_loop_gain_int2"):
        checked[key] = _number(blocks, key, 10.0, 1e13)
    for key in ("ota_unity_int1_hz", "ota_unity_int2_hz"):
        checked[key] = _number(blocks, key, 1e5, 1e13)
    checked["ota_slew_v_per_s"] = _number(blocks, "ota_slew_v_per_s", 1e5, 1e16)
    checked["ota_noise_white_v2_per_hz"] = _number(blocks, "ota_noise_white_v2_per_hz", 0.0, 1e-10)
    checked["ota_noise_inband_v2"] = _number(blocks, "ota_noise_inband_v2", 0.0, 1e-3)
    checked["comparator_offsets_v"] = _numbers(blocks.get("comparator_offsets_v"), "comparator_offsets_v",
                                               4, -0.2, 0.2)
    thresholds = _numbers(blocks.get("thresholds_v"), "thresholds_v", 4, -vref, vref)
    if sorted(thresholds) != thresholds:
        raise BlockError("thresholds_v must rise from cmp[0] to cmp[3]")
    checked["thresholds_v"] = thresholds
    levels = blocks.get("dac_levels_v")
    if not isinstance(levels, (list, tuple)) or len(levels) != TRIM_CODES:
        raise BlockError(f"dac_levels_v must hold {TRIM_CODES} trim codes")
    checked["dac_levels_v"] = [_numbers(row, "dac_levels_v", 5, -1.5 * vref, 1.5 * vref) for row in levels]
    for row in checked["dac_levels_v"]:
        if sorted(row) != row:
            raise BlockError("dac_levels_v must rise with the SEL bit")
    caps = blocks.get("caps_f")
    if not isinstance(caps, dict):
        raise BlockError("caps_f is missing")
    checked["caps_f"] = {name: _number(caps, name, 1e-15, 1e-10) for name in CAPACITORS}
    return checked


def sampled_noise_v2(blocks):
    """Input-referred noise variance of one sample, differential (V^2).

    kT/C counts both sides and both phases of Cin1 and Cdac1. The OTA part is an estimate from .noise,
    because ngspice's devices are silent in transient: the white density is sampled over the noise
    bandwidth of the closed loop, and the in-band integral is spread as white noise over the Nyquist
    band, so that its in-band power is kept.
    """
    caps = blocks["caps_f"]
    kelvin = blocks["temp_c"] + 273.15
    sampling = 4 * BOLTZMANN * kelvin * (caps["cin1"] + caps["cdac1"]) / caps["cin1"] ** 2
    to_input = (caps["cin1"] + caps["cdac1"]) / caps["cin1"]
    white = blocks["ota_noise_white_v2_per_hz"] * math.pi / 2 * blocks["ota_unity_int1_hz"]
    inband = blocks["ota_noise_inband_v2"] * OSR
    return sampling + (white + inband) * to_input ** 2


def settled(start, target, unity_hz, slew):
    """OTA output at the end of a phase: single pole with slew limiting."""
    tau = 1.0 / (2 * math.pi * unity_hz)
    step = target - start
    if abs(step) <= slew * tau:
        return target - step * math.exp(-PHASE_TIME / tau)
    slewing = abs(step) / slew - tau
    if slewing >= PHASE_TIME:
        return start + math.copysign(slew * PHASE_TIME, step)
    return target - math.copysign(slew * tau, step) * math.exp(-(PHASE_TIME - slewing) / tau)


class Modulator:
    """The loop's difference equations with the drawn capacitors and the block figures.

    Phase A: x1 += (Cin1 u[n-1] - Cdac1 d[n-1]) / Cf1
    Phase B: x2 += (C2s x1 - C2d d[n-1]) / Cf2, then v[n] from the comparators on x2
    A finite loop gain T0 makes each integrator leak by its sampling capacitors over Cf and T0, and
    take 1 - 1/T0 of each charge packet. Every phase starts from the other integrator's output.
    """

    def __init__(self, blocks, trim_code=UNTRIMMED_CODE, seed=1, noise=True):
        self.blocks = check_blocks(blocks)
        self.noise_sigma = math.sqrt(sampled_noise_v2(self.blocks)) if noise else 0.0
        self.rng = np.random.default_rng(seed)
        self.state = None
        self.set_trim(trim_code)

    def set_trim(self, code):
        if not 0 <= code < TRIM_CODES:
            raise ValueError(f"trim code {code} is outside 0 to 15")
        self.trim_code = code

    def reset(self):
        self.state = None

    def run(self, inputs):
        """Codes 0 to 4 for differential inputs (V), one per sample, from reset or where the last run ended.

        From reset the integrators start at zero with the DAC at its zero level, and the first phase A
        integrates the input taken in the last phase B of reset.
        """
        b = self.blocks
        caps = b["caps_f"]
        cin1, cdac1, cf1 = caps["cin1"], caps["cdac1"], caps["cf1"]
        c2s, c2d, cf2 = caps["c2s"], caps["c2d"], caps["cf2"]
        loop1, loop2 = b["ota_loop_gain_int1"], b["ota_loop_gain_int2"]
        take1, take2 = 1 - 1 / loop1, 1 - 1 / loop2
        keep1 = 1 - (cin1 + cdac1) / (cin1 + cdac1 + cf1) / loop1
        keep2 = 1 - (c2s + c2d) / (c2s + c2d + cf2) / loop2
        unity1, unity2, slew = b["ota_unity_int1_hz"], b["ota_unity_int2_hz"], b["ota_slew_v_per_s"]
        levels = b["dac_levels_v"][self.trim_code]
        trips = [th + off for th, off in zip(b["thresholds_v"], b["comparator_offsets_v"])]

        inputs = np.asarray(inputs, dtype=float)
        if self.noise_sigma:
            inputs = inputs + self.rng.normal(0.0, self.noise_sigma, len(inputs))
        sampled = inputs.tolist()
        if self.state is None:
            x1, x2, out, code, held = 0.0, 0.0, 0.0, 2, sampled[0]
        else:
            x1, x2, out, code, held = self.state

        codes = np.empty(len(sampled), dtype=np.int8)
        for n, u in enumerate(sampled):
            level = levels[code]

            target = x1 * keep1 + take1 * (cin1 * held - cdac1 * level) / cf1
            out = x1 = settled(out, target, unity1, slew)

            target = x2 * keep2 + take2 * (c2s * x1 - c2d * level) / cf2
            out = x2 = settled(out, target, unity2, slew)

            code = (x2 > trips[0]) + (x2 > trips[1]) + (x2 > trips[2]) + (x2 > trips[3])
            codes[n] = code
            held = u
        self.state = (x1, x2, out, code, held)
        return codes


def levels_of(codes):
    """Codes 0 to 4 as output levels -1 to 1 of full scale."""
    return (np.asarray(codes, dtype=float) - 2) / 2


def sndr_db(values, signal_bin, osr=OSR):
    """SNDR of a coherent sine in output levels, in the band up to fs / (2 osr), Hann window.

    The sine takes its bin and two on each side. The noise is the mean power of the other in-band
    bins above DC times the count of in-band bins.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    band = count // (2 * osr)
    if count < 1024 or not 4 < signal_bin < band - 3:
        raise ValueError(f"bin {signal_bin} of {count} samples is not inside the band")
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(window * (values - values.mean()))) ** 2
    signal = power[signal_bin - 2:signal_bin + 3].sum()
    noise_bins = [k for k in range(3, band + 1) if abs(k - signal_bin) > 2]
    noise = power[noise_bins].mean() * band
    return 10 * math.log10(signal / noise)


def sine(count, signal_bin, amplitude):
    return amplitude * np.sin(2 * math.pi * signal_bin * np.arange(count) / count)
