# Design notes

Each entry is a design failure met while building the blocks, with its cause and fix. Figures are
schematic simulations at the corner named.

## N1. Transmission gates near mid-rail at slow_cold
- Seen in a DC on-resistance sweep of the low-Vt gate used in the integrator network. At slow_cold a
  gate of 4 um NMOS and 6 um PMOS reads 3.9 kOhm at 0.9 V against 270 ohm at 0.4 V, and a 1 um gate
  reads 25 kOhm at 0.9 V.
- Cause: both devices have little overdrive at mid-rail with 1.62 V at -40 C.
- Fix: summing-plate switches of the 1 pF capacitors are 4 um (about 4 ns into 1 pF), and the C2s and
  C2d switches went from 1 um to 2 um (about 3.3 ns into 0.27 pF).

## N2. OTA operating point in the stability bench
- Seen at tt: every loop-gain measure found nothing, and the DC gain read -59.8 dB.
- Cause 1: the DC-only feedback through large inductors sets the input common mode equal to the
  output common mode, and "input pair off, outputs low" is also a solution.
- Cause 2: the kit pfet_01v8 needs about 1.26 V of source-gate voltage for 10 uA at W = 4 um,
  L = 1 um, so the PMOS loads and the second stage have no headroom at 1.62 V.
- Fix: every PMOS that stacks against the input pair is pfet_01v8_lvt (reference diode, loads, CMFB
  diode, second stage), the input pair is a wider low-Vt NMOS at L = 1 in weak inversion, and the
  fixture's DC paths close only the differential loop with the input common mode held at VCMI. The
  bench gives `.nodeset` values and prints the tail current and the smallest saturation margin.
  Stability bench at every corner: tail current 18.6 to 21.1 uA, margin at least 167 mV (slow_cold).

## N3. Comparator hysteresis
- Seen at tt: 6.5 mV of systematic offset.
- Cause: the StrongARM outputs drove the SR gates directly, and those gates load the outputs
  differently depending on the stored state.
- Fix: matched inverters after the latch outputs and a NOR SR latch. The offset fell to about 0.03 mV
  (tt, comparator bench, resolution 0.25 mV).

## N4. Comparator kickback
- Seen at every corner: 14 to 19 mV on a signal input through 5 kOhm and 0.3 pF, mostly common mode.
- Cause: channel charge of the input devices. It is drawn from the gates when the tail pulls down and
  given back when the reset lifts the tail, each within half a nanosecond, so both LATCH edges gave a
  spike of about 15 mV.
- Attempt 1, not kept: copies of the input devices with source and drain on LATCH cancelled only part
  of it (15.0 mV at tt for W = 3.5 um, 10.7 mV for 2.5 um), because LATCH moves about 0.3 ns before
  the tail does.
- Attempt 2, not kept: always-on long devices in series with the tail and the reset slowed both edges
  and gave 3.4 to 4.9 mV at tt and the slow corners, but 7.2 mV at fast_hot, and the reset did not
  finish in time at the slow corners.
- Attempt 3, kept: each input-pair gate sits on a 32 fF MIM hold capacitor behind a low-Vt
  transmission gate. SAMPLE falls about 80 ps after LATCH rises and rises 0.3 to 0.8 ns after LATCH
  falls, so the channel charge moves only between the pair and its hold capacitor and is back before
  the switch closes. The comparator bench reads 1.17 mV at tt, 0.63 mV at slow_cold, 0.54 mV at
  slow_hot and 1.81 mV at fast_hot, with decisions of 0.67 to 1.27 ns (schematic). With the real
  source, x2 moves by 0.43 mV across slot 15 at fast_hot, against 5.96 mV before (settle bench).
- Cost: each input loads its source with about 45 fF while tracking, against 5 fF before, so each OTA
  output carries about 180 fF from the four comparators and each threshold tap about 90 fF. The
  stability and string benches carry those estimates. The comparator takes 1.75 uW at tt and
  10.24 MHz, against 1.52 uW before, so the four take about 7.0 uW, over the plan's 5 uW. The tail is
  now 1 um and the reset devices 0.42 um to hold that down.

## N5. String tap time constant
- Seen at tt: 13.3 ns with 6 kOhm sub-strings, against 10 ns. Later 11.6 ns at tt and 17.7 ns at
  slow_cold with 4 kOhm sub-strings.
- Cause: Cdac1 takes its charge from the main string, about 5.6 kOhm at the +-t/2 taps, and the
  poly-to-substrate capacitance of the main string and of the sub-strings slows its recovery. With
  ideal switches and no resistor capacitance the floor is 6.9 ns at slow_cold, and the resistor
  capacitance alone takes it to 14.9 ns.
- Fix so far: low-Vt half-level switches and sub-string strips of 14 um instead of 30 um give 9.3 ns at
  tt, 7.3 ns at fast_hot, 11.8 ns at slow_cold and 12.6 ns at slow_hot (string bench). The level error
  rose to 28 ppm at slow_hot, inside 100 ppm.
- Second attempt: lower sub-string resistance traded the level error away (51 to 77 ppm) for 11.8 ns.
- Third attempt, kept: five strips a unit instead of three (241.5 ohm a unit). The string draws
  64.7 uA at tt against 38.9 uA before, and 58.6 uA at slow_cold against 35.2 uA. The string bench reads 6.9 ns at tt, 8.9 ns at
  slow_cold, 9.4 ns at slow_hot and 5.4 ns at fast_hot, and 8.5 ns at the fast_devices_high_rc
  crossing (`signoff sim` of the string bench at each, schematic). The worst level error fell to
  17.0 ppm (slow_hot). The string now spends about 26 uW more at tt, over its 40 uW budget line but
  well inside the 600 uW of the specification.

## N6. String cut switches at slow_cold
- Seen: 21.8 ohm in total at slow_cold against 20 ohm.
- Cause: the top PMOS carried 13.3 ohm of it and the bottom NMOS, with 1.2 V of gate drive, the rest.
- Fix: both widened by 25 % (600 um and 200 um). The pair reads 17.4 ohm at slow_cold and the string
  leaks under 1 nA in power-down at fast_hot (string bench).

## N7. Bias cut starved IBIAS at slow_cold
- Seen in the wake bench at slow_cold: the bias current sat near 6.6 uA instead of 10 uA.
- Cause: the standard NMOS series cut had only VDD less the diode voltage on its gate, with body
  effect on top, so the IBIAS pin rose to about 1.47 V and the PMOS source mirror on VDD left
  saturation.
- Fix: a low-Vt cut (W = 2, L = 0.5) and a wider, longer mirror (W = 16, L = 4) that lowers the
  diode voltage to 0.72 V. The cut now drops 45 mV at slow_cold and leaks 0.08 nA in power-down at
  fast_hot (wake bench and a DC check, schematic).

## N8. Output plates tied to VMID in reset dragged the string
- Seen in the wake bench at tt: with the phases running in reset, VMID and VCMI fell to about 0.22 V
  and the OTA stayed dead.
- Cause: in its phase the OTA output reaches the Cf output plate through its sharing switch, so a
  reset switch from that plate to VMID let the second stage drive the string's VMID tap.
- Fix: in reset the output plates of Cf1 and Cf2 are shorted to each other instead of tied to VMID,
  and the summing plates go to VCMI. The charge on Cf is cleared and the input pair still sees VCMI
  whatever the outputs do.

## N9. Dead OTA through the CMFB reference switches
- Seen in the settle bench at tt: the CMFB node dipped below ground at start-up and the OTA stayed off.
- Cause: the SC CMFB took its reference from vbn. With cmfb below ground a reference switch that should
  have been off conducted from vbn, starving the tail.
- Fix: the SC CMFB has a reference diode of its own (vcmr), a copy of the CMFB device, with its own
  power-down clamp.

## N10. Zero-code DAC switches at slow_cold
- Seen in the settle bench at slow_cold: 0.327 % settling error and a -486.5 mV step on x1 where
  -500 mV was expected.
- Cause: the switches that put the DAC outputs on VMID for code 2 were standard devices, nearly off at
  0.9 V and slow_cold, so the Cdac1 input plates crept for hundreds of nanoseconds.
- Fix: low-Vt devices. The error fell to 0.0071 % and the step to -499.7 mV at slow_cold.

## N11. False CM-loop crossing at fast_hot
- Seen in the stability bench at fast_hot: a common-mode loop crossing near 10 Hz.
- Cause: at 1 GH the fixture's DC-path inductors had less impedance than the 64 fF CMFB capacitors.
- Fix: 1 TH inductors, open far below the loop's band.

## N12. OTA output common mode low
- Seen in the stability bench at tt: the output common mode 23 mV below VMID.
- Cause: the CMFB diode was narrower than the CMFB device, so their thresholds differed.
- Fix: the diode is a copy of the CMFB device and the loads were trimmed to 2.2 um.
- Later, on the extracted OTA: the settle bench reads the output common mode at reset release as
  0.877 V at tt and 0.830 V at fast_hot (23 and 70 mV under VMID), against 0.895 V on the schematic
  at tt. The earlier layout read 0.860 V at tt, and the wake bench's steady figure was 0.847 V. Most
  of the deficit therefore comes with the layout's wiring on the switched CMFB capacitors, not with
  the load split, which the schematic shows close to balanced. We keep the split: the loop swings
  each output by at most about 0.2 V, the saturation margin of the second stage stays over 160 mV
  (stability bench), and the comparators are checked where they really work. The offset bench now
  drives the signal inputs at VMID - 80 mV, the low end of what the OTA delivers, with the
  thresholds about VMID.

