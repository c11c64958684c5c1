OTA loop gain in both integrator configurations, input-referred noise and slew, all on one OTA

* With mismatch every instance of the OTA is a different draw, so one instance serves every figure. Its
* signal pins reach either the integrator network (loop and slew) or the noise network through
* behavioural conductances, which make no noise. A network that is switched away is held at 0.9 V so that
* its nodes keep a DC path. Resistors that only stand in for sources are noiseless, so the noise run sees
* the OTA and its bias block alone.
.param slot=48.828125n
.param sample={16*slot}
.param t_run={13*slot}
.param t_minus={t_run+4*slot}
.param t_plus={t_run+sample+4*slot}
.param t_stop={t_run+2*sample+7*slot}
.param edge=0.2n
.param gon=1
.param ghold=1e-3
.include $ROOT/top/houla.spice

* SUPPLY AND BIAS
* IBIAS from a PMOS mirror on VDD
vsup vdd 0 {vdd}
iref mref 0 {ibias}
xmref mref mref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc ibias mref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 1k noisy=0
rpdb pd_b vdd 1k noisy=0
xbias vdd 0 ibias pd pd_b ib bias

* PHASES
* Each control is 1 for a high phase. The DC values set the configuration of the AC and noise runs
* (integrator 1 in phase A), and the transient runs the waveforms of the core's last reset sample and the
* three samples after it. The switches see the core's own kit-inverter drivers, whose edges and skew shape
* the charge sharing at each phase edge.
vc1e c1e 0 dc 1 pulse(1 0 {4*slot} {edge} {edge} {10*slot-edge} {sample})
vc1 c1 0 dc 1 pulse(1 0 {5*slot} {edge} {edge} {9*slot-edge} {sample})
vc2e c2e 0 dc 0 pulse(0 1 {6*slot} {edge} {edge} {6*slot-edge} {sample})
vc2 c2 0 dc 0 pulse(0 1 {6*slot} {edge} {edge} {7*slot-edge} {sample})
vcrst crst 0 dc 0 pwl(0 0 {slot} 0 {slot+edge} 1 {t_run} 1 {t_run+edge} 0)
bp1e p1e_l 0 v = v(vdd) * v(c1e)
bp1 p1_l 0 v = v(vdd) * v(c1)
bp2e p2e_l 0 v = v(vdd) * v(c2e)
bp2 p2_l 0 v = v(vdd) * v(c2)
brst rst_l 0 v = v(vdd) * v(crst)
xdp1e p1e_l p1e p1e_b vdd 0 drive_pair
xdp1 p1_l p1 p1_b vdd 0 drive_pair
xdp2e p2e_l p2e p2e_b vdd 0 drive_pair
xdp2 p2_l p2 p2_b vdd 0 drive_pair
xdrst rst_l rst rst_b vdd 0 drive_pair

* DUT
xota vdd 0 sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b vmid ib pd pd_b
+ ota

