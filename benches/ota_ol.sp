* ota_ol: open-loop DC gain of the OTA with its CMFB divider, loaded by the slicer

vdd vdd 0 {vdd}

* 1 uA bias through a PMOS mirror, as the reference delivers it
iref bias_diode 0 1u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_out ibias bias_diode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm from a divider with a 100 kohm source resistance, 0.8 V at 1.8 V
rcm_top vdd vcm 225k
rcm_bottom vcm 0 180k

* input common mode as the detectors hold it
vin_cm in_cm 0 dc 0.32
rin_cm in_cm inp 7k

* DC servo: a 1 GH choke closes the loop at DC only, and 1 F couples the test signal
eservo servo 0 vol='0.32 + v(outp) - v(outn)'
lservo servo inn 1g
cinject test inn 1
vtest test 0 dc 0 ac 1

* the OTA's own supply, read through a 0 V source
vdd_ota vdd vdd_dut dc 0
xdut vdd_dut 0 inp inn outp outn vcm ibias ota

* slicer with its clock held low
* The core configuration lists only the drawn cells, so the deck brings the
* slicer's netlist, and the channel configuration drops this copy.
.include build/netlist/slicer.spice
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
save outp outn inp inn vcm vdd_ota#branch
let out_cm = (v(outp) + v(outn)) / 2
let servo_mv = (v(inn) - v(inp)) * 1000
print out_cm v(vcm) servo_mv
ac dec 2 1 10
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"

tran 10n 2u
op_check_tran
meas tran idd_avg avg i(vdd_ota) from=1u to=2u
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
