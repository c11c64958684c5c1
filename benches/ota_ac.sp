OTA open-loop gain with integrator 1 connected and the outputs on 2 pF

* SUPPLY, BIAS AND PHASES
* Phase 1 is held on: the sharing switches give the inputs to sum1 and the outputs to cf1.
vdd vdd 0 {vdd}
iib ib 0 {ibias}
vmid vmid 0 0.9
rhi hi vdd 1k
rlo lo 0 1k

xota vdd 0 sum1p sum1n sum2p sum2n outp outn cf1p cf1n cf2p cf2n hi lo hi lo lo hi lo hi vmid ib lo hi ota
cloadp cf1p 0 2p
cloadn cf1n 0 2p
rsum2p sum2p vmid 1g
rsum2n sum2n vmid 1g
rcf2p cf2p vmid 1g
rcf2n cf2n vmid 1g

* DC FEEDBACK
* Inductors of 1 TH close the differential loop and the CMFB node at DC only. Each input takes the
* opposite output, since the OTA is non-inverting from inpi to outp. 1 F couples the AC input.
bfbp fbp 0 v = 0.9 + v(outn) - 0.5*(v(outp) + v(outn))
bfbn fbn 0 v = 0.9 + v(outp) - 0.5*(v(outp) + v(outn))
lfbp fbp sum1p 1e12
lfbn fbn sum1n 1e12
cinp sum1p acp 1
cinn sum1n acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
bcm cmdc 0 v = v(xota.vcmr) + 0.5*(v(outp) + v(outn)) - 0.9
lcm xota.cmfb cmdc 1e12

* OPERATING POINT GUESS
.nodeset v(xota.inpi)=0.9 v(xota.inni)=0.9 v(xota.tail)=0.35 v(xota.cmfb)=0.7
+ v(xota.xp)={vdd-0.8} v(xota.xn)={vdd-0.8} v(xota.vcp)={vdd-0.8} v(xota.vbn)=0.7 v(outp)=0.9 v(outn)=0.9

.control
ac dec 40 1 1g
let a = (v(outp) - v(outn)) / (v(xota.inpi) - v(xota.inni))
let adb = db(a)
meas ac dc_gain_db find adb at=10
meas ac a1m_db find adb at=1e6
meas ac ugf when adb=0 cross=1
let gbw_mhz = 10^(a1m_db/20)
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
