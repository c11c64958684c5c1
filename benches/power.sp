HOULA active power, converting, logic on kit-cell transistors
* Two samples are averaged once the wake sequence is over and the loop converts a half-scale input.
.param trim_code=8
.param t_step=1
.param vin_final={vin_frac}
.param t_release=0.3u
.param vin_frac=0.5
.include benches/common/macro_sources.spice
.include top/houla.spice
.include top/ctrl_gates_wrap.spice
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 48.328125n 97.65625n)

xdut vdd 0 inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready houla

.save i(vdd) i(vrefp) i(vrefn) v(ready)
.tran 1n 9.7u
.meas tran i_vdd avg i(vdd) from=8.0u to=9.5625u
.meas tran i_refp avg i(vrefp) from=8.0u to=9.5625u
.meas tran i_refn avg i(vrefn) from=8.0u to=9.5625u
.meas tran t_ready when v(ready)={vdd/2} rise=1
.control
run
let power = -1e6 * (vdd * i_vdd + vrefp * i_refp + vrefn * i_refn)
let reference = -1e6 * (vrefp * i_refp + vrefn * i_refn)
echo "power_uw = $&power"
echo "reference_uw = $&reference"
.endc
.end
