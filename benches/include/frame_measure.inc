* Frame run and measures shared by the wake, wake50, near and false_wake benches
* The deck sets the frame start on node tfr (vtframe), since a .control block
* cannot read a .param.
.include benches/include/op_check.inc

.control
set num_threads=1
save flag rf vgate vdd tfr xdut.outp xdut.outn xdut.q
tran 50n 82u 0 50n
op_check_tran
set frame_plot = "$curplot"
let tframe = v(tfr)[0]
let half = 0.5 * vecmax(v(vdd))

* gate level during the start bit
let gate = v(rf) - v(vgate)
meas tran gate_max max gate from=60.5u to=61.5u
meas tran gate_min min gate from=60.5u to=61.5u
let gate_peak_mv = (gate_max - gate_min) * 500

* slicer-input step at the rising clock edges, where the slicer decides: eight
* edges before the frame and eight in its start bit. An average over the whole
* window would also take in the latch's kickback between the edges, which
* moves with the time steps there.
let slicer_in = v(xdut.outn) - v(xdut.outp)
let idle_in = 0
let carrier_in = 0
let edge = 0
while edge < 8
  let t_idle = 58u + edge * 250n
  let t_carrier = 62u + edge * 250n
  meas tran in_idle find slicer_in at=$&t_idle
  meas tran in_carrier find slicer_in at=$&t_carrier
  let idle_in = idle_in + in_idle / 8
  let carrier_in = carrier_in + in_carrier / 8
  let edge = edge + 1
end
let step_mv = (carrier_in - idle_in) * 1000
meas tran t_cross when slicer_in=0 rise=1 from=60u
let chain_delay_ns = (t_cross - tframe) * 1e9

* carrier points a cycle over the start bits (carrier on)
let in_start = (time gt 60u) * (time lt 64u)
let points_per_cycle = mean(in_start) * length(in_start) / 1600

* highest flag level, and the flag delay after the frame's end if it rose
meas tran flag_max max v(flag)
let flag_peak_frac = flag_max / vecmax(v(vdd))
echo "gate_peak_mv = $&gate_peak_mv"
echo "step_mv = $&step_mv"
echo "chain_delay_ns = $&chain_delay_ns"
echo "points_per_cycle = $&points_per_cycle"
echo "flag_peak_frac = $&flag_peak_frac"
if flag_max > half
  meas tran t_flag when v(flag)=$&half rise=1
  let flag_delay_us = (t_flag - tframe - 20u) * 1e6
  echo "flag_delay_us = $&flag_delay_us"
end
rusage time

* decisions from the first edge after en rises (1 us)
let slicer_q = v(xdut.q) / vecmax(v(vdd))
let slicer_from = 1.25u
.endc
.include benches/include/slicer_decisions.inc
