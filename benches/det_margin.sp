* det_margin: threshold margins of the detector pair alone, 60 mV peak carrier at the gate

vdd vdd 0 {vdd}

* 1 uA bias through a PMOS mirror, as the reference delivers it
iref bias_diode 0 1u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_out ibias bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate bias at the reference's level, decoupled as on the board
vbias vgate_src 0 dc 0.85
rbias vgate_src vgate 1k
cdec vgate 0 1n

* Carrier of amp_gate peak on the main gate from 2 us. The source rides on vgate
* through 10 ohm, so the gate swings by amp_gate within 0.1%.
.param amp_gate=60m
bcar carrier 0 v = v(vgate) + {amp_gate} * sin(2 * pi * 400e6 * time) * (time > 2u)
rcar carrier rf 10

xdut vdd 0 rf vgate det ref ibias det_pair

* The step is held at a tenth of a nanosecond, 25 points a carrier cycle. The
* truncation-error control alone can step over a carrier that starts at a whole
* number of cycles and never see it.

.include benches/include/op_check.inc

.control
set num_threads=1
save det ref
tran 0.1n 4u 0 0.1n
op_check_tran
meas tran det_idle avg v(det) from=1.5u to=2u
meas tran ref_idle avg v(ref) from=1.5u to=2u
meas tran det_carrier avg v(det) from=3.5u to=4u
let step_mv = (det_carrier - det_idle) * 1000
let threshold_mv = (ref_idle - det_idle) * 1000
let margin_low_mv = threshold_mv
let margin_high_mv = step_mv - threshold_mv
let margin_mv = margin_low_mv
if margin_high_mv < margin_low_mv
  let margin_mv = margin_high_mv
end
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
let theta = threshold_mv / step_mv
echo "theta = $&theta"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
echo "margin_mv = $&margin_mv"
rusage time
.endc
.end