## N13. OTA gain and margin of the first cut on low-Vt loads
- Seen in the stability bench: 60.5 dB of DC gain and 65 deg of phase margin at fast_hot.
- Fix: L = 1 on the input pair and the second-stage drivers, and a 6 kOhm zero resistor (about twice
  1/gm6) that puts the zero in the left half-plane near 50 MHz. DC gain is now 64.9 dB or more.

## N14. First drawings of the OTA
- Seen in `signoff run signoff/ota.toml` while drawing: LVS found both zero resistors open at one end,
  and Magic's rules gave 189 metal1 minimum-area errors (met1.6), 453 metal3 minimum-area errors
  (met3.6) and 96 metal3 spacing errors (met3.2).
- Causes: the kit's generator draws res_high_po standing, so the vias missed its ends. The unused gate
  pads of the short switches are 0.067 um2. The metal3 pads of the via stacks were too small, and a
  via pad wider than the 0.3 um tracks left a notch at each track end.
- Fix: the resistors are placed turned by 90 degrees, the unused gate pads are widened, the metal3
  pads are stretched away from the next stack, and the tracks are 0.4 um wide. DRC is clean in KLayout
  and Magic and LVS matches.

## N15. Stability bench dead on the extracted OTA
- Seen: with the OTA's layout key set, the stability bench stopped at the first device reading
  ("no such device or model name").
- Cause: Magic's netlist numbers the devices (X0 to X117), so names such as xmtail exist only in the
  schematic, and the numbers move with every layout edit.
- Fix: the bench reads each device meant to be saturated through a copy at its schematic size whose
  terminals follow the OTA's labelled nets through unity controlled sources. On the schematic at tt
  the copies and the devices agree in every printed digit (tail 19.96 uA, margin 194.5 mV). The copies
  must be resized with the OTA.

## N16. Integrator 2 step on the extracted OTA
- Seen: in the settle bench at slow_hot, the x2 step from reset read -247.6 mV on the extracted OTA
  against -249.6 mV on its schematic, and x2 sat at 7.7 mV just before its first phase. The step-match
  bench put the difference at 0.84 to 1.25 % over the four corners (1.15 % at tt).
- Cause 1: RST released Cf2's output plates while the OTA still drove them (N24).
- Cause 2: couplings in the OTA's wiring without a partner of equal size on the other side. Every net
  ran on its own track and the drops of neighbouring switches ran side by side, so a p net met other
  neighbours than its n partner: cf1p to sum2n 3.40 fF against nothing, inni to sum2p 2.72 fF
  against 0.10 fF, inni to xp 8.56 fF against 0.24 fF. During integrator 1's phase the output swing
  reached integrator 2's held summing node through these.
- Fix: the p and n tracks of each pair lie side by side between vss shield tracks, both tracks of a
  pair have the same length, grounded fences run between switch drops and between capacitors, the
  second stage's gate taps are mirror images, and the outputs run at the bottom of the channel with
  the Cf plates at the top. Placement and devices are unchanged. The largest one-sided coupling left
  on the differential path is 0.8 fF. The OTA grew from 15,561 to 18,115 um2 and its wiring from
  1,237 to 1,816 fF, and the phase margins fell by at most 1.9 deg (stability bench, every corner).
- Step-match bench (extracted against schematic, `signoff sim`, layout of this revision): 0.215 % at
  tt, 0.166 % at slow_cold, 0.152 % at slow_hot and 0.198 % at fast_hot, held by the project row
  ota_match_step_int2 at 0.5 %.

## N17. Worst string level over 20 mismatch samples
- Seen in the string bench with 20 mismatch samples: the worst of the 64 levels over the trim codes
  exceeds 100 ppm of full scale in one sample at every corner (99.5 ppm at tt, 109.1 ppm at slow_cold),
  and the worst +-t/2 ratio error reaches 100.9 ppm at slow_hot.
- Cause: the +-t/2 taps carry a sigma of 35 to 42 ppm, and the worst of 64 correlated levels sits
  near three sigma.
- Fix: none needed for the budget, which is a sigma of 100 ppm: every tap at every trim code is held
  by a sigma row (largest 42 ppm). Holding the worst of every sample under 100 ppm would need the
  +-t/2 sigma about a third lower, through wider main-string strips.
- Later: with five strips a unit (N5) the largest sigma over the 80 rows is 29.3 ppm (CI run at
  commit 0fbac81, schematic). The worst level of each sample was not reread.

## N18. Whole-macro run time after the sampled comparator
- Seen in the first CI run after the change: the three agree runs at tt took 47.6 min wall and the convert run at tt 45 min, with
  16 runs sharing 8 cores, against the 60 min that the benches allowed. The run before the
  comparator change took 38 min for the whole of CI.
- Cause: the time-point count did not move (74,755 points against 74,671 before), so each point
  costs more. On an idle machine one convert run at tt now takes 15.2 min of CPU, against about 9 min
  before. The four comparators gained 40 devices and 16 MIM capacitors, and the extracted OTA
  brings its wiring capacitances.
- Fix so far: the convert and agree benches allow 90 min. Each run is still far over the 10 min of
  CPU that the plan allows, and a 2-core machine would need over 3 hours of CI (394 min of CPU).
  Making the long decks cheaper without touching the circuit is the next step.
- Later: with the model, logic and flow benches added, the whole of CI took 56.8 min wall and 414 min
  of CPU on a clean clone at commit 0fbac81.

## N19. Trim span scaled by the part's own gain error
- Seen in the trim procedure's tests on the model: a good part with -2.0 % of its own error read a
  span of 2.899 % between codes 0 and 15 and was rejected as a stuck pin, where it should have been
  rejected as out of range.
- Cause: the span was the plain difference of the two gain errors, which scales with the part's own
  gain (2.94 % at -2 %), and the estimator's scatter took the rest of the 0.1 % tolerance.
- Fix: the span is divided by the mean gain of the two codes, so a part with good pins reads 3.0 %
  whatever its own error. Over 30 noise seeds of the nominal part it reads 2.960 to 3.022 %
  (model, run outside CI).

## N20. Loop gain of two fixture copies under mismatch
- Seen in the model's block bench at slow_hot, mismatch sample 2: the integrator 2 unity-gain
  frequency read 9.24 MHz with the voltage and current injections on two copies of the loop fixture,
  against 10.55 MHz from one copy.
- Cause: with mismatch each copy of the fixture is a different OTA, so the two halves of the
  injection do not describe one loop.
- Fix: one fixture for each integrator, run twice in AC with each source on in turn. The stability
  bench keeps its two copies, because it runs nominal devices only, and its tt and slow_hot unity-gain
  frequencies agree with the model bench's within 0.04 %.

## N21. Slew read on the switch spikes
- Seen in the model's block bench: the largest slope of the OTA output during a full-scale step was
  3.8e8 to 7.5e8 V/s, about ten times what the OTA's tail current can drive into its Miller capacitors.
- Cause: charge sharing through the phase switches as they close moves the outputs within about 2 ns.
- Fix: the slope is taken from the point farthest from the final value, within the first 10 ns after
  the spike, which gives 3.4e7 to 4.9e7 V/s over the corners against 2 I_tail / Cc = 4e7 V/s.

## N22. Operating point of the loop fixture
- Seen in the model's block bench: at ngspice's default tolerances the loop fixture's operating point
  stopped 0.3 mV off, which moved the unity-gain frequency by 0.4 %.
- Fix: reltol = 1e-6 in that deck alone. The string levels move by under 1e-11 V with it, so the string
  deck keeps the defaults.

## N23. The flow's clock period
- Seen while setting up the OpenROAD flow: the stock flow reads the clock period of the SDC for
  synthesis as picoseconds, so 97.656 ns would have been taken as 97.656 ps.
- Fix: ABC_CLOCK_PERIOD_IN_PS = 97656 in flow/config.mk.

## N24. Integrator 2 reset released under a driven plate
- Seen on the extracted OTA at slow_hot: x2 read +7.43 mV at the end of slot 0 and -240.1 mV after
  the first phase B, against -250 mV.
- Cause: RST opened the short across Cf2's output plates on the edge where P2 fell, while the OTA
  still drove those plates open loop with its inputs floating since slot 15.
- Fix: in every reset sample P2 falls with P2E at the start of slot 15, so the OTA has left Cf2 a slot
  before RST opens. The logic bench checks the new slot table, the core model flags a release less
  than a slot after both phases fell, and a case with the old timing must fail the logic bench. The
  settle bench (extracted OTA, `signoff sim`) now reads 0.012 mV for x2 at release at tt and 0.017 mV
  at fast_hot, and the release bench 0.0098 mV at slow_hot (before the reset switches were widened, N30).

## N25. Settling read against the settled value
- Seen: the settling figure compared x at 250 ns with x 42 ns later, so a slow tail would read small.
  A first variant took the settled value from a second run with every slot ten times as long; it read
  0.35 % at tt on the schematic. A second run with only the phases held, at a 5 ns step ceiling in the
  held stretch, read 0.32 %.
- Cause: neither was settling. The long slots changed the state entering each phase, and the 5 ns
  ceiling moved x1 by 0.15 % at tt on its own, which is within ngspice's default tolerances. With a
  0.5 ns ceiling the held run follows the normal run to 0.005 mV up to 290 ns, and then drifts by
  about 0.06 mV/us through switch leakage.
