* near: flag on a frame one bit away from the address, 60 mV peak carrier at the gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/near.inc

* The frame starts once the correlator has armed at every corner (ready, 96
* clocks of hold-off, 64 zero samples). With the chain delay of 292 ns at tt
* (drawn core extracted) the first threshold crossing falls at 60.256 us, 5 ns
* after a slicer edge, which is the worst phase.
.param ten=1u tframe=59.964u amp_gate=60m cdec=1n
.param cal_start=22u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_near tframe={tframe}

* trtol sets the carrier's time steps: 0.3 gives about 27 points a cycle
.option trtol=0.3

.control
set num_threads=1
let tframe = 59.964u
save flag rf vgate vdd peak xdut.outp xdut.outn
tran 50n 82u 0 50n
let half = 0.5 * vecmax(v(vdd))

* gate level during the start bit
let gate = v(rf) - v(vgate)
meas tran gate_max max gate from=60.5u to=61.5u
meas tran gate_min min gate from=60.5u to=61.5u
let gate_peak_mv = (gate_max - gate_min) * 500

* carrier points a cycle over the start bits (carrier on)
let in_start = (time gt 60u) * (time lt 64u)
let points_per_cycle = mean(in_start) * length(in_start) / 1600

meas tran flag_max max v(flag)
let flag_peak_frac = flag_max / vecmax(v(vdd))
echo "gate_peak_mv = $&gate_peak_mv"
echo "points_per_cycle = $&points_per_cycle"
echo "flag_peak_frac = $&flag_peak_frac"
rusage time
.endc
.end
