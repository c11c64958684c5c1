OTA loop stability in both integrator configurations and of the CM loop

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

* COMPARATORS
* The four comparators track in reset, LATCH low, with their thresholds from the string's taps.
vth3 th3_s vss {vrefn + (vrefp - vrefn) * 38 / 64}
vth2 th2_s vss {vrefn + (vrefp - vrefn) * 34 / 64}
vth1 th1_s vss {vrefn + (vrefp - vrefn) * 30 / 64}
vth0 th0_s vss {vrefn + (vrefp - vrefn) * 26 / 64}
rth3 th3_s th3 2k
rth2 th2_s th2 2k
rth1 th1_s th1 2k
rth0 th0_s th0 2k
xcmp3 vdd vss outp outn th3 th0 vss q3 qb3 comparator
xcmp2 vdd vss outp outn th2 th1 vss q2 qb2 comparator
xcmp1 vdd vss outp outn th1 th2 vss q1 qb1 comparator
xcmp0 vdd vss outp outn th0 th3 vss q0 qb0 comparator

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
* The break is at the Cf pins of the active integrator, between the OTA (o) and the network (n). The v copies
* inject a differential voltage in series, the i copies a differential current into the network side.
xa_v vdd 0 hi lo hi lo lo hi lo hi ao1p ao1n an1p an1n a2p a2n a2p a2n aoutp_v aoutn_v loop_fixture
vavp an1p ao1p dc 0 ac 0.5
vavn an1n ao1n dc 0 ac 0.5 180
xa_i vdd 0 hi lo hi lo lo hi lo hi bo1p bo1n bn1p bn1n b2p b2n b2p b2n aoutp_i aoutn_i loop_fixture
vaip bn1p bo1p 0
vain bn1n bo1n 0
iaip 0 bn1p dc 0 ac 0.5
iain 0 bn1n dc 0 ac 0.5 180

xb_v vdd 0 lo hi lo hi hi lo hi lo c1p c1n c1p c1n co2p co2n cn2p cn2n boutp_v boutn_v loop_fixture
vbvp cn2p co2p dc 0 ac 0.5
vbvn cn2n co2n dc 0 ac 0.5 180
xb_i vdd 0 lo hi lo hi hi lo hi lo d1p d1n d1p d1n do2p do2n dn2p dn2n boutp_i boutn_i loop_fixture
vbip dn2p do2p 0
vbin dn2n do2n 0
ibip 0 dn2p dc 0 ac 0.5
ibin 0 dn2n dc 0 ac 0.5 180

* COMMON-MODE LOOP
* The CMFB node is held by 1 uF to an AC source, which opens the loop there, and the gain from it to the
* output common mode is taken. A second copy drives both outputs and gives the divider from the outputs
* back to the CMFB node. The loop gain is their product with the sign of negative feedback.
xa_cm vdd 0 hi lo hi lo lo hi lo hi e1p e1n e1p e1n e2p e2n e2p e2n acmp acmn loop_fixture
cacm xa_cm.xota.cmfb acm_ac 1u
vacm acm_ac 0 dc 0 ac 1
xa_beta vdd 0 hi lo hi lo lo hi lo hi f1p f1n f1p f1n f2p f2n f2p f2n aforce aforce loop_fixture
vaforce aforce 0 dc 0.9 ac 1

xb_cm vdd 0 lo hi lo hi hi lo hi lo g1p g1n g1p g1n g2p g2n g2p g2n bcmp bcmn loop_fixture
cbcm xb_cm.xota.cmfb bcm_ac 1u
vbcm bcm_ac 0 dc 0 ac 1
xb_beta vdd 0 lo hi lo hi hi lo hi lo h1p h1n h1p h1n h2p h2n h2p h2n bforce bforce loop_fixture
vbforce bforce 0 dc 0.9 ac 1

