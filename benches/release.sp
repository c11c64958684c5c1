HOULA integrator states at reset release
* The settle bench's fixture, stopped at the end of slot 0 of the first sample, where RST has opened
* the shorts across Cf1 and Cf2 and phase A has not yet started.
.param vin_frac=-1
.param vin_final=1
.param t_run={13*slot}
.param hold=0
.param t_step={t_run+4*slot}
.param t_stop={t_run+slot}
.include benches/common/settle_fixture.spice
.csparam t_run={t_run}
.csparam slot={slot}
.csparam t_stop={t_stop}

.control
tran 0.5n $&t_stop
let time_release = t_run + slot - 1e-9
meas tran release_x1 find v(x1) at=$&time_release
meas tran release_x2 find v(x2) at=$&time_release
let release_int1 = 1e3 * abs(release_x1)
let release_int2 = 1e3 * abs(release_x2)
echo "release_x1_mv = $&release_int1"
echo "release_x2_mv = $&release_int2"
.endc
.end
