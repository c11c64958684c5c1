String DAC levels over trim codes, string current, cut resistance and tap settling

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 2
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 2

* CODE SOURCES
* The two sweep voltages only steer the one-hot drivers below. Each driver reaches its pin
* through 1 kOhm with 1 pF to ground, which gives edges near 1 ns.
vcode code 0 dc 0
vsel sel 0 dc 2 pwl(0 2 20n 2 20.01n 2)
btrim0 trim0_drive 0 v = abs(v(code) - 0) < 0.5 ? {vdd} : 0
rtrim0 trim0_drive trim0 1k
ctrim0 trim0 0 1p
btrim0_b trim0_b_drive 0 v = abs(v(code) - 0) < 0.5 ? 0 : {vdd}
rtrim0_b trim0_b_drive trim0_b 1k
ctrim0_b trim0_b 0 1p
btrim1 trim1_drive 0 v = abs(v(code) - 1) < 0.5 ? {vdd} : 0
rtrim1 trim1_drive trim1 1k
ctrim1 trim1 0 1p
btrim1_b trim1_b_drive 0 v = abs(v(code) - 1) < 0.5 ? 0 : {vdd}
rtrim1_b trim1_b_drive trim1_b 1k
ctrim1_b trim1_b 0 1p
btrim2 trim2_drive 0 v = abs(v(code) - 2) < 0.5 ? {vdd} : 0
rtrim2 trim2_drive trim2 1k
ctrim2 trim2 0 1p
btrim2_b trim2_b_drive 0 v = abs(v(code) - 2) < 0.5 ? 0 : {vdd}
rtrim2_b trim2_b_drive trim2_b 1k
ctrim2_b trim2_b 0 1p
btrim3 trim3_drive 0 v = abs(v(code) - 3) < 0.5 ? {vdd} : 0
rtrim3 trim3_drive trim3 1k
ctrim3 trim3 0 1p
btrim3_b trim3_b_drive 0 v = abs(v(code) - 3) < 0.5 ? 0 : {vdd}
rtrim3_b trim3_b_drive trim3_b 1k
ctrim3_b trim3_b 0 1p
btrim4 trim4_drive 0 v = abs(v(code) - 4) < 0.5 ? {vdd} : 0
rtrim4 trim4_drive trim4 1k
ctrim4 trim4 0 1p
btrim4_b trim4_b_drive 0 v = abs(v(code) - 4) < 0.5 ? 0 : {vdd}
rtrim4_b trim4_b_drive trim4_b 1k
ctrim4_b trim4_b 0 1p
btrim5 trim5_drive 0 v = abs(v(code) - 5) < 0.5 ? {vdd} : 0
rtrim5 trim5_drive trim5 1k
ctrim5 trim5 0 1p
btrim5_b trim5_b_drive 0 v = abs(v(code) - 5) < 0.5 ? 0 : {vdd}
rtrim5_b trim5_b_drive trim5_b 1k
ctrim5_b trim5_b 0 1p
btrim6 trim6_drive 0 v = abs(v(code) - 6) < 0.5 ? {vdd} : 0
rtrim6 trim6_drive trim6 1k
ctrim6 trim6 0 1p
btrim6_b trim6_b_drive 0 v = abs(v(code) - 6) < 0.5 ? 0 : {vdd}
rtrim6_b trim6_b_drive trim6_b 1k
ctrim6_b trim6_b 0 1p
btrim7 trim7_drive 0 v = abs(v(code) - 7) < 0.5 ? {vdd} : 0
rtrim7 trim7_drive trim7 1k
ctrim7 trim7 0 1p
btrim7_b trim7_b_drive 0 v = abs(v(code) - 7) < 0.5 ? 0 : {vdd}
rtrim7_b trim7_b_drive trim7_b 1k
ctrim7_b trim7_b 0 1p
btrim8 trim8_drive 0 v = abs(v(code) - 8) < 0.5 ? {vdd} : 0
rtrim8 trim8_drive trim8 1k
ctrim8 trim8 0 1p
btrim8_b trim8_b_drive 0 v = abs(v(code) - 8) < 0.5 ? 0 : {vdd}
rtrim8_b trim8_b_drive trim8_b 1k
ctrim8_b trim8_b 0 1p
btrim9 trim9_drive 0 v = abs(v(code) - 9) < 0.5 ? {vdd} : 0
rtrim9 trim9_drive trim9 1k
ctrim9 trim9 0 1p
btrim9_b trim9_b_drive 0 v = abs(v(code) - 9) < 0.5 ? 0 : {vdd}
rtrim9_b trim9_b_drive trim9_b 1k
ctrim9_b trim9_b 0 1p
btrim10 trim10_drive 0 v = abs(v(code) - 10) < 0.5 ? {vdd} : 0
rtrim10 trim10_drive trim10 1k
ctrim10 trim10 0 1p
btrim10_b trim10_b_drive 0 v = abs(v(code) - 10) < 0.5 ? 0 : {vdd}
rtrim10_b trim10_b_drive trim10_b 1k
ctrim10_b trim10_b 0 1p
btrim11 trim11_drive 0 v = abs(v(code) - 11) < 0.5 ? {vdd} : 0
rtrim11 trim11_drive trim11 1k
ctrim11 trim11 0 1p
btrim11_b trim11_b_drive 0 v = abs(v(code) - 11) < 0.5 ? 0 : {vdd}
rtrim11_b trim11_b_drive trim11_b 1k
ctrim11_b trim11_b 0 1p
btrim12 trim12_drive 0 v = abs(v(code) - 12) < 0.5 ? {vdd} : 0
rtrim12 trim12_drive trim12 1k
ctrim12 trim12 0 1p
btrim12_b trim12_b_drive 0 v = abs(v(code) - 12) < 0.5 ? 0 : {vdd}
rtrim12_b trim12_b_drive trim12_b 1k
ctrim12_b trim12_b 0 1p
btrim13 trim13_drive 0 v = abs(v(code) - 13) < 0.5 ? {vdd} : 0
rtrim13 trim13_drive trim13 1k
ctrim13 trim13 0 1p
btrim13_b trim13_b_drive 0 v = abs(v(code) - 13) < 0.5 ? 0 : {vdd}
rtrim13_b trim13_b_drive trim13_b 1k
ctrim13_b trim13_b 0 1p
btrim14 trim14_drive 0 v = abs(v(code) - 14) < 0.5 ? {vdd} : 0
rtrim14 trim14_drive trim14 1k
ctrim14 trim14 0 1p
btrim14_b trim14_b_drive 0 v = abs(v(code) - 14) < 0.5 ? 0 : {vdd}
rtrim14_b trim14_b_drive trim14_b 1k
ctrim14_b trim14_b 0 1p
btrim15 trim15_drive 0 v = abs(v(code) - 15) < 0.5 ? {vdd} : 0
rtrim15 trim15_drive trim15 1k
ctrim15 trim15 0 1p
btrim15_b trim15_b_drive 0 v = abs(v(code) - 15) < 0.5 ? 0 : {vdd}
rtrim15_b trim15_b_drive trim15_b 1k
ctrim15_b trim15_b 0 1p
bsel0 sel0_drive 0 v = abs(v(sel) - 0) < 0.5 ? {vdd} : 0
rsel0 sel0_drive sel0 1k
csel0 sel0 0 1p
bsel0_b sel0_b_drive 0 v = abs(v(sel) - 0) < 0.5 ? 0 : {vdd}
rsel0_b sel0_b_drive sel0_b 1k
csel0_b sel0_b 0 1p
bsel1 sel1_drive 0 v = abs(v(sel) - 1) < 0.5 ? {vdd} : 0
rsel1 sel1_drive sel1 1k
csel1 sel1 0 1p
bsel1_b sel1_b_drive 0 v = abs(v(sel) - 1) < 0.5 ? 0 : {vdd}
rsel1_b sel1_b_drive sel1_b 1k
csel1_b sel1_b 0 1p
bsel2 sel2_drive 0 v = abs(v(sel) - 2) < 0.5 ? {vdd} : 0
rsel2 sel2_drive sel2 1k
csel2 sel2 0 1p
bsel2_b sel2_b_drive 0 v = abs(v(sel) - 2) < 0.5 ? 0 : {vdd}
rsel2_b sel2_b_drive sel2_b 1k
csel2_b sel2_b 0 1p
bsel3 sel3_drive 0 v = abs(v(sel) - 3) < 0.5 ? {vdd} : 0
rsel3 sel3_drive sel3 1k
csel3 sel3 0 1p
bsel3_b sel3_b_drive 0 v = abs(v(sel) - 3) < 0.5 ? 0 : {vdd}
rsel3_b sel3_b_drive sel3_b 1k
csel3_b sel3_b 0 1p
bsel4 sel4_drive 0 v = abs(v(sel) - 4) < 0.5 ? {vdd} : 0
rsel4 sel4_drive sel4 1k
csel4 sel4 0 1p
bsel4_b sel4_b_drive 0 v = abs(v(sel) - 4) < 0.5 ? 0 : {vdd}
rsel4_b sel4_b_drive sel4_b 1k
csel4_b sel4_b 0 1p
vpd pd_source 0 0
rpd pd_source pd 1k
vpdb pd_b_source 0 {vdd}
rpdb pd_b_source pd_b 1k

