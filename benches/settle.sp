HOULA integrator settling after a full-scale step
* The input is -FS during reset and +FS from the middle of the first sample, with the DAC on zero. Each
* step starts with the OTA output on the other integrator's held value.
*   int1, sample 0, phase A: x1 0 to -0.5 V, OTA coming from x2 = 0
*   int2, sample 0, phase B: x2 0 to -0.25 V, OTA coming from x1 = -0.5 V
*   int1, sample 1, phase A: x1 -0.5 to 0 V, OTA coming from x2 = -0.25 V
* States are the differential voltage across Cf1 and Cf2. Each of the three phases is held for 1 us
* more than its 293 ns (hold), so the run shows the value the phase settles to. Switch leakage moves a
* held state slowly and steadily, so the settled value is the straight line through the last 400 ns
* of the phase, read back at 250 ns. The error is the distance of the state 250 ns after the early
* phase rises from that line, relative to the step. The step ceiling stays at 0.5 ns throughout: a
* 5 ns ceiling in the held stretch moved x1 by 0.15 % at tt, more than the error being measured.
.param vin_frac=-1
.param vin_final=1
.param hold=1u
.param t_run={13*slot}
.param t_step={t_run+4*slot+hold}
.param t_stop={t_run+24*slot+3*hold}
.include benches/common/settle_fixture.spice
.csparam t_run={t_run}
.csparam slot={slot}
.csparam sample={sample}
.csparam hold={hold}
.csparam t_stop={t_stop}

.control
tran 0.5n $&t_stop

* STATE LEFT BY RESET
* Read at the end of slot 0 of the first sample, after RST has opened and before phase A starts.
let time_release = t_run + slot - 1e-9
meas tran release_x1 find v(x1) at=$&time_release
meas tran release_x2 find v(x2) at=$&time_release

* STEPS
* Each is read 1 ns before its early phase rises, 250 ns after, and over the last 400 ns before the
* early phase falls.
let rise_a0 = t_run + slot
let rise_b0 = t_run + 9*slot + hold
let rise_a1 = t_run + sample + slot + 2*hold
let length = 6*slot + hold
let back = length - 1e-9 - 250e-9
let time_a0_before = rise_a0 - 1e-9
let time_a0_250 = rise_a0 + 250e-9
let time_a0_line = rise_a0 + length - 401e-9
let time_a0_end = rise_a0 + length - 1e-9
let time_b0_before = rise_b0 - 1e-9
let time_b0_250 = rise_b0 + 250e-9
let time_b0_line = rise_b0 + length - 401e-9
let time_b0_end = rise_b0 + length - 1e-9
let time_a1_before = rise_a1 - 1e-9
let time_a1_250 = rise_a1 + 250e-9
let time_a1_line = rise_a1 + length - 401e-9
let time_a1_end = rise_a1 + length - 1e-9
meas tran a0_before find v(x1) at=$&time_a0_before
meas tran a0_250 find v(x1) at=$&time_a0_250
meas tran a0_line find v(x1) at=$&time_a0_line
meas tran a0_end find v(x1) at=$&time_a0_end
meas tran b0_before find v(x2) at=$&time_b0_before
meas tran b0_250 find v(x2) at=$&time_b0_250
meas tran b0_line find v(x2) at=$&time_b0_line
meas tran b0_end find v(x2) at=$&time_b0_end
meas tran a1_before find v(x1) at=$&time_a1_before
meas tran a1_250 find v(x1) at=$&time_a1_250
meas tran a1_line find v(x1) at=$&time_a1_line
meas tran a1_end find v(x1) at=$&time_a1_end

* SETTLED VALUES
let slope_a0 = (a0_end - a0_line) / 400e-9
let slope_b0 = (b0_end - b0_line) / 400e-9
let slope_a1 = (a1_end - a1_line) / 400e-9
let settled_a0 = a0_end - slope_a0 * back
let settled_b0 = b0_end - slope_b0 * back
let settled_a1 = a1_end - slope_a1 * back

* HELD STATES ACROSS THE OPEN-LOOP SLOTS
let time_slot7 = rise_a0 + length + 1e-9
let time_slot8 = time_slot7 + slot
let time_slot15 = rise_b0 + length + 1e-9
let time_slot16 = time_slot15 + slot
meas tran x1_slot7_start find v(x1) at=$&time_slot7
meas tran x1_slot7_end find v(x1) at=$&time_slot8
meas tran x2_slot15_start find v(x2) at=$&time_slot15
meas tran x2_slot15_end find v(x2) at=$&time_slot16

* OUTPUT COMMON MODE AT RELEASE
let out_cm = 0.5 * (v(xcore.outp) + v(xcore.outn))
let time_cm = t_run - 1e-9
meas tran cm_release find out_cm at=$&time_cm

let error_int1_a = 100 * abs(a0_250 - settled_a0) / abs(settled_a0 - a0_before)
let error_int1_b = 100 * abs(a1_250 - settled_a1) / abs(settled_a1 - a1_before)
let error_int2 = 100 * abs(b0_250 - settled_b0) / abs(settled_b0 - b0_before)
let error_int1 = max(error_int1_a, error_int1_b)
let error = max(error_int1, error_int2)
let release_int1 = 1e3 * abs(release_x1)
let release_int2 = 1e3 * abs(release_x2)
let state_int1 = 1e3 * a0_end
let state_int2 = 1e3 * b0_end
let step_int1 = 1e3 * (a0_end - a0_before)
let step_int1_b = 1e3 * (a1_end - a1_before)
let step_int2 = 1e3 * (b0_end - b0_before)
let leak_int1 = 1e-3 * max(abs(slope_a0), abs(slope_a1))
let leak_int2 = 1e-3 * abs(slope_b0)
let drift_int1 = 1e3 * abs(x1_slot7_end - x1_slot7_start)
let drift_int2 = 1e3 * abs(x2_slot15_end - x2_slot15_start)
echo "error_pct = $&error"
echo "error_int1_pct = $&error_int1"
echo "error_int2_pct = $&error_int2"
echo "release_x1_mv = $&release_int1"
echo "release_x2_mv = $&release_int2"
echo "state_int1_mv = $&state_int1"
echo "state_int2_mv = $&state_int2"
echo "step_int1_mv = $&step_int1"
echo "step_int1_return_mv = $&step_int1_b"
echo "step_int2_mv = $&step_int2"
echo "held_slope_int1_mv_per_us = $&leak_int1"
echo "held_slope_int2_mv_per_us = $&leak_int2"
echo "held_drift_int1_mv = $&drift_int1"
echo "held_drift_int2_mv = $&drift_int2"
echo "output_cm_release_v = $&cm_release"
.endc
.end
