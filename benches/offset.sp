Offsets of four comparators by a binary search on a DC input

* SUPPLY AND CLOCK
* One latch edge at 10 ns. Every trial starts from the operating point, which is the reset state.
vsup vdd 0 {vdd}
vclk latch_b 0 pulse({vdd} 0 10n 1n 1n 40n 100n)
vth thr 0 {vcm_in}

* The signal inputs sit at the OTA's output common mode, while the thresholds are string taps about
* VMID. Averaged over a whole-macro conversion on the extracted OTA, the common mode lies from 12 mV
* under VMID (fast_hot) to 15 mV over it (slow_hot), so the search runs 15 mV under VMID, where the
* signal pair has the least overdrive (Design notes, N32).
.param vcm_ota={vcm_in-0.015}

* COMPARATORS
* Every comparator has its own input level, latch driver, source resistors and threshold
* resistors, so that kickback from one never reaches another.
vdiff1 diff1 0 dc 0
bsp1 srcp1 0 v = {vcm_ota} + v(diff1) / 2
bsn1 srcn1 0 v = {vcm_ota} - v(diff1) / 2
rsp1 srcp1 inp1 5k
rsn1 srcn1 inn1 5k
cinp1 inp1 0 0.3p
cinn1 inn1 0 0.3p
rthp1 thr thp1 5k
rthn1 thr thn1 5k
xdrv1 latch_b 0 0 vdd vdd latch1 sky130_fd_sc_hd__inv_2
xcmp1 vdd 0 inp1 inn1 thp1 thn1 latch1 q1 qb1 comparator
xloadq1 q1 0 0 vdd vdd q1_load sky130_fd_sc_hd__inv_1
xloadqb1 qb1 0 0 vdd vdd qb1_load sky130_fd_sc_hd__inv_1

vdiff2 diff2 0 dc 0
bsp2 srcp2 0 v = {vcm_ota} + v(diff2) / 2
bsn2 srcn2 0 v = {vcm_ota} - v(diff2) / 2
rsp2 srcp2 inp2 5k
rsn2 srcn2 inn2 5k
cinp2 inp2 0 0.3p
cinn2 inn2 0 0.3p
rthp2 thr thp2 5k
rthn2 thr thn2 5k
xdrv2 latch_b 0 0 vdd vdd latch2 sky130_fd_sc_hd__inv_2
xcmp2 vdd 0 inp2 inn2 thp2 thn2 latch2 q2 qb2 comparator
xloadq2 q2 0 0 vdd vdd q2_load sky130_fd_sc_hd__inv_1
xloadqb2 qb2 0 0 vdd vdd qb2_load sky130_fd_sc_hd__inv_1

vdiff3 diff3 0 dc 0
bsp3 srcp3 0 v = {vcm_ota} + v(diff3) / 2
bsn3 srcn3 0 v = {vcm_ota} - v(diff3) / 2
rsp3 srcp3 inp3 5k
rsn3 srcn3 inn3 5k
cinp3 inp3 0 0.3p
cinn3 inn3 0 0.3p
rthp3 thr thp3 5k
rthn3 thr thn3 5k
xdrv3 latch_b 0 0 vdd vdd latch3 sky130_fd_sc_hd__inv_2
xcmp3 vdd 0 inp3 inn3 thp3 thn3 latch3 q3 qb3 comparator
xloadq3 q3 0 0 vdd vdd q3_load sky130_fd_sc_hd__inv_1
xloadqb3 qb3 0 0 vdd vdd qb3_load sky130_fd_sc_hd__inv_1

vdiff4 diff4 0 dc 0
bsp4 srcp4 0 v = {vcm_ota} + v(diff4) / 2
bsn4 srcn4 0 v = {vcm_ota} - v(diff4) / 2
rsp4 srcp4 inp4 5k
rsn4 srcn4 inn4 5k
cinp4 inp4 0 0.3p
cinn4 inn4 0 0.3p
rthp4 thr thp4 5k
rthn4 thr thn4 5k
xdrv4 latch_b 0 0 vdd vdd latch4 sky130_fd_sc_hd__inv_2
xcmp4 vdd 0 inp4 inn4 thp4 thn4 latch4 q4 qb4 comparator
xloadq4 q4 0 0 vdd vdd q4_load sky130_fd_sc_hd__inv_1
xloadqb4 qb4 0 0 vdd vdd qb4_load sky130_fd_sc_hd__inv_1

* KNOWN THRESHOLD
* Comparator 5 has its thresholds 20 mV apart (thp 10 mV up, thn 10 mV down), so its offset must
* read +20 mV. Kickback on the threshold pins would show here as a smaller step.
vdiff5 diff5 0 dc 0
bsp5 srcp5 0 v = {vcm_ota} + v(diff5) / 2
bsn5 srcn5 0 v = {vcm_ota} - v(diff5) / 2
rsp5 srcp5 inp5 5k
rsn5 srcn5 inn5 5k
cinp5 inp5 0 0.3p
cinn5 inn5 0 0.3p
vthp5 thrp5 thr dc 0.01
vthn5 thr thrn5 dc 0.01
rthp5 thrp5 thp5 5k
rthn5 thrn5 thn5 5k
xdrv5 latch_b 0 0 vdd vdd latch5 sky130_fd_sc_hd__inv_2
xcmp5 vdd 0 inp5 inn5 thp5 thn5 latch5 q5 qb5 comparator
xloadq5 q5 0 0 vdd vdd q5_load sky130_fd_sc_hd__inv_1
xloadqb5 qb5 0 0 vdd vdd qb5_load sky130_fd_sc_hd__inv_1