- Fix: one run in which each of the three phases is held 1 us longer, at the 0.5 ns ceiling. The
  settled value is the line through the last 400 ns of the phase, read back at 250 ns. The settle
  bench (extracted OTA) reads 0.0031 % at tt and 0.0013 % at fast_hot. The run costs about 2.5 times
  the old one.

## N26. Cost of the whole-macro runs
- Seen: one convert run at tt and +0.8 of full scale with the deck of the previous revision took
  41 min of CPU on this machine with about ten other simulations running, and 9 us of it on one
  thread 178 s of CPU for 5,781 accepted time points. Load, factor and solve took 73 %, 10 % and 3 %
  of the time, with 4.2 Newton iterations a point. Neither trtol = 14, itl4 = 30 nor vntol = 10 uV
  changed the point count, and Gear integration raised it by a third.
- Cause: breakpoint restarts. After a breakpoint ngspice starts again from a tenth of the gap to the
  next one, so every 0.5 ns clock edge of the pulse source, and every 0.2 ns edge of the bridges,
  cost 12 to 20 points. The median step was 80 ps, and 15 of the 16 clock edges of a sample move no
  phase at all. The conversion took 542 points a sample.
- Fix: the clock of the RTL runs is a sine with one breakpoint 0.2 ns after each crossing, and
  bypass skips idle devices. The 9 us window took 3,860 points and 72 s, the RTL sees every clock
  edge 0.98 ns after the pulse's, against 0.92 ns before, without jitter, and a sample takes 289
  points. A sine without the breakpoints saw edges up to 7 ns late. The digital clock sources of
  XSPICE (d_osc, d_source) made Icarus report time reversals and were not used.
- Side by side on this machine at tt and +0.8, the previous deck and this one were run together.
  The figures are in the README under Run time.


## N27. Comparator thresholds at the OTA's output common mode
- Seen in the offset bench with the signal inputs at VMID - 80 mV and the thresholds about VMID
  (`signoff sim`, schematic): comparators 1 to 4, whose thresholds are equal, read 0.03 mV, but
  comparator 5, whose thresholds are 20 mV apart, read 41.3 mV at tt and 40.2 mV at slow_hot.
- Cause: each input pair of the comparator pairs a signal gate with a threshold gate. With the signal
  80 mV lower, the threshold devices carry more current and more transconductance, so a threshold
  difference weighs about twice a signal difference. In the macro the thresholds seen by the loop are
  therefore wider than the string's taps by up to that factor, depending on the output common mode.
- Fix: none yet. The row comparator_threshold_step is pending with these figures. The mends to weigh
  are a common-mode level shift of the thresholds to the OTA's output common mode, or an OTA common
  mode brought to VMID (N12). The model bench still reads its thresholds at VMID, so the model rows do
  not see this.

## N28. Comparator thresholds at the OTA's output common mode, attempts
This restates N27 with the mends tried. Every figure is from the offset bench, comparator 5, thresholds
20 mV apart and signal inputs at VMID - 80 mV, read by `signoff sim` on the schematic, unless noted.

- Cause: in the cell, xinp and xthn (side a) and xinn and xthp (side b) share one tail in
  triode. The threshold gates sit 80 mV higher, so the threshold devices take most of the current and
  more transconductance. The step read 41.3 mV at tt and 40.2 mV at slow_hot.
- Attempt 1, not kept: the signal pair and the threshold pair each have their own 1 um tail on LATCH. The
  step reads 30.9 mV at tt, 37.3 mV at slow_cold, 28.8 mV at slow_hot and 27.8 mV at
  fast_hot. With the signal inputs at VMID it reads 20.0 mV at tt, against 19.9 mV for the shared
  tail (scratch copy of the bench). Each tail is still a switch in triode, so each pair's
  current follows its own common mode (tail nodes about 60 mV apart). Decisions are 0.57 to 1.11 ns
  and kickback 0.52 to 1.49 mV over the four corners (comparator bench), about as before. The charge
  drawn per latch cycle rose by 2 % in a one-comparator scratch deck at tt.
  Over 20 mismatch samples at tt the offset sigmas of comparators 1 to 4 read 7.8, 9.5, 8.7 and
  10.3 mV, so comparator_offset_4 is missed by 0.3 mV. The threshold pair's own mismatch is scaled up
  by the same weight as its threshold difference, so the offset rows improve only with a full mend.
  The cell therefore keeps its shared tail.
- Attempt 2, not kept: each tail is a LATCH switch above a saturated source (W = 16 um, L = 1 um),
  mirrored from a diode (W = 2 um, L = 1 um) fed by three 20 um PMOS in series with their gates on vss
  (about 0.18 uA at tt). The step reads 23.4 mV at tt. The sources have about 0.1 to 0.2 V across
  them, too little for a high output resistance, and their drain capacitance pulls the tails down by
  charge sharing as LATCH rises.
- Attempt 3, not kept: as attempt 2 with 4 um by 2 um sources and a 1 um by 2 um diode, about 1.8 uA
  in each tail at tt. The step reads 21.8 mV at tt, 21.8 mV at slow_cold, 21.5 mV at slow_hot and
  21.9 mV at fast_hot. With the signal at VMID it reads 20.0 mV at tt (scratch deck). The decision
  takes 95.8 ns at slow_cold and 19.3 ns at slow_hot (comparator bench), so the row
  comparator_decide is missed, and the charge per cycle rose by 11 % at tt.
- A scratch run with ideal current sinks as tails reads 20.2 to 20.5 mV over the four corners, so
  even a perfect current source leaves little margin at fast_hot.
- Open: the shared tail is kept and the row stays pending with its figures from a whole sign-off run
  on this machine (41.3 mV at tt, 53.5 mV at slow_cold, 4 corners from 35.8 to 53.5 mV). In one tt
  mismatch sample comparator 5 flipped outside the old +-64 mV bracket, which voided the offsets of
  comparators 1 to 4 in that run, so comparator 5 now has a bracket of its own, 20 mV +-128 mV. A
  cell mend that is exact by construction would share charge between the held signal and threshold
  gates of each side before the tail turns on, but each hold capacitor then recharges from its input
  through half the tap-to-signal difference every cycle, which loads the OTA outputs and the string
  taps and needs the settle and string benches again. The OTA common mode brought to VMID (N12)
  removes the cause at the source.

## N29. Truncation-error tolerance under the RTL's code model
- Seen: every whole-macro run log reads "Reducing trtol to 1 for xspice 'A' devices". The d_cosim
  instance that runs the RTL is such a device, and ngspice then tightens the truncation-error control
  of every analog device sevenfold against its default.
- Fix: the convert deck, which the agree bench inlines, sets the control variable xtrtol to 7, the
  default of a circuit without code models. Nothing else in the deck changed.
- Side by side on this 8-core machine, one thread each, the agree deck at tt and +0.8 of full scale
  (extracted OTA, other blocks schematic): 45,449 accepted points and 607 s of analysis time with
  trtol 1, against 30,270 points and 434 s with trtol 7, a ratio of 0.72. The mean of 128 codes read
  3.6016 and 3.6094, one code apart. In a 15 us stretch from power-down release the two took 66 s and
  42 s.

## N30. Integrator 2 state at release under mismatch
- Seen in the release bench at slow_hot with mismatch (`signoff sim`, extracted OTA): x2 read
  1.147 mV at the end of slot 0 in sample 1 of 10, and 0.76 and 0.80 mV in samples 3 and 10, against
  0.0098 mV without mismatch. The sign changes from sample to sample (sigma 0.63 mV). At tt the worst
  of 10 samples read 0.213 mV.
- Probes in a copy of sample 1's deck show the sequence. While P2 and RST are both high, the OTA runs
  open loop with its inputs on VCMI and its outputs into the output-plate short, so its offset leaves
  outp - outn at 109 mV and x2 at +76.2 mV. Once P2 falls, Cf2 discharges through the reset switches
  with a time constant of 11.5 ns, and the 48.8 ns of slot 15 leave +1.04 mV when RST opens. RST
  charge injection then adds 0.04 mV, and the open-loop drift of the OTA outputs during slot 0 adds
  0.07 mV.
- Cause: the reset switches of integrator 2 were too small for one slot. The discharge loop runs
  through both summing-plate switches (1 um) and the output-plate short (2 um) in series. 24 ns after
  P2 fell, 7.4 mV of the 8.9 mV left on Cf2 stood across the summing-plate pair, so the pair held five
  sixths of the loop resistance. Charge injection, the CMFB and leakage add under 0.1 mV each.
- First attempt: summing-plate switches at 2 um, as in integrator 1. Sample 1 at slow_hot read
  0.185 mV and the worst at tt 0.250 mV, but slow_cold, which the row does not cover, read 2.38 mV
  in sample 1 and over 1 mV in 4 of 10 samples, with a time constant of 13.6 ns.
- Fix: all three reset switches of integrator 2 are 4 um. Sample 1 at slow_cold then has 0.035 mV
  left when RST opens, and its release step grows from 13 to 27 mV of common mode on the summing
  plates, which x2 does not see.

| Corner | Worst x2, 1/1/2 um | Worst x2, 4/4/4 um |
|---|---|---|
| tt | 0.213 mV | 0.334 mV |
| slow_hot | 1.147 mV | 0.222 mV |
| slow_cold | not run | 0.199 mV |

- These are the release bench with 10 mismatch samples at each corner (`signoff sim`, extracted
  OTA), and the worst is sample 1 in every column. At tt the discharge was already complete before
  the change, and the rise there comes from charge injection at release and the drift during slot 0.
  Integrator 1 stays under 0.05 mV in every sample.
