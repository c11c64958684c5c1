# HOULA datasheet

HOULA is a second-order switched-capacitor delta-sigma modulator for the sensor ADC of a low-power
microcontroller, on SKY130 at 1.8 V. It converts a differential input of +-1.0 V full scale into a
5-level code at 1.28 MHz, for a 10 kHz band at an oversampling ratio of 64. One OTA serves both
integrators by time-sharing, four StrongARM comparators form the flash quantizer, and one
res_high_po string across the reference gives the DAC levels, the comparator thresholds and sixteen
gain-trim taps. A decimation filter is not part of the macro.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | differential input, +-1.0 V full scale, 0.9 V common mode, driven through 1 kOhm |
| REFP, REFN | analog in | reference, 1.4 V and 0.4 V (1.0 V differential) |
| IBIAS | analog in | 10 uA bias current sunk by the macro, opened in power-down |
| CLK | digital in | 10.24 MHz clock |
| PD | digital in | high for power-down, asynchronous assertion |
| TRIM[3:0] | digital in | static gain-trim code, 8 untrimmed |
| CODE[2:0] | digital out | number of comparators high, 0 to 4 (2 is zero) |
| VALID | digital out | high for one clock with every new code |
| READY | digital out | high from the first valid code after power-down release |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 10.24 MHz, both edges used |
| Sample rate | 1.28 MHz (clock divided by 8) |
| Reference | 1.0 V differential, 0.9 V common mode |
| Input | +-1.0 V differential full scale, stable for DC inputs up to 0.95 of full scale (ideal loop) |

## Operation

The output code v is one of -1, -1/2, 0, 1/2 and 1 of full scale (CODE 0 to 4). Its mean follows the
input, and the in-band quantization noise is shaped by (1 - z^-1)^2 with poles at |z| = 0.25. The
decimation filter follows the macro.

Gain is quoted as the slope of the code mean against the input, and gain error as that slope less
one in percent of full scale. The offset is not trimmed.

## Power-down to first valid code

1. PD falls. The control synchronizes it to CLK and starts the phase divider at slot 0.
2. The bias mirror, OTA and string start. RST holds both integrators at their reset value for 48
   clocks (4.69 us), while the phases, the SC common-mode feedback and the input sampling already run.
3. RST is released at a sample boundary. The first valid code follows one sample later, and READY rises
   with it. VALID pulses once per sample from then on.

PD asserted at any time returns every output to its power-down state at once. With the clock held,
the macro then draws only leakage.

## Gain trim

Code k of TRIM[3:0] scales the gain by 1 + g_k, with g_k = -1.5 % + 0.2 % k. The production
procedure (see Gain trim procedure) checks the trim pins by the 3.0 % span between
codes 0 and 15, estimates the gain at code 8 from 1024-code means at +-80 % of full scale after 64
settling samples, picks the nearest code, and rejects a part whose remeasured error exceeds 0.25 %.

## Performance

The table below is written by doc/plots/table.py from the values of the sign-off run that it names.

<!-- TABLE -->
<!-- END TABLE -->

## Plots

<!-- PLOTS -->
