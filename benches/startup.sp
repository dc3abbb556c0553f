* startup: reference settling after a supply ramp and after enable

* a: 2 us supply ramp from 0, en tied to the supply
vsa vdda 0 pwl(0 0 2u {vdd})
xa vdda 0 vdda bda boa vga vcma rdya bfa reference

* b: full supply, en rises at 10 us through 1 kohm with 2 ns edges
vsb vddb 0 dc {vdd}
ven en_src 0 pwl(0 0 10u 0 10.002u {vdd})
ren en_src en_b 1k
xb vddb 0 en_b bdb bob vgb vcmb rdyb bfb reference

* r: running state for the .op, nodeset on the running core
* The start-up device carries femtoamps once the core runs, so this .op gives the running current
* as if the start-up branch were removed.
vsr vddr 0 dc {vdd}
xr vddr 0 vddr bdr bor vgr vcmr rdyr bfr reference
.nodeset v(xr.n1)=0.55 v(xr.p1)=0.8 v(vcmr)=0.85 v(xr.cur)=0

* loads: receiving NMOS diodes, Cdec, inductor to the detector gate and the match, CMFB gate
.subckt chipload vdd ibias_det ibias_ota ibias_fb vgate vcm
xd ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xo ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xf ibias_fb ibias_fb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cdec vgate 0 1n
lm vgate rf 150n
xg 0 rf 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1.25 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
cm rf ant 1p
rant ant 0 50
xc vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends chipload
xla vdda bda boa bfa vga vcma chipload
xlb vddb bdb bob bfb vgb vcmb chipload
xlr vddr bdr bor bfr vgr vcmr chipload

.include benches/include/op_check.inc

.control
set num_threads=1

* running state: core PMOS diode current
op
print all > op_check.txt
op_check_op
let i_run_ua = @m.xr.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6
print i_run_ua
set i_run = "$&i_run_ua"

save @m.xa.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xb.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xmst.msky130_fd_pr__nfet_01v8[id] @m.xb.xmst.msky130_fd_pr__nfet_01v8[id]
save v(en_b) v(vgb) v(rdyb) v(vga) v(rdya) i(vsr) i(vsb)
tran 10n 60u 0 20n
op_check_tran

* settled: core current within 5% of the running state, to the end of the run
let err_a = abs(@m.xa.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6/$i_run - 1)
let err_b = abs(@m.xb.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6/$i_run - 1)

* A measure that finds nothing keeps the -1 set before it, and the figures
* that rest on it are then not printed.
let t_a = -1
let t_b = -1
meas tran t_a when err_a=0.05 fall=last
meas tran t_b when err_b=0.05 fall=last
meas tran t_en when v(en_b)=0.8 rise=1
let late_a = 1
let late_b = 1
if t_a > 0
  let late_a = vecmax(err_a*(time gt t_a + 10n))
end
if t_b > 0
  let late_b = vecmax(err_b*(time gt t_b + 10n))
end
if late_a lt 0.05
  let t_ramp_us = t_a*1e6
  print t_ramp_us
end
if late_b lt 0.05
  let t_enable_us = (t_b - t_en)*1e6
  print t_enable_us
end

* start-up device current once running, the larger of the two cases
meas tran ist_a find @m.xa.xmst.msky130_fd_pr__nfet_01v8[id] at=59u
meas tran ist_b find @m.xb.xmst.msky130_fd_pr__nfet_01v8[id] at=59u
let i_startup_ua = abs(ist_a)*1e6
if abs(ist_b) gt abs(ist_a)
  let i_startup_ua = abs(ist_b)*1e6
end
print i_startup_ua
let startup_share_pct = i_startup_ua / $i_run * 100
print startup_share_pct

* vgate within 10 mV of its final value, Cdec 1 nF, from en and from the start of the ramp
meas tran vg_end find v(vgb) at=59u
let vg_err = abs(v(vgb) - vg_end)
let t_vg = -1
meas tran t_vg when vg_err=0.01 fall=last
if t_vg gt t_en
  let t_vgate_us = (t_vg - t_en)*1e6
  print t_vgate_us
end
meas tran vga_end find v(vga) at=59u
let vga_err = abs(v(vga) - vga_end)
let t_vga = -1
meas tran t_vga when vga_err=0.01 fall=last
if t_vga > 0
  let t_vgate_ramp_us = t_vga*1e6
  print t_vgate_ramp_us
end

let t_rdy = -1
meas tran t_rdy when v(rdyb)=0.8 rise=1 from=10u
if t_rdy gt t_en
  let ready_us = (t_rdy - t_en)*1e6
  print ready_us
end

* en tied high through the ramp: ready must wait for the settled core, which
* holds the correlator in reset however its flip-flops powered up
let t_rdya = -1
meas tran t_rdya when v(rdya)=0.8 rise=1
if t_rdya > 0
  let ready_ramp_us = t_rdya*1e6
  print ready_ramp_us
  if late_a lt 0.05
    let ready_margin_us = ready_ramp_us - t_ramp_us
    print ready_margin_us
  end
end

* everything off while en is low
meas tran i_off avg i(vsb) from=5u to=9u
let i_off_ua = -i_off*1e6
print i_off_ua

* whole reference, outputs included, from the transient
meas tran i_ref avg i(vsr) from=40u to=60u
let i_supply_ua = -i_ref*1e6
print i_supply_ua
rusage time
.endc
.end
