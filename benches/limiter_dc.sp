* limiter_dc: det - ref swept from -20 mV to 0.55 V through fbnet and the OTA, limiter in place

* Supply and the reference with en high, started on its running core
vdd vdd 0 {vdd}
ven en 0 dc {vdd}
xref vdd 0 en ibias_det ibias_ota vgate vcm ready ibias_fb reference
.nodeset v(xref.n1)=0.55 v(xref.p1)=0.8 v(vcm)=0.85 v(xref.cur)=0
cdec vgate 0 100p

* ref from the replica at its idle level, det a swept step above it
xdet vdd 0 vgate vgate det_idle ref ibias_det det_pair
edet det_follow 0 ref 0 1
vstep det det_follow dc 0

xfb det ref inp inn outp outn 0 vdd ibias_fb fbnet
xota vdd 0 inp inn outp outn vcm ibias_ota ota

.control
set num_threads=1
save det ref inp inn outp outn vcm
dc vstep -20m 0.55 10m
let out_diff = v(outn) - v(outp)
let in_diff = v(inn) - v(inp)
let in_cm = (v(inn) + v(inp)) / 2
let k = 0
while k < length(out_diff)
  let step_mv = (v(det)[k] - v(ref)[k]) * 1000
  let out_mv = out_diff[k] * 1000
  let in_mv = in_diff[k] * 1000
  let cm_mv = in_cm[k] * 1000
  echo "point $&step_mv $&out_mv $&in_mv $&cm_mv"
  let k = k + 5
end

* device tables at -20 mV, 20 mV and 0.55 V, read by scripts/sweep.py
alter vstep dc = -20m
op
echo "devices at -20 mV"
show m : vds vdsat id
alter vstep dc = 20m
op
echo "devices at 20 mV"
show m : vds vdsat id
alter vstep dc = 0.55
op
echo "devices at 550 mV"
show m : vds vdsat id
echo "end of devices"
.endc
.end
