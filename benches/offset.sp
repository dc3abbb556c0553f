* offset: chain offset at the detector output, one mismatch sample a run
.include spice/core.spice
.include benches/include/op_check.inc

* Supply, enable and the 4 MHz clock
* en is high from the start and the run begins at the operating point, with a
* nodeset on the reference's running core, because the amplifier's bias mirrors
* take about 14 us to charge their gates after en rises.
vdd vdd 0 {vdd}
ven en_src 0 dc {vdd}
ren en_src en 1k
vclk clk_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_src clk 1k

* L-match without a carrier
* vramp in series with the shunt inductor moves the main gate's DC against
* vgate, 16 mV from 2 us to 10 us, 0.5 mV a slicer clock. Cdec is the smallest
* that the ports allow. Whatever vgate drifts moves det and ref alike and
* cancels in the figure.
rsrc src 0 50
cs src rf 0.8p
lp rf lp_cold 100n
rlp lp_cold lp_ramp 12.6
vramp lp_ramp vgate dc 0 pwl(0 0 2u 0 10u 16m)
cpad rf 0 0.6p
cdec vgate 0 100p

* the channel without its correlator
xcore vdd 0 rf vgate det ref inp inn outp outn vcm ibias_det ibias_ota core
xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xslicer vdd 0 clk en outn outp q slicer
xref vdd 0 en ibias_det ibias_ota vgate vcm ready ibias_fb reference
.nodeset v(xref.n1)=0.55 v(xref.p1)=0.8 v(vcm)=0.85 v(xref.cur)=0

* Guess on the amplifier's outputs and CMFB sense node, and the operating point
* found by gmin stepping from the start. The first plain Newton steps of one
* sample at ff_hot and 85 C took a CMFB string far out and overflowed its model,
* and in one at ss_cold and -40 C left its strips at 20 kV (Design failures,
* CMFB string thrown out by the solver).
.nodeset v(outp)=0.85 v(outn)=0.85 v(xcore.xota.cmsense)=0.85
.options noopiter

* q through 10 ns, since the clock edge couples sub-nanosecond spikes into q
* that the correlator never samples
gqf 0 qf q 0 1m
rqf qf 0 1k
cqf qf 0 10p

* designed threshold, from the nominal detector pair alone at tt (det_margin)
bdesign designed 0 v = 8.11e-3 - 15.2e-6 * (temper - 27)

.control
set num_threads=1
save det ref qf vdd designed vgate outp outn vcm lp_ramp
tran 50n 10u 0 50n
op_check_tran
let half = 0.5 * vecmax(v(vdd))
let diff = v(det) - v(ref)

* settled before the ramp: outputs steady near vcm, slicer low
* A mismatch draw can leave the CMFB a static error of 50 mV (sample 29 of the
* fixed seeds once det_pair grew its divider), so a settled amplifier is one
* whose common mode has stopped moving, within 0.1 V of vcm.
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_before avg cm_error from=1u to=2u
let cm_error_mv = cm_before * 1000
echo "cm_error_mv = $&cm_error_mv"
meas tran cm_early avg cm_error from=1u to=1.5u
meas tran cm_late avg cm_error from=1.5u to=2u
let cm_drift = cm_late - cm_early
if abs(cm_drift) > 2m
  echo "error: the amplifier has not settled before the ramp"
  quit 1
end
if abs(cm_before) > 0.1
  echo "error: the amplifier's common mode is off vcm before the ramp"
  quit 1
end
meas tran q_before max v(qf) from=1u to=2u
if q_before > half
  echo "error: the slicer reads a carrier before the ramp, offset beyond the ramp"
  quit 1
end
meas tran diff_start avg diff from=1.5u to=2u
meas tran t_trip when v(qf)=$&half rise=1 from=2u

* det - ref half a clock before the deciding edge
let t_edge = floor(t_trip / 250n) * 250n
let t_mid = t_edge - 125n
meas tran diff_trip find diff at=$&t_mid
let threshold_mv = (diff_trip - diff_start) * 1000
let offset_mv = threshold_mv - v(designed)[0] * 1000
echo "threshold_mv = $&threshold_mv"
* the ramp at the same instant: the threshold referred to the gate, where a
* carrier's step arrives. fbnet's idle current shrinks (det - ref) before the
* ramp by Rin's load on the detectors (about 5%), but not the gate level at the
* trip. At this ramp rate both figures carry the loop's lag (about 0.3 mV);
* the sweeps that need the level itself run the ramp ten times slower.
let ramp = v(lp_ramp) - v(vgate)
meas tran ramp_trip find ramp at=$&t_mid
let gate_threshold_mv = ramp_trip * 1000
echo "gate_threshold_mv = $&gate_threshold_mv"
meas tran vgate_start avg v(vgate) from=1.5u to=2u
meas tran vgate_trip find v(vgate) at=$&t_mid
let vgate_drift_mv = (vgate_trip - vgate_start) * 1000
echo "vgate_drift_mv = $&vgate_drift_mv"
echo "offset_mv = $&offset_mv"
rusage time

let slicer_in = v(outn) - v(outp)
let slicer_q = v(qf) / vecmax(v(vdd))
let slicer_from = 0
.endc
.include benches/include/slicer_decisions.inc
.end