- The settle bench without mismatch (`signoff sim`, extracted OTA) reads x2 at release of 0.020 mV
  at tt, 0.014 mV at slow_cold (0.046 mV before), 0.008 mV at slow_hot and 0.030 mV at fast_hot.
  The steps and states of both integrators moved by under 0.04 mV and the settling figure by under
  0.001 %.

## N31. Comparator offsets at the OTA's output common mode
- Seen in the offset bench with the signal inputs at VMID - 80 mV (`signoff sim`, schematic, 20
  samples): the offset sigmas of comparators 1 to 4 read 11.88, 11.86, 9.70 and 15.31 mV at tt and
  12.66, 12.57, 10.12 and 15.83 mV at slow_hot, against 10 mV. At VMID they read 6.3 to 9.4 mV.
  In the whole sign-off run, tt sample 14 voided these rows, because comparator 5 flipped outside
  its old bracket (N28).
- Cause: the same as N27. The threshold devices carry more current than the signal devices, so
  their mismatch, referred to the signal input, counts about twice. A whole-macro run at fast_hot
  (extracted OTA) reads the output common mode at 0.830 V on average during conversion, 0.809 V at
  its lowest, so VMID - 80 mV is where the OTA really works at that corner.
- Attempts at slow_hot, 20 samples, with the signal and threshold pairs on separate tails (N28):
  4 um input devices read 7.68, 9.34, 9.28 and 10.78 mV, 6 um devices 6.60, 8.05, 8.80 and
  10.09 mV, and 8 um devices 6.14, 7.53, 8.83 and 10.09 mV with kickback up to 4.31 mV at
  fast_hot (comparator bench). The fourth comparator does not follow the input area, so another
  device sets its offset in these samples.
- Open: the cell is unchanged. The mend at the source is an OTA
  output common mode at VMID.

## N32. OTA output common mode, restated
This restates N12. Figures marked scratch come from a copy of the settle deck with two extra
readings, cmfb - vcmr and a steady output common mode. The steady figure is read with RST held and
the phases clocked for 12 samples, at the end of phase A and of phase B, so the CMFB has settled.
Every figure is on the extracted OTA unless noted.

- Seen: the settle bench (`signoff sim`, extracted) read `output_cm_release_v` as 0.877 V at tt,
  0.910 V at slow_cold, 0.891 V at slow_hot and 0.830 V at fast_hot. The steady figure (scratch) read
  0.841 V at tt and 0.838 V at slow_cold, so the OTA really sat about 60 mV under VMID.
- Cause: the loads did not balance with cmfb at vcmr. The scratch deck read cmfb - vcmr as -27.6 mV at
  tt, -25.8 mV at slow_cold, -17.2 mV at slow_hot and -34.3 mV at fast_hot. The SC CMFB turns that
  offset into an output offset about 1.7 times as large, because the switched plates csab, csab2,
  csbb and csbb2 each carry about 49 fF of wiring (27.6 fF of it to vss) against the 5.65 um Cs.
  A further -11 mV at tt comes from the switches themselves. On the schematic the offset was only
  -4.8 mV at tt (scratch). The layout draws each load as two halves of 1.1 um and 0.8 um, and a
  scratch schematic with those halves already read -16 mV, so most of the gap is the narrow-width
  shift of the halves.
- Attempt 1, not kept: the Cs plates swapped, bottom plate on the vmid and output side. The settle
  bench read 0.878, 0.911, 0.891 and 0.831 V over the four corners, as before. The MIM bottom plate
  adds only about 3 fF, and the switched plates went from 49 to 46.5 fF. The wiring carries the rest.
- Attempt 2, not kept: attempt 1 with the fixed loads xm3p and xm3n at 1.7 um instead of 2.2 um.
  cmfb - vcmr read +1.4, +2.3, +16.5 and -4.2 mV (tt, slow_cold, slow_hot, fast_hot, scratch). The
  steady figure read 0.891 to 0.895 V at tt, 0.888 to 0.895 V at slow_cold, 0.916 to 0.920 V at
  slow_hot and 0.879 to 0.885 V at fast_hot (scratch), 41 mV from end to end.
- Attempt 3, kept: the loads of attempt 2, the CMFB device xmcmfb and its diode copy xmncm at 4 um
  instead of 1.6 um for more gm at the same current, and the plates back as they were. cmfb - vcmr
  reads +0.1, +1.0, +10.8 and -4.1 mV. The steady figure reads 0.890 to 0.895 V at tt, 0.891 to
  0.895 V at slow_cold, 0.913 to 0.914 V at slow_hot and 0.881 to 0.887 V at fast_hot (scratch). The
  settle bench reads 0.868, 0.911, 0.880 and 0.820 V, and every settle row holds at the four corners.
  The wake bench at tt reads a final output common mode of 0.894 V, against 0.847 V in N12.
  Stability bench: pm_cmfb 72.6 to 80.5 deg, pm_int1 at least 68.5 deg (fast_hot), saturation
  margin at least 166 mV, tail current 18.6 to 21.1 uA. The step-match bench reads 0.326 % at tt,
  0.194 % at slow_hot and 0.418 % at fast_hot, closer to its 0.5 % row than before (N16), because the
  schematic does not carry the halves. Area (18,115 um2) is unchanged and the wiring went from
  1,816 to 1,817 fF.
- Note that the settle bench reads the output common mode 1 ns before RST falls, after a single
  exchange of the two Cs sets, starting from the fixture's cmfb of 0.72 V. Its figure therefore
  follows vcmr - 0.72 V about as much as the steady offset. vcmr now reads 0.665 V at tt, 0.715 V at
  slow_cold, 0.651 V at slow_hot and 0.625 V at fast_hot (0.735 V at tt before), so that figure reads
  lower than the steady one everywhere except slow_cold.
- Open: slow_hot and fast_hot stay 14 mV above and 19 mV below VMID at worst. The slow_hot offset
  is set by the fixed loads, whose share of the tail current falls there.

## N33. Comparator rows at the balanced OTA's common mode
- Whole-macro runs at +0.8 of full scale (convert bench with two extra readings, `signoff sim`,
  extracted OTA after N32) read the OTA's output common mode averaged from 20 us to the end as
  0.896 V at tt, 0.898 V at slow_cold, 0.915 V at slow_hot and 0.888 V at fast_hot, against 0.830 V
  at fast_hot before. The swings within a sample reach about 35 mV either way.
- The offset bench now drives the signal inputs 15 mV under VMID. Offset sigmas over 20 samples read
  8.27, 7.65, 6.64 and 9.46 mV at tt and 9.04, 8.33, 7.10 and 10.11 mV at slow_hot (`signoff sim`,
  schematic). Comparator 4 at slow_hot stayed 1 % over its row until the latch pair was enlarged (N34). The threshold
  step reads 22.4 mV at tt, 23.3 mV at slow_cold, 22.4 mV at slow_hot and 21.8 mV at fast_hot, still
  outside 20 +-0.5 mV and pending.

## N34. Comparator offset set by the latch pair
- Seen: comparator 4's offset sigma stayed at 10.09 mV at slow_hot whether its input devices were
  4, 6 or 8 um wide (N31), so the input pair did not set it.
- Cause: the latch's NMOS pair, xna and xnb, was 1 um by 0.15 um. Its threshold mismatch is divided
  by the input pair's gain only while the input pair still carries the decision, and at that size it
  set most of the offset.
- Fix: xna and xnb are 2 um by 0.3 um, four times the area. With the signal inputs 15 mV under VMID
  (offset bench, `signoff sim`, schematic, 20 samples) the four sigmas read 6.05, 5.99, 5.95 and
  7.26 mV at tt and 6.27, 6.16, 5.97 and 7.50 mV at slow_hot, against 8.27 to 10.11 mV before. The
  comparator bench reads decisions of 0.93 ns at tt, 1.54 ns at slow_cold, 1.21 ns at slow_hot and
  0.79 ns at fast_hot (1.27 ns at slow_cold before) and kickback of 1.18, 0.63, 0.54 and 1.82 mV.
  The threshold step is unchanged at 22.4 mV (tt and slow_hot).

## N35. String units of four strips, sized on the drawing grid
- Seen: with five strips a unit, no placement can put every unit's strips in mirrored pairs about
  the array's centre, so a linear gradient would move the taps by their prefix's centroid (N36).
  The widths and sub-string lengths were also written to 0.1 nm, finer than Magic's 5 nm grid, so
  the drawn string would not have been the simulated one.
- Fix: four strips of 7.165 um (the width of five at 5.73 um, 241.4 ohm a unit) and 6.300 um for the
  units that a sub-string spans. cells/gen/string_dac.py snaps every width and length to 5 nm. The
  sub-string takes up what the narrowed width leaves (4,003 ohm), so the spanned pair and its
  sub-string still equal two plain units. Each sub-string piece's length is snapped against the
  running total of the pieces before it, because snapping each piece alone added up to 3.6 ppm at a
  half-level tap.
- String bench, schematic (`signoff sim`): level_error 0.72 ppm at tt and 16.95 ppm at slow_hot,
  half_error 0.74 and 17.87 ppm, tap tau 6.92 and 9.43 ns, cut 14.1 and 18.1 ohm, against 0.55 and
  16.97 ppm, 0.53 and 18.32 ppm, 6.92 and 9.42 ns with five strips.

## N36. String placement against a sheet-resistance gradient
- Seen: a string drawn in its own order moves its taps by the centroid of the strips below each tap.
  With every resistor side by side in netlist order, a gradient of 1 % per 100 um moves VMID by
  15,477 ppm of full scale along the line (layout/gradient.py, which solves the string's DC network
  with every body scaled by its position about the centroid).
