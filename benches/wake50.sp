* wake50: flag delay after a matching frame, 50 mV peak carrier at the detector gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/wake.inc

* The frame starts once the correlator has armed at every corner (ready, 96
* clocks of hold-off, 64 zero samples), at the same time as in the wake bench.
* At 50 mV the chain takes 383 ns at tt to reach the threshold (drawn core
* extracted), so the first crossing falls at 60.347 us, 96 ns after a slicer
* edge; make phases steps the start over a whole slicer period.
.param ten=1u tframe=59.964u amp_gate=50m cdec=1n
.param cal_start=22u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_wake tframe={tframe}

* trtol sets the carrier's time steps: 0.3 gives about 27 points a cycle
.option trtol=0.3

.control
set num_threads=1
let tframe = 59.964u
save flag rf vgate vdd peak xdut.outp xdut.outn
tran 50n 81.5u 0 50n
let half = 0.5 * vecmax(v(vdd))

* gate level during the start bit
let gate = v(rf) - v(vgate)
meas tran gate_max max gate from=60.5u to=61.5u
meas tran gate_min min gate from=60.5u to=61.5u
let gate_peak_mv = (gate_max - gate_min) * 500

* slicer-input step and the chain delay to the slicer's threshold
let slicer_in = v(xdut.outn) - v(xdut.outp)
meas tran idle_in avg slicer_in from=58u to=60u
meas tran carrier_in avg slicer_in from=62u to=63.9u
let step_mv = (carrier_in - idle_in) * 1000
meas tran t_cross when slicer_in=0 rise=1 from=60u
let chain_delay_ns = (t_cross - tframe) * 1e9

* carrier points a cycle over the start bits (carrier on)
let in_start = (time gt 60u) * (time lt 64u)
let points_per_cycle = mean(in_start) * length(in_start) / 1600

meas tran t_flag when v(flag)=$&half rise=1
let flag_delay_us = (t_flag - tframe - 20u) * 1e6
echo "gate_peak_mv = $&gate_peak_mv"
echo "step_mv = $&step_mv"
echo "chain_delay_ns = $&chain_delay_ns"
echo "points_per_cycle = $&points_per_cycle"
echo "flag_delay_us = $&flag_delay_us"
rusage time
.endc
.end
