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
on 2026-12-23 at commit b9adb80, with the balanced OTA loads (Design notes, N32), the wider reset
switches of integrator 2 (N30) and the larger comparator latch pair (N34). The OTA is its extracted
layout (Magic, capacitance only, from `layout/ota.tcl`), and every other block is its schematic. The
run took 291 s on three cores and 808 s of CPU time. Its last line was "SIGNOFF PASS crossings: 2
passed", with all 15 rows met. The settle bench now compares x at 250 ns with the settled value of a
held phase (N25), so its settling figures are larger than in earlier runs.

## Results

A value in bold misses its limit.

| Row | Limit | Unit | slow_cold_typical_rc | fast_hot_low_supply | slow_devices_low_rc | fast_devices_high_rc |
|---|---|---|---|---|---|---|
| settling | at most 0.1 | % | 0.0175 | 0.0065 | 0.0064 | 0.0029 |
| pm_int1 | at least 55 | deg | 81.3 | 68.5 | 71.7 | 78.9 |
| pm_int2 | at least 55 | deg | 88.1 | 78.3 | 81.4 | 90.9 |
| pm_cmfb | at least 45 | deg | 77.5 | 72.5 | 73.4 | 78.2 |
| ota_sat_margin | at least 50 | mV | 166.5 | 220.7 | 173.8 | 215.1 |
| ota_tail_current | 15 to 25 | uA | 18.57 | 20.10 | 19.73 | 20.19 |
| settle_step_int1 | -510 to -490 | mV | -499.9 | -500.4 | -500.6 | -500.9 |
| settle_step_int2 | -255 to -245 | mV | -249.1 | -249.3 | -249.3 | -249.6 |
| wakeup | at most 6.25 | us | 3.38 | 3.27 | 3.40 | 3.31 |
| string_levels | at most 100 | ppm | 10.4 | 3.1 | 9.4 | 3.1 |
| string_half_levels | at most 100 | ppm | 11.0 | 3.3 | 10.0 | 3.9 |
| string_tap_tau | at most 10 | ns | 7.09 | 5.52 | 5.55 | 8.54 |
| string_cut | at most 20 | ohm | 17.4 | 14.4 | 16.2 | 12.0 |
| comparator_decide | at most 20 | ns | 1.53 | 0.85 | 1.20 | 0.74 |
| comparator_kickback | at most 5 | mV | 0.64 | 1.55 | 0.87 | 1.46 |

At the locked corners string_cut is judged at slow_cold alone. Here it runs at every crossing. The
smallest saturation margin is the tail device's at every crossing.

Two earlier runs of the same configuration met 13 rows and missed comparator_kickback at every
crossing (13.7 to 18.1 mV), the first with the OTA's schematic and the second with its extracted
layout. The extracted OTA moved the x2 step from about -249.6 mV to -246.2 to -247.7 mV, the
integrator 1 phase margin at fast_hot_low_supply from 74.7 to 71.7 deg, and wake-up from 2.4 to 2.9 us
to 3.2 to 3.3 us. The comparator's hold capacitors then added load on the OTA outputs, and that
margin fell to 70.1 deg.

## Earlier misses

The run before, with three strips a unit, missed string_tap_tau at fast_devices_high_rc (11.63 ns). The
time constant follows the resistor and capacitor corner and hardly moves with the devices, so five
strips a unit, with a lower resistance at the +-t/2 taps, closed it (Design notes, N5).

## Not run

- The whole-macro benches (convert, agree, power and powerdown) and the model rows were not run at
  the crossings.
- No mismatch samples were drawn. Every figure is the nominal device.
