* Slicer decisions: small steps at each clock edge, and every clear decision checked
* Include this file at the end of the deck, after the deck's own .endc, so that
* its .control runs last. The deck's clock is vclk, rising at k * 250 ns with
* 2 ns edges, as in the channel's fixture. The deck's .control defines, in its
* transient's plot, which must be the current plot when it ends:
*   slicer_in     slicer input, outn - outp in the channel (positive reads 1)
*   slicer_q      the slicer output as a share of the supply
*   slicer_from   the first clock edge to check (s), after en has risen
* Each rising edge from slicer_from on where |slicer_in| exceeds 20 mV must give
* q on that side 150 ns later. The run prints decisions_checked and
* decisions_wrong, and fails on a wrong decision.

* Breakpoints every 0.5 ns from 0.25 ns to 5.75 ns after each rising clock
* edge. ngspice lands on each one and takes a tenth of the gap as its next step,
* so the latch regenerates in steps of 0.3 ns or less. Left alone, the step grew
* to 1.56 ns during regeneration, and a StrongARM then took the wrong side with
* 191 mV at its input. The corners come from pulse sources, 0.25 ns off the
* clock's own, because a repeated PWL lost its corners in some periods.
vslicer_steps1 slicer_steps1 0 pulse(0 1 0.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps2 slicer_steps2 0 pulse(0 1 2.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps3 slicer_steps3 0 pulse(0 1 4.25n 0.5n 0.5n 0.5n 250n)

* The same from 125.25 ns to 128.75 ns, after the falling edge. There the latch
* resets and the NOR latch behind it must hold q. At ff_hot a step of 0.6 ns
* across this edge flipped q with 200 mV at the slicer's input.
vslicer_steps4 slicer_steps4 0 pulse(0 1 125.25n 0.5n 0.5n 0.5n 250n)
vslicer_steps5 slicer_steps5 0 pulse(0 1 127.25n 0.5n 0.5n 0.5n 250n)

.control
let slicer_clock = @vclk[pulse]
if (length(slicer_clock) < 7)
  echo "error: slicer_decisions.inc: vclk is not a pulse source"
  quit 1
end
if abs(slicer_clock[2]) + abs(slicer_clock[6] - 250n) > 1p
  echo "error: slicer_decisions.inc: vclk must rise at k * 250 ns"
  quit 1
end
let slicer_start = slicer_from
set slicer_start = "$&slicer_start"

* decisions on the output grid, 150 ns after each edge
linearize slicer_in slicer_q
let grid = time[1] - time[0]
let last = time[length(time) - 1]
if abs(250n / grid - floor(250n / grid + 0.5)) > 1e-6
  echo "error: slicer_decisions.inc: the transient's step does not divide the clock period"
  quit 1
end
let decisions_checked = 0
let decisions_wrong = 0
let edge = ceil($slicer_start / 250n - 1e-6) * 250n
while edge + 150n <= last
  let at_edge = floor((edge - time[0]) / grid + 0.5)
  let at_q = floor((edge + 150n - time[0]) / grid + 0.5)
  let input = slicer_in[at_edge]
  if abs(input) > 20m
    let decisions_checked = decisions_checked + 1
    let expected = input gt 0
    let read = slicer_q[at_q] gt 0.5
    if expected ne read
      let decisions_wrong = decisions_wrong + 1
      let edge_us = edge * 1e6
      let input_mv = input * 1000
      echo "wrong slicer decision at the edge of $&edge_us us, input $&input_mv mV"
    end
  end
  let edge = edge + 250n
end
echo "decisions_checked = $&decisions_checked"
echo "decisions_wrong = $&decisions_wrong"
if decisions_checked < 1
  echo "error: slicer_decisions.inc: no decision to check"
  quit 1
end
if decisions_wrong > 0
  echo "error: slicer_decisions.inc: $&decisions_wrong of $&decisions_checked slicer decisions disagree with the input"
  quit 1
end
.endc
