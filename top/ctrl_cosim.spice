* CONVERSION CONTROL, RTL IN ICARUS
* The bridges are referred to ground, and the benches hold vss there. Input thresholds are equal, so a
* slow edge never hands Icarus an unknown, which it would count as a second clock edge.
.subckt ctrl_cosim vdd vss clk pd cmp3 cmp2 cmp1 cmp0 trim3 trim2 trim1 trim0 p1e p1 p2e p2 latch rst
+ sel4 sel3 sel2 sel1 sel0 trim_onehot15 trim_onehot14 trim_onehot13 trim_onehot12 trim_onehot11
+ trim_onehot10 trim_onehot9 trim_onehot8 trim_onehot7 trim_onehot6 trim_onehot5 trim_onehot4
+ trim_onehot3 trim_onehot2 trim_onehot1 trim_onehot0 code2 code1 code0 valid ready

* inputs, module declaration order with each vector MSB first
ain [clk pd cmp3 cmp2 cmp1 cmp0 trim3 trim2 trim1 trim0]
+ [d_clk d_pd d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_trim3 d_trim2 d_trim1 d_trim0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* RTL
* The delay stands for the clock-to-output time of a kit flip-flop at tt.
acosim [d_clk d_pd d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_p1e d_p1 d_p2e d_p2 d_latch d_rst d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_oh15 d_oh14 d_oh13 d_oh12 d_oh11 d_oh10 d_oh9 d_oh8 d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0
+ d_code2 d_code1 d_code0 d_valid d_ready] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ctrl.vvp"] delay=0.3n

* outputs
* Edges of 0.2 ns are those of a small kit cell driving one inv_4 input.
aout [d_p1e d_p1 d_p2e d_p2 d_latch d_rst d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_oh15 d_oh14 d_oh13 d_oh12 d_oh11 d_oh10 d_oh9 d_oh8 d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0
+ d_code2 d_code1 d_code0 d_valid d_ready]
+ [p1e p1 p2e p2 latch rst sel4 sel3 sel2 sel1 sel0
+ trim_onehot15 trim_onehot14 trim_onehot13 trim_onehot12 trim_onehot11 trim_onehot10 trim_onehot9
+ trim_onehot8 trim_onehot7 trim_onehot6 trim_onehot5 trim_onehot4 trim_onehot3 trim_onehot2 trim_onehot1
+ trim_onehot0 code2 code1 code0 valid ready] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.ends ctrl_cosim
