* LOW-VT TRANSMISSION GATE
.subckt ota_tg a b on off vdd vss wn=4 wp=4
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ota_tg

* MIM CAPACITOR
* The kit model has no bottom plate to substrate. Extraction of the layout adds it.
.subckt ota_mim top bottom w=5.65 l=5.65
xc top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends ota_mim

.subckt ota vdd vss sum1p sum1n sum2p sum2n outp outn cf1p cf1n cf2p cf2n p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b
+ vmid ib pd pd_b

* BIAS
* Every PMOS that stacks against the input pair is low-Vt: pfet_01v8 needs 1.35 V of source-gate
* voltage at slow_cold, which leaves the input pair no drain-source voltage under 1.62 V.
xmpref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ reference diode, 10 uA
xmpbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 1:1 into the NMOS diode
xmnref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ NMOS diode, 10 uA at 2.5 uA/um keeps the tail's vdsat low

* The SC CMFB takes its reference from a diode of its own. Its switches conduct whenever cmfb dips below
* ground (start-up, outputs low), and on vbn that leak starved the tail and held the OTA dead.
xmpcm vcmr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78                 $ 4 uA
xmncm vcmr vcmr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ copy of xmcmfb, so cmfb = vcmr gives the loads their nominal share

* INPUT PAIR AND TAIL
xm1p xp inpi tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74          $ weak inversion keeps the tail near 0.27 V at slow_cold
xm1n xn inni tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16                 $ 20 uA, 2x the NMOS diode

* FIRST-STAGE LOADS
* Each side has a fixed PMOS and one steered by the CMFB. The layout draws every load as two halves,
* whose narrow-width shift is not in this schematic.
xm3p xp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98                    $ 1.7 um: with 2.2 um cmfb sat 28 mV under vcmr (extracted, tt)
xm3n xn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98
xm4p xp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78                  $ CMFB share, 1:1 with the CMFB diode
xm4n xn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78

* CMFB AMPLIFIER
* cmfb rising raises vcp's current, which lifts xp and xn and pulls both outputs down.
xmcmfb vcp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 4 um for gm, so a load error needs less offset on cmfb
xmcdio vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78               $ CMFB diode

* SECOND STAGE
xm6p outp xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74              $ 50 uA, same density as the loads
xm6n outn xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xm7p outp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74               $ 50 uA, 5x the NMOS diode
xm7n outn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74

* MILLER COMPENSATION
xrzp xp zp vss sky130_fd_pr__res_high_po w=1.41 l=26                                                          $ about 6 kOhm, twice 1/gm6, zero in the left half-plane near 50 MHz
xrzn xn zn vss sky130_fd_pr__res_high_po w=1.41 l=26
xccp zp outp ota_mim w=22.4 l=22.4                                                                        $ 1.0 pF
xccn zn outn ota_mim w=22.4 l=22.4

* SWITCHED-CAPACITOR CMFB
* Each set of Cs is charged to vmid - vcmr in one phase and placed beside Cc in the other, so cmfb sits at
* vcmr when the output common mode equals vmid.
xccmp outp cmfb ota_mim
xccmn outn cmfb ota_mim
xcsap csap csab ota_mim
xcsan csan csab2 ota_mim
xcsbp csbp csbb ota_mim
xcsbn csbn csbb2 ota_mim
xswa1 csap vmid p1 p1_b vdd vss ota_tg wn=1 wp=1
xswa2 csan vmid p1 p1_b vdd vss ota_tg wn=1 wp=1
xswa3 csab vcmr p1 p1_b vdd vss ota_tg wn=1 wp=1
xswa4 csab2 vcmr p1 p1_b vdd vss ota_tg wn=1 wp=1
xswa5 csap outp p2 p2_b vdd vss ota_tg wn=1 wp=1
xswa6 csan outn p2 p2_b vdd vss ota_tg wn=1 wp=1
xswa7 csab cmfb p2 p2_b vdd vss ota_tg wn=1 wp=1
xswa8 csab2 cmfb p2 p2_b vdd vss ota_tg wn=1 wp=1
xswb1 csbp vmid p2 p2_b vdd vss ota_tg wn=1 wp=1
xswb2 csbn vmid p2 p2_b vdd vss ota_tg wn=1 wp=1
xswb3 csbb vcmr p2 p2_b vdd vss ota_tg wn=1 wp=1
xswb4 csbb2 vcmr p2 p2_b vdd vss ota_tg wn=1 wp=1
xswb5 csbp outp p1 p1_b vdd vss ota_tg wn=1 wp=1
xswb6 csbn outn p1 p1_b vdd vss ota_tg wn=1 wp=1
xswb7 csbb cmfb p1 p1_b vdd vss ota_tg wn=1 wp=1
xswb8 csbb2 cmfb p1 p1_b vdd vss ota_tg wn=1 wp=1

* SHARING SWITCHES
xsw1p sum1p inpi p1e p1e_b vdd vss ota_tg wn=4 wp=4
xsw1n sum1n inni p1e p1e_b vdd vss ota_tg wn=4 wp=4
xsw2p sum2p inpi p2e p2e_b vdd vss ota_tg wn=4 wp=4
xsw2n sum2n inni p2e p2e_b vdd vss ota_tg wn=4 wp=4
xswf1p outp cf1p p1 p1_b vdd vss ota_tg wn=8 wp=8                 $ near 1 kOhm at mid-rail, far below the 10 kOhm that 10 ns on 1 pF allows
xswf1n outn cf1n p1 p1_b vdd vss ota_tg wn=8 wp=8
xswf2p outp cf2p p2 p2_b vdd vss ota_tg wn=8 wp=8
xswf2n outn cf2n p2 p2_b vdd vss ota_tg wn=8 wp=8

* POWER-DOWN CLAMPS
xpdib ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcp vcp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdxp xp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdxn xn pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvcmr vcmr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcm cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
