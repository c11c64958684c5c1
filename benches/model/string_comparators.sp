String DAC levels at every trim code and comparator offsets against the string's thresholds

.include $ROOT/top/houla.spice

* SUPPLY AND REFERENCE
* The reference pins see the 10 ohm of the off-chip buffer, as in the macro benches.
vsupply vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 10
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 10

* CODE SOURCES
* The two sweep voltages steer one-hot drivers, each through 1 kOhm with 1 pF to ground.
vcode code 0 dc 8
vsel sel 0 dc 2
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

* STRING
xdut vdd 0 refp refn pd pd_b sel4 sel3 sel2 sel1 sel0 sel4_b sel3_b sel2_b sel1_b sel0_b
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim15_b trim14_b trim13_b trim12_b trim11_b trim10_b trim9_b trim8_b trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+ dac_p dac_n th3 th2 th1 th0 vmid vcmi string_dac
cdac_p dac_p 0 1p $ Cdac1 and wire, for the transient runs only
cdac_n dac_n 0 1p
cvmid vmid 0 200f
cvcmi vcmi 0 200f

* COMPARATORS
* The four share the string's threshold taps and one latch driver, as in the core. Each has its own
* differential input around mid-rail through 5 kOhm and 0.3 pF, so that each can be searched alone.
vlatch latch_l 0 pulse(0 {vdd} 10n 0.2n 0.2n 40n 100n)
xdlatch latch_l latch latch_b vdd 0 drive_pair
vdiff0 diff0 0 dc 0
bsp0 srcp0 0 v = {(vrefp+vrefn)/2} + v(diff0) / 2
bsn0 srcn0 0 v = {(vrefp+vrefn)/2} - v(diff0) / 2
rsp0 srcp0 inp0 5k
rsn0 srcn0 inn0 5k
cinp0 inp0 0 0.3p
cinn0 inn0 0 0.3p
xcmp0 vdd 0 inp0 inn0 th0 th3 latch q0 qb0 comparator
xbq0 q0 0 0 vdd vdd q0_out sky130_fd_sc_hd__buf_1

vdiff1 diff1 0 dc 0
bsp1 srcp1 0 v = {(vrefp+vrefn)/2} + v(diff1) / 2
bsn1 srcn1 0 v = {(vrefp+vrefn)/2} - v(diff1) / 2
rsp1 srcp1 inp1 5k
rsn1 srcn1 inn1 5k
cinp1 inp1 0 0.3p
cinn1 inn1 0 0.3p
xcmp1 vdd 0 inp1 inn1 th1 th2 latch q1 qb1 comparator
xbq1 q1 0 0 vdd vdd q1_out sky130_fd_sc_hd__buf_1

vdiff2 diff2 0 dc 0
bsp2 srcp2 0 v = {(vrefp+vrefn)/2} + v(diff2) / 2
bsn2 srcn2 0 v = {(vrefp+vrefn)/2} - v(diff2) / 2
rsp2 srcp2 inp2 5k
rsn2 srcn2 inn2 5k
cinp2 inp2 0 0.3p
cinn2 inn2 0 0.3p
xcmp2 vdd 0 inp2 inn2 th2 th1 latch q2 qb2 comparator
xbq2 q2 0 0 vdd vdd q2_out sky130_fd_sc_hd__buf_1

vdiff3 diff3 0 dc 0
bsp3 srcp3 0 v = {(vrefp+vrefn)/2} + v(diff3) / 2
bsn3 srcn3 0 v = {(vrefp+vrefn)/2} - v(diff3) / 2
rsp3 srcp3 inp3 5k
rsn3 srcn3 inn3 5k
cinp3 inp3 0 0.3p
cinn3 inn3 0 0.3p
xcmp3 vdd 0 inp3 inn3 th3 th0 latch q3 qb3 comparator
xbq3 q3 0 0 vdd vdd q3_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save code sel dac_p dac_n refp_source refn_source refp refn

* DAC LEVELS
dc vcode 0 15 1 vsel 0 4 1
let level = v(dac_p) - v(dac_n)
let reference = v(refp_source) - v(refn_source)
wrdata levels.txt v(code) v(sel) level reference
destroy all

* THRESHOLDS
* Trim code 8 and SEL2 (DAC at zero) stay on for the rest of the deck.
save th3 th2 th1 th0 q0 q1 q2 q3
op
let threshold0 = v(th0) - v(th3)
let threshold1 = v(th1) - v(th2)
let threshold2 = v(th2) - v(th1)
let threshold3 = v(th3) - v(th0)
echo "threshold_0 = $&threshold0"
echo "threshold_1 = $&threshold1"
echo "threshold_2 = $&threshold2"
echo "threshold_3 = $&threshold3"
set th0 = "$&threshold0"
set th1 = "$&threshold1"
set th2 = "$&threshold2"
set th3 = "$&threshold3"
destroy all

