* overload: lone bits after a 600 mV peak carrier at the detector gate, no correlator
.include spice/core.spice

* Supply, enable and the 4 MHz clock
* The run starts at the operating point with en high, as the offset bench does.
vdd vdd 0 {vdd}
ven en_src 0 dc {vdd}
ren en_src en 1k
vclk clk_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_src clk 1k

* 50 ohm source and L-match as in the whole-channel fixture
* The L-match's gain falls with the gate's level, so it is taken from a 200 ns
* calibration burst at about the level itself (emf_cal), and the bits 1, 0, 1
* of 2 us start at tbits, once the chain has settled from it.
.param tcar=2.5n amp_gate=600m emf_cal=120m tbits=5u
vcalwin calwin 0 dc 0 pwl(0 0 0.2u 0 0.205u 1 0.4u 1 0.405u 0)
bpeak 0 peak i = v(calwin) * 10m * max(v(rf, vgate) - v(peak), 0)
cpeak peak 0 1p
rpeak peak 0 1e12
venv env 0 dc 0 pwl(0 0 {tbits} 0 {tbits+5n} 1 {tbits+2u} 1 {tbits+2u+5n} 0
+ {tbits+4u} 0 {tbits+4u+5n} 1 {tbits+6u} 1 {tbits+6u+5n} 0)
bcar emf 0 v = {emf_cal} * (v(calwin) + v(env) * {amp_gate} / max(v(peak), 1m)) * sin(2*pi/{tcar}*time)
rsrc emf src 50
cs src rf 0.8p
lp rf lp_cold 100n
rlp lp_cold vgate 12.6
cpad rf 0 0.6p
cdec vgate 0 100p

* the channel without its correlator
xcore vdd 0 rf vgate det ref inp inn outp outn vcm ibias_det ibias_ota core
xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xslicer vdd 0 clk en outn outp q slicer
xref vdd 0 en ibias_det ibias_ota vgate vcm ready ibias_fb reference
.nodeset v(xref.n1)=0.55 v(xref.p1)=0.8 v(vcm)=0.85 v(xref.cur)=0
* guess on the outputs and CMFB sense node, and gmin stepping from the start,
* as in the offset bench
.nodeset v(outp)=0.85 v(outn)=0.85 v(xcore.xota.cmsense)=0.85
.options noopiter

* trtol=2 gives the carrier about 15 points a cycle. Against trtol=0.5 (27
* points) the stretch moved by under 2 ns, the step by 0.3% and no lone-bit
* count at tt and ss_cold, in half the time (make step-check keeps the stretch
* and the counts against the earlier settings). At trtol=8 the stretch grew by
* 120 ns at ss_cold. The step at each clock edge is bounded by the
* slicer-decision include.
.option trtol=2

.include benches/include/op_check.inc

.control
set num_threads=1
save det ref inp inn outp outn q vdd rf vgate vcm
tran 50n 12u 0 50n
op_check_tran
set overload_plot = "$curplot"
let half = 0.5 * vecmax(v(vdd))
let t_bits = 5u
let t_first_end = t_bits + 2u
let slicer_in = v(outn) - v(outp)

* settled before the bits: outputs at vcm, and q low at the four decisions
* from 4 us. Both figures are printed whatever the state, and the rest of the
* deck runs only on a settled chain, so a latched chain fails its rows with no
* lone-bit counts rather than voiding the run.
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_before avg cm_error from=4u to=4.9u
let settle_cm_mv = abs(cm_before) * 1000
echo "settle_cm_mv = $&settle_cm_mv"
set half = "$&half"
linearize q
let qlin = v(q)
let settle_ones = 0
let edge = 4u
while edge < 4.9u
  if qlin[floor((edge + 150n) / 50n + 0.5)] > $half
    let settle_ones = settle_ones + 1
  end
  let edge = edge + 250n
end
echo "settle_ones = $&settle_ones"
set settle_ones = "$&settle_ones"
setplot $overload_plot
let settled = (settle_cm_mv le 50) & ($settle_ones eq 0)
if settled eq 0
  echo "the chain has not settled before the bits, so the lone bits are not counted"