- Fix: layout/string_dac.tcl draws four copies of the whole 64-unit string, one strip of every unit
  in each, each folded as a U over two sub-rows of 32 columns. Copy B mirrors copy A in x, and copies
  C and D mirror B and A about the array's centre line, so every unit has its strips at (+-u, +-v)
  and its centroid at the centre. The copies are tied at every node by wires that carry no current
  in normal operation. The four sub-strings sit in the centre band in blocks of nine pieces a row,
  point-symmetric about the centre (tn and hn above, hp and tp below), next to their tap switches.
- Placement as drawn (build/gds/string_dac.placement, tests/test_string_placement.py): the worst
  shift of any single-ended level, threshold or trim step is +7.59 ppm (+x, level_hp_00),
  -9.19 ppm (-x, level_tn_12), +4.86 ppm (+y, threshold_th0) and -7.31 ppm (-y, threshold_th3),
  against 10 ppm. What is left comes from the second order of the mirrored pairs and from the
  serpentine inside each sub-string, whose taps see their own block's gradient.
- The first drawing, with blocks of eight pieces a row, read -10.40 ppm for -y at level_hn_10.

## N37. Simulation netlist of the drawn string
- Seen: on signoff's extraction the string bench took 10 to 18 minutes at tt against 17 s on the
  schematic. The long node ties cross every net of the array, so 11,625 of its 12,157 capacitors couple
  its 389 nets to each other and the matrix is nearly dense, which every time step pays for. Whole-macro runs would
  have paid the same.
- Fix: `make layout` writes build/own/string_dac.spice from signoff's extraction with
  layout/own_netlist.py, which keeps the 579 couplings of 1 fF or more (4,969 of the 6,311 fF of
  coupling) and moves each smaller one to vss on both of its nets, so every net keeps its total.
  signoff/houla.toml simulates that file (`extracted`), and signoff checks that it matches the
  schematic and holds at least half of Magic's capacitance. The string's own configuration, signoff/string_dac.toml,
  simulates signoff's full extraction, and its planted wiring fault with it. Its corners set
  tap_runs to 0, so the bench runs only its DC sweep there (55 s at tt), since its one row is the
  worst level.
- The string bench's tap runs now step at most 0.2 ns over 160 ns (0.05 ns over 300 ns before). On
  the schematic tap tau reads 6.9165 and 9.4255 ns at tt and slow_hot against 6.9176 and 9.4281 ns.
  On the full extraction a slow_hot run with its tap runs takes 3.4 min.
- The level rows read alike on both netlists, 0.727 ppm at tt and 16.94 ppm at slow_hot.

## N38. Comparator delay pair under drawn wiring
- Seen: the drawn comparator missed its decision row at slow_cold, 45.1 ns against 20 ns, while
  tt, slow_hot and fast_hot read 2.8, 3.6 and 2.5 ns. SAMPLE rose 3.1 ns after LATCH fell,
  against 0.74 ns in the schematic, and the held differential half a nanosecond before LATCH was
  -0.76 mV for a +1 mV input just after a -50 mV step.
- Cause: the delay pair xlate1 was 0.42/1 um, and about 5 fF of wiring on latch_late_b tripled its
  delay. Each held node also carries 10 to 12 fF of wiring, which slows its tracking.
- Fix: xlate1 is 0.45 um long. Extracted (`signoff run signoff/comparator.toml`) the decision reads
  2.73 ns at tt, 7.68 ns at slow_cold, 3.57 ns at slow_hot and 2.43 ns at fast_hot, and kickback
  2.54, 2.86, 2.60 and 3.57 mV. On the schematic the decision is unchanged (0.93 and 1.54 ns at tt
  and slow_cold) and kickback reads 1.47 mV at tt against 1.18 mV. The offset sigmas at tt (20
  samples, schematic) read 6.04, 5.99, 5.92 and 7.27 mV against 6.05, 5.99, 5.95 and 7.26 mV.

## N39. Rows from schematic to extracted comparator and string
- The schematic column is the CI run at commit 8886eb3 (comparator and string as schematics, five
  strips a unit). The extracted column is `signoff run -j 5 signoff/houla.toml` at commit 5107f42 on
  this machine, with the comparator's and the string's extracted netlists (the string's with its
  small couplings grounded, N37). Both are the worst over each row's corners and samples. Rows
  that moved by under 1 % (SNDR, phase margins, wake-up, power, power-down current, settle steps
  and states) or not at all (agreement 0.1953 % FSR, convert_tt 0.2344 % FSR, the OTA's own rows,
  the capacitor ratios, the logic and flow rows) are left out.

| Row | Schematic | Extracted | Cause |
|---|---|---|---|
| comparator_decide | 1.54 ns (slow_cold) | 7.68 ns (slow_cold) | held-node and clock wiring slow the tracking before LATCH, so a 1 mV decision starts from less held overdrive (N38) |
| comparator_kickback | 1.82 mV (fast_hot) | 3.57 mV (fast_hot) | SAMPLE rises earlier with the shorter delay pair (1.47 against 1.18 mV at tt on the schematic), and the extraction couples each held node to SAMPLE, SAMPLE_B and LATCH by 0.4 to 0.8 fF |
| comparator_threshold_step | 21.8 to 23.3 mV, not met | 18.7 to 19.5 mV, met only at slow_cold | the held threshold nodes couple to the tail by 1.95 fF against 0.60 fF on the held signal nodes, so they fall further when LATCH rises (N44) |
| comparator_offset_1 to _4, sigma | 5.97 to 7.50 mV (slow_hot) | 5.85 to 8.46 mV (8.46 mV is comparator 3 at slow_hot) | sampling. The cells are identical, and over 60 samples the extracted and schematic sigmas agree (N43) |
| string_tap_tau | 9.42 ns (slow_hot) | 11.69 ns (slow_hot), not met | wiring on every net of the tap path, the schematic already within 6 % of the row (N40, N42) |
| string_level sigmas | 8.3 to 29.3 ppm | 9.0 to 31.2 ppm | sampling and the change from five strips a unit to four. The extracted netlist draws other numbers for its devices, and over 60 samples the extracted and schematic sigmas of one design agree (N42) |
| string_half sigmas | 22.7 to 25.5 ppm | 28.1 to 32.1 ppm | as above |
| release_mismatch_int1 and _int2 | 0.061 and 0.381 mV | 0.046 and 0.269 mV | the settle fixture holds the whole core, so the OTA drives the extracted comparators and the DAC levels come from the extracted string |
| settle_release_int1 and _int2 | 0.00330 and 0.0307 mV | 0.00322 and 0.0316 mV | as above, on figures of a few microvolts |
| settling | 0.02207 % | 0.02179 % | as above |
| ota_match_step_int2 | 0.421 % | 0.412 % | as above |
| gain_error_untrimmed | 0.3036 % | 0.3089 % | model block figures from the extracted string and comparators |
| gain_error_trimmed | 0.0974 % | 0.1236 % | the trimmed error is the distance to the nearest 0.2 % code, so the untrimmed move of 0.005 % shows in proportion to its own size |

## N40. Tap time constant of the drawn string
- Seen: string_tap_tau reads 8.90 ns at tt, 10.86 ns at slow_cold, 11.69 ns at slow_hot and 7.24 ns
  at fast_hot on the extracted string, against 10 ns (9.43 ns at slow_hot on the schematic).
- At slow_hot the +t/2 and -t/2 paths are worst (11.69 ns on dac_p through hp, 11.65 ns on dac_n
  through hp, 10.0 ns through hn), and the full-level paths read 5.5 to 6.3 ns (a copy of the
  string bench that prints every path, not committed).
- Cause: at SEL 3 and code 7 the resistance seen from dac_p is 5.75 kOhm, of which the main string
  gives 3.4 kOhm at m46 and m48, the sub-string 1.1 kOhm, the tap switch 0.8 kOhm and the level
  switch 0.4 kOhm. After the step the main-string nodes dip by about 40 mV and recover with a slow
  mode of about 14 ns (9.5 ns on the schematic), which both crossings of the figure fall in. The
  ties that join the four copies at every node carry about 6.3 pF in all. Removing only those
  capacitors from the netlist took the slow mode to 11.4 ns, and removing every extracted
  capacitor gave 9.45 ns.
- Tried on copies of the extracted netlist: tap and level switches from a quarter to four times
  their width (11.3 to 13.5 ns, a wider level switch is slower because its gate charge and its
  load pull the bus down), a standard-Vt level switch, wells tied to the bus, half-size dummy
  switches (11.1 to 12.2 ns), and no bus capacitance at all (11.25 ns). About 3 pF at each end of a
  half-level sub-string gave 8.05 ns but left more error at 60 ns, so it only moves the error later.
- Open: the node ties must be redrawn with less capacitance, or the main string's resistance at the
  half-level taps lowered. The row is on the pending list.

## N41. Cost of CI with the drawn blocks
- Seen: the CI run at commit 50b377b took `make test: 2274.27 s wall, 12215.12 s user, 146.86 s
  system CPU` on this 8-core machine, 206.0 min of CPU against the aim of 200 min. The agree bench
  went from 45.1 to 83.3 min of run time and the model bench from 10.9 to 20.2 min against the run at
  commit 7bb52aa, and the planted faults took 676 s of wall time, of which the string tap fault
  reran the model bench's 20 runs.
