HOULA integrator settling after a full-scale step
* The input is -FS during reset and +FS from the middle of the first sample, with the DAC on zero. Each
* step starts with the OTA output on the other integrator's held value.
*   int1, sample 0, phase A: x1 0 to -0.5 V, OTA coming from x2 = 0
*   int2, sample 0, phase B: x2 0 to -0.25 V, OTA coming from x1 = -0.5 V
*   int1, sample 1, phase A: x1 -0.5 to 0 V, OTA coming from x2 = -0.25 V
* Error is the distance 250 ns after the early phase rises from the value where it falls, relative to
* the step. States are the differential voltage across Cf1 and Cf2.
.param slot=48.828125n
.param t_run={4*16*slot}
.param vin_frac=-1
.param vin_final=1
.param t_step={t_run+4*slot}
.param t_release=10n
.param trim_code=8
.include benches/common/macro_sources.spice
.include benches/common/phases.spice
.include top/houla.spice

xcore vdd 0 inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel_off sel_off sel2_l sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off trim8_l sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off cmp3 cmp2 cmp1 cmp0 houla_core

bx1 x1 0 v = v(xcore.cf1p) - v(xcore.sum1n) - v(xcore.cf1n) + v(xcore.sum1p)
bx2 x2 0 v = v(xcore.cf2p) - v(xcore.sum2n) - v(xcore.cf2n) + v(xcore.sum2p)
.save v(x1) v(x2)
.tran 0.2n {t_run+2*sample+2*slot}

* STEPS
.meas tran a0_before find v(x1) at={t_run+slot-1n}
.meas tran a0_250 find v(x1) at={t_run+slot+250n}
.meas tran a0_end find v(x1) at={t_run+7*slot-1n}
.meas tran b0_before find v(x2) at={t_run+9*slot-1n}
.meas tran b0_250 find v(x2) at={t_run+9*slot+250n}
.meas tran b0_end find v(x2) at={t_run+15*slot-1n}
.meas tran a1_before find v(x1) at={t_run+sample+slot-1n}
.meas tran a1_250 find v(x1) at={t_run+sample+slot+250n}
.meas tran a1_end find v(x1) at={t_run+sample+7*slot-1n}

* HELD STATES ACROSS THE OPEN-LOOP SLOTS
.meas tran x1_slot7_start find v(x1) at={t_run+7*slot+1n}
.meas tran x1_slot7_end find v(x1) at={t_run+8*slot+1n}
.meas tran x2_slot15_start find v(x2) at={t_run+15*slot+1n}
.meas tran x2_slot15_end find v(x2) at={t_run+16*slot+1n}

.control
run
let error_int1_a = 100 * abs(a0_250 - a0_end) / abs(a0_end - a0_before)
let error_int1_b = 100 * abs(a1_250 - a1_end) / abs(a1_end - a1_before)
let error_int2 = 100 * abs(b0_250 - b0_end) / abs(b0_end - b0_before)
let error_int1 = max(error_int1_a, error_int1_b)
let error = max(error_int1, error_int2)
let step_int1 = 1e3 * (a0_end - a0_before)
let step_int2 = 1e3 * (b0_end - b0_before)
let drift_int1 = 1e3 * abs(x1_slot7_end - x1_slot7_start)
let drift_int2 = 1e3 * abs(x2_slot15_end - x2_slot15_start)
echo "error_pct = $&error"
echo "error_int1_pct = $&error_int1"
echo "error_int2_pct = $&error_int2"
echo "step_int1_mv = $&step_int1"
echo "step_int2_mv = $&step_int2"
echo "held_drift_int1_mv = $&drift_int1"
echo "held_drift_int2_mv = $&drift_int2"
.endc
.end
