* idle: flag and supply current with no carrier, clock running
.include benches/include/correlator.inc
.include spice/coewake.spice
.include build/frames/node_address.inc

* no carrier, and the time-point source is parked after the run
.param ten=1u tframe=200u amp_gate=0 cdec=1n
.param cal_start=200u cal_stop=201u
.param ramp_start=1 ramp_stop=2 ramp_span=0
.include benches/include/channel.inc
venv env 0 dc 0

.include benches/include/op_check.inc

.control
set num_threads=1
save flag vdd vdd#branch xdut.q xdut.outp xdut.outn
tran 50n 86.5u 0 50n
op_check_tran
meas tran flag_max max v(flag)
meas tran i_avg avg vdd#branch from=76.5u to=86.5u
let flag_peak_frac = flag_max / vecmax(v(vdd))
let idd_ua = -i_avg * 1e6
echo "flag_peak_frac = $&flag_peak_frac"
echo "idd_ua = $&idd_ua"
rusage time

let slicer_in = v(xdut.outn) - v(xdut.outp)
let slicer_q = v(xdut.q) / vecmax(v(vdd))
let slicer_from = 1.25u
.endc
.include benches/include/slicer_decisions.inc
.end
