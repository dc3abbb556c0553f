* cmfb_loop: loop gain and phase margin of the OTA's common-mode feedback

vdd vdd 0 {vdd}

* 1 uA bias currents, 0.5 uA for fbnet, through PMOS mirrors as the reference delivers them
iref bias_diode 0 2u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbias_ota ibias_ota bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_det ibias_det bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_fb ibias_fb bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm from a divider with a 100 kohm source resistance, 0.8 V at 1.8 V; vcm_ac carries the AC
rcm_top vdd vcm 225k
rcm_bottom vcm cm_low 180k
vcm_ac cm_low 0 dc 0 ac 1

* gate bias servo holds ref at 0.31 V, as in amp_loop
gservo 0 servo cur='1u * (0.31 - v(ref))'
cservo servo 0 1
rservo servo vgate 100k
cdec vgate 0 1n
rrf rf vgate 10k

xdet vdd 0 rf vgate det ref ibias_det det_pair
xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xdut vdd 0 inp inn outp outn vcm ibias_ota ota

* AC shorts for the output common mode, switched in for the second run only
cshort_p outp 0 1e-18
cshort_n outn 0 1e-18

* slicer with its clock held low
ven en_src 0 dc {vdd}
ren en_src en 1k
rclk clk 0 1k
xslicer vdd 0 clk en outp outn q slicer

.include benches/include/op_check.inc

.control
set num_threads=1
op
print all > op_check.txt
op_check_op
save vcm outp outn xdut.cmsense
let out_cm = (v(outp) + v(outn)) / 2
let cm_error_mv = (out_cm - v(vcm)) * 1000
print out_cm cm_error_mv

* The loop cannot be opened at the OTA's pins, so we drive vcm, the error amplifier's
* other input. r = v(cmsense)/v(vcm) is the closed-loop return; f is the same ratio with the
* outputs shorted for AC, which is the feedthrough from vcm into cmsense through the pair's
* tail and gate capacitances. The loop gain is then (r - f) / (1 - r).
ac dec 10 10 1g
alter cshort_p 1
alter cshort_n 1
ac dec 10 10 1g
let r = ac1.v(xdut.cmsense) / ac1.v(vcm)
let f = ac2.v(xdut.cmsense) / ac2.v(vcm)
let t = (r - f) / (1 - r)
let t_mag = mag(t)
let t_phase = 180 / pi * cph(t)
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
let pm_deg = 180 + phase_cross
let loop_gain_db = db(t_mag[0])
echo "pm_deg = $&pm_deg"
print loop_gain_db
rusage time
.endc
.end
