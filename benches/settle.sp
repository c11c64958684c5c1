HOULA integrator settling after a full-scale step
* The input is -FS during reset and +FS from the middle of the first sample, with the DAC on zero. Each
* step starts with the OTA output on the other integrator's held value.
*   int1, sample 0, phase A: x1 0 to -0.5 V, OTA coming from x2 = 0
*   int2, sample 0, phase B: x2 0 to -0.25 V, OTA coming from x1 = -0.5 V
*   int1, sample 1, phase A: x1 -0.5 to 0 V, OTA coming from x2 = -0.25 V
* States are the differential voltage across Cf1 and Cf2. The error is the distance 250 ns after the
* early phase rises from the value that the phase settles to, relative to the step. That value comes
* from a second run in which each of the three phases is held for 3 us more (hold). Switch leakage
* moves a held state slowly and steadily, so the settled value is the straight line through the last
* microsecond of the held phase, read back at 250 ns, and the bench prints the slope it removed.
.param vin_frac=-1
.param vin_final=1
.param t_run={13*slot}
.param t_step={t_run+4*slot+hold}
.param t_stop={t_run+24*slot}
.include benches/common/settle_fixture.spice
.csparam t_run={t_run}
.csparam slot={slot}
.csparam sample={sample}
.csparam t_stop={t_stop}

.control
tran 0.5n $&t_stop

* STATE LEFT BY RESET
* Read at the end of slot 0 of the first sample, after RST has opened and before phase A starts.
let time_release = t_run + slot - 1e-9
meas tran release_x1 find v(x1) at=$&time_release
meas tran release_x2 find v(x2) at=$&time_release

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
let time_cm = t_run - 1e-9
meas tran cm_release find out_cm at=$&time_cm

let release_int1 = 1e3 * abs(release_x1)
let release_int2 = 1e3 * abs(release_x2)
let state_int1 = 1e3 * a0_end
let state_int2 = 1e3 * b0_end
let step_int1 = 1e3 * (a0_end - a0_before)
let step_int1_b = 1e3 * (a1_end - a1_before)
let step_int2 = 1e3 * (b0_end - b0_before)
let end_error_int1 = 100 * max(abs(a0_250 - a0_end) / abs(a0_end - a0_before), abs(a1_250 - a1_end) / abs(a1_end - a1_before))
let end_error_int2 = 100 * abs(b0_250 - b0_end) / abs(b0_end - b0_before)
let drift_int1 = 1e3 * abs(x1_slot7_end - x1_slot7_start)
let drift_int2 = 1e3 * abs(x2_slot15_end - x2_slot15_start)
echo "error_phase_end_int1_pct = $&end_error_int1"
echo "error_phase_end_int2_pct = $&end_error_int2"
echo "release_x1_mv = $&release_int1"
echo "release_x2_mv = $&release_int2"
echo "state_int1_mv = $&state_int1"
echo "state_int2_mv = $&state_int2"
echo "step_int1_mv = $&step_int1"
echo "step_int1_return_mv = $&step_int1_b"
echo "step_int2_mv = $&step_int2"
echo "held_drift_int1_mv = $&drift_int1"
echo "held_drift_int2_mv = $&drift_int2"
echo "output_cm_release_v = $&cm_release"

* The held run makes a new plot, so the figures it needs are carried over as variables.
set at_a0 = "$&a0_250"
set at_b0 = "$&b0_250"
set at_a1 = "$&a1_250"
set base_run = "$&t_run"
set base_slot = "$&slot"
set base_stop = "$&t_stop"

* SETTLED VALUES
alterparam hold=3u
reset
set hold_time = 3e-6
let held_stop = $base_stop + 3*$hold_time
tran 0.5n $&held_stop 0 5n
let hold = $hold_time
let held_a0 = $base_run + $base_slot
let held_b0 = $base_run + 9*$base_slot + hold
let held_a1 = $base_run + 17*$base_slot + 2*hold
let held_length = 6*$base_slot + hold
let a0_held_before = held_a0 - 1e-9
let a0_line_start = held_a0 + held_length - 1e-6 - 1e-9
let a0_line_end = held_a0 + held_length - 1e-9
let b0_held_before = held_b0 - 1e-9
let b0_line_start = held_b0 + held_length - 1e-6 - 1e-9
let b0_line_end = held_b0 + held_length - 1e-9
let a1_held_before = held_a1 - 1e-9
let a1_line_start = held_a1 + held_length - 1e-6 - 1e-9
let a1_line_end = held_a1 + held_length - 1e-9
meas tran s_a0_before find v(x1) at=$&a0_held_before
meas tran s_a0_start find v(x1) at=$&a0_line_start
meas tran s_a0_end find v(x1) at=$&a0_line_end
meas tran s_b0_before find v(x2) at=$&b0_held_before
meas tran s_b0_start find v(x2) at=$&b0_line_start
meas tran s_b0_end find v(x2) at=$&b0_line_end
meas tran s_a1_before find v(x1) at=$&a1_held_before
meas tran s_a1_start find v(x1) at=$&a1_line_start
meas tran s_a1_end find v(x1) at=$&a1_line_end

* each line read back to 250 ns after its phase rose
let back = held_length - 1e-9 - 250e-9
let slope_a0 = (s_a0_end - s_a0_start) / 1e-6
let slope_b0 = (s_b0_end - s_b0_start) / 1e-6
let slope_a1 = (s_a1_end - s_a1_start) / 1e-6
let settled_a0 = s_a0_end - slope_a0 * back
let settled_b0 = s_b0_end - slope_b0 * back
let settled_a1 = s_a1_end - slope_a1 * back
let error_int1_a = 100 * abs($at_a0 - settled_a0) / abs(settled_a0 - s_a0_before)
let error_int1_b = 100 * abs($at_a1 - settled_a1) / abs(settled_a1 - s_a1_before)
let error_int2 = 100 * abs($at_b0 - settled_b0) / abs(settled_b0 - s_b0_before)
let error_int1 = max(error_int1_a, error_int1_b)
let error = max(error_int1, error_int2)
let leak_int1 = 1e-3 * max(abs(slope_a0), abs(slope_a1))
let leak_int2 = 1e-3 * abs(slope_b0)
echo "error_pct = $&error"
echo "error_int1_pct = $&error_int1"
echo "error_int2_pct = $&error_int2"
echo "held_slope_int1_mv_per_us = $&leak_int1"
echo "held_slope_int2_mv_per_us = $&leak_int2"
.endc
.end
