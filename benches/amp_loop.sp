* amp_loop: loop gain, phase margin and closed-loop response of the amplifier

vdd vdd 0 {vdd}

* 1 uA bias currents, 0.5 uA for fbnet, through PMOS mirrors as the reference delivers them
iref bias_diode 0 2u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbias_ota ibias_ota bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_det ibias_det bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_fb ibias_fb bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm from a divider with a 100 kohm source resistance, 0.8 V at 1.8 V
rcm_top vdd vcm 225k
rcm_bottom vcm 0 180k

* Gate bias: a slow servo stands in for the reference and holds ref at 0.31 V,
* so that the detectors sit at their idle point at every corner.
gservo 0 servo cur='1u * (0.31 - v(ref))'
cservo servo 0 1
rservo servo vgate 100k
cdec vgate 0 1n

* carrier port: rf takes its DC from vgate, vsig carries the AC input
vsig rf vgate dc 0 ac 0

xdet vdd 0 rf vgate det ref ibias_det det_pair
xfb det ref fb_p fb_n outp outn 0 vdd ibias_fb fbnet

* loop break at both OTA inputs, driven in antiphase (Tian's double injection)
vinj_p inp fb_p dc 0 ac 1
vinj_n inn fb_n dc 0 ac 1 180
iinj_p 0 inp dc 0 ac 0
iinj_n 0 inn dc 0 ac 0 180

xdut vdd 0 inp inn outp outn vcm ibias_ota ota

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
save inp inn outp outn det ref vinj_p#branch
let out_cm = (v(outp) + v(outn)) / 2
let out_diff = v(outp) - v(outn)
let in_diff = v(det) - v(ref)
print out_cm out_diff in_diff

* voltage injection
ac dec 10 1 1g

* current injection
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_n[acmag] = 1
ac dec 10 1 1g
let t = -1 / (1 - 1 / (2 * (ac1.vinj_p#branch * ac2.v(inp) - ac1.v(inp) * ac2.vinj_p#branch) + ac1.v(inp) + ac2.vinj_p#branch))
let t_mag = mag(t)
let t_phase = 180 / pi * cph(t)
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
let pm_deg = 180 + phase_cross
let loop_gain_db = db(t_mag[0])
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&loop_gain_db"

* closed loop, from the detector outputs to the slicer inputs
alter @iinj_p[acmag] = 0
alter @iinj_n[acmag] = 0
alter @vsig[acmag] = 1
ac dec 20 1k 100meg
let acl = mag((v(outp) - v(outn)) / (v(det) - v(ref)))
let acl_db = db(acl[0])
let acl_3db = acl[0] / sqrt(2)
meas ac f_3db when acl=acl_3db fall=1
let bw_mhz = f_3db / 1e6
let peak_db = db(vecmax(acl) / acl[0])
echo "acl_db = $&acl_db"
echo "bw_mhz = $&bw_mhz"
print peak_db
rusage time
.endc
.end
