HOULA wake-up from power-down with RST held
* The run starts from 0 V on every node (uic) with PD high, so that power-down sets what it drives and
* leaves the rest discharged. The phases start two clocks after PD falls, as the control's synchronizer
* does. The bias is the current that the bias mirror sinks from the OTA reference (ib_ota).

* TIMING
* t_release and t_stop must stay whole numbers of steps, because the means below use the uniform grid of
* the step. A 50 ns step limit moved the final common mode by under 0.1 mV and the settling time by 5 ns
* against a 5 ns limit.
.param slot=48.828125n
.param sample={16*slot}
.param edge=0.2n
.param step={slot/10}
.param max_step=50n
.param t_release={20*slot}
.param t_phases={t_release+4*slot}
.param t_stop={t_release+20e-6}
.param t_final={t_stop-2*sample}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.csparam t_final={t_final}
.csparam sample={sample}
.csparam vmid_nominal={(vrefp+vrefn)/2}
.csparam ibias_ua={ibias*1e6}

* SOURCES
* The input sits at its common mode and the clock pin is held, since the phases come from sources.
.param vin_frac=0
.param vin_final=0
.param t_step=1
.param trim_code=8
.include benches/common/macro_sources.spice
.include top/houla.spice
* CLOCK THROUGH KIT INVERTERS
xclk1 clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
vclk clk_src 0 0

* PHASES, RESET HELD
vp1e p1e_l 0 pulse(0 {vdd} {t_phases+slot} {edge} {edge} {6*slot-edge} {sample})
vp1 p1_l 0 pulse(0 {vdd} {t_phases+slot} {edge} {edge} {7*slot-edge} {sample})
vp2e p2e_l 0 pulse(0 {vdd} {t_phases+9*slot} {edge} {edge} {6*slot-edge} {sample})
vp2 p2_l 0 pulse(0 {vdd} {t_phases+9*slot} {edge} {edge} {7*slot-edge} {sample})
vrst rst_l 0 {vdd}
vlatch latch_l 0 0

* DAC on code 2, trim code 8
vsel sel2_l 0 {vdd}
vsel_off sel_off 0 0
vtrim trim8_l 0 {vdd}

xcore vdd 0 inp inn refp refn ibias pd p1e_l p1_l p2e_l p2_l latch_l rst_l sel_off sel_off sel2_l sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off trim8_l sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off cmp3 cmp2 cmp1 cmp0 houla_core

.save v(xcore.outp) v(xcore.outn) v(xcore.vmid) @m.xcore.xbias.xmout.msky130_fd_pr__nfet_01v8[id]
.tran {step} {t_stop} 0 {max_step} uic

.options klu
.control
run

* ONE-SAMPLE MEANS
* The phases put a ripple on both quantities at every edge (about 45 mV peak to peak on the common mode),
* which belongs to the steady state. Each is therefore judged as its mean over one sample centred on each
* point, taken from its running integral on the uniform grid of the step. The window puts a floor of half a
* sample (0.39 us) under either figure.
let q_bias = integ(1e6 * @m.xcore.xbias.xmout.msky130_fd_pr__nfet_01v8[id])
let q_cm = integ(0.5 * (v(xcore.outp) + v(xcore.outn)))
let q_vmid = integ(v(xcore.vmid))
linearize q_bias q_cm q_vmid
let points = length(time)
let dt = time[1] - time[0]
let width = floor(sample/dt + 0.5)
let half = floor(width/2)
let mean_bias = (q_bias[width, points-1] - q_bias[0, points-1-width]) / (width*dt)
let mean_cm = (q_cm[width, points-1] - q_cm[0, points-1-width]) / (width*dt)
let centre = time[half, points-1-width+half]

* STEADY VALUES
* means over the last two samples
let last = points - 1
let bias_final = (q_bias[last] - q_bias[last-2*width]) / (2*width*dt)
let cm_final = (q_cm[last] - q_cm[last-2*width]) / (2*width*dt)
let vmid_final = (q_vmid[last] - q_vmid[last-2*width]) / (2*width*dt)
echo "bias_final_ua = $&bias_final"
echo "cm_final_v = $&cm_final"
echo "vmid_final_v = $&vmid_final"

* BANDS
* The settling time is the last centre outside the band. A quantity counts as settled only if that lies
* before the final window and after the release, and if it settles where a working block would: the
* bias near IBIAS and the output common mode near the nominal VMID. A dead OTA can drag the VMID tap
* with it, so the tap itself is no reference.
let index = vector(length(centre))
let out_bias = abs(mean_bias - bias_final) gt 0.01*abs(bias_final)
let out_cm = abs(mean_cm - cm_final) gt 0.005
let t_bias = centre[vecmax(out_bias * index)]
let t_cm = centre[vecmax(out_cm * index)]
let bias_live = abs(bias_final - ibias_ua) lt 0.5*ibias_ua
let cm_live = abs(cm_final - vmid_nominal) lt 0.1
let bias_ok = bias_live and (t_bias gt t_release) and (t_bias lt t_final)
let cm_ok = cm_live and (t_cm gt t_release) and (t_cm lt t_final)
let bias_us = 1e6 * (t_bias - t_release)
let cm_us = 1e6 * (t_cm - t_release)
let wake_us = bias_us
if cm_us gt bias_us
  let wake_us = cm_us
end

* FIGURES
if bias_ok
  echo "bias_us = $&bias_us"
else
  echo "bias current did not settle (last out of band at $&bias_us us after release)"
end
if cm_ok
  echo "cm_us = $&cm_us"
else
  echo "output common mode did not settle (last out of band at $&cm_us us after release)"
end
if bias_ok and cm_ok
  echo "wake_us = $&wake_us"
end
.endc
.end
