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
* CLOCK THROUGH KIT INVERTERS
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 48.328125n 97.65625n)

xdut vdd 0 inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready houla

.save i(vdd) i(vrefp) i(vrefn) v(vdd) v(refp_src) v(refn_src) v(ready)

* SOLVER
* KLU, and the run ends with the window. The 2 ns step ceiling reads the power within 0.03 uW of a
* 1 ns one in about two thirds of the time, while a 3 ns ceiling read 0.96 uW high. Bypass skips the
* idle devices and gives the same power to six digits in 8 % less time.
.options klu bypass=1
.tran 2n 9.5625u 0 2n

* AVERAGES OVER TWO SAMPLES
* READY must be up before the window opens, or the loop is not converting and no figure is printed.
.control
run
rusage totiter tranpoints trantime
let ready_share = v(ready) / v(vdd)
let supply_power = -v(vdd) * i(vdd)
let reference_power = -v(refp_src) * i(vrefp) - v(refn_src) * i(vrefn)
meas tran t_ready when ready_share=0.5 rise=1
meas tran p_supply avg supply_power from=8.0e-6 to=9.5625e-6
meas tran p_reference avg reference_power from=8.0e-6 to=9.5625e-6
if t_ready < 8.0e-6
  let power = 1e6 * (p_supply + p_reference)
  let reference = 1e6 * p_reference
  echo "power_uw = $&power"
  echo "reference_uw = $&reference"
else
  echo "READY rose at $&t_ready s, after the window"
end
.endc
.end
