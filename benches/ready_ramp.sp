* ready_ramp: ready against the settled reference on slow supply ramps, en tied high

* supply ramps of 2 us, 200 us and 1 ms from 0, en tied to each supply
vs1 vdd1 0 pwl(0 0 2u {vdd})
vs2 vdd2 0 pwl(0 0 200u {vdd})
vs3 vdd3 0 pwl(0 0 1m {vdd})
x1 vdd1 0 vdd1 bd1 bo1 vg1 vcm1 rdy1 bf1 reference
x2 vdd2 0 vdd2 bd2 bo2 vg2 vcm2 rdy2 bf2 reference
x3 vdd3 0 vdd3 bd3 bo3 vg3 vcm3 rdy3 bf3 reference

* running state for the .op, nodeset on the running core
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
xl1 vdd1 bd1 bo1 bf1 vg1 vcm1 chipload
xl2 vdd2 bd2 bo2 bf2 vg2 vcm2 chipload
xl3 vdd3 bd3 bo3 bf3 vg3 vcm3 chipload
xlr vddr bdr bor bfr vgr vcmr chipload

.include benches/include/op_check.inc

.control
set num_threads=1
op
print all > op_check.txt
op_check_op
let i_run_ua = @m.xr.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6
print i_run_ua
set i_run = "$&i_run_ua"

save @m.x1.xmp2.msky130_fd_pr__pfet_01v8[id] @m.x2.xmp2.msky130_fd_pr__pfet_01v8[id] @m.x3.xmp2.msky130_fd_pr__pfet_01v8[id]
save v(rdy1) v(rdy2) v(rdy3) v(vdd3)
tran 100n 1.1m 0 1u
op_check_tran

* settled: core current within 5% of the running state, held to the end of the run
let t_ready_min = 1
let ramp = 1
while ramp le 3
  if ramp eq 1
    let err = abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6/$i_run - 1)
    let rdy = v(rdy1)
  end
  if ramp eq 2
    let err = abs(@m.x2.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6/$i_run - 1)
    let rdy = v(rdy2)
  end
  if ramp eq 3
    let err = abs(@m.x3.xmp2.msky130_fd_pr__pfet_01v8[id]*1e6/$i_run - 1)
    let rdy = v(rdy3)
  end
  let t_settle = -1
  let t_ready = -1
  meas tran t_settle when err=0.05 fall=last
  meas tran t_ready when rdy=0.8 rise=1
  let late = 1
  if t_settle > 0
    let late = vecmax(err*(time gt t_settle + 10n))
  end
  if late ge 0.05
    let t_settle = 2
  end
  if t_ready < 0
    let t_ready = -2
  end
  let margin = (t_ready - t_settle)*1e6
  echo "ramp $&ramp: settled at $&t_settle s, ready at $&t_ready s, margin $&margin us"
  if margin < t_ready_min*1e6
    let t_ready_min = margin*1e-6
  end
  let ramp = ramp + 1
end

* An unsettled core or a ready that never rose gives a margin below -1e6 us.
let ready_margin_min_us = t_ready_min*1e6
print ready_margin_min_us

* supply levels on the 1 ms ramp, for the design notes
meas tran vdd_settle find v(vdd3) when err=0.05 fall=last
meas tran vdd_ready find v(vdd3) when v(rdy3)=0.8 rise=1
rusage time
.endc
.end
