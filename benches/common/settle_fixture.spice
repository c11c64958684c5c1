.include benches/common/phases.spice
.options klu
.include top/houla.spice

* SUPPLY AND REFERENCES
* The run starts awake, with PD low, in the last reset sample. The wake bench covers power-down release.
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10
vpd pd 0 0

* IBIAS FROM A PMOS MIRROR ON VDD
vdd_ref vdd_ref 0 {vdd}
iref ref_diode 0 {ibias}
xmref ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH 1 KOHM
vinp inp_src 0 pwl(0 {vcm_in+vin_frac/2} {t_step} {vcm_in+vin_frac/2} {t_step+1n} {vcm_in+vin_final/2})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm_in-vin_frac/2} {t_step} {vcm_in-vin_frac/2} {t_step+1n} {vcm_in-vin_final/2})
rinn inn_src inn 1k

* CORE
xcore vdd 0 inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel_off sel_off sel2_l sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off trim8_l sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off cmp3 cmp2 cmp1 cmp0 houla_core

* INITIAL STATE
* The CMFB node and the shorted input plates of Cin1 have no DC path in phase A, so the operating point
* holds them, and the OTA outputs, at their usual levels. The CMFB node starts at its tt level, within
* 50 mV of the other corners', and the SC CMFB removes what is left during the reset sample.
.ic v(xcore.xota.cmfb)=0.72 v(xcore.outp)={(vrefp+vrefn)/2} v(xcore.outn)={(vrefp+vrefn)/2}
+ v(xcore.xnet.cinip)={vcm_in} v(xcore.xnet.cinin)={vcm_in}

bx1 x1 0 v = v(xcore.cf1p) - v(xcore.sum1n) - v(xcore.cf1n) + v(xcore.sum1p)
bx2 x2 0 v = v(xcore.cf2p) - v(xcore.sum2n) - v(xcore.cf2n) + v(xcore.sum2p)
.save v(x1) v(x2) v(xcore.outp) v(xcore.outn)
