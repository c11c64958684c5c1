OTA loop gain in both integrator configurations and input-referred noise

* LOOP FIXTURE
* The OTA on its real integrator network with the phases held at DC. Inductors of 1 TH keep the DC operating
* point: one pair closes each integrator at DC, and one drives the CMFB node from its continuous-time
* equivalent, since the switched-capacitor CMFB leaves that node floating at DC. At 10 Hz 1 TH is far above
* the impedance of the 64 fF CMFB capacitors, so the loop measures see the capacitive CMFB alone.
.subckt loop_fixture vdd vss p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b o1p o1n n1p n1n o2p o2n n2p n2n outp outn

* IBIAS from a PMOS mirror on VDD
iref mref vss {ibias}
xmref mref mref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc ibias mref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd vss 1k
rpdb pd_b vdd 1k
xbias vdd vss ibias pd pd_b ib bias

* REFERENCES AND INPUT
* Taps stand for the string through 2 kOhm, the input through its 1 kOhm source.
vmidsrc vmid_s vss 0.9
rvmid vmid_s vmid 2k
rvcmi vmid_s vcmi 2k
rdacp vmid_s dac_p 2k
rdacn vmid_s dac_n 2k
vinsrc in_s vss {vcm_in}
rinp in_s inp 1k
rinn in_s inn 1k
rrst rst vss 1k
rrstb rst_b vdd 1k

* DUT AND LOAD
xota vdd vss sum1p sum1n sum2p sum2n outp outn o1p o1n o2p o2n p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b vmid ib pd pd_b ota
xnet vdd vss inp inn dac_p dac_n vcmi vmid sum1p sum1n n1p n1n sum2p sum2n n2p n2n outp outn
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b sc_network
ccompp outp vss 180f $ estimated input load of four comparators, each tracking on a 32 fF hold capacitor
ccompn outn vss 180f

* DC PATHS
* Each summing node is tied at DC to the opposite feedback plate less that plate pair's common mode plus
* VCMI, which closes the differential loop alone and holds the input common mode at VCMI. Tying it to the
* plate itself would make the OTA a follower whose input common mode follows its outputs, and "pair off,
* outputs low" would solve the operating point too. 1 GOhm to VMID gives the plates of the idle
* integrator a DC level.
bd1p d1p vss v = v(vcmi) + v(n1n) - 0.5*(v(n1p) + v(n1n))
bd1n d1n vss v = v(vcmi) + v(n1p) - 0.5*(v(n1p) + v(n1n))
bd2p d2p vss v = v(vcmi) + v(n2n) - 0.5*(v(n2p) + v(n2n))
bd2n d2n vss v = v(vcmi) + v(n2p) - 0.5*(v(n2p) + v(n2n))
lf1p sum1p d1p 1e12
lf1n sum1n d1n 1e12
lf2p sum2p d2p 1e12
lf2n sum2n d2n 1e12
rh1p n1p vmid 1g
rh1n n1n vmid 1g
rh2p n2p vmid 1g
rh2n n2n vmid 1g
bcm cmdc vss v = v(xota.vcmr) + 0.5*(v(outp) + v(outn)) - v(vmid)
lcm xota.cmfb cmdc 1e12
.ends loop_fixture

* PHASE LEVELS
vsup vdd 0 {vdd}
rhi hi vdd 1k
rlo lo 0 1k

* DIFFERENTIAL LOOP, TIAN INJECTION
* The loop is broken at the Cf pins of the active integrator, between the OTA (o) and the network (n).
* Each break holds a series voltage source and a shunt current source, driven in two AC runs on the same
* copy: with mismatch, two copies would be two different OTAs.
xa vdd 0 hi lo hi lo lo hi lo hi ao1p ao1n an1p an1n a2p a2n a2p a2n aoutp aoutn loop_fixture
vavp an1p ao1p dc 0 ac 0.5
vavn an1n ao1n dc 0 ac 0.5 180
iaip 0 an1p dc 0 ac 0
iain 0 an1n dc 0 ac 0 180

xb vdd 0 lo hi lo hi hi lo hi lo b1p b1n b1p b1n bo2p bo2n bn2p bn2n boutp boutn loop_fixture
vbvp bn2p bo2p dc 0 ac 0.5
vbvn bn2n bo2n dc 0 ac 0.5 180
ibip 0 bn2p dc 0 ac 0
ibin 0 bn2n dc 0 ac 0 180

