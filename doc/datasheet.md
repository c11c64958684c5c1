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
| REFP, REFN | analog in | reference, 1.4 V and 0.4 V (1.0 V differential), 103.6 uA into the string at tt (power bench, extracted string, CI run of 379cad8) |
| IBIAS | analog in | 10 uA bias current sunk by the macro, opened in power-down |
| CLK | digital in | 10.24 MHz clock |
| PD | digital in | high for power-down, asynchronous assertion; must be high from power-up until VDD and CLK are good, or the control may hold all four phases high for a slot and flag codes valid without a wake sequence |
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
codes 0 and 15, read from triangle-weighted 1024-code means, estimates the gain at code 8 from plain
1024-code means at +-80 % of full scale after 64 settling samples, picks the nearest code, and
rejects a part whose remeasured error exceeds 0.25 %. On the model the span of a good part reads
within 0.008 % of 3.0 % whatever the part converted before its trim, and the smallest stuck pin
takes 0.2 % off it (model bench in the CI run of 5f7ab7c and runs outside CI, Gain trim procedure).

## Layout

The OTA core, the comparator and the reference string are drawn, and every row that holds one of
them simulates its extracted netlist with wiring capacitance (no wiring resistance). The macro
simulates the string from its extraction with couplings under 1 fF moved to ground on both nets.
The integrator network and the bias mirror are simulated as schematics. The blocks are not yet
assembled into one macro layout.

| Block | Area | Extracted wiring |
|---|---|---|
| OTA core with SC CMFB and sharing switches | 18,115 um2 | 1,817 fF |
| Comparator (four instances) | 3,355 um2 each | 314 fF each |
| String DAC with trim sub-strings, switches and power-down cut | 142,051 um2 | 9,773 fF |

Areas and wiring are the figures of each block's own `signoff run` (signoff/ota.toml,
signoff/comparator.toml, signoff/string_dac.toml) at this revision.

## Performance

The table below is written by doc/plots/table.py from the values of the sign-off run that it names.

