* PHASES AT THE LOGIC PINS OF THE CORE
* Sources stand for the control's flops and reach the switches through the core's kit-cell drivers.
* The run starts in slot 3 of the last reset sample, so the operating point is taken with P1E and P1
* closed and the OTA held by the reset switches. Sample 0 starts at t_run, when RST falls. In reset P2
* falls with P2E, a slot before RST falls, as the control drives it.
* The deck's hold stretches each of the three phases that follow RST (A and B in sample 0, A in
* sample 1) and delays every later edge by as much.
.param slot=48.828125n
.param sample={16*slot}
.param edge=0.2n

.param t_a0={t_run+slot}
.param t_b0={t_run+9*slot+hold}
.param t_a1={t_run+17*slot+2*hold}
vp1e p1e_l 0 pwl(0 {vdd} {4*slot} {vdd} {4*slot+edge} 0 {t_a0} 0 {t_a0+edge} {vdd} {t_a0+6*slot+hold} {vdd}
+ {t_a0+6*slot+hold+edge} 0 {t_a1} 0 {t_a1+edge} {vdd} {t_a1+6*slot+hold} {vdd} {t_a1+6*slot+hold+edge} 0)
vp1 p1_l 0 pwl(0 {vdd} {5*slot} {vdd} {5*slot+edge} 0 {t_a0} 0 {t_a0+edge} {vdd} {t_a0+7*slot+hold} {vdd}
+ {t_a0+7*slot+hold+edge} 0 {t_a1} 0 {t_a1+edge} {vdd} {t_a1+7*slot+hold} {vdd} {t_a1+7*slot+hold+edge} 0)
vp2e p2e_l 0 pwl(0 0 {6*slot} 0 {6*slot+edge} {vdd} {12*slot} {vdd} {12*slot+edge} 0 {t_b0} 0 {t_b0+edge} {vdd}
+ {t_b0+6*slot+hold} {vdd} {t_b0+6*slot+hold+edge} 0)
vp2 p2_l 0 pwl(0 0 {6*slot} 0 {6*slot+edge} {vdd} {12*slot} {vdd} {12*slot+edge} 0 {t_b0} 0 {t_b0+edge} {vdd}
+ {t_b0+7*slot+hold} {vdd} {t_b0+7*slot+hold+edge} 0)
vrst rst_l 0 pwl(0 {vdd} {t_run} {vdd} {t_run+edge} 0)
vlatch latch_l 0 pwl(0 0 {t_b0+6*slot+hold} 0 {t_b0+6*slot+hold+edge} {vdd} {t_b0+7*slot+hold} {vdd}
+ {t_b0+7*slot+hold+edge} 0)

* DAC held on code 2, trim code 8
vsel sel2_l 0 {vdd}
vsel_off sel_off 0 0
vtrim trim8_l 0 {vdd}