* PIN SELECT
* The OTA starts on the integrator network. The .control section swaps the gains to move it.
vhold hold 0 0.9
gl_sum1p sum1p l_sum1p sum1p l_sum1p {gon}
gl_sum1n sum1n l_sum1n sum1n l_sum1n {gon}
gl_sum2p sum2p l_sum2p sum2p l_sum2p {gon}
gl_sum2n sum2n l_sum2n sum2n l_sum2n {gon}
gl_outp outp l_outp outp l_outp {gon}
gl_outn outn l_outn outn l_outn {gon}
gl_o1p o1p ao1p o1p ao1p {gon}
gl_o1n o1n ao1n o1n ao1n {gon}
gl_o2p o2p bo2p o2p bo2p {gon}
gl_o2n o2n bo2n o2n bo2n {gon}
gl_vmid vmid l_vmid vmid l_vmid {gon}
gz_sum1p sum1p zsum1p sum1p zsum1p 0
gz_sum1n sum1n zsum1n sum1n zsum1n 0
gz_sum2p sum2p zsum2p sum2p zsum2p 0
gz_sum2n sum2n zsum2n sum2n zsum2n 0
gz_outp outp zoutp outp zoutp 0
gz_outn outn zoutn outn zoutn 0
gz_o1p o1p zo1p o1p zo1p 0
gz_o1n o1n zo1n o1n zo1n 0
gz_o2p o2p zo2p o2p zo2p 0
gz_o2n o2n zo2n o2n zo2n 0
gz_vmid vmid zmid vmid zmid 0
ghl_sum1p l_sum1p hold l_sum1p hold 0
ghl_sum1n l_sum1n hold l_sum1n hold 0
ghl_sum2p l_sum2p hold l_sum2p hold 0
ghl_sum2n l_sum2n hold l_sum2n hold 0
ghl_outp l_outp hold l_outp hold 0
ghl_outn l_outn hold l_outn hold 0
ghl_o1p ao1p hold ao1p hold 0
ghl_o1n ao1n hold ao1n hold 0
ghl_o2p bo2p hold bo2p hold 0
ghl_o2n bo2n hold bo2n hold 0
ghz_o1p zo1p hold zo1p hold {ghold}
ghz_o1n zo1n hold zo1n hold {ghold}
ghz_outp zoutp hold zoutp hold {ghold}
ghz_outn zoutn hold zoutn hold {ghold}

* CMFB AT DC
* The switched-capacitor CMFB leaves its node floating at DC, so 1 TH drives it from its continuous-time
* equivalent. At 10 Hz that is far above the impedance of the 64 fF CMFB capacitors.
bcm cmdc 0 v = v(xota.vcmr) + 0.5*(v(outp) + v(outn)) - v(vmid)
lcm xota.cmfb cmdc 1e12

* INTEGRATOR NETWORK
* Taps stand for the string through 2 kOhm, the input through its 1 kOhm source.
vmidsrc vmid_s 0 0.9
rvmid vmid_s l_vmid 2k noisy=0
rvcmi vmid_s vcmi 2k noisy=0
rdacp vmid_s dac_p 2k noisy=0
rdacn vmid_s dac_n 2k noisy=0
vinp in_sp 0 dc {vcm_in} pwl(0 {vcm_in} {t_minus} {vcm_in} {t_minus+1n} {vcm_in-0.5} {t_plus} {vcm_in-0.5}
+ {t_plus+1n} {vcm_in+0.5})
vinn in_sn 0 dc {vcm_in} pwl(0 {vcm_in} {t_minus} {vcm_in} {t_minus+1n} {vcm_in+0.5} {t_plus} {vcm_in+0.5}
+ {t_plus+1n} {vcm_in-0.5})
rinp in_sp inp 1k noisy=0
rinn in_sn inn 1k noisy=0
xnet vdd 0 inp inn dac_p dac_n vcmi l_vmid l_sum1p l_sum1n an1p an1n l_sum2p l_sum2n bn2p bn2n l_outp l_outn
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b sc_network
ccompp l_outp 0 180f $ estimated input load of four comparators, each tracking on a 32 fF hold capacitor
ccompn l_outn 0 180f

* DC PATHS
* Each summing node is tied at DC to the opposite feedback plate less that plate pair's common mode plus
* VCMI, which closes the differential loop alone and holds the input common mode at VCMI. Tying it to the
* plate itself would make the OTA a follower whose input common mode follows its outputs, and "pair off,
* outputs low" would solve the operating point too. 1 GOhm to VMID gives the plates of the idle
* integrator a DC level.
* An inductor keeps the current of the operating point through a transient, so the transient starts
* with the reset off, as the AC runs do, and these paths carry only leakage. With the reset on at t = 0 an
* offset OTA set about a microampere in them, which ramped both integrators by up to 2 V/us.
bd1p d1p 0 v = v(vcmi) + v(an1n) - 0.5*(v(an1p) + v(an1n))
bd1n d1n 0 v = v(vcmi) + v(an1p) - 0.5*(v(an1p) + v(an1n))
bd2p d2p 0 v = v(vcmi) + v(bn2n) - 0.5*(v(bn2p) + v(bn2n))
bd2n d2n 0 v = v(vcmi) + v(bn2p) - 0.5*(v(bn2p) + v(bn2n))
lf1p l_sum1p d1p 1e12
lf1n l_sum1n d1n 1e12
lf2p l_sum2p d2p 1e12
lf2n l_sum2n d2n 1e12
rh1p an1p l_vmid 1g noisy=0
rh1n an1n l_vmid 1g noisy=0
rh2p bn2p l_vmid 1g noisy=0
rh2n bn2n l_vmid 1g noisy=0

