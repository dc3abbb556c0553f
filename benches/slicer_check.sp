* slicer_check: +-1 mV decisions at 0.7, 0.8 and 0.95 V input common mode, 4 MHz clock

* clock: first rising edge at 100 ns, 2 ns edges, through 1 kohm at each slicer
vck ck0 0 pulse(0 {vdd} 99n 2n 2n 123n 250n)

* supplies, the 0.8 V slicer alone on vdd8 for its current
vdd8 vdd8 0 dc {vdd}
vdd vdd 0 dc {vdd}

* inp = cm + d, inn = cm - d, d = +-0.5 mV changing 150 ns after each rising edge
.subckt drive cm inp inn
vdp inp0 cm pwl(0 0.5m 250n 0.5m 260n -0.5m 500n -0.5m 510n 0.5m 750n 0.5m 760n 0.5m 1000n 0.5m 1010n -0.5m
+ 1250n -0.5m 1260n -0.5m 1500n -0.5m 1510n 0.5m 1750n 0.5m 1760n -0.5m 2000n -0.5m 2010n -0.5m 2250n -0.5m
+ 2260n 0.5m 2500n 0.5m 2510n 0.5m 2750n 0.5m 2760n -0.5m)
vdn cm inn0 pwl(0 0.5m 250n 0.5m 260n -0.5m 500n -0.5m 510n 0.5m 750n 0.5m 760n 0.5m 1000n 0.5m 1010n -0.5m
+ 1250n -0.5m 1260n -0.5m 1500n -0.5m 1510n 0.5m 1750n 0.5m 1760n -0.5m 2000n -0.5m 2010n -0.5m 2250n -0.5m
+ 2260n 0.5m 2500n 0.5m 2510n 0.5m 2750n 0.5m 2760n -0.5m)
* the OTA's closed-loop output resistance
rp inp0 inp 10k
rn inn0 inn 10k
.ends drive

vc7 c7 0 dc 0.7
vc8 c8 0 dc 0.8
vc9 c9 0 dc 0.95
xd7 c7 p7 n7 drive
xd8 c8 p8 n8 drive
xd9 c9 p9 n9 drive

rk7 ck0 k7 1k
rk8 ck0 k8 1k
rk9 ck0 k9 1k
x7 vdd 0 k7 vdd p7 n7 q7 slicer
x8 vdd8 0 k8 vdd8 p8 n8 q8 slicer
x9 vdd 0 k9 vdd p9 n9 q9 slicer

.include benches/include/op_check.inc

.control
set num_threads=1
save v(k8) v(q7) v(q8) v(q9) i(vdd8)
* the latch regenerates in well under a nanosecond, and steps of 0.4 ns across it flipped a
* 1 mV decision at ff, 1.98 V and -40 C, so the step is held to 0.1 ns
tran 0.5n 3.1u 0 0.1n
op_check_tran

* supply current of one slicer over the twelve decisions
meas tran i8 avg i(vdd8) from=100n to=3.1u
let idd_ua = -i8*1e6
print idd_ua

* clk rise at the pin to q, one falling and one rising decision
meas tran d_fall trig v(k8) val=0.8 rise=2 targ v(q8) val=0.8 fall=1 td=340n
meas tran d_rise trig v(k8) val=0.8 rise=3 targ v(q8) val=0.8 rise=1 td=590n
let delay_ns = d_fall*1e9
if d_rise gt d_fall
  let delay_ns = d_rise*1e9
end
print delay_ns

* q read 100 ns after each rising edge against the input's sign
linearize v(q7) v(q8) v(q9)
compose expect values 1 0 1 1 0 0 1 0 0 1 1 0
let errors = 0
let k = 0
while k < 12
  let index = (200n + k*250n)/0.5n
  let errors = errors + abs((v(q7)[index] gt 0.8) - expect[k])
  let errors = errors + abs((v(q8)[index] gt 0.8) - expect[k])
  let errors = errors + abs((v(q9)[index] gt 0.8) - expect[k])
  let k = k + 1
end
print errors
let decisions_checked = 36
let decisions_wrong = errors
echo "decisions_checked = $&decisions_checked"
echo "decisions_wrong = $&decisions_wrong"
rusage time
if errors > 0
  echo "error: $&errors of 36 slicer decisions disagree with the input"
  quit 1
end
.endc
.end