<!-- TABLE -->
Every figure is the worst over the corners and samples of its row, from the CI run of 5f7ab7c.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| SNDR at -6 dBFS and 1 kHz, 10 kHz band (model, fixed-seed mismatch from transistor benches) | at least 72 dB | 76.46 | fast_hot sample 2 | model, block figures from transistors (OTA, comparators and string extracted) |
| SNDR stretch goal (model, fixed-seed mismatch) | at least 78 dB | 76.46 | fast_hot sample 2 | model, block figures from transistors (OTA, comparators and string extracted) |
| Gain error after the production trim, magnitude, % of full scale (model, fixed-seed mismatch) | at most 0.25 % | 0.05445 | slow_hot sample 1 | model, block figures from transistors (OTA, comparators and string extracted) |
| Gain error before trim, magnitude, % of full scale, stretch goal (model, fixed-seed mismatch) | at most 1 % | 0.4395 | fast_hot sample 2 | model, block figures from transistors (OTA, comparators and string extracted) |
| Model against transistors, mean of the first 128 codes from reset at 0 and +-50% of full scale, worst difference | at most 1 % FSR | 0.1953 | tt | model against transistors (OTA, comparators and string extracted) |
| Integrator settling error 250 ns after a full-scale step, worse of the two integrators (extracted OTA) | at most 0.1 % | 0.0152 | slow_hot | transistors, OTA, comparators and string extracted |
| OTA phase margin as integrator 1 (extracted OTA) | at least 55 deg | 67.92 | fast_hot | transistors, OTA and comparators extracted |
| OTA phase margin as integrator 2 (extracted OTA) | at least 55 deg | 78.38 | fast_hot | transistors, OTA and comparators extracted |
| Common-mode feedback loop phase margin, worse of the two integrator configurations | at least 45 deg | 72.15 | fast_hot | transistors, OTA and comparators extracted |
| Power-down release to bias current within 1% and OTA output common mode within 5 mV (transistors) | at most 6.25 us | 3.364 | fast_hot | transistors, OTA, comparators and string extracted |
| Active power, supply and reference together (transistors) | at most 600 uW | 418.8 | tt | transistors, OTA, comparators and string extracted |
| Power-down current, supply and reference together, clock held (transistors) | at most 2 uA | 1.203 | fast_hot | transistors, OTA, comparators and string extracted |
| Whole circuit from reset, mean of the first 128 codes against DC inputs of 0 and +-50% of full scale, worst magnitude (transistors) | at most 1 % FSR | 0.1953 | tt | transistors, OTA, comparators and string extracted |
| Whole circuit from power-down release through its wake sequence, mean of the first 128 valid codes at the trim points of +-80% of full scale (transistors) | at most 1 % FSR | 0.2344 | tt vin_frac=-0.8 | transistors, OTA, comparators and string extracted |
| Self-checking RTL testbench around the model of the analog core, failed checks | at most 0 | 0 | tt | RTL (Icarus) |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | tt | RTL (Icarus) |
| Worst setup or hold slack of the routed control logic, slow corner, 5% derate | at least 0 ns | 0.4311 | ss_100C_1v60 Liberty | routed netlist (OpenROAD) |
| Worst setup or hold slack of the routed control logic, fast corner, 5% derate | at least 0 ns | 0.1745 | ff_n40C_1v95 Liberty | routed netlist (OpenROAD) |
| Routing DRC and antenna violations of the routed control logic | at most 0 | 0 | tt | routed netlist (OpenROAD) |
| Worst DAC level against its ideal ratio over all 16 trim codes, ppm of full scale (extracted string) | at most 100 ppm | 9.902 | slow_hot | string extracted |
| Worst +-t/2 level against t/2 over all 16 trim codes, ppm of full scale (extracted string) | at most 100 ppm | 11.29 | slow_hot | string extracted |
| Largest DAC tap time constant with its switch and Cdac1 load (extracted string) | at most 10 ns | 8.817 | slow_hot | string extracted |
| Power-down cut switches of the string in total (extracted string) | at most 20 ohm | 17.47 | slow_cold | string extracted |
| Comparator decision after LATCH rises, 1 mV overdrive, worse sign (extracted comparator) | at most 20 ns | 9.537 | slow_cold | comparator extracted |
| Peak kickback on a signal input through 5 kOhm and 0.3 pF (extracted comparator) | at most 5 mV | 4.065 | fast_hot | comparator extracted |
| Smallest Vds - Vdsat over the OTA devices meant to be saturated, both integrator set-ups (extracted OTA, each margin from a copy of the device at its schematic size driven by the node voltages) | at least 50 mV | 166.5 | slow_cold | transistors, OTA and comparators extracted |
| OTA tail current at the operating point of the loop fixture, 20 uA by design; a dead point reads zero (extracted OTA, from a copy of the tail device driven by its node voltages) | 15 to 25 uA | 18.57 | slow_cold | transistors, OTA and comparators extracted |
| Integrator 1 step from reset for a full-scale input, -500 mV within 2 %, before the settling figure counts (extracted OTA) | -510 to -490 mV | -501.8 | fast_hot | transistors, OTA, comparators and string extracted |
| Integrator 2 step from reset for a full-scale input, -250 mV within 2 %, before the settling figure counts (extracted OTA) | -255 to -245 mV | -249.1 | slow_cold | transistors, OTA, comparators and string extracted |
| Integrator 1 state left by reset, magnitude, at the end of the first slot after RST opens (extracted OTA) | at most 1 mV | 0.00332 | slow_cold | transistors, OTA, comparators and string extracted |
| Integrator 2 state left by reset, magnitude, at the end of the first slot after RST opens (extracted OTA) | at most 1 mV | 0.03171 | fast_hot | transistors, OTA, comparators and string extracted |
| Integrator 1 state after its first phase from reset, full-scale input, -500 mV within 1 % (extracted OTA) | -505 to -495 mV | -501.8 | fast_hot | transistors, OTA, comparators and string extracted |
| Integrator 2 state after its first phase from reset, full-scale input, -250 mV within 1 % (extracted OTA) | -252.5 to -247.5 mV | -250.5 | fast_hot | transistors, OTA, comparators and string extracted |
| Integrator 1 state left by reset, magnitude, in every mismatch sample, OTA offset included (extracted OTA) | at most 1 mV | 0.0451 | tt sample 4 | transistors, OTA, comparators and string extracted |
| Integrator 2 state left by reset, magnitude, in every mismatch sample, OTA offset included (extracted OTA) | at most 1 mV | 0.2703 | tt sample 5 | transistors, OTA, comparators and string extracted |
| Offset of a comparator whose thresholds are set 20 mV apart through 5 kOhm with no capacitance, read by the binary search: kickback on the threshold pins shrinks it (extracted comparator) | 19.5 to 20.5 mV | 20.41 | fast_hot | comparator extracted |
| Comparator offset sigma, each of the four comparators (20 samples) | at most 10 mV | 7.443 | slow_hot, sigma of 20 samples | comparator extracted |
| Cin1/Cdac1 (p side) against the drawn 15/16, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 667 ppm | 218.2 | fast_hot, sigma of 30 samples | schematic |
| Cin1/Cdac1 (n side) against the drawn 15/16, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 667 ppm | 294.7 | fast_hot, sigma of 30 samples | schematic |
| Cin1/Cf1 (p side) against the drawn 1/2, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 3333 ppm | 210.2 | fast_hot, sigma of 30 samples | schematic |
| Cin1/Cf1 (n side) against the drawn 1/2, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 3333 ppm | 201.8 | fast_hot, sigma of 30 samples | schematic |
| C2d/Cf2 (p side) against the drawn 1/4, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 3333 ppm | 654.9 | fast_hot, sigma of 30 samples | schematic |
| C2d/Cf2 (n side) against the drawn 1/4, ppm, sigma over the samples (schematic, ac run on the unit arrays of the integrator network) | at most 3333 ppm | 742.8 | fast_hot, sigma of 30 samples | schematic |
| String level sigma, each of +-t and +-t/2 at every trim code (20 samples) | at most 100 ppm | 45.88 | slow_cold, sigma of 20 samples | string extracted |
| String +t/2 against t/2 sigma at every trim code (20 samples) | at most 100 ppm | 50.56 | slow_cold, sigma of 20 samples | string extracted |
| Trims that reject a good part, on the model with fixed-seed mismatch from the block benches: each sample is trimmed once from reset and 200 times more, each time with its own noise and from the state that a DC input drawn within +-80% of full scale leaves after 0 to 199 samples | at most 0 | 0 | tt sample 1 | model, block figures from transistors (OTA, comparators and string extracted) |
| Integrator 2 step from reset for a full-scale input on the extracted OTA against the same run on the OTA's schematic, relative difference (extracted and schematic OTA, comparators and string extracted, the rest schematic) | at most 0.5 % | 0.4122 | fast_hot | transistors, OTA, comparators and string extracted |
| Worst setup or hold slack of the routed control logic, slow corner at -40 C (ss_n40C_1v60), 5% derate | at least 0 ns | 0.2925 | ss_n40C_1v60 Liberty | routed netlist (OpenROAD) |
<!-- END TABLE -->

