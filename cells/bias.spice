.subckt bias vdd vss ibias pd pd_b ib_ota

* POWER-DOWN CUT
* The cut opens IBIAS itself, so the external source has no path to VSS in power-down. Its gate sees only
* VDD minus the diode voltage, with the source 0.7 V above the body, so it must be a low-Vt device.
xcut ibias pd_b ndio vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 45 mV drop at slow_cold, 0.1 nA off at fast_hot; a standard nfet_01v8 here left IBIAS 6.6 uA at slow_cold

* MIRROR
xmdio ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58               $ wide for a low diode voltage (0.72 V at slow_cold), which the cut needs
xmout ib_ota ndio vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ 1:1, long against the drain mismatch (9.9 to 10.3 uA over corners), Vdsat 0.11 V at slow_cold

* power-down clamp
xpdg ndio pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
