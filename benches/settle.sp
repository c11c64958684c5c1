HOULA integrator settling after a full-scale step
* The input is -FS during reset and +FS from the middle of the first sample, with the DAC on zero. Each
* step starts with the OTA output on the other integrator's held value.
*   int1, sample 0, phase A: x1 0 to -0.5 V, OTA coming from x2 = 0
*   int2, sample 0, phase B: x2 0 to -0.25 V, OTA coming from x1 = -0.5 V
*   int1, sample 1, phase A: x1 -0.5 to 0 V, OTA coming from x2 = -0.25 V
* Error is the distance 250 ns after the early phase rises from the value where it falls, relative to
* the step. States are the differential voltage across Cf1 and Cf2.
.param slot=48.828125n
.param t_run={13*slot}
.param vin_frac=-1
.param vin_final=1
.param t_step={t_run+4*slot}
.param t_stop={t_run+24*slot}
.include benches/common/phases.spice
.include top/houla.spice

* SUPPLY AND REFERENCES
* The run starts awake, with PD low, in the last reset sample. The wake bench covers power-down release.
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10
vpd pd 0 0

* IBIAS FROM A PMOS MIRROR ON VDD
vdd_ref vdd_ref 0 {vdd}
iref ref_diode 0 {ibias}
xmref ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH 1 KOHM
vinp inp_src 0 pwl(0 {vcm_in+vin_frac/2} {t_step} {vcm_in+vin_frac/2} {t_step+1n} {vcm_in+vin_final/2})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm_in-vin_frac/2} {t_step} {vcm_in-vin_frac/2} {t_step+1n} {vcm_in-vin_final/2})
rinn inn_src inn 1k

* CORE
xcore vdd 0 inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel_off sel_off sel2_l sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off trim8_l sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off cmp3 cmp2 cmp1 cmp0 houla_core

* INITIAL STATE
* The CMFB node and the shorted input plates of Cin1 have no DC path in phase A, so the operating point
* holds them, and the OTA outputs, at their usual levels. The CMFB node starts at its tt level, within
* 50 mV of the other corners', and the SC CMFB removes what is left during the reset sample.
.ic v(xcore.xota.cmfb)=0.72 v(xcore.outp)={(vrefp+vrefn)/2} v(xcore.outn)={(vrefp+vrefn)/2}
+ v(xcore.xnet.cinip)={vcm_in} v(xcore.xnet.cinin)={vcm_in}

bx1 x1 0 v = v(xcore.cf1p) - v(xcore.sum1n) - v(xcore.cf1n) + v(xcore.sum1p)
bx2 x2 0 v = v(xcore.cf2p) - v(xcore.sum2n) - v(xcore.cf2n) + v(xcore.sum2p)
.save v(x1) v(x2) v(xcore.outp) v(xcore.outn)
.tran 0.5n {t_stop}
.csparam t_run={t_run}
.csparam slot={slot}
.csparam sample={sample}

.control
run

* STEPS
* Each is read 1 ns before its early phase rises, 250 ns after, and 1 ns before the early phase falls.
let rise_a0 = t_run + slot
let rise_b0 = t_run + 9*slot
let rise_a1 = t_run + sample + slot
let time_a0_before = rise_a0 - 1e-9
let time_a0_250 = rise_a0 + 250e-9
let time_a0_end = rise_a0 + 6*slot - 1e-9
let time_b0_before = rise_b0 - 1e-9
let time_b0_250 = rise_b0 + 250e-9
let time_b0_end = rise_b0 + 6*slot - 1e-9
let time_a1_before = rise_a1 - 1e-9
let time_a1_250 = rise_a1 + 250e-9
let time_a1_end = rise_a1 + 6*slot - 1e-9
meas tran a0_before find v(x1) at=$&time_a0_before
meas tran a0_250 find v(x1) at=$&time_a0_250
meas tran a0_end find v(x1) at=$&time_a0_end
meas tran b0_before find v(x2) at=$&time_b0_before
meas tran b0_250 find v(x2) at=$&time_b0_250
meas tran b0_end find v(x2) at=$&time_b0_end
meas tran a1_before find v(x1) at=$&time_a1_before
meas tran a1_250 find v(x1) at=$&time_a1_250
meas tran a1_end find v(x1) at=$&time_a1_end

* HELD STATES ACROSS THE OPEN-LOOP SLOTS
let time_slot7 = t_run + 7*slot + 1e-9
let time_slot8 = t_run + 8*slot + 1e-9
let time_slot15 = t_run + 15*slot + 1e-9
let time_slot16 = t_run + 16*slot + 1e-9
meas tran x1_slot7_start find v(x1) at=$&time_slot7
meas tran x1_slot7_end find v(x1) at=$&time_slot8
meas tran x2_slot15_start find v(x2) at=$&time_slot15
meas tran x2_slot15_end find v(x2) at=$&time_slot16

* OUTPUT COMMON MODE AT RELEASE
let out_cm = 0.5 * (v(xcore.outp) + v(xcore.outn))
let time_release = t_run - 1e-9
meas tran cm_release find out_cm at=$&time_release

let error_int1_a = 100 * abs(a0_250 - a0_end) / abs(a0_end - a0_before)
let error_int1_b = 100 * abs(a1_250 - a1_end) / abs(a1_end - a1_before)
let error_int2 = 100 * abs(b0_250 - b0_end) / abs(b0_end - b0_before)
let error_int1 = max(error_int1_a, error_int1_b)
let error = max(error_int1, error_int2)
let step_int1 = 1e3 * (a0_end - a0_before)
let step_int1_b = 1e3 * (a1_end - a1_before)
let step_int2 = 1e3 * (b0_end - b0_before)
let drift_int1 = 1e3 * abs(x1_slot7_end - x1_slot7_start)
let drift_int2 = 1e3 * abs(x2_slot15_end - x2_slot15_start)
echo "error_pct = $&error"
echo "error_int1_pct = $&error_int1"
echo "error_int2_pct = $&error_int2"
echo "step_int1_mv = $&step_int1"
echo "step_int1_return_mv = $&step_int1_b"
echo "step_int2_mv = $&step_int2"
echo "held_drift_int1_mv = $&drift_int1"
echo "held_drift_int2_mv = $&drift_int2"
echo "output_cm_release_v = $&cm_release"
.endc
.end