else
  meas tran det_early avg v(det) from=4u to=4.45u
  meas tran det_late avg v(det) from=4.45u to=4.9u
  if abs(det_late - det_early) > 2m
    echo "error: det has not settled from the calibration burst"
    quit 1
  end

  * gate level during the first bit
  let gate = v(rf) - v(vgate)
  meas tran gate_max max gate from=6u to=6.5u
  meas tran gate_min min gate from=6u to=6.5u
  let gate_peak_mv = (gate_max - gate_min) * 500
  echo "gate_peak_mv = $&gate_peak_mv"

  * carrier points a cycle over the first bit
  let in_bit = (time gt 5.5u) * (time lt 6.5u)
  let points_per_cycle = mean(in_bit) * length(in_bit) / 400
  echo "points_per_cycle = $&points_per_cycle"

  * slicer-input step over the second half of the first 1
  meas tran idle_in avg slicer_in from=4u to=4.9u
  meas tran carrier_in avg slicer_in from=6u to=6.9u
  let step_mv = (carrier_in - idle_in) * 1000
  echo "step_mv = $&step_mv"

  * det back within 5 mV of its level before the bits, after the first 1
  meas tran det_rest avg v(det) from=4u to=4.9u
  meas tran ref_rest avg v(ref) from=4u to=4.9u
  meas tran det_peak max v(det) from=5u to=7u
  meas tran ref_peak max v(ref) from=5u to=7u
  let det_rise_mv = (det_peak - ref_rest) * 1000
  let ref_rise_mv = (ref_peak - ref_rest) * 1000
  let det_settled = det_rest + 5m
  meas tran t_det_back when v(det)=$&det_settled fall=1 from=7u
  let det_return_us = (t_det_back - t_first_end) * 1e6
  echo "det_rise_mv = $&det_rise_mv"
  echo "ref_rise_mv = $&ref_rise_mv"
  echo "det_return_us = $&det_return_us"

  * the amplifier during the first bit, and the slicer input back below zero after it
  let in_diff = v(inn) - v(inp)
  meas tran in_diff_max max in_diff from=5u to=7.5u
  meas tran outp_min min v(outp) from=5u to=7.5u
  meas tran outn_max max v(outn) from=5u to=7.5u
  let in_diff_mv = in_diff_max * 1000
  echo "in_diff_mv = $&in_diff_mv"
  echo "outp_min = $&outp_min"
  echo "outn_max = $&outn_max"
  meas tran t_out_back when slicer_in=0 fall=1 from=7u
  let out_return_us = (t_out_back - t_first_end) * 1e6
  echo "out_return_us = $&out_return_us"

  * how much longer the first 1 lasts at the slicer input than on air, as the model counts it
  meas tran t_out_rise when slicer_in=0 rise=1 from=5u
  let stretch_ns = ((t_out_back - t_first_end) - (t_out_rise - t_bits)) * 1e9
  echo "stretch_ns = $&stretch_ns"
  rusage time

  * samples of the lone 0 and the lone 1 as the correlator reads them
  * q only changes just after a rising clock edge, so the linearized points
  * 150 ns after each edge hold what the falling edge registers. Sample 0 is the
  * first 1, and the lone 0 and the lone 1 span samples 8 to 15 and 16 to 23.
  meas tran t_q1 when v(q)=$&half rise=1 from=5u
  let first = floor((floor(t_q1 / 250n) * 250n + 150n) / 50n + 0.5)
  set first = "$&first"
  linearize q
  let qlin = v(q)
  let first = $first
  let lone0_samples = 0
  let lone1_samples = 0
  let n = 0
  while n < 24
    let k = first + n * 5
    if n >= 8
      if n < 16
        if qlin[k] < $half
          let lone0_samples = lone0_samples + 1
        end
      else
        if qlin[k] > $half
          let lone1_samples = lone1_samples + 1
        end
      end
    end
    let n = n + 1
  end
  echo "lone0_samples = $&lone0_samples"
  echo "lone1_samples = $&lone1_samples"
end

* decisions from the first edge after the calibration burst
setplot $overload_plot
let slicer_q = v(q) / vecmax(v(vdd))
let slicer_from = 1u
.endc
.include benches/include/slicer_decisions.inc
.end
