* SUPPLY AND REFERENCES
* The reference pins see the 10 Ohm of an off-chip reference buffer.
vdd vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 10

* IBIAS FROM A PMOS MIRROR ON VDD
* Long devices so the mirror output barely moves with the IBIAS pin voltage. The diode branch has a supply
* of its own, so VDD carries exactly the current that IBIAS draws.
vdd_ref vdd_ref 0 {vdd}
iref ref_diode 0 {ibias}
xmref ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT THROUGH 1 KOHM
* vin_frac of full scale, changing to vin_final at t_step
vinp inp_src 0 pwl(0 {vcm_in+vin_frac/2} {t_step} {vcm_in+vin_frac/2} {t_step+1n} {vcm_in+vin_final/2})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 {vcm_in-vin_frac/2} {t_step} {vcm_in-vin_frac/2} {t_step+1n} {vcm_in-vin_final/2})
rinn inn_src inn 1k

* Each deck drives clk.

* POWER-DOWN RELEASE
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
xpd1 pd_src 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xpd2 pd_b 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* STATIC TRIM CODE
vtrim3 trim3_src 0 {vdd*floor(trim_code/8)}
vtrim2 trim2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* OUTPUT LOADS, THE NEXT STAGE
cl_code2 code2 0 10f
cl_code1 code1 0 10f
cl_code0 code0 0 10f
cl_valid valid 0 10f
cl_ready ready 0 10f
