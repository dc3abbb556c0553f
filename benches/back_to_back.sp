* back_to_back: a frame for 0xB5 followed at once by a matching one, 60 mV peak at the gate
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/node_address.inc
.include build/frames/back_to_back.inc

* Timed as wake. The first frame's stop bit is followed at once by the second
* start bit, so the chain's delay shortens that stop bit as the slicer sees it.
.param ten=1u tframe=59.964u amp_gate=60m cdec=1n
.param cal_start=22.6u cal_stop=23u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
xenv env 0 frame_back_to_back tframe={tframe}

* carrier steps as in wake
.option trtol=1

.include benches/include/op_check.inc

.control
set num_threads=1
let tframe = 59.964u
save flag vdd xdut.q xdut.outp xdut.outn
tran 50n 101.5u 0 50n
op_check_tran
let half = 0.5 * vecmax(v(vdd))

* no flag until the second frame has ended
meas tran flag_first max v(flag) from=0 to=100.014u
let flag_before_second = flag_first / vecmax(v(vdd))
echo "flag_before_second = $&flag_before_second"

meas tran t_flag when v(flag)=$&half rise=1
let flag_delay_us = (t_flag - tframe - 40u) * 1e6
echo "flag_delay_us = $&flag_delay_us"
rusage time

let slicer_in = v(xdut.outn) - v(xdut.outp)
let slicer_q = v(xdut.q) / vecmax(v(vdd))
let slicer_from = 1.25u
.endc
.include benches/include/slicer_decisions.inc
.end