* TIAN INJECTION
* The loop is broken at the Cf pins of each integrator, between the OTA (o) and the network (n). Each break
* holds a series voltage source and a shunt current source, driven one at a time in AC.
vavp an1p ao1p dc 0 ac 0
vavn an1n ao1n dc 0 ac 0 180
iaip 0 an1p dc 0 ac 0
iain 0 an1n dc 0 ac 0 180
vbvp bn2p bo2p dc 0 ac 0
vbvn bn2n bo2n dc 0 ac 0 180
ibip 0 bn2p dc 0 ac 0
ibin 0 bn2n dc 0 ac 0 180

* NOISE NETWORK
* Integrator 1 in phase A with its network replaced by capacitors, inductors and behavioural sources. The
* input source sits in series with the OTA's sum1p pin, and a series source on one input sees the
* differential gain. Devices make no noise in a transient, so this static set-up gives the model its
* estimate of the OTA's noise.
vzmid zmid 0 0.9
vzin zsum1p zs1p dc 0 ac 1
xzcf1p zs1p zo1n sky130_fd_pr__cap_mim_m3_1 w=30.95 l=30.95 $ Cf1, 30 units
xzcf1n zsum1n zo1p sky130_fd_pr__cap_mim_m3_1 w=30.95 l=30.95
xzcinp zs1p 0 sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46 $ Cin1 and Cdac1, 31 units
xzcinn zsum1n 0 sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46
xzc2sp zoutn 0 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ C2s, 4 units
xzc2sn zoutp 0 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
czloadp zoutp 0 210f $ comparators and wire, as in the loop network
czloadn zoutn 0 210f
bzd1p zd1p 0 v = 0.9 + v(zo1n) - 0.5*(v(zo1p) + v(zo1n))
bzd1n zd1n 0 v = 0.9 + v(zo1p) - 0.5*(v(zo1p) + v(zo1n))
lzf1p zs1p zd1p 1e12
lzf1n zsum1n zd1n 1e12
lzs2p zsum2p zmid 1e12
lzs2n zsum2n zmid 1e12
lzo2p zo2p zmid 1e12
lzo2n zo2n zmid 1e12

* OPERATING POINT GUESS
* Keeps .op off the dead point (input pair off, outputs at a rail).
.nodeset v(xota.inpi)=0.9 v(xota.inni)=0.9 v(xota.tail)=0.35 v(xota.cmfb)=0.7
+ v(xota.xp)={vdd-0.8} v(xota.xn)={vdd-0.8} v(xota.vcp)={vdd-0.8} v(xota.vbn)=0.7
.nodeset v(outp)=0.9 v(outn)=0.9 v(l_outp)=0.9 v(l_outn)=0.9 v(zoutp)=0.9 v(zoutn)=0.9

* KLU gives wrong .noise results.
.options sparse

