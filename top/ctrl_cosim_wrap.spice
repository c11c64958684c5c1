.include top/ctrl_cosim.spice

.subckt houla_ctrl vdd vss clk pd cmp3 cmp2 cmp1 cmp0 trim3 trim2 trim1 trim0 p1e p1 p2e p2 latch rst sel4
+ sel3 sel2 sel1 sel0 trim_onehot15 trim_onehot14 trim_onehot13 trim_onehot12 trim_onehot11 trim_onehot10
+ trim_onehot9 trim_onehot8 trim_onehot7 trim_onehot6 trim_onehot5 trim_onehot4 trim_onehot3 trim_onehot2
+ trim_onehot1 trim_onehot0 code2 code1 code0 valid ready
xcosim vdd vss clk pd cmp3 cmp2 cmp1 cmp0 trim3 trim2 trim1 trim0 p1e p1 p2e p2 latch rst sel4 sel3 sel2 sel1
+ sel0 trim_onehot15 trim_onehot14 trim_onehot13 trim_onehot12 trim_onehot11 trim_onehot10 trim_onehot9
+ trim_onehot8 trim_onehot7 trim_onehot6 trim_onehot5 trim_onehot4 trim_onehot3 trim_onehot2 trim_onehot1
+ trim_onehot0 code2 code1 code0 valid ready ctrl_cosim
.ends houla_ctrl