.control
save q1 q2 q3 q4 q5

* BRACKET
* Each run starts from its operating point with the hold capacitors at the input, and LATCH rises at
* 10 ns, so 20 ns leaves about 8 ns after the slowest decision.
* Comparators 1 to 4 must be low at -64 mV and high at +64 mV, or the search has nothing to find.
* Comparator 5 flips near +20 mV, or further out while its threshold pair outweighs the signal pair
* (Design notes, N27), so its bracket is 20 mV +-128 mV.
foreach side -1 1
  let level = $side * 0.064
  alter vdiff1 dc = $&level
  alter vdiff2 dc = $&level
  alter vdiff3 dc = $&level
  alter vdiff4 dc = $&level
  let level = 0.02 + $side * 0.128
  alter vdiff5 dc = $&level
  tran 0.05n 20n
  let q = v(q1)[length(v(q1)) - 1]
  if (q > 0.9) ne ($side > 0)
    echo "comparator 1 is not bracketed by +-64 mV"
    quit 1
  end
  let q = v(q2)[length(v(q2)) - 1]
  if (q > 0.9) ne ($side > 0)
    echo "comparator 2 is not bracketed by +-64 mV"
    quit 1
  end
  let q = v(q3)[length(v(q3)) - 1]
  if (q > 0.9) ne ($side > 0)
    echo "comparator 3 is not bracketed by +-64 mV"
    quit 1
  end
  let q = v(q4)[length(v(q4)) - 1]
  if (q > 0.9) ne ($side > 0)
    echo "comparator 4 is not bracketed by +-64 mV"
    quit 1
  end
  let q = v(q5)[length(v(q5)) - 1]
  if (q > 0.9) ne ($side > 0)
    echo "comparator 5 is not bracketed by -108 and +148 mV"
    quit 1
  end
  destroy all
end

* SEARCH
* Eleven halvings of a 128 mV bracket leave 0.0625 mV, and comparator 5 takes a twelfth for its
* 256 mV bracket, in which the others stand still. The bounds are kept in variables, since vectors
* stay behind in the plot of the run that made them.
set low1 = -0.064
set high1 = 0.064
set low2 = -0.064
set high2 = 0.064
set low3 = -0.064
set high3 = 0.064
set low4 = -0.064
set high4 = 0.064
set low5 = -0.108
set high5 = 0.148
set pass = 0
repeat 12
  let count = $pass + 1
  set pass = "$&count"
  let middle1 = ($low1 + $high1) / 2
  alter vdiff1 dc = $&middle1
  let middle2 = ($low2 + $high2) / 2
  alter vdiff2 dc = $&middle2
  let middle3 = ($low3 + $high3) / 2
  alter vdiff3 dc = $&middle3
  let middle4 = ($low4 + $high4) / 2
  alter vdiff4 dc = $&middle4
  let middle5 = ($low5 + $high5) / 2
  alter vdiff5 dc = $&middle5
  tran 0.05n 20n
  if $pass < 12
    let middle = ($low1 + $high1) / 2
    if v(q1)[length(v(q1)) - 1] > 0.9
      set high1 = "$&middle"
    else
      set low1 = "$&middle"
    end
    let middle = ($low2 + $high2) / 2
    if v(q2)[length(v(q2)) - 1] > 0.9
      set high2 = "$&middle"
    else
      set low2 = "$&middle"
    end
    let middle = ($low3 + $high3) / 2
    if v(q3)[length(v(q3)) - 1] > 0.9
      set high3 = "$&middle"
    else
      set low3 = "$&middle"
    end
    let middle = ($low4 + $high4) / 2
    if v(q4)[length(v(q4)) - 1] > 0.9
      set high4 = "$&middle"
    else
      set low4 = "$&middle"
    end
  end
  let middle = ($low5 + $high5) / 2
  if v(q5)[length(v(q5)) - 1] > 0.9
    set high5 = "$&middle"
  else
    set low5 = "$&middle"
  end
  destroy all
end

let offset = ($low1 + $high1) / 2 * 1e3
echo "offset_1_mv = $&offset"
let offset = ($low2 + $high2) / 2 * 1e3
echo "offset_2_mv = $&offset"
let offset = ($low3 + $high3) / 2 * 1e3
echo "offset_3_mv = $&offset"
let offset = ($low4 + $high4) / 2 * 1e3
echo "offset_4_mv = $&offset"
let step = ($low5 + $high5) / 2 * 1e3
echo "threshold_step_mv = $&step"
.endc
.end
