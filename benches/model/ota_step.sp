OTA slew in integrator 1 after a full-scale step

* The core runs from the last reset sample with -FS at the input and +FS from slot 4 of sample 0, the DAC
* on zero, as in the settling bench. Integrator 1 steps in phase A of sample 0 (0 to -0.5 V) and of
* sample 1 (-0.5 V back to 0).
.param slot=48.828125n
.param sample={16*slot}
.param t_run={13*slot}
.param t_step={t_run+4*slot}
.param t_stop={t_run+sample+7*slot}
.param edge=0.2n
.param slot_start=3
.include $ROOT/top/houla.spice

* PHASES AT THE LOGIC PINS OF THE CORE
vp1e p1e_l 0 pulse({vdd} 0 {(7-slot_start)*slot} {edge} {edge} {10*slot-edge} {sample})
vp1 p1_l 0 pulse({vdd} 0 {(8-slot_start)*slot} {edge} {edge} {9*slot-edge} {sample})
vp2e p2e_l 0 pulse(0 {vdd} {(9-slot_start)*slot} {edge} {edge} {6*slot-edge} {sample})
vp2 p2_l 0 pulse(0 {vdd} {(9-slot_start)*slot} {edge} {edge} {7*slot-edge} {sample})
vrst rst_l 0 pwl(0 {vdd} {t_run} {vdd} {t_run+edge} 0)
vlatch latch_l 0 pulse(0 {vdd} {t_run+15*slot} {edge} {edge} {slot-edge} {sample})
vsel sel2_l 0 {vdd}
vsel_off sel_off 0 0
vtrim trim8_l 0 {vdd}

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10
vpd pd 0 0
vdd_ref vdd_ref 0 {vdd}
iref ref_diode 0 {ibias}
xmref ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH 1 KOHM
vinp inp_src 0 pwl(0 {vcm_in-0.5} {t_step} {vcm_in-0.5} {t_step+1n} {vcm_in+0.5})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm_in+0.5} {t_step} {vcm_in+0.5} {t_step+1n} {vcm_in-0.5})
rinn inn_src inn 1k

* CORE
xcore vdd 0 inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel_off sel_off sel2_l sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off trim8_l sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off cmp3 cmp2 cmp1 cmp0 houla_core

* INITIAL STATE
* The CMFB node and the shorted Cin1 input plates have no DC path in phase A, so they start at their
* usual levels, as in the settling bench.
.ic v(xcore.xota.cmfb)=0.72 v(xcore.outp)={(vrefp+vrefn)/2} v(xcore.outn)={(vrefp+vrefn)/2}
+ v(xcore.xnet.cinip)={vcm_in} v(xcore.xnet.cinin)={vcm_in}

.save v(xcore.outp) v(xcore.outn)
.tran 0.5n {t_stop}
.csparam t_run={t_run}
.csparam slot={slot}
.csparam sample={sample}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let x = v(xcore.outp) - v(xcore.outn)
wrdata step.txt x

* WINDOWS
* Phase A runs from slot 1 to slot 7 of each sample, with P1E.
let edge_0 = t_run + slot
let edge_1 = t_run + sample + slot
let phase_width = 6*slot - 1e-9
echo "edge_0 = $&edge_0"
echo "edge_1 = $&edge_1"
echo "phase_width = $&phase_width"
.endc
.end