- Fix: the string tap fault checks the string's level row, four runs of the string bench, instead
  of the SNDR row. The fault still lands the +t/2 sub-string one unit low in the schematic and the
  layout alike, and the string's own configuration keeps its layout-only wiring fault.
- The CI run at commit 17e8c76 then took `make test: 1789.28 s wall, 11518.64 s user, 130.08 s
  system CPU`, 194.1 min of CPU, with the faults at 102 s of wall time. The margin to 200 min is
  small, and repeat runs on this machine have differed by about a quarter.
- Not tried: a larger coupling bound for the string's simulation netlist (N37), or a reduced
  netlist for the comparators. Either would need its own check of the rows it moves.

## N42. Tap time constant met with shorter string units
- Seen: the redraw of the node ties that N40 asked for would not have reached the row. On a copy
  of the extracted string at slow_hot (`signoff sim`, string bench), removing every capacitor on
  the 65 main-string nets, ties and couplings between them included, gave 11.16 ns against 11.69 ns.
  Removing the extracted capacitance of the level buses (dac_p, dac_n, tp, tn, hp, hn, vmid) gave
  10.80 ns and that of the half-level sub-strings 11.05 ns. The extracted wiring adds about a
  quarter to the schematic's 9.43 ns, spread over every net on the path.
- Cause: the schematic itself was within 6 % of the row, because the main string's resistance at
  m46 and m48 set most of the 5.75 kOhm seen from dac_p (N40).
- Fix: the main strips are 12 um long instead of 20 um at the same width, so a unit is 150.7 ohm
  instead of 241.4 ohm. The sub-strings stay at 4000 ohm, so their taps stay about 60 ohm apart and
  no piece is drawn shorter than 1.2 um (at 2870 ohm with 14 um strips, pieces of 0.51 um broke the
  contact spacing rules). The spanned units widen from 6.300 to 6.625 um to keep each pair in
  parallel with its sub-string at two plain units. The sub-rows of the array are 17 um apart
  instead of 25 um, and the array starts 8 um further from the centre band so that the first
  sub-row's heads clear the node tracks.
- Schematic sweep at slow_hot (string bench on the schematic, `ngspice` on `signoff sim`'s deck):
  9.43 ns at 20 um, 7.52 ns at 14 um and 6.94 ns at 12 um, with the level error at 17.0, 11.7 and
  9.9 ppm. Sub-strings scaled down with the unit gave 6.84 ns at 14 um but the short pieces above.
- Drawn string at 12 um (`signoff sim`, extracted, this revision): 8.82 ns at slow_hot and 8.27 ns
  at slow_cold. The string takes 88.5 uA at slow_hot instead of 55.2 uA, about 35 uW more at
  1.0 V of reference.
- The layout is 339.6 by 418.0 um (142,051 um2) with 9,773 fF of wiring, against 166,594 um2 and
  10,057 fF, and the worst gradient shift of the placement is 7.37 ppm (-x) against 9.19 ppm.
  Sub-string rows of eight pieces gave 6.15 ppm but need a ninth row in the band, and rows of
  seven left no room for the tap switches, so the rows of nine stay.
- The offset sigma of the levels grows with the smaller strip area, by about the square root of
  20/12 (1.29) if the heads are left aside.
- Level sigmas at slow_cold (string bench, `signoff sim`, this revision): over the 20 samples of
  the rows, the extracted string reads 13.6 to 50.6 ppm and its schematic 9.9 to 42.7 ppm, the
  same rise of about a quarter that N39 left unexplained. Over 60 samples the two read alike
  (+-t/2 levels 32.6 to 39.4 ppm extracted and 34.7 to 40.3 ppm schematic, half levels 40.2 to
  41.4 and 44.8 to 46.8 ppm). The seeds are fixed, but the extracted netlist orders its devices
  differently and holds dummies, so each instance draws a different number, and the 20-sample
  figures differ by sampling alone.

## N43. Comparator offset sigmas over more samples
- Seen: comparator 3's offset sigma read 8.46 mV at slow_hot over the row's 20 samples on the
  extracted cell, against 5.97 to 7.50 mV for all four on the schematic (N39).
- Over 60 samples at slow_hot (offset bench, `signoff sim --samples 60`, commit 8787030)
  the extracted comparators read 5.76, 5.78, 6.94 and 5.67 mV and the schematic ones 6.26, 6.15,
  5.85 and 6.57 mV. The four cells are identical, so the spread between them is sampling, and the
  extraction does not raise the sigma. As for the string (N42), the extracted netlist draws other
  numbers for its devices than the schematic at the same seed.
## N44. Threshold step on the extracted comparator
Figures are the offset bench's comparator 5, signal inputs 15 mV under VMID unless noted. Runs
marked scratch use a copy of the extracted netlist in the bench's own deck, with single couplings
removed or moved. All figures are on the extracted comparator.

- Seen: the step read 19.09 mV at tt, 19.53 mV at slow_cold, 19.28 mV at slow_hot and 18.72 mV at
  fast_hot (`signoff sim --samples 0`, commit 7d90250), against 22.4 mV at tt on the schematic.
- Couplings removed at tt (scratch): every extracted capacitor, 22.41 mV. Every coupling of the four
  held nodes, 21.78 mV. Only the held nodes to tail, 20.84 mV. Only the held nodes to SAMPLE and
  SAMPLE_B, 19.78 mV. The held nodes to outa and outb, 19.16 mV. The 0.65 fF between a held signal
  node and the other side's held threshold node, 19.03 mV. The 2.24 fF between inp and thp (and inn
  and thn), 19.09 mV. The last two do not set the step.
- Cause: hold_thp and hold_thn carry 1.95 fF to tail, against 0.60 fF on hold_inp and hold_inn,
  and 0.58 fF to SAMPLE against 0.40 fF. Both fall as LATCH rises, so the held thresholds drop further
  than the held signals and the threshold pair loses part of its overdrive. The threshold gates'
  metal2 lanes run 0.6 um from the tail's metal2 column for about 12 um of the input quad, which
  gives most of the extra 1.35 fF.
- The shift does not follow the common mode. At tt the drawn cell read 17.03 mV with the signal
  inputs at VMID and 15.22 mV at VMID + 15 mV (scratch). With hold_thp and hold_thn set to 0.60 fF on
  tail, the difference moved to vss, it read 21.22 mV (tt) and 21.59 mV (slow_cold), and 18.84 and
  18.53 mV at VMID. Every version, schematic or extracted, moves by about 0.16 mV per mV of signal
  common mode, so a symmetric cell reads about 21.2 mV at this bench's level.
- Sizing tried on the symmetric scratch netlist, at tt unless noted:

| Change | Step |
|---|---|
| tail 2 um, 4 um | 21.22, 21.09 mV |
| input devices 4/0.5 low-Vt | 21.03 mV |
| input devices 4/0.15, 4/1 | 22.84, 21.09 mV |
| input devices 2/1, tail 1 um or 4 um | 20.91 or 20.84 mV, 21.41 or 21.22 mV at slow_cold |
| input devices 4/0.5 low-Vt, tail 4 um | 20.84 mV, 21.03 mV at slow_cold |
| input devices 1/2 low-Vt, tail 4 um | 20.91, 22.66, 20.66, 20.84 mV (tt, slow_cold, slow_hot, fast_hot) |
| input devices 2/1 low-Vt, tail 4 um | 20.78, 20.84, 20.53, 20.53 mV |

- The last two move the step by about 0.7 mV over 15 mV of common mode, against 2.4 mV, but the
  comparator bench (scratch) reads a decision of 49.6 and 45.4 ns at slow_cold and a kickback of 7.28
  and 7.96 mV at fast_hot, against 20 ns and 5 mV. Neither is kept.
- Fix, kept in part: layout/comparator.tcl draws the threshold gate lanes 1.0 um from the tail
  column instead of 0.6 um, as far as the dummies' vss drops allow. hold_thp and hold_thn now carry
  1.58 fF to tail. The step reads 19.66 mV at tt, 20.09 mV at slow_cold, 19.78 mV at slow_hot and
  19.22 mV at fast_hot (`signoff sim --samples 0`), so fast_hot still misses. At VMID it reads 17.53,
  17.22, 17.72 and 17.53 mV, and at VMID + 15 mV 15.66, 14.84, 15.91 and 16.09 mV (scratch), about
  0.5 mV closer to 20 mV than before at every level.
- `signoff run signoff/comparator.toml` passes with DRC and LVS clean and decisions of 2.73, 7.52,
  3.57 and 2.43 ns. Kickback reads 2.55, 2.87, 2.61 and 3.59 mV (`signoff sim`, comparator bench).
  Offset sigmas over 20 samples read 5.95, 6.66, 8.35 and 5.91 mV at tt and 6.16, 6.47, 8.54 and
  6.12 mV at slow_hot (`signoff sim --samples 20`), against at most 8.46 mV in N39.
- Open: the row is still pending. Note that the bench tests only the lower end of the OTA's common
  mode, while the drawn cell errs most at the upper end, where the OTA sits at slow_hot (N33). A
  remaining coupling that happens to bring the lower end into the row is no mend. The weighting must
  stop following the common mode, for instance by sharing charge between each side's held gates
  (N28), with the settle and string benches run again for the recharge it puts on the OTA outputs
  and the threshold taps.

