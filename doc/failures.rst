Design failures
===============

Each entry gives what failed, where it was seen, its cause and the fix. Figures name the run that gave them.

Detector threshold above the step
---------------------------------

The first detector pair used a 4:3 replica width ratio with 2 pF hold capacitors. A transient of det_pair alone (60 mV carrier at the gate, ideal ``vgate``, tt, ss and ff at 27, -40 and 85 C) gave a threshold of 12.8 mV against a step of 14.7 mV at tt, and 14.8 mV against 13.1 mV at ff and 85 C, so the threshold sat above the step when hot.

The cause was twofold. At 5 uA the detectors sit in moderate inversion with a slope factor near 1.7, so nUT ln(4/3) was about 12.5 mV, not the 9 mV that a slope factor of 1.3 gives. The step was also cut by the gate-to-body capacitance, which couples the carrier into the source once the body is tied to it, and a 2 pF hold capacitor did not swamp it. Wider detectors made this worse.

The fix is a 7:6 width ratio of equal unit devices and 5 pF hold capacitors. The same run then gave thresholds of 5.7, 6.9 and 8.0 mV against steps of 18.2, 16.0 and 14.2 mV at -40, 27 and 85 C, so both margins are at least 5.7 mV.

Slicer memory from its SR latch
-------------------------------

The first slicer drove a NAND SR latch straight from the StrongARM's outputs. In ``slicer_check`` at tt, every 1 mV input came out as the previous ``q``. The gate capacitance of a NAND input depends on the latch's state, so the two latch outputs saw unequal loads, which acted as a few millivolts of offset that followed the last decision. Each latch output now drives a matched minimum inverter, and the inverters set a NOR latch, so both sides see the same load whatever ``q`` holds. The same bench then made no wrong decision in 36 at any corner.

vgate follower without headroom
-------------------------------

A source follower from ``vdd`` was planned to drive ``vgate`` and charge Cdec quickly. At ss_cold its gate would have needed more than 1.45 V, and with 1 nF the ``startup`` bench (scratch copy) never settled within 20 us. The output stage is now a PMOS device under an error amplifier that compares ``vgate`` with ``vcm``. Its gate swings toward ground, so it works at 1.62 V, and 1 nF settles within 10 mV in 13.8 us at ss_cold.

Closed-loop peaking from the feedback resistor's own capacitance
----------------------------------------------------------------

With Cf = C_in / 31.5 (30 fF), ``amp_loop`` showed 4.4 dB of peaking in the closed-loop response at tt. Rf is 5.7 Mohm of res_high_po with about 200 fF to the substrate spread along it, so it behaves as a distributed RC line near 1 MHz. Cf was raised to 55 fF, which leaves 0.5 to 0.7 dB of peaking and a phase margin of 95 to 103 degrees.

Carrier calibration stopped the correlator
------------------------------------------

The whole-channel benches first set the source level from an ``.op`` and an ``.ac`` run at 400 MHz, ahead of the transient. In ngspice 45 any analysis before the transient leaves d_cosim without its Icarus design (it warns of 0 inputs and outputs), and ``flag`` never rose in ``tests/rtl/cosim_demo.sp`` with the two analyses added. The L-match's gain was then measured during a 1 us burst at a nominal level in the hold-off, by an ideal peak detector in the fixture, and the frame's level scaled from it, and the ``wake`` bench at tt read 60.6 mV peak at the gate. The fixture now takes the gate's mean square over a 0.4 us burst (Carrier level that moved with the time steps).

Carrier time steps from breakpoints
-----------------------------------

A pulse source that placed a breakpoint every tenth of a nanosecond was first used to force 25 points a carrier cycle. ngspice shortens the step after every breakpoint, so a 5 us profile run took 110,000 time points, about four times the intended count, and the whole ``wake`` bench would have needed over 20 minutes. The time step is now set by the truncation-error tolerance (``.option trtol=0.3``), which gives 27 points a cycle while the carrier is on and large steps while it is off. Each whole-channel bench prints ``points_per_cycle``.

To get even carrier steps only while the carrier is on, a step cap from XSPICE's ``triangle`` oscillator, whose corners are temporary breakpoints, was tried in a 300 ns test deck with its frequency raised only during a burst. ngspice cuts the integration order to one after every temporary breakpoint, and the step restarted at about 6 ps after each corner: 3176 points in 99 ns against the 634 intended. It was dropped. Two solver settings were tried on a nominal ``offset`` run at tt for the frame benches' cost: device bypass (``.option bypass=1``) stopped the run with the amplifier unsettled before the ramp, and KLU (``.options klu``) took 28.3 s against the sparse solver's 28.0 s with the same figure. Gear integration at ``trtol=1`` read the ``wake`` step 2.1% above the finer run at tt with 26.5 points a cycle. None is used.

