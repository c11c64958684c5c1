* SWITCH DRIVERS
* Every control line leaves the logic through two kit inverters, so each switch sees a real edge and its
* complement skewed by one inverter delay.
.subckt drive_pair in out out_b vdd vss
xinv_b in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_4
xinv out_b vss vss vdd vdd out sky130_fd_sc_hd__inv_4
.ends drive_pair

* static lines need no strength
.subckt drive_static in out out_b vdd vss
xinv_b in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_1
xinv out_b vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends drive_static

* ANALOG CORE
* Logic-side pins end in _l. Comparator decisions return through kit buffers as cmp3..cmp0.
.subckt houla_core vdd vss inp inn refp refn ibias pd
+ p1e_l p1_l p2e_l p2_l latch_l rst_l sel4_l sel3_l sel2_l sel1_l sel0_l
+ trim15_l trim14_l trim13_l trim12_l trim11_l trim10_l trim9_l trim8_l
+ trim7_l trim6_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l
+ cmp3 cmp2 cmp1 cmp0

* phase, reset and power-down drivers
xdp1e p1e_l p1e p1e_b vdd vss drive_pair
xdp1 p1_l p1 p1_b vdd vss drive_pair
xdp2e p2e_l p2e p2e_b vdd vss drive_pair
xdp2 p2_l p2 p2_b vdd vss drive_pair
xdlatch latch_l latch latch_b vdd vss drive_pair
xdrst rst_l rst rst_b vdd vss drive_pair
xdpd pd pd_int pd_b vdd vss drive_pair

* DAC select drivers
xdsel4 sel4_l sel4 sel4_b vdd vss drive_pair
xdsel3 sel3_l sel3 sel3_b vdd vss drive_pair
xdsel2 sel2_l sel2 sel2_b vdd vss drive_pair
xdsel1 sel1_l sel1 sel1_b vdd vss drive_pair
xdsel0 sel0_l sel0 sel0_b vdd vss drive_pair

* trim drivers
xdtrim15 trim15_l trim15 trim15_b vdd vss drive_static
xdtrim14 trim14_l trim14 trim14_b vdd vss drive_static
xdtrim13 trim13_l trim13 trim13_b vdd vss drive_static
xdtrim12 trim12_l trim12 trim12_b vdd vss drive_static
xdtrim11 trim11_l trim11 trim11_b vdd vss drive_static
xdtrim10 trim10_l trim10 trim10_b vdd vss drive_static
xdtrim9 trim9_l trim9 trim9_b vdd vss drive_static
xdtrim8 trim8_l trim8 trim8_b vdd vss drive_static
xdtrim7 trim7_l trim7 trim7_b vdd vss drive_static
xdtrim6 trim6_l trim6 trim6_b vdd vss drive_static
xdtrim5 trim5_l trim5 trim5_b vdd vss drive_static
xdtrim4 trim4_l trim4 trim4_b vdd vss drive_static
xdtrim3 trim3_l trim3 trim3_b vdd vss drive_static
xdtrim2 trim2_l trim2 trim2_b vdd vss drive_static
xdtrim1 trim1_l trim1 trim1_b vdd vss drive_static
xdtrim0 trim0_l trim0 trim0_b vdd vss drive_static

* bias, string, OTA, integrators
xbias vdd vss ibias pd_int pd_b ib_ota bias
xstring vdd vss refp refn pd_int pd_b sel4 sel3 sel2 sel1 sel0 sel4_b sel3_b sel2_b sel1_b sel0_b
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim15_b trim14_b trim13_b trim12_b trim11_b trim10_b trim9_b trim8_b
+ trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+ dac_p dac_n th3 th2 th1 th0 vmid vcmi string_dac
xota vdd vss sum1p sum1n sum2p sum2n outp outn cf1p cf1n cf2p cf2n
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b vmid ib_ota pd_int pd_b ota
xnet vdd vss inp inn dac_p dac_n vcmi vmid sum1p sum1n cf1p cf1n sum2p sum2n cf2p cf2n outp outn
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b sc_network

* flash quantizer, thresholds +187.5 +62.5 -62.5 -187.5 mV on outp - outn
xcmp3 vdd vss outp outn th3 th0 latch q3 qb3 comparator
xcmp2 vdd vss outp outn th2 th1 latch q2 qb2 comparator
xcmp1 vdd vss outp outn th1 th2 latch q1 qb1 comparator
xcmp0 vdd vss outp outn th0 th3 latch q0 qb0 comparator
xbq3 q3 vss vss vdd vdd cmp3 sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vdd vdd cmp2 sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vdd vdd cmp1 sky130_fd_sc_hd__buf_1
xbq0 q0 vss vss vdd vdd cmp0 sky130_fd_sc_hd__buf_1

* estimated wire loads of the shared OTA outputs
cw_outp outp vss 30f
cw_outn outn vss 30f
.ends houla_core

* MACRO
* houla_ctrl is the conversion control. A deck includes exactly one of top/ctrl_gates_wrap.spice (the
* synthesised netlist on kit-cell transistors) or top/ctrl_cosim_wrap.spice (the RTL in Icarus through d_cosim).
.subckt houla vdd vss inp inn refp refn ibias clk pd trim3 trim2 trim1 trim0 code2 code1 code0 valid ready
xcore vdd vss inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel4_l sel3_l sel2_l sel1_l sel0_l
+ oh15 oh14 oh13 oh12 oh11 oh10 oh9 oh8 oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0 cmp3 cmp2 cmp1 cmp0 houla_core
xctrl vdd vss clk pd cmp3 cmp2 cmp1 cmp0 trim3 trim2 trim1 trim0 p1e_l p1_l p2e_l p2_l latch_l rst_l
+ sel4_l sel3_l sel2_l sel1_l sel0_l oh15 oh14 oh13 oh12 oh11 oh10 oh9 oh8 oh7 oh6 oh5 oh4 oh3 oh2 oh1 oh0
+ code2_l code1_l code0_l valid_l ready_l houla_ctrl
xbo2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbo1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbo0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbov valid_l vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xbor ready_l vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends houla
