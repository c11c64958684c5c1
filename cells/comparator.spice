.subckt comparator vdd vss inp inn thp thn latch q qb

* TAIL
* The tail turns on after a delay of its own, once each side's held gates have shared their charge.
xtail tail latch_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, about 1 ns decision at slow_cold
xtaild1_n latch_tail_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, sets the delay
xtaild1_p latch_tail_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, turns the tail off promptly
xtaild2_n latch_tail latch_tail_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest
xtaild2_p latch_tail latch_tail_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos

* INPUT PAIRS
* Side a sinks current for inp and thn, side b for inn and thp, so the decision is on (inp-inn)-(thp-thn).
* The gates see the hold capacitors, never the inputs themselves.
xinp da hold_inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area sets the 10 mV offset budget
xthn da hold_thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp
xinn db hold_inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp
xthp db hold_thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp

* SAMPLING CLOCK
* SAMPLE falls with LATCH and rises about half a nanosecond after LATCH falls, so the switches open
* before the tail pulls down and close only after the reset has given back the channel charge of the
* input pairs.
xlate1_n latch_late_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the delay, at l=1 the drawn wiring tripled it at slow_cold
xlate1_p latch_late_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xlate1_n
xlate2_n latch_late latch_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest
xlate2_p latch_late latch_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest
xsample_pa sample_mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pmos, twice the nmos
xsample_pb sample latch_late sample_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as xsample_pa
xsample_na sample latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, opens the switches on LATCH
xsample_nb sample latch_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as xsample_na
xsampleb_n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest
xsampleb_p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos

* SAMPLING SWITCHES
xswn_inp inp sample hold_inp vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ low-Vt, small for little charge, tracks a 50 mV step within 17 ns at slow_cold
xswp_inp inp sample_b hold_inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ covers the upper input range and cancels part of the nmos charge
xhold_inp hold_inp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, about twice the gate, bottom plate on vss
xswn_thn thn sample hold_thn vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ matches xswn_inp
xswp_thn thn sample_b hold_thn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xswp_inp
xhold_thn hold_thn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xhold_inp
xswn_inn inn sample hold_inn vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ matches xswn_inp
xswp_inn inn sample_b hold_inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xswp_inp
xhold_inn hold_inn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xhold_inp
xswn_thp thp sample hold_thp vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ matches xswn_inp
xswp_thp thp sample_b hold_thp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xswp_inp
xhold_thp hold_thp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xhold_inp

* CHARGE SHARING
* While SAMPLE is low each side's two held gates are joined, so both devices of a side see the mean
* of its signal and threshold and the decision no longer weighs them by their transconductance.
xsh_an hold_inp sample_b hold_thn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shares within the tail's delay at slow_cold, 1 um did not
xsh_ap hold_inp sample hold_thn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ carries the sharing at the upper input level
xsh_bn hold_inn sample_b hold_thp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xsh_an
xsh_bp hold_inn sample hold_thp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matches xsh_ap

* LATCH PAIR
xna outa outb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the area of 1/0.15, whose mismatch set most of the offset
xnb outb outa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xna
xpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for mobility
xpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpa

* RESET
xroa outa latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, precharge still within the reset phase
xrob outb latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xroa
xrda da latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, clears the memory of the last decision
xrdb db latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xrda

* BUFFERS
* The latch pair sees inverters and never the SR gates, whose input load depends on the stored state
* and gave 6.5 mV of hysteresis.
xia_p sa outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on outa
xia_n sa outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ light load on outa
xib_p sb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xia_p
xib_n sb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xia_n

* SR LATCH
* NOR latch, since sa and sb rest low in reset. sa rises when side a wins and sets q.
xq_pa q_mid sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pmos, twice the nmos
xq_pb q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xq_pa
xq_na q sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one logic input
xq_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ same as xq_na
xqb_pa qb_mid sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q gate
xqb_pb qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the q gate
xqb_na qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of the q gate
xqb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of the q gate

.ends comparator
