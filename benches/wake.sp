* wake: flag delay after a matching frame, 60 mV peak carrier at the detector gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/node_address.inc
.include build/frames/wake.inc

* The frame starts once the correlator has armed at every corner (ready, 96
* clocks of hold-off, 64 zero samples). With the chain delay of 295 ns at tt
* (drawn core extracted) the first threshold crossing falls at 60.267 us, 17 ns
* after a slicer edge, near the worst phase. The start keeps the crossings of
* the other corners 3 ns or more from an edge, where the decision would hang on
* the solver's rounding; make phases steps the start over a whole period.
.param ten=1u tframe=59.972u amp_gate=60m cdec=1n
.param cal_start=22u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_wake tframe={tframe}
vtframe tfr 0 dc {tframe}

* trtol sets the carrier's time steps: 0.3 gives about 27 points a cycle
.option trtol=0.3

.include benches/include/frame_measure.inc
.include benches/include/lone_bits.inc
.end