* OPERATING-POINT PROBES
* Extraction renumbers the OTA's transistors, so they can't be read by name. Each probe holds copies of
* the devices meant to be saturated, with the OTA schematic's sizes, and drives their terminals from the
* OTA's labelled nets through unity VCVS. A copy then carries the current and saturation margin of its
* original at DC and loads no node.
.subckt ota_probe vdd vss ib vbn vcmr vcp cmfb tail inpi inni xp xn outp outn
evdd cvdd 0 vdd 0 1
evss cvss 0 vss 0 1
eib cib 0 ib 0 1
evbn cvbn 0 vbn 0 1
evcmr cvcmr 0 vcmr 0 1
evcp cvcp 0 vcp 0 1
ecmfb ccmfb 0 cmfb 0 1
etail ctail 0 tail 0 1
einpi cinpi 0 inpi 0 1
einni cinni 0 inni 0 1
exp cxp 0 xp 0 1
exn cxn 0 xn 0 1
eoutp coutp 0 outp 0 1
eoutn coutn 0 outn 0 1
xmpref cib cib cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn cvbn cib cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnref cvbn cvbn cvss cvss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcm cvcmr cib cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmncm cvcmr cvcmr cvss cvss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xm1p cxp cinpi ctail cvss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xm1n cxn cinni ctail cvss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xmtail ctail cvbn cvss cvss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xm3p cxp cib cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xm3n cxn cib cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xm4p cxp cvcp cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xm4n cxn cvcp cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmcmfb cvcp ccmfb cvss cvss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmcdio cvcp cvcp cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xm6p coutp cxp cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xm6n coutn cxn cvdd cvdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xm7p coutp cvbn cvss cvss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
xm7n coutn cvbn cvss cvss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
.ends ota_probe

xprobe_a_v vdd 0 xa_v.ib xa_v.xota.vbn xa_v.xota.vcmr xa_v.xota.vcp xa_v.xota.cmfb xa_v.xota.tail
+ xa_v.xota.inpi xa_v.xota.inni xa_v.xota.xp xa_v.xota.xn aoutp_v aoutn_v ota_probe
xprobe_b_v vdd 0 xb_v.ib xb_v.xota.vbn xb_v.xota.vcmr xb_v.xota.vcp xb_v.xota.cmfb xb_v.xota.tail
+ xb_v.xota.inpi xb_v.xota.inni xb_v.xota.xp xb_v.xota.xn boutp_v boutn_v ota_probe

