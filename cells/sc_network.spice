* UNIT CAPACITOR
* Bottom plate (c1, metal3) goes on the driven input plate. The kit model has no bottom-plate parasitic,
* so 2.5 fF to substrate (about 3.7% of the unit) stands in as an estimated wire load until it is drawn.
.subckt cu1 top bottom vss
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
cbp bottom vss 2.5f
.ends cu1

* binary banks, every unit its own instance
.subckt cu2 top bottom vss
xa top bottom vss cu1
xb top bottom vss cu1
.ends cu2

.subckt cu4 top bottom vss
xa top bottom vss cu2
xb top bottom vss cu2
.ends cu4

.subckt cu8 top bottom vss
xa top bottom vss cu4
xb top bottom vss cu4
.ends cu8

.subckt cu16 top bottom vss
xa top bottom vss cu8
xb top bottom vss cu8
.ends cu16

* TRANSMISSION GATE
* Low-Vt pair: at slow_cold and 0.9 V the PMOS has little overdrive, so the NMOS is the wider device.
.subckt tg a b on off vdd vss wn=2 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tg

* INTEGRATOR NETWORK
* Each input capacitor is named after the summing node it serves. Caps on the p summing node sample the n
* input and the n DAC tap, so that x1 and x2 (outp - outn) grow with INP - INN and fall with the DAC level.
.subckt sc_network vdd vss inp inn dac_p dac_n vcmi vmid sum1p sum1n cf1p cf1n sum2p sum2n cf2p cf2n outp outn
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b

* integrator 1 feedback, 30 Cu
xcf1p_a sum1p cf1n vss cu16
xcf1p_b sum1p cf1n vss cu8
xcf1p_c sum1p cf1n vss cu4
xcf1p_d sum1p cf1n vss cu2
xcf1n_a sum1n cf1p vss cu16
xcf1n_b sum1n cf1p vss cu8
xcf1n_c sum1n cf1p vss cu4
xcf1n_d sum1n cf1p vss cu2

* integrator 2 feedback, 8 Cu
xcf2p sum2p cf2n vss cu8
xcf2n sum2n cf2p vss cu8

* Cin1, 15 Cu
xcinp_a cinsp cinip vss cu8
xcinp_b cinsp cinip vss cu4
xcinp_c cinsp cinip vss cu2
xcinp_d cinsp cinip vss cu1
xcinn_a cinsn cinin vss cu8
xcinn_b cinsn cinin vss cu4
xcinn_c cinsn cinin vss cu2
xcinn_d cinsn cinin vss cu1

* Cdac1, 16 Cu
xcdacp cdacsp cdacip vss cu16
xcdacn cdacsn cdacin vss cu16

* C2s 4 Cu, C2d 2 Cu
xc2sp c2ssp c2sip vss cu4
xc2sn c2ssn c2sin vss cu4
xc2dp c2dsp c2dip vss cu2
xc2dn c2dsn c2din vss cu2

* Cin1 input plates: 1 pF behind the 1 kOhm source, 3 kOhm of switch keeps the phase-B tau near 4 ns
xsw_cin_ip cinip inn p2 p2_b vdd vss tg wn=4 wp=6
xsw_cin_in cinin inp p2 p2_b vdd vss tg wn=4 wp=6
xsw_cin_sh cinip cinin p1 p1_b vdd vss tg wn=4 wp=6

* Cdac1 input plates: the tap resistance dominates, the switch adds under 1 kOhm
xsw_cdac_ip cdacip dac_n p1 p1_b vdd vss tg wn=4 wp=6
xsw_cdac_in cdacin dac_p p1 p1_b vdd vss tg wn=4 wp=6
xsw_cdac_mp cdacip vmid p2 p2_b vdd vss tg wn=4 wp=6
xsw_cdac_mn cdacin vmid p2 p2_b vdd vss tg wn=4 wp=6