* DEVICE UNDER TEST
xdut vdd 0 refp refn pd pd_b sel4 sel3 sel2 sel1 sel0 sel4_b sel3_b sel2_b sel1_b sel0_b
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim15_b trim14_b trim13_b trim12_b trim11_b trim10_b trim9_b trim8_b trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+ dac_p dac_n th3 th2 th1 th0 vmid vcmi string_dac

* CDAC1 LOAD IN PHASE A
* The summing plates sit on the virtual ground, held here at 0.9 V through 100 ohm.
vsum sum_source 0 0.9
rsum_p sum_source sum_p 100
xcdac_p0 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p1 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p2 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p3 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p4 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p5 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p6 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p7 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p8 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p9 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p10 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p11 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p12 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p13 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p14 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_p15 dac_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
cwire_p dac_p 0 100f $ estimated wire and bottom-plate load
rsum_n sum_source sum_n 100
xcdac_n0 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n1 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n2 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n3 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n4 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n5 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n6 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n7 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n8 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n9 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n10 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n11 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n12 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n13 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n14 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
xcdac_n15 dac_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
cwire_n dac_n 0 100f $ estimated wire and bottom-plate load

* OTHER TAP LOADS
cth3 th3 0 100f $ estimated comparator hold capacitors and wire
cth2 th2 0 100f $ estimated comparator hold capacitors and wire
cth1 th1 0 100f $ estimated comparator hold capacitors and wire
cth0 th0 0 100f $ estimated comparator hold capacitors and wire
cvmid vmid 0 200f $ estimated CMFB reference and wire
cvcmi vcmi 0 200f $ estimated wire

