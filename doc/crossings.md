# Block benches at the crossings

The locked corners pair the slow process with high passives and low supply, and the fast process with
low passives and high supply. The specification's ranges also allow the crossings of those choices, so
the short block benches are run at four more corners with the same limits. Every crossing keeps the
locked bench levels (VREFP 1.4 V, VREFN 0.4 V, input common mode 0.9 V, IBIAS 10 uA).

| Corner | Devices | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_typical_rc | ss | 1.62 | -40 | typical |
| fast_hot_low_supply | ff | 1.62 | 85 | low |
| slow_devices_low_rc | ss | 1.8 | 27 | low |
| fast_devices_high_rc | ff | 1.8 | 27 | high |

The benches are the shortest of each block: stability (OTA loops, operating point, saturation margin
and tail current), settle, wake, string and comparator. Each row carries the limit and unit of the
specification's row of the same name.

## Run

All figures below come from one run of `make crossings` (`signoff run -j 3 signoff/crossings.toml`)
on 2026-12-22. The OTA is its extracted layout (Magic, capacitance only, from `layout/ota.tcl`), and
every other block is its schematic. The run took 2 min 32 s on three cores and 412 s of CPU time. Its
last line was "SIGNOFF OPEN crossings (not signed off): 1 passed; open: spec", with 13 of 15 rows met.

## Results

A value in bold misses its limit.

| Row | Limit | Unit | slow_cold_typical_rc | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
|---|---|---|---|---|---|---|
| settling | at most 0.1 | % | 0.00071 | 0.00029 | 0.0044 | 0.00023 |
| pm_int1 | at least 55 | deg | 84.4 | 71.7 | 74.9 | 81.7 |
| pm_int2 | at least 55 | deg | 92.2 | 82.3 | 85.3 | 94.8 |
| pm_cmfb | at least 45 | deg | 78.9 | 75.5 | 76.4 | 79.8 |
| ota_sat_margin | at least 50 | mV | 166.5 | 220.7 | 173.8 | 215.1 |
| ota_tail_current | 15 to 25 | uA | 18.57 | 20.10 | 19.73 | 20.19 |
| settle_step_int1 | -510 to -490 | mV | -499.9 | -499.7 | -499.9 | -499.9 |
| settle_step_int2 | -255 to -245 | mV | -246.5 | -246.8 | -246.2 | -247.7 |
| wakeup | at most 6.25 | us | 3.31 | 3.20 | 3.33 | 3.23 |
| string_levels | at most 100 | ppm | 17.3 | 2.9 | 15.6 | 5.1 |
| string_half_levels | at most 100 | ppm | 17.3 | 4.1 | 15.7 | 5.5 |
| string_tap_tau | at most 10 | ns | 9.34 | 7.33 | 7.35 | **11.61** |
| string_cut | at most 20 | ohm | 17.4 | 14.4 | 16.2 | 12.0 |
| comparator_decide | at most 20 | ns | 0.77 | 0.48 | 0.63 | 0.42 |
| comparator_kickback | at most 5 | mV | **13.7** | **18.1** | **15.4** | **17.4** |

At the locked corners string_cut is judged at slow_cold alone. Here it runs at every crossing. The
smallest saturation margin is the tail device's at every crossing.

An earlier run of the same configuration with the OTA's schematic, before the OTA was drawn, met the
same 13 rows. The extracted OTA moved the x2 step from about -249.6 mV to -246.2 to -247.7 mV, the
integrator 1 phase margin at fast_hot_low_supply from 74.7 to 71.7 deg, and wake-up from 2.4 to 2.9 us
to 3.2 to 3.3 us.

## Misses

Both misses are the ones already open at the locked corners.

- string_tap_tau misses at fast_devices_high_rc (11.6 ns). The time constant follows the resistor
  and capacitor corner and hardly moves with the devices. With low passives ss and ff devices both
  read 7.3 ns, typical passives give 9.3 ns, and high passives give 11.6 ns with ff devices at 27 C.
  The string bench at the locked slow corners, also with high passives, gave 11.8 and 12.6 ns with ss
  devices (Design notes, N5, schematic). The main string's resistance at the +-t/2 taps and the poly
  capacitance of the strings set it, so faster switches will not close it. A lower string resistance
  (about 60 % more string current) or less poly area on the strings would.
- comparator_kickback misses at every crossing (13.7 to 18.1 mV). It is the channel charge of the
  input pairs as the tail turns on (Design notes, N4), largest with fast devices. An isolating stage
  ahead of the input pairs is the proposed fix.

## Not run

- The whole-macro benches (convert, agree, power and powerdown) and the model rows were not run at
  the crossings.
- No mismatch samples were drawn. Every figure is the nominal device.
