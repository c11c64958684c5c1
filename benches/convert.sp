HOULA burst conversion from power-down release at the trim points
* Codes and VALID go to codes.txt; the post script takes the first 128 valid codes.
.param trim_code=8
.param t_step=1
.param vin_final={vin_frac}
.param t_release=0.3u
.include benches/common/macro_sources.spice
* CLOCK
* CLK reaches only the RTL's input bridge here, so a sine gives it the same edges as a pulse through
* kit inverters, rising at 0.25 ns. A pulse costs the solver about 17 time points an edge in
* breakpoint restarts, and most of the 16 edges of a sample move no phase. The sine alone would let the
* bridge see an edge up to 7 ns late, so a dummy source puts one breakpoint 0.2 ns after every crossing.
vclk clk 0 sin({vdd/2} {vdd/2} 10.24e6 0 0 -0.9216)
vedge edge_marks 0 pwl(0.45n 0 49.278125n 0 r=0.45n)
redge edge_marks 0 1k
.include top/houla.spice
.include top/ctrl_cosim_wrap.spice

xdut vdd 0 inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready houla

.save v(code2) v(code1) v(code0) v(valid) v(ready)
* SOLVER
* A 20 ns step ceiling and KLU cut the CPU time by about 2.4 times against a 1 ns ceiling and the
* default solver. The switch edges still set the step, and the 128-code mean at +0.8 of full scale was
* the same as with a 5 ns ceiling. Bypass skips the devices whose terminals did not move, such as the
* trim drivers and the idle string switches.
.options klu bypass=1
.tran 20n 107.5u
.control
* With the RTL's code model in the circuit ngspice lowers trtol from 7 to 1 for every device. xtrtol
* gives the analog part its default truncation-error control back (Design notes, N29).
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(code2) v(code1) v(code0) v(valid) v(ready)
.endc
.end
