.subckt bias vdd vss ibias pd pd_b ib_ota

* series cut, opened in power-down so that no current flows from the IBIAS source
xcut ibias pd_b ndio vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ under 1 kOhm at slow_cold, drop negligible

* MIRROR
xmdio ndio ndio vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ long L for output resistance, modest gate load for a fast wake
xmout ib_ota ndio vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 1:1, 10 uA into the OTA reference

* power-down clamp
xpdg ndio pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