* SEARCH
* Each run starts from its operating point and LATCH rises at 10 ns, so 20 ns leaves about 8 ns after
* the slowest decision.
* Bisection on the grid of a 128 mV bracket around each threshold, where eleven halvings leave 0.0625 mV.
* It starts on the middle 32 mV of that grid, which takes nine runs and gives the same answer whenever
* the flip lies inside. A comparator that answers the same way nine times may flip outside, so the
* search then runs again on the whole bracket, and fails if one still does. Bounds are kept in
* variables, since vectors stay behind in the plot of the run that made them. ngspice reads the count of
* a repeat once, on the first pass, so the loop is the longer one and a counter stops the first pass.
set half = 0.016
set steps = 9
set again = 1
repeat 2
  if $again > 0
    set again = 0
    let bound = $th0 - $half
    set low0 = "$&bound"
    let bound = $th0 + $half
    set high0 = "$&bound"
    set ups0 = 0
    let bound = $th1 - $half
    set low1 = "$&bound"
    let bound = $th1 + $half
    set high1 = "$&bound"
    set ups1 = 0
    let bound = $th2 - $half
    set low2 = "$&bound"
    let bound = $th2 + $half
    set high2 = "$&bound"
    set ups2 = 0
    let bound = $th3 - $half
    set low3 = "$&bound"
    let bound = $th3 + $half
    set high3 = "$&bound"
    set ups3 = 0
    set done = 0
    repeat 11
      if $done < $steps
        let middle0 = ($low0 + $high0) / 2
        alter vdiff0 dc = $&middle0
        let middle1 = ($low1 + $high1) / 2
        alter vdiff1 dc = $&middle1
        let middle2 = ($low2 + $high2) / 2
        alter vdiff2 dc = $&middle2
        let middle3 = ($low3 + $high3) / 2
        alter vdiff3 dc = $&middle3
        tran 0.05n 20n
        let middle = ($low0 + $high0) / 2
        if v(q0)[length(v(q0)) - 1] > 0.9
          set high0 = "$&middle"
          let count = $ups0 + 1
          set ups0 = "$&count"
        else
          set low0 = "$&middle"
        end
        let middle = ($low1 + $high1) / 2
        if v(q1)[length(v(q1)) - 1] > 0.9
          set high1 = "$&middle"
          let count = $ups1 + 1
          set ups1 = "$&count"
        else
          set low1 = "$&middle"
        end
        let middle = ($low2 + $high2) / 2
        if v(q2)[length(v(q2)) - 1] > 0.9
          set high2 = "$&middle"
          let count = $ups2 + 1
          set ups2 = "$&count"
        else
          set low2 = "$&middle"
        end
        let middle = ($low3 + $high3) / 2
        if v(q3)[length(v(q3)) - 1] > 0.9
          set high3 = "$&middle"
          let count = $ups3 + 1
          set ups3 = "$&count"
        else
          set low3 = "$&middle"
        end
        destroy all
        let count = $done + 1
        set done = "$&count"
      end
    end
    if $ups0 = 0
      if $steps = 11
        echo "comparator 0 reads low at the high end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups0 = $steps
      if $steps = 11
        echo "comparator 0 reads high at the low end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups1 = 0
      if $steps = 11
        echo "comparator 1 reads low at the high end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups1 = $steps
      if $steps = 11
        echo "comparator 1 reads high at the low end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups2 = 0
      if $steps = 11
        echo "comparator 2 reads low at the high end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups2 = $steps
      if $steps = 11
        echo "comparator 2 reads high at the low end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups3 = 0
      if $steps = 11
        echo "comparator 3 reads low at the high end of its bracket"
        quit 1
      end
      set again = 1
    end
    if $ups3 = $steps
      if $steps = 11
        echo "comparator 3 reads high at the low end of its bracket"
        quit 1
      end
      set again = 1
    end
    set half = 0.064
    set steps = 11
  end
end
let flip = ($low0 + $high0) / 2
echo "flip_0 = $&flip"
let flip = ($low1 + $high1) / 2
echo "flip_1 = $&flip"
let flip = ($low2 + $high2) / 2
echo "flip_2 = $&flip"
let flip = ($low3 + $high3) / 2
echo "flip_3 = $&flip"
.endc
.end