.csparam vref = {vrefp - vrefn}
.csparam mismatch = {MC_MM_SWITCH}
.param tap_runs = 1
.csparam taps = {tap_runs}

.control
set noaskquit

* DC LEVELS
dc vcode 0 15 1 vsel 0 4 1
let t = 0.9375 / (1 - 0.015 + 0.002 * v(code))
let level = (v(sel) - 2) / 2
let span = v(xdut.top) - v(xdut.bot)
let full = 2 * vref
let error_p = (v(dac_p) - v(xdut.bot) - span * (0.5 + level * t / 2)) / full * 1e6
let error_n = (v(dac_n) - v(xdut.bot) - span * (0.5 - level * t / 2)) / full * 1e6

* Sweep order puts index sel * 16 + code.
let check_order = v(sel)[48] - 3 + v(code)[49] - 1
if abs(check_order) > 1e-6
  echo "sweep order is not sel * 16 + code"
  quit 1
end

* WORST ERROR PER TAP
let tp_a = vecmax(abs(error_p[64,79]))
let tp_b = vecmax(abs(error_n[0,15]))
let tp_error = (tp_a + tp_b + abs(tp_a - tp_b)) / 2
let tn_a = vecmax(abs(error_n[64,79]))
let tn_b = vecmax(abs(error_p[0,15]))
let tn_error = (tn_a + tn_b + abs(tn_a - tn_b)) / 2
let hp_a = vecmax(abs(error_p[48,63]))
let hp_b = vecmax(abs(error_n[16,31]))
let hp_error = (hp_a + hp_b + abs(hp_a - hp_b)) / 2
let hn_a = vecmax(abs(error_n[48,63]))
let hn_b = vecmax(abs(error_p[16,31]))
let hn_error = (hn_a + hn_b + abs(hn_a - hn_b)) / 2
let mid_a = vecmax(abs(error_p[32,47]))
let mid_b = vecmax(abs(error_n[32,47]))
let mid_error = (mid_a + mid_b + abs(mid_a - mid_b)) / 2
let level_a = (tp_error + tn_error + abs(tp_error - tn_error)) / 2
let level_b = (hp_error + hn_error + abs(hp_error - hn_error)) / 2
let level_error = (level_a + level_b + abs(level_a - level_b)) / 2

