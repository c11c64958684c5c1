comparator bench: decision time, offset and kickback

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk latch_b 0 pulse({vdd} 0 100n 1n 1n 19n 40n)
xdrv latch_b 0 0 vdd vdd latch sky130_fd_sc_hd__inv_2

* SIGNAL SOURCES
* The differential steps -50 mV, +1 mV, -1 mV, -40 mV, then ramps to +40 mV at 0.5 mV per latch cycle.
vsp srcp 0 pwl(0 {vcm_in-0.025} 122n {vcm_in-0.025} 123n {vcm_in+0.0005} 202n {vcm_in+0.0005} 203n {vcm_in-0.0005}
+ 262n {vcm_in-0.0005} 263n {vcm_in-0.02} 322n {vcm_in-0.02} 6722n {vcm_in+0.02})
vsn srcn 0 pwl(0 {vcm_in+0.025} 122n {vcm_in+0.025} 123n {vcm_in-0.0005} 202n {vcm_in-0.0005} 203n {vcm_in+0.0005}
+ 262n {vcm_in+0.0005} 263n {vcm_in+0.02} 322n {vcm_in+0.02} 6722n {vcm_in-0.02})
rsp srcp inp 5k
rsn srcn inn 5k
cinp inp 0 0.3p
cinn inn 0 0.3p

* THRESHOLD TAPS
vth thr 0 {vcm_in}
rthp thr thp 5k
rthn thr thn 5k

* DEVICE AND LOAD
xdut vdd 0 inp inn thp thn latch q qb comparator
xloadq q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
xloadqb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
save latch q qb inp inn srcp srcn
tran 0.05n 6800n

* DECISION AT 1 MV
meas tran t_pos trig v(latch) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=130n
meas tran t_neg trig v(latch) val=0.9 rise=4 targ v(qb) val=0.9 rise=1 td=210n
let decide = max(t_pos, t_neg) * 1e9
echo "decide_ns = $&decide"

* KICKBACK
meas tran inp_hi max v(inp) from=150n to=200n
meas tran inp_lo min v(inp) from=150n to=200n
meas tran inn_hi max v(inn) from=150n to=200n
meas tran inn_lo min v(inn) from=150n to=200n
meas tran base_p find v(srcp) at=175n
meas tran base_n find v(srcn) at=175n
let vdiff = v(inp) - v(inn)
meas tran diff_hi max vdiff from=150n to=200n
meas tran diff_lo min vdiff from=150n to=200n
let kick_p = max(abs(inp_hi - base_p), abs(inp_lo - base_p))
let kick_n = max(abs(inn_hi - base_n), abs(inn_lo - base_n))
let kick = max(kick_p, kick_n) * 1e3
echo "kickback_mv = $&kick"
let kick_diff = max(abs(diff_hi - base_p + base_n), abs(diff_lo - base_p + base_n)) * 1e3
echo "kickback_diff_mv = $&kick_diff"

* OFFSET FROM THE RAMP
* The flip is credited to the latch edge before it, and half a step is taken off the input there.
meas tran t_flip when v(q)=0.9 rise=1 td=330n
let edge = 100e-9 + floor((t_flip - 100e-9) / 40e-9) * 40e-9
let offset_signed = (-0.04 + 0.08 * (edge - 322e-9) / 6.4e-6 - 0.00025) * 1e3
let offset = abs(offset_signed)
echo "offset_mv = $&offset"
echo "offset_signed_mv = $&offset_signed"
.endc
.end