* OPERATING POINT GUESS
* Keeps .op off the dead point (input pair off, outputs at a rail).
.nodeset v(xa_v.xota.inpi)=0.9 v(xa_v.xota.inni)=0.9 v(xa_v.xota.tail)=0.35 v(xa_v.xota.cmfb)=0.7
+ v(xa_v.xota.xp)={vdd-0.8} v(xa_v.xota.xn)={vdd-0.8} v(xa_v.xota.vcp)={vdd-0.8} v(xa_v.xota.vbn)=0.7
.nodeset v(xa_i.xota.inpi)=0.9 v(xa_i.xota.inni)=0.9 v(xa_i.xota.tail)=0.35 v(xa_i.xota.cmfb)=0.7
+ v(xa_i.xota.xp)={vdd-0.8} v(xa_i.xota.xn)={vdd-0.8} v(xa_i.xota.vcp)={vdd-0.8} v(xa_i.xota.vbn)=0.7
.nodeset v(xb_v.xota.inpi)=0.9 v(xb_v.xota.inni)=0.9 v(xb_v.xota.tail)=0.35 v(xb_v.xota.cmfb)=0.7
+ v(xb_v.xota.xp)={vdd-0.8} v(xb_v.xota.xn)={vdd-0.8} v(xb_v.xota.vcp)={vdd-0.8} v(xb_v.xota.vbn)=0.7
.nodeset v(xb_i.xota.inpi)=0.9 v(xb_i.xota.inni)=0.9 v(xb_i.xota.tail)=0.35 v(xb_i.xota.cmfb)=0.7
+ v(xb_i.xota.xp)={vdd-0.8} v(xb_i.xota.xn)={vdd-0.8} v(xb_i.xota.vcp)={vdd-0.8} v(xb_i.xota.vbn)=0.7
.nodeset v(xa_cm.xota.inpi)=0.9 v(xa_cm.xota.inni)=0.9 v(xa_cm.xota.tail)=0.35 v(xa_cm.xota.cmfb)=0.7
+ v(xa_cm.xota.xp)={vdd-0.8} v(xa_cm.xota.xn)={vdd-0.8} v(xa_cm.xota.vcp)={vdd-0.8} v(xa_cm.xota.vbn)=0.7
.nodeset v(xa_beta.xota.inpi)=0.9 v(xa_beta.xota.inni)=0.9 v(xa_beta.xota.tail)=0.35 v(xa_beta.xota.cmfb)=0.7
+ v(xa_beta.xota.xp)={vdd-0.8} v(xa_beta.xota.xn)={vdd-0.8} v(xa_beta.xota.vcp)={vdd-0.8} v(xa_beta.xota.vbn)=0.7
.nodeset v(xb_cm.xota.inpi)=0.9 v(xb_cm.xota.inni)=0.9 v(xb_cm.xota.tail)=0.35 v(xb_cm.xota.cmfb)=0.7
+ v(xb_cm.xota.xp)={vdd-0.8} v(xb_cm.xota.xn)={vdd-0.8} v(xb_cm.xota.vcp)={vdd-0.8} v(xb_cm.xota.vbn)=0.7
.nodeset v(xb_beta.xota.inpi)=0.9 v(xb_beta.xota.inni)=0.9 v(xb_beta.xota.tail)=0.35 v(xb_beta.xota.cmfb)=0.7
+ v(xb_beta.xota.xp)={vdd-0.8} v(xb_beta.xota.xn)={vdd-0.8} v(xb_beta.xota.vcp)={vdd-0.8} v(xb_beta.xota.vbn)=0.7
.nodeset v(aoutp_v)=0.9 v(aoutn_v)=0.9 v(aoutp_i)=0.9 v(aoutn_i)=0.9 v(boutp_v)=0.9 v(boutn_v)=0.9 v(boutp_i)=0.9 v(boutn_i)=0.9 v(acmp)=0.9 v(acmn)=0.9 v(bcmp)=0.9 v(bcmn)=0.9

.options klu
.control
op

* OPERATING POINT
* Margin above saturation, |vds| - |vdsat|, over the devices meant to be saturated, in both integrator
* configurations, read on the probes. Switches and power-down clamps are left out.
let tail_current_ua = 1e6 * @m.xprobe_a_v.xmtail.msky130_fd_pr__nfet_01v8[id]
let sat_margin_mv = 1e4
set dot = "."
set x = "x"
set under = "_"
set vds = "[vds]"
set vdsat = "[vdsat]"
set nfet = ( xmnref xmncm xmtail xmcmfb xm7p xm7n )
set nlvt = ( xm1p xm1n )
set plvt = ( xmpref xmpbn xmpcm xm3p xm3n xm4p xm4n xmcdio xm6p xm6n )
echo "saturated devices: $nfet $nlvt $plvt"
set sub = probe
set mn = msky130_fd_pr__nfet_01v8
set mnl = msky130_fd_pr__nfet_01v8_lvt
set mpl = msky130_fd_pr__pfet_01v8_lvt
foreach copy a_v b_v
  foreach dev $nfet
    set name = "@m$dot$x$sub$under$copy$dot$dev$dot$mn"
    let margin = 1e3 * (abs($name$vds) - abs($name$vdsat))
    echo "margin $copy $dev $&margin mV"
    let sat_margin_mv = min(sat_margin_mv, margin)
  end
  foreach dev $nlvt
    set name = "@m$dot$x$sub$under$copy$dot$dev$dot$mnl"
    let margin = 1e3 * (abs($name$vds) - abs($name$vdsat))
    echo "margin $copy $dev $&margin mV"
    let sat_margin_mv = min(sat_margin_mv, margin)
  end
  foreach dev $plvt
    set name = "@m$dot$x$sub$under$copy$dot$dev$dot$mpl"
    let margin = 1e3 * (abs($name$vds) - abs($name$vdsat))
    echo "margin $copy $dev $&margin mV"
    let sat_margin_mv = min(sat_margin_mv, margin)
  end