* HALF LEVEL AGAINST HALF OF FULL LEVEL
let dp = v(dac_p) - v(dac_n)
let half_up = vecmax(abs(dp[48,63] - dp[64,79] / 2)) / full * 1e6
let half_down = vecmax(abs(dp[16,31] - dp[0,15] / 2)) / full * 1e6
let half_error = (half_up + half_down + abs(half_up - half_down)) / 2

* STRING CURRENT AND CUT
let string_current = abs(i(vrefp))
let drop = v(refp) - v(xdut.top) + v(xdut.bot) - v(refn)
let string_ua = vecmax(string_current) * 1e6
let cut_ohm = vecmax(drop / string_current)
let th_error = vecmax(abs(v(th3) + v(th0) - 2 * v(vmid))) / full * 1e6

* DC FIGURES
echo "tp_error_ppm = $&tp_error"
echo "tn_error_ppm = $&tn_error"
echo "hp_error_ppm = $&hp_error"
echo "hn_error_ppm = $&hn_error"
echo "level_error_ppm = $&level_error"
echo "half_error_ppm = $&half_error"
echo "mid_error_ppm = $&mid_error"
echo "threshold_error_ppm = $&th_error"
echo "string_ua = $&string_ua"
echo "cut_ohm = $&cut_ohm"

* SIGNED LEVELS AT EVERY TRIM CODE
* Each tap against its ideal share of the span, ppm of full scale, read with SEL at 4 (+t on dac_p,
* -t on dac_n) and at 3 (+t/2 on dac_p, -t/2 on dac_n).
* The half figure is the +t/2 output against half of the +t output, both differential.
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let level_tp = error_p[64 + $code]
  let level_hp = error_p[48 + $code]
  let level_hn = error_n[48 + $code]
  let level_tn = error_n[64 + $code]
  echo "level_tp_{$code}_ppm = $&level_tp"
  echo "level_hp_{$code}_ppm = $&level_hp"
  echo "level_hn_{$code}_ppm = $&level_hn"
  echo "level_tn_{$code}_ppm = $&level_tn"
  let half = (dp[48 + $code] - dp[64 + $code] / 2) / full * 1e6
  echo "half_{$code}_ppm = $&half"
end

* TAP SETTLING
* Each run steps from code 2 at 20 ns with the trim at code 7, where the sub-string taps
* sit near their middle. Tau is the time from 63.2% to 86.5% of the step.
* No row reads the time constant under mismatch, so the mismatch samples skip these runs, and so
* does a configuration whose corners set tap_runs to 0.
let tap_runs_here = mismatch = 0 and taps = 1
if tap_runs_here
  alter vcode dc = 7
  set tap_tau = 0
  foreach target 0 1 3 4
    alter @vsel[pwl] = [ 0 2 20n 2 20.01n $target ]
    tran 0.2n 160n
    foreach out dac_p dac_n
      meas tran start find v($out) at=19n
      meas tran settled find v($out) at=155n
      let first = start + 0.6321 * (settled - start)
      let second = start + 0.8647 * (settled - start)
      meas tran time_first when v($out)=$&first cross=1
      meas tran time_second when v($out)=$&second cross=1
      let tau = time_second - time_first
      if tau > $tap_tau
        set tap_tau = "$&tau"
      end
    end
  end
  let tap_tau_ns = $tap_tau * 1e9
  echo "tap_tau_ns = $&tap_tau_ns"
end

.endc

.end
