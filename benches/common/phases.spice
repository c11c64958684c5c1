* PHASES AT THE LOGIC PINS OF THE CORE
* Pulse sources stand for the control's flops and reach the switches through the core's kit-cell drivers.
* The run starts in slot 3 of a reset sample, so the operating point is taken with P1E and P1 closed and
* the OTA held by the reset switches. Sample n starts at t_run + n*sample.
.param slot=48.828125n
.param sample={16*slot}
.param edge=0.2n
.param slot_start=3
vp1e p1e_l 0 pulse({vdd} 0 {(7-slot_start)*slot} {edge} {edge} {10*slot-edge} {sample})
vp1 p1_l 0 pulse({vdd} 0 {(8-slot_start)*slot} {edge} {edge} {9*slot-edge} {sample})
vp2e p2e_l 0 pulse(0 {vdd} {(9-slot_start)*slot} {edge} {edge} {6*slot-edge} {sample})
vp2 p2_l 0 pulse(0 {vdd} {(9-slot_start)*slot} {edge} {edge} {7*slot-edge} {sample})
vrst rst_l 0 pwl(0 {vdd} {t_run} {vdd} {t_run+edge} 0)
vlatch latch_l 0 pulse(0 {vdd} {t_run+15*slot} {edge} {edge} {slot-edge} {sample})

* DAC held on code 2, trim code 8
vsel sel2_l 0 {vdd}
vsel_off sel_off 0 0
vtrim trim8_l 0 {vdd}