Offset ramp started before vgate had settled
--------------------------------------------

The ``offset`` bench first measured V(det) at 23 to 24 us with Cdec of 1 nF, and ``vgate`` still drifted by 0.34 mV during the ramp at tt (nominal run), which the figure would read as offset, since the detectors follow their gate. With Cdec of 100 pF, the smallest that the ports allow, and the ramp from 18 us, the drift fell to 0.04 mV at tt and at most 0.28 mV over 30 samples at -40 C. A ramp from 14 us was tried to save time, but ``vgate`` still crept by 4.5 mV there (``vcm`` rises slowly through its 1 pF), so the ramp stays at 18 us.

Offset ramp before the amplifier had settled
--------------------------------------------

The offset bench was first moved to a ramp from 6 us, 5 us after ``en`` rises, once the figure became (det - ref) and ``vgate``'s drift no longer mattered. At tt the slicer read 1s before the ramp, and the run stopped. The amplifier's outputs sat at the upper rail until about 10 us and its output common mode came back to ``vcm`` only about 14 us after ``en`` (nominal run, schematic), because the bias mirrors' gates (several picofarads on the sink and load lines) charge from 0.5 to 1 uA. The bench now starts from the operating point with ``en`` high and a nodeset on the reference's core, so the ramp starts at 2 us, and it stops with an error if the output common mode is more than 50 mV from ``vcm`` or the slicer reads 1 before the ramp. The nominal figure agreed with the start from ``en`` low within 0.3 uV at -40, 27 and 85 C.

Clock spikes on q read as a trip
--------------------------------

In the same runs ``q`` showed spikes of under a nanosecond, up to 1.4 V, on rising clock edges while the slicer decided 0 (85 C, nominal, 22.5 us). A crossing measure on ``q`` would take such a spike as the trip. The correlator samples ``q`` on the falling edge and never sees them, so the offset bench now reads ``q`` through a 10 ns filter.

Divider strips that slowed every extracted run
----------------------------------------------

The first OTA layout drew each 680 um res_xhigh_po unit of the CMFB divider as 20 strips of 34 um, 162 strips in all, to fit beside the input pair. The kit's model of this resistor is a subcircuit with two head resistors, two parasitic capacitors and a voltage-dependent body, so each strip costs the simulator about as much as a transistor. The nominal offset run took 26 CPU s with the extracted OTA, 8.4 s with the strips replaced by plain resistors in a scratch copy, and 5 s on the schematic. The divider is now 16 strips of 340 um, and the same run takes 11 CPU s.

That was still twice the schematic's time, because Magic writes every finger as its own device: the extracted OTA held 269 transistors where the schematic has 94 instances, many of them with several fingers. A ``wake`` run at tt took over 14 CPU minutes before it was stopped, against 7.4 on the schematic, and nine such runs would have taken CI past its CPU budget. The benches now simulate Magic's extraction with parallel devices merged (``layout/extract.tcl``, 55 devices in the OTA), which signoff checks against the schematic and against its own extraction's capacitance. Each merged device gets ``mult`` beside ``m``, because the kit scales a device's mismatch by the square root of ``mult`` and not of ``m``, so the offset samples keep the statistics of the separate units. The nominal offset run then took 4.6 CPU s and gave the same figure as the unmerged extraction within 3 uV, and ``wake`` at tt took 419 CPU s.

Carrier stepped over in the detector bench
------------------------------------------

The first ``det_margin`` runs at 50 mV read a step of -2.9, -2.8 and -2.5 mV at ff -40 C, tt -40 C and ff 85 C (``make margins``, schematic), where about 13 mV was expected. The carrier starts on a whole cycle at 2 us, and with a 10 ns step limit the truncation-error control sampled the 400 MHz sine at its zero crossings and never saw it. The bench now holds the step at 0.1 ns, and tt -40 C at 50 mV then read a step of 13 mV as expected.

Detector islands joined through the p-well
------------------------------------------

In the first det_pair layout, every detector unit sat in its own p-well island with a gap between the island and the surrounding n-well. When the GDS is read back, the p-well grows 0.13 um from the taps and fills such a gap, which joined every island into one node and shorted ``det`` to ``ref`` in LVS. The island's opening now sits exactly 0.13 um outside its tap ring. With the generator's default substrate surround, Magic also reported 60 "parent and child disagree" errors on the n-well when it wrote the GDS, so the units are generated with ``sub_surround 0.13``.

Diffusion too far from a tap in the OTA
---------------------------------------