* NOISE FIXTURE
* Integrator 1 held in phase A with its network replaced by capacitors, inductors, sources and behavioural
* sources, which make no noise in ngspice, so the output noise is the OTA's and its bias block's. The input
* source sits in series with the OTA's sum1p pin, and a series source on one input sees the differential gain.
* Devices make no noise in a transient, so this static set-up gives the model its estimate of the OTA's noise.
vzmid zmid 0 0.9
izref zmref 0 {ibias}
xzmref zmref zmref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzmsrc zibias zmref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzbias vdd 0 zibias 0 vdd zib bias
xzota vdd 0 zsum1p zsum1n zsum2p zsum2n zoutp zoutn zo1p zo1n zo2p zo2n vdd 0 vdd 0 0 vdd 0 vdd zmid zib 0 vdd ota
vzin zsum1p zs1p dc 0 ac 1
xzcf1p zs1p zo1n sky130_fd_pr__cap_mim_m3_1 w=30.95 l=30.95 $ Cf1, 30 units
xzcf1n zsum1n zo1p sky130_fd_pr__cap_mim_m3_1 w=30.95 l=30.95
xzcinp zs1p 0 sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46 $ Cin1 and Cdac1, 31 units
xzcinn zsum1n 0 sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46
xzc2sp zoutn 0 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ C2s, 4 units
xzc2sn zoutp 0 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
czloadp zoutp 0 210f $ comparators and wire, as in the loop fixture
czloadn zoutn 0 210f
bzd1p zd1p 0 v = 0.9 + v(zo1n) - 0.5*(v(zo1p) + v(zo1n))
bzd1n zd1n 0 v = 0.9 + v(zo1p) - 0.5*(v(zo1p) + v(zo1n))
lzf1p zs1p zd1p 1e12
lzf1n zsum1n zd1n 1e12
lzs2p zsum2p zmid 1e12
lzs2n zsum2n zmid 1e12
lzo2p zo2p zmid 1e12
lzo2n zo2n zmid 1e12
bzcm zcmdc 0 v = v(xzota.vcmr) + 0.5*(v(zoutp) + v(zoutn)) - 0.9
lzcm xzota.cmfb zcmdc 1e12

* OPERATING POINT GUESS
* Keeps .op off the dead point (input pair off, outputs at a rail).
.nodeset v(xa.xota.inpi)=0.9 v(xa.xota.inni)=0.9 v(xa.xota.tail)=0.35 v(xa.xota.cmfb)=0.7
+ v(xa.xota.xp)={vdd-0.8} v(xa.xota.xn)={vdd-0.8} v(xa.xota.vcp)={vdd-0.8} v(xa.xota.vbn)=0.7
.nodeset v(xb.xota.inpi)=0.9 v(xb.xota.inni)=0.9 v(xb.xota.tail)=0.35 v(xb.xota.cmfb)=0.7
+ v(xb.xota.xp)={vdd-0.8} v(xb.xota.xn)={vdd-0.8} v(xb.xota.vcp)={vdd-0.8} v(xb.xota.vbn)=0.7
.nodeset v(xzota.inpi)=0.9 v(xzota.inni)=0.9 v(xzota.tail)=0.35 v(xzota.cmfb)=0.7
+ v(xzota.xp)={vdd-0.8} v(xzota.xn)={vdd-0.8} v(xzota.vcp)={vdd-0.8} v(xzota.vbn)=0.7
.nodeset v(aoutp)=0.9 v(aoutn)=0.9 v(boutp)=0.9 v(boutn)=0.9 v(zoutp)=0.9 v(zoutn)=0.9

* KLU gives wrong .noise results.
.options sparse

* At the default tolerances the operating point of the high-gain loops stops up to 0.3 mV short, which
* moved the unity frequency by 0.4 % with the other circuits in the deck.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* noise densities in V^2/Hz and totals in V^2
set sqrnoise
op
let tail_a = v(xa.xota.tail)
let tail_b = v(xb.xota.tail)
let tail_z = v(xzota.tail)
echo "tail nodes $&tail_a $&tail_b $&tail_z V"

* LOOP GAIN
* The voltage run stays in plot ac1 and the current run in ac2.
ac dec 40 10 1g
let tv1 = -(v(ao1p) - v(ao1n)) / (v(an1p) - v(an1n))
let tv2 = -(v(bo2p) - v(bo2n)) / (v(bn2p) - v(bn2n))
alter @vavp[acmag] = 0
alter @vavn[acmag] = 0
alter @vbvp[acmag] = 0
alter @vbvn[acmag] = 0
alter @iaip[acmag] = 0.5
alter @iain[acmag] = 0.5
alter @ibip[acmag] = 0.5
alter @ibin[acmag] = 0.5
ac dec 40 10 1g
let idrv = -(i(vavp) - i(vavn))
let ti = -idrv / (1 + idrv)
let t1 = (ac1.tv1*ti - 1) / (ac1.tv1 + ti + 2)
let idrv = -(i(vbvp) - i(vbvn))
let ti = -idrv / (1 + idrv)
let t2 = (ac1.tv2*ti - 1) / (ac1.tv2 + ti + 2)
let t1_re = real(t1)
let t1_im = imag(t1)
let t2_re = real(t2)
let t2_im = imag(t2)
wrdata loop.txt t1_re t1_im t2_re t2_im

* NOISE
* The analysis leaves the integrated plot current and the spectrum in the plot before it.
noise v(zoutp, zoutn) vzin dec 40 10 1e6
echo "inoise_total = $&inoise_total"
setplot previous
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
