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

* Breakpoints 0.5, 1.5, 2.5 and 3.5 ns after each rising clock edge, where the
* StrongARM regenerates, and at the same offsets after the falling edge, where
* the latch resets and the NOR latch behind it must hold q. ngspice lands on
* each one and takes a tenth of the gap as its next step, so no step spans an
* edge or more than 1 ns of regeneration. Left alone, the step grew to 1.56 ns
* across the rising edge and a StrongARM took the wrong side with 191 mV at its
* input, and at ff_hot a step of 0.6 ns across the falling edge flipped q with
* 200 mV at the input. The corners come from pulse sources, 0.5 ns off the
* clock's own, because a repeated PWL lost its corners in some periods.
vslicer_steps_rise slicer_steps_rise 0 pulse(0 1 0.5n 1n 1n 1n 250n)
vslicer_steps_fall slicer_steps_fall 0 pulse(0 1 125.5n 1n 1n 1n 250n)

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