The first OTA rows had one tap strip each, and Magic's full rules flagged LU.3 (diffusion more than 15 um from a tap) on the input pair and the tall tail rows. Every row now has its own tap strip, rows taller than 12 um a second one above, and the input pair vertical taps between its groups.

Slicer decision flipped by long time steps
------------------------------------------

The first ``make crossings`` run with the drawn core read one wrong decision of 36 in ``slicer_check`` at ff, 1.98 V, -40 C with resistors and capacitors high: the first decision of the slicer at 0.95 V common mode, with 1 mV at its input. Around that decision the simulator took steps of about 0.4 ns across the latch's regeneration, and the order of ``sp`` and ``sn`` reversed between 100.16 and 100.61 ns. With the largest step held to 0.2, 0.1 and 0.05 ns the same case read no errors and a delay of 2.12, 2.18 and 2.19 ns (2.03 ns before). The bench now holds the step to 0.1 ns.

Reference current that followed the supply
------------------------------------------

On a 1 ms supply ramp with ``en`` tied high, ``ready`` rose at 1.09 V at ff and 85 C, while the reference core came within 5% of its running current only at 1.55 V (``ready_ramp``, schematic, before the fix; 1.40 V at ss_cold and 1.47 V at tt). "Settled" is taken against the current at the final supply, and the core's current rose by about 11% per volt of supply at ff and 85 C (a DC sweep of the reference alone), so no trip that tracks the devices could wait long enough. Scratch copies with ideal cascode gate voltages located the cause: an NMOS cascode on both core branches brought the slope to 1.2% per volt, a PMOS cascode on MP1 changed nothing, and NMOS units of L = 4 and L = 8 still gave 7% per volt. It is the drain-induced barrier lowering of the L = 1 NMOS units in weak inversion.

The core now has an NMOS cascode on each branch, biased from a strong-inversion diode (MNB), and ``ready`` waits for a headroom replica: the core's PMOS diode, six resistor units and the cascoded NMOS unit in one branch, whose current must reach three quarters of a unit before ``hok`` rises. On the 1 ms ramp the core now settles at 1.14, 1.29 and 1.20 V and ``ready`` rises at 1.28, 1.42 and 1.34 V (ff_hot, ss_cold, tt), and the ``ready_slow_ramps`` row holds the smallest margin over ramps of 2 us, 200 us and 1 ms at every corner. The reference draws 1.4 uA more (6.9 uA at tt).

Co-simulation error that voided a finished run
----------------------------------------------

