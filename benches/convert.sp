HOULA burst conversion from power-down release at the trim points
* Codes and VALID go to codes.txt; the post script takes the first 128 valid codes.
.param trim_code=8
.param t_step=1
.param vin_final={vin_frac}
.param t_release=0.3u
.include benches/common/macro_sources.spice
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 48.328125n 97.65625n)
.include top/houla.spice
.include top/ctrl_cosim_wrap.spice

xdut vdd 0 inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready houla

.save v(code2) v(code1) v(code0) v(valid) v(ready)
* SOLVER
* A 20 ns step ceiling and KLU cut the CPU time by about 2.4 times against a 1 ns ceiling and the
* default solver. The switch edges still set the step, and the 128-code mean at +0.8 of full scale was
* the same as with a 5 ns ceiling.
.options klu
.tran 20n 107.5u
.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