Every row is met, and the pending list is empty. The 20 mV threshold step reads 19.97 to 20.41 mV
on the extracted comparator with the signal inputs 15 mV under VMID (CI run of 7074a56), and
20.03 to 20.34 mV with them 15 mV over VMID (scratch copy of the offset bench, design notes N47).

## Plots

The plots are drawn by doc/plots/make.py (`make plots`) from typical-corner runs of the benches with
nominal devices, and from the values of a CI run. The ones below were drawn for the revision at
commit 7bb52aa, with only the OTA drawn and its CI run, and were not redrawn for the extracted
comparators and string. The layouts are drawn by layout/plot.py from this revision's GDS.

![Model spectrum](model_spectrum.png)

The model's output spectrum at -6 dBFS (model bench at tt, nominal block figures, trim code 8).

![Settling step](settling_step.png)

Integrator outputs for a full-scale input from reset (settle bench at tt, OTA extracted). x1 steps
by -500 mV in phase A and x2 by -250 mV in phase B, each with the OTA coming from the other
integrator's state. The bench holds each phase 1 us longer than the modulator does, so that the
settled value can be read.

![Loop gain](loop_gain.png)

OTA loop gain in both integrator configurations (stability bench at tt, OTA extracted).

![Wake-up](wakeup.png)

Bias current and OTA output common mode after PD is released with RST held (wake bench at tt).

![Gain error before and after trim](gain_trim.png)

Gain error at code 8 and after the production trim, for every corner and mismatch seed of the model
rows (CI run at commit 7bb52aa).

![OTA layout](ota_layout.png)

The OTA core with its SC CMFB and sharing switches, 18,115 um2 (Magic, from the kit's device
generators).

![Comparator layout](comparator_layout.png)

One comparator, 3,355 um2. The input quad is common-centroid between dummies, and the latch, its
reset devices, the hold capacitors and the sampling and charge-sharing switches are mirrored side
for side.

![String DAC layout](string_dac_layout.png)

The string DAC, 339.6 by 418.0 um. Four folded copies of the 64-unit string are mirrored about the
centre, where the trim sub-strings and the switches lie.
