* Whole-channel fixture: supply, enable, clock, address pins, L-match and carrier
* The deck sets ten, tframe, amp_gate, cdec, cal_* and ramp_*, includes the node_address subcircuit
* (build/frames/node_address.inc unless it tests another node) and instantiates its envelope on node env.
.param tcar=2.5n

vdd vdd 0 {vdd}

* enable and clock through 1 kohm, 2 ns edges
ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_src en 1k
vclk clk_src 0 dc 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclk clk_src clk 1k
xaddr a7 a6 a5 a4 a3 a2 a1 a0 vdd 0 node_address

* 50 ohm source and off-core L-match
* The shunt inductor (Q 20 at 400 MHz) returns to vgate, so the gate takes its DC
* bias through it. vramp in series lets the offset bench move the gate's DC.
* The source is set for amp_gate peak at the gate. The L-match's gain is taken
* from a calibration burst at the nominal level during the hold-off, because an
* .op or .ac before the transient stops the correlator's co-simulation. The
* gate's swing is read from its mean square over the last 100 carrier cycles of
* the burst, which the decks make 0.4 us long, so that the L-match (16 ns time
* constant at Q 20) has settled for 60 cycles first. A peak detector would hold
* the largest sampled point, which moves with the time steps by about 1%.
.param emf_nominal=12m cal_span={100*tcar}
vcalwin calwin 0 dc 0 pwl(0 0 {cal_start} 0 {cal_start+5n} 1 {cal_stop} 1 {cal_stop+5n} 0)
vcalrms calrms 0 dc 0 pwl(0 0 {cal_stop-cal_span} 0 {cal_stop-cal_span+1p} 1 {cal_stop-1p} 1 {cal_stop} 0)
bsquare 0 square i = v(calrms) * v(rf, vgate) * v(rf, vgate)
csquare square 0 1n
rsquare square 0 1e15
bcar emf 0 v = {emf_nominal} * (v(calwin) + v(env) * {amp_gate} / max(sqrt(2n * v(square) / {cal_span}), 1m)) * sin(2*pi/{tcar}*time)
rsrc emf src 50
cs src rf 0.8p
lp rf lp_cold 100n
rlp lp_cold lp_ramp 12.6
vramp lp_ramp vgate dc 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {ramp_span})
cpad rf 0 0.6p
cdec vgate 0 {cdec}

xdut vdd 0 rf vgate clk en a7 a6 a5 a4 a3 a2 a1 a0 flag coewake