## N45. Charge sharing between each side's held comparator gates
Figures are the offset bench's comparator 5 with the signal inputs 15 mV under VMID ("under"), or
15 mV over VMID in a scratch copy of the deck ("over"), and the comparator bench, all from
`signoff sim --samples 0` at tt, slow_cold, slow_hot and fast_hot in that order. Schematic runs use
signoff/houla.toml with the comparator's layout key removed. The switches are not drawn, so the runs
marked drawn wiring use the extracted netlist of the cell at commit 862a434 with the new devices and
the tail's new gate added by hand (scratch).

- Attempt: a low-Vt transmission gate joins hold_inp to hold_thn (side a) and hold_inn to hold_thp
  (side b) while SAMPLE is low, its NMOS on sample_b and its PMOS on sample. The sampling switches'
  own thresholds keep them from conducting together with the sharing switches. Both devices of a
  side then see the mean of their gates, so the decision is on (inp-inn)-(thp-thn) whatever their
  transconductance.
- Seen with switches of the sampling switches' size and the tail still on LATCH (schematic): the step
  read 20.72, 22.59, 21.53 and 20.59 mV, and 19.28 mV over at tt. Sharing takes about 0.1 ns at tt
  and more than 1 ns at slow_cold, while the tail starts the integration at once.
- The tail was therefore delayed, first from latch_late with a long xlate1_n, then from a delay pair
  of its own (first NMOS 0.42 um by 4 um) so that SAMPLE keeps its timing. With the tail delayed,
  the schematic meets the row at every corner and both levels with the 1 um and 2 um switches.

| Sharing switches, W of NMOS and PMOS | Tail gate | Step under (mV) | Step over (mV) | Decision at slow_cold, drawn wiring |
|---|---|---|---|---|
| 0.55 and 0.42 um | own pair | 20.03, 21.09, 20.28, 20.16 | 20.03, 18.97, 19.72, 20.16 | 8.08 ns |
| 1 and 0.84 um | own pair | 20.03, 20.34, 20.03, 20.16 | 20.03, 19.66, 19.97, 20.16 | 9.40 ns |
| 2 and 1.5 um | latch_late | 20.03, 20.03, 20.03, 20.09 | 20.03, 19.91, 19.97, 20.09 | 47.1 ns |
| 2 and 1.5 um | own pair | 20.03, 20.09, 20.03, 20.16 | 20.03, 19.91, 20.03, 20.09 | 45.8 ns |

- Schematic of the 1 and 0.84 um version (a scratch copy of the cell, not committed): decisions of 1.38, 2.18, 1.92 and
  1.17 ns and kickback of 1.58, 0.48, 0.74 and 2.75 mV, against 0.93 to 1.54 ns and up to 1.82 mV
  before (N34, N38). Offset sigmas over 20 samples (`--samples 20`) read 4.04, 7.03, 6.38 and
  5.79 mV at tt and 4.09, 7.02, 6.44 and 5.87 mV at slow_hot, against 6.04, 5.99, 5.92 and
  7.27 mV at tt before (N38). The settle bench at slow_hot reads
  0.0153 % against 0.0155 % for the main line's schematic, with equal states, so the recharge of the
  held nodes from the OTA outputs does not show at the integrators. The string bench was not run.
- Drawn wiring, 1 and 0.84 um: the step reads 20.22, 20.34, 20.22 and 20.66 mV under and 19.72,
  18.53, 19.47 and 20.47 mV over, so fast_hot under and slow_cold and slow_hot over miss. The
  settle bench at slow_hot reads 0.0150 % against 0.0152 % for the extracted cell of 862a434.
  Decisions read 3.26, 9.40, 4.38 and 2.97 ns and kickback 2.73, 2.09, 2.15 and 3.44 mV, against
  2.73, 7.52, 3.57 and 2.43 ns and 2.55, 2.87, 2.61 and 3.59 mV for that cell (N44).
- Cause of the offset of the step: the shared voltage weighs each gate by its node's capacitance,
  and the drawn wiring puts 11.94 fF on hold_thn and hold_thp against 9.77 fF on hold_inp and
  hold_inn. Adding 2.17 fF from hold_inp and hold_inn to vss (drawn wiring, 2 and 1.5 um switches,
  tail on latch_late) moved the step from 20.47, 20.66, 20.53 and 20.72 mV under to 19.66, 19.91,
  19.84 and 19.84 mV, and from 20.41, 20.78, 20.59 and 20.72 mV over to 19.66, 20.03, 19.91 and
  19.78 mV, about 0.3 mV per fF. The four held nodes must
  therefore match to about 1 fF, including the crossing wiring below.
- Cause of the slow_cold spread: under drawn wiring the 1 um switches still share too slowly. A
  0.42 um by 8 um delay NMOS reads 20.66 and 20.47 mV (under, over) at slow_cold and 20.47 and
  20.53 mV at slow_hot, but the decision at slow_cold takes 46.7 ns.
- Cause of the slow decisions: the bench's +1 mV decision follows a -50 mV step, and at slow_cold
  the held nodes have not tracked it within one cycle. Just before LATCH rises, the net held
  differential reads -0.39 mV on the cell of 862a434 and -0.74 mV with the 2 um switches on
  latch_late (drawn wiring), and a wrong first decision costs a whole cycle. The row at slow_cold
  therefore turns on fractions of a millivolt of tracking.
- Layout: not drawn. Each switch joins a node drawn left of the axis to one drawn right of it
  (hold_inp and hold_thn, hold_inn and hold_thp), so each needs a crossing of the channel, and the
  crossings must keep the four held nodes matched to about 1 fF. DRC, LVS and every extracted run
  of a drawn version are still to do.
- Open: the row stays pending. The 1 and 0.84 um version with its own tail delay is the one to draw,
  with the held signal nodes given the threshold nodes' capacitance and the sampling switches made
  faster at slow_cold, or the decision row at slow_cold will be missed.

## N46. Cost of CI with the shorter string units
- Seen: the CI run at commit 1057730 took `make test: 1895.14 s wall, 11938.09 s user, 152.37 s
  system CPU` on this 8-core machine, 201.5 min of CPU against the aim of 200 min. Its run folders
  give the agree bench 88.9 min, the model bench 23.9 min, convert 14.0 min, release 10.9 min,
  offset 10.5 min, settle 9.7 min and power 7.2 min, each 5 to 20 % over the run at commit 50b377b
  with the same number of runs.
- Paired runs of one deck, one after the other on this machine, vary by up to a quarter, so the
  rise is not laid to any one change. A whole-macro deck of 20 us took 74 s with the extracted
  string, 67 s with its schematic and 68 s with the comparators' schematic. Dropping the string's
  152 dummy strips and merging its grounded capacitors made no difference that the spread could show.
- Fix: the settle fixture (settle and release benches), the wake bench and the stability bench use
  KLU, which the whole-macro decks already used. In paired runs the decks took 17 % (settle), 22 %
  (release), 41 % (wake) and 34 % (stability) less time, and `signoff sim` at one corner each gave
  the same figures as CI to the printed digits (pm_cmfb 72.415 against 72.4157 deg). The power
  bench's step ceiling is 2 ns instead of 1 ns: 417.055 against 417.032 uW at tt, in 279 s of CPU
  against 430 s in CI.
- Not taken: KLU in the offset, string and comparator benches and in the model's string and
  comparator deck. The offset bench's binary search moved by one or two steps of 0.0625 mV (the
  threshold step at slow_cold read 20.22 against 20.09 mV), the string bench's worst level by about
  8 ppm (17.5 against 9.9 ppm at slow_hot), the decision time by 0.6 %, and the model's SNDR by up
  to 0.3 dB. A longer step ceiling in the searches moved them the same way.
- Result: the CI run at commit 379cad8 took `make test: 2007.87 s wall, 12604.87 s user, 151.21 s
  system CPU`, 212.6 min. The changed benches took 5.7 min less than at 1057730 (settle 8.1,
  release 7.6, power 5.3, stability 2.2 and wake 4.3 min), and the unchanged ones 10 to 25 % more
  (agree 101.0, model 27.7, convert 17.5 and offset 12.7 min), with every figure the same to the
  printed digits but active_power (417.055 against 417.032 uW) and pm_cmfb (72.415 against
  72.4157 deg). CI is over the aim, and with this machine's spread a cut of about a fifth is needed,
  which only the whole-macro runs of the agree and convert benches (118.5 min) can give.
- The CI run at commit dfb5a97, whose layout script writes the same GDS, took `make test: 1720.31 s
  wall, 10735.60 s user, 138.34 s system CPU`, 181.2 min, with every figure as at 379cad8 (agree
  83.2 min, model 25.3 min, convert 12.8 min). The same work thus took 181 to 213 min of CPU in two
  runs, and the aim holds only in the faster one.

## N47. Charge sharing drawn in the comparator
Figures are from `signoff sim --samples 0` on the extracted comparator unless noted, at tt,
slow_cold, slow_hot and fast_hot in that order. "Under" and "over" mean the offset bench's signal
inputs 15 mV under VMID (the bench as it stands) or 15 mV over it (a scratch copy of the deck).
Runs marked scratch change the extracted netlist by hand in a copy of the bench's run folder.

- The cell now joins hold_inp to hold_thn and hold_inn to hold_thp while SAMPLE is low, through a
  low-Vt NMOS on sample_b and a low-Vt PMOS on sample, and the tail turns on from a delay pair of its
  own (first NMOS 0.42 um by 4 um) once the sharing is done (N45). In the layout the threshold
  sampling switches change sides, so each side's two held nodes lie on that side and its sharing
  switches sit in both rows beside the other switches. The lower quad's gates now cross under the
  quad to those lanes instead, and its drains cross as before.
