* false_wake: flag on another node's frame that a stretched 1 would turn into the address, 400 mV peak at the gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/false_wake_address.inc
.include build/frames/false_wake.inc

* The node is 0xCC and the frame 0x88. With every 1 read one bit long,
* 1 10001000 0 reads as 1 11001100 0, so the flag rises only if the chain
* stretches a 1 into the following 0. Timed as wake.
.param ten=1u tframe=59.972u amp_gate=400m cdec=1n
.param cal_start=22.6u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_false_wake tframe={tframe}
vtframe tfr 0 dc {tframe}

* trtol sets the carrier's time steps: 1 gives about 17 points a cycle, and its
* error against finer steps is in the design notes (Carrier time steps)
.option trtol=1

.include benches/include/frame_measure.inc
.end