end

* SUPPLY CURRENT
* Every branch of the OTA reaches VDD through one of the low-Vt PMOS.
set copy = a_v
set id = "[id]"
let ota_supply_ua = 0
foreach dev $plvt
  set name = "@m$dot$x$sub$under$copy$dot$dev$dot$mpl"
  let ota_supply_ua = ota_supply_ua + 1e6 * abs($name$id)
end
echo "ota_supply_ua = $&ota_supply_ua"
let out_cm = 0.5 * (v(aoutp_v) + v(aoutn_v))
let stage1_cm = 0.5 * (v(xa_v.xota.xp) + v(xa_v.xota.xn))
echo "output common mode $&out_cm V, first stage $&stage1_cm V, tail $&v(xa_v.xota.tail) V, cmfb $&v(xa_v.xota.cmfb) V"
echo "tail_current_ua = $&tail_current_ua"
echo "sat_margin_mv = $&sat_margin_mv"

ac dec 40 10 1g

* integrator 1
let tv = -(v(ao1p) - v(ao1n)) / (v(an1p) - v(an1n))
let idrv = -(i(vaip) - i(vain))
let ti = -idrv / (1 + idrv)
let t1 = (tv*ti - 1) / (tv + ti + 2)
let t1db = db(t1)
let t1ph = 180 + 180/pi*cph(t1)
meas ac ugf1 when t1db=0 cross=1
meas ac pm1 find t1ph at=ugf1

* integrator 2
let tv = -(v(co2p) - v(co2n)) / (v(cn2p) - v(cn2n))
let idrv = -(i(vbip) - i(vbin))
let ti = -idrv / (1 + idrv)
let t2 = (tv*ti - 1) / (tv + ti + 2)
let t2db = db(t2)
let t2ph = 180 + 180/pi*cph(t2)
meas ac ugf2 when t2db=0 cross=1
meas ac pm2 find t2ph at=ugf2

* CM loop
let tca = -0.5*(v(acmp) + v(acmn)) * v(xa_beta.xota.cmfb) / v(aforce)
let tcadb = db(tca)
let tcaph = 180 + 180/pi*cph(tca)
meas ac ugfca when tcadb=0 cross=1
meas ac pmca find tcaph at=ugfca
let tcb = -0.5*(v(bcmp) + v(bcmn)) * v(xb_beta.xota.cmfb) / v(bforce)
let tcbdb = db(tcb)
let tcbph = 180 + 180/pi*cph(tcb)
meas ac ugfcb when tcbdb=0 cross=1
meas ac pmcb find tcbph at=ugfcb

* OTA gain at 10 Hz, outputs over inputs in the closed integrator 1, and the loaded GBW from the gain at 1 MHz
let aol = (v(aoutp_v) - v(aoutn_v)) / (v(xa_v.xota.inpi) - v(xa_v.xota.inni))
let aoldb = db(aol)
meas ac gain10 find aoldb at=10
meas ac a1m_db find aoldb at=1e6
let aol2 = (v(boutp_v) - v(boutn_v)) / (v(xb_v.xota.inpi) - v(xb_v.xota.inni))
let aol2db = db(aol2)
meas ac a2m_db find aol2db at=1e6

let pm_cm = min(pmca, pmcb)
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let gbw1_mhz = 10^(a1m_db/20)
let gbw2_mhz = 10^(a2m_db/20)
echo "pm_int1_deg = $&pm1"
echo "pm_int2_deg = $&pm2"
echo "pm_cmfb_deg = $&pm_cm"
echo "ugf_int1_mhz = $&ugf1_mhz"
echo "ugf_int2_mhz = $&ugf2_mhz"
echo "dc_gain_db = $&gain10"
echo "gbw_int1_mhz = $&gbw1_mhz"
echo "gbw_int2_mhz = $&gbw2_mhz"
echo "pm_cmfb_int1_deg = $&pmca"
echo "pm_cmfb_int2_deg = $&pmcb"
.endc
.end