* integrator 1 summing plates, early phases
* 4 kOhm at 0.9 V and slow_cold into about 1 pF
xsw_cin_s1p cinsp sum1p p1e p1e_b vdd vss tg wn=4 wp=4
xsw_cin_s1n cinsn sum1n p1e p1e_b vdd vss tg wn=4 wp=4
xsw_cin_cmp cinsp vcmi p2e p2e_b vdd vss tg wn=4 wp=4
xsw_cin_cmn cinsn vcmi p2e p2e_b vdd vss tg wn=4 wp=4
xsw_cdac_s1p cdacsp sum1p p1e p1e_b vdd vss tg wn=4 wp=4
xsw_cdac_s1n cdacsn sum1n p1e p1e_b vdd vss tg wn=4 wp=4
xsw_cdac_cmp cdacsp vcmi p2e p2e_b vdd vss tg wn=4 wp=4
xsw_cdac_cmn cdacsn vcmi p2e p2e_b vdd vss tg wn=4 wp=4

* C2s input plates sample x1 in phase A, shorted in phase B
* 2 um NMOS: 12 kOhm at 0.9 V and slow_cold, 3.3 ns into a 0.27 pF C2s
xsw_c2s_ip c2sip outn p1 p1_b vdd vss tg wn=2 wp=2
xsw_c2s_in c2sin outp p1 p1_b vdd vss tg wn=2 wp=2
xsw_c2s_sh c2sip c2sin p2 p2_b vdd vss tg wn=2 wp=2

* C2d input plates: VMID in phase A, DAC in phase B
xsw_c2d_mp c2dip vmid p1 p1_b vdd vss tg wn=2 wp=2
xsw_c2d_mn c2din vmid p1 p1_b vdd vss tg wn=2 wp=2
xsw_c2d_ip c2dip dac_n p2 p2_b vdd vss tg wn=2 wp=2
xsw_c2d_in c2din dac_p p2 p2_b vdd vss tg wn=2 wp=2

* integrator 2 summing plates, early phases
xsw_c2s_s2p c2ssp sum2p p2e p2e_b vdd vss tg wn=2 wp=2
xsw_c2s_s2n c2ssn sum2n p2e p2e_b vdd vss tg wn=2 wp=2
xsw_c2s_cmp c2ssp vcmi p1e p1e_b vdd vss tg wn=2 wp=2
xsw_c2s_cmn c2ssn vcmi p1e p1e_b vdd vss tg wn=2 wp=2
xsw_c2d_s2p c2dsp sum2p p2e p2e_b vdd vss tg wn=2 wp=2
xsw_c2d_s2n c2dsn sum2n p2e p2e_b vdd vss tg wn=2 wp=2
xsw_c2d_cmp c2dsp vcmi p1e p1e_b vdd vss tg wn=2 wp=2
xsw_c2d_cmn c2dsn vcmi p1e p1e_b vdd vss tg wn=2 wp=2

* reset
* Summing plates go to VCMI and the output plates of each integrator are shorted together, so x1 and x2
* start at exactly zero and the input pair sees VCMI whatever the outputs do. A short across Cf would make
* the OTA a follower whose input common mode follows its outputs. Output plates are not tied to VMID,
* because VMID and VCMI share the string's centre node (about 6 kOhm): an OTA sinking its second-stage
* current into VMID pulled VCMI below the input pair's threshold and held itself off.
xsw_rst1sp sum1p vcmi rst rst_b vdd vss tg wn=2 wp=2
xsw_rst1sn sum1n vcmi rst rst_b vdd vss tg wn=2 wp=2
xsw_rst1o cf1p cf1n rst rst_b vdd vss tg wn=4 wp=4
* Cf2 must discharge within slot 15, after P2 has fallen, through both summing-plate switches and the
* output-plate short in series. The OTA offset leaves up to about 0.1 V on Cf2 before that, and at 1, 1
* and 2 um the time constant was 11.5 ns at slow_hot, which left about 1 mV at release.
xsw_rst2sp sum2p vcmi rst rst_b vdd vss tg wn=4 wp=4
xsw_rst2sn sum2n vcmi rst rst_b vdd vss tg wn=4 wp=4
xsw_rst2o cf2p cf2n rst rst_b vdd vss tg wn=4 wp=4

* estimated wire loads
cw_sum1p sum1p vss 20f
cw_sum1n sum1n vss 20f
cw_sum2p sum2p vss 10f
cw_sum2n sum2n vss 10f
cw_cinip cinip vss 15f
cw_cinin cinin vss 15f
cw_cdacip cdacip vss 15f
cw_cdacin cdacin vss 15f
.ends sc_network
