* wake: flag delay after a matching frame, 60 mV peak carrier at the detector gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/node_address.inc
.include build/frames/wake.inc

* The frame starts once the correlator has armed at every corner (ready, 96
* clocks of hold-off, 64 zero samples). With the chain delays of 327, 388 and
* 269 ns at tt, ss_cold and ff_hot (drawn core extracted, these time steps) the
* first threshold crossing falls 49, 110 and 241 ns after a slicer edge, so 9 ns
* or more from the next edge, where the decision would hang on the solver's
* rounding; make phases steps the start over a whole period.
.param ten=1u tframe=59.972u amp_gate=60m cdec=1n
.param cal_start=22.6u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_wake tframe={tframe}
vtframe tfr 0 dc {tframe}

* trtol sets the carrier's time steps: 1 gives about 17 points a cycle, and its
* error against finer steps is in the design notes (Carrier time steps)
.option trtol=1

.include benches/include/frame_measure.inc
.include benches/include/lone_bits.inc
.end