- First drawn version, 1 um and 0.84 um switches: the decision took 45 to 84 ns (`signoff run
  signoff/comparator.toml`), because the first decision at +-1 mV was wrong. The cell's own offset
  read -1.03 mV on the comparator bench's ramp against 0.03 mV on the schematic. Cause: the gates
  now see half of the signal, so a common-mode kick that reaches one side's held nodes more than the
  other's weighs twice as much as before. The tail's fall alone moves all four held nodes down by
  about 110 mV at slow_cold. On a ramp of 0.5 mV steps, averaging each mirrored pair of couplings in
  a scratch netlist gave -0.03 mV, and so did averaging those of hold_thn and hold_thp alone, so the
  crossing under the quad was the cause. On a ramp of 0.1 mV steps, 0.1 fF more to vss on one held
  threshold node moved the offset by 0.2 mV, and averaging the held threshold nodes' couplings to the
  drains, which differed by about 0.05 fF, moved it by 0.8 mV.
- Fixes, in the order drawn: the hold_thp crossing got hold_thn's metal1 hop and lane length as stubs,
  both crossings moved 0.7 and 1.2 um below the quad's gate contacts, the quad's drains both cross on
  metal3 with equal metal2 rises, and every vertical line of outa and outb runs on past its own track
  to the other's, so the lines beside them see outa as long as outb. Offsets on the comparator
  bench's ramp (0.1 mV steps, scratch deck) went from -1.1 mV to -0.6, -0.5, -0.5 and -0.7 mV. The
  drains' crossing alone, before the outa and outb lines were evened out, made it worse (-1.1 mV at
  tt), because the old crossing's asymmetry had offset theirs.
- Sharing at slow_cold: with 1 um and 0.84 um switches the step read 21.09 mV, and the two held
  nodes of a side were still 6 mV apart when the tail turned on (scratch). Switches of 2 um
  (NMOS) and 1.68 um (PMOS) read 19.97 mV under and 20.22 mV over (scratch). A longer tail delay
  (0.42 um by 6 um or 8 um) read 18.28 and 6.84 mV, because the decision then ends after the
  bench's 20 ns window.
- Result: the step reads 20.09, 19.97, 20.22 and 20.41 mV under and 20.03, 20.28, 20.34 and
  20.34 mV over (scratch), against 15.2 to 16.1 mV over before (N44), so it no longer follows the
  common mode. Comparators 1 to 4 read an offset of -0.72, -0.91, -0.59 and -0.84 mV in the same
  runs, and that offset is part of the step. The rest is the held nodes' weighting. The threshold
  nodes carry 15.9 fF of wiring, not counting their coupling to the signal node they share with,
  against 13.3 fF on the signal nodes, so the threshold difference weighs about 4 % more (6 % at
  fast_hot, where the MIM capacitors are smallest). The two errors largely cancel, and fast_hot
  under keeps 0.09 mV to its limit.
- Other rows on the drawn cell: decisions of 5.02, 9.54, 6.84 and 4.67 ns and kickback of 2.64 to
  4.06 mV (fast_hot), against 20 ns and 5 mV. Offset sigmas over 20 samples read 7.22, 5.48, 5.18
  and 7.22 mV at tt and 7.44, 5.49, 5.34 and 7.35 mV at slow_hot. The settle bench at slow_hot reads 0.0152 %, as before. The cell covers
  3,355 um2 with 314 fF of extracted wiring, against 2,517 um2 and 246 fF.
- Schematic against extracted cell for the comparator's rows, both `signoff sim` at this revision
  (schematic runs with the comparator's layout key removed):

| Row | Schematic | Extracted | Cause of the change |
|---|---|---|---|
| comparator_decide | 1.34, 2.13, 1.88, 1.15 ns | 5.02, 9.54, 6.83, 4.66 ns | not isolated; wiring on the delay pairs tripled one of them before (N38), and the tail's pair is new |
| comparator_kickback | 1.49, 0.49, 0.69, 2.60 mV | 3.07, 2.70, 2.64, 4.06 mV | not isolated; each held node carries about 3.8 fF to SAMPLE and sample_b in the extraction, which the schematic lacks |
| comparator_threshold_step, under | 20.03, 20.09, 20.03, 20.16 mV | 20.09, 19.97, 20.22, 20.41 mV | held-node weighting and the cell's own offset, above |
| comparator offsets 1 to 4 at tt, nominal | 0.03 mV | -0.72 mV | the remaining asymmetry of the held threshold nodes, above |
| comparator_offset_1 to _4 at tt, 20 samples | 4.09, 7.45, 6.54, 6.15 mV | 7.22, 5.48, 5.18, 7.22 mV | sampling: the two netlists draw their devices in another order (N43) |

- Cost: the convert bench's two whole-macro runs at tt took 747 and 714 s against 680 and 631 s with
  the comparator of commit 9f67226, run side by side (`signoff sim -j 2` each), 11 % more. The
  +0.8 run's mean moved by one code (3.6094 against 3.6016). The CI run at commit 7074a56 took
  238.9 min of CPU against the aim of 200 min, with the agree bench at 119.6 min.
- Still open: held signal nodes given the threshold nodes' wiring, and a crossing that leaves the
  threshold nodes matched to 0.01 fF, would bring both parts of the step to zero on their own.

## N48. Cost of the whole-macro runs, solver attempts
Figures are from whole-macro decks written by the agree bench's deck function and from the convert
bench's deck, run by hand on one thread each at commit 9f67226 (extracted OTA, comparators and
string).

- Seen: in one convert run at tt and -0.8 of full scale (`.options acct`, 499.7 s of user CPU), the
  device load took 68 % of the CPU, the factor 12 %, the truncation-error check 6 % and the solve 3 %.
  Icarus took about 0.3 %. The run had 31,162 accepted and 3,841 rejected time points and 5,569
  equations. The nine clock slots of a sample in which no output of the RTL moves held 21 % of the
  points, mostly restarts after the clock's breakpoint marks, and the seven slots with an output edge
  held the rest, mostly in the 3 ns after each edge.
- Tried, on the first 16 us of the run: itl4 20 and lower abstol or vntol changed no code and few
  points. reltol 2e-3 and xtrtol 10 or 14 cut the points by 6 to 10 % with the same first codes, and
  chgtol 1e-13 and xtrtol 28 changed codes. Dropping the 20 dummy transistors, the 152 dummy string
  strips and the 310 extracted capacitors under 0.1 fF left the points unchanged. Ceilings of 48.8 ns
  (half a clock period) or more let one step pass two unmarked clock crossings, and the RTL lost
  clocks.
- Tried on whole runs: marks only at the seven crossings that start an output slot, with a 40 ns
  ceiling and xtrtol 14, took 22 % less CPU (514 against 402 s in a pair started together, 2,725
  against 2,141 s over five agree runs) and 26 % fewer points. Every run's code sequence changed, and
  the 128-code mean moved by one code in two of seven runs (convert at +0.8, 3.6016 against
  3.6094, and agree at slow_cold and +0.5, 3.0078 against 3.0000). The marks alone with the 40 ns
  ceiling saved 0 to 8 % and moved one agree mean. xtrtol 14 alone moved the convert mean at +0.8.
- Not taken. Each mean resolves 1/128 of a code, and any change of the time points reaches a
  near-tie decision somewhere in 128 codes, so no solver setting tried saves a fifth with every
  printed figure unchanged. A lasting cut needs a cheaper circuit in the whole-macro runs. The
  agree bench at slow_hot and fast_hot and `signoff sim` with a changed deck were not run.

## N49. Good parts rejected by the trim's span check
- Seen: with each mismatch sample also trimmed 200 times from converted states (a DC input drawn
  within +-80 % of full scale, converted for 0 to 199 samples, a noise seed per trim), the procedure
  of commit 814fa62 rejected 2 of the 1,000 repeated trims at tt as "trim span" (3.103 % at samples 3
  and 5), run by the model bench's functions on the block figures of `signoff sim` at tt. On nominal
  blocks at 85 C with own errors over +-0.5 % and 7.4 mV comparator offsets it rejected 2 of 2,000
  parts (3.100 and 3.109 %), and the spans read 2.906 to 3.109 % with 0.030 % sigma (model, run
  outside CI). From reset, as every bench and test trimmed before, the state is always the same and
  the scatter smallest, so one trim per sample could not show it.
- Cause: the span came from four plain 1024-code means. Each carries the change of the first
  integrator's state across its window (up to 0.05 % of full scale in one mean, ideal loop), so the
  span scattered by 0.03 %, and the 0.1 % window lay only three sigma away. The window can't widen,
  because TRIM[0] stuck takes only 0.2 % off.
- Fix: the span check weights the same 1024 codes by a triangle, which cancels the state term to
  first order. The gain measurement at code 8 and the remeasurement keep the plain mean of the
  specification, and the records are the same, so every code chosen and every other model figure at
  tt is unchanged to the printed digits.
- Result: at tt the spans read 2.9953 to 3.0056 % (0.0013 to 0.0014 % sigma) and no trim of 1,005
  rejected a good part (`signoff sim`). In the CI run of 5f7ab7c no trim of 4,020 did, at any
  corner, and the spans read 2.9922 to 3.0062 % (0.0012 to 0.0016 % sigma for each part, the range
  from its trims run again by hand on that run's block figures). On the nominal blocks above, 0 of
  2,000 with 0.0009 % sigma, and TRIM[0] stuck low or high reads 2.795 to 2.805 % (300 trims each,
  run outside CI). The repeated trims cost about 1 min of CPU over the 20 model runs.
