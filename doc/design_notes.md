# Design notes

Each entry is a design failure met while building the first cut, with its cause and fix. Figures are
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
- Fix, not applied yet: low-Vt PMOS (or much wider devices) in the reference diode, loads, CMFB diode
  and second stage, and a DC path that closes only the differential part of the loop.

## N3. Comparator hysteresis
- Seen at tt: 6.5 mV of systematic offset.
- Cause: the StrongARM outputs drove the SR gates directly, and those gates load the outputs
  differently depending on the stored state.
- Fix: matched inverters after the latch outputs and a NOR SR latch. The offset fell to about 0.03 mV
  (tt, comparator bench, resolution 0.25 mV).

## N4. Comparator kickback
- Seen at every corner: 14 to 19 mV on a signal input through 5 kOhm and 0.3 pF, mostly common mode.
- Cause: channel charge of the input devices as the tail turns on. It scales with W L, and smaller
  devices cost offset.
- Fix: not applied. An isolating stage ahead of the input pairs is the next step. The row stays in
  the pending list.

## N5. String tap time constant
- Seen at tt: 13.3 ns with 6 kOhm sub-strings, against 10 ns.
- Cause: the +-t/2 taps see about 4.8 kOhm of main string, plus the sub-string and two switches.
- Fix so far: 4 kOhm sub-strings and wider half-tap switches give 11.6 ns at tt and 17.7 ns at
  slow_cold, still short. The pending list carries the row.

## N6. String cut switches at slow_cold
- Seen: 21.8 ohm in total at slow_cold against 20 ohm.
- Cause: the bottom NMOS has only 1.2 V of gate drive at 1.62 V.
- Fix: not applied. About 15 % more width in both cut switches is the next step.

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
