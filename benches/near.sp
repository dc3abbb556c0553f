* near: flag on a frame one bit away from the address, 60 mV peak carrier at the gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/node_address.inc
.include build/frames/near.inc

* Timed as wake. The frame is 0xB5, which differs from the address in its last bit.
.param ten=1u tframe=59.972u amp_gate=60m cdec=1n
.param cal_start=22.6u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_near tframe={tframe}
vtframe tfr 0 dc {tframe}

* trtol sets the carrier's time steps: 1 gives about 17 points a cycle, and its
* error against finer steps is in the design notes (Carrier time steps)
.option trtol=1

.include benches/include/frame_measure.inc
.include benches/include/lone_bits.inc
.end
