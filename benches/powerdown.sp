HOULA power-down current, clock held, logic on kit-cell transistors
* A few clock edges with PD high set every register, then the clock stops low and the current settles.
.param trim_code=8
.param t_step=1
.param vin_final={vin_frac}
.param t_release=1
.param vin_frac=0
.include benches/common/macro_sources.spice
.include top/houla.spice
.include top/ctrl_gates_wrap.spice
* CLOCK THROUGH KIT INVERTERS
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 48.328125n 97.65625n 8)

xdut vdd 0 inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready houla

.save i(vdd) i(vrefp) i(vrefn)

* SOLVER
* KLU and a 20 ns step ceiling in place of the 1 ns that the step size implied. Once the clock stops,
* nothing moves faster than the settling that the window waits for.
.options klu
.tran 1n 6u 0 20n

.control
run
rusage totiter tranpoints trantime
meas tran i_vdd avg i(vdd) from=5u to=6u
meas tran i_refp avg i(vrefp) from=5u to=6u
meas tran i_refn avg i(vrefn) from=5u to=6u
let current = -1e6 * i_vdd + abs(1e6 * i_refp) + abs(1e6 * i_refn)
echo "current_ua = $&current"
.endc
.end