* At the default tolerances the operating point of the high-gain loops stops up to 0.3 mV short, which
* moved the unity frequency by 0.4 %. The transient goes back to the defaults.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.csparam t_run={t_run}
.csparam slot={slot}
.csparam sample={sample}
.csparam t_stop={t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* noise densities in V^2/Hz and totals in V^2
set sqrnoise
set gon = 1
set ghold = 1e-3

* LOOP GAIN, INTEGRATOR 1
* The voltage run stays in plot ac1 and the current run in ac2.
op
let tail = v(xota.tail)
echo "tail node $&tail V"
alter @vavp[acmag] = 0.5
alter @vavn[acmag] = 0.5
ac dec 40 10 1g
let tv = -(v(ao1p) - v(ao1n)) / (v(an1p) - v(an1n))
alter @vavp[acmag] = 0
alter @vavn[acmag] = 0
alter @iaip[acmag] = 0.5
alter @iain[acmag] = 0.5
ac dec 40 10 1g
let idrv = -(i(vavp) - i(vavn))
let ti = -idrv / (1 + idrv)
let t1 = (ac1.tv*ti - 1) / (ac1.tv + ti + 2)
let t1_re = real(t1)
let t1_im = imag(t1)
alter @iaip[acmag] = 0
alter @iain[acmag] = 0

* LOOP GAIN, INTEGRATOR 2
* Phase B, in plots ac3 and ac4.
alter vc1e dc = 0
alter vc1 dc = 0
alter vc2e dc = 1
alter vc2 dc = 1
alter @vbvp[acmag] = 0.5
alter @vbvn[acmag] = 0.5
ac dec 40 10 1g
let tv = -(v(bo2p) - v(bo2n)) / (v(bn2p) - v(bn2n))
alter @vbvp[acmag] = 0
alter @vbvn[acmag] = 0
alter @ibip[acmag] = 0.5
alter @ibin[acmag] = 0.5
ac dec 40 10 1g
let idrv = -(i(vbvp) - i(vbvn))
let ti = -idrv / (1 + idrv)
let t2 = (ac3.tv*ti - 1) / (ac3.tv + ti + 2)
let t2_re = real(t2)
let t2_im = imag(t2)
let t1_re = ac2.t1_re
let t1_im = ac2.t1_im
wrdata loop.txt t1_re t1_im t2_re t2_im
alter @ibip[acmag] = 0
alter @ibin[acmag] = 0

* NOISE
* Phase A on the noise network. The analysis leaves the integrated plot current and the spectrum in the
* plot before it.
alter vc1e dc = 1
alter vc1 dc = 1
alter vc2e dc = 0
alter vc2 dc = 0
foreach pin sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n vmid
  alter gl_$pin gain = 0
  alter gz_$pin gain = $gon
end
foreach pin sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n
  alter ghl_$pin gain = $ghold
end
foreach pin o1p o1n outp outn
  alter ghz_$pin gain = 0
end
noise v(zoutp, zoutn) vzin dec 40 10 1e6
echo "inoise_total = $&inoise_total"
setplot previous
let inoise = inoise_spectrum
wrdata noise.txt inoise

* SLEW
* The input is zero in the reset sample, -FS in sample 0 and +FS from sample 1 on, so integrator 1 steps
* in phase A of sample 1 (0 to -0.5 V) and of sample 2 (-0.5 V back to 0). Sample 0 is skipped because
* the reset leaves the OTA open-loop on its own offset, and under mismatch its output drifts by up to
* 0.4 V in the gap before phase A. A step after a phase B starts from a closed loop.
foreach pin sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n vmid
  alter gl_$pin gain = $gon
  alter gz_$pin gain = 0
end
foreach pin sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n
  alter ghl_$pin gain = 0
end
foreach pin o1p o1n outp outn
  alter ghz_$pin gain = $ghold
end
option reltol=1e-3 vntol=1e-6 abstol=1e-12
save outp outn
tran 0.5n $&t_stop
let x = v(outp) - v(outn)
wrdata step.txt x

* WINDOWS
* Phase A runs from slot 1 to slot 7 of each sample, with P1E.
let edge_0 = t_run + sample + slot
let edge_1 = t_run + 2*sample + slot
let phase_width = 6*slot - 1e-9
echo "edge_0 = $&edge_0"
echo "edge_1 = $&edge_1"
echo "phase_width = $&phase_width"
.endc
.end