The CI run that landed 8f64916 failed the ``wake`` row at one corner, while ``wake_tt``, ``wake50``, ``near`` and ``idle`` passed and a fresh clone here passed every row. The next CI run here, on a fresh clone of 7ef009f, failed the same way at ss_cold, and its log showed the cause: ``Error: time reversal (8.0626128e-05->8.062611509e-05) in Icarus Shim VPI!``, printed when the flag rose. ngspice had stepped back 12.9 ps after the correlator's output event, and the Icarus shim of d_cosim reports any step back beyond one tick of the design's time precision, which was 1 ps. The shim only reports it and carries on, and the run printed its flag delay (0.655 us), but signoff voids a run that prints an error. Of the 25 whole-channel runs whose logs we kept (that CI run, the datasheet's phase runs and five reruns), one showed the line, so it depends on where the solver happens to place its steps.

The correlator's time precision is now 1 ns (``timescale 1ns/1ns``), so a step back of less than a nanosecond stays within one tick. Every input of the correlator changes on a clock edge of whole nanoseconds or on the slicer's decision, which the correlator samples half a clock later, so the coarser precision changes no sample.

While looking for this cause we also moved the frame start of the frame benches by 8 ns (59.972 us), since at ss_cold the chain crossed the slicer's threshold only 0.6 ns before a slicer edge (60.24937 us), and two reruns put it 0.5 and 1.4 ns before. The decision at that edge then rested on the solver's rounding. In the CI run on a fresh clone of f91a2da the crossing fell 17 ns after an edge at tt and 3.5 ns after one at ss_cold, where the slicer's input is already several millivolts from zero.

fbnet current over its budget
-----------------------------

The plan keeps fbnet's DC current into the detectors under 2% of their current, so that it moves the threshold by at most 0.1 mV. ``vgate`` follows ``vcm``, so the amplifier's outputs sit about a detector's Vgs (0.5 to 0.6 V) above its inputs, and Rf (5.67 Mohm) carries about 90 nA into each detector. With no carrier the outputs also differ by about 0.2 V, which adds about 17 nA on the ``det`` side and takes as much off the ``ref`` side. ``make fbnet-current`` measured 93 to 132 nA into ``det``, 1.77 to 2.83% of the detector's sink current over ss, tt and ff at -40, 27 and 85 C, over the 2% at -40 and 27 C at every process and worst at ss, -40 C (core extracted, ``doc/sweeps/fbnet-current.txt``).

A first scratch measurement read a threshold shift of 0.31 to 0.48 mV at tt from this current, from the offset deck's (det - ref) figure with a ramp of 0.125 mV a slicer clock at ngspice's default tolerances. It was wrong on two counts. (det - ref) before the ramp is shrunk by Rin's load on the detectors (1/gm of about 9 kohm against Rin of 180 kohm, about 5%), while at the trip the outputs balance and Rf carries the same current into both detectors, so that figure moves by 0.27 to 0.38 mV although the gate level at the trip does not. And while the slicer's input lingered for many clocks within about 10 mV of its trip, the slicer decided wrongly now and then at the default reltol of 1e-3: at tt, 27 C it tripped once with 6 to 10 mV at its input the other way, which it did not at reltol 1e-4. With the ramp that the sweeps now use, reltol 1e-5 gave the same gate threshold as 1e-4 (6.93 mV at tt, 27 C). Fix: the offset deck prints the ramp at the trip (``gate_threshold_mv``), and ``make fbnet-current`` and ``make margins`` run the deck with its ramp ten times slower at reltol 1e-4. Drawing the current off each detector again then moves the gate threshold by 0.00 to 0.05 mV (one step of that ramp), within the 0.1 mV that the budget is for. The offset row's own ramp (0.5 mV a clock) gave the same 30 offset samples at tt, 27 C at reltol 1e-3 and 1e-4.

Three attempts at the share itself, each a scratch copy of the offset deck at the same nine corners, reading the currents before the ramp, and for the third also of ``amp_loop`` at the three locked corners (core extracted; the copies are not kept):

1. Detector current 1.5 times, with an ideal current-controlled source standing in for a third unit of the reference's detector bias mirror: 1.23 to 1.94%, within 2% everywhere. The detectors then draw 15 uA against the plan's 10 uA, and the supply rises from 40.8 to 46.2 uA at tt (the offset deck, before the ramp). Not kept.
2. ``vgate`` 100 mV above ``vcm``, with an ideal level shift between the reference and the detectors: 1.48 to 2.42%, still over at -40 C. The detectors' outputs, the amplifier's input common mode, rose 99 mV, which by the headroom table of the design notes leaves the amplifier's tail about 0.14 V at ss, -40 C, 1.62 V against the 0.15 V that the plan asks (estimated from that table, not measured). Not kept.
3. Rin and Rf 1.5 times (3 and 95 units of res_high_po) with Cf two thirds: 1.19 to 1.90%, within 2% everywhere. The closed loop's bandwidth fell from 0.68 to 0.96 MHz to 0.58 to 0.86 MHz and its phase margin from 102 to 118 degrees to 75 to 100, and Rf Cf no longer equals Rin C_in as the plan asks. With Cf kept, so that the feedback factor stays flat, the bandwidth fell to 0.47 to 0.70 MHz. Not kept.

The share is the gap between the amplifier's outputs and inputs over Rf, against the sink current. Rin is set by the input pair's capacitance and the bandwidth, Rf by the gain, the sink by the detectors' budget and the gap by the amplifier's headroom, so each cure spends one of the plan's other figures, for a shift that is already under 0.05 mV. The budget stays on the pending list with its figure as built, 2.83% at ss, -40 C.

A strong carrier read as another node's address
-----------------------------------------------

A strong carrier stretched every 1 by about a bit, and the channel woke on another node's frame. On the circuit before the limiter and the fall sink, the ``false_wake`` bench (frame 0x88 for node 0xCC at 400 mV, ss_cold, core extracted, run on f0b720e) raised the flag 0.41 us after the frame, because 1 10001000 0 was read as 1 11001100 0. The ``overload`` bench (1, 0, 1 at 600 mV) read the lone 0 as 1, 0 and 3 of its 8 samples at tt, ss_cold and ff_hot. Two nodes held the stretch about equally. ``det`` rose 0.47 to 0.49 V above ``ref`` and took 0.67 us (tt) and 0.96 us (ss_cold) to come back, falling at its sink's I/C. The amplifier's outputs sat at the rails with its inputs up to 0.40 V apart, and needed about 1.1 us (1.3 us at ss_cold) more, since its folding sinks carry less than its tail and a cut-off cascode recovers slowly.

The fix is a fall sink on ``det`` and an output limiter, both in fbnet (design notes, Overload). After it the lone 0 reads 8, 7 and 8 samples, the slicer's input is back below zero 0.20 to 0.29 us after the carrier stops, and ``false_wake`` keeps the flag low.

Limiter that oscillated
-----------------------

The first limiter acted in both directions through an output mirror of 8. At tt it oscillated at rest after the calibration burst, swinging the outputs from rail to rail about every 1.6 us, so the slicer read a carrier before any bit was sent. Its loop closes through Cf (55 fF) and crossed over near 26 MHz, far above the amplifier's own loop near 1 MHz. The limiter now acts in one direction only, with a mirror of 6, and is silent at rest.

A limiter that sensed the OTA's input difference instead of its outputs gave a lone 0 of only 4 samples at tt and was dropped.

Fall sink starved at ss_cold
----------------------------

The first fall sink used standard-threshold devices. At ss_cold on 1.62 V its tail sat at 1.535 V, so it never turned on, and ``det`` still took 0.72 us to come back after 600 mV. Low-threshold devices (W 4 / L 1) turn it on above det - ref of about 0.13 V at every corner and bring the return to 0.27 to 0.50 us.

Limiter leakage at ff_hot
-------------------------

With its active side on tap ``rf_n[36]`` of Rf, the limiter leaked 1.34 nA into ``inn`` at det - ref of 20 mV at ff_hot (``make limiter-sweep``), because its turn-on point falls to 0.62 V there. The plan allows 0.3 nA between the two halves, since a current at ``inn`` moves the threshold by I Rin. Taps 50 and ``outp`` leaked 0.14 and 0.06 nA but slowed the recovery, to a lone 0 of 6 samples at tt and outputs back only 0.5 to 0.73 us after the carrier. Tap 44 is the compromise, with 0.25 nA against the 0.009 nA of the idle dummy on ``inp``. Doubling the limiter's output units did not keep the outputs off the rails in DC at 0.53 V either, raised the leakage to 0.50 nA and cut the lone bits to 7, so it was not kept.

A calibration burst 50 times below the level
--------------------------------------------

The overload bench first took the L-match's gain from the fixture's usual calibration burst at 12 mV, which put 656 mV at the gate instead of 600 mV: the gate's capacitance changes with the level. The bench now calibrates at the 600 mV level itself.

Threshold that rose with temperature
------------------------------------

The 7:6 width ratio set the threshold at nUT ln(7/6), 5.7 mV at -40 C rising to 8.1 mV at 85 C, while the 60 mV step falls from 18.4 to 14.3 mV, so theta ran from 31% to 57% (80% at 50 mV and 85 C). The replica's p-well now sits on a tap of a resistor divider across its own Vgs, which forward-biases it by 6/90 of a Vgs that falls with temperature (design notes, Detector pair). On its own, with equal current densities, the tap gave theta of 0.42 to 0.46: it fell by a ratio of 1.17 from -40 to 85 C where the step falls by 1.28. A longer replica channel did not help, because the length's shift of the threshold voltage is almost flat in temperature. A sixth replica sink, which makes the replica 36/35 denser than the main detector, adds the small part that rises with temperature, and theta is then 0.49 to 0.52 in the chain at all nine margin corners.

The tap first had no bypass, and vdd reached ``det - ref`` at -31 dB near 2 MHz through the drain junctions and the high-impedance tap (AC run of det_pair alone at tt, against -56 dB before). A 1.3 pF MIM capacitor from the tap to ``ref`` brings it to -43 dB.

Model bench stopped by a note inside a table
--------------------------------------------

Once the model asked ngspice for each detector's gmbs, ngspice's notes on standard error landed in the middle of a device table in the shared log, and the bench failed with "no gm in its table". The notes are now kept apart and appended after the run.

Ratio check missed by 8%
------------------------

After the new detector pair, ``make offset-ratio-check`` missed the model's predicted move by -8%. The offset deck's ramp moves 0.5 mV a slicer clock, so the trip of each run could land 0.4 mV apart by the clock's quantisation alone. The check now runs both decks with the ramp slowed to 0.08 mV a clock, and misses by -0.71%.

Offset sample lost to the settling check
----------------------------------------

With the new detector pair, sample 29 of the offset row at tt had a steady CMFB error of -51 mV from 0.5 to 10 us, and the bench's "within 50 mV of vcm" test voided it, although its reading (-0.86 mV) was sound, and the locked row would have counted it as not measured. The bench now asks that the common mode has stopped moving (under 2 mV between 1 to 1.5 us and 1.5 to 2 us) and sits within 0.1 V of ``vcm``.

Burst profile that ramped between levels
----------------------------------------

The model's first stretch deck gave each burst a start and an end point but none at the end of the silence after it, so ngspice's PWL ramped the carrier up over the whole gap, and the run at tt failed to find the fall of the first burst. Each gap now ends with a point at zero. The same run took 269 CPU s, so the bursts became 1.5 us long at trtol=1 (67 CPU s, the three stretches within 5 ns of trtol=0.3).

False operating point of the vgate driver's resistor
----------------------------------------------------

In 200 mismatch samples of another seed at 85 C, the offset bench failed on 2: its operating point put the reference's vgate driver in a false state, with a node inside the model of its compensation resistor RG (then res_xhigh_po, W 0.35 / L 55 um) at -670 V and another at 3.5 V, so ``vgate`` sat at 0 V and the slicer either never tripped or read a carrier before the ramp. The same samples start correctly from a supply ramp or from ``en`` rising, so only benches that begin at an operating point with ``en`` high were hit, and the locked 30 samples missed such a case by chance. RG is now res_high_po (W 0.35 / L 397 um, the same 0.4 Mohm), and the ``startup`` rows gave the same figures within 0.12 us at the three corners. Every bench that starts at an operating point now fails when any node, inner nodes of the resistor models included, lies more than 0.1 V beyond the rails (``benches/include/op_check.inc``).

CMFB string thrown out by the solver
------------------------------------

In 600 offset runs of another draw (``--seed 11``) at ss_cold and ff_hot, one was lost: sample 110018 at ff_hot and 85 C printed ``Error: 4.71214e+174, 2 out of range for ^`` in line ``b.xcore.xota.x52.x0.brbody`` while solving its operating point. A first Newton step had thrown that CMFB string strip (res_xhigh_po, outn side, next to ``cmsense``) so far out that the square in its voltage coefficient overflowed. Gmin stepping recovered, the node check passed and the run read 1.01 mV, but signoff voids any run that prints an ngspice error. The cause is the solver's starting point, not the circuit. The offset and overload benches now set a nodeset of 0.85 V on ``outp``, ``outn`` and ``cmsense``, and the same sample then ran without the error and read the same figure. All 100 samples of that draw at ff_hot and 85 C were then measured, and CI's 30 samples at tt and 27 C gave the same figures within 0.0001 mV (design notes, Operating point and slicer decisions).

The nodeset did not keep every sample away from such a state. In ``make offset-seeds`` (``--seed 1``, 800 runs with the nodeset) sample 10059 at ss_cold and -40 C settled with 177 nodes beyond the rails, inner nodes of the CMFB strips at about 20 kV, and the node check voided it. The same run with no nodeset, with the outputs alone or with ``cmsense`` alone ended the same way, and so did more gmin steps or none. With ``.options noopiter``, which skips the plain Newton iterations and starts the operating point at gmin stepping, it read 0.960 mV with its common mode 9.5 mV under ``vcm``, and eight samples at tt and 27 C read their recorded offsets within 0.0001 mV. The offset and overload benches now set it beside the nodeset.

A planted limiter fault that voids its runs
-------------------------------------------

The first planted fault on the limiter, its output units on ``inp`` in place of ``inn``, latches the chain at its operating point (``outp`` at 0.12 V). The overload bench then stopped before the bits at every corner, with "the amplifier has not settled before the bits" where the common mode was off, and signoff counts a fault as caught only when a row goes from pass to fail, so the fault check fails (CI's run on a fresh clone of fee559e and of 4ac8438). A fall sink with both inputs on ``ref``, tried next, was not caught either: the lone 0 read 7 samples at ss_cold and 5 at tt (overload deck on a patched copy), because the limiter alone brings the outputs back in time there. The limiter's tail with its gate on ``vdd`` (``limiter_tail_off``) leaves the limiter dead, and the lone 0 reads 1, 3 and 4 samples at ss_cold, tt and ff_hot, so ``overload_lone0`` fails at every corner. Both limiter faults stay in the sign-off.

With the fault the chain sits with ``outp`` at 0.10 to 0.16 V and ``outn`` at 1.60 to 1.92 V over the three corners, and the slicer reads 1 with no carrier (the overload deck's fixture on a copy with the fault's patch, 2 us from the operating point with no carrier). The common mode is not always off: at ss_cold it sits 5.3 mV from ``vcm``, so there the old deck passed its common-mode check and was stopped by a later check before the bits. The fix is in the bench. The overload deck now prints the state before the bits whatever it is, as the output common mode's distance from ``vcm`` (``settle_cm_mv``) and the number of the four slicer decisions before the bits that read 1 (``settle_ones``), and it counts the lone bits only on a settled chain, so a latched chain fails its rows instead of voiding the run. The project rows ``overload_settled_cm`` (at most 50 mV) and ``overload_settled_ones`` (none) hold the two figures. On the fault ``settle_ones`` is 4 at every corner and ``settle_cm_mv`` 91, 5.3 and 188 mV at tt, ss_cold and ff_hot (overload deck on a copy with the fault's patch, on 8b199b0), so the fault is aimed at ``overload_settled_ones``. In the sign-off's fault check (``signoff run signoff/coewake.toml --only faults`` on db3c1d4, core extracted) the patched copy failed ``overload_settled_ones`` with 4 decisions at tt, ss_cold and ff_hot, where the present circuit reads none at each corner, so the fault is caught at every corner and has left the pending list. The patched copy of ``limiter_tail_off`` still failed ``overload_lone0`` with 1, 3 and 4 samples at ss_cold, tt and ff_hot, on a chain that had settled before the bits. That check's own run of every row on the clean copy, one simulation at a time, did not finish within signoff's 60 minutes on the shared machine, so the check gave no verdict of its own. A whole ``signoff run``, as in CI, gives it.

CI over its time
----------------

CI's run on a fresh clone of 4ac8438 passed, with SIGNOFF PASS for the core and SIGNOFF OPEN for the channel (everything that failed is on the pending list), but it took 3580 s of wall time and 228 CPU minutes, against the 30 minutes and 150 CPU minutes that CI must stay within (the run on 00a0fb5 took 1189 s and 92 CPU minutes). The machine was shared: a make target ran five simulations beside it for its whole length, so neither figure is clean, and the CPU time rises too when more processes than cores share the caches. The run before it, on fee559e, with the other simulations paused for its first half hour, took 2726 s and 180 CPU minutes, so the budget is missed either way. Three things added to it. Every chain bench now carries det_pair's 92 resistor units of the body tap's divider, and each is a kit subcircuit with its own nodes: ngspice's analysis time of a ``wake`` run was 615 s at tt in CI's run on fee559e, against 385 s on f91a2da. The breakpoints that keep every slicer decision right, with the larger netlist, took the offset bench from 4.8 s to 14.5 s a run (90 runs). The new rows add the ``false_wake`` frame (460 s), three ``overload`` runs (about 170 s each) and their two faults, and the model's stretch deck. The budget stays on the pending list, with the ways to win it back: the divider in fewer, longer units, breakpoints over a shorter window after each clock edge, and the stretch deck on det_pair, fbnet and the OTA alone.

A profile of one ``wake`` and one ``offset`` run then showed where the time goes (design notes, Simulation time), and the cuts that it allowed were made: breakpoints over 4 ns after each clock edge at 1 ns, the overload bench at ``trtol=2``, and the ratio check's decks at once on the sign-off's own model run. Side by side on one machine they took a ``wake`` run from 745 to 659 CPU s and an offset run from 14.1 to 9.7 s. CI's run on a fresh clone of b2e6892, alone on this 8-core machine, still took 2366 s and 187 CPU minutes, against 2326 s and 174 CPU minutes on 4927dcd on another day, so the budget and the aim of 20 minutes and 100 CPU minutes are both missed. Three attempts at the frame benches, which take about three quarters of the CPU, were recorded: ``trtol=1`` and 2 moved the slicer-input step by 2.9%, ``trtol=0.5`` and 0.7 by 2.4% and 2.2% (Coarser carrier steps in the frame benches), and removing the extracted wiring capacitors, for the profile only, saved nothing and moved the offset by 0.46 mV. The CMFB divider's strips, 30% of every run, were not joined, since a unit in one strip doubles the OTA's width and joining them in the netlist redraws every mismatch sample. signoff also starts ``false_wake`` after the offset samples and the locked rows, so a frame bench and the faults run at the end alone.

CI's run on a fresh clone of 8735b0f, which changed documents only, failed on a machine that ran every bench 2.4 to 3.1 times slower than on b2e6892: ``idle`` 1324 CPU s against 432, the 90 offset runs 2668 against 867, ``overload`` 1138 against 415 and ``false_wake`` 1687 against 656, with the same decks (``supply_current`` read 45.79 uA, as on b2e6892). All nine ``wake``, ``wake50`` and ``near`` runs ran past signoff's 30-minute time-out for one ngspice run, so ``wake``, ``wake_tt`` and ``reject_near`` gave no value and the channel read SIGNOFF FAIL, after 5709 s and 477 CPU minutes; the core passed. ``wake`` at tt run alone on the same machine afterwards took 26 minutes (1554 s of user time, against 659 CPU s of ngspice analysis on b2e6892) and gave the same 0.656 us. CI's run on a fresh clone of 3fb4fa7, also documents only, under a path with capitals, failed the same way on the same machine: pytest 290 passed, SIGNOFF PASS for the core, and ``wake``, ``wake_tt`` and ``reject_near`` timed out, while the three ``wake50`` runs finished just inside the time-out (5081 CPU s in all, 0.656 us), after 5391 s and 455 CPU minutes. The time-out was left as it is: the frame benches' cost is what must come down, and it stays on the pending list under CI's time.

CI's run on a fresh clone of df79f94, documents only, failed the same way after 5627 s and 471 CPU minutes: no ``wake`` or ``near`` run finished inside the time-out and one ``wake50`` run did (1756 CPU s). A copy of the ``wake`` run at tt at ``trtol=0.3`` took 1920 CPU s on a machine as slow, with seven to nine simulations at once, itself past the 30 minutes. The frame benches now run at ``trtol=1``, about 17 points a carrier cycle, with the calibration burst cut from 1 us to 0.4 us (the mean square over its last 100 cycles). That takes 43% fewer tries of a point than before, and on that machine the frame runs took 1147 to 1386 CPU s (design notes, Simulation time). The earlier attempts at a coarser step failed on the peak-detector calibration (Coarser carrier steps in the frame benches). With the mean square, ``make ppc-check``'s pair at tt reads a step 0.98% above the run at ``trtol=0.1``, within the 1% that a change of time steps may move it, but the same pair reads 1.40% above at ss_cold and 1.31% at ff_hot (the finer runs there with the earlier 1 us burst), beyond it, with the flag delay the same within 0.03 ns at all three. ``trtol=0.45`` held the 1% at tt and ss_cold (+0.51% and +0.95%) but cut the tries of a point by only 14%, which would leave the longest runs near or past the time-out, and ``trtol=0.6`` read +1.07% at tt and +1.46% at ss_cold. The miss at ss_cold and ff_hot stays on the pending list. The time-out is still left as it is. CI's run on a fresh clone of 22f0005, on a slower machine, then passed: SIGNOFF PASS for the core and the channel, the frame runs 706 to 1094 CPU s each, 3400 s and 309 CPU minutes in all, still over the 30 minutes and 150 CPU minutes, which stay on the pending list.

Operating-point check lost in a path with capitals
--------------------------------------------------

In a clone under a folder named ``CapsPath``, every bench with the operating-point check stopped at its first check (``ota_ol`` at tt ended with exit code -15 on 4927dcd). signoff writes the project's path in place of ``$ROOT`` in the deck, and ngspice 45 lowercases ``alias`` and ``set`` lines, quoted text included, while ``shell``, ``echo`` and ``setcs`` lines keep their case. The check's aliases therefore named a script under ``/tmp/capspath``, python could not open it, and the alias ended the run. An upper-case environment variable cannot carry the path either, because ngspice looks up ``$ROOT`` as ``root``. The include now links the script into the run folder from a ``shell`` line, and the aliases call the link. The correlator's include was never hit, since it makes its link the same way. From that clone on bd474cf, ``ota_ol`` at tt gave 66.66 dB and ``idle`` at tt passed with ``flag`` at 0 and 45.79 uA (core extracted), and a test now runs ``ota_ol`` and the correlator's demonstration deck from a copy under a path with capitals.

Carrier level that moved with the time steps
--------------------------------------------

With the slicer's breakpoints cut from every 0.5 ns over 6 ns to every 1 ns over 4 ns, ``wake`` at tt read a slicer-input step of 464.69 mV against 458.19 mV (+1.4%, beyond the 1% that a change of time steps may move it), with the flag on the same slicer sample. The frames are set from a calibration burst, and the fixture held the gate's largest swing through a fast peak detector, which keeps the largest sampled point. Where the points fall moved with the breakpoints, so the carrier was set about 0.7% apart in the two runs, and the detector's step follows its square. A run at ``trtol=0.1`` with twice the breakpoints read 461.57 mV, between the two. The fixture now sets the carrier from the gate's mean square over the burst's last 200 cycles, and the two settings read 457.78 and 457.94 mV, the finer run 456.04 mV.

Coarser carrier steps in the frame benches
------------------------------------------

To cut the frame benches' carrier points, ``wake`` at tt ran at ``trtol=1`` and 2 with the new breakpoints. Both took 17 points a cycle (110,000 points against 175,000), but the gate's swing fell to 59.86 mV and the slicer-input step by 2.9% (441.6 against 455.0 mV, the step then read as an average), beyond the 1% allowed. ``trtol=0.5`` and 0.7 took 23 and 20.5 points a cycle and read 450.1 and 451.4 mV against 461.4 mV at 0.3 with the same breakpoints (peak calibration). The frame benches stay at ``trtol=0.3``. The model's stretch deck, at ``trtol=1``, read the stretch at 100 mV as 321 and 210 ns at ``trtol=2`` and 4 against 352 ns, and stays as it is. Once the carrier was set from the gate's mean square, ``trtol=1`` moved the step by +0.95% at tt, and the frame benches took it (CI over its time).
